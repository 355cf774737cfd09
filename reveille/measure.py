"""Figures from the benches' ngspice data files."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A data file or waveform from which no figure can be decided."""


# Data files

def read_table(path, names):
    """Columns of an ngspice `wrdata` file (header line of vector names), as float arrays."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{path}: cannot be read ({exc})") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty")

    header = lines[0].split()
    if not header:
        raise MeasureError(f"{path}: the first line holds no vector names")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (header: {' '.join(header)})")
    repeated = [name for name in names if header.count(name) > 1]
    if repeated:
        raise MeasureError(f"{path}: column {', '.join(repeated)} appears more than once")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(header):
            raise MeasureError(f"{path}, line {number}: {len(tokens)} values under {len(header)} names")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            bad = next(token for token in tokens if not _is_number(token))
            raise MeasureError(f"{path}, line {number}: not a number: {bad!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}, line {number}: a value is not finite: {line.strip()}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 needed")

    data = np.array(rows)
    return {name: data[:, header.index(name)] for name in names}


def read_log_value(path, name):
    """The number on a line `name = value` of a run log; repeats must agree."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing") from None
    except OSError as exc:
        raise MeasureError(f"{path}: cannot be read ({exc})") from None

    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
    values = []
    for token in pattern.findall(text):
        try:
            value = float(token)
        except ValueError:
            raise MeasureError(f"{path}: {name} = {token!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} = {token} is not finite")
        values.append(value)
    if not values:
        raise MeasureError(f"{path}: no line '{name} = <value>'")
    if any(value != values[0] for value in values):
        raise MeasureError(f"{path}: {name} is printed with different values {values}")
    return values[0]


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# Crossings and windows

def _crossings(x, y, level):
    """(index k, fraction u, +1 up / -1 down) for each crossing of level between samples k and k+1."""
    above = y > level
    found = []
    for k in np.flatnonzero(above[:-1] != above[1:]):
        u = (level - y[k]) / (y[k + 1] - y[k])
        found.append((int(k), float(u), 1 if above[k + 1] else -1))
    return found


def _at(values, k, u):
    return values[k] + u * (values[k + 1] - values[k])


def _check_time(time):
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")


def value_at(time, signal, when):
    """Signal at one time, linearly interpolated."""
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"t = {when:g} s is outside the record {time[0]:g} .. {time[-1]:g} s")
    return float(np.interp(when, time, signal))


def window(time, signal, start, stop):
    """Samples with start <= t <= stop, the two ends interpolated."""
    if not stop > start:
        raise MeasureError(f"empty window {start:g} .. {stop:g} s")
    first = value_at(time, signal, start)
    last = value_at(time, signal, stop)
    inside = (time > start) & (time < stop)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([first], signal[inside], [last])))


def average(time, signal, start, stop):
    """Time average over start..stop, by the trapezoid rule."""
    t, values = window(time, signal, start, stop)
    return float(np.trapezoid(values, t) / (stop - start))


def largest_deviation(time, signal, start, stop, target):
    """Largest |signal - target| over start..stop."""
    _, values = window(time, signal, start, stop)
    return float(np.abs(values - target).max())


def peak_to_peak(time, signal, start, stop):
    _, values = window(time, signal, start, stop)
    return float(values.max() - values.min())


def settling_time(time, signal, start, stop, target, tolerance=0.02):
    """Time from start until the signal is last outside target +- tolerance*|target|, up to stop.

    Returns (seconds, settled). When the signal is still outside the band at stop,
    the time is stop - start and settled is False.
    """
    t, v = window(time, signal, start, stop)
    band = tolerance * abs(target)
    outside = np.abs(v - target) > band
    if outside[-1]:
        return stop - start, False
    if not outside.any():
        return 0.0, True

    k = int(np.flatnonzero(outside)[-1])
    edge = target + math.copysign(band, v[k] - target)
    u = (edge - v[k]) / (v[k + 1] - v[k])
    return float(_at(t, k, u) - start), True


# Load steps

def load_edges(time, load):
    """Start times (rise, fall) of a load that steps up once and down once.

    The start of an edge is its 10-90 % line extended back to the low level, which is
    exact for the linear ramps of a PWL source.
    """
    _check_time(time)
    low, high = float(load.min()), float(load.max())
    if not high > low:
        raise MeasureError("the load current never changes")
    span = high - low

    middle = _crossings(time, load, low + 0.5 * span)
    rises = [c for c in middle if c[2] > 0]
    falls = [c for c in middle if c[2] < 0]
    if len(rises) != 1 or len(falls) != 1:
        raise MeasureError(f"the load rises {len(rises)} and falls {len(falls)} times, "
                           "expected once each")
    if falls[0][0] < rises[0][0]:
        raise MeasureError("the load falls before it rises")

    starts = []
    for k_mid, _, direction in (rises[0], falls[0]):
        t10 = _nearest_crossing(time, load, low + 0.1 * span, k_mid, direction)
        t90 = _nearest_crossing(time, load, low + 0.9 * span, k_mid, direction)
        if direction > 0:
            starts.append(t10 - (t90 - t10) / 8)
        else:
            starts.append(t90 - (t10 - t90) / 8)
    return starts[0], starts[1]


def _nearest_crossing(time, signal, level, k_mid, direction):
    """Time of the crossing of level in one direction nearest to sample k_mid."""
    found = [(abs(k - k_mid), k, u) for k, u, d in _crossings(time, signal, level) if d == direction]
    if not found:
        raise MeasureError(f"the load edge never crosses {level:g} A")
    _, k, u = min(found)
    return float(_at(time, k, u))


# Loop gain

def loop_gain_tian(vx_v, ip_v, vx_i, ip_i):
    """Loop gain T from the two probe runs; T(0) is large and positive for negative feedback.

    vx_* is v(x) and ip_* the current from x through Vprobe into the sense side, in the
    run with 1 V in Vprobe (_v) or 1 A from ground into x (_i).
    """
    # With the currents into the rest of the circuit written J = Y v at (x, sense):
    #   vx_v = (y12 + y22)/S, ip_i = (y21 + y22)/S, vx_v*ip_i - ip_v*vx_i = y22/S,
    # where S = y11 + y12 + y21 + y22, so w = (y12 + y21)/S and T = (y12 + y21)/(y11 + y22).
    w = vx_v + ip_i - 2 * (vx_v * ip_i - ip_v * vx_i)
    return w / (1 - w)


def tian_resolved(vx_v, ip_v, vx_i, ip_i):
    """True where loop_gain_tian stands clear of the rounding of the data files.

    wrdata keeps 9 significant digits, and a small T is the difference of terms near 1:
    each point must hold T to 0.1 % (phase within 0.06 deg).
    """
    w = vx_v + ip_i - 2 * (vx_v * ip_i - ip_v * vx_i)
    terms = np.abs(vx_v) + np.abs(ip_i) + 2 * np.abs(vx_v * ip_i) + 2 * np.abs(ip_v * vx_i)
    return np.abs(w) >= 1e3 * 1e-8 * terms


@dataclass
class Margins:
    """Phase margin, unity-gain frequency and gain margin (None without a -180 deg crossing)."""

    pm_deg: float
    ugf_hz: float
    gm_db: float | None
    f_max: float


def loop_margins(freq, gain, resolved=None):
    """Worst phase margin over the downward unity crossings, highest crossing, worst gain margin.

    The sweep is read up to the first point that is not resolved.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency is not positive and rising")
    if not np.all(np.isfinite(gain)):
        raise MeasureError("the loop gain is not finite at some frequency")

    if resolved is not None and not np.all(resolved):
        end = int(np.argmin(resolved))
        if end < 2:
            raise MeasureError(f"the loop gain is not resolved from {freq[end]:g} Hz")
        freq, gain = freq[:end], gain[:end]
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("the loop gain is zero at some frequency")

    # Negative feedback: Re T > 0 at the lowest frequency
    start_deg = math.degrees(np.angle(gain[0]))
    if abs(start_deg) >= 90:
        raise MeasureError(f"loop gain phase is {start_deg:.1f} deg at {freq[0]:g} Hz, "
                           "not near 0: positive feedback or a reversed probe")

    log_f = np.log(freq)
    log_mag = np.log(magnitude)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if log_mag[0] <= 0:
        raise MeasureError(f"|T| = {magnitude[0]:.4g} at {freq[0]:g} Hz, below 1 from the start")
    if log_mag[-1] > 0:
        raise MeasureError(f"|T| = {magnitude[-1]:.4g} at {freq[-1]:g} Hz, still above 1")

    # Unity crossings
    unity = _crossings(log_f, log_mag, 0.0)
    ugf = max(math.exp(_at(log_f, k, u)) for k, u, _ in unity)
    pm = min(180.0 + _at(phase, k, u) for k, u, d in unity if d < 0)

    # -180 deg (mod 360) crossings
    turn = np.floor((phase + 180.0) / 360.0)
    gm = None
    for k in np.flatnonzero(turn[:-1] != turn[1:]):
        if abs(turn[k + 1] - turn[k]) > 1:
            raise MeasureError(f"phase jumps by more than 360 deg near {freq[k]:g} Hz")
        target = -180.0 + 360.0 * max(turn[k], turn[k + 1])
        u = (target - phase[k]) / (phase[k + 1] - phase[k])
        margin = -20.0 * _at(log_mag, k, u) / math.log(10.0)
        gm = margin if gm is None else min(gm, margin)

    return Margins(float(pm), float(ugf), None if gm is None else float(gm), float(freq[-1]))


# Dropout

def dropout_point(vin, vout, pg, fraction=0.98):
    """(VIN - VOUT, PG, highest VIN) where VOUT first falls to fraction of its value at the highest VIN."""
    step = np.diff(vin)
    if np.all(step > 0):
        vin, vout, pg = vin[::-1], vout[::-1], pg[::-1]
    elif not np.all(step < 0):
        raise MeasureError("vin is not monotonic over the sweep")

    nominal = float(vout[0])
    if not nominal > 0:
        raise MeasureError(f"VOUT = {nominal:g} V at the highest VIN")
    target = fraction * nominal
    below = np.flatnonzero(vout <= target)
    if below.size == 0:
        raise MeasureError(f"VOUT never falls to {target:.4g} V; lowest VIN {vin[-1]:g} V")
    k = int(below[0])
    u = (vout[k - 1] - target) / (vout[k - 1] - vout[k])
    vin_at = vin[k - 1] + u * (vin[k] - vin[k - 1])
    pg_at = pg[k - 1] + u * (pg[k] - pg[k - 1])
    return float(vin_at - target), float(pg_at), float(vin[0])


# Absolute-difference meter

def _rising_sweep(dv, current):
    step = np.diff(dv)
    if np.all(step < 0):
        dv, current = dv[::-1], current[::-1]
    elif not np.all(step > 0):
        raise MeasureError("dv is not monotonic over the sweep")
    if np.any(current <= 0):
        raise MeasureError("i_oabs is not positive everywhere")
    return dv, current


def meter_minimum(dv, current):
    """(dv, current) at the vertex of a parabola through log current at the lowest point and its neighbours."""
    dv, current = _rising_sweep(dv, current)
    k = int(np.argmin(current))
    if k == 0 or k == len(dv) - 1:
        raise MeasureError(f"the lowest i_oabs is at the end of the sweep (dv = {dv[k]:g} V)")
    if current[k + 1] == current[k]:
        raise MeasureError(f"flat minimum of i_oabs from dv = {dv[k]:g} V")

    h1, h2 = dv[k - 1] - dv[k], dv[k + 1] - dv[k]
    y0, y1, y2 = np.log(current[k - 1:k + 2])
    curvature = ((y0 - y1) / h1 - (y2 - y1) / h2) / (h1 - h2)
    slope = (y0 - y1) / h1 - curvature * h1
    offset = -slope / (2 * curvature)
    return float(dv[k] + offset), float(math.exp(y1 - slope**2 / (4 * curvature)))


def log_interp(x, xp, fp):
    """fp at x, interpolated linearly in log fp."""
    xp, fp = _rising_sweep(xp, fp)
    if not xp[0] <= x <= xp[-1]:
        raise MeasureError(f"dv = {x:g} V is outside the sweep {xp[0]:g} .. {xp[-1]:g} V")
    return float(np.exp(np.interp(x, xp, np.log(fp))))


def level_crossings(dv, current, level):
    """(left, right) dv where current reaches level, nearest to the lowest point on each side."""
    dv, current = _rising_sweep(dv, current)
    k = int(np.argmin(current))
    log_i, log_level = np.log(current), math.log(level)
    if log_i[k] >= log_level:
        raise MeasureError(f"i_oabs is at or above {level:g} A at its minimum")

    left = np.flatnonzero(log_i[:k] >= log_level)
    right = np.flatnonzero(log_i[k + 1:] >= log_level) + k + 1
    if left.size == 0 or right.size == 0:
        side = "negative" if left.size == 0 else "positive"
        raise MeasureError(f"i_oabs never reaches {level:g} A on the {side} side")
    j, m = int(left[-1]), int(right[0])
    u_left = (log_level - log_i[j]) / (log_i[j + 1] - log_i[j])
    u_right = (log_level - log_i[m - 1]) / (log_i[m] - log_i[m - 1])
    return float(_at(dv, j, u_left)), float(_at(dv, m - 1, u_right))


def reaction_time(time, dv, current, level):
    """Time from the start of an input step until current first reaches level.

    The step starts where |dv - dv(0)| first exceeds 1 % of the step's final change.
    """
    _check_time(time)
    change = float(dv[-1] - dv[0])
    if change == 0:
        raise MeasureError("dv does not step")
    deviation = np.abs(dv - dv[0])
    k = int(np.argmax(deviation > 0.01 * abs(change)))
    u = (0.01 * abs(change) - deviation[k - 1]) / (deviation[k] - deviation[k - 1])
    start = float(_at(time, k - 1, u))

    if value_at(time, current, start) >= level:
        raise MeasureError(f"i_oabs is already at {level:g} A when the step starts")
    t, i = window(time, current, start, time[-1])
    return first_reach(t, i, level, "i_oabs after the step") - start


# Supply ramps

def first_reach(time, signal, level, name="the signal"):
    """Time at which the signal first reaches level from below, linearly interpolated."""
    _check_time(time)
    reached = np.flatnonzero(signal >= level)
    if reached.size == 0:
        raise MeasureError(f"{name} never reaches {level:g} (highest {signal.max():g})")
    k = int(reached[0])
    if k == 0:
        raise MeasureError(f"{name} is already at {level:g} when the record starts")
    u = (level - signal[k - 1]) / (signal[k] - signal[k - 1])
    return float(_at(time, k - 1, u))
