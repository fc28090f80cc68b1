"""SG13G2 GDS layers used by the generators."""

LAYERS = {
    "Activ": 1,
    "GatPoly": 5,
    "Cont": 6,
    "nSD": 7,
    "Metal1": 8,
    "Metal2": 10,
    "pSD": 14,
    "Via1": 19,
    "Via2": 29,
    "Metal3": 30,
    "NWell": 31,
    "Substrate": 40,
    "ThickGateOx": 44,
    "Via3": 49,
    "Metal4": 50,
    "TEXT": 63,
    "EXTBlock": 111,
}

PURPOSES = {"drawing": 0, "pin": 2, "label": 25}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]


def gds_layer(name, purpose="drawing"):
    """(layer, datatype) of a layer name and purpose."""
    try:
        return LAYERS[name], PURPOSES[purpose]
    except KeyError:
        raise ValueError(f"unknown SG13G2 layer {name}/{purpose}") from None
