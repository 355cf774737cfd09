import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
POST = CASES / "post"

_spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
case = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(case)


def run_post(bench, folder, vdd="1.8"):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, "-m", "reveille.post", bench], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def printed(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    values = []
    for text in lines:
        if text.startswith("note: "):
            values.append(text)
        else:
            name, value = text.split(" = ")
            values.append((name, float(value)))
    return values


def copy_cases(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(POST, folder)
    return folder


def test_cases_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)], check=True,
                   timeout=60)
    made = sorted(path.name for path in tmp_path.iterdir())
    assert made == sorted(path.name for path in POST.iterdir())
    for name in made:
        assert (tmp_path / name).read_bytes() == (POST / name).read_bytes(), name


# stb

def loop_truth(a0, poles_hz):
    """(pm, ugf, gm or None) of the generator's unilateral loop, by bisection in log f."""
    k = a0 * case.R_IN / (case.R_IN + case.R_OUT + case.R_WIRE)

    def magnitude(f):
        return k / math.prod(math.hypot(1, f / p) for p in poles_hz)

    def phase(f):
        return -sum(math.degrees(math.atan(f / p)) for p in poles_hz)

    def solve(function, target):
        low, high = math.log(1e-2), math.log(1e8)
        if (function(math.exp(high)) - target) * (function(math.exp(low)) - target) > 0:
            return None
        for _ in range(200):
            middle = (low + high) / 2
            if (function(math.exp(middle)) - target) * (function(math.exp(low)) - target) > 0:
                low = middle
            else:
                high = middle
        return math.exp(low)

    ugf = solve(magnitude, 1.0)
    f180 = solve(phase, -180.0)
    gm = None if f180 is None else -20 * math.log10(magnitude(f180))
    return 180 + phase(ugf), ugf, gm


def test_stb():
    values = printed(run_post("stb", POST))
    pm_light, ugf_light, gm_light = loop_truth(**case.LIGHT)
    pm_heavy, ugf_heavy, gm_heavy = loop_truth(**case.HEAVY)
    assert gm_light is None and gm_heavy is not None
    assert pm_light < pm_heavy - 20 and ugf_light > 1.5 * ugf_heavy

    assert [v[0] for v in values[:4]] == ["pm_deg", "pm_deg", "ugf_hz", "ugf_hz"]
    assert values[0][1] == pytest.approx(pm_light, abs=0.05)
    assert values[1][1] == pytest.approx(pm_heavy, abs=0.05)
    assert values[2][1] == pytest.approx(ugf_light, rel=1e-3)
    assert values[3][1] == pytest.approx(ugf_heavy, rel=1e-3)
    assert values[4].startswith("note: gm_db light: phase never reaches -180 deg up to ")
    assert values[4].endswith(" Hz")
    assert values[5][0] == "gm_db"
    assert values[5][1] == pytest.approx(gm_heavy, abs=0.05)
    assert len(values) == 6


# wake

WAKE = [("vout_v", 1.2), ("vout_v", 1.19), ("vout_v", 1.2005),
        ("window_v", 1.02), ("window_v", 1.33), ("step_min_v", 1.05),
        # 1.05 V at 2.501 ms rising to 1.19 V at 2.601 ms enters 1.19 V - 2 % at 2.584 ms
        ("settle_us", 84.0),
        # 1.33 V at 200 us falling to 1.21 V at 300 us leaves 1.2 V + 2 % at 288.33 us
        ("startup_us", 200 + 0.106 / 0.12 * 100),
        ("ripple_mv", 4.0), ("ripple_mv", 3.0),
        # 1.02 V at 3.05 ms, 50 us after the load fell, against 1.2 V
        ("release_50us_pct", 15.0),
        ("lv_max_v", 1.55), "note: lv_max_v: across xdut.xa.xm1"]


def test_wake():
    values = printed(run_post("wake", POST))
    assert len(values) == len(WAKE)
    for got, expected in zip(values, WAKE):
        if isinstance(expected, str):
            assert got == expected
        else:
            assert got[0] == expected[0]
            assert got[1] == pytest.approx(expected[1], rel=1e-5), expected[0]


def test_wake_not_settled(tmp_path):
    folder = copy_cases(tmp_path)
    (folder / "run.log").write_text("wake_vref_light = 1.15\nwake_vref_heavy = 1.25\n")
    values = printed(run_post("wake", folder))
    assert values[6] == ("settle_us", pytest.approx(500.0, rel=1e-6))
    assert values[7] == "note: settle_us: not settled before the load fell; the value is a lower bound"
    assert values[8] == ("startup_us", pytest.approx(2500.0, rel=1e-6))
    assert values[9] == "note: startup_us: not settled before the load rose; the value is a lower bound"
    # the window after start-up now opens at the rise
    assert values[3] == ("window_v", pytest.approx(1.02))


# startup


def test_startup():
    values = printed(run_post("startup", POST))
    assert values == [("bare_startup_us", pytest.approx(367.24, rel=1e-4)),
                      ("bare_max_v", pytest.approx(1.35)),
                      ("instant_startup_us", pytest.approx(170.0, rel=1e-4)),
                      ("instant_max_v", pytest.approx(1.28)),
                      # the larger of the two runs, from the instant one
                      ("lv_max_v", pytest.approx(1.58)), "note: lv_max_v: across xdut.xb.xm1"]


def test_startup_not_settled(tmp_path):
    folder = copy_cases(tmp_path)
    (folder / "run.log").write_text("startup_vref = 1.25\n")
    values = printed(run_post("startup", folder))
    assert values[0] == ("bare_startup_us", pytest.approx(3000.0))
    assert values[1].startswith("note: bare_startup_us: not settled")


@pytest.mark.parametrize("bench, log", [
    ("startup", "startup_vref = -0.105\n"),
    ("wake", "wake_vref_light = -0.105\nwake_vref_heavy = 1.19\n"),
    ("wake", "wake_vref_light = 1.2\nwake_vref_heavy = 1.3\n"),
    ("iq", "iq_vout_op = 1.1\n")])
def test_unregulated_reference_fails(tmp_path, bench, log):
    folder = copy_cases(tmp_path)
    (folder / "run.log").write_text(log)
    result = run_post(bench, folder)
    assert result.returncode != 0 and result.stdout == ""
    assert "is not a regulated output" in result.stderr


# iq

def test_iq():
    values = printed(run_post("iq", POST))
    # the supply ramp averages to 105 nA over time, not over samples
    assert values == [("iq_na", pytest.approx(5.0, rel=1e-6)),
                      ("iq_settle_mv", pytest.approx(0.7, rel=1e-4))]


def test_iq_on_a_moving_output(tmp_path):
    folder = copy_cases(tmp_path)
    (folder / "run.log").write_text("iq_vout_op = 1.2001\n")
    result = run_post("iq", folder)
    assert result.returncode != 0 and result.stdout == ""
    assert "up to 1.1 mV from its operating point" in result.stderr


# event benches: the operating point that dip, line, burst and rewake start from

OP_NOTE = ("note: started from the operating point VOUT = 1.2004 V, NB = 0.3601 V; VOUT within 0.5 mV "
           "and NB within 0.25 mV of it until the first event")
FALLBACK_NOTE = ("note: the operating point did not converge; it is the end of ngspice's transient "
                 "fallback, which held as above")


@pytest.mark.parametrize("bench", ["burst", "rewake"])
def test_event(bench):
    assert printed(run_post(bench, POST)) == [OP_NOTE]


@pytest.mark.parametrize("bench", ["dip", "line"])
def test_event_with_stress(bench):
    # the stress case's lv.txt, as in the wake bench
    assert printed(run_post(bench, POST)) == [OP_NOTE, ("lv_max_v", pytest.approx(1.55)),
                                              "note: lv_max_v: across xdut.xa.xm1"]


def with_log(tmp_path, old, new):
    folder = copy_cases(tmp_path)
    text = (folder / "run.log").read_text()
    assert old in text
    (folder / "run.log").write_text(text.replace(old, new))
    return folder


def test_event_settled_at_the_bound(tmp_path):
    folder = with_log(tmp_path, "op_settle_mv = 5.000000e-01\nop_nb_settle_mv = 2.500000e-01",
                      "op_settle_mv = 2.000000e+00\nop_nb_settle_mv = 2.000000e+00")
    assert printed(run_post("burst", folder))[0].endswith(
        "VOUT within 2 mV and NB within 2 mV of it until the first event")


@pytest.mark.parametrize("bench", ["dip", "burst"])
def test_event_from_the_transient_fallback(tmp_path, bench):
    # ngspice's lines when the operating point falls back to a transient (optran): the point is
    # used, since it held, and the output says where it came from
    folder = with_log(tmp_path, "iq_vout_op", "Note: Transient op started\nNote: Transient op finished "
                      "successfully\niq_vout_op")
    values = printed(run_post(bench, folder))
    assert values[:2] == [OP_NOTE, FALLBACK_NOTE]


@pytest.mark.parametrize("bench", ["dip", "line", "burst", "rewake"])
@pytest.mark.parametrize("old, new, message", [
    ("op_vout_v           =  1.200400e+00", "op_vout_v = 1.130000e+00", "op_vout_v = 1.13 V is not a regulated output"),
    ("op_vout_v           =  1.200400e+00", "op_vout_v = 1.270000e+00", "op_vout_v = 1.27 V is not a regulated output"),
    ("op_settle_mv = 5.000000e-01", "op_settle_mv = 2.100000e+00", "VOUT moves up to 2.1 mV from its operating point"),
    ("op_nb_settle_mv = 2.500000e-01", "op_nb_settle_mv = 7.000000e+00", "NB moves up to 7 mV from its operating point"),
    ("op_nb_v             =  3.601300e-01\n", "", "no line 'op_nb_v = <value>'"),
    ("op_nb_settle_mv = 2.500000e-01\n", "", "no line 'op_nb_settle_mv = <value>'"),
    ("op_settle_mv = 5.000000e-01", "op_settle_mv = 5.0e-01mV", "op_settle_mv = '5.0e-01mV' is not a number"),
    ("op_vout_v           =  1.200400e+00", "op_vout_v = 1.200400e+00\nop_vout_v = 1.250000e+00",
     "op_vout_v is printed with different values")])
def test_event_from_no_settled_point(tmp_path, bench, old, new, message):
    folder = with_log(tmp_path, old, new)
    result = run_post(bench, folder)
    assert result.returncode != 0 and result.stdout == ""
    assert message in result.stderr


# dropout

def test_dropout():
    values = printed(run_post("dropout", POST))
    # VOUT = VIN - 0.196 V reaches 0.98 * 1.2 V at VIN = 1.372 V
    assert values == [("dropout_mv", pytest.approx(196.0, rel=1e-6)),
                      ("pg_v", pytest.approx(0.3 + 0.5 * (1.8 - 1.372), rel=1e-6))]


@pytest.mark.parametrize("vdd, message", [(None, "SIGNOFF_VDD is not set"),
                                          ("1.5", "not at vdd"), ("1.8V", "not a number")])
def test_dropout_needs_the_corner_vdd(vdd, message):
    result = run_post("dropout", POST, vdd=vdd)
    assert result.returncode != 0 and result.stdout == ""
    assert message in result.stderr


# meter

def reaction_us(points):
    (t0, i0), (t1, i1) = points[1], points[2]
    return (t0 + (10 * case.I_MIN - i0) / (i1 - i0) * (t1 - t0) - 1.01e-6) * 1e6


def test_meter():
    values = printed(run_post("meter", POST))
    rise = 10 ** (((0.1 - case.MIN_DV) / case.WIDTH_10X) ** 2)
    slower = max(reaction_us(case.STEP_UP["i_points"]), reaction_us(case.STEP_DOWN["i_points"]))
    assert [v[0] for v in values] == ["min_offset_mv", "rise_ratio", "mid10_mv", "react_us"]
    assert values[0][1] == pytest.approx(case.MIN_DV * 1e3, rel=1e-5)
    assert values[1][1] == pytest.approx(rise, rel=1e-5)
    assert values[2][1] == pytest.approx(case.MIN_DV * 1e3, abs=0.02)
    assert values[3][1] == pytest.approx(slower, rel=1e-5)
    assert slower == pytest.approx(reaction_us(case.STEP_DOWN["i_points"]))


def test_meter_slower_step_either_way(tmp_path):
    folder = copy_cases(tmp_path)
    up = np.loadtxt(POST / "meter_up.txt", skiprows=1)
    down = np.loadtxt(POST / "meter_down.txt", skiprows=1)
    up[:, 2], down[:, 2] = down[:, 2].copy(), up[:, 2].copy()
    for name, table in (("meter_up.txt", up), ("meter_down.txt", down)):
        np.savetxt(folder / name, table, fmt="%.8e", header="time dv i_oabs", comments="")
    values = printed(run_post("meter", folder))
    assert values[3] == ("react_us", pytest.approx(reaction_us(case.STEP_DOWN["i_points"]), rel=1e-5))


# failures

@pytest.mark.parametrize("bench, name", [
    ("stb", "stb_light.txt"), ("stb", "stb_heavy.txt"), ("wake", "wake.txt"), ("wake", "run.log"),
    ("startup", "startup.txt"), ("startup", "instant.txt"), ("startup", "lv_instant.txt"),
    ("dip", "lv.txt"), ("line", "cells.spice"), ("dip", "run.sp"), ("burst", "run.log"), ("line", "run.log"),
    ("iq", "iq.txt"), ("dropout", "dropout.txt"), ("meter", "meter_dc.txt"),
    ("meter", "meter_down.txt")])
def test_missing_file(tmp_path, bench, name):
    folder = copy_cases(tmp_path)
    (folder / name).unlink()
    result = run_post(bench, folder)
    assert result.returncode != 0 and result.stdout == ""
    assert str(folder / name) in result.stderr and "missing" in result.stderr


@pytest.mark.parametrize("bench, name, how", [
    ("stb", "stb_heavy.txt", "token"), ("wake", "wake.txt", "row"),
    ("startup", "startup.txt", "token"), ("line", "lv.txt", "row"), ("iq", "iq.txt", "row"), ("dropout", "dropout.txt", "token"),
    ("meter", "meter_up.txt", "row")])
def test_garbled_file(tmp_path, bench, name, how):
    folder = copy_cases(tmp_path)
    lines = (folder / name).read_text().splitlines()
    if how == "token":
        lines[5] = lines[5].replace("e", "x", 1)
    else:
        lines[5] = " ".join(lines[5].split()[:-1])
    (folder / name).write_text("\n".join(lines) + "\n")
    result = run_post(bench, folder)
    assert result.returncode != 0 and result.stdout == ""
    assert f"{folder / name}, line 6" in result.stderr


def test_command_line_errors():
    result = run_post("wake", None)
    assert result.returncode != 0 and "SIGNOFF_DIR is not set" in result.stderr
    result = run_post("psr", POST)
    assert result.returncode != 0 and "usage" in result.stderr
