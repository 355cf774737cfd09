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
2022), Sections II and III.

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
| IBIAS | 100 pA bias current, sunk from VIN's side |
| VSS | ground |

ssf_meter, tail_mirror and error_amp are drawn from the kit's PCells by layout/ and signed off on
their extraction, each in a configuration of its own (signoff/ssf_meter.toml, tail_mirror.toml,
error_amp.toml: DRC, LVS and one row on the block alone). The regulator's configuration simulates
these three from their extraction and pass_stage, pg_boost and fb_divider, which are not drawn,
from their schematics.

## Results

Each row's worst figure at each corner, made by `python3 -m reveille.results` from
build/signoff/reveille_ldo/spec/values.csv of the CI run of 2026-12-24 at commit 99ebabe (`.ci/run`
on a clean clone, 36 minutes). In every bench of that run ssf_meter, tail_mirror and error_amp are
simulated from their extraction and pass_stage, pg_boost and fb_divider from their schematics. The
Netlist column is signoff's word for each figure: "schematic" where some cell of the bench is
simulated from its schematic (here always the three cells that are not drawn, beside the extracted
core), "configured" where every cell of the bench is simulated as the configuration names it (the
meter bench: the three drawn blocks, all from their extraction). The dc rows are mean minus or plus
three sigma of 30 mismatch samples at VIN = 1.5 and 2.0 V; each _mc row judges every one of 30
mismatch samples at each corner, and holds only if all of them do. Rows without a corner are stated
at tt alone. Rows that miss are in signoff/pending with their reasons; the blocks' own rows
(signoff/ssf_meter.toml, tail_mirror.toml, error_amp.toml) are met on the extraction in the same
run.

| Row | Limit | Unit | tt | slow_cold | fast_hot | Netlist |
|---|---|---|---|---|---|---|
| iq_typ | <= 10 | nA | 6.107 |  |  | schematic |
| iq | <= 40 | nA | 6.107 | 5.445 | 10.5 | schematic |
| iq_stretch (stretch) | <= 5 | nA | 6.107 |  |  | schematic |
| vout_low | >= 1.14 | V | 1.187 | 1.188 | 1.186 | schematic |
| vout_high | <= 1.26 | V | 1.214 | 1.214 | 1.214 | schematic |
| dropout | <= 300 | mV | 137.4 | 141.9 | 138.9 | schematic |
| pm | >= 40 | deg | 61.66 | 64.9 | 55.86 | schematic |
| pm_stretch (stretch) | >= 55 | deg | 61.66 | 64.9 | 55.86 | schematic |
| step_min | >= 0.9 | V | 0.9692 | 0.985 | 0.9421 | schematic |
| step_settle | <= 300 | us | 96.15 | 98.15 | 87.2 | schematic |
| psr | >= 30 | dB | 44.51 | 44.82 | 46.18 | schematic |
| func_typ | 1.14 .. 1.26 | V | 1.199 .. 1.201 |  |  | schematic |
| func | 1.14 .. 1.26 | V | 1.199 .. 1.201 | 1.199 .. 1.201 | 1.198 .. 1.201 | schematic |
| func_window | 0.9 .. 1.5 | V | 0.9692 .. 1.42 | 0.985 .. 1.413 | 0.9421 .. 1.44 | schematic |
| startup | <= 2000 | us | 177.3 | 478.4 | 167.3 | schematic |
| meter_min | <= 10 | mV | 0.0236 |  |  | configured |
| meter_rise | >= 3 |  | 5.773 |  |  | configured |
| model_settle | <= 25 | % | not measured |  |  | - |
| ripple | <= 10 | mV | 0.9058 | 0.3526 | 1.618 | schematic |
| rewake | >= 0.9 | V | 0.9663 | 0.9815 | 0.9404 | schematic |
| startup_bare | <= 2000 | us | 559 | 761 | 127.5 | schematic |
| startup_bare_window | <= 1.5 | V | 1.233 | 1.274 | 1.212 | schematic |
| startup_instant | <= 2000 | us | 558.9 | 853 | 136.3 | schematic |
| startup_instant_window | <= 1.5 | V | 1.23 | 1.272 | 1.215 | schematic |
| release_recovery | <= 2 | % | 4.334 | 3.153 | 6.572 | schematic |
| burst_window | >= 0.9 | V | 0.9692 | 0.9775 | 0.9421 | schematic |
| burst_high | <= 1.5 | V | 1.357 | 1.337 | 1.39 | schematic |
| line_low | >= 0.9 | V | 0.9135 | 0.9257 | 0.8989 | schematic |
| line_high | <= 1.5 | V | 1.414 | 1.454 | 1.442 | schematic |
| line_stretch (stretch) | <= 60 | mV | 239.3 | 252.5 | 222.9 | schematic |
| dip_low | >= 0.9 | V | 1.016 | 1.027 | 0.9959 | schematic |
| dip_recovery | <= 2 | % | 1.493 | 0.09195 | 0.3426 | schematic |
| lv_stress_wake | <= 1.6 | V | 0.704 | 0.6762 | 0.6105 | schematic |
| lv_stress_startup | <= 1.6 | V | 0.9509 | 0.8692 | 1.038 | schematic |
| lv_stress_line | <= 1.6 | V | 0.9091 | 0.9793 | 0.7864 | schematic |
| lv_stress_dip | <= 1.6 | V | 0.7115 | 0.8273 | 0.6588 | schematic |
| step_min_mc | >= 0.9 | V | 0.962 | 0.9781 | 0.9342 | schematic |
| settle_mc | <= 300 | us | 135.2 | 141.2 | 116.8 | schematic |
| window_mc | 0.9 .. 1.5 | V | 0.962 .. 1.47 | 0.9781 .. 1.452 | 0.9342 .. 1.473 | schematic |
| startup_mc | <= 2000 | us | 691.1 | 736.9 | 184.2 | schematic |
| ripple_mc | <= 10 | mV | 3.521 | 8.772 | 4.109 | schematic |
| rewake_mc | >= 0.9 | V | 0.9566 | 0.9725 | 0.9277 | schematic |
| startup_bare_mc | <= 2000 | us | 835.3 | 1224 | 154.4 | schematic |
| startup_instant_mc | <= 2000 | us | 811 | 1380 | 171.2 | schematic |
| startup_window_mc | <= 1.5 | V | 1.247 | 1.295 | 1.223 | schematic |
| burst_low_mc | >= 0.9 | V | 0.826 | 0.8183 | 0.8287 | schematic |
| burst_high_mc | <= 1.5 | V | 1.526 | 1.494 | 1.547 | schematic |
| line_low_mc | >= 0.9 | V | 0.864 | 0.8655 | 0.8704 | schematic |
| line_high_mc | <= 1.5 | V | 1.458 | 1.491 | 1.48 | schematic |
| dip_low_mc | >= 0.9 | V | 0.9767 | 0.9866 | 0.9631 | schematic |
| dip_recovery_mc | <= 2 | % | 2.858 | 3.728 | 0.6391 | schematic |
| lv_stress_wake_mc | <= 1.6 | V | 0.7289 | 0.6953 | 0.6394 | schematic |
| lv_stress_startup_mc | <= 1.6 | V | 0.9564 | 0.8788 | 1.263 | schematic |
| lv_stress_line_mc | <= 1.6 | V | 0.9404 | 1.013 | 0.8202 | schematic |
| lv_stress_dip_mc | <= 1.6 | V | 0.7375 | 0.8732 | 0.6686 | schematic |

## Commands

The regulator at typical, every bench once at tt without mismatch (figures are printed, and each
run's deck and log are left under build/typical/):

    make typical

The tests, as CI runs them: the unit tests of the measurement code, the drawn blocks' GDS, `signoff
run` on every configuration in signoff/, the two kit rules measured by layout/rules.py, then the
list of open items:

    make test

`.ci/run` installs the Python packages into build/venv (klayout among them) and calls `make test`.
On this machine (8 cores) the CI run of 2026-12-24 on a clean clone took 36 minutes, 34 of them the
regulator's benches, which run 30 mismatch samples on every transient row at the three corners.

Outside CI: `make gds` draws the core into build/gds/ (and rewrites the pictures in doc/plots/),
`make rules` measures LU.b and the wide-line spacing on it, `make blocks` runs the block benches of
benches/blocks/ at the three corners, and `make crossings` runs the corner crossings recorded in
doc/corners.md.

The project needs the sign-off command `signoff` (installed on this machine; `signoff help`),
ngspice 45, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of a sign-off run is
its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, which CI prints.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE; reveille_ldo.spice wires them |
| benches/ | the system benches (plain ngspice decks), lv_nodes.inc (generated by `python3 -m reveille.stress cells`), crossings.toml; benches/blocks/ holds the block benches |
| layout/ | core.py (the drawing primitives) and one script a drawn block; rules.py (LU.b and wide-line spacing) |
| reveille/ | Python: measure.py (figures from waveforms), post.py (the benches' post scripts), stress.py (voltage across the lv devices), results.py |
| tests/ | pytest; tests/cases/ holds the project's own test inputs, tests/faults/ the planted faults |
| signoff/ | reveille_ldo.toml and the three blocks' configurations, the locked limits and the pending list |
| doc/ | design_review.rst (each review finding, the run that covers it and its status), failures.md, corners.md, plots/ (layout pictures, written by the layout scripts) |
