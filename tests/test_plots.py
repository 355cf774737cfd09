import json
import math

import numpy as np
import pytest

from reveille import plots
from reveille.measure import MeasureError

SUMMARY = "Not a sign-off. Schematic of pass_stage, pg_boost, fb_divider; runs in build/plots/x/spec"


# Load regulation

def sloped_load():
    load = 10 ** np.arange(-7, -2.99, 0.25)
    return load, 1.2 - 1e-3 * np.log10(load / 1e-7)


def test_log_load_value():
    load, vout = sloped_load()
    assert plots.log_load_value(load, vout, 1e-5) == pytest.approx(1.198, abs=1e-9)
    assert plots.log_load_value(load, vout, 10 ** -4.1) == pytest.approx(1.2 - 2.9e-3, abs=1e-9)
    assert plots.log_load_value(load, vout, 1e-3) == pytest.approx(1.196, abs=1e-9)


@pytest.mark.parametrize("case", ["outside", "falling", "negative"])
def test_log_load_value_fails(case):
    load, vout = sloped_load()
    at = 1e-5
    if case == "outside":
        at = 2e-3
    elif case == "falling":
        load = load[::-1]
    else:
        load = load - 1e-6
    with pytest.raises(MeasureError):
        plots.log_load_value(load, vout, at)


# Supply rejection

@pytest.mark.parametrize("first, second", [(5.0, 7.0), (7.0, 5.0)])
def test_lowest_psr_both_orders(first, second):
    freq = np.array([1.0, 10.0, 100.0, 1e3, 1e4, 1e5])
    psr = np.array([60.0, 45.0, first, 20.0, second, 30.0])
    low, at = plots.lowest_psr(freq, psr)
    assert low == 5.0
    assert at == (100.0 if first < second else 1e4)


def test_lowest_psr_frequency_garbled():
    with pytest.raises(MeasureError):
        plots.lowest_psr(np.array([1.0, 10.0, 5.0]), np.array([40.0, 30.0, 20.0]))


# Wake step

RISE, FALL, TAU = 2.5e-3, 3.0e-3, 20e-6


def wake_record(dips=(), droop=0.3):
    """1.2 V, a 100 nA to 1 mA load with 10 us edges, an exponential droop at the rise, extra dips."""
    time = np.linspace(0, 3.6e-3, 360001)
    load = np.interp(time, [0, RISE, RISE + 10e-6, FALL, FALL + 10e-6, 1],
                     [100e-9, 100e-9, 1e-3, 1e-3, 100e-9, 100e-9])
    vout = np.full_like(time, 1.2)
    after = time >= RISE
    vout[after] -= droop * np.exp(-(time[after] - RISE) / TAU)
    for when, depth in dips:
        vout -= depth * np.exp(-((time - when) / 5e-6) ** 2)
    return time, vout, load


def test_load_step_known_answer():
    time, vout, load = wake_record()
    step = plots.load_step(time, vout, load, 1.2)
    assert step.rise_s == pytest.approx(RISE, abs=1e-8)
    assert step.fall_s == pytest.approx(FALL, abs=1e-8)
    assert step.lowest_v == pytest.approx(0.9, abs=1e-4)
    assert step.settle_s == pytest.approx(TAU * math.log(0.3 / 0.024), rel=1e-3)
    assert step.settled


def test_load_step_ignores_dips_outside_the_step():
    # a deeper dip before the rise and after the fall must not count
    time, vout, load = wake_record(dips=((1.0e-3, 0.5), (3.3e-3, 0.6)))
    step = plots.load_step(time, vout, load, 1.2)
    assert step.lowest_v == pytest.approx(0.9, abs=1e-4)


@pytest.mark.parametrize("early, late", [(0.25, 0.35), (0.35, 0.25)])
def test_load_step_lowest_both_orders(early, late):
    time, vout, load = wake_record(dips=((2.7e-3, early), (2.85e-3, late)), droop=0.1)
    step = plots.load_step(time, vout, load, 1.2)
    assert step.lowest_v == pytest.approx(1.2 - 0.35, abs=1e-4)
    # the band is left last at the later dip
    assert step.settle_s > 2.85e-3 - RISE


def test_load_step_not_settled():
    time, vout, load = wake_record(dips=((FALL - 1e-6, 0.2),))
    step = plots.load_step(time, vout, load, 1.2)
    assert not step.settled
    assert step.settle_s == pytest.approx(FALL - RISE, abs=1e-8)


def test_load_step_needs_a_load_edge():
    time, vout, load = wake_record()
    with pytest.raises(MeasureError):
        plots.load_step(time, vout, np.full_like(time, 1e-7), 1.2)


# Start-up

def test_start_up_known_answer():
    time = np.linspace(0, 1e-3, 10001)
    # up to 1.3 V at 0.2 ms, back to 1.2 V by 0.3 ms
    vout = np.interp(time, [0, 0.1e-3, 0.2e-3, 0.3e-3, 1e-3], [0, 0.6, 1.3, 1.2, 1.2])
    settle, highest, settled = plots.start_up(time, vout, 0.9e-3, 1.2)
    assert settled
    assert highest == pytest.approx(1.3)
    # 1.2 * 1.02 = 1.224, reached on the way down at 0.276 ms
    assert settle == pytest.approx(0.276e-3, rel=1e-6)


# Meter law

@pytest.mark.parametrize("offset", [5e-3, -5e-3])
def test_meter_law_minimum_and_sign(offset):
    dv = np.arange(-0.3, 0.30001, 0.5e-3)
    tail = 2e-9 * np.cosh((dv - offset) / 0.04)
    dv_min, tail_min, at = plots.meter_law(dv, tail)
    assert dv_min == pytest.approx(offset, abs=1e-5)
    assert tail_min == pytest.approx(2e-9, rel=1e-4)
    assert at[-0.1] == pytest.approx(2e-9 * math.cosh((-0.1 - offset) / 0.04), rel=1e-3)
    assert at[0.1] == pytest.approx(2e-9 * math.cosh((0.1 - offset) / 0.04), rel=1e-3)
    # the higher side follows the sign of the offset
    assert (at[0.1] < at[-0.1]) == (offset > 0)


def test_meter_law_minimum_at_the_end_fails():
    dv = np.arange(-0.3, 0.30001, 0.5e-3)
    with pytest.raises(MeasureError):
        plots.meter_law(dv, 2e-9 * np.exp(dv / 0.04))


# Load shading

def test_high_load_stretches():
    time = np.arange(0.0, 10.0)
    load = np.array([0, 0, 1, 1, 0, 0, 0, 1, 1, 1], dtype=float)
    assert plots._high_load(time, load) == [(2.0, 4.0), (7.0, 9.0)]


# Provenance

def test_netlist_from_the_summary():
    assert plots.netlist([SUMMARY]) == ("ssf_meter, tail_mirror, error_amp extracted; "
                                        "pass_stage, pg_boost, fb_divider from schematics")
    line = "Not a sign-off. Schematic of ssf_meter, pass_stage; runs in x"
    assert plots.netlist([line]) == "tail_mirror, error_amp extracted; ssf_meter, pass_stage from schematics"
    assert plots.netlist(["Not a sign-off. Configured netlists; runs in x"]).startswith("configured")


@pytest.mark.parametrize("summary", [[], ["load tt: vout_lo_v=1.19"], ["Not a sign-off. runs in x"],
                                     [SUMMARY, SUMMARY]])
def test_netlist_garbled(summary):
    with pytest.raises(MeasureError):
        plots.netlist(summary)


def write_record(folder, **changes):
    record = {"command": "signoff sim", "bench": "load", "corner": "tt", "commit": "abc1234",
              "changed": False, "date": "2026-12-24 20:00 UTC", "seconds": 3, "exit": 0,
              "summary": [SUMMARY]}
    record.update(changes)
    (folder / "load-tt.json").write_text(json.dumps(record))


def test_read_record(tmp_path):
    write_record(tmp_path)
    assert plots.read_record(plots.Run("load", "tt", tmp_path))["commit"] == "abc1234"


@pytest.mark.parametrize("case", ["missing", "garbled", "failed"])
def test_read_record_fails(tmp_path, case):
    if case == "garbled":
        (tmp_path / "load-tt.json").write_text('{"exit": 0, ')
    elif case == "failed":
        write_record(tmp_path, exit=1)
    with pytest.raises(MeasureError):
        plots.read_record(plots.Run("load", "tt", tmp_path))


# Data files

def load_run(tmp_path, text):
    run = plots.Run("load", "tt", tmp_path)
    run.data.mkdir(parents=True)
    if text is not None:
        (run.data / "load.txt").write_text(text)
    return run


def test_draw_load(tmp_path):
    load, vout = sloped_load()
    text = " v-sweep iload vout pg\n" + "".join(
        f" {math.log10(i):.6e} {i:.6e} {v:.9e} 1.4\n" for i, v in zip(load, vout))
    out = tmp_path / "png"
    out.mkdir()
    [(_, rows)] = plots.draw_load([load_run(tmp_path, text)], out)
    assert dict(rows)["change 100 nA to 1 mA"] == "-4.00 mV"
    assert (out / "load_regulation.png").stat().st_size > 0


@pytest.mark.parametrize("text", [None, "", " v-sweep iload pg\n -7 1e-7 1.4\n -6 1e-6 1.4\n",
                                  " v-sweep iload vout pg\n -7 1e-7 1.2O 1.4\n -6 1e-6 1.2 1.4\n"],
                         ids=["missing", "empty", "no vout", "not a number"])
def test_draw_load_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        plots.draw_load([load_run(tmp_path, text)], tmp_path)


def test_main_usage():
    assert plots.main([]) == 2
    assert plots.main(["plot", "x"]) == 2
