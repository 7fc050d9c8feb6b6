# ------------------------------------------------------------------------------
# test_layout_rules.py  Known-answer tests of the latch-up and wide-metal script
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from lo10g import layout_rules

ROOT = Path(__file__).resolve().parents[1]

# ---------------------------------------------------------------- kit layers
ACTIV = (1, 0)
PSD   = (14, 0)
NWELL = (31, 0)
M1    = (8, 0)
M2    = (10, 0)
M3    = (30, 0)
M4    = (50, 0)
M5    = (67, 0)
TM2   = (134, 0)


def write_gds(path, shapes):
    """shapes: (layer, x1, y1, x2, y2) in um, all in one top cell."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*layer)).insert(kdb.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def counts(tmp_path, shapes):
    return layout_rules.measure(write_gds(tmp_path / "case.gds", shapes))


def run(path, **env):
    return subprocess.run([sys.executable, "-m", "lo10g.layout_rules", str(path)],
                          cwd=ROOT, capture_output=True, text=True, env={**os.environ, **env})


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def beside(layer, width, run, space, x=0.0, y=0.0):
    """A line `width` wide and a 0.2 um line at `space` beside it, over `run`."""
    return [(layer, x, y, x + width, y + run), (layer, x + width + space, y, x + width + space + 0.2, y + run)]


def pair(layer, width, run, space, x=0.0, y=0.0):
    """Two lines `width` wide at `space`, over `run`."""
    return [(layer, x, y, x + width, y + run), (layer, x + width + space, y, x + 2 * width + space, y + run)]


# ---------------------------------------------------------------- layer table
def test_layers_come_from_the_kit():
    layers = layout_rules.kit_layers()
    assert layers["Activ"] == ACTIV
    assert layers["pSD"] == PSD
    assert layers["NWell"] == NWELL
    assert [layers[name] for name in ("M1", "M2", "M3", "M4", "M5", "TM2")] == [M1, M2, M3, M4, M5, TM2]


def test_missing_layer_table_fails(tmp_path):
    write_gds(tmp_path / "clean.gds", tie(-2, 0))
    result = run(tmp_path / "clean.gds", PDK_ROOT=str(tmp_path))
    assert result.returncode == 2
    assert "layer table" in result.stderr


# ---------------------------------------------------------------- LU.b
def test_n_plus_within_reach_passes(tmp_path):
    shapes = tie(-2, 0) + [(ACTIV, 0, 0, 17.5, 1)]
    assert counts(tmp_path, shapes)["LU.b"] == 0


def test_far_end_of_a_touching_strip_fails(tmp_path):
    # One polygon that starts next to the tie still fails where it runs past 20 um.
    shapes = tie(-2, 0) + [(ACTIV, 0, 0, 20.5, 1)]
    assert counts(tmp_path, shapes)["LU.b"] == 1


def test_reach_is_measured_from_the_tie(tmp_path):
    # 19.5 um and 21 um from the tie edge, a strip on each side of it
    shapes = tie(0, 0) + [(ACTIV, -19.5, 0, -19.0, 1), (ACTIV, 22.0, 0, 22.5, 1)]
    assert counts(tmp_path, shapes)["LU.b"] == 1


def test_wells_are_left_out(tmp_path):
    # N+ in an NWell needs no tie, and a tie in an NWell is no substrate tie.
    shapes = [(NWELL, 40, -5, 80, 5), (ACTIV, 50, 0, 51, 1), (ACTIV, 60, 0, 61, 1), (PSD, 59.8, -0.2, 61.2, 1.2)]
    assert counts(tmp_path, shapes)["LU.b"] == 0
    shapes += [(ACTIV, 0, 0, 1, 1)]
    assert counts(tmp_path, shapes)["LU.b"] == 1


# ---------------------------------------------------------------- wide-metal spacing
@pytest.mark.parametrize("space, expected", [(0.20, 1), (0.23, 0)])
def test_metal1_beside_a_wide_line(tmp_path, space, expected):
    assert counts(tmp_path, beside(M1, 1.0, 3, space))["M1.e"] == expected


def test_wide_line_on_either_side(tmp_path):
    left = [(M1, 0, 0, 0.2, 3), (M1, 0.4, 0, 1.4, 3)]
    right = beside(M1, 1.0, 3, 0.2)
    assert counts(tmp_path, left)["M1.e"] == 1
    assert counts(tmp_path, right)["M1.e"] == 1


def test_narrow_lines_and_short_runs_pass(tmp_path):
    narrow = beside(M1, 0.3, 3, 0.2)
    short = [(M1, 0, 0, 1.0, 3), (M1, 1.2, 2.1, 1.4, 5)]
    assert counts(tmp_path, narrow)["M1.e"] == 0
    assert counts(tmp_path, short)["M1.e"] == 0


def test_upper_metals_use_their_own_width(tmp_path):
    # 0.35 um is wide on Metal1 but not on Metal3
    assert counts(tmp_path, beside(M3, 0.35, 3, 0.2))["M3.e"] == 0
    assert counts(tmp_path, beside(M3, 0.5, 3, 0.2))["M3.e"] == 1


@pytest.mark.parametrize("space, run, expected", [(0.5, 11, 1), (0.7, 11, 0), (0.5, 9, 0)])
def test_metal2_very_wide(tmp_path, space, run, expected):
    result = counts(tmp_path, pair(M2, 11, run, space))
    assert result["M2.f"] == expected
    assert result["M2.e"] == 0


@pytest.mark.parametrize("space, run, expected", [(4.0, 60, 1), (5.5, 60, 0), (4.0, 40, 0)])
def test_topmetal2(tmp_path, space, run, expected):
    assert counts(tmp_path, pair(TM2, 6, run, space))["TM2.bR"] == expected


# ---------------------------------------------------------------- command
# Every rule held with little room to spare
CLEAN = (tie(-2, 0) + [(ACTIV, 0, 0, 17, 1)]
         + beside(M1, 1.0, 3, 0.23, y=10) + pair(M1, 11, 11, 0.61, y=20)
         + beside(M2, 1.0, 3, 0.25, y=40) + pair(M2, 11, 11, 0.61, y=50)
         + beside(M3, 1.0, 3, 0.25, y=70) + pair(M3, 11, 11, 0.61, y=80)
         + beside(M4, 1.0, 3, 0.25, y=100) + pair(M4, 11, 11, 0.61, y=110)
         + beside(M5, 1.0, 3, 0.25, y=130) + pair(M5, 11, 11, 0.61, y=140)
         + pair(TM2, 6, 60, 5.1, y=160))

# One violation of each rule, placed clear of CLEAN
VIOLATIONS = {
    "LU.b":   [(ACTIV, 40, 0, 41, 1)],
    "M1.e":   beside(M1, 1.0, 3, 0.21, x=40, y=10),
    "M1.f":   pair(M1, 11, 11, 0.59, x=40, y=20),
    "M2.e":   beside(M2, 1.0, 3, 0.23, x=40, y=40),
    "M2.f":   pair(M2, 11, 11, 0.59, x=40, y=50),
    "M3.e":   beside(M3, 1.0, 3, 0.23, x=40, y=70),
    "M3.f":   pair(M3, 11, 11, 0.59, x=40, y=80),
    "M4.e":   beside(M4, 1.0, 3, 0.23, x=40, y=100),
    "M4.f":   pair(M4, 11, 11, 0.59, x=40, y=110),
    "M5.e":   beside(M5, 1.0, 3, 0.23, x=40, y=130),
    "M5.f":   pair(M5, 11, 11, 0.59, x=40, y=140),
    "TM2.bR": pair(TM2, 6, 60, 4.9, x=40, y=160),
}


def test_every_rule_has_a_violation_case():
    assert sorted(VIOLATIONS) == sorted(layout_rules.RULES)


def test_clean_layout_passes(tmp_path):
    result = run(write_gds(tmp_path / "clean.gds", CLEAN))
    assert result.returncode == 0, result.stdout + result.stderr
    for rule in layout_rules.RULES:
        assert f"{rule} = 0" in result.stdout.splitlines()


@pytest.mark.parametrize("rule", sorted(VIOLATIONS))
def test_one_violation_fails(tmp_path, rule):
    result = run(write_gds(tmp_path / "faulty.gds", CLEAN + VIOLATIONS[rule]))
    assert result.returncode == 1, result.stdout + result.stderr
    for other in layout_rules.RULES:
        assert f"{other} = {int(other == rule)}" in result.stdout.splitlines()
    assert f"{rule} violated at" in result.stderr


def test_one_violation_of_each_rule_fails(tmp_path):
    shapes = CLEAN + [shape for extra in VIOLATIONS.values() for shape in extra]
    result = run(write_gds(tmp_path / "faulty.gds", shapes))
    assert result.returncode == 1
    for rule in layout_rules.RULES:
        assert f"{rule} = 1" in result.stdout.splitlines()


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr


@pytest.mark.parametrize("content", [b"", b"not a stream file\n" * 4])
def test_unreadable_file_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    result = run(path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "unreadable" in result.stderr


def test_truncated_file_fails(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", CLEAN).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    result = run(path)
    assert result.returncode == 2
    assert result.stdout == ""


def test_layout_with_nothing_to_measure_fails(tmp_path):
    result = run(write_gds(tmp_path / "empty.gds", [((63, 0), 0, 0, 1, 1)]))
    assert result.returncode == 2
    assert "no shapes" in result.stderr
