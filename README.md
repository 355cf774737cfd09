# Reveille-LDO

Reveille-LDO is a capacitor-less linear regulator for the always-on retention domain of a
microcontroller on IHP SG13G2. It holds 1.2 V from a 1.5 V to 2.0 V input for 100 nA to 1 mA of
logic load, with only the domain's 100 pF of on-chip decoupling, and draws about 6 nA itself
(6.11 nA at 1.8 V, 27 C). The error amplifier idles at a 2 nA tail. A super-source-follower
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
build/signoff/reveille_ldo/spec/values.csv of the CI run of 2026-12-25 at commit f755d26
(`.ci/run` on a clean clone, 35 minutes). The Source column says what made each figure:
"extracted" where every cell of the bench is simulated as configured (the meter bench: the three
drawn blocks from their extraction), "extracted + schematic" where the drawn core (ssf_meter,
tail_mirror, error_amp) is extracted and the cells that are not drawn (pass_stage, pg_boost,
fb_divider, pa_divider) are schematics, and "model" for the model bench's figures, which come from
reveille/model.py fitted to block runs at that corner (model_settle compares the model's step with
a transistor run of the same command). The dc rows and pa_ratio_mc are mean minus or plus three
sigma of 30 mismatch samples; each other _mc row judges every one of 30 mismatch samples at each
corner, and holds only if all of them do. Rows without a corner are stated at tt alone. Rows
that miss are in signoff/pending with their reasons; the blocks' own rows (signoff/ssf_meter.toml, tail_mirror.toml, error_amp.toml) are
met on the extraction in the same run.

| Row | Limit | Unit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|---|
| iq_typ | <= 10 | nA | 6.107 |  |  | extracted + schematic |
| iq | <= 40 | nA | 6.107 | 5.445 | 10.5 | extracted + schematic |
| iq_stretch (stretch) | <= 5 | nA | 6.107 |  |  | extracted + schematic |
| vout_low | >= 1.14 | V | 1.187 | 1.188 | 1.186 | extracted + schematic |
| vout_high | <= 1.26 | V | 1.214 | 1.214 | 1.214 | extracted + schematic |
| dropout | <= 300 | mV | 137.4 | 141.9 | 138.9 | extracted + schematic |
| pm | >= 40 | deg | 61.66 | 64.9 | 55.86 | extracted + schematic |
| pm_stretch (stretch) | >= 55 | deg | 61.66 | 64.9 | 55.86 | extracted + schematic |
| step_min | >= 0.9 | V | 0.9692 | 0.985 | 0.9421 | extracted + schematic |
| step_settle | <= 300 | us | 96.15 | 98.15 | 87.2 | extracted + schematic |
| psr | >= 30 | dB | 44.51 | 44.82 | 46.18 | extracted + schematic |
| func_typ | 1.14 .. 1.26 | V | 1.199 .. 1.201 |  |  | extracted + schematic |
| func | 1.14 .. 1.26 | V | 1.199 .. 1.201 | 1.199 .. 1.201 | 1.198 .. 1.201 | extracted + schematic |
| func_window | 0.9 .. 1.5 | V | 0.9692 .. 1.42 | 0.985 .. 1.413 | 0.9421 .. 1.44 | extracted + schematic |
| startup | <= 2000 | us | 177.3 | 478.4 | 167.3 | extracted + schematic |
| meter_min | <= 10 | mV | 0.0236 |  |  | extracted |
| meter_rise | >= 3 |  | 5.773 |  |  | extracted |
| model_settle | <= 25 | % | 10.69 |  |  | model |
| ripple | <= 10 | mV | 0.9058 | 0.3526 | 1.618 | extracted + schematic |
| rewake | >= 0.9 | V | 0.9663 | 0.9815 | 0.9404 | extracted + schematic |
| startup_bare | <= 2000 | us | 559 | 761 | 127.5 | extracted + schematic |
| startup_bare_window | <= 1.5 | V | 1.233 | 1.274 | 1.212 | extracted + schematic |
| startup_instant | <= 2000 | us | 558.9 | 853 | 136.3 | extracted + schematic |
| startup_instant_window | <= 1.5 | V | 1.23 | 1.272 | 1.215 | extracted + schematic |
| release_recovery | <= 2 | % | 4.334 | 3.153 | 6.572 | extracted + schematic |
| burst_window | >= 0.9 | V | 0.9692 | 0.9775 | 0.9421 | extracted + schematic |
| burst_high | <= 1.5 | V | 1.357 | 1.337 | 1.39 | extracted + schematic |
| line_low | >= 0.9 | V | 0.9135 | 0.9257 | 0.8989 | extracted + schematic |
| line_high | <= 1.5 | V | 1.414 | 1.454 | 1.442 | extracted + schematic |
| line_stretch (stretch) | <= 60 | mV | 239.3 | 252.5 | 222.9 | extracted + schematic |
| dip_low | >= 0.9 | V | 1.016 | 1.027 | 0.9959 | extracted + schematic |
| dip_recovery | <= 2 | % | 1.493 | 0.09195 | 0.3426 | extracted + schematic |
| lv_stress_wake | <= 1.6 | V | 0.704 | 0.6762 | 0.6105 | extracted + schematic |
| lv_stress_startup | <= 1.6 | V | 0.9509 | 0.8692 | 1.038 | extracted + schematic |
| lv_stress_line | <= 1.6 | V | 0.9091 | 0.9793 | 0.7864 | extracted + schematic |
| lv_stress_dip | <= 1.6 | V | 0.7115 | 0.8273 | 0.6588 | extracted + schematic |
| step_min_mc | >= 0.9 | V | 0.962 | 0.9781 | 0.9342 | extracted + schematic |
| settle_mc | <= 300 | us | 135.2 | 141.2 | 116.8 | extracted + schematic |
| window_mc | 0.9 .. 1.5 | V | 0.962 .. 1.47 | 0.9781 .. 1.452 | 0.9342 .. 1.473 | extracted + schematic |
| startup_mc | <= 2000 | us | 691.1 | 736.9 | 184.2 | extracted + schematic |
| ripple_mc | <= 10 | mV | 3.521 | 8.772 | 4.109 | extracted + schematic |
| rewake_mc | >= 0.9 | V | 0.9566 | 0.9725 | 0.9277 | extracted + schematic |
| startup_bare_mc | <= 2000 | us | 835.3 | 1224 | 154.4 | extracted + schematic |
| startup_instant_mc | <= 2000 | us | 811 | 1380 | 171.2 | extracted + schematic |
| startup_window_mc | <= 1.5 | V | 1.247 | 1.295 | 1.223 | extracted + schematic |
| burst_low_mc | >= 0.9 | V | 0.826 | 0.8183 | 0.8287 | extracted + schematic |
| burst_high_mc | <= 1.5 | V | 1.526 | 1.494 | 1.547 | extracted + schematic |
| line_low_mc | >= 0.9 | V | 0.864 | 0.8655 | 0.8704 | extracted + schematic |
| line_high_mc | <= 1.5 | V | 1.458 | 1.491 | 1.48 | extracted + schematic |
| dip_low_mc | >= 0.9 | V | 0.9767 | 0.9866 | 0.9631 | extracted + schematic |
| dip_recovery_mc | <= 2 | % | 2.858 | 3.728 | 0.6391 | extracted + schematic |
| lv_stress_wake_mc | <= 1.6 | V | 0.7289 | 0.6953 | 0.6394 | extracted + schematic |
| lv_stress_startup_mc | <= 1.6 | V | 0.9564 | 0.8788 | 1.263 | extracted + schematic |
| lv_stress_line_mc | <= 1.6 | V | 0.9404 | 1.013 | 0.8202 | extracted + schematic |
| lv_stress_dip_mc | <= 1.6 | V | 0.7375 | 0.8732 | 0.6686 | extracted + schematic |
| pa_ratio | -10 .. 10 | % | 0.7253 .. 0.7253 | 0.6522 .. 0.6522 | 1.065 .. 1.065 | schematic |
| pa_ratio_mc | -10 .. 10 | % | -5.178 .. 6.688 | -5.823 .. 7.2 | -4.067 .. 6.241 | schematic |
| pa_ratio_stretch (stretch) | -3 .. 3 | % | -5.178 .. 6.688 | -5.823 .. 7.2 | -4.067 .. 6.241 | schematic |
| pa_compliance | <= 1 | % | 0.04669 | 0.0695 | 0.1002 | schematic |
| pa_iout_startup | <= 300 | us | 78.24 | 60.23 | 100.1 | schematic |
| pa_iq_typ | <= 10 | nA | 7.605 |  |  | extracted + schematic |
| pa_func | 1.14 .. 1.26 | V | 1.199 .. 1.201 | 1.199 .. 1.201 | 1.198 .. 1.201 | extracted + schematic |
| pa_step_min | >= 0.9 | V | 0.9692 | 0.9852 | 0.9419 | extracted + schematic |
| pa_startup_bare | <= 2000 | us | 327.4 | 740.8 | 269.5 | extracted + schematic |
| pa_startup_bare_window | <= 1.5 | V | 1.23 | 1.275 | 1.239 | extracted + schematic |
| pa_startup_instant | <= 2000 | us | 120.3 | 331.7 | 77.76 | extracted + schematic |
| pa_startup_instant_window | <= 1.5 | V | 1.305 | 1.378 | 1.378 | extracted + schematic |
| pa_line_low | >= 0.9 | V | 0.969 | 0.9786 | 0.9411 | extracted + schematic |
| pa_line_high | <= 1.5 | V | 1.381 | 1.374 | 1.405 | extracted + schematic |
| model_settle_corners | <= 25 | % |  | 23.06 | 24.36 | model |
| model_settle_stretch (stretch) | <= 10 | % | 10.69 | 23.06 | 24.36 | model |
| model_divider_sigma | <= 3.33 | mV | 1.28 | 1.315 | 1.318 | model |
| model_amplifier_sigma | <= 6.67 | mV | 5.661 | 5.639 | 5.658 | model |
| model_boost_offset | -5 .. 5 | mV | -0.01119 .. -0.01119 | -0.0001075 .. -0.0001075 | -0.5819 .. -0.5819 | model |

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
benches' post scripts and the model bench. `.ci/run` does the same and calls `make test`. On this
machine (8 cores) the CI run named above took 45 minutes.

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
