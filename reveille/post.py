"""Bench figures as `name = value` lines, from the data files in $SIGNOFF_DIR."""

import os
import sys
from contextlib import contextmanager
from pathlib import Path

from reveille import measure, stress
from reveille.measure import MeasureError

STB_COLUMNS = ("frequency", "vx_v_re", "vx_v_im", "ip_v_re", "ip_v_im",
               "vx_i_re", "vx_i_im", "ip_i_re", "ip_i_im")
US = 1e6
MV = 1e3
NA = 1e9

# An operating point outside the specification's output range is not a regulated output, and no
# settling band can be centred on it.
REGULATED_V = (1.14, 1.26)
# The idle current is read only where VOUT is this close to its operating point.
IQ_SETTLED_V = 1e-3
IQ_WINDOW_S = 200e-6
# VOUT is read this long after a release, against the light-load operating point
RELEASE_S = 50e-6
# The event benches (dip, line, burst, rewake) start from the operating point at their first supply
# and load, not from a start-up, and hold it for 100 us before the first event: VOUT and NB must stay
# within this of their values at t = 0 over that segment.
OP_SETTLED_V = 2e-3
# ngspice's line when a failed operating point falls back to a transient ([spice] init's optran):
# such a point is used only where VOUT and NB then hold as above, and the output says where it came from
TRANSIENT_OP = "transient op started"


def _line(name, value):
    return f"{name} = {value:.6g}"


@contextmanager
def _about(path):
    """Name the file in any measurement error."""
    try:
        yield
    except MeasureError as exc:
        message = str(exc)
        if str(path) not in message:
            message = f"{path}: {message}"
        raise MeasureError(message) from None


def _regulated(name, value):
    low, high = REGULATED_V
    if not low <= value <= high:
        raise MeasureError(f"{name} = {value:g} V is not a regulated output ({low:g} to {high:g} V): "
                           "the operating point it comes from has failed")
    return value


def iq(folder, env):
    path = folder / "iq.txt"
    table = measure.read_table(path, ("time", "vout", "isup", "iload"))
    vout_op = measure.read_log_value(folder / "run.log", "iq_vout_op")
    time = table["time"]
    with _about(path):
        _regulated("iq_vout_op", vout_op)
        stop = float(time[-1])
        start = stop - IQ_WINDOW_S
        distance = measure.largest_deviation(time, table["vout"], start, stop, vout_op)
        if distance > IQ_SETTLED_V:
            raise MeasureError(f"VOUT is up to {distance * MV:.3g} mV from its operating point "
                               f"{vout_op:.5g} V in the last {IQ_WINDOW_S * US:g} us, above "
                               f"{IQ_SETTLED_V * MV:g} mV: the regulator has not settled")
        idle = measure.average(time, table["isup"] - table["iload"], start, stop)
    return [_line("iq_na", idle * NA), _line("iq_settle_mv", distance * MV)]


def _stress(folder, files=("lv.txt",)):
    volts, device = stress.figure(folder, files)
    return [_line("lv_max_v", volts), f"note: lv_max_v: across {device}"]


def _operating_point(folder):
    """Check that an event bench started from the settled regulation point that the deck printed."""
    path = folder / "run.log"
    vout = measure.read_log_value(path, "op_vout_v")
    nb = measure.read_log_value(path, "op_nb_v")
    moved = {node: measure.read_log_value(path, name) / MV
             for node, name in (("VOUT", "op_settle_mv"), ("NB", "op_nb_settle_mv"))}
    with _about(path):
        _regulated("op_vout_v", vout)
        for node, value in moved.items():
            if not value <= OP_SETTLED_V:
                raise MeasureError(f"{node} moves up to {value * MV:.3g} mV from its operating point in the "
                                   f"segment before the first event, above {OP_SETTLED_V * MV:g} mV: the run "
                                   "does not start from a settled point")
        fallback = TRANSIENT_OP in path.read_text(errors="replace").lower()
    lines = [f"note: started from the operating point VOUT = {vout:.5g} V, NB = {nb:.4g} V; VOUT within "
             f"{moved['VOUT'] * MV:.2g} mV and NB within {moved['NB'] * MV:.2g} mV of it until the first event"]
    if fallback:
        lines.append("note: the operating point did not converge; it is the end of ngspice's transient "
                     "fallback, which held as above")
    return lines


def event(folder, env):
    return _operating_point(folder)


def event_lv(folder, env):
    return _operating_point(folder) + _stress(folder)


def stb(folder, env):
    margins = {}
    for load in ("light", "heavy"):
        path = folder / f"stb_{load}.txt"
        table = measure.read_table(path, STB_COLUMNS)
        with _about(path):
            probe = [table[name + "_re"] + 1j * table[name + "_im"]
                     for name in ("vx_v", "ip_v", "vx_i", "ip_i")]
            margins[load] = measure.loop_margins(table["frequency"], measure.loop_gain_tian(*probe),
                                                 measure.tian_resolved(*probe))

    lines = [_line("pm_deg", margins[load].pm_deg) for load in margins]
    lines += [_line("ugf_hz", margins[load].ugf_hz) for load in margins]
    for load, result in margins.items():
        if result.gm_db is None:
            lines.append(f"note: gm_db {load}: phase never reaches -180 deg up to {result.f_max:g} Hz")
        else:
            lines.append(_line("gm_db", result.gm_db))
    return lines


def _wake(folder):
    path = folder / "wake.txt"
    table = measure.read_table(path, ("time", "vout", "iload", "vin"))
    vref_light = _regulated("wake_vref_light", measure.read_log_value(folder / "run.log", "wake_vref_light"))
    vref_heavy = _regulated("wake_vref_heavy", measure.read_log_value(folder / "run.log", "wake_vref_heavy"))
    time, vout = table["time"], table["vout"]

    with _about(path):
        t_rise, t_fall = measure.load_edges(time, table["iload"])
        t_end = float(time[-1])
        startup, startup_settled = measure.settling_time(time, vout, 0.0, t_rise, vref_light)
        settle, settle_settled = measure.settling_time(time, vout, t_rise, t_fall, vref_heavy)
        plateaus = [measure.value_at(time, vout, when) for when in (t_rise, t_fall, t_end)]
        _, after_startup = measure.window(time, vout, startup, t_end)
        _, step = measure.window(time, vout, t_rise, t_fall)
        ripples = [measure.peak_to_peak(time, vout, when - 100e-6, when) for when in (t_rise, t_end)]
        recovered = measure.value_at(time, vout, t_fall + RELEASE_S)

    lines = [_line("vout_v", value) for value in plateaus]
    lines += [_line("window_v", after_startup.min()), _line("window_v", vout.max())]
    lines.append(_line("step_min_v", step.min()))
    lines.append(_line("settle_us", settle * US))
    if not settle_settled:
        lines.append("note: settle_us: not settled before the load fell; the value is a lower bound")
    lines.append(_line("startup_us", startup * US))
    if not startup_settled:
        lines.append("note: startup_us: not settled before the load rose; the value is a lower bound")
    lines += [_line("ripple_mv", value * MV) for value in ripples]
    lines.append(_line("release_50us_pct", abs(recovered / vref_light - 1) * 100))
    return lines


def wake(folder, env):
    return _wake(folder) + _stress(folder)


def _startups(folder):
    vref = _regulated("startup_vref", measure.read_log_value(folder / "run.log", "startup_vref"))
    lines = []
    for name, supply in (("startup.txt", "bare"), ("instant.txt", "instant")):
        path = folder / name
        table = measure.read_table(path, ("time", "vout", "vin"))
        time, vout = table["time"], table["vout"]
        with _about(path):
            settle, settled = measure.settling_time(time, vout, 0.0, float(time[-1]), vref)
        lines.append(_line(f"{supply}_startup_us", settle * US))
        if not settled:
            lines.append(f"note: {supply}_startup_us: not settled by the end of the run; the value is a lower bound")
        lines.append(_line(f"{supply}_max_v", vout.max()))
    return lines


def startup(folder, env):
    return _startups(folder) + _stress(folder, ("lv.txt", "lv_instant.txt"))


def dropout(folder, env):
    text = env.get("SIGNOFF_VDD", "").strip()
    if not text:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD = {text!r} is not a number") from None

    path = folder / "dropout.txt"
    table = measure.read_table(path, ("vin", "vout", "pg"))
    with _about(path):
        headroom, pg, vin_top = measure.dropout_point(table["vin"], table["vout"], table["pg"])
        if abs(vin_top - vdd) > 1e-3:
            raise MeasureError(f"the sweep starts at VIN = {vin_top:g} V, not at vdd = {vdd:g} V")
    return [_line("dropout_mv", headroom * MV), _line("pg_v", pg)]


def meter(folder, env):
    path = folder / "meter_dc.txt"
    table = measure.read_table(path, ("dv", "i_oabs"))
    dv, current = table["dv"], table["i_oabs"]
    with _about(path):
        dv_min, i_min = measure.meter_minimum(dv, current)
        rise = min(measure.log_interp(x, dv, current) for x in (-0.1, 0.1)) / i_min
        left, right = measure.level_crossings(dv, current, 10 * i_min)

    reactions = []
    for name, sign in (("meter_up.txt", 1), ("meter_down.txt", -1)):
        path = folder / name
        step = measure.read_table(path, ("time", "dv", "i_oabs"))
        with _about(path):
            if (step["dv"][-1] - step["dv"][0]) * sign <= 0:
                raise MeasureError("the step of dv has the wrong sign")
            reactions.append(measure.reaction_time(step["time"], step["dv"], step["i_oabs"], 10 * i_min))

    return [_line("min_offset_mv", abs(dv_min) * MV), _line("rise_ratio", rise),
            _line("mid10_mv", (left + right) / 2 * MV), _line("react_us", max(reactions) * US)]


# On-chip bias

# IOUT's start-up is timed from VIN reaching the bottom of the input range
PA_SUPPLY_V = 1.5
PA_IOUT_BAND = 0.1


def pa_startup(folder, env):
    iout_op = measure.read_log_value(folder / "run.log", "pa_iout_op")
    path = folder / "pa_startup.txt"
    table = measure.read_table(path, ("time", "iout", "vin"))
    time, iout = table["time"], table["iout"]
    with _about(path):
        if not iout_op > 0:
            raise MeasureError(f"pa_iout_op = {iout_op:g} A: the divider sources no current into the pin")
        start = measure.first_reach(time, table["vin"], PA_SUPPLY_V)
        settle, settled = measure.settling_time(time, iout, start, float(time[-1]), iout_op, PA_IOUT_BAND)
    lines = [_line("iout_settle_us", settle * US)]
    if not settled:
        lines.append("note: iout_settle_us: not within the band by the end of the run; the value is a lower bound")
    return lines


# The on-chip top's benches print the same figures as wake and startup, without the lv stress:
# its nets sit one instance deeper than benches/lv_nodes.inc names them.
def pa_wake(folder, env):
    return _wake(folder)


def pa_top_startup(folder, env):
    return _startups(folder)


BENCHES = {"iq": iq, "stb": stb, "wake": wake, "startup": startup, "dropout": dropout, "meter": meter,
           "dip": event_lv, "line": event_lv, "burst": event, "rewake": event,
           "pa_startup": pa_startup, "pa_wake": pa_wake, "pa_top_startup": pa_top_startup}


def main(argv=None, env=None):
    argv = sys.argv[1:] if argv is None else argv
    env = os.environ if env is None else env
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m reveille.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = env.get("SIGNOFF_DIR", "")
    try:
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        if not Path(folder).is_dir():
            raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
        lines = BENCHES[bench](Path(folder), env)
    except MeasureError as exc:
        print(f"post {bench}: error: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
