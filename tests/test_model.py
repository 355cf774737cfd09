import math
import re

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



# DC budget, device by device

def test_spice_number():
    assert model.spice_number("2u") == pytest.approx(2e-6)
    assert model.spice_number("0.119m") == pytest.approx(0.119e-3)
    assert model.spice_number("1meg") == pytest.approx(1e6)
    assert model.spice_number("3e-9") == pytest.approx(3e-9)
    assert model.spice_number("24um") == pytest.approx(24e-6)
    for garbled in ("2.O1u", "4.Ou", "", "u2"):
        with pytest.raises(ModelError, match="not a SPICE number"):
            model.spice_number(garbled)


KIT_PARAMS = """* ngspice mismatch parameters
.param sg13g2_{v}_nmos_delvto_mm  = {nvt}
.param sg13g2_{v}_nmos_factuo_mm  = 0.005
.param sg13g2_{v}_nmos_dw_mm      = 3e-9
.param sg13g2_{v}_nmos_dl_mm      = 2e-9
.param sg13g2_{v}_pmos_delvto_mm  = 0.0045
.param sg13g2_{v}_pmos_factuo_mm  = 0.004
.param sg13g2_{v}_pmos_dw_mm      = 4e-9
.param sg13g2_{v}_pmos_dl_mm      = 3e-9
"""
KIT_LAW = """            N d g s b model
              + w='agauss(w, sg13g2_{v}_{k}_dw_mm, (mm_ok != 1 ? 0 : 1))'
              + l='agauss(l, sg13g2_{v}_{k}_dl_mm, (mm_ok != 1 ? 0 : 1))'
              + delvto='agauss(0, sg13g2_{v}_{k}_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
              + factuo='agauss(1, sg13g2_{v}_{k}_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
"""


def write_kit(folder, law=KIT_LAW, params=KIT_PARAMS):
    for v, nvt in (("lv", "0.0039"), ("hv", "0.007")):
        (folder / f"sg13g2_mos{v}_mismatch.lib").write_text(params.format(v=v, nvt=nvt))
        (folder / f"sg13g2_mos{v}_mod_mismatch.lib").write_text(
            "".join(law.format(v=v, k=k) for k in ("nmos", "pmos")))


def test_kit_mismatch_laws(tmp_path):
    write_kit(tmp_path)
    laws = model.kit_mismatch_laws(tmp_path)
    assert laws["sg13_hv_nmos"] == model.MismatchLaw(0.007, 0.005, 3e-9, 2e-9)
    assert laws["sg13_lv_nmos"].a_vt == pytest.approx(0.0039)
    assert laws["sg13_hv_pmos"].dw == pytest.approx(4e-9)


def test_kit_law_that_changed_fails(tmp_path):
    # a delvto no longer scaled by m: copies made with m would then be drawn otherwise
    write_kit(tmp_path, law=KIT_LAW.replace("sqrt(m*l*w*1e12)", "sqrt(l*w*1e12)"))
    with pytest.raises(ModelError, match="no longer reads"):
        model.kit_mismatch_laws(tmp_path)


def test_kit_without_a_coefficient_fails(tmp_path):
    write_kit(tmp_path, params=KIT_PARAMS.replace(".param sg13g2_{v}_pmos_dl_mm      = 3e-9\n", ""))
    with pytest.raises(ModelError, match="pmos_dl_mm"):
        model.kit_mismatch_laws(tmp_path)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot be read"):
        model.kit_mismatch_laws(tmp_path / "nokit")


LAWS = {"sg13_hv_nmos": model.MismatchLaw(0.007, 0.005, 3e-9, 3e-9),
        "sg13_hv_pmos": model.MismatchLaw(0.0045, 0.004, 3e-9, 3e-9),
        "sg13_lv_nmos": model.MismatchLaw(0.0039, 0.005, 4e-9, 2e-9),
        "sg13_lv_pmos": model.MismatchLaw(0.0022, 0.0033, 4e-9, 2e-9)}

# the pair as written in cells/error_amp.spice, and as an extraction splits it into two fingers each
SCHEMATIC = """* pair
.subckt pair VSS INP INN TAIL D1 OUT
XMN1 D1 INP TAIL VSS sg13_hv_nmos w=4u l=2u
XMN2 OUT INN TAIL VSS
+ sg13_hv_nmos w=4u l=2u
XC1 D1 VSS cap_cmim w=4u l=4u
.ends pair
"""
EXTRACTED = """.subckt pair VSS INP INN TAIL D1 OUT
X0 TAIL INP D1 VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=2u pre_layout=0
X1 OUT INN TAIL VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u pre_layout=0
X4 D1 INP TAIL VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=2u pre_layout=0
X9 TAIL INN OUT VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u pre_layout=0
Cw0 INN INP 3.16171e-15
.ends pair
"""


def test_block_devices_reads_each_instance():
    devices = model.block_devices(SCHEMATIC, "pair", LAWS)
    assert [d.name for d in devices] == ["XMN1", "XMN2"]
    assert devices[1].nodes == ("OUT", "INN", "TAIL", "VSS")
    assert (devices[1].w, devices[1].l, devices[1].m) == pytest.approx((4e-6, 2e-6, 1))
    assert [d.name for d in model.block_devices(EXTRACTED, "pair", LAWS)] == ["X0", "X1", "X4", "X9"]


def test_block_devices_refuses_what_it_cannot_draw():
    with pytest.raises(ModelError, match="no .subckt"):
        model.block_devices(SCHEMATIC, "nocell", LAWS)
    with pytest.raises(ModelError, match="knows no mismatch"):
        model.block_devices(SCHEMATIC.replace("XC1 D1 VSS cap_cmim", "R1 D1 VSS rppd"), "pair", LAWS)
    with pytest.raises(ModelError, match="knows no mismatch"):
        model.block_devices(SCHEMATIC.replace("sg13_hv_nmos w=4u l=2u\n", "nokit_nmos w=4u l=2u\n", 1),
                            "pair", LAWS)
    with pytest.raises(ModelError, match="not a SPICE number"):
        model.block_devices(SCHEMATIC.replace("w=4u", "w=4.O0u", 1), "pair", LAWS)
    with pytest.raises(ModelError, match="gives no l"):
        model.block_devices(SCHEMATIC.replace(" l=2u", "", 1), "pair", LAWS)


def test_pair_sigma_is_pelgrom():
    # the offset moves one for one with the gate of one side and against the other:
    # sqrt(2) x 7 mV / sqrt(4 x 2 um^2) = 3.5 mV
    devices = model.block_devices(SCHEMATIC, "pair", LAWS)
    sigma, shares = model.device_budget(devices, LAWS, [(1.0, 0.0, 0.0), (-1.0, 0.0, 0.0)])
    assert sigma == pytest.approx(0.0035, rel=1e-9)
    assert shares == pytest.approx([0.5, 0.5])


def test_fingers_drawn_apart_give_the_schematics_sigma():
    # each finger moves the offset half as much, and draws sqrt(2) more: the sum is the same 3.5 mV
    devices = model.block_devices(EXTRACTED, "pair", LAWS)
    sens = [(0.5, 0.0, 0.0), (-0.5, 0.0, 0.0), (0.5, 0.0, 0.0), (-0.5, 0.0, 0.0)]
    assert model.device_budget(devices, LAWS, sens)[0] == pytest.approx(0.0035, rel=1e-9)


def test_copies_made_with_m_draw_less():
    devices = model.block_devices(SCHEMATIC.replace("w=4u l=2u", "w=4u l=2u m=4"), "pair", LAWS)
    sigma, _ = model.device_budget(devices, LAWS, [(1.0, 0.0, 0.0), (-1.0, 0.0, 0.0)])
    assert sigma == pytest.approx(0.0035 / 2, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_size_terms_of_the_budget(order):
    # S_w only: dw (3 nm) and factuo (0.5 % / sqrt(8) of w) of XMN1; S_l only: dl (3 nm) of XMN2
    devices = model.block_devices(SCHEMATIC, "pair", LAWS)
    s_w = 1e3
    sens = [(0.0, s_w, 0.0), (0.0, 0.0, 2e3)][::order]
    sigma, shares = model.device_budget(devices, LAWS, sens)
    w_part = (s_w * 3e-9) ** 2 + (s_w * 4e-6 * 0.005 / math.sqrt(8)) ** 2
    l_part = (2e3 * 3e-9) ** 2
    assert sigma == pytest.approx(math.sqrt(w_part + l_part), rel=1e-9)
    assert shares[::order] == pytest.approx([w_part / (w_part + l_part), l_part / (w_part + l_part)])


def test_budget_needs_a_sensitivity_for_each_device():
    devices = model.block_devices(SCHEMATIC, "pair", LAWS)
    with pytest.raises(ModelError, match="sensitivities"):
        model.device_budget(devices, LAWS, [(1.0, 0.0, 0.0)])


def test_perturbed_cells():
    devices = model.block_devices(SCHEMATIC, "pair", LAWS)
    text, names = model.perturbed_cells(SCHEMATIC, "pair", devices)
    assert [(n, kind) for n, _, kind in names] == [
        ("pair_p0", "nominal"), ("pair_p1", "vt"), ("pair_p2", "w"), ("pair_p3", "l"),
        ("pair_p4", "vt"), ("pair_p5", "w"), ("pair_p6", "l")]
    assert text.count(".subckt pair_p") == 7 and text.count(".ends pair_p") == 7
    p4 = text.split(".subckt pair_p4")[1].split(".ends")[0]
    assert f"Vshift_4 INN_shifted_4 INN {model.VT_STEP}" in p4
    assert "XMN2 OUT INN_shifted_4 TAIL VSS sg13_hv_nmos w=4u l=2u" in p4
    assert "XMN1 D1 INP TAIL VSS sg13_hv_nmos w=4u l=2u" in p4
    assert "XMN1 D1 INP TAIL VSS sg13_hv_nmos w=4.08e-06 l=2u" in text.split(".subckt pair_p2")[1]
    assert "XMN2 OUT INN TAIL VSS sg13_hv_nmos w=4u l=2.04e-06" in text.split(".subckt pair_p6")[1]


@pytest.mark.parametrize("order", [1, -1])
def test_sensitivities_from_the_copies(order):
    devices = model.block_devices(SCHEMATIC, "pair", LAWS)
    _, names = model.perturbed_cells(SCHEMATIC, "pair", devices)
    truth = [(1.0, 2e3, -300.0), (-0.8, -1e3, 500.0)][::order]
    values = [0.9]
    for (s_vt, s_w, s_l), device in zip(truth, devices):
        values += [0.9 + s_vt * model.VT_STEP, 0.9 + s_w * device.w * model.SIZE_STEP,
                   0.9 + s_l * device.l * model.SIZE_STEP]
    assert np.allclose(model.sensitivities(values, names), truth, rtol=1e-6)
    with pytest.raises(ModelError, match="outputs"):
        model.sensitivities(values[:-1], names)


def test_expand_copies():
    body = "V1 a 0 1\n* copy\nX_K a o_K CELL\n* end copy\nwrdata f.txt v(a) SAVE_OUTPUT\n"
    text = model.expand_copies(body, ["amp_p0", "amp_p1"], "v(o_{k})")
    assert "X_0 a o_0 amp_p0\nX_1 a o_1 amp_p1\n" in text
    assert "wrdata f.txt v(a) v(o_0) v(o_1)\n" in text
    with pytest.raises(ModelError, match="copy"):
        model.expand_copies(body.replace("* copy\n", ""), ["amp_p0"], "v(o_{k})")
    with pytest.raises(ModelError, match="no copies"):
        model.expand_copies(body, [], "v(o_{k})")



class CopyBench:
    """Stands in for Bench.run: writes the deck's table from a law of each copy's subckt name."""
    def __init__(self, folder, law, log=""):
        self.folder, self.law, self.log, self.runs = folder, law, log, []

    def run(self, deck, name=None, cells="", expand=None):
        body = expand("* copy\nX_K o_K CELL\n* end copy\nwrdata f v(inn) SAVE_OUTPUT\n")
        copies = re.findall(r"^X_(\d+) o_\d+ (\S+)$", body, re.MULTILINE)
        self.runs.append([cell for _, cell in copies])
        head = " v-sweep v(inn) " + " ".join(f"v(o_{k})" for k, _ in copies)
        rows = [f" {x} 0.9 " + " ".join(f"{0.9 + self.law(cell, len(self.runs)):.12e}" for _, cell in copies)
                for x in (0, 0.001)]
        (self.folder / f"model_{deck}.txt").write_text(head + "\n" + "\n".join(rows) + "\n")
        return self.log


def copy_names(count):
    return [(f"c_p{k}", None, "nominal" if k == 0 else "vt") for k in range(count)]


def test_copy_outputs_in_order(tmp_path):
    bench = CopyBench(tmp_path, lambda cell, run: 1e-3 * int(cell.split("_p")[1]))
    outputs = model.copy_outputs(bench, "offsets", "", copy_names(16), "v(o_{k})", columns=("v(inn)",))
    assert outputs == pytest.approx([1e-3 * k for k in range(16)], abs=1e-12)
    # the nominal copy in every run, each perturbed copy once
    assert bench.runs == [["c_p0"] + [f"c_p{k}" for k in range(1, 8)],
                          ["c_p0"] + [f"c_p{k}" for k in range(8, 15)], ["c_p0", "c_p15"]]


def test_copy_outputs_refuse_a_nominal_that_moves(tmp_path):
    bench = CopyBench(tmp_path, lambda cell, run: 1e-3 * int(cell.split("_p")[1]) + 1e-5 * run)
    with pytest.raises(ModelError, match="nominal copy"):
        model.copy_outputs(bench, "offsets", "", copy_names(16), "v(o_{k})", columns=("v(inn)",))


def test_copy_outputs_need_a_nominal_copy(tmp_path):
    with pytest.raises(ModelError, match="no nominal"):
        model.copy_outputs(CopyBench(tmp_path, None), "offsets", "", copy_names(5)[1:], "v(o_{k})")


def test_copy_outputs_refuse_the_transient_fallback(tmp_path):
    log = "Warning: source stepping failed\nNote: Transient op started\n"
    bench = CopyBench(tmp_path, lambda cell, run: 0.0, log=log)
    with pytest.raises(ModelError, match="transient fallback"):
        model.copy_outputs(bench, "offsets", "", copy_names(4), "v(o_{k})", columns=("v(inn)",))


def test_copy_outputs_refuse_a_missing_table(tmp_path):
    class Silent(CopyBench):
        def run(self, deck, name=None, cells="", expand=None):
            return ""
    with pytest.raises(MeasureError, match="missing"):
        model.copy_outputs(Silent(tmp_path, None), "offsets", "", copy_names(4), "v(o_{k})")


def test_dummies_are_left_out():
    devices = model.block_devices(EXTRACTED.replace("Cw0", "X8 VSS VSS VSS VSS sg13_hv_nmos w=2u l=2u\nCw0"),
                                  "pair", LAWS)
    assert [d.name for d in model.working(devices)] == ["X0", "X1", "X4", "X9"]
    assert len(devices) == 5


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
