"""Row of identical MOS devices with tied-off dummies at both ends."""

import laygo2.object.database

from ..tech import draw
from ..tech.grids import routing_grid
from ..tech.templates import MOS, check_mos

PORTS = ["D", "G", "S", "B"]
DEVICE_GAP = 600


def check(device, w, l, ng, count, dummies):
    if device not in MOS:
        raise ValueError(f"unknown MOS device {device!r}; known: {', '.join(MOS)}")
    if not isinstance(count, int) or count < 1:
        raise ValueError(f"count = {count!r}; an array needs at least one device")
    if not isinstance(dummies, int) or dummies < 0:
        raise ValueError(f"dummies = {dummies!r}; must be a whole number of 0 or more per side")
    check_mos(device, w, l, ng)


def generate(name="prim_array", device="sg13_lv_nmos", w=2.0, l=0.13, ng=2, count=4, dummies=1):
    check(device, w, l, ng, count, dummies)
    design = laygo2.object.database.Design(name=name, libname="opafusekit")
    pmos = "pmos" in device

    # devices on the placement grid
    # the device pitch is a whole number of stripe pitches, so every stripe sits on one routing grid
    template = draw.template(device)
    width = template.geometry({"w": w, "l": l, "ng": ng})["activ"][0][1][0]
    pins = template.pins({"w": w, "l": l, "ng": ng})
    stripe_pitch = int(pins["D0"].xy[0][0] - pins["S0"].xy[0][0])
    stripe_offset = int(pins["S0"].xy[0][0] + pins["S0"].xy[1][0]) // 2
    pitch = width + DEVICE_GAP
    pitch += -pitch % stripe_pitch
    roles = ["dummy"] * dummies + ["active"] * count + ["dummy"] * dummies
    devices = []
    for index, role in enumerate(roles):
        prefix = "MD" if role == "dummy" else "M"
        instance = draw.place(design, device, f"{prefix}{index}", index * pitch, 0, w=w, l=l, ng=ng)
        devices.append((role, instance))

    stripes = {role_instance[1].name: [] for role_instance in devices}
    height = draw.pin_box(devices[0][1], "S0")[3]
    bar = (0, -460, (len(devices) - 1) * pitch + width, -200)

    # source bar; dummies tie gate, drain and source into it
    draw.rect(design, "Metal1", *bar)
    gate_bar = None
    drain_centres = []
    for role, instance in devices:
        names = sorted((p for p in instance.pins if p[0] in "SD"), key=lambda p: draw.pin_box(instance, p)[0])
        gates = [draw.pin_box(instance, f"G{i}") for i in range(ng)]
        for pin_name in names:
            box = draw.pin_box(instance, pin_name)
            stripes[instance.name].append(box)
            if pin_name.startswith("S") or role == "dummy":
                draw.rect(design, "Metal1", box[0], bar[1], box[2], box[1])
            else:
                drain_centres.append((box[0] + box[2]) // 2)
        if role == "dummy":
            strap = (gates[0][0], gates[0][1] - 300, gates[-1][2], gates[0][1])
            contact_y = (strap[1] + strap[3]) // 2
        else:
            top = gates[0][3]
            strap = (gates[0][0], top, gates[-1][2], top + 300)
            contact_y = top + 150
            span = (gates[0][0], top + 20, gates[-1][2], top + 280)
            gate_bar = span if gate_bar is None else (gate_bar[0], gate_bar[1], span[2], gate_bar[3])
        draw.rect(design, "GatPoly", *strap)
        for gate in gates:
            draw.via(design, "GatPoly", "Metal1", (gate[0] + gate[2]) // 2, contact_y)

    # gate bar over the active devices
    gate_bar = (gate_bar[0] + 120, gate_bar[1], gate_bar[2] - 120, gate_bar[3])
    draw.rect(design, "Metal1", *gate_bar)
    draw.pin(design, "G", "Metal1", *gate_bar)

    # drains to Metal2 across the middle of the active
    row = height // 2
    grid = routing_grid("Metal1", "Metal2", vpitch=stripe_pitch, hpitch=500, voffset=stripe_offset % stripe_pitch,
                        hoffset=row % 500)
    n = row // 500
    for centre in drain_centres:
        design.via(grid, mn=[centre // stripe_pitch, n])
    x0, x1 = min(drain_centres) - 145, max(drain_centres) + 145
    draw.rect(design, "Metal2", x0, row - 145, x1, row + 145)
    draw.pin(design, "D", "Metal2", x0, row - 145, x1, row + 145)
    draw.pin(design, "S", "Metal1", *bar)

    # bulk tie at the right end, centred on the active so that its buried layer merges cleanly
    right = (len(devices) - 1) * pitch + width
    tap_y = height // 2 - 500
    tap_y -= tap_y % 10
    tap = draw.place(design, "ntap1" if pmos else "ptap1", "TB", right + 500, tap_y, w=1.0, l=1.0)
    draw.pin(design, "B", "Metal1", *draw.pin_box(tap, "TAP"))

    # One well and one thick-oxide region over the whole row. The deck sizes each PCell's own
    # layers apart, and the gaps between devices would fail NBL and TGO spacing.
    # NW.e1 wants 0.62 um of well around an ntap inside thick oxide
    tap_margin = (right + 500 - 620, tap_y - 620, right + 1500 + 620, tap_y + 1000 + 620)
    outline = [draw.bbox(instance) for _, instance in devices] + [draw.bbox(tap), tap_margin]
    if pmos:
        draw.cover(design, "NWell", outline)
    if "_hv_" in device:
        draw.cover(design, "ThickGateOx", outline)
    return design
