"""The fixed cells that the project builds and signs off."""

from .otp import array as otp_array_generator
from .otp import bitcell
from .otp import column
from .otp import rowdrv
from .otp import sldrv
from .primitives import array, diffpair, guardring, mirror, strap


def prim_array():
    return array.generate("prim_array", device="sg13_lv_nmos", w=2.0, l=0.13, ng=2, count=4, dummies=1)


def prim_array_hvp():
    return array.generate("prim_array_hvp", device="sg13_hv_pmos", w=4.0, l=0.5, ng=2, count=2, dummies=1)


def prim_array_hvn():
    return array.generate("prim_array_hvn", device="sg13_hv_nmos", w=2.0, l=0.6, ng=2, count=3, dummies=0)


def prim_mirror():
    return mirror.generate("prim_mirror", device="sg13_lv_nmos", w=2.0, l=1.0, ng=2, ratio=(1, 4), dummies=1)


def prim_mirror_lvp():
    return mirror.generate("prim_mirror_lvp", device="sg13_lv_pmos", w=2.0, l=1.0, ng=2, ratio=(2, 2), dummies=1)


def prim_diffpair():
    return diffpair.generate("prim_diffpair", device="sg13_lv_nmos", w=2.0, l=0.5, ng=2, units=2, dummies=1,
                             tail={"w": 2.0, "l": 1.0, "ng": 2, "units": 4})


def prim_guardring():
    return guardring.generate("prim_guardring", w=2.0, l=0.13, ng=2)


def prim_guardring_hv():
    return guardring.generate("prim_guardring_hv", w=2.0, l=0.6, ng=2, thick=True)


def prim_strap():
    return strap.generate("prim_strap", current_ma=10, layers=("Metal1", "Metal2", "Metal3"), length=21.0)


def otp_bitcell():
    return bitcell.generate("otp_bitcell", w=4.0, l=0.5, ng=2, link_w=0.5, link_l=1.5)


def otp_array():
    return otp_array_generator.generate("otp_array")


def otp_column():
    return column.generate("otp_column")


def otp_rowdrv():
    return rowdrv.generate("otp_rowdrv")


def otp_sldrv():
    return sldrv.generate("otp_sldrv")


CELLS = {
    "prim_array": prim_array,
    "prim_array_hvp": prim_array_hvp,
    "prim_array_hvn": prim_array_hvn,
    "prim_mirror": prim_mirror,
    "prim_mirror_lvp": prim_mirror_lvp,
    "prim_diffpair": prim_diffpair,
    "prim_guardring": prim_guardring,
    "prim_guardring_hv": prim_guardring_hv,
    "prim_strap": prim_strap,
    "otp_bitcell": otp_bitcell,
    "otp_array": otp_array,
    "otp_column": otp_column,
    "otp_rowdrv": otp_rowdrv,
    "otp_sldrv": otp_sldrv,
}
