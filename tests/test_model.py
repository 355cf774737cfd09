import math

import numpy as np
import pytest

from reveille import model
from reveille.measure import MeasureError
from reveille.model import (AmplifierLaw, BoostOutput, MeterLag, MeterLaw, ModelError, PassLaw, SenseNode)

U_T = model.thermal_voltage(27)


# Meter law

def cosh_law(dv):
    return MeterLaw(2e-9, 0.004, 0.043, 1e3).current(dv)


@pytest.mark.parametrize("order", [1, -1])
def test_meter_law_recovers_a_cosh(order):
    dv = np.linspace(-0.3, 0.3, 601)[::order]
    law = model.fit_meter_law(dv, cosh_law(dv))
    assert law.i_min == pytest.approx(2e-9, rel=1e-3)
    assert law.dv0 == pytest.approx(0.004, abs=1e-5)
    assert law.v_s == pytest.approx(0.043, rel=1e-3)
    assert law.fit_error < 1e-3


def test_meter_law_saturates():
    law = MeterLaw(2e-9, 0.0, 0.043, 300e-9)
    assert law.current(0.0) == pytest.approx(2e-9)
    assert law.current(1.0) == pytest.approx(300e-9, rel=0.02)
    assert law.current(-0.1) == law.current(0.1)


def test_meter_law_refuses_a_current_that_is_not_positive():
    dv = np.linspace(-0.3, 0.3, 50)
    current = cosh_law(dv)
    current[10] = 0.0
    with pytest.raises(ModelError):
        model.fit_meter_law(dv, current)


# Meter lag: a single pole in log current

def test_lag_is_a_single_pole():
    time = np.linspace(0, 100e-6, 1001)
    target = np.full_like(time, math.log(20e-9))
    state = model.lag_response(time, target, MeterLag(10e-6, 30e-6), start=math.log(2e-9))
    expected = math.log(20e-9) - math.log(10) * math.exp(-1)
    assert state[100] == pytest.approx(expected, abs=1e-9)


def test_lag_falls_with_its_own_time_constant():
    time = np.linspace(0, 100e-6, 1001)
    target = np.full_like(time, math.log(2e-9))
    state = model.lag_response(time, target, MeterLag(10e-6, 30e-6), start=math.log(20e-9))
    expected = math.log(2e-9) + math.log(10) * math.exp(-1)
    assert state[300] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("taus", [(5e-6, 40e-6), (40e-6, 5e-6)])
def test_lag_fit_tells_rise_from_fall(taus):
    law = MeterLaw(2e-9, 0.0, 0.043, 1e3)
    time = np.linspace(0, 400e-6, 2001)
    dv = np.where((time > 100e-6) & (time < 250e-6), -0.15, 0.0)
    lag = MeterLag(*taus)
    current = np.exp(model.lag_response(time, np.log(law.current(dv)), lag))
    fitted = model.fit_meter_lag([(time, dv, current)], law)
    assert fitted.tau_up == pytest.approx(taus[0], rel=1e-3)
    assert fitted.tau_down == pytest.approx(taus[1], rel=1e-3)


# Amplifier

@pytest.mark.parametrize("order", [1, -1])
def test_tanh_fit(order):
    dv = np.linspace(-0.1, 0.1, 201)[::order]
    tail = np.full_like(dv, 2.4e-9)
    current = 0.98 * tail * np.tanh((dv + 0.002) / 0.067)
    gain, offset, v_t = model.fit_tanh(dv, current, tail)
    assert (gain, offset, v_t) == pytest.approx((0.98, -0.002, 0.067), rel=1e-4)


def test_amplifier_slope_follows_the_tail():
    amplifier = AmplifierLaw(1.0, 0.0, 0.067, 0.081, 2e-9, 200e-9)
    assert amplifier.v_t(2e-9) == pytest.approx(0.067)
    assert amplifier.v_t(20e-9) == pytest.approx(0.074)
    assert amplifier.v_t(2e-6) == pytest.approx(0.081)
    assert amplifier.current(0.05, 2e-9) > 0 > amplifier.current(-0.05, 2e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_amplifier_offset_is_the_zero_crossing(order):
    dv = np.linspace(-0.05, 0.05, 101)[::order]
    current = 2e-9 * np.tanh((dv - 0.0123) / 0.067)
    assert model.amplifier_offset({"dv": dv, "i_out": current}) == pytest.approx(0.0123, abs=1e-5)


def test_amplifier_offset_refuses_a_swapped_input():
    dv = np.linspace(-0.05, 0.05, 101)
    with pytest.raises(ModelError):
        model.amplifier_offset({"dv": dv, "i_out": -2e-9 * np.tanh(dv / 0.067)})


# Pass device

def test_pass_law_fit_recovers_its_currents():
    truth = PassLaw(1.1e-4, 0.64, 1.45, 0.2, 0.9, U_T)
    vsg = np.tile(np.linspace(0.2, 1.4, 121), 3)
    vsd = np.repeat([0.2, 0.5, 0.9], 121)
    fitted = model.fit_pass_law(vsg, vsd, truth.current(vsg, vsd), U_T)
    for point in ((0.36, 0.6), (0.88, 0.6), (1.2, 0.3)):
        assert fitted.current(*point) == pytest.approx(truth.current(*point), rel=0.01)
    assert fitted.vsg_for(1e-3, 0.6) == pytest.approx(truth.vsg_for(1e-3, 0.6), abs=1e-3)


def test_pass_law_weak_inversion_slope():
    law = PassLaw(1e-4, 0.6, 1.5, 0.0, 0.0, U_T)
    ratio = law.current(0.1, 0.6) / law.current(0.0, 0.6)
    assert ratio == pytest.approx(math.exp(0.1 / (1.5 * U_T)), rel=0.01)


# pg_boost sense node

NODE = SenseNode(0.8e-12, 0.85e-12, 0.17e-9, 0.035, 0.07e-9, 0.05)


def test_sense_node_small_signal_pole():
    conductance = NODE.i_a / NODE.v_a + NODE.i_b / NODE.v_b
    tau = NODE.c_total / conductance
    time = np.linspace(0, 5 * tau, 5001)
    vs = np.where(time > 0, 1e-4, 0.0)
    v = model.sense_response(NODE, time, vs)
    jump = 1e-4 * NODE.c_couple / NODE.c_total
    assert v[1000] == pytest.approx(jump * math.exp(-1), rel=0.01)


def test_sense_node_follows_a_ramp_where_the_coupled_current_balances():
    rate = -10e-3 / 1e-6
    time = np.linspace(0, 40e-6, 4001)
    v = model.sense_response(NODE, time, 1.2 + rate * time)
    assert NODE.net(v[-1]) == pytest.approx(-NODE.c_couple * rate, rel=1e-3)
    assert v[-1] < 0


@pytest.mark.parametrize("order", [1, -1])
def test_boost_output_fit(order):
    truth = BoostOutput(20.0, 1.6e-9, 0.1e-9, 200e-6)
    sense = np.geomspace(0.1e-9, 2e-6, 200)[::order]
    fitted = model.fit_boost_output(sense, -truth.current(sense))
    for point in (3e-9, 100e-9, 1e-6):
        assert fitted.current(point) == pytest.approx(truth.current(point), rel=0.02)
    assert fitted.current(0.5e-9) < 1e-10


# DC budget

def test_divider_sigma():
    ratios = np.array([0.75 * (1 + 0.002), 0.75 * (1 - 0.002)])
    assert model.divider_sigma(ratios, 1.2) == pytest.approx(1.2 * 0.002 * math.sqrt(2), rel=1e-6)


def test_amplifier_sigma_refers_through_beta():
    offsets = np.array([0.003, -0.003])
    assert model.amplifier_sigma(offsets, 0.75) == pytest.approx(0.003 * math.sqrt(2) / 0.75)


@pytest.mark.parametrize("idle", [-1e-9, 1e-9])
def test_boost_offset_cancels_the_idle_current(idle):
    meter = MeterLaw(2e-9, 0.0, 0.043, 1e3)
    amplifier = AmplifierLaw(1.0, 0.0, 0.067, 0.067, 2e-9, 200e-9)
    shift = model.boost_offset(meter, amplifier, idle, 0.75)
    dv = shift * 0.75
    assert float(amplifier.current(dv, meter.current(dv))) == pytest.approx(-idle, rel=1e-4)
    # a pull-down at rest (idle < 0) lowers PG, so VOUT sits high
    assert shift * idle < 0


def test_boost_offset_grows_with_the_idle_current():
    meter = MeterLaw(2e-9, 0.0, 0.043, 1e3)
    amplifier = AmplifierLaw(1.0, 0.0, 0.067, 0.067, 2e-9, 200e-9)
    small = model.boost_offset(meter, amplifier, -0.2e-9, 0.75)
    large = model.boost_offset(meter, amplifier, -12e-9, 0.75)
    # near the balance the meter adds about 1 %, so atanh alone is close
    assert small == pytest.approx(0.067 * math.atanh(0.1) / 0.75, rel=0.02)
    assert large > 0.1


# Noise

def test_white_noise_integral():
    freq = np.geomspace(1, 1e5, 51)
    assert model.integrated_noise(freq, np.full_like(freq, 1e-7)) == pytest.approx(1e-7 * math.sqrt(1e5 - 1),
                                                                                 rel=1e-6)


def test_single_pole_noise_integral():
    freq = np.geomspace(1, 1e5, 5001)
    corner = 1.6e3
    density = 4e-7 / np.sqrt(1 + (freq / corner) ** 2)
    expected = 4e-7 * math.sqrt(corner * (math.atan(1e5 / corner) - math.atan(1 / corner)))
    assert model.integrated_noise(freq, density) == pytest.approx(expected, rel=1e-3)


def test_noise_band_must_be_covered():
    freq = np.geomspace(10, 1e5, 41)
    with pytest.raises(ModelError):
        model.integrated_noise(freq, np.full_like(freq, 1e-7))


# Step figures

def test_settle_error_in_both_orders():
    assert model.settle_error_pct(120e-6, 100e-6) == pytest.approx(20.0)
    assert model.settle_error_pct(100e-6, 120e-6) == pytest.approx(100 / 6)
    with pytest.raises(ModelError):
        model.settle_error_pct(100e-6, 0.0)


def test_step_figures_of_a_single_pole():
    time = np.linspace(-10e-6, 500e-6, 51001)
    vout = np.where(time > 0, 1.2 - 0.1 * np.exp(-np.maximum(time, 0) / 20e-6), 1.2)
    after, settle, low, final = model.step_figures(time, vout)
    assert final == pytest.approx(1.2, abs=1e-9)
    assert settle == pytest.approx(20e-6 * math.log(0.1 / 0.024), rel=1e-3)
    assert after[0] == pytest.approx(1.2 - 0.1 * math.exp(-0.5), abs=1e-6)
    assert low == pytest.approx(1.1, abs=1e-4)


def test_step_figures_of_a_ramp_that_is_still_moving():
    time = np.linspace(0, 500e-6, 5001)
    vout = 1.0 + 0.2 * time / 500e-6
    _, settle, _, final = model.step_figures(time, vout)
    assert final == pytest.approx(1.196)
    assert settle == pytest.approx(490e-6 - 0.02 * 1.196 / 400.0, rel=1e-4)


def test_step_start_of_a_ramp():
    time = np.linspace(0, 50e-6, 5001)
    load = 100e-9 + (1e-3 - 100e-9) * np.clip((time - 20e-6) / 10e-6, 0, 1)
    assert model.step_start(time, load) == pytest.approx(20e-6, abs=1e-8)


# Decks and runs

def test_mismatch_header():
    header = (".lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerMOShv.lib mos_tt\n"
              ".lib /kit/cornerRES.lib res_typ\n.lib /kit/cornerDIO.lib dio_tt\n.option seed=1\n")
    text = model.mismatch_header(header)
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text
    assert "dio_tt\n" in text
    assert model.mismatch_header(text) == text


def test_mismatch_header_needs_the_mos_libraries():
    with pytest.raises(ModelError):
        model.mismatch_header(".lib /opt/nokit/models.lib nokit_tt\n")


def test_expand_samples():
    body = "V1 a 0 1\n* sample\nX_K a b_K cell\n* end sample\nwrdata f.txt SAVE_DIVIDER\n"
    text = model.expand_samples(body, 3)
    assert "X_1 a b_1 cell\nX_2 a b_2 cell\nX_3 a b_3 cell\n" in text
    assert "v(fb_1) v(fb_2) v(fb_3)" in text
    with pytest.raises(ModelError):
        model.expand_samples("V1 a 0 1\n", 3)


def write_meter(folder, law_text=None):
    dv = np.linspace(-0.3, 0.3, 121)
    rows = "\n".join(f" {x:.8e} {i:.8e}" for x, i in zip(dv, cosh_law(dv)))
    (folder / "model_meter_law.txt").write_text(law_text or f" dv i_tail\n{rows}\n")
    time = np.linspace(0, 400e-6, 401)
    for name in ("deep", "shallow"):
        step = np.where(time > 100e-6, -0.1, 0.0)
        rows = "\n".join(f" {t:.8e} {x:.8e} {i:.8e}" for t, x, i in zip(time, step, cosh_law(step)))
        (folder / f"model_meter_{name}.txt").write_text(f" time dv i_tail\n{rows}\n")


def test_meter_files_give_the_law(tmp_path):
    write_meter(tmp_path)
    law, _ = model.load_meter(tmp_path)
    assert law.i_min == pytest.approx(2e-9, rel=1e-3)


def test_missing_meter_sweep_fails(tmp_path):
    write_meter(tmp_path)
    (tmp_path / "model_meter_law.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        model.load_meter(tmp_path)


def test_garbled_meter_sweep_fails(tmp_path):
    write_meter(tmp_path, " dv i_tail\n -3.0e-01 2.2e-07\n -2.9e-01 2.O1e-07\n")
    with pytest.raises(MeasureError, match="not a number"):
        model.load_meter(tmp_path)


def test_pass_log_without_capacitances_fails(tmp_path):
    truth = PassLaw(1.1e-4, 0.64, 1.45, 0.2, 0.9, U_T)
    vsg = np.linspace(0, 1.5, 151)
    for text in model.PASS_VSD:
        rows = "\n".join(f" {v:.8e} {v:.8e} {truth.current(v, float(text)):.8e}" for v in vsg)
        (tmp_path / f"model_pass_{text}.txt").write_text(f" v-sweep vsg i_pass\n{rows}\n")
    (tmp_path / "pass.log").write_text("capacitance 0.3 2.0e-12 2.6e-12\n")
    with pytest.raises(ModelError, match="capacitance lines"):
        model.load_pass(tmp_path, U_T)


def test_bench_without_its_environment_fails(capsys):
    assert model.main(["bench"], {}) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
    assert model.main([], {}) == 2
