import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from reveille import measure
from reveille.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
US = 1e-6


def run_post(bench, folder):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "reveille.post", bench], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def printed(result):
    assert result.returncode == 0, result.stderr
    values = {}
    notes = []
    for text in result.stdout.splitlines():
        if text.startswith("note: "):
            notes.append(text)
        else:
            name, value = text.split(" = ")
            values.setdefault(name, []).append(float(value))
    return values, notes


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def ramp(time, top, rise=100 * US):
    return np.clip(time / rise, 0, 1) * top


# first_reach

def test_first_reach_known_times():
    time = np.linspace(0, 200 * US, 2001)
    vin = ramp(time, 1.8)
    assert measure.first_reach(time, vin, 1.5) == pytest.approx(1.5 / 1.8 * 100 * US, rel=1e-9)
    assert measure.first_reach(time, vin, 0.9) == pytest.approx(50 * US, rel=1e-9)


def test_first_reach_level_at_the_top_of_the_ramp():
    time = np.linspace(0, 200 * US, 2001)
    assert measure.first_reach(time, ramp(time, 1.5), 1.5) == pytest.approx(100 * US, rel=1e-9)


def test_first_reach_takes_the_first_of_two_rises():
    time = np.linspace(0, 1e-3, 10001)
    signal = np.where(time < 500 * US, ramp(time, 2.0), ramp(time - 500 * US, 2.0))
    assert measure.first_reach(time, signal, 1.0) == pytest.approx(50 * US, rel=1e-6)


@pytest.mark.parametrize("signal, message", [
    (lambda t: ramp(t, 1.4), "never reaches"),
    (lambda t: 1.6 + 0 * t, "already at"),
])
def test_first_reach_fails(signal, message):
    time = np.linspace(0, 200 * US, 201)
    with pytest.raises(MeasureError, match=message):
        measure.first_reach(time, signal(time), 1.5)


def test_first_reach_time_backwards_fails():
    time = np.array([0.0, 2.0, 1.0, 3.0])
    with pytest.raises(MeasureError, match="backwards"):
        measure.first_reach(time, np.array([0.0, 1.0, 2.0, 3.0]), 1.5)


# pa_startup: IOUT settles from either side after VIN reaches 1.5 V

IOUT = 100e-12
TAU = 40 * US


def startup_case(folder, top, sign, iout_op=IOUT, stop=1.5e-3):
    folder.mkdir(exist_ok=True)
    time = np.linspace(0, stop, 15001)
    vin = ramp(time, top)
    start = 100 * US
    iout = IOUT * (1 + sign * 2 * np.exp(-np.clip(time - start, 0, None) / TAU))
    write_table(folder / "pa_startup.txt", {"time": time, "iout": iout, "vin": vin})
    (folder / "run.log").write_text(f"pa_iout_op = {iout_op:.6e}\n")
    return folder


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("top", [1.5, 1.8])
def test_pa_startup_known_answer(tmp_path, top, sign):
    folder = startup_case(tmp_path / "run", top, sign)
    values, notes = printed(run_post("pa_startup", folder))
    reaches = 1.5 / top * 100 * US
    # 2 exp(-x / tau) = 0.1 at x = tau ln 20, counted from VIN reaching 1.5 V
    expected = 100 * US + TAU * math.log(20) - reaches
    assert values["iout_settle_us"] == [pytest.approx(expected / US, abs=0.3)]
    assert notes == []


def test_pa_startup_not_settled_is_a_lower_bound(tmp_path):
    folder = startup_case(tmp_path / "run", 1.5, 1, stop=150 * US)
    values, notes = printed(run_post("pa_startup", folder))
    assert values["iout_settle_us"] == [pytest.approx(50, abs=0.1)]
    assert len(notes) == 1 and "lower bound" in notes[0]


@pytest.mark.parametrize("damage, message", [
    ("no_file", "missing"),
    ("garbled", "not a number"),
    ("no_log", "missing"),
    ("no_value", "no line"),
    ("negative", "no current"),
    ("low_supply", "never reaches"),
    ("no_folder", "SIGNOFF_DIR"),
])
def test_pa_startup_bad_input_fails(tmp_path, damage, message):
    folder = startup_case(tmp_path / "run", 1.5, 1)
    if damage == "no_file":
        (folder / "pa_startup.txt").unlink()
    elif damage == "garbled":
        lines = (folder / "pa_startup.txt").read_text().splitlines()
        lines[5] = lines[5].replace("e", "x", 1)
        (folder / "pa_startup.txt").write_text("\n".join(lines) + "\n")
    elif damage == "no_log":
        (folder / "run.log").unlink()
    elif damage == "no_value":
        (folder / "run.log").write_text("pa_iout = 1e-10\n")
    elif damage == "negative":
        startup_case(folder, 1.5, 1, iout_op=-IOUT)
    elif damage == "low_supply":
        startup_case(folder, 1.4, 1)
    result = run_post("pa_startup", None if damage == "no_folder" else folder)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


# pa_wake: plateaus, the lowest point of the step, and the start-up time

def wake_case(folder, light=1.2004, heavy=1.1988, dip=0.95, late_dip=None):
    folder.mkdir(exist_ok=True)
    time = np.linspace(0, 3.6e-3, 36001)
    load = np.interp(time, [0, 2.5e-3, 2.51e-3, 3.0e-3, 3.01e-3, 3.6e-3], [100e-9, 100e-9, 1e-3, 1e-3, 100e-9, 100e-9])
    # start-up: VOUT settles from above with a 100 us time constant after 400 us
    vout = np.where(time < 400 * US, ramp(time, 1.3, 400 * US),
                    light + 0.1 * np.exp(-(time - 400 * US) / (100 * US)))
    # step: a dip to `dip` at 2.52 ms, back to the heavy level with 20 us
    shape = np.where(time < 2.52e-3, (time - 2.51e-3) / 10e-6, np.exp(-(time - 2.52e-3) / 20e-6))
    vout = np.where((time >= 2.51e-3) & (time < 3.0e-3), heavy - (heavy - dip) * shape, vout)
    vout = np.where(time >= 3.0e-3, light + (heavy - light) * np.exp(-(time - 3.0e-3) / 20e-6), vout)
    if late_dip is not None:
        vout = np.where((time > 3.3e-3) & (time < 3.31e-3), late_dip, vout)
    write_table(folder / "wake.txt", {"time": time, "vout": vout, "iload": load, "vin": ramp(time, 1.8)})
    (folder / "run.log").write_text(f"wake_vref_light = {light}\nwake_vref_heavy = {heavy}\n")
    return folder


def test_pa_wake_known_answer(tmp_path):
    folder = wake_case(tmp_path / "run")
    values, notes = printed(run_post("pa_wake", folder))
    assert values["step_min_v"] == [pytest.approx(0.95, abs=1e-3)]
    assert values["vout_v"][0] == pytest.approx(1.2004, abs=1e-4)
    assert values["vout_v"][1] == pytest.approx(1.1988, abs=1e-4)
    assert values["vout_v"][2] == pytest.approx(1.1988 + (1.2004 - 1.1988) * (1 - math.exp(-30)), abs=1e-4)
    # 0.1 exp(-x / 100 us) = 2 % of 1.2004 V
    expected = 400 + 100 * math.log(0.1 / (0.02 * 1.2004))
    assert values["startup_us"] == [pytest.approx(expected, abs=0.5)]
    assert values["window_v"][1] == pytest.approx(1.3, abs=1e-3)


@pytest.mark.parametrize("late", [0.92, 0.97])
def test_pa_wake_step_min_only_inside_the_step(tmp_path, late):
    # a lower or a higher excursion after the step never sets step_min_v; the lower one sets window_v
    folder = wake_case(tmp_path / "run", late_dip=late)
    values, _ = printed(run_post("pa_wake", folder))
    assert values["step_min_v"] == [pytest.approx(0.95, abs=1e-3)]
    assert values["window_v"][0] == pytest.approx(min(late, 0.95), abs=1e-3)


@pytest.mark.parametrize("damage, message", [
    ("no_file", "missing"),
    ("garbled", "not a number"),
    ("unregulated", "not a regulated output"),
    ("no_heavy", "wake_vref_heavy"),
])
def test_pa_wake_bad_input_fails(tmp_path, damage, message):
    folder = wake_case(tmp_path / "run")
    if damage == "no_file":
        (folder / "wake.txt").unlink()
    elif damage == "garbled":
        text = (folder / "wake.txt").read_text().splitlines()
        text[10] = "1.2.3 " + text[10].split(" ", 1)[1]
        (folder / "wake.txt").write_text("\n".join(text) + "\n")
    elif damage == "unregulated":
        (folder / "run.log").write_text("wake_vref_light = 0.4\nwake_vref_heavy = 1.1988\n")
    elif damage == "no_heavy":
        (folder / "run.log").write_text("wake_vref_light = 1.2004\n")
    result = run_post("pa_wake", folder)
    assert result.returncode == 1
    assert message in result.stderr


# pa_top_startup

def top_startup_case(folder, sign, vref=1.2004, stop=3e-3):
    # the ramped supply settles 300 us + 200 us ln 5, the instant one 50 us + 100 us ln 5
    folder.mkdir(exist_ok=True)
    time = np.linspace(0, stop, 30001)
    for name, rise, tau in (("startup.txt", 300 * US, 200 * US), ("instant.txt", 50 * US, 100 * US)):
        vout = np.where(time < rise, ramp(time, vref, rise),
                        vref * (1 + sign * 0.1 * np.exp(-(time - rise) / tau)))
        write_table(folder / name, {"time": time, "vout": vout, "vin": ramp(time, 1.8, rise / 3)})
    (folder / "run.log").write_text(f"startup_vref = {vref}\n")
    return folder


@pytest.mark.parametrize("sign", [1, -1])
def test_pa_top_startup_known_answer(tmp_path, sign):
    folder = top_startup_case(tmp_path / "run", sign)
    values, notes = printed(run_post("pa_top_startup", folder))
    # 0.1 exp(-x / 200 us) = 0.02 at x = 200 us ln 5
    assert values["bare_startup_us"] == [pytest.approx(300 + 200 * math.log(5), abs=0.5)]
    assert values["instant_startup_us"] == [pytest.approx(50 + 100 * math.log(5), abs=0.5)]
    top = 1.2004 * (1.1 if sign > 0 else 1.0)
    assert values["bare_max_v"] == [pytest.approx(top, abs=1e-4)]
    assert values["instant_max_v"] == [pytest.approx(top, abs=1e-4)]
    assert notes == []


def test_pa_top_startup_not_settled(tmp_path):
    folder = top_startup_case(tmp_path / "run", 1, stop=400 * US)
    values, notes = printed(run_post("pa_top_startup", folder))
    assert values["bare_startup_us"] == [pytest.approx(400, abs=0.1)]
    assert values["instant_startup_us"] == [pytest.approx(50 + 100 * math.log(5), abs=0.5)]
    assert len(notes) == 1 and "bare_startup_us" in notes[0]


@pytest.mark.parametrize("damage, message", [
    ("no_file", "missing"),
    ("no_instant", "instant.txt: missing"),
    ("no_column", "no column vin"),
    ("unregulated", "not a regulated output"),
])
def test_pa_top_startup_bad_input_fails(tmp_path, damage, message):
    folder = top_startup_case(tmp_path / "run", 1)
    if damage == "no_file":
        (folder / "startup.txt").unlink()
    elif damage == "no_instant":
        (folder / "instant.txt").unlink()
    elif damage == "no_column":
        text = (folder / "startup.txt").read_text().replace("vin", "vdd", 1)
        (folder / "startup.txt").write_text(text)
    elif damage == "unregulated":
        (folder / "run.log").write_text("startup_vref = -0.106\n")
    result = run_post("pa_top_startup", folder)
    assert result.returncode == 1
    assert message in result.stderr
