# Reveille-LDO

Reveille-LDO is a capacitor-less linear regulator for the always-on retention domain of a
microcontroller on IHP SG13G2. It holds 1.2 V from a 1.5 V to 2.0 V input for 100 nA to 1 mA of
logic load, with only the domain's 100 pF of on-chip decoupling, and draws about 6 nA itself
(6.08 nA at 1.8 V, 27 C). The error amplifier idles at a 2 nA tail. A super-source-follower
meter measures the absolute difference between feedback and reference and raises that tail only
while the two differ, and a capacitively coupled slew booster moves the pass gate during the first
microseconds of a load step, follows a supply edge, clamps the pass gate's top at its light-load
level and discharges an overshoot. The design follows Pereira-Rial et al., "An 11 mA
Capacitor-Less LDO With 3.08 nA Quiescent Current and SSF-Based Adaptive Biasing" (IEEE TCAS-II,
2022), Sections II and III. reveille_ldo_pa adds an on-chip picoamp bias, a MOS ladder that
divides an 800 pA chip bias by 8, and reveille/model.py is a Python model of the loop fitted from
block runs at each corner. doc/datasheet.md is the datasheet, with its curves in doc/plots/.

```
 VIN ──┬──────────────┬───────────────┬──────────────────┬────────────────┐
 IBIAS─┤ ssf_meter    │ tail_mirror   │ error_amp        │ pass_stage     │
       │ two SSFs,    │ IOUT → lv     │ hv NMOS pair,    │ hv PMOS pass,  │
 VREF ─┤ offset Mdiff ├─►diode, tail ─TAIL─► pair source │ Cc PG→VOUT     ├──► VOUT, 100 pF
 FB ───┤ pair         │ copy → VCP ───► cascoded PMOS ──PG──►             │
       │        NB ───┼───────────────┼─► pg_boost: VSENSE and VIN edges into pull-down and
       │              │               │   pull-up on PG, a pass-replica clamp on PG that
       │              │               │   discharges VOUT, the power-up hold of PG
       │  fb_divider: four diode PMOS VSENSE→VSS, tapped three up (FB = 0.75 VSENSE)
 VSS ──┴──────────────────────────────────────────────────────── VSENSE ◄── VOUT (Kelvin)
```

| port | function |
|---|---|
| VIN | supply, 1.5 to 2.0 V |
| VOUT | regulated output, 1.2 V |
| VSENSE | Kelvin sense of VOUT, tied to it at the load |
| VREF | 0.9 V reference |
| IBIAS | 100 pA bias current, sunk from VIN's side; the pin follows VIN, 0.27 to 0.51 V below it |
| VSS | ground |

ssf_meter, tail_mirror and error_amp are drawn from the kit's PCells by layout/ and signed off on
their extraction, each in a configuration of its own (signoff/ssf_meter.toml, tail_mirror.toml,
error_amp.toml: DRC, LVS and one row on the block alone). The regulator's configuration simulates
these three from their extraction and pass_stage, pg_boost and fb_divider, which are not drawn,
from their schematics.

## Results

Each row's worst figure at each corner, made by `python3 -m reveille.results` from
build/signoff/reveille_ldo/spec/values.csv of the CI run of 2026-12-25 at commit 293bfb9
(`.ci/run` on a clean clone, 53 minutes). The Source column says what made each figure:
"extracted" where every cell of the bench is simulated as configured (the meter bench: the three
drawn blocks from their extraction), "extracted + schematic" where the drawn core (ssf_meter,
tail_mirror, error_amp) is extracted and the cells that are not drawn (pass_stage, pg_boost,
fb_divider, pa_divider) are schematics, and "model" for the model bench's figures, which come from
reveille/model.py fitted to block runs at that corner (model_settle compares the model's step with
a transistor run of the same command). The dc rows and pa_ratio_mc are mean minus or plus three
sigma of 30 mismatch samples; each other _mc row judges every one of 30 mismatch samples at each
corner, and holds only if all of them do. Rows without a corner are stated at tt alone. Rows
that miss are in signoff/pending with their reasons; the blocks' own rows (signoff/ssf_meter.toml, tail_mirror.toml, error_amp.toml) are
met on the extraction in the same run. The CI run of 2026-12-26 at 053fd07, which changes only
docs after 4cf784b, gave the same table to every digit.

| Row | Limit | Unit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|---|
| iq_typ | <= 10 | nA | 6.077 |  |  | extracted + schematic |
| iq | <= 40 | nA | 6.077 | 5.446 | 10.44 | extracted + schematic |
| iq_stretch (stretch) | <= 5 | nA | 6.077 |  |  | extracted + schematic |
| vout_low | >= 1.14 | V | 1.183 | 1.183 | 1.181 | extracted + schematic |
| vout_high | <= 1.26 | V | 1.217 | 1.217 | 1.217 | extracted + schematic |
| dropout | <= 300 | mV | 137.4 | 141.9 | 139 | extracted + schematic |
| pm | >= 40 | deg | 61.76 | 64.87 | 56.06 | extracted + schematic |
| pm_stretch (stretch) | >= 55 | deg | 61.76 | 64.87 | 56.06 | extracted + schematic |
| step_min | >= 0.9 | V | 0.969 | 0.9852 | 0.9416 | extracted + schematic |
| step_settle | <= 300 | us | 97.69 | 97.75 | 88.21 | extracted + schematic |
| psr | >= 30 | dB | 44.49 | 44.88 | 46.16 | extracted + schematic |
| func_typ | 1.14 .. 1.26 | V | 1.199 .. 1.201 |  |  | extracted + schematic |
| func | 1.14 .. 1.26 | V | 1.199 .. 1.201 | 1.199 .. 1.201 | 1.198 .. 1.201 | extracted + schematic |
| func_window | 0.9 .. 1.5 | V | 0.969 .. 1.42 | 0.9852 .. 1.413 | 0.9416 .. 1.446 | extracted + schematic |
| startup | <= 2000 | us | 568.8 | 740.3 | 472.8 | extracted + schematic |
| meter_min | <= 10 | mV | 0.02503 |  |  | extracted |
| meter_rise | >= 3 |  | 5.775 |  |  | extracted |
| model_settle | <= 25 | % | 9.873 |  |  | model |
| ripple | <= 10 | mV | 0.8791 | 0.3656 | 1.591 | extracted + schematic |
| rewake | >= 0.9 | V | 0.9661 | 0.9814 | 0.9397 | extracted + schematic |
| startup_bare | <= 2000 | us | 970.2 | 1106 | 615.3 | extracted + schematic |
| startup_bare_window | <= 1.5 | V | 1.208 | 1.294 | 1.21 | extracted + schematic |
| startup_instant | <= 2000 | us | 908.2 | 1036 | 539.1 | extracted + schematic |
| startup_instant_window | <= 1.5 | V | 1.208 | 1.293 | 1.209 | extracted + schematic |
| release_recovery | <= 2 | % | 4.318 | 3.138 | 6.55 | extracted + schematic |
| burst_window | >= 0.9 | V | 0.969 | 0.9801 | 0.9415 | extracted + schematic |
| burst_high | <= 1.5 | V | 1.357 | 1.339 | 1.39 | extracted + schematic |
| line_low | >= 0.9 | V | 0.9734 | 0.9873 | 0.9423 | extracted + schematic |
| line_high | <= 1.5 | V | 1.392 | 1.378 | 1.422 | extracted + schematic |
| line_stretch (stretch) | <= 60 | mV | 168.3 | 164.7 | 174.7 | extracted + schematic |
| nb_line | <= 5 | mV | 18.07 | 31.14 | 15.85 | extracted + schematic |
| dip_low | >= 0.9 | V | 1.013 | 1.026 | 0.9957 | extracted + schematic |
| dip_recovery | <= 2 | % | 1.427 | 0.3455 | 0.3483 | extracted + schematic |
| lv_stress_wake | <= 1.6 | V | 0.6204 | 0.6756 | 0.6089 | extracted + schematic |
| lv_stress_startup | <= 1.6 | V | 0.7674 | 0.7811 | 0.7326 | extracted + schematic |
| lv_stress_line | <= 1.6 | V | 0.6214 | 0.7099 | 0.6063 | extracted + schematic |
| lv_stress_dip | <= 1.6 | V | 0.61 | 0.6917 | 0.6536 | extracted + schematic |
| step_min_mc | >= 0.9 | V | 0.9556 | 0.9721 | 0.9266 | extracted + schematic |
| settle_mc | <= 300 | us | 155.7 | 165.5 | 130.3 | extracted + schematic |
| window_mc | 0.9 .. 1.5 | V | 0.9556 .. 1.453 | 0.9721 .. 1.447 | 0.9266 .. 1.51 | extracted + schematic |
| startup_mc | <= 2000 | us | 602.2 | 915.7 | 826.3 | extracted + schematic |
| ripple_mc | <= 10 | mV | 2.383 | 2.324 | 2.744 | extracted + schematic |
| rewake_mc | >= 0.9 | V | 0.9512 | 0.9655 | 0.9231 | extracted + schematic |
| startup_bare_mc | <= 2000 | us | 1206 | 1314 | 745.2 | extracted + schematic |
| startup_instant_mc | <= 2000 | us | 1129 | 1250 | 658.3 | extracted + schematic |
| startup_window_mc | <= 1.5 | V | 1.22 | 1.31 | 1.221 | extracted + schematic |
| burst_low_mc | >= 0.9 | V | 0.8222 | 0.7931 | 0.8 | extracted + schematic |
| burst_high_mc | <= 1.5 | V | 1.508 | 1.492 | 1.518 | extracted + schematic |
| line_low_mc | >= 0.9 | V | 0.9419 | 0.955 | 0.9209 | extracted + schematic |
| line_high_mc | <= 1.5 | V | 1.428 | 1.442 | 1.452 | extracted + schematic |
| dip_low_mc | >= 0.9 | V | 0.9791 | 0.9931 | 0.969 | extracted + schematic |
| dip_recovery_mc | <= 2 | % | 2.941 | 3.24 | 0.5945 | extracted + schematic |
| lv_stress_wake_mc | <= 1.6 | V | 0.6668 | 0.6913 | 0.6328 | extracted + schematic |
| lv_stress_startup_mc | <= 1.6 | V | 0.7779 | 0.7883 | 0.7482 | extracted + schematic |
| lv_stress_line_mc | <= 1.6 | V | 0.6344 | 0.7381 | 0.6336 | extracted + schematic |
| lv_stress_dip_mc | <= 1.6 | V | 0.6263 | 0.7125 | 0.6818 | extracted + schematic |
| pa_ratio | -10 .. 10 | % | 0.7253 .. 0.7253 | 0.6522 .. 0.6522 | 1.065 .. 1.065 | schematic |
| pa_ratio_mc | -10 .. 10 | % | -5.178 .. 6.688 | -5.823 .. 7.2 | -4.067 .. 6.241 | schematic |
| pa_ratio_stretch (stretch) | -3 .. 3 | % | -5.178 .. 6.688 | -5.823 .. 7.2 | -4.067 .. 6.241 | schematic |
| pa_compliance | <= 1 | % | 0.04669 | 0.06949 | 0.1002 | schematic |
| pa_iout_startup | <= 300 | us | 78.24 | 60.23 | 100.1 | schematic |
| pa_iq_typ | <= 10 | nA | 7.604 |  |  | extracted + schematic |
| pa_func | 1.14 .. 1.26 | V | 1.199 .. 1.201 | 1.199 .. 1.201 | 1.198 .. 1.201 | extracted + schematic |
| pa_step_min | >= 0.9 | V | 0.9692 | 0.9856 | 0.9419 | extracted + schematic |
| pa_startup_bare | <= 2000 | us | 879.4 | 1035 | 327.1 | extracted + schematic |
| pa_startup_bare_window | <= 1.5 | V | 1.208 | 1.294 | 1.225 | extracted + schematic |
| pa_startup_instant | <= 2000 | us | 299.3 | 363.6 | 82.08 | extracted + schematic |
| pa_startup_instant_window | <= 1.5 | V | 1.294 | 1.368 | 1.358 | extracted + schematic |
| pa_line_low | >= 0.9 | V | 0.9719 | 0.9824 | 0.9414 | extracted + schematic |
| pa_line_high | <= 1.5 | V | 1.394 | 1.38 | 1.425 | extracted + schematic |
| model_settle_corners | <= 25 | % |  | 25.68 | 24.38 | model |
| model_settle_stretch (stretch) | <= 10 | % | 9.873 | 25.68 | 24.38 | model |
| model_divider_sigma | <= 3.33 | mV | 1.28 | 1.315 | 1.318 | model |
| model_amplifier_sigma | <= 6.67 | mV | 5.661 | 5.639 | 5.658 | model |
| model_boost_offset | -5 .. 5 | mV | -0.01125 .. -0.01125 | -0.0001087 .. -0.0001087 | -0.5869 .. -0.5869 | model |

## Commands

On a bare machine with ngspice 45, KLayout, the IHP SG13G2 kit under `$PDK_ROOT` and the sign-off
command `signoff` (installed here; `signoff help`), two commands do all the rest. The regulator at
typical, every main bench once at tt without mismatch on the drawn core's extraction, ending with a
short table of the main figures (each run's deck and log are left under build/typical/):

    make typical

The tests, as CI runs them: the unit tests of the measurement code and the model, the drawn
blocks' GDS, `signoff run` on every configuration in signoff/, the two kit rules measured by
layout/rules.py, then the list of open items:

    make test

Both make their own Python environment in build/venv (numpy, scipy, matplotlib, pytest, klayout)
when the system's Python lacks numpy, scipy or matplotlib, and put it first on PATH for the
benches' post scripts and the model bench. `.ci/run` does the same and calls `make test`. The CI
run named above took 53 minutes on 8 cores, against an aim of 25. The CI run at 053fd07 took 24
minutes on 8 cores of the machine of 2026-12-26, and 70 minutes in a second clean clone restricted
to 2 of its cores (`taskset -c 0,1`, which signoff's job count follows), with the same verdicts,
fail lines and results table: the same 857 runs, 107 of them fallbacks, added up to 8,800 s in the 8-core run,
so that machine ran each deck about 2.3 times faster. At 293bfb9 the 857 runs of the regulator's benches add up to about 19,900 s, each timed with
eight running at once (from the run folders' file times), and the model bench's to 765 s. Tried
toward the aim: the event benches (dip, burst, rewake, line) start from their operating point
instead of a 2.5 ms start-up (their simulation 8,100 s before, 3,400 s after, at -j 4); the
start-up and wake benches' transient operating point at VIN = 0 in 10 us steps instead of 1 us
(about ten times faster where it falls back, figures of five slow_cold runs within 0.05 %); the
KLU solver in signoff/reveille_ldo.toml, with which Newton found 36 of the 68 operating points at
VDD that fell back with Sparse in the 282b1c6 run (its decks rerun by hand) (the start-up and wake benches keep Sparse for their transients
from VIN = 0, where KLU finds the matrix singular); the meter's decks at 10 fA abstol (the meter
bench from 616 to 20 s, the model bench from 463 to 529 s a corner to 204 to 311 s). The run
before these two changes, at 282b1c6, took 69 minutes. What is left: 107 of the 857 runs still
fall back to the 20 ms transient of signoff/reveille_ldo.toml (7,700 s), 69 of them in the start-up
and wake benches (pa_top_startup and pa_wake included), mostly at VIN = 0; steps of 5 us in that fallback failed in 2 of the
32 decks at VDD tried, so they were not kept. The other runs spend their time in the PSP models'
evaluation: a burst run takes about 4,600 time points in 1 us steps at most, and about 2.8
Newton iterations each. signoff/pending holds the CI time as ci:minutes.

Outside CI: `make gds` draws the core into build/gds/ (and rewrites the layout pictures in
doc/plots/), `make rules` measures LU.b and the wide-line spacing on it, `make plots` runs the
curve benches of benches/plots/ and redraws the datasheet's curves and doc/plots/figures.md, `make
blocks` runs the block benches of benches/blocks/ at the three corners, and `make crossings` runs
the corner crossings recorded in doc/corners.md.

The last line of a sign-off run is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending, which CI prints.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE; reveille_ldo.spice wires them, reveille_ldo_pa.spice adds the on-chip bias |
| benches/ | the system benches (plain ngspice decks; pa_*.sp for the on-chip bias), lv_nodes.inc (generated by `python3 -m reveille.stress cells`), crossings.toml; benches/model/ the model's block decks, benches/blocks/ the block benches, benches/plots/ the curve benches |
| layout/ | core.py (the drawing primitives) and one script a drawn block; rules.py (LU.b and wide-line spacing) |
| reveille/ | Python: measure.py (figures from waveforms), post.py (the benches' post scripts), stress.py (voltage across the lv devices), model.py (the model and its bench), plots.py (the datasheet's curves), results.py (the results tables) |
| tests/ | pytest; tests/cases/ holds the project's own test inputs, tests/faults/ the planted faults |
| signoff/ | reveille_ldo.toml and the three blocks' configurations, the locked limits and the pending list |
| doc/ | datasheet.md, design_review.rst (each review finding, the run that covers it and its status), failures.md, corners.md, plots/ (the datasheet's curves with figures.md, written by reveille/plots.py, and the layout pictures, written by the layout scripts) |
