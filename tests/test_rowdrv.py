import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from opafusekit.otp import rowdrv  # noqa: E402


def test_bands_hold_every_row_once():
    rowdrv.check_bands(rowdrv.BANDS)
    rowdrv.check_bands([("predecode", "replica", 0, 1, 2, 3, 4, 5, 6, 7)])


@pytest.mark.parametrize("bands", [
    [("predecode", "replica"), (0, 1, 2, 3, 4, 5, 6)],
    [("predecode", "replica"), (0, 1, 2, 3, 4, 5, 6, 7, 7)],
    [("predecode",), (0, 1, 2, 3, 4, 5, 6, 7)],
    [("predecode", "replica"), (), (0, 1, 2, 3, 4, 5, 6, 7)],
])
def test_bands_refused(bands):
    with pytest.raises(ValueError, match="each exactly once"):
        rowdrv.check_bands(bands)


def test_outputs_must_meet_the_array_leads():
    theirs = {"RWLB[0]": ("Metal2", 4705, 4995), "WWLB[0]": ("Metal4", 120, 5120)}
    rowdrv.check_leads(dict(theirs), theirs)
    with pytest.raises(ValueError, match=r"RWLB\[0\]"):
        rowdrv.check_leads({"RWLB[0]": ("Metal2", 4700, 4990), "WWLB[0]": ("Metal4", 120, 5120)}, theirs)
    with pytest.raises(ValueError, match=r"WWLB\[0\]"):
        rowdrv.check_leads({"RWLB[0]": ("Metal2", 4705, 4995), "WWLB[0]": ("Metal3", 120, 5120)}, theirs)
