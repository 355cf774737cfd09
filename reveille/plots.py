"""The datasheet's curves: runs their benches through signoff, draws doc/plots/*.png and figures.md."""

import json
import math
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from reveille import measure
from reveille.measure import MeasureError
from reveille.post import STB_COLUMNS

CONFIG = "benches/plots/plots.toml"
DRAWN = ("ssf_meter", "tail_mirror", "error_amp")
CORNERS = ("tt", "slow_cold", "fast_hot")
JOBS = 2

MS = 1e3
US = 1e6
MV = 1e3
NA = 1e9

# Runs, as (bench, corner), the longest first
RUNS = ([("wake_fixed", "tt")]
        + [("meter_law", corner) for corner in CORNERS]
        + [("wake", "tt"), ("wake_meter", "tt"), ("line_step", "tt"), ("stb", "tt")]
        + [("load", corner) for corner in CORNERS]
        + [("psr_sweep", corner) for corner in CORNERS])

# Zoom of the wake cycle
STEP_VIEW_S = (2.45e-3, 3.2e-3)
STARTUP_VIEW_S = (0.0, 0.6e-3)
# the steps of benches/plots/line_step.sp (line.sp's, after a start-up) lie between these times
LINE_VIEW_S = (1.9e-3, 4.5e-3)
LINE_WINDOW_S = (2.0e-3, 4.5e-3)
PSR_AT_HZ = 10.0

FIGURE_SIZE = (6.0, 3.5)
DPI = 100
CORNER_COLORS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}


# Figures from the curves

def log_load_value(load, signal, at):
    """signal at the load current `at`, interpolated linearly in log load."""
    load = np.asarray(load, dtype=float)
    if np.any(load <= 0):
        raise MeasureError("the load current is not positive everywhere")
    if np.any(np.diff(load) <= 0):
        raise MeasureError("the load current does not rise over the sweep")
    if not load[0] * (1 - 1e-9) <= at <= load[-1] * (1 + 1e-9):
        raise MeasureError(f"{at:g} A is outside the sweep {load[0]:g} .. {load[-1]:g} A")
    return float(np.interp(math.log(at), np.log(load), signal))


def lowest_psr(freq, psr):
    """(lowest rejection in dB, its frequency)."""
    freq = np.asarray(freq, dtype=float)
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency is not positive and rising")
    k = int(np.argmin(psr))
    return float(psr[k]), float(freq[k])


@dataclass
class Step:
    """Lowest VOUT while the load is high, and the 2 % settling time after the rise."""

    rise_s: float
    fall_s: float
    lowest_v: float
    settle_s: float
    settled: bool


def load_step(time, vout, load, vout_heavy):
    """The wake bench's step_min_v and settle_us, as reveille.post reads them."""
    rise, fall = measure.load_edges(time, load)
    _, during = measure.window(time, vout, rise, fall)
    settle, settled = measure.settling_time(time, vout, rise, fall, vout_heavy)
    return Step(rise, fall, float(during.min()), settle, settled)


def start_up(time, vout, stop, vout_light):
    """(2 % settling time from t = 0, highest VOUT, settled) up to stop."""
    settle, settled = measure.settling_time(time, vout, 0.0, stop, vout_light)
    _, values = measure.window(time, vout, 0.0, stop)
    return settle, float(values.max()), settled


def meter_law(dv, tail):
    """(dV at the minimum, lowest tail, {dV: tail} at -100 and +100 mV and at the sweep's two ends)."""
    dv_min, tail_min = measure.meter_minimum(dv, tail)
    ends = (float(dv.min()), float(dv.max()))
    at = {x: measure.log_interp(x, dv, tail) for x in (-0.1, 0.1, *ends)}
    return dv_min, tail_min, at


# Runs

@dataclass
class Run:
    bench: str
    corner: str
    folder: Path

    @property
    def name(self):
        return f"{self.bench}-{self.corner}"

    @property
    def data(self):
        return self.folder / self.name / "spec" / self.bench / self.corner

    @property
    def record(self):
        return self.folder / f"{self.name}.json"

    @property
    def output(self):
        return self.folder / f"{self.name}.txt"

    def command(self):
        return ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner, "--samples", "0",
                "-j", "1", "--out", str(self.folder / self.name)]


def _git(*args):
    result = subprocess.run(["git", *args], capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def revision():
    """Commit of the checkout, and whether its sources differ from it."""
    commit = _git("rev-parse", "--short", "HEAD")
    changed = bool(_git("status", "--porcelain", "--untracked-files=no", "--", "cells", "benches",
                        "layout", "signoff", "reveille"))
    return commit, changed


def simulate(run, commit, changed):
    run.record.unlink(missing_ok=True)
    started = datetime.now(timezone.utc)
    begin = clock.monotonic()
    try:
        result = subprocess.run(run.command(), capture_output=True, text=True)
    except OSError as exc:
        raise MeasureError(f"{run.name}: signoff could not be started ({exc})") from None
    run.output.write_text(result.stdout + result.stderr)
    record = {"command": " ".join(run.command()), "bench": run.bench, "corner": run.corner,
              "commit": commit, "changed": changed, "date": started.strftime("%Y-%m-%d %H:%M UTC"),
              "seconds": round(clock.monotonic() - begin), "exit": result.returncode,
              "summary": result.stdout.strip().splitlines()}
    run.record.write_text(json.dumps(record, indent=1) + "\n")
    return run, result.returncode


def run_all(folder, jobs=JOBS):
    folder.mkdir(parents=True, exist_ok=True)
    commit, changed = revision()
    runs = [Run(bench, corner, folder) for bench, corner in RUNS]
    failed = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for run, code in pool.map(lambda run: simulate(run, commit, changed), runs):
            print(f"{run.name}: exit {code}", flush=True)
            if code != 0:
                failed.append(run.name)
    if failed:
        raise MeasureError(f"signoff sim failed for {', '.join(failed)}; see {folder}/NAME.txt")


# Provenance of a run

def read_record(run):
    try:
        record = json.loads(run.record.read_text())
    except FileNotFoundError:
        raise MeasureError(f"{run.record}: missing; run `python3 -m reveille.plots run` first") from None
    except (OSError, json.JSONDecodeError) as exc:
        raise MeasureError(f"{run.record}: cannot be read ({exc})") from None
    if record.get("exit") != 0:
        raise MeasureError(f"{run.name}: signoff sim exited with {record.get('exit')}; see {run.output}")
    return record


def netlist(summary):
    """Which cells a run simulated from their extraction and which from schematics, from signoff's last line."""
    lines = [line for line in summary if line.startswith("Not a sign-off.")]
    if len(lines) != 1:
        raise MeasureError("signoff's output has no single 'Not a sign-off.' line")
    line = lines[0]
    if "Configured netlists" in line:
        return "configured netlists (" + ", ".join(DRAWN) + " extracted)"
    marker = "Schematic of "
    if marker not in line:
        raise MeasureError(f"cannot tell the netlist from: {line}")
    schematic = line.split(marker, 1)[1].split(";", 1)[0].split(", ")
    extracted = [cell for cell in DRAWN if cell not in schematic]
    parts = []
    if extracted:
        parts.append(", ".join(extracted) + " extracted")
    parts.append(", ".join(schematic) + " from schematics")
    return "; ".join(parts)


# Drawing

def _figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8})
    figure, axes = pyplot.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=rows > 1)
    return pyplot, figure, axes


def _save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


def _finish(pyplot, figure, axes, path, xlabel, ylabel, title, log=False, legend="best"):
    """Labels, grid and legend of a one-axes figure, then save it."""
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    if log:
        axes.grid(True, which="both", alpha=0.3)
    else:
        axes.grid(True, alpha=0.3)
    axes.legend(loc=legend)
    _save(pyplot, figure, path)


def _log(run, name):
    return measure.read_log_value(run.data / "run.log", name)


def draw_load(runs, out):
    pyplot, figure, axes = _figure()
    numbers = []
    for run in runs:
        table = measure.read_table(run.data / "load.txt", ("iload", "vout"))
        load, vout = table["iload"], table["vout"]
        light, heavy = log_load_value(load, vout, 100e-9), log_load_value(load, vout, 1e-3)
        axes.semilogx(load, vout, color=CORNER_COLORS[run.corner], label=run.corner)
        numbers.append((run, [("VOUT at 100 nA", f"{light:.4f} V"), ("VOUT at 1 mA", f"{heavy:.4f} V"),
                              ("change 100 nA to 1 mA", f"{(heavy - light) * MV:.2f} mV")]))
    _finish(pyplot, figure, axes, out / "load_regulation.png", "Load current (A)", "VOUT (V)",
            "Load regulation", log=True)
    return numbers


def draw_psr(runs, out):
    pyplot, figure, axes = _figure()
    numbers = []
    for run in runs:
        table = measure.read_table(run.data / "psr.txt", ("frequency", "psr"))
        freq, psr = table["frequency"], table["psr"]
        low, at = lowest_psr(freq, psr)
        ten = float(np.interp(math.log(PSR_AT_HZ), np.log(freq), psr))
        axes.semilogx(freq, psr, color=CORNER_COLORS[run.corner], label=run.corner)
        numbers.append((run, [("PSR at 10 Hz", f"{ten:.2f} dB"),
                              ("lowest PSR", f"{low:.2f} dB at {at:.0f} Hz")]))
    axes.plot([PSR_AT_HZ], [30], "kv", label="specification's limit at 10 Hz")
    _finish(pyplot, figure, axes, out / "psr.png", "Frequency (Hz)", "PSR (dB)",
            "Supply rejection at 100 nA load", log=True)
    return numbers


def draw_loop_gain(run, out):
    pyplot, figure, (magnitude, phase) = _figure(rows=2)
    numbers = []
    for name, label, color in (("light", "100 nA", "tab:blue"), ("heavy", "1 mA", "tab:red")):
        table = measure.read_table(run.data / f"stb_{name}.txt", STB_COLUMNS)
        probe = [table[key + "_re"] + 1j * table[key + "_im"] for key in ("vx_v", "ip_v", "vx_i", "ip_i")]
        resolved = measure.tian_resolved(*probe)
        gain = measure.loop_gain_tian(*probe)
        margins = measure.loop_margins(table["frequency"], gain, resolved)
        keep = table["frequency"] <= margins.f_max
        freq = table["frequency"][keep]
        magnitude.semilogx(freq, 20 * np.log10(np.abs(gain[keep])), color=color,
                           label=f"{label}: PM {margins.pm_deg:.1f} deg, UGF {margins.ugf_hz:.0f} Hz")
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(gain[keep]))), color=color)
        rows = [(f"phase margin at {label}", f"{margins.pm_deg:.2f} deg"),
                (f"unity-gain frequency at {label}", f"{margins.ugf_hz:.4g} Hz")]
        if margins.gm_db is not None:
            rows.append((f"gain margin at {label}", f"{margins.gm_db:.1f} dB"))
        numbers.append((run, rows))
    magnitude.axhline(0, color="gray", linewidth=0.6)
    phase.axhline(-180, color="gray", linewidth=0.6)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("Phase of T (deg)")
    phase.set_xlabel("Frequency (Hz)")
    magnitude.set_title("Loop gain, Tian's method at VSENSE, tt")
    magnitude.legend()
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    _save(pyplot, figure, out / "loop_gain.png")
    return numbers


def _wake_table(run):
    return measure.read_table(run.data / "wake.txt", ("time", "vout", "iload", "vin"))


def _wake_step(run):
    table = _wake_table(run)
    heavy = _log(run, "wake_vref_heavy")
    return table, load_step(table["time"], table["vout"], table["iload"], heavy)


def _settle_text(settle_s, settled):
    return f"{settle_s * US:.1f} us" if settled else f"not settled within {settle_s * US:.0f} us"


def draw_wake(run, out):
    table, step = _wake_step(run)
    pyplot, figure, axes = _figure()
    time = table["time"]
    view = (time >= STEP_VIEW_S[0]) & (time <= STEP_VIEW_S[1])
    axes.plot(time[view] * MS, table["vout"][view], color="tab:blue", label="VOUT")
    axes.set_xlabel("Time (ms)")
    axes.set_ylabel("VOUT (V)")
    load = axes.twinx()
    load.plot(time[view] * MS, table["iload"][view] * MS, color="tab:gray", linestyle="--", label="load")
    load.set_ylabel("Load current (mA)")
    axes.set_title("Load step 100 nA to 1 mA and release, 10 us edges, tt")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right")
    load.legend(loc="lower right")
    _save(pyplot, figure, out / "load_step.png")
    highest = float(measure.window(time, table["vout"], step.fall_s, float(time[-1]))[1].max())
    return [(run, [("lowest VOUT after the rise", f"{step.lowest_v:.4f} V"),
                   ("2 % settling after the rise", _settle_text(step.settle_s, step.settled)),
                   ("highest VOUT after the release", f"{highest:.4f} V")])]


def draw_startup(run, out):
    table = _wake_table(run)
    light = _log(run, "wake_vref_light")
    time = table["time"]
    rise, _ = measure.load_edges(time, table["iload"])
    settle, highest, settled = start_up(time, table["vout"], rise, light)
    pyplot, figure, axes = _figure()
    view = time <= STARTUP_VIEW_S[1]
    axes.plot(time[view] * MS, table["vin"][view], color="tab:gray", label="VIN")
    axes.plot(time[view] * MS, table["vout"][view], color="tab:blue", label="VOUT")
    _finish(pyplot, figure, axes, out / "startup.png", "Time (ms)", "Voltage (V)",
            "Start-up from VIN = 0, 100 us ramp, 100 nA load, tt")
    return [(run, [("2 % settling from the start of the ramp", _settle_text(settle, settled)),
                   ("highest VOUT", f"{highest:.4f} V")])]


def draw_line(run, out):
    table = measure.read_table(run.data / "line.txt", ("time", "vout", "vin", "iload"))
    time = table["time"]
    _, during = measure.window(time, table["vout"], *LINE_WINDOW_S)
    pyplot, figure, axes = _figure()
    view = (time >= LINE_VIEW_S[0]) & (time <= LINE_VIEW_S[1])
    axes.plot(time[view] * MS, table["vin"][view], color="tab:gray", label="VIN")
    axes.plot(time[view] * MS, table["vout"][view], color="tab:blue", label="VOUT")
    for start, stop in _high_load(time, table["iload"]):
        axes.axvspan(max(start, LINE_VIEW_S[0]) * MS, min(stop, LINE_VIEW_S[1]) * MS,
                     color="tab:orange", alpha=0.12, linewidth=0)
    _finish(pyplot, figure, axes, out / "line_step.png", "Time (ms)", "Voltage (V)",
            "Supply steps 1.5 to 2.0 V, 10 us edges, tt (shaded: 1 mA load)", legend="upper left")
    return [(run, [("lowest VOUT from 2.0 ms", f"{during.min():.4f} V"),
                   ("highest VOUT from 2.0 ms", f"{during.max():.4f} V")])]


def _high_load(time, load):
    """(start, stop) of each stretch where the load is above half its range."""
    middle = 0.5 * (float(load.min()) + float(load.max()))
    high = load > middle
    edges = np.flatnonzero(high[1:] != high[:-1])
    bounds = [float(time[0])] if high[0] else []
    bounds += [float(time[k + 1]) for k in edges]
    if high[-1]:
        bounds.append(float(time[-1]))
    return list(zip(bounds[0::2], bounds[1::2]))


def draw_meter(runs, out):
    pyplot, figure, axes = _figure()
    numbers = []
    for run in runs:
        table = measure.read_table(run.data / "meter_law.txt", ("dv", "i_tail"))
        dv, tail = table["dv"], table["i_tail"]
        dv_min, tail_min, at = meter_law(dv, tail)
        low, high = float(dv.min()), float(dv.max())
        axes.semilogy(dv * MV, tail, color=CORNER_COLORS[run.corner], label=run.corner)
        numbers.append((run, [("lowest tail", f"{tail_min * NA:.3f} nA at {dv_min * MV:.2f} mV"),
                              ("tail at -100 / +100 mV", f"{at[-0.1] * NA:.2f} / {at[0.1] * NA:.2f} nA"),
                              (f"tail at {low * MV:.1f} / {high * MV:+.1f} mV",
                               f"{at[low] * NA:.1f} / {at[high] * NA:.1f} nA")]))
    _finish(pyplot, figure, axes, out / "meter_law.png", "FB - VREF (mV)", "Tail current (A)",
            "Meter law: amplifier tail against the input difference", log=True)
    return numbers


def draw_technique(runs, out):
    pyplot, figure, axes = _figure()
    numbers = []
    labels = {"wake_fixed": "(a) constant tail, no pg_boost", "wake_meter": "(b) meter, no pg_boost",
              "wake": "(c) whole regulator"}
    colors = {"wake_fixed": "tab:gray", "wake_meter": "tab:orange", "wake": "tab:blue"}
    for run in runs:
        table, step = _wake_step(run)
        time = table["time"]
        view = (time >= STEP_VIEW_S[0]) & (time <= STEP_VIEW_S[1])
        axes.plot(time[view] * MS, table["vout"][view], color=colors[run.bench], label=labels[run.bench])
        highest = float(measure.window(time, table["vout"], step.fall_s, float(time[-1]))[1].max())
        rows = [(f"{labels[run.bench]}: lowest VOUT", f"{step.lowest_v:.4f} V"),
                (f"{labels[run.bench]}: 2 % settling", _settle_text(step.settle_s, step.settled)),
                (f"{labels[run.bench]}: highest VOUT after the release", f"{highest:.4f} V")]
        if run.bench == "wake_fixed":
            rows.insert(0, ("(a) fixed current, the meter's output at 100 nA", f"{_log(run, 'balance_na'):.4g} nA"))
        numbers.append((run, rows))
    _finish(pyplot, figure, axes, out / "technique.png", "Time (ms)", "VOUT (V)",
            "100 nA to 1 mA wake step, tt: constant bias against the meter", legend="lower right")
    return numbers


# figures.md

FIGURES = (
    ("Load regulation", "load_regulation.png", [("load", corner) for corner in CORNERS], draw_load,
     "VOUT against load current by operating points, 20 a decade, continued from 100 nA."),
    ("Supply rejection", "psr.png", [("psr_sweep", corner) for corner in CORNERS], draw_psr,
     "-20 log10 |vout/vin| at 100 nA load, 1 Hz to 1 MHz."),
    ("Loop gain", "loop_gain.png", [("stb", "tt")], draw_loop_gain,
     "benches/stb.sp at 100 nA and 1 mA; margins read where the probe data resolve T."),
    ("Load step and release", "load_step.png", [("wake", "tt")], draw_wake,
     "The wake cycle of benches/wake.sp: 1 mA from 2.5 ms, 100 nA from 3.0 ms, 10 us edges."),
    ("Line step", "line_step.png", [("line_step", "tt")], draw_line,
     "The supply steps of benches/line.sp after a start-up from 0 V: 100 nA, 1 mA from 2.8 ms, release at 4.1 ms."),
    ("Start-up", "startup.png", [("wake", "tt")], draw_startup,
     "The start of the wake cycle: VIN ramps from 0 in 100 us, 100 nA load, 100 fF across the bias source."),
    ("Meter law", "meter_law.png", [("meter_law", corner) for corner in CORNERS], draw_meter,
     "Amplifier tail (4 times the meter's output) against FB - VREF, from the 2 mV/ms ramp of benches/meter.sp."),
    ("Constant bias against the meter", "technique.png",
     [("wake_fixed", "tt"), ("wake_meter", "tt"), ("wake", "tt")], draw_technique,
     "The wake step three ways: (a) the meter's output replaced by a fixed current equal to its value in "
     "the whole regulator at 100 nA, found by the same run, pg_boost left out; (b) the meter "
     "in place, pg_boost left out; (c) the whole regulator. Lowest VOUT and 2 % settling as the wake "
     "bench reads them (settling counted over the 500 us at 1 mA). The run of (a) also simulates the "
     "whole regulator at 100 nA for that current, so its netlist lists pg_boost."),
)


def draw(folder, out):
    out.mkdir(parents=True, exist_ok=True)
    sections = []
    for title, png, keys, drawer, about in FIGURES:
        runs = [Run(bench, corner, folder) for bench, corner in keys]
        records = {run.name: read_record(run) for run in runs}
        try:
            numbers = drawer(runs if len(runs) > 1 else runs[0], out)
        except MeasureError as exc:
            raise MeasureError(f"{title}: {exc}") from None
        size = (out / png).stat().st_size
        sections.append(_section(title, png, about, runs, records, numbers, size))
        print(f"{png}: {size // 1000} kB")
    text = ["# Datasheet curves", "",
            "Generated by reveille/plots.py (`make plots`) from the runs named in each section. "
            "The drawn core (ssf_meter, tail_mirror, error_amp) is simulated from its extraction "
            "wherever the netlist column says so.", ""]
    text += sections
    (out / "figures.md").write_text("\n".join(text).rstrip() + "\n")


def _section(title, png, about, runs, records, numbers, size):
    lines = [f"## {title}", "", f"{png} ({size // 1000} kB). {about}", "",
             "| bench | corner | netlist | commit | date | command |", "|---|---|---|---|---|---|"]
    for run in runs:
        record = records[run.name]
        commit = record["commit"] + (" with uncommitted changes" if record["changed"] else "")
        lines.append(f"| {run.bench} | {run.corner} | {netlist(record['summary'])} | {commit} | "
                     f"{record['date']} | `{record['command']}` |")
    lines += ["", "| bench | corner | figure | value |", "|---|---|---|---|"]
    for run, rows in numbers:
        lines += [f"| {run.bench} | {run.corner} | {name} | {value} |" for name, value in rows]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3) or argv[0] not in ("run", "draw"):
        print("usage: python3 -m reveille.plots run FOLDER | draw FOLDER [PLOTS]", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    try:
        # checked before the runs rather than after them
        try:
            import matplotlib  # noqa: F401
        except ImportError:
            raise MeasureError(f"matplotlib is not installed for {sys.executable}; "
                               "make plots PYTHON=build/venv/bin/python") from None
        if argv[0] == "run":
            run_all(folder)
        else:
            draw(folder, Path(argv[2]) if len(argv) == 3 else Path("doc/plots"))
    except MeasureError as exc:
        print(f"plots: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
