"""Generates the data files in tests/cases/post/ from the closed forms below (not simulated).

python3 tests/cases/make_cases.py [FOLDER]
"""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent / "post"

# Loops for stb: amplifier -A(s) behind R_OUT, 1 ohm wire, R_IN at the sense input
R_OUT, R_IN, R_WIRE = 10e3, 10e3, 1.0
LIGHT = {"a0": 1000.0, "poles_hz": (10.0, 5e3)}
HEAVY = {"a0": 2000.0, "poles_hz": (2.0, 20e3, 200e3)}
FREQ = np.logspace(-2, 8, 201)

# Wake: piecewise-linear VOUT through these points (s, V)
VREF_LIGHT, VREF_HEAVY = 1.200, 1.190
VOUT_POINTS = [
    (0.0, 0.0), (200e-6, 1.33), (300e-6, 1.21), (400e-6, 1.200),
    (2.4e-3, 1.200), (2.425e-3, 1.202), (2.45e-3, 1.198), (2.475e-3, 1.202), (2.5e-3, 1.200),
    (2.501e-3, 1.05), (2.601e-3, 1.19), (3.0e-3, 1.19),
    (3.005e-3, 1.30), (3.05e-3, 1.02), (3.1e-3, 1.200),
    (3.5e-3, 1.200), (3.525e-3, 1.2015), (3.55e-3, 1.1985), (3.575e-3, 1.2015), (3.6e-3, 1.2005),
]
ILOAD_POINTS = [(0.0, 1e-7), (2.5e-3, 1e-7), (2.51e-3, 1e-3), (3.0e-3, 1e-3), (3.01e-3, 1e-7), (3.6e-3, 1e-7)]

# Start-up with a bare bias source: overshoot to 1.35 V, back inside 2 % at 367.24 us
VREF_STARTUP = 1.200
STARTUP_POINTS = [(0.0, 0.0), (150e-6, 1.35), (400e-6, 1.205), (3e-3, 1.201)]

# Start-up from a supply that steps on: 1.23 V at 150 us falling to 1.2 V at 250 us leaves
# 1.2 V + 2 % at 170 us
INSTANT_POINTS = [(0.0, 0.0), (50e-6, 1.28), (150e-6, 1.230), (250e-6, 1.2), (3e-3, 1.2)]

# lv stress: two lv devices (xdut.xa.xm1 between vin, xdut.n1 and ground; xdut.xb.xm1 between
# vout, xdut.n2 and xdut.n3), an hv one that does not count, and their terminal waves
LV_CELLS = """* cells of the stress case
.subckt leaf D G S B
XM1 D G S B sg13_lv_nmos w=1u l=1u
.ends leaf
.subckt other A B
XM2 A B 0 0 sg13_hv_nmos w=1u
+ l=1u
.ends other
"""
LV_TOP = """* run of the stress case
.subckt reveille_ldo VIN VOUT VSENSE VREF IBIAS VSS
Xa VIN N1 VSS VSS leaf
Xb VOUT N2 VSS N3 leaf
Xc N1 N4 other
.ends reveille_ldo
Xdut vin vout vsense vref ibias 0 reveille_ldo
"""
# worst pair: vin - n1 reaches 1.0 + 0.55 = 1.55 V at 1.5 us (xdut.xa.xm1), beside 1.5 V across
# xdut.xb.xm1 at t = 0; the hv device's n4 sits at 2.05 V and must not count; in the instant
# run vout - n3 reaches 1.2 + 0.38 = 1.58 V at 3 us (xdut.xb.xm1)
LV_WAVES = {"vin": [(0, 0.0), (1e-6, 1.0), (3e-6, 1.0)],
            "xdut.n1": [(0, 0.0), (1e-6, 0.0), (1.5e-6, -0.55), (2e-6, 0.0), (3e-6, 0.0)],
            "vout": [(0, 0.0), (3e-6, 1.2)],
            "xdut.n2": [(0, 0.0), (3e-6, 0.5)],
            "xdut.n3": [(0, 1.5), (3e-6, 0.1)],
            "xdut.n4": [(0, 2.05), (3e-6, 2.05)]}
LV_INSTANT = dict(LV_WAVES, **{"xdut.n3": [(0, 0.0), (2.5e-6, 0.0), (3e-6, -0.38)]})

# Idle current: VOUT 0.4 mV above its operating point in the last 200 us with a 0.7 mV bump,
# supply current a ramp through 105 nA at 5.9 ms on an uneven grid, load 100 nA: 5 nA idle
VOUT_OP_IQ = 1.2005
IQ_POINTS = [(0.0, 0.0), (5.5e-3, 1.25), (5.7e-3, 1.2009), (5.85e-3, 1.2009), (5.86e-3, 1.2012),
             (5.87e-3, 1.2009), (6.0e-3, 1.2009)]

# Event benches (dip, line, burst, rewake): the operating point each run starts from, as the deck
# prints it, and how far VOUT and NB moved from it before the first event
OP_VOUT, OP_NB, OP_SETTLE_MV, OP_NB_SETTLE_MV = 1.2004, 0.36013, 0.5, 0.25

# Meter: log i a parabola around MIN_DV, 10x at +-60 mV from it
I_MIN, MIN_DV, WIDTH_10X = 2e-10, 3.3e-3, 0.06
STEP_UP = {"i_points": [(0.0, 2e-10), (1.5e-6, 2e-10), (3.5e-6, 4e-9), (10e-6, 4e-9)], "dv": 0.225}
STEP_DOWN = {"i_points": [(0.0, 2e-10), (1.2e-6, 2e-10), (4.2e-6, 3e-9), (10e-6, 3e-9)], "dv": -0.225}


def write(name, names, columns):
    rows = np.column_stack(columns)
    with open(HERE / name, "w") as out:
        out.write(" " + "".join(f"{n:<16}" for n in names).rstrip() + "\n")
        for row in rows:
            out.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")


def amplifier(freq, a0, poles_hz):
    s = 2j * np.pi * freq
    gain = a0 * np.ones_like(s)
    for pole in poles_hz:
        gain = gain / (1 + s / (2 * np.pi * pole))
    return gain


def probe_runs(freq, gain):
    """v(x) and i(Vprobe) for 1 V in Vprobe, then 1 A into x; unknowns v_out, v_x, v_s, i_p."""
    runs = []
    for v_t, i_t in ((1.0, 0.0), (0.0, 1.0)):
        vx, ip = [], []
        for a in gain:
            m = np.array([
                [1 / R_OUT + 1 / R_WIRE, -1 / R_WIRE, a / R_OUT, 0],
                [-1 / R_WIRE, 1 / R_WIRE, 0, 1],
                [0, 0, 1 / R_IN, -1],
                [0, 1, -1, 0]], dtype=complex)
            v_out, v_x, v_s, i_p = np.linalg.solve(m, np.array([0, i_t, 0, v_t], dtype=complex))
            vx.append(v_x)
            ip.append(i_p)
        runs += [np.array(vx), np.array(ip)]
    return runs


def stb():
    names = ["frequency", "vx_v_re", "vx_v_im", "ip_v_re", "ip_v_im",
             "vx_i_re", "vx_i_im", "ip_i_re", "ip_i_im"]
    for load, loop in (("light", LIGHT), ("heavy", HEAVY)):
        columns = [FREQ]
        for values in probe_runs(FREQ, amplifier(FREQ, **loop)):
            columns += [values.real, values.imag]
        write(f"stb_{load}.txt", names, columns)


def piecewise(time, points):
    knots, values = zip(*points)
    return np.interp(time, knots, values)


def lv_waves(name, waves):
    time = np.linspace(0.0, 3e-6, 61)
    names = ["time"] + list(waves)
    columns = [time] + [piecewise(time, points) for points in waves.values()]
    # wrdata all repeats the time vector beside its scale
    write(name, names[:2] + ["time"] + names[2:], columns[:2] + [time] + columns[2:])


def stress():
    (HERE / "cells.spice").write_text(LV_CELLS)
    (HERE / "run.sp").write_text(LV_TOP)
    lv_waves("lv.txt", LV_WAVES)
    lv_waves("lv_instant.txt", LV_INSTANT)


def wake():
    nanoseconds = {round(t * 1e9) for t, _ in VOUT_POINTS + ILOAD_POINTS}
    nanoseconds |= set(range(0, 3_600_001, 20_000))
    time = np.array(sorted(nanoseconds)) * 1e-9
    vin = np.clip(time / 100e-6, 0, 1) * 1.8
    write("wake.txt", ["time", "vout", "iload", "vin"],
          [time, piecewise(time, VOUT_POINTS), piecewise(time, ILOAD_POINTS), vin])
    (HERE / "run.log").write_text(
        "Note: Simulation executed from .control section\n"
        f"wake_vref_light = {VREF_LIGHT:.6e}\n"
        f"wake_vref_heavy = {VREF_HEAVY:.6e}\n")


def startup():
    time = np.linspace(0.0, 3e-3, 601)
    vin = np.clip(time / 100e-6, 0, 1) * 1.8
    write("startup.txt", ["time", "vout", "vin"], [time, piecewise(time, STARTUP_POINTS), vin])
    vin = np.clip(time / 1e-6, 0, 1) * 1.8
    write("instant.txt", ["time", "vout", "vin"], [time, piecewise(time, INSTANT_POINTS), vin])
    with open(HERE / "run.log", "a") as out:
        out.write(f"startup_vref = {VREF_STARTUP:.6e}\n")


def iq():
    coarse = np.arange(0.0, 5.9e-3, 10e-6)
    fine = np.arange(5.9e-3, 6.0e-3 + 1e-9, 1e-6)
    time = np.concatenate((coarse, fine))
    isup = 105e-9 + 2e-9 * (time - 5.9e-3) / 100e-6
    write("iq.txt", ["time", "vout", "isup", "iload"],
          [time, piecewise(time, IQ_POINTS), isup, np.full_like(time, 100e-9)])
    with open(HERE / "run.log", "a") as out:
        out.write(f"iq_vout_op = {VOUT_OP_IQ:.6e}\n")


def event():
    with open(HERE / "run.log", "a") as out:
        out.write(f"op_vout_v           =  {OP_VOUT:.6e}\n"
                  f"op_nb_v             =  {OP_NB:.6e}\n"
                  f"op_settle_mv = {OP_SETTLE_MV:.6e}\n"
                  f"op_nb_settle_mv = {OP_NB_SETTLE_MV:.6e}\n")


def dropout():
    vin = 1.8 - 0.01 * np.arange(81)
    vout = np.where(vin >= 1.4, 1.2 + 0.01 * (1.8 - vin), vin - 0.196)
    pg = 0.3 + 0.5 * (1.8 - vin)
    write("dropout.txt", ["v-sweep", "vin", "vout", "pg"], [vin + 0.005, vin, vout, pg])


def meter():
    dv = 0.002 * (np.arange(301) - 150)
    current = np.minimum(I_MIN * 10 ** (((dv - MIN_DV) / WIDTH_10X) ** 2), 1e-6)
    write("meter_dc.txt", ["v-sweep", "dv", "i_oabs"], [dv, dv, current])

    time = 0.05e-6 * np.arange(201)
    for name, step in (("meter_up.txt", STEP_UP), ("meter_down.txt", STEP_DOWN)):
        dv_step = step["dv"] * np.clip((time - 1e-6) / 1e-6, 0, 1) + 0.0
        write(name, ["time", "dv", "i_oabs"], [time, dv_step, piecewise(time, step["i_points"])])


if __name__ == "__main__":
    if len(sys.argv) > 1:
        HERE = Path(sys.argv[1])
    HERE.mkdir(exist_ok=True)
    stb()
    wake()
    startup()
    stress()
    iq()
    event()
    dropout()
    meter()
