"""Behavioural model of the regulator, its parameters fitted from block runs at one corner."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, least_squares

from reveille import measure
from reveille.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
BOLTZMANN_OVER_Q = 8.617333e-5

# Bench stimulus, as the system benches have it
LOAD_LIGHT = 100e-9
LOAD_HEAVY = 1e-3
LOAD_EDGE = 10e-6
C_LOAD = 100e-12
# The wake bench reads its settling band from VOUT 490 us after the step
FINAL_AFTER = 490e-6
REPORT_AFTER = (10e-6, 20e-6, 40e-6, 80e-6)
NOISE_BAND = (1.0, 100e3)
MISMATCH_SAMPLES = 30
NOMINAL_BETA = 0.75


class ModelError(Exception):
    """A block run, a fit or a model simulation that gives no usable result."""


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def softplus(x, width):
    """Smooth max(0, x) over a knee of the given width."""
    z = np.asarray(x, dtype=float) / width
    return width * np.logaddexp(0.0, z)


def _checked_fit(result, what):
    if not result.success or not np.all(np.isfinite(result.x)):
        raise ModelError(f"{what}: the fit did not converge ({result.message})")
    return result.x


def _rms(residual):
    return float(np.sqrt(np.mean(np.square(residual))))


# Meter: tail current against the input difference

@dataclass
class MeterLaw:
    """I_tail = I_min cosh(u) / (1 + I_min (cosh(u) - 1) / I_sat), u = (dV - dV0) / V_s."""
    i_min: float
    dv0: float
    v_s: float
    i_sat: float
    fit_error: float = 0.0

    def current(self, dv):
        c = np.cosh(np.clip((np.asarray(dv) - self.dv0) / self.v_s, -60, 60))
        return self.i_min * c / (1 + self.i_min * (c - 1) / self.i_sat)


def fit_meter_law(dv, current):
    dv, current = np.asarray(dv, float), np.asarray(current, float)
    if dv.size < 8 or np.any(current <= 0):
        raise ModelError("meter law: fewer than 8 points or a current that is not positive")
    order = np.argsort(dv)
    dv, current = dv[order], current[order]
    k = int(np.argmin(current))
    log_i = np.log(current)

    def residual(p):
        law = MeterLaw(math.exp(p[0]), p[1], math.exp(p[2]), math.exp(p[3]))
        return np.log(law.current(dv)) - log_i

    start = [log_i[k], dv[k], math.log(0.04), math.log(100 * current.max())]
    x = _checked_fit(least_squares(residual, start, x_scale=[1, 0.01, 1, 1]), "meter law")
    law = MeterLaw(math.exp(x[0]), x[1], math.exp(x[2]), math.exp(x[3]))
    law.fit_error = _rms(residual(x))
    return law


@dataclass
class MeterLag:
    """d ln I / dt = (ln I_static(dV) - ln I) / tau, tau_up while rising, tau_down while falling."""
    tau_up: float
    tau_down: float

    def tau(self, target, state):
        return np.where(target > state, self.tau_up, self.tau_down)


def lag_response(time, target_log, lag, start=None):
    """ln I over time for a piecewise constant target, exact per step."""
    state = np.empty_like(target_log)
    state[0] = target_log[0] if start is None else start
    for k in range(1, len(time)):
        tau = lag.tau(target_log[k], state[k - 1])
        state[k] = target_log[k] + (state[k - 1] - target_log[k]) * math.exp(-(time[k] - time[k - 1]) / tau)
    return state


def fit_meter_lag(runs, law):
    """runs: [(time, dv, current)], the meter's answer to input steps."""
    if not runs:
        raise ModelError("meter lag: no step runs")

    def residual(p):
        lag = MeterLag(math.exp(p[0]), math.exp(p[1]))
        parts = []
        for time, dv, current in runs:
            model = lag_response(time, np.log(law.current(dv)), lag, start=math.log(current[0]))
            parts.append(model - np.log(current))
        return np.concatenate(parts)

    x = _checked_fit(least_squares(residual, [math.log(5e-6), math.log(20e-6)]), "meter lag")
    return MeterLag(math.exp(x[0]), math.exp(x[1]))


# Error amplifier: output current against its input difference

@dataclass
class AmplifierLaw:
    """I_out = gain I_tail tanh((dV - offset) / V_t); V_t moves with log I_tail between two fits."""
    gain: float
    offset: float
    v_t_light: float
    v_t_heavy: float
    tail_light: float
    tail_heavy: float

    def v_t(self, tail):
        u = np.clip(np.log(tail / self.tail_light) / math.log(self.tail_heavy / self.tail_light), 0, 1)
        return self.v_t_light + u * (self.v_t_heavy - self.v_t_light)

    def current(self, dv, tail):
        return self.gain * tail * np.tanh((dv - self.offset) / self.v_t(tail))


def fit_tanh(dv, current, tail):
    """(gain, offset, V_t) of current = gain * tail * tanh((dv - offset) / V_t)."""
    dv, ratio = np.asarray(dv, float), np.asarray(current, float) / np.asarray(tail, float)
    if dv.size < 5:
        raise ModelError("amplifier law: fewer than 5 points")

    def residual(p):
        return p[0] * np.tanh((dv - p[1]) / p[2]) - ratio

    x = _checked_fit(least_squares(residual, [1.0, 0.0, 0.05], bounds=([0.1, -0.05, 0.005], [10, 0.05, 1])),
                     "amplifier law")
    return float(x[0]), float(x[1]), float(x[2])


# Pass device

@dataclass
class PassLaw:
    """EKV: I = I_s F^2 (1 + lambda VSD)(1 - exp(-VSD/U_T)) / (1 + theta 2 n U_T F),
    F = ln(1 + exp((VSG - V_T) / (2 n U_T)))."""
    i_s: float
    v_t: float
    n: float
    lam: float
    theta: float
    u_t: float
    fit_error: float = 0.0

    def current(self, vsg, vsd):
        f = np.logaddexp(0.0, (np.asarray(vsg) - self.v_t) / (2 * self.n * self.u_t))
        saturation = 1 - np.exp(-np.maximum(vsd, 0) / self.u_t)
        return self.i_s * f * f * (1 + self.lam * vsd) * saturation / (1 + self.theta * 2 * self.n * self.u_t * f)

    def vsg_for(self, current, vsd):
        return brentq(lambda v: self.current(v, vsd) - current, -0.5, 3.0, xtol=1e-9)


def fit_pass_law(vsg, vsd, current, u_t, floor=1e-10):
    vsg, vsd, current = (np.asarray(a, float) for a in (vsg, vsd, current))
    use = current > floor
    if use.sum() < 10:
        raise ModelError("pass law: fewer than 10 points above the floor")
    vsg, vsd, log_i = vsg[use], vsd[use], np.log(current[use])

    def law(p):
        return PassLaw(math.exp(p[0]), p[1], p[2], p[3], p[4], u_t)

    def residual(p):
        return np.log(law(p).current(vsg, vsd)) - log_i

    start = [math.log(1e-4), 0.5, 1.3, 0.05, 0.1]
    bounds = ([-40, -0.5, 0.8, 0, 0], [5, 1.5, 3, 2, 10])
    x = _checked_fit(least_squares(residual, start, bounds=bounds), "pass law")
    result = law(x)
    result.fit_error = _rms(residual(x))
    return result


# pg_boost: a sense node on its coupling capacitor, and an output mirror past a threshold

@dataclass
class SenseNode:
    """C dv/dt = C_c dVS/dt + I_a (exp(-v/V_a) - 1) - I_b (exp(v/V_b) - 1), v from rest.

    I_a flows in through the device that holds the node from below (the pull-down's common gate, the
    pull-up's follower); I_b leaves through the diode that holds it from above.
    """
    c_couple: float
    c_total: float
    i_a: float
    v_a: float
    i_b: float
    v_b: float

    def current_a(self, v):
        return self.i_a * np.exp(np.clip(-v / self.v_a, -60, 60))

    def current_b(self, v):
        return self.i_b * np.exp(np.clip(v / self.v_b, -60, 60))

    def net(self, v):
        return self.current_a(v) - self.i_a - (self.current_b(v) - self.i_b)

    def derivative(self, v, dvs_dt):
        return (self.c_couple * dvs_dt + self.net(v)) / self.c_total


def sense_response(node, time, vs):
    """Sense node over time for a driven VSENSE, backward Euler (the node is stiff when it conducts)."""
    v = np.zeros_like(time)
    for k in range(1, len(time)):
        h = time[k] - time[k - 1]
        slope = (vs[k] - vs[k - 1]) / h
        x = v[k - 1]
        for _ in range(30):
            f = x - v[k - 1] - h * node.derivative(x, slope)
            df = 1 - h * ((-node.current_a(x) / node.v_a - node.current_b(x) / node.v_b) / node.c_total)
            dx = -f / df
            x += float(np.clip(dx, -0.05, 0.05))
            if abs(dx) < 1e-9:
                break
        v[k] = x
    return v


def _thin(time, *columns, points=300):
    """Every column at about `points` samples, the first and last kept."""
    keep = np.unique(np.linspace(0, len(time) - 1, points).astype(int))
    return (time[keep],) + tuple(column[keep] for column in columns)


def fit_sense_node(runs):
    """runs: [(time, vs, v)] with v the sense node from its rest value."""
    if not runs:
        raise ModelError("sense node: no runs")
    runs = [_thin(*run) for run in runs]

    def node(p):
        e = np.exp(p)
        return SenseNode(e[0], e[0] * (1 + e[1]), e[2], e[3], e[4], e[5])

    def residual(p):
        return np.concatenate([sense_response(node(p), t, vs) - v for t, vs, v in runs]) / 1e-3

    # the coupling capacitor within 0.05 to 5 pF, the node's own capacitance at most as large
    start = np.log([0.5e-12, 0.1, 0.2e-9, 0.04, 0.1e-9, 0.04])
    bounds = (np.log([0.05e-12, 1e-3, 1e-12, 0.01, 1e-12, 0.01]), np.log([5e-12, 1.0, 1e-8, 0.2, 1e-8, 0.2]))
    x = _checked_fit(least_squares(residual, start, bounds=bounds, max_nfev=200), "sense node")
    return node(x)


@dataclass
class BoostOutput:
    """I_out = I_max tanh(gain softplus(I_sense - I_th) / I_max), into or out of PG."""
    gain: float
    threshold: float
    width: float
    i_max: float

    def current(self, sense):
        return self.i_max * np.tanh(self.gain * softplus(np.asarray(sense) - self.threshold, self.width) / self.i_max)


def fit_boost_output(sense, output, floor=1e-10):
    """Fitted on log current, so the knee near the threshold counts as much as the peak."""
    sense, output = np.asarray(sense, float), np.abs(np.asarray(output, float))
    if sense.size < 10:
        raise ModelError("booster output: fewer than 10 points")
    if not output.max() > 10 * floor:
        raise ModelError(f"booster output: the largest current {output.max():g} A is not above {10 * floor:g} A")

    def law(p):
        e = np.exp(p)
        return BoostOutput(e[0], e[1], e[2], e[3])

    def residual(p):
        return np.log(law(p).current(sense) + floor) - np.log(output + floor)

    # the saturation held above the largest current seen, which the few fast points alone cannot place
    knee = float(sense[output > 0.01 * output.max()].min())
    start = np.log([output.max() / sense.max(), 0.5 * knee, 0.1 * knee, 2 * output.max()])
    lower = [-np.inf, -np.inf, -np.inf, math.log(1.5 * output.max())]
    x = _checked_fit(least_squares(residual, start, bounds=(lower, np.inf), max_nfev=2000, xtol=1e-12,
                                   ftol=1e-12), "booster output")
    return law(x)


# Loop: the step response

@dataclass
class Regulator:
    """State equations of the loop: VOUT on C_L; PG, the gate of pass_stage's XMpass, coupled to VOUT
    by XCc (C_m) and held to VIN by the gate (C_g); pg_boost's XD (pull-down, through XCfd into the
    common gates XMcd) and XU (pull-up, through XCfu into XMdu); ln I_tail, ssf_meter's current as
    tail_mirror's XMT passes it to error_amp. PG takes error_amp's output current and both booster
    outputs; VOUT the pass current less the load.
    """
    vin: float
    vref: float
    beta: float
    meter: MeterLaw
    lag: MeterLag
    amplifier: AmplifierLaw
    passlaw: PassLaw
    cap_vsg: np.ndarray
    cap_miller: np.ndarray
    cap_gate: np.ndarray
    pull_down_node: SenseNode
    pull_down: BoostOutput
    pull_up_node: SenseNode
    pull_up: BoostOutput
    c_load: float = C_LOAD

    def load(self, t):
        ramp = np.clip(t / LOAD_EDGE, 0.0, 1.0)
        return LOAD_LIGHT + (LOAD_HEAVY - LOAD_LIGHT) * ramp

    def boost_down(self, v):
        return float(self.pull_down.current(self.pull_down_node.current_a(v)))

    def boost_up(self, v):
        return float(self.pull_up.current(self.pull_up_node.current_b(v)))

    def rest(self):
        """VOUT, PG at the light load: the amplifier gives no current, the pass carries the load."""
        vout = (self.vref + self.amplifier.offset) / self.beta
        vsg = self.passlaw.vsg_for(LOAD_LIGHT, self.vin - vout)
        return vout, self.vin - vsg

    def derivatives(self, t, state, disturbance=0.0):
        vout, pg, v_down, v_up, log_tail = state
        dv = self.beta * vout - self.vref + disturbance
        vsg, vsd = self.vin - pg, self.vin - vout

        target = math.log(float(self.meter.current(dv)))
        tail = math.exp(log_tail)
        d_log_tail = (target - log_tail) / float(self.lag.tau(target, log_tail))

        i_pg = float(self.amplifier.current(dv, tail))
        i_pg -= self.boost_down(v_down) - self.boost_down(0.0)
        i_pg += self.boost_up(v_up) - self.boost_up(0.0)
        i_out = float(self.passlaw.current(vsg, vsd)) - self.load(t)

        # Miller node pair: [C_L + C_m, -C_m; -C_m, C_g + C_m] d[VOUT, PG]/dt = [I_out, I_pg]
        c_m = float(np.interp(vsg, self.cap_vsg, self.cap_miller))
        c_g = float(np.interp(vsg, self.cap_vsg, self.cap_gate))
        a, b, d = self.c_load + c_m, -c_m, c_g + c_m
        det = a * d - b * b
        d_vout = (d * i_out - b * i_pg) / det
        d_pg = (a * i_pg - b * i_out) / det

        return [d_vout, d_pg, self.pull_down_node.derivative(v_down, d_vout),
                self.pull_up_node.derivative(v_up, d_vout), d_log_tail]

    def step(self, before=20e-6, after=FINAL_AFTER + 10e-6):
        vout, pg = self.rest()
        dv = self.beta * vout - self.vref
        start = [vout, pg, 0.0, 0.0, math.log(float(self.meter.current(dv)))]
        result = solve_ivp(self.derivatives, (-before, after), start, method="Radau", rtol=1e-6,
                           atol=[1e-7, 1e-7, 1e-7, 1e-7, 1e-6], max_step=0.5e-6, dense_output=False,
                           t_eval=np.arange(-before, after, 0.1e-6))
        if not result.success:
            raise ModelError(f"step response: the integration failed ({result.message})")
        return result.t, result.y


def step_figures(time, vout, t_step=0.0):
    """(VOUT at REPORT_AFTER, 2 % settling time, lowest VOUT, final value), final at FINAL_AFTER."""
    final = measure.value_at(time, vout, t_step + FINAL_AFTER)
    # the band is centred on VOUT at its end, so the output is inside it there
    settle, _ = measure.settling_time(time, vout, t_step, t_step + FINAL_AFTER, final)
    after = [measure.value_at(time, vout, t_step + d) for d in REPORT_AFTER]
    _, window = measure.window(time, vout, t_step, t_step + FINAL_AFTER)
    return after, settle, float(window.min()), final


def step_start(time, load):
    """Start of the one rising load edge: its 10-90 % line extended back to the light level."""
    low, high = float(load[0]), float(load[-1])
    if not high > low:
        raise ModelError("the load does not step up")
    if np.any(np.diff(time) <= 0):
        raise ModelError("time does not rise")
    level = (load - low) / (high - low)
    if np.any(np.diff(level) < -1e-9):
        raise ModelError("the load falls during the run")
    t10, t90 = (float(np.interp(x, level, time)) for x in (0.1, 0.9))
    return t10 - (t90 - t10) / 8


def settle_error_pct(t_model, t_transistor):
    if not t_transistor > 0:
        raise ModelError(f"transistor settling time {t_transistor:g} s is not positive")
    return 100.0 * abs(t_model - t_transistor) / t_transistor


# Block runs: files to fitted laws

def load_meter(folder):
    law_table = measure.read_table(folder / "model_meter_law.txt", ("dv", "i_tail"))
    law = fit_meter_law(law_table["dv"], law_table["i_tail"])
    runs = []
    for name in ("model_meter_deep.txt", "model_meter_shallow.txt"):
        table = measure.read_table(folder / name, ("time", "dv", "i_tail"))
        if np.any(table["i_tail"] <= 0):
            raise ModelError(f"{folder / name}: a tail current that is not positive")
        runs.append((table["time"], table["dv"], table["i_tail"]))
    return law, fit_meter_lag(runs, law)


def load_amplifier(folder):
    fits = []
    for name in ("model_amp_light.txt", "model_amp_heavy.txt"):
        table = measure.read_table(folder / name, ("dv", "i_out", "i_tail"))
        near = np.abs(table["dv"]) <= 0.1
        fits.append(fit_tanh(table["dv"][near], table["i_out"][near], table["i_tail"][near])
                    + (float(np.median(table["i_tail"])),))
    (gain, offset, v_light, tail_light), (_, _, v_heavy, tail_heavy) = fits
    if not tail_heavy > tail_light > 0:
        raise ModelError(f"amplifier law: tails {tail_light:g} and {tail_heavy:g} A are not ordered")
    return AmplifierLaw(gain, offset, v_light, v_heavy, tail_light, tail_heavy)


PASS_VSD = ("0.2", "0.35", "0.5", "0.7", "0.9")
CAPACITANCE_LINE = re.compile(r"^capacitance\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


def load_pass(folder, u_t):
    vsg, vsd, current = [], [], []
    for text in PASS_VSD:
        table = measure.read_table(folder / f"model_pass_{text}.txt", ("vsg", "i_pass"))
        vsg.append(table["vsg"])
        vsd.append(np.full_like(table["vsg"], float(text)))
        current.append(table["i_pass"])
    law = fit_pass_law(np.concatenate(vsg), np.concatenate(vsd), np.concatenate(current), u_t)

    log = (folder / "pass.log").read_text(errors="replace")
    rows = []
    for match in CAPACITANCE_LINE.finditer(log):
        try:
            rows.append([float(value) for value in match.groups()])
        except ValueError:
            raise ModelError(f"{folder / 'pass.log'}: unreadable line {match.group(0)!r}") from None
    if len(rows) < 4:
        raise ModelError(f"{folder / 'pass.log'}: {len(rows)} capacitance lines, at least 4 needed")
    rows = np.array(sorted(rows))
    if np.any(rows[:, 2] <= rows[:, 1]) or np.any(rows[:, 1] <= 0):
        raise ModelError(f"{folder / 'pass.log'}: a total capacitance not above the Miller part")
    return law, rows[:, 0], rows[:, 1], rows[:, 2] - rows[:, 1]


BOOST_RATES = ("0.3", "1", "3", "10", "30", "100", "300", "1000")


def load_boost(folder):
    runs = {}
    for sign in ("-1", "1"):
        for rate in BOOST_RATES:
            name = folder / f"model_boost_{sign}_{rate}.txt"
            runs[sign, rate] = measure.read_table(name, ("time", "vsense", "xd", "xu", "i_pg"))
    rest_d = float(runs["-1", "0.3"]["xd"][0])
    rest_u = float(runs["-1", "0.3"]["xu"][0])
    idle = float(runs["-1", "0.3"]["i_pg"][0])

    falling = [runs["-1", rate] for rate in BOOST_RATES]
    rising = [runs["1", rate] for rate in BOOST_RATES]
    down_node = fit_sense_node([(r["time"], r["vsense"], r["xd"] - rest_d) for r in falling])
    up_node = fit_sense_node([(r["time"], r["vsense"], r["xu"] - rest_u) for r in rising])

    down = fit_boost_output(np.concatenate([down_node.current_a(r["xd"] - rest_d) for r in falling]),
                            np.concatenate([np.minimum(r["i_pg"] - idle, 0) for r in falling]))
    up = fit_boost_output(np.concatenate([up_node.current_b(r["xu"] - rest_u) for r in rising]),
                          np.concatenate([np.maximum(r["i_pg"] - idle, 0) for r in rising]))
    return down_node, down, up_node, up, idle


def amplifier_offset(table):
    """INP - INN where the amplifier's output current crosses zero, rising."""
    order = np.argsort(table["dv"])
    dv, current = table["dv"][order], table["i_out"][order]
    sign = np.sign(current)
    k = np.flatnonzero((sign[:-1] < 0) & (sign[1:] > 0))
    if k.size != 1:
        raise ModelError(f"the output current crosses zero upward {k.size} times, expected once")
    k = int(k[0])
    return float(dv[k] - current[k] * (dv[k + 1] - dv[k]) / (current[k + 1] - current[k]))


# DC error budget

@dataclass
class DcBudget:
    vout: float
    beta: float
    sigma_divider: float
    sigma_amplifier: float
    load: float
    line: float
    boost_idle: float

    @property
    def sigma(self):
        return math.hypot(self.sigma_divider, self.sigma_amplifier)


def divider_sigma(ratios, vout):
    """sigma of VOUT = VREF / beta from the spread of beta: dVOUT / VOUT = -dbeta / beta."""
    ratios = np.asarray(ratios, float)
    if ratios.size < 2 or np.any(ratios <= 0):
        raise ModelError("divider: fewer than 2 samples or a ratio that is not positive")
    return vout * float(np.std(ratios, ddof=1) / np.mean(ratios))


def amplifier_sigma(offsets, beta):
    """sigma of VOUT from the amplifier's input offsets, referred through the divider."""
    offsets = np.asarray(offsets, float)
    if offsets.size < 2:
        raise ModelError("amplifier: fewer than 2 samples")
    return float(np.std(offsets, ddof=1)) / beta


# DC error budget, device by device, from the kit's mismatch law and the netlist that is simulated.
# The kit draws, for each instance, independently (sg13g2_mos*_mod_mismatch.lib):
#   delvto ~ N(0, A_vt / sqrt(m w l)),  factuo ~ N(1, A_u / sqrt(m w l)),  w ~ N(w, dw),  l ~ N(l, dl)
# (w l in um^2). A device that the extraction splits into fingers is drawn as that many instances,
# each over its own share of the area, so its sigma is the same as the schematic's one instance.
# The budget reads each instance of the netlist that the bench simulates (for a drawn block, its
# extraction) and its sensitivity from the nominal operating point:
#   sigma^2 = sum_i (S_vt,i sigma_vt,i)^2 + (S_w,i dw)^2 + (S_l,i dl)^2 + (S_w,i w_i sigma_u,i)^2
# with S_vt the output's change per volt of gate shift (a shift of delvto), S_w and S_l per metre of
# w and l, and factuo taken as a relative current factor, as a relative change of w.

KIT_MODELS = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models"
# elements the DC budget may pass over: the kit's MIM capacitor and the extraction's wiring capacitors
NO_MISMATCH = ("cap_cmim",)
VT_STEP = 2e-3
SIZE_STEP = 0.02
SPICE_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
                "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:(meg|[tgkmunpf])[a-z]*)?$",
                          re.IGNORECASE)


def spice_number(text):
    """A SPICE number with its scale suffix: 2u, 0.119m, 3e-9, 1meg."""
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise ModelError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SPICE_SUFFIX.get((match.group(2) or "").lower(), 1.0)


@dataclass
class MismatchLaw:
    """The kit's one-sigma coefficients of one device model: A_vt in V um, A_u in um, dw and dl in m."""
    a_vt: float
    a_u: float
    dw: float
    dl: float


def kit_mismatch_laws(models):
    """The four coefficients of each kit MOS model, checked against the law the kit applies them by."""
    models = Path(models)
    laws = {}
    for voltage in ("lv", "hv"):
        try:
            params = (models / f"sg13g2_mos{voltage}_mismatch.lib").read_text()
            law = (models / f"sg13g2_mos{voltage}_mod_mismatch.lib").read_text()
        except OSError as exc:
            raise ModelError(f"the kit's mismatch library cannot be read: {exc}") from None
        law = re.sub(r"\s+", "", law)
        for kind in ("nmos", "pmos"):
            prefix = f"sg13g2_{voltage}_{kind}"
            values = {}
            for name in ("delvto", "factuo", "dw", "dl"):
                match = re.search(rf"^\.param\s+{prefix}_{name}_mm\s*=\s*(\S+)\s*$", params, re.MULTILINE)
                if not match:
                    raise ModelError(f"the kit gives no {prefix}_{name}_mm")
                values[name] = spice_number(match.group(1))
            for form in (f"delvto='agauss(0,{prefix}_delvto_mm/sqrt(m*l*w*1e12)",
                         f"factuo='agauss(1,{prefix}_factuo_mm/sqrt(m*l*w*1e12)",
                         f"w='agauss(w,{prefix}_dw_mm", f"l='agauss(l,{prefix}_dl_mm"):
                if form not in law:
                    raise ModelError(f"the kit's {voltage} mismatch law no longer reads {form}...")
            laws[f"sg13_{voltage}_{kind}"] = MismatchLaw(values["delvto"], values["factuo"], values["dw"],
                                                         values["dl"])
    return laws


@dataclass
class Device:
    name: str
    nodes: tuple
    model: str
    w: float
    l: float
    m: float
    line: str


def subckt_body(netlist, cell):
    """The lines of `.subckt cell` in a netlist, continuation lines joined."""
    match = re.search(rf"^\.subckt\s+{cell}\b[^\n]*\n(.*?)^\.ends\b", netlist,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ModelError(f"the netlist holds no .subckt {cell}")
    return re.sub(r"\n\+", " ", match.group(1)).splitlines()


def block_devices(netlist, cell, laws):
    """Every MOS instance of a block as the netlist writes it; an element with no known law fails."""
    devices = []
    for line in subckt_body(netlist, cell):
        words = line.split()
        if not words or words[0].startswith("*") or words[0][0] in "Cc":
            continue
        if words[0][0] not in "Xx":
            raise ModelError(f"{cell}: the DC budget knows no mismatch of {line.strip()!r}")
        model = next((w for w in words[1:] if "=" not in w and (w in laws or w in NO_MISMATCH)), None)
        if model in NO_MISMATCH:
            continue
        if model is None:
            raise ModelError(f"{cell}: the DC budget knows no mismatch of {line.strip()!r}")
        params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line))
        try:
            w, l = spice_number(params["w"]), spice_number(params["l"])
        except KeyError as exc:
            raise ModelError(f"{cell}: {words[0]} gives no {exc.args[0]}") from None
        m = spice_number(params.get("m", "1"))
        if not (w > 0 and l > 0 and m > 0):
            raise ModelError(f"{cell}: {words[0]} has w, l or m that is not positive")
        devices.append(Device(words[0], tuple(words[1:5]), model, w, l, m, line))
    if not devices:
        raise ModelError(f"{cell}: no MOS instance")
    return devices


def device_sigmas(device, law):
    """(sigma of delvto in V, sigma of factuo) for one instance, as the kit draws them."""
    area = device.m * device.w * device.l * 1e12
    return law.a_vt / math.sqrt(area), law.a_u / math.sqrt(area)


def perturbed_cells(netlist, cell, devices):
    """Copies of .subckt cell, each with one device perturbed: its gate raised by VT_STEP, or its w
    or l made SIZE_STEP larger. Returns the copies' text and their names, the nominal one first."""
    match = re.search(rf"^\.subckt\s+{cell}\b([^\n]*)\n", netlist, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ModelError(f"the netlist holds no .subckt {cell}")
    ports = match.group(1)
    body = subckt_body(netlist, cell)
    names, texts = [], []
    for k, (device, kind) in enumerate([(None, "nominal")] + [(d, kind) for d in devices
                                                               for kind in ("vt", "w", "l")]):
        lines = []
        for line in body:
            if device is not None and line == device.line:
                words = line.split()
                if kind == "vt":
                    gate = words[2]
                    words[2] = f"{gate}_shifted_{k}"
                    lines.append(f"Vshift_{k} {words[2]} {gate} {VT_STEP}")
                else:
                    value = getattr(device, kind) * (1 + SIZE_STEP)
                    words = [f"{kind}={value:.9g}" if re.match(rf"{kind}\s*=", w, re.IGNORECASE) else w
                             for w in words]
                line = " ".join(words)
            lines.append(line)
        name = f"{cell}_p{k}"
        names.append((name, device, kind))
        texts.append(f".subckt {name}{ports}\n" + "\n".join(lines) + f"\n.ends {name}\n")
    return "".join(texts), names


def sensitivities(values, names):
    """(S_vt, S_w, S_l) of each device from the outputs of the copies named by perturbed_cells."""
    values = np.asarray(values, float)
    if values.size != len(names) or names[0][2] != "nominal":
        raise ModelError(f"{values.size} outputs for {len(names)} copies")
    nominal = values[0]
    table = {}
    for value, (_, device, kind) in zip(values[1:], names[1:]):
        step = VT_STEP if kind == "vt" else getattr(device, kind) * SIZE_STEP
        table.setdefault(device.name, {})[kind] = (value - nominal) / step
    return [(table[device.name]["vt"], table[device.name]["w"], table[device.name]["l"])
            for _, device, _ in names[1::3]]


def working(devices):
    """The devices that can move an output: a dummy, all four terminals on one net, carries no current."""
    return [d for d in devices if len(set(n.lower() for n in d.nodes)) > 1]


def device_budget(devices, laws, sens):
    """sigma of an output from every instance's draws, and each instance's share of its variance."""
    if len(devices) != len(sens):
        raise ModelError(f"{len(sens)} sensitivities for {len(devices)} devices")
    parts = []
    for device, (s_vt, s_w, s_l) in zip(devices, sens):
        law = laws[device.model]
        sigma_vt, sigma_u = device_sigmas(device, law)
        parts.append((s_vt * sigma_vt) ** 2 + (s_w * law.dw) ** 2 + (s_l * law.dl) ** 2
                     + (s_w * device.w * sigma_u) ** 2)
    total = math.sqrt(sum(parts))
    return total, [p / total ** 2 if total > 0 else 0.0 for p in parts]


def boost_offset(meter, amplifier, idle, beta):
    """VOUT shift at which the boosted amplifier cancels the booster's idle current into PG."""
    def balance(dv):
        return float(amplifier.current(dv, meter.current(dv))) + idle
    low, high = -0.3, 0.3
    if balance(low) * balance(high) > 0:
        raise ModelError(f"no input difference within 0.3 V cancels {idle:g} A into PG")
    dv = brentq(balance, low, high, xtol=1e-7)
    return (dv - amplifier.offset) / beta


COPIES_A_RUN = 8
# the nominal copy, run in every run, must give the same output within this
NOMINAL_AGREEMENT = 1e-6


def copy_outputs(b, deck, cells, names, probe, columns=()):
    """The output of every copy: the nominal copy and up to COPIES_A_RUN - 1 perturbed ones an ngspice
    run (37 amplifiers in one netlist found no operating point at tt, 8 did); columns are subtracted
    from each copy's output. A run that needed the transient fallback for its operating point, or
    whose nominal copy disagrees with the first run's, fails."""
    if len(names) < 2 or names[0][2] != "nominal":
        raise ModelError(f"{deck}: no nominal and perturbed copies")
    nominal, perturbed = names[0][0], [name for name, _, _ in names[1:]]
    first, outputs = None, []
    for start in range(0, len(perturbed), COPIES_A_RUN - 1):
        chunk = [nominal] + perturbed[start:start + COPIES_A_RUN - 1]
        log = b.run(deck, name=f"{deck}_{start}", cells=cells,
                    expand=lambda body: expand_copies(body, chunk, probe))
        if re.search(r"transient op|source stepping failed", log, re.IGNORECASE):
            raise ModelError(f"{deck}_{start}.sp found no operating point without the transient fallback")
        probes = tuple(probe.format(k=k) for k in range(len(chunk)))
        table = measure.read_table(b.folder / f"model_{deck}.txt", columns + probes)
        (b.folder / f"model_{deck}.txt").rename(b.folder / f"model_{deck}_{start}.txt")
        values = [float(table[p][0]) - sum(float(table[c][0]) for c in columns) for p in probes]
        if first is None:
            first = values[0]
        elif abs(values[0] - first) > NOMINAL_AGREEMENT:
            raise ModelError(f"{deck}_{start}.sp: the nominal copy gives {values[0]:.9g}, "
                             f"the first run {first:.9g}")
        outputs += values[1:]
    return [first] + outputs


def device_dc_budget(b, vout):
    """sigma of VOUT from the amplifier's and the divider's instances, each drawn as the kit draws it,
    with sensitivities from nominal runs of perturbed copies (benches/model/offsets.sp, taps.sp)."""
    laws = kit_mismatch_laws(b.pdk / KIT_MODELS)
    netlist = b.netlist.read_text()
    result = {}

    every = block_devices(netlist, "error_amp", laws)
    devices = working(every)
    result["amplifier_instances"] = (len(every), len(devices))
    cells, names = perturbed_cells(netlist, "error_amp", devices)
    offsets = copy_outputs(b, "offsets", cells, names, "v(inp_{k})", columns=("v(inn)",))
    if not abs(offsets[0]) < 0.05:
        raise ModelError(f"the amplifier's nominal offset {offsets[0]:g} V: it does not null its output")
    sigma_offset, shares = device_budget(devices, laws, sensitivities(offsets, names))
    result["amplifier"] = [(d.name, s) for d, s in zip(devices, shares)]

    every = block_devices(netlist, "fb_divider", laws)
    devices = working(every)
    result["divider_instances"] = (len(every), len(devices))
    cells, names = perturbed_cells(netlist, "fb_divider", devices)
    taps = copy_outputs(b, "taps", cells, names, "v(fb_{k})")
    tap = taps[0]
    if not 0 < tap < 1.2:
        raise ModelError(f"the divider's tap {tap:g} V is not between 0 and its 1.2 V top")
    sigma_tap, shares = device_budget(devices, laws, sensitivities(taps, names))
    result["divider"] = [(d.name, s) for d, s in zip(devices, shares)]

    # VOUT = VREF / beta: the amplifier's offset through beta, the tap's error relative to the tap
    result["sigma_amplifier"] = sigma_offset * 1.2 / tap
    result["sigma_divider"] = vout * sigma_tap / tap
    return result


# Noise

def integrated_noise(freq, density, band=NOISE_BAND):
    """RMS over the band from a density in V/sqrt(Hz), trapezoid rule in frequency."""
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise ModelError("noise: the frequencies do not rise")
    if freq[0] > band[0] * 1.0001 or freq[-1] < band[1] * 0.9999:
        raise ModelError(f"noise: the spectrum {freq[0]:g} .. {freq[-1]:g} Hz does not cover the band")
    use = (freq >= band[0] * 0.9999) & (freq <= band[1] * 1.0001)
    return math.sqrt(float(np.trapezoid(density[use] ** 2, freq[use])))


def closed_loop(regulator, freq, delta=1e-7):
    """|dVOUT / dV_in| over frequency, for a voltage in series with the amplifier's input,
    from the model's own state equations linearised at the light load."""
    vout, pg = regulator.rest()
    dv = regulator.beta * vout - regulator.vref
    x0 = np.array([vout, pg, 0.0, 0.0, math.log(float(regulator.meter.current(dv)))])
    t = -1e-3

    def f(x, disturbance=0.0):
        return np.array(regulator.derivatives(t, x, disturbance))

    base = f(x0)
    size = len(x0)
    a = np.empty((size, size))
    for j in range(size):
        step = np.zeros(size)
        step[j] = delta * max(1.0, abs(x0[j]))
        a[:, j] = (f(x0 + step) - base) / step[j]
    b = (f(x0, delta) - base) / delta
    gains = [abs(np.linalg.solve(2j * math.pi * fk * np.eye(size) - a, b)[0]) for fk in freq]
    return np.array(gains)


# The bench: block runs at the corner, fits, the model's step, the transistors' step

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
MISMATCH_LIBRARY = re.compile(r"^(\.lib\s+\S+\s+)(mos|res|cap|hbt)_(\w+?)\s*$", re.IGNORECASE | re.MULTILINE)


def mismatch_header(text):
    """The corner's header with the kit's mismatch libraries, for runs that draw one sample per instance."""
    if "_mismatch" in text:
        return text
    header, count = MISMATCH_LIBRARY.subn(lambda m: f"{m.group(1)}{m.group(2)}_{m.group(3)}_mismatch", text)
    if count < 2:
        raise ModelError("the header names no MOS corner library to draw mismatch from")
    return header


def top_wiring():
    """The regulator's own .subckt, from the cell that wires the blocks."""
    text = (ROOT / "cells" / "reveille_ldo.spice").read_text()
    match = re.search(r"^\.subckt reveille_ldo .*?^\.ends reveille_ldo\s*$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ModelError("cells/reveille_ldo.spice holds no .subckt reveille_ldo")
    return match.group(0)


def expand_samples(body, count):
    """Repeat the lines between '* sample' and '* end sample' once for each sample, _K numbered."""
    match = re.search(r"^\* sample\n(.*?)^\* end sample\n", body, re.MULTILINE | re.DOTALL)
    if not match:
        raise ModelError("the mismatch deck has no '* sample' section")
    lines = "".join(match.group(1).replace("_K", f"_{k}") for k in range(1, count + 1))
    body = body[:match.start()] + lines + body[match.end():]
    dividers = " ".join(f"v(fb_{k})" for k in range(1, count + 1))
    amplifiers = " ".join(f"i(Vmeas_{k})" for k in range(1, count + 1))
    return body.replace("SAVE_DIVIDER", dividers).replace("SAVE_AMPLIFIER", amplifiers)


def expand_copies(body, names, probe):
    """The lines between '* copy' and '* end copy' once for each cell in names, _K numbered, CELL
    named; SAVE_OUTPUT lists probe ('v(fb_{k})') of every copy."""
    match = re.search(r"^\* copy\n(.*?)^\* end copy\n", body, re.MULTILINE | re.DOTALL)
    if not match:
        raise ModelError("the deck has no '* copy' section")
    if not names:
        raise ModelError("no copies to run")
    lines = "".join(match.group(1).replace("_K", f"_{k}").replace("CELL", name)
                    for k, name in enumerate(names))
    body = body[:match.start()] + lines + body[match.end():]
    return body.replace("SAVE_OUTPUT", " ".join(probe.format(k=k) for k in range(len(names))))


SPICE_FAILURE = re.compile(r"^\s*error\b|\berror:|not converge|timestep too small|aborted|singular matrix",
                           re.IGNORECASE)


class Bench:
    def __init__(self, env):
        try:
            self.folder = Path(env["SIGNOFF_DIR"])
            self.header = Path(env["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.vref = float(env["SIGNOFF_VREF"])
        except KeyError as exc:
            raise ModelError(f"{exc.args[0]} is not set") from None
        except (OSError, ValueError) as exc:
            raise ModelError(f"the corner's environment is unusable: {exc}") from None
        self.pdk = Path(env.get("PDK_ROOT", "/opt/pdk"))

    def spiceinit(self):
        osdi = self.pdk / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck"]
        for name in OSDI:
            if not (osdi / name).is_file():
                raise ModelError(f"{osdi / name}: missing")
            lines.append(f"osdi {osdi / name}")
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def run(self, deck, name=None, mismatch=False, top=False, replace=None, expand=None, cells=""):
        """Compose a block deck with the corner's header and netlist and run it in the bench folder;
        expand rewrites the deck's body, cells is SPICE text placed after the netlist."""
        name = name or deck
        template = (DECKS / f"{deck}.sp").read_text()
        title, _, body = template.partition("\n")
        if deck == "mismatch":
            body = expand_samples(body, MISMATCH_SAMPLES)
        if expand is not None:
            body = expand(body)
        for old, new in (replace or {}).items():
            if old not in body:
                raise ModelError(f"{deck}.sp: no {old!r} to set")
            body = body.replace(old, new)
        header = mismatch_header(self.header) if mismatch else self.header
        (self.folder / f"{name}.header.spice").write_text(header)
        # Sparse 1.3 over the header's KLU: on the meter's block run KLU took 28 Newton iterations
        # a time point against Sparse's 2, with singular-matrix warnings at PSP's noise nodes
        parts = [title, f".include {name}.header.spice", ".options sparse", f".include {self.netlist}"]
        if top:
            parts.append(top_wiring())
        if cells:
            parts.append(cells)
        (self.folder / f"{name}.sp").write_text("\n".join(parts) + "\n" + body)

        with open(self.folder / f"{name}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=log,
                                  stderr=subprocess.STDOUT, timeout=900)
        text = (self.folder / f"{name}.log").read_text(errors="replace")
        failed = [line for line in text.splitlines()
                  if SPICE_FAILURE.search(line)]
        if done.returncode != 0 or failed:
            raise ModelError(f"{name}.sp failed (exit {done.returncode}): {failed[:3]}")
        return text


def _print(name, value, digits=6):
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}")


def bench(env):
    b = Bench(env)
    folder = b.folder
    b.spiceinit()
    u_t = thermal_voltage(b.temp)

    # block runs and fits
    b.run("meter")
    meter, lag = load_meter(folder)
    b.run("amplifier")
    amplifier = load_amplifier(folder)
    b.run("pass")
    passlaw, cap_vsg, cap_miller, cap_gate = load_pass(folder, u_t)
    # the booster sees PG where the pass carries the light load; above it the top-of-swing clamp acts
    vsg_light = passlaw.vsg_for(LOAD_LIGHT, b.vdd - b.vref / NOMINAL_BETA)
    b.run("boost", replace={"Vpg vin pgn 0.4": f"Vpg vin pgn {vsg_light:.4f}"})
    down_node, down, up_node, up, idle = load_boost(folder)
    b.run("mismatch", mismatch=True)
    dividers = measure.read_table(folder / "model_mismatch_divider.txt",
                                  tuple(f"v(fb_{k})" for k in range(1, MISMATCH_SAMPLES + 1)))
    ratios = np.array([float(dividers[f"v(fb_{k})"][0]) / 1.2 for k in range(1, MISMATCH_SAMPLES + 1)])
    beta = float(np.mean(ratios))

    regulator = Regulator(b.vdd, b.vref, beta, meter, lag, amplifier, passlaw, cap_vsg, cap_miller,
                          cap_gate, down_node, down, up_node, up)

    # step: model
    time, states = regulator.step()
    model_after, model_settle, model_low, model_final = step_figures(time, states[0])

    # step: transistors, as the wake bench drives them
    b.run("step", top=True)
    table = measure.read_table(folder / "model_step.txt", ("time", "vout", "iload"))
    t_rise = step_start(table["time"], table["iload"])
    transistor_after, transistor_settle, transistor_low, transistor_final = step_figures(
        table["time"], table["vout"], t_rise)

    print("note: model_* figures come from the laws fitted to this command's block runs; transistor_* "
          "figures from the regulator's netlist simulated in this command")
    for delay, m, t in zip(REPORT_AFTER, model_after, transistor_after):
        _print(f"model_vout_{delay * 1e6:.0f}us_v", m)
        _print(f"transistor_vout_{delay * 1e6:.0f}us_v", t)
    _print("model_step_min_v", model_low)
    _print("transistor_step_min_v", transistor_low)
    _print("model_settle_us", model_settle * 1e6)
    _print("transistor_settle_us", transistor_settle * 1e6)
    _print("settle_error_pct", settle_error_pct(model_settle, transistor_settle))

    # fitted laws
    _print("meter_min_na", meter.i_min * 1e9)
    _print("meter_slope_mv", meter.v_s * 1e3)
    _print("meter_tau_up_us", lag.tau_up * 1e6)
    _print("meter_tau_down_us", lag.tau_down * 1e6)
    _print("tail_balance_na", float(meter.current(amplifier.offset)) * 1e9)
    _print("amp_vt_mv", amplifier.v_t_light * 1e3)
    _print("pass_vt_v", passlaw.v_t)
    _print("boost_idle_pa", idle * 1e12)

    # DC error budget
    offsets = []
    amps = measure.read_table(folder / "model_mismatch_amplifier.txt",
                              ("dv",) + tuple(f"i(Vmeas_{k})" for k in range(1, MISMATCH_SAMPLES + 1)))
    for k in range(1, MISMATCH_SAMPLES + 1):
        offsets.append(amplifier_offset({"dv": amps["dv"], "i_out": amps[f"i(Vmeas_{k})"]}))
    vout_nominal = (b.vref + amplifier.offset) / beta
    light = amplifier_offset(measure.read_table(folder / "model_amp_light.txt", ("dv", "i_out")))
    heavy = amplifier_offset(measure.read_table(folder / "model_amp_pg_low.txt", ("dv", "i_out")))
    low = amplifier_offset(measure.read_table(folder / "model_amp_vin_1.5.txt", ("dv", "i_out")))
    high = amplifier_offset(measure.read_table(folder / "model_amp_vin_2.0.txt", ("dv", "i_out")))
    budget = DcBudget(vout_nominal, beta, divider_sigma(ratios, vout_nominal), amplifier_sigma(offsets, beta),
                      (heavy - light) / beta, (high - low) / beta, boost_offset(meter, amplifier, idle, beta))
    _print("beta", beta)
    _print("model_vout_v", budget.vout)
    _print("sigma_divider_mv", budget.sigma_divider * 1e3)
    _print("sigma_amplifier_mv", budget.sigma_amplifier * 1e3)
    _print("sigma_vout_mv", budget.sigma * 1e3)
    _print("load_regulation_mv", budget.load * 1e3)
    _print("line_regulation_mv", budget.line * 1e3)
    _print("boost_offset_mv", budget.boost_idle * 1e3)

    # DC error budget, device by device, on the very netlist simulated here (the drawn blocks'
    # extraction where the configuration has their layout)
    device = device_dc_budget(b, vout_nominal)
    for block in ("amplifier", "divider"):
        every, working_ones = device[f"{block}_instances"]
        _print(f"{block}_instances", every, digits=3)
        _print(f"{block}_dummies", every - working_ones, digits=3)
    _print("device_sigma_divider_mv", device["sigma_divider"] * 1e3)
    _print("device_sigma_amplifier_mv", device["sigma_amplifier"] * 1e3)
    _print("device_sigma_vout_mv", math.hypot(device["sigma_divider"], device["sigma_amplifier"]) * 1e3)
    for block in ("amplifier", "divider"):
        shares = sorted(device[block], key=lambda item: -item[1])[:4]
        print(f"note: largest shares of the {block}'s variance: "
              + ", ".join(f"{name} {100 * share:.0f} %" for name, share in shares))

    # output noise; ngspice's devices are silent in transient, so .noise is the only noise record
    b.run("noise", replace={".param offset = 0": f".param offset = {light:.6g}"})
    parts = []
    for name, column in (("reference", "onoise_spectrum"), ("amplifier", "inoise_spectrum"),
                         ("divider", "onoise_spectrum")):
        spectrum = measure.read_table(folder / f"model_noise_{name}.txt", ("frequency", column))
        parts.append((spectrum["frequency"], spectrum[column]))
    freq = parts[0][0]
    if any(len(f) != len(freq) or np.any(np.abs(f / freq - 1) > 1e-6) for f, _ in parts):
        raise ModelError("the block noise spectra are on different frequencies")
    at_input = np.sqrt(sum(density ** 2 for _, density in parts))
    model_noise = integrated_noise(freq, at_input * closed_loop(regulator, freq))
    b.run("noise_top", top=True)
    spectrum = measure.read_table(folder / "model_noise_regulator.txt", ("frequency", "onoise_spectrum"))
    transistor_noise = integrated_noise(spectrum["frequency"], spectrum["onoise_spectrum"])
    _print("model_noise_uv", model_noise * 1e6)
    _print("transistor_noise_uv", transistor_noise * 1e6)
    return 0


def main(argv=None, env=None):
    argv = sys.argv[1:] if argv is None else argv
    env = os.environ if env is None else env
    if argv != ["bench"]:
        print("usage: python3 -m reveille.model bench", file=sys.stderr)
        return 2
    try:
        return bench(env)
    except (ModelError, MeasureError, subprocess.TimeoutExpired) as exc:
        print(f"model: error: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
