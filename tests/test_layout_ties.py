# ============================================================================
# test_layout_ties.py  the layout scripts' latch-up measure on drawn cases
# ============================================================================
# Each case is a few rectangles on Activ, pSD and NWell: a 1 um pSD tie at
# the origin and a 1 um square of N+Activ at a known distance along x.

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "layout"))
from sg13 import Drawing  # noqa: E402

PSD, NWELL = (14, 0), (31, 0)


def drawing(tie=True, n_left=25.0, nwell=False):
    kit = Drawing("case")
    if tie:
        kit.rect("activ", 0.0, 0.0, 1.0, 1.0)
        kit.rect(PSD, -0.1, -0.1, 1.1, 1.1)
    kit.rect("activ", n_left, 0.0, n_left + 1.0, 1.0)
    if nwell:
        kit.rect(NWELL, n_left - 1.0, -1.0, n_left + 2.0, 2.0)
    return kit


def test_far_part_reported_with_its_place():
    # the square's far edge is 25 um from the tie's edge
    reach, far = drawing(n_left=25.0).tie_reach()
    assert reach == 25.0
    assert len(far) == 1
    assert far[0].center().x == pytest.approx(25.5, abs=0.5)


def test_near_part_passes():
    reach, far = drawing(n_left=10.0).tie_reach()
    assert reach == 10.0
    assert far == []


def test_part_just_over_the_limit_fails():
    reach, far = drawing(n_left=20.2).tie_reach()
    assert reach == 20.5
    assert len(far) == 1


def test_activ_in_nwell_is_no_n_plus_fet():
    reach, far = drawing(n_left=25.0, nwell=True).tie_reach()
    assert reach is None and far == []


def test_no_tie_is_an_error():
    with pytest.raises(SystemExit, match="no substrate tie"):
        drawing(tie=False).tie_reach()


def test_write_refuses_a_far_part(tmp_path):
    with pytest.raises(SystemExit, match="beyond 20 um"):
        drawing(n_left=25.0).write(str(tmp_path / "case.gds"))
    assert not (tmp_path / "case.gds").exists()
