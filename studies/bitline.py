#!/usr/bin/env python3
"""The extracted column's bit line in a read at tt: its capacitance by an AC probe, against junctions and wire by hand."""

import math
import re
import subprocess
import sys

import spice

sys.path.insert(0, str(spice.ROOT / "benches"))

import column  # noqa: E402
import netlist  # noqa: E402

EXTRACTED = spice.ROOT / "build" / "extracted" / "otp_column.spice"
WORK = spice.ROOT / "build" / "studies" / "bitline"

VDD = 1.2
VDDHV = 3.3
BIAS = 0.6        # BL near the preamp's threshold in a read
FREQUENCY = 1e6

# Junction coefficients of sg13g2_moshv_parm.lib at tt (F/m2, F/m, V, grading), the bottom, the
# STI edge and the gate edge.
JUNCTIONS = {
    "sg13_hv_pmos": {"bottom": (0.8095e-3, 0.72606, 0.33078), "sti": (4.2583e-11, 0.69819, 0.22409),
                     "gate": (3.1e-11, 1.199, 0.4474), "body": VDD},
    "sg13_hv_nmos": {"bottom": (0.85856e-3, 0.74373, 0.27424), "sti": (2.4557e-11, 1.597, 0.16571),
                     "gate": (1.3846e-11, 0.6629, 0.1451), "body": 0.0},
}


def wire(text, net="bl"):
    """Sum of the extractor's capacitors on net, in F; a netlist with none on it fails."""
    _, devices = netlist.flatten(text, column.CELL)
    found = [device for device in devices if device.model == "c" and any(netlist.same(n, net) for n in device.nets)]
    if not found:
        sys.exit(f"bitline: no wiring capacitor on {net}")
    return sum(netlist.number(device.params["value"]) for device in found)


def junction(coefficients, reverse):
    zero, built_in, grading = coefficients
    return zero * (1 + reverse / built_in) ** -grading


def by_hand(devices, net="bl"):
    """The junctions on net at BIAS, from each finger's drawn area, STI edge and gate edge, in F."""
    total, count = 0.0, 0
    for device in devices:
        if not netlist.is_mos(device) or device.model not in JUNCTIONS:
            continue
        terminals = [index for index in (0, 2) if netlist.same(device.nets[index], net)]
        card = JUNCTIONS[device.model]
        reverse = abs(card["body"] - BIAS)
        for index in terminals:
            side = "d" if index == 0 else "s"
            try:
                area = netlist.number(device.params[f"a{side}"])
                edge = netlist.number(device.params[f"p{side}"])
                width = netlist.number(device.params["w"])
            except KeyError as missing:
                sys.exit(f"bitline: {'.'.join(device.path)} has no {missing}")
            count += 1
            total += area * junction(card["bottom"], reverse)
            total += edge * junction(card["sti"], reverse)
            total += width * junction(card["gate"], reverse)
    if not count:
        sys.exit(f"bitline: no hv device has a junction on {net}")
    return total


def probe(text):
    """The deck: the extracted column with BL held at BIAS by an AC source, every cell and the pass device off."""
    ports, _ = netlist.flatten(text, column.CELL)
    levels = {"SL": VDD, "VPGM": VDD, "PASS": 0.0, "PRE_B": VDD, "SEN": 0.0, "REFEN": 0.0, "VERIFY": 0.0,
              "VDDLV": VDD, "VSS": 0.0}
    probed, found = re.subn(r"(?im)^\.ends\b", f"VPROBE bl 0 DC {BIAS} AC 1\n.ends", text, count=1)
    if not found:
        sys.exit("bitline: the extracted netlist has no .ends")
    lines = ["* bit line probe of otp_column"]
    models = spice.pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    for name, section in (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
                          ("cornerCAP.lib", "cap_typ")):
        lines.append(f".lib {models / name} {section}")
    lines.append(probed)
    for port in ports:
        if port.upper().startswith(("RWLB[", "WWLB[")):
            level = VDD
        elif port.upper() in ("Q", "VPD"):
            continue
        elif port.upper() in levels:
            level = levels[port.upper()]
        else:
            sys.exit(f"bitline: no level for the port {port}")
        lines.append(f"V_{re.sub(r'[^A-Za-z0-9]', '_', port)} {port} 0 {level}")
    lines.append(f"xdut {' '.join(ports)} {column.CELL}")
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              f"let farads = -imag(i(v.xdut.vprobe)) / {2 * math.pi * FREQUENCY:g}",
              "print farads", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    result = subprocess.run(["signoff", "extract", "signoff/otp64.toml", column.CELL], cwd=spice.ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0 or not EXTRACTED.is_file():
        sys.exit(f"bitline: signoff extract failed: {result.stdout}{result.stderr}")
    text = EXTRACTED.read_text()
    _, devices = netlist.flatten(text, column.CELL)
    on_wire = wire(text)
    hand = by_hand(devices)
    work = spice.prepare(WORK)
    total, = spice.run(work, "probe", probe(text))
    if not on_wire < total < 1e-12:
        sys.exit(f"bitline: the probe read {total:g} F with {on_wire:g} F of wiring alone")
    print(f"wire_ff = {on_wire * 1e15:.2f}")
    print(f"devices_ff = {(total - on_wire) * 1e15:.2f}")
    print(f"junctions_by_hand_ff = {hand * 1e15:.2f}")
    print(f"total_ff = {total * 1e15:.2f}")


if __name__ == "__main__":
    main()
