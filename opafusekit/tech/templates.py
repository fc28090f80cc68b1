"""laygo2 templates over the SG13_dev PCells and the via stacks."""

import numpy as np

from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import ParameterizedInstanceTemplate, UserDefinedTemplate

from .layers import METALS

LIBRARY = "SG13_dev"

# device, PCell, minimum W and L in um (from the PCell's own Wmin and Lmin)
MOS = {
    "sg13_hv_pmos": ("pmosHV", 0.30, 0.40),
    "sg13_hv_nmos": ("nmosHV", 0.30, 0.45),
    "sg13_lv_pmos": ("pmos", 0.15, 0.13),
    "sg13_lv_nmos": ("nmos", 0.15, 0.13),
}
RESISTORS = {"rsil": ("rsil", 0.50, 0.50), "rppd": ("rppd", 0.50, 0.50)}

# ntap1 narrower than 1 um fails NBL.a in the kit's deck
TAPS = {"ntap1": 1.00, "ptap1": 0.30}


def nanometres(value_um, what):
    nm = round(value_um * 1000)
    if abs(nm - value_um * 1000) > 1e-6:
        raise ValueError(f"{what} = {value_um} um is not on the 1 nm grid")
    return nm


def um_string(nm):
    """PCell parameters are strings such as '0.5u'."""
    return f"{nm / 1000:g}u"


def check_mos(device, w, l, ng):
    if device not in MOS:
        raise ValueError(f"unknown MOS device {device!r}; known: {', '.join(MOS)}")
    _, w_min, l_min = MOS[device]
    if not isinstance(ng, (int, np.integer)) or ng < 1:
        raise ValueError(f"{device}: fingers = {ng!r}, must be a whole number of at least 1")
    w_nm = nanometres(w, f"{device} W")
    l_nm = nanometres(l, f"{device} L")
    if l_nm < round(l_min * 1000):
        raise ValueError(f"{device}: L = {l} um is below the kit minimum of {l_min} um")
    if w_nm < round(w_min * 1000):
        raise ValueError(f"{device}: W = {w} um is below the kit minimum of {w_min} um")
    # The PCell drops contacts from a finger off the 10 nm grid and goes on.
    if w_nm % (10 * ng):
        raise ValueError(f"{device}: W = {w} um in {ng} fingers gives fingers off the 10 nm grid")
    if w_nm // ng < round(w_min * 1000):
        raise ValueError(f"{device}: a finger of {w_nm / ng / 1000:g} um is below the kit minimum of {w_min} um")
    return w_nm, l_nm


def check_resistor(device, w, l):
    if device not in RESISTORS:
        raise ValueError(f"unknown resistor {device!r}; known: {', '.join(RESISTORS)}")
    _, w_min, l_min = RESISTORS[device]
    w_nm = nanometres(w, f"{device} W")
    l_nm = nanometres(l, f"{device} L")
    if w_nm % 5 or l_nm % 5:
        raise ValueError(f"{device}: W and L must lie on the 5 nm grid")
    if w_nm < round(w_min * 1000):
        raise ValueError(f"{device}: W = {w} um is below the kit minimum of {w_min} um")
    if l_nm < round(l_min * 1000):
        raise ValueError(f"{device}: L = {l} um is below the kit minimum of {l_min} um")
    return w_nm, l_nm


def check_tap(device, w, l):
    if device not in TAPS:
        raise ValueError(f"unknown tap {device!r}; known: {', '.join(TAPS)}")
    w_nm = nanometres(w, f"{device} W")
    l_nm = nanometres(l, f"{device} L")
    if min(w_nm, l_nm) < round(TAPS[device] * 1000):
        raise ValueError(f"{device}: {w} um by {l} um is below the minimum side of {TAPS[device]} um")
    if w_nm % 5 or l_nm % 5:
        raise ValueError(f"{device}: W and L must lie on the 5 nm grid")
    return w_nm, l_nm


# PCell geometry

_scratch = None
_cache = {}


def new_layout():
    """An empty SG13G2 layout with a 1 nm database unit."""
    import pya

    if pya.Library.library_by_name(LIBRARY) is None:
        raise RuntimeError(f"the PCell library {LIBRARY} is not loaded; run in klayout with KLAYOUT_PATH on the kit")
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def _layout():
    global _scratch
    if _scratch is None:
        _scratch = new_layout()
    return _scratch


def _boxes(cell, layer, datatype=0):
    import pya

    layout = cell.layout()
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    region = pya.Region(cell.begin_shapes_rec(index)).merged()
    return [polygon.bbox() for polygon in region.each()]


def pcell_geometry(pcell, params):
    """Bounding box and Metal1 and GatPoly boxes of one PCell variant, in nm."""
    key = (pcell, tuple(sorted(params.items())))
    if key in _cache:
        return _cache[key]
    layout = _layout()
    cell = layout.create_cell(pcell, LIBRARY, params)
    if cell is None:
        raise RuntimeError(f"{LIBRARY} has no PCell {pcell}")
    box = cell.bbox()
    geometry = {
        "bbox": [[box.left, box.bottom], [box.right, box.top]],
        "metal1": [[[b.left, b.bottom], [b.right, b.top]] for b in _boxes(cell, 8)],
        "poly": [[[b.left, b.bottom], [b.right, b.top]] for b in _boxes(cell, 5)],
        "activ": [[[b.left, b.bottom], [b.right, b.top]] for b in _boxes(cell, 1)],
    }
    _cache[key] = geometry
    return geometry


def _pin(xy, name, layer="Metal1"):
    return Pin(xy=np.array(xy), layer=[layer, "drawing"], netname=name, name=name)


class PCellTemplate(ParameterizedInstanceTemplate):
    """A SG13_dev PCell whose size and pins are read from the PCell itself."""

    def __init__(self, device):
        self.device = device
        if device in MOS:
            pcell = MOS[device][0]
        elif device in RESISTORS:
            pcell = RESISTORS[device][0]
        elif device in TAPS:
            pcell = device
        else:
            raise ValueError(f"no template for device {device!r}")
        self.pcell = pcell
        ParameterizedInstanceTemplate.__init__(
            self, LIBRARY, pcell, bbox_func=self._bbox_of, pins_func=self._pins_of
        )

    def pcell_params(self, params):
        if self.device in MOS:
            w, l = check_mos(self.device, params["w"], params["l"], params.get("ng", 1))
            return {"w": um_string(w), "l": um_string(l), "ng": str(params.get("ng", 1))}
        if self.device in RESISTORS:
            w, l = check_resistor(self.device, params["w"], params["l"])
            return {"w": um_string(w), "l": um_string(l)}
        w, l = check_tap(self.device, params["w"], params["l"])
        return {"w": um_string(w), "l": um_string(l)}

    def geometry(self, params):
        return pcell_geometry(self.pcell, self.pcell_params(params))

    def _bbox_of(self, params):
        return np.array(self.geometry(params)["bbox"])

    def _pins_of(self, params):
        geometry = self.geometry(params)
        pins = {}
        if self.device in MOS:
            activ = geometry["activ"][0]
            stripes = sorted(
                (b for b in geometry["metal1"] if b[0][1] >= activ[0][1] and b[1][1] <= activ[1][1]),
                key=lambda b: b[0][0],
            )
            for index, box in enumerate(stripes):
                name = f"S{index // 2}" if index % 2 == 0 else f"D{index // 2}"
                pins[name] = _pin(box, name)
            gates = sorted(geometry["poly"], key=lambda b: b[0][0])
            for index, box in enumerate(gates):
                pins[f"G{index}"] = _pin(box, f"G{index}", "GatPoly")
        elif self.device in RESISTORS:
            heads = sorted(geometry["metal1"], key=lambda b: b[0][1])
            if len(heads) != 2:
                raise RuntimeError(f"{self.pcell}: expected two Metal1 heads, found {len(heads)}")
            pins["MINUS"] = _pin(heads[0], "MINUS")
            pins["PLUS"] = _pin(heads[1], "PLUS")
        else:
            pins["TAP"] = _pin(geometry["metal1"][0], "TAP")
        return pins

    def generate(self, name=None, shape=None, pitch=None, transform="R0", netmap=None, params=None):
        params = dict(params or {})
        params["pcell"] = self.pcell_params(params)
        return ParameterizedInstanceTemplate.generate(
            self, name=name, shape=shape, pitch=pitch, transform=transform, netmap=netmap, params=params
        )


# Via stacks

# cut layer, cut size, enclosure of the lower and upper layer (all four sides), in nm
CUTS = {
    ("GatPoly", "Metal1"): ("Cont", 160, 70, 50),
    ("Activ", "Metal1"): ("Cont", 160, 70, 50),
    ("Metal1", "Metal2"): ("Via1", 190, 50, 50),
    ("Metal2", "Metal3"): ("Via2", 190, 50, 50),
    ("Metal3", "Metal4"): ("Via3", 190, 50, 50),
}
CUT_SPACE = {"Cont": 180, "Via1": 220, "Via2": 220, "Via3": 220}

# least side enclosure of a via by the metals below and above, where both ends keep the endcap (V1.c, Vn.c)
SIDE_ENCLOSURE = {"Via1": (10, 5), "Via2": (5, 5), "Via3": (5, 5)}


def via_geometry(lower, upper, columns=1, rows=1, narrow=False):
    """Rects of a via array centred on the origin; narrow keeps the endcaps only above and below."""
    if (lower, upper) not in CUTS:
        raise ValueError(f"no via between {lower} and {upper}")
    if columns < 1 or rows < 1:
        raise ValueError("a via array needs at least one cut each way")
    cut, size, lower_enclosure, upper_enclosure = CUTS[(lower, upper)]
    if narrow and cut not in SIDE_ENCLOSURE:
        raise ValueError(f"{cut} has no narrow enclosure")
    pitch = size + CUT_SPACE[cut]
    width = columns * size + (columns - 1) * CUT_SPACE[cut]
    height = rows * size + (rows - 1) * CUT_SPACE[cut]
    x0, y0 = -width // 2, -height // 2
    rects = []
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * pitch, y0 + row * pitch
            rects.append(Rect(xy=[[x, y], [x + size, y + size]], layer=[cut, "drawing"]))
    sides = SIDE_ENCLOSURE[cut] if narrow else (lower_enclosure, upper_enclosure)
    for layer, enclosure, side in ((lower, lower_enclosure, sides[0]), (upper, upper_enclosure, sides[1])):
        rects.append(
            Rect(
                xy=[[x0 - side, y0 - enclosure], [x0 + width + side, y0 + height + enclosure]],
                layer=[layer, "drawing"],
            )
        )
    return rects


def via_template(lower, upper, columns=1, rows=1):
    name = f"via_{lower}_{upper}_{columns}x{rows}"

    def bbox(params=None):
        rects = via_geometry(lower, upper, columns, rows)
        xs = [p[0] for r in rects for p in r.xy]
        ys = [p[1] for r in rects for p in r.xy]
        return np.array([[min(xs), min(ys)], [max(xs), max(ys)]])

    def pins(params=None):
        return {}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        elements = {f"r{i}": rect for i, rect in enumerate(via_geometry(lower, upper, columns, rows))}
        return VirtualInstance(
            name=name,
            libname="opafusekit",
            cellname=f"via_{lower}_{upper}",
            xy=np.array([0, 0]),
            native_elements=elements,
            shape=shape,
            pitch=pitch,
            unit_size=bbox()[1] - bbox()[0],
            pins={},
            transform=transform,
            params=params,
        )

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=name)


def templates():
    """Every template of the technology, by name."""
    found = {device: PCellTemplate(device) for device in list(MOS) + list(RESISTORS) + list(TAPS)}
    for lower, upper in CUTS:
        found[f"via_{lower}_{upper}"] = via_template(lower, upper)
    return found


__all__ = ["PCellTemplate", "via_template", "via_geometry", "templates", "METALS", "MOS", "RESISTORS", "TAPS"]
