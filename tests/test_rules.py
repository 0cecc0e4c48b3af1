import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402

METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def write(path, shapes):
    """shapes: [(layer, (x0, y0), (x1, y1))] in um, in one top cell."""
    cell = gdstk.Cell("top")
    for (layer, datatype), low, high in shapes:
        cell.add(gdstk.rectangle(low, high, layer=layer, datatype=datatype))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(path))
    return path


def finding(path, rule):
    _, findings = rules.judge(path)
    return next(one for one in findings if one.rule == rule)


def pair(layer, width, gap, run, length=None):
    """A wide line and a narrow one beside it, facing over the given run."""
    length = length or run + 2
    return [(layer, (0, 0), (length, width)), (layer, (0, width + gap), (run, width + gap + 0.2))]


# METAL1: 0.22 UM BESIDE A LINE WIDER THAN 0.3 UM OVER A RUN ABOVE 1 UM

def test_metal1_wide_line_too_close_fails(tmp_path):
    found = finding(write(tmp_path / "m1.gds", pair(METAL1, 0.5, 0.20, 2.0)), "M1.e")
    assert not found.passed
    assert found.figure == pytest.approx(0.20, abs=1e-3)


def test_metal1_wide_line_far_enough_passes(tmp_path):
    found = finding(write(tmp_path / "m1.gds", pair(METAL1, 0.5, 0.23, 2.0)), "M1.e")
    assert found.passed
    assert found.figure == pytest.approx(0.23, abs=1e-3)


def test_metal1_short_run_or_narrow_line_is_not_judged(tmp_path):
    assert finding(write(tmp_path / "run.gds", pair(METAL1, 0.5, 0.20, 0.9)), "M1.e").passed
    assert finding(write(tmp_path / "narrow.gds", pair(METAL1, 0.3, 0.20, 2.0)), "M1.e").passed


def test_metal1_space_on_the_other_side_is_seen(tmp_path):
    # the narrow line below the wide one, so the facing edges swap their directions
    shapes = [(METAL1, (0, 0), (3, 0.2)), (METAL1, (0, 0.4), (4, 0.9))]
    assert not finding(write(tmp_path / "below.gds", shapes), "M1.e").passed


def test_metal1_closest_of_two_neighbours_in_either_order(tmp_path):
    for gaps, closest in (((0.21, 0.40), 0.21), ((0.40, 0.21), 0.21), ((0.25, 0.40), 0.25), ((0.40, 0.25), 0.25)):
        shapes = [(METAL1, (0, 0), (6, 0.5)),
                  (METAL1, (0, 0.5 + gaps[0]), (2.5, 0.7 + gaps[0])),
                  (METAL1, (3.5, 0.5 + gaps[1]), (6, 0.7 + gaps[1]))]
        found = finding(write(tmp_path / "two.gds", shapes), "M1.e")
        assert found.figure == pytest.approx(closest, abs=1e-3)
        assert found.passed == (closest > 0.22)


# METAL2 TO METAL5: 0.24 UM BESIDE A LINE WIDER THAN 0.39 UM

def test_upper_metal_wide_line_too_close_fails(tmp_path):
    found = finding(write(tmp_path / "m3.gds", pair(METAL3, 0.5, 0.22, 2.0)), "M3.e")
    assert not found.passed


def test_upper_metal_wide_line_far_enough_passes(tmp_path):
    assert finding(write(tmp_path / "m3.gds", pair(METAL3, 0.5, 0.25, 2.0)), "M3.e").passed


def test_upper_metal_needs_more_than_0p39_um(tmp_path):
    assert finding(write(tmp_path / "m3.gds", pair(METAL3, 0.38, 0.22, 2.0)), "M3.e").passed


# 0.6 UM WHERE WIDTH AND RUN BOTH PASS 10 UM

def test_wide_plate_with_long_run_too_close_fails(tmp_path):
    path = write(tmp_path / "m2.gds", pair(METAL2, 12.0, 0.5, 11.0, length=14.0))
    assert not finding(path, "M2.f").passed
    assert finding(path, "M2.e").passed


def test_wide_plate_far_enough_passes(tmp_path):
    assert finding(write(tmp_path / "m2.gds", pair(METAL2, 12.0, 0.65, 11.0, length=14.0)), "M2.f").passed


def test_wide_plate_with_short_run_is_not_judged_at_0p6(tmp_path):
    assert finding(write(tmp_path / "m2.gds", pair(METAL2, 12.0, 0.5, 9.0, length=14.0)), "M2.f").passed


# TOPMETAL2: 5 UM BESIDE A LINE WIDER THAN 5 UM OVER A RUN ABOVE 50 UM

def test_topmetal2_wide_line_too_close_fails(tmp_path):
    shapes = [(TOPMETAL2, (0, 0), (60, 6)), (TOPMETAL2, (0, 10), (55, 12))]
    found = finding(write(tmp_path / "tm2.gds", shapes), "TM2.bR")
    assert not found.passed
    assert found.figure == pytest.approx(4.0, abs=1e-3)


def test_topmetal2_far_enough_or_short_run_passes(tmp_path):
    far = [(TOPMETAL2, (0, 0), (60, 6)), (TOPMETAL2, (0, 11.5), (55, 13.5))]
    short = [(TOPMETAL2, (0, 0), (60, 6)), (TOPMETAL2, (0, 10), (45, 12))]
    assert finding(write(tmp_path / "far.gds", far), "TM2.bR").passed
    assert finding(write(tmp_path / "short.gds", short), "TM2.bR").passed


# LU.B: N+ OUTSIDE NWELL WITHIN 20 UM OF A SUBSTRATE TIE

def tie():
    return [(ACTIV, (0, 0), (1, 1)), (PSD, (-0.1, -0.1), (1.1, 1.1))]


def test_n_plus_near_a_tie_passes(tmp_path):
    found = finding(write(tmp_path / "lu.gds", tie() + [(ACTIV, (15, 0), (16, 1))]), "LU.b")
    assert found.passed
    assert found.figure == pytest.approx(15.0, abs=0.02)


def test_n_plus_beyond_20_um_fails(tmp_path):
    assert not finding(write(tmp_path / "lu.gds", tie() + [(ACTIV, (21, 0), (22, 1))]), "LU.b").passed


def test_every_part_of_an_n_plus_area_counts(tmp_path):
    # the strip starts within reach and ends beyond it
    assert not finding(write(tmp_path / "lu.gds", tie() + [(ACTIV, (10, 0), (30, 1))]), "LU.b").passed


def test_reach_is_a_distance_not_a_box(tmp_path):
    # 15 um away in x and in y is 21.2 um away
    assert not finding(write(tmp_path / "lu.gds", tie() + [(ACTIV, (16, 16), (17, 17))]), "LU.b").passed


def test_n_plus_in_an_nwell_or_without_ties(tmp_path):
    well = tie() + [(ACTIV, (30, 0), (31, 1)), (NWELL, (29, -1), (32, 2))]
    assert finding(write(tmp_path / "well.gds", well), "LU.b").passed
    assert not finding(write(tmp_path / "alone.gds", [(ACTIV, (0, 0), (1, 1))]), "LU.b").passed


# THE SCRIPT

def test_exit_codes(tmp_path, capsys):
    clean = write(tmp_path / "clean.gds", tie() + [(ACTIV, (5, 0), (6, 1))])
    dirty = write(tmp_path / "dirty.gds", pair(METAL1, 0.5, 0.2, 2.0))
    assert rules.main([str(clean)]) == 0
    assert rules.main([str(dirty)]) == 1
    assert "M1.e    FAIL" in capsys.readouterr().out


def test_missing_or_garbled_file_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "none.gds")]) == 2
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 4)
    assert rules.main([str(garbled)]) == 2
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(write(tmp_path / "whole.gds", tie()).read_bytes()[:60])
    assert rules.main([str(truncated)]) == 2
    assert "can't judge" in capsys.readouterr().err


def test_non_manhattan_metal_cannot_be_judged(tmp_path):
    cell = gdstk.Cell("top")
    cell.add(gdstk.Polygon([(0, 0), (2, 0), (3, 1), (0, 1)], layer=8))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(tmp_path / "angle.gds"))
    assert rules.main([str(tmp_path / "angle.gds")]) == 2
