import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"

# GDS layer/datatype from the kit's sg13g2.lyp
ACTIV, PSD, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (31, 0), (46, 21)
M1, M2, M3, M4, M5, TM1, TM2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)
RULES_PER_BLOCK = 12     # LU.b, then Metal1 to Metal5 at two widths each, then TopMetal2


def gds(tmp_path, name, boxes, dbu=0.001):
    """GDS with one top cell holding (layer, (x1, y1, x2, y2) in um) boxes."""
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell("TOP")
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def run(*paths):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout, result.stderr


def lub(out, block):
    found = re.findall(rf"^{block}: lub_max_um = ([0-9.]+) \(limit 20\)$", out, re.M)
    return float(found[0]) if found else None


def wide(out, block):
    """{(layer, width above): (space, required, run above)}"""
    pattern = (rf"^{block}: wide_space_min_um (\S+) = ([0-9.]+) "
               r"\(required ([0-9.]+); width > ([0-9.]+), run > ([0-9.]+)\)$")
    return {(m[1], float(m[4])): (float(m[2]), float(m[3]), float(m[5]))
            for m in re.finditer(pattern, out, re.M)}


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


# LU.b: the far corner (x2, y2) of the N+ area lies 3-4-5 from the tie's corner (1, 1)

@pytest.mark.parametrize("corner, figure, code", [((10, 13), 15.0, 0), ((16, 21), 25.0, 1)])
def test_lub_far_corner(tmp_path, corner, figure, code):
    path = gds(tmp_path, "blk", tie(0, 0, 1, 1) + nplus(4, 5, *corner))
    rc, out, _ = run(path)
    assert lub(out, "blk") == pytest.approx(figure, abs=0.005)
    assert rc == code
    assert out.splitlines()[-1] == ("rules: PASS" if code == 0 else "rules: FAIL")
    assert ("blk: FAIL (LU.b)" in out) == (code == 1)


def test_lub_other_grid(tmp_path):
    path = gds(tmp_path, "blk", tie(0, 0, 1, 1) + nplus(4, 5, 10, 13), dbu=0.0005)
    assert lub(run(path)[1], "blk") == pytest.approx(15.0, abs=0.005)


@pytest.mark.parametrize("near_first", [True, False])
@pytest.mark.parametrize("mirror", [1, -1])
def test_lub_nearest_tie_counts(tmp_path, near_first, mirror):
    # N+ from x = 5 to 6; ties from 0 to 1 (5 um from its far edge) and from 25 to 26
    def flip(x1, y1, x2, y2):
        return (min(mirror * x1, mirror * x2), y1, max(mirror * x1, mirror * x2), y2)
    near, far = tie(*flip(0, 0, 1, 1)), tie(*flip(25, 0, 26, 1))
    path = gds(tmp_path, "blk", (near + far if near_first else far + near) + nplus(*flip(5, 0, 6, 1)))
    rc, out, _ = run(path)
    assert lub(out, "blk") == pytest.approx(5.0, abs=0.005)
    assert rc == 0


@pytest.mark.parametrize("well", [NWELL, PWELL_BLOCK])
def test_lub_nplus_in_well_not_counted(tmp_path, well):
    inside = nplus(4, 5, 16, 21) + [(well, (3, 4, 17, 22))]
    rc, out, _ = run(gds(tmp_path, "blk", tie(0, 0, 1, 1) + inside))
    assert "blk: note: no N+ Activ outside NWell" in out
    assert lub(out, "blk") is None and "lub_max_um" not in out
    assert rc == 0
    shifted = nplus(40, 5, 52, 21) + [(well, (39, 4, 53, 22))]
    rc, out, _ = run(gds(tmp_path, "two", tie(0, 0, 1, 1) + nplus(4, 5, 10, 13) + shifted))
    assert lub(out, "two") == pytest.approx(15.0, abs=0.005)
    assert rc == 0


def test_lub_pplus_in_nwell_is_no_tie(tmp_path):
    fake = tie(11, 14, 12, 15) + [(NWELL, (10, 13.5, 13, 16))]
    rc, out, _ = run(gds(tmp_path, "blk", tie(0, 0, 1, 1) + nplus(4, 5, 10, 13) + fake))
    assert lub(out, "blk") == pytest.approx(15.0, abs=0.005)
    assert rc == 0


def test_lub_nsd_block_is_no_nplus(tmp_path):
    blocked = nplus(40, 5, 52, 21) + [((7, 21), (39, 4, 53, 22))]
    rc, out, _ = run(gds(tmp_path, "blk", tie(0, 0, 1, 1) + nplus(4, 5, 10, 13) + blocked))
    assert lub(out, "blk") == pytest.approx(15.0, abs=0.005)
    assert rc == 0


def test_lub_no_tie_fails(tmp_path):
    rc, out, _ = run(gds(tmp_path, "blk", nplus(4, 5, 10, 13)))
    assert "blk: lub_max_um: no substrate tie" in out
    assert lub(out, "blk") is None
    assert rc == 1


# Wide-line spacing

def pair(layer, wide_width, space, length=5.0, narrow_width=0.2, run=None):
    """A line wide_width wide and length long, and beside it a narrow line over the given run."""
    x = wide_width + space
    return [(layer, (0, 0, wide_width, length)), (layer, (x, 0, x + narrow_width, run or length))]


@pytest.mark.parametrize("space, code", [(0.21, 1), (0.23, 0)])
def test_wide_metal1(tmp_path, space, code):
    rc, out, _ = run(gds(tmp_path, "blk", pair(M1, 0.5, space)))
    assert wide(out, "blk") == {("Metal1", 0.3): (pytest.approx(space, abs=1e-3), 0.22, 1.0)}
    assert rc == code
    assert ("blk: FAIL (Metal1 width > 0.3, run > 1)" in out) == (code == 1)


def test_every_rule_reported_once(tmp_path):
    rc, out, err = run(gds(tmp_path, "blk", pair(M1, 0.5, 0.23) + tie(0, 10, 1, 11) + nplus(4, 10, 6, 11)))
    lines = out.splitlines()
    assert len(lines) == RULES_PER_BLOCK + 2 and lines[-2:] == ["blk: PASS", "rules: PASS"]
    assert all(re.match(r"blk: (lub_max_um|wide_space_min_um|note)", line) for line in lines[:-2])
    assert rc == 0 and err == ""


@pytest.mark.parametrize("width", [0.2, 0.3])
def test_narrow_pair_no_case(tmp_path, width):
    rc, out, _ = run(gds(tmp_path, "blk", pair(M1, width, 0.18)))
    assert wide(out, "blk") == {}
    assert "blk: note: Metal1 has no line wider than 0.3 um" in out
    assert rc == 0


def test_width_just_above(tmp_path):
    rc, out, _ = run(gds(tmp_path, "blk", pair(M1, 0.31, 0.2)))
    assert wide(out, "blk")[("Metal1", 0.3)][0] == pytest.approx(0.2, abs=1e-3)
    assert rc == 1


@pytest.mark.parametrize("run_um, case", [(0.9, False), (1.0, False), (1.1, True)])
def test_wide_parallel_run(tmp_path, run_um, case):
    rc, out, _ = run(gds(tmp_path, "blk", pair(M1, 0.5, 0.21, run=run_um)))
    if case:
        assert wide(out, "blk") == {("Metal1", 0.3): (pytest.approx(0.21, abs=1e-3), 0.22, 1.0)}
        assert rc == 1
    else:
        assert wide(out, "blk") == {}
        assert "blk: note: Metal1 has no space below 0.88 um beside a line wider than 0.3 um" in out
        assert rc == 0


@pytest.mark.parametrize("space, code", [(0.5, 1), (0.7, 0)])
def test_wide_10um(tmp_path, space, code):
    boxes = [(M1, (0, 0, 11, 12)), (M1, (11 + space, 0, 22 + space, 12))]
    rc, out, _ = run(gds(tmp_path, "blk", boxes))
    assert wide(out, "blk") == {("Metal1", 0.3): (pytest.approx(space, abs=1e-3), 0.22, 1.0),
                                ("Metal1", 10.0): (pytest.approx(space, abs=1e-3), 0.6, 10.0)}
    assert rc == code


def test_wide_10um_short_run_or_narrow(tmp_path):
    short = [(M1, (0, 0, 11, 30)), (M1, (11.5, 21, 22.5, 51))]          # run 9 um
    narrow = [(M2, (0, 0, 9.9, 30)), (M2, (10.4, 0, 20.3, 30))]         # 9.9 um wide
    rc, out, _ = run(gds(tmp_path, "blk", short + narrow))
    assert wide(out, "blk") == {("Metal1", 0.3): (pytest.approx(0.5, abs=1e-3), 0.22, 1.0),
                                ("Metal2", 0.39): (pytest.approx(0.5, abs=1e-3), 0.24, 1.0)}
    assert "blk: note: Metal1 has no space below 2.4 um beside a line wider than 10 um" in out
    assert "blk: note: Metal2 has no line wider than 10 um" in out
    assert rc == 0


@pytest.mark.parametrize("layer, name", [(M2, "Metal2"), (M3, "Metal3"), (M4, "Metal4"), (M5, "Metal5")])
@pytest.mark.parametrize("space, code", [(0.23, 1), (0.24, 0)])
def test_wide_metal2_to_5(tmp_path, layer, name, space, code):
    rc, out, _ = run(gds(tmp_path, "blk", pair(layer, 0.5, space)))
    assert wide(out, "blk") == {(name, 0.39): (pytest.approx(space, abs=1e-3), 0.24, 1.0)}
    assert rc == code


def test_width_threshold_per_layer(tmp_path):
    # 0.35 um is wide on Metal1 (above 0.3) but not on Metal2 (0.39)
    rc, out, _ = run(gds(tmp_path, "blk", pair(M1, 0.35, 0.21) + pair(M2, 0.35, 0.21)))
    assert wide(out, "blk") == {("Metal1", 0.3): (pytest.approx(0.21, abs=1e-3), 0.22, 1.0)}
    assert "blk: note: Metal2 has no line wider than 0.39 um" in out
    assert rc == 1


@pytest.mark.parametrize("space, code", [(4.9, 1), (5.1, 0)])
def test_wide_topmetal2(tmp_path, space, code):
    rc, out, _ = run(gds(tmp_path, "blk", pair(TM2, 6, space, length=60, narrow_width=2)))
    assert wide(out, "blk") == {("TopMetal2", 5.0): (pytest.approx(space, abs=1e-3), 5.0, 50.0)}
    assert rc == code


def test_topmetal2_short_run_and_topmetal1(tmp_path):
    short = pair(TM2, 6, 4.9, length=60, narrow_width=2, run=40)
    other = [(TM1, (100, 0, 106, 60)), (TM1, (110.9, 0, 112.9, 60))]
    rc, out, _ = run(gds(tmp_path, "blk", short + other))
    assert wide(out, "blk") == {}
    assert "blk: note: TopMetal2 has no space below 20 um beside a line wider than 5 um" in out
    assert rc == 0


@pytest.mark.parametrize("near_first", [True, False])
@pytest.mark.parametrize("near_left", [True, False])
def test_wide_smallest_of_two(tmp_path, near_first, near_left):
    left = (M1, (-0.2 - (0.25 if near_left else 0.30), 0, -(0.25 if near_left else 0.30), 5))
    right = (M1, (0.5 + (0.30 if near_left else 0.25), 0, 0.7 + (0.30 if near_left else 0.25), 5))
    near, far = (left, right) if near_left else (right, left)
    boxes = [near, far] if near_first else [far, near]
    rc, out, _ = run(gds(tmp_path, "blk", boxes + [(M1, (0, 0, 0.5, 5))]))
    assert wide(out, "blk")[("Metal1", 0.3)][0] == pytest.approx(0.25, abs=1e-3)
    assert rc == 0


def test_wide_beside_wide(tmp_path):
    rc, out, _ = run(gds(tmp_path, "blk", [(M1, (0, 0, 0.5, 5)), (M1, (0.71, 0, 1.21, 5))]))
    assert wide(out, "blk")[("Metal1", 0.3)][0] == pytest.approx(0.21, abs=1e-3)
    assert rc == 1


def test_wide_notch_in_one_polygon(tmp_path):
    # U shape: a 1 um arm and a 0.2 um arm joined at the bottom, 0.21 um apart
    boxes = [(M1, (0, 0, 1, 5)), (M1, (1, 0, 1.41, 0.2)), (M1, (1.21, 0, 1.41, 5))]
    rc, out, _ = run(gds(tmp_path, "blk", boxes))
    assert wide(out, "blk")[("Metal1", 0.3)][0] == pytest.approx(0.21, abs=1e-3)
    assert rc == 1


@pytest.mark.parametrize("fail_first", [True, False])
def test_worst_block_fails_in_either_order(tmp_path, fail_first):
    good = gds(tmp_path, "good", pair(M1, 0.5, 0.23))
    bad = gds(tmp_path, "bad", pair(M1, 0.5, 0.21))
    rc, out, _ = run(*([bad, good] if fail_first else [good, bad]))
    assert wide(out, "good")[("Metal1", 0.3)][0] == pytest.approx(0.23, abs=1e-3)
    assert wide(out, "bad")[("Metal1", 0.3)][0] == pytest.approx(0.21, abs=1e-3)
    assert "good: PASS" in out and "bad: FAIL" in out
    assert out.splitlines()[-1] == "rules: FAIL" and rc == 1


# Inputs that cannot be measured

def bad_input(tmp_path, kind):
    path = tmp_path / "blk.gds"
    if kind == "empty":
        path.write_bytes(b"")
    elif kind == "garbled":
        path.write_bytes(random.Random(1).randbytes(4000))
    elif kind == "truncated":
        good = gds(tmp_path, "whole", pair(M1, 0.5, 0.23) * 50)
        path.write_bytes(good.read_bytes()[:300])
    elif kind == "no top cell":
        db.Layout().write(str(path))
    elif kind == "two top cells":
        layout = db.Layout()
        for name in ("A", "B"):
            layout.create_cell(name).shapes(layout.layer(*M1)).insert(db.DBox(0, 0, 1, 1))
        layout.write(str(path))
    elif kind == "empty top cell":
        layout = db.Layout()
        layout.create_cell("TOP")
        layout.write(str(path))
    return path


@pytest.mark.parametrize("kind, message", [
    ("missing", "no such file"), ("empty", "unreadable layout"), ("garbled", "unreadable layout"),
    ("truncated", "unreadable layout"), ("no top cell", "0 top cells, expected one"),
    ("two top cells", "2 top cells, expected one"), ("empty top cell", "top cell TOP has no shapes")])
def test_bad_input_fails(tmp_path, kind, message):
    path = bad_input(tmp_path, kind)
    good = gds(tmp_path, "good", pair(M1, 0.5, 0.23))
    rc, out, err = run(good, path)
    assert rc == 1
    assert f"blk: error: {path}: {message}" in err
    assert "blk: FAIL (not measured)" in out and "good: PASS" in out
    assert out.splitlines()[-1] == "rules: FAIL"


def test_no_argument_fails():
    rc, _, err = run()
    assert rc != 0 and "usage" in err
