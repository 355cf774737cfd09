# Reveille-LDO datasheet

Reveille-LDO is a 1.2 V capacitor-less linear regulator for the always-on retention domain of a
microcontroller on IHP SG13G2. It runs from 1.5 to 2.0 V, supplies 100 nA to 1 mA of logic load
with only the domain's 100 pF of on-chip decoupling, and draws about 6 nA itself. Its error
amplifier idles at a 2 nA tail. A super-source-follower meter measures the absolute difference
between feedback and reference and raises that tail only while the two differ, so a wake-up from
sleep is caught without paying for it in sleep current. The design follows Pereira-Rial et al.,
"An 11 mA Capacitor-Less LDO With 3.08 nA Quiescent Current and SSF-Based Adaptive Biasing"
(IEEE TCAS-II, 2022), carried from 180 nm CMOS to SG13G2 with the changes listed below.

Features:

- 6.1 nA quiescent current at 1.8 V, 27 C, including the feedback divider and the bias.
- 1.2 V within 1.14 to 1.26 V over load, supply, corners and mismatch, before trim.
- Stable from 100 nA to 1 mA on 100 pF alone: 56 to 65 degrees of phase margin at 100 nA.
- A 100 nA to 1 mA wake step with 10 us edges stays above 0.93 V and settles within 2 % in
  under 100 us nominally, 166 us at worst over mismatch.
- 140 mV dropout at 1 mA.
- Two versions: `reveille_ldo` takes a 100 pA bias current at its IBIAS pin; `reveille_ldo_pa`
  divides an 800 pA chip bias down to that 100 pA on chip.

All figures in this datasheet are from ngspice 45 on the kit's models. Each names the run that
made it and whether the circuit was the schematic, the extracted layout or the Python model.
The drawn core (ssf_meter, tail_mirror, error_amp) is simulated from its extraction in every
regulator bench; pass_stage, pg_boost, fb_divider and pa_divider are not drawn and are simulated
from their schematics, with the kit's junction areas and estimated wire loads.

## Pins

| pin | reveille_ldo | reveille_ldo_pa |
|---|---|---|
| VIN | supply, 1.5 to 2.0 V | same |
| VOUT | regulated output, 1.2 V, 100 nA to 1 mA | same |
| VSENSE | Kelvin sense of VOUT, tied to it at the load | same |
| VREF | 0.9 V reference, filtered (10 MOhm, 10 pF in the benches) | same |
| IBIAS | 100 pA bias current, sourced into the pin from VIN's side; the pin sits 0.27 to 0.51 V below VIN | (internal) |
| IREF | (none) | 800 pA bias current, sunk out of the pin to VSS |
| VSS | ground | same |

## Block diagram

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

 reveille_ldo_pa:  IREF (800 pA) ──► pa_divider (R-2R ladder, ÷8) ──► IBIAS (100 pA)
```

| block | what it does |
|---|---|
| ssf_meter | Two super source followers on FB and VREF, each offset by a PMOS diode at a copy of IBIAS; the difference pair between them gives I = 4·IBIAS·cosh(0.8·ΔV/nUT), about 0.5 nA at balance. Also makes NB, the bias of everything else. |
| tail_mirror | Sets the amplifier's tail at four times the meter's output (2 nA at balance), and the cascode bias VCP from a copy of it. |
| error_amp | hv NMOS input pair, cascoded PMOS mirror load; PG swings to within about 0.2 V of VIN. |
| pass_stage | hv PMOS pass device, W = 560 um, L = 0.6 um, and a 1.9 pF cap_cmim Miller capacitor from PG to VOUT. |
| pg_boost | Capacitively coupled slew booster on PG: a pull-down for a falling VSENSE (wake), a pull-up for a rising one (release), two supply-edge paths so PG follows VIN, a clamp on PG's top swing whose current discharges an overshoot of VOUT, and the power-up hold of PG. No current flows in its outputs at rest. |
| fb_divider | Four diode-connected lv PMOS from VSENSE to VSS, tapped three up (beta = 0.75, 0.4 nA at tt), with cap_cmim compensation of the tap. |
| pa_divider | Only in reveille_ldo_pa: divides IREF by 8 in an R-2R ladder of equal hv PMOS units, after Bult and Geelen ("An inherently linear and compact MOST-only current division technique", IEEE JSSC, 1992). |

## Operation

At rest FB equals VREF, the meter sits at its minimum and the amplifier runs on 2 nA. The loop's
unity-gain frequency is then about 1.5 kHz, set by that tail and the 1.9 pF Miller capacitor.
When a 1 mA load arrives, VOUT falls faster than any nanoamp amplifier can follow. pg_boost's
pull-down sees the fall through a 0.8 pF coupling cap and pulls PG down within about a
microsecond. Meanwhile the meter sees FB leave VREF and raises the tail by a decade per 100 mV or
so, and the loop then settles on the boosted amplifier. A release works the other way round. The
pull-up lifts PG, the clamp stops PG where the pass would carry about 28 nA, and the clamp's
excess current, mirrored 40 times, discharges VOUT's overshoot.

At power-up the hold in pg_boost keeps PG at VIN until the bias is up. The loop then takes over
from dropout, so VOUT overshoots 1.2 V before it settles. The wake bench's highest VOUT, start-up
included, is func_window's figure (1.446 V at fast_hot); with no capacitance across the bias
source (the start-up bench) VOUT peaks at 1.294 V at most (startup_bare_window, slow_cold). A
supply dip inside the input range does not re-arm the hold.

## Electrical characteristics

VIN = 1.5 to 2.0 V, 100 pF on VOUT, VREF = 0.9 V behind 10 MOhm and 10 pF, IBIAS = 100 pA with
1 TOhm and 100 fF across its source, corners tt (1.8 V, 27 C), slow_cold (ss, 1.5 V, 0 C, passives
wcs) and fast_hot (ff, 2.0 V, 70 C, passives bcs). "Min" and "max" are over the three corners;
"mc" figures are over 30 mismatch samples at each corner (90 in all). Unless a line says
otherwise, every figure is from the CI run at commit 282b1c6 (`.ci/run` on a clean clone,
signoff's values table build/signoff/reveille_ldo/spec/values.csv), on the extracted core with the
other cells' schematics. The CI run at 293bfb9, which solves the regulator's benches with KLU and
reads the meter at 10 fA abstol (doc/failures.md, "The model bench past its 10 minutes"), gave the
README's results table, compared row by row with 282b1c6's, within one unit of the last digit
shown, except the meter's minimum offset: 0.025 mV, the figure given below.

| parameter | conditions | min | typ (tt) | max | unit | source |
|---|---|---|---|---|---|---|
| Quiescent current | 100 nA load, incl. divider and bias | 5.45 | 6.08 | 10.4 | nA | extracted core |
| Quiescent current, on-chip bias | reveille_ldo_pa, incl. IREF | | 7.60 | | nA | extracted core |
| Output voltage | 100 nA to 1 mA, VIN 1.5 and 2.0 V, mean ± 3 sigma of 30 samples | 1.181 | 1.200 | 1.217 | V | extracted core |
| Load regulation | 100 nA to 1 mA | -2.13 | -1.65 | -1.58 | mV | extracted core, plots run |
| Dropout | 1 mA, VOUT down 2 % | 137 | 137 | 142 | mV | extracted core |
| Phase margin | 100 nA | 56.1 | 61.8 | 64.9 | deg | extracted core |
| Phase margin | 1 mA | | 88.2 | | deg | extracted core, plots run |
| Unity-gain frequency | 100 nA | 1.48 | 1.50 | 1.71 | kHz | extracted core |
| Supply rejection | 10 Hz, 100 nA | 44.5 | 44.5 | 46.2 | dB | extracted core |
| Lowest VOUT, wake step | 100 nA to 1 mA, 10 us edges | 0.942 | 0.969 | 0.985 | V | extracted core |
| Lowest VOUT, wake step, mc | | 0.927 | | | V | extracted core |
| Settling to 2 %, wake step | | 88 | 98 | 98 | us | extracted core |
| Settling to 2 %, wake step, mc | | | | 166 | us | extracted core |
| Highest VOUT, wake bench | whole run: start-up (VIN from 0 in 100 us), then the 1 mA to 100 nA release | | 1.42 | 1.45 | V | extracted core |
| VOUT 50 us after a release | from the operating point | 3.1 | 4.3 | 6.6 | % | extracted core (unmet, see limits) |
| Start-up | VIN ramp 0 to VIN in 100 us, to 2 % | 473 | 569 | 740 | us | extracted core |
| Start-up, bare bias source | no capacitance across IBIAS | 615 | 970 | 1106 | us | extracted core |
| Supply step | 1.5 to 2.0 V and back, 10 us edges, 100 nA and 1 mA: VOUT range | 0.942 | | 1.422 | V | extracted core |
| Supply step, mc | as above, 30 samples a corner | 0.921 | | 1.452 | V | extracted core |
| NB 20 us after a supply step | the bias bus's change, line bench | | 18.1 | 31.1 | mV | extracted core (unmet, see limits) |
| Meter minimum offset | meter bench, tt, CI run at 293bfb9 | | 0.025 | | mV | extracted core |
| Meter rise ratio | I(±100 mV) / I(min), tt | | 5.77 | | | extracted core |
| Voltage on lv devices | any terminal pair, the sign-off benches' supplies (listed below) | | | 0.79 | V | extracted core |
| pa_divider: IOUT / (IREF/8) | mean ± 3 sigma of 30 samples | -5.8 | +0.7 | +7.2 | % | schematic |
| pa_divider: IOUT settled to 10 % | after VIN reaches 1.5 V, slow_cold | | | 60 | us | schematic |
| Sigma of VOUT | 30 mismatch samples, dc bench | 5.45 | 5.48 | 5.50 | mV | extracted core |
| Model: 2 % settling, wake step | model against the transistors' run in the same command | 10.7 | 10.7 | 24.4 | % | model |
| Model: sigma of VOUT | DC error budget from 30 block samples of divider and amplifier | 5.79 | 5.80 | 5.81 | mV | model |
| Model: sigma of VOUT, device by device | each instance's draw by the kit's law, sensitivities from nominal runs; model bench at 7f12494 | 5.431 | 5.433 | 5.433 | mV | model, extracted core |
| Model: output noise | 1 Hz to 100 kHz | 116.7 | 118.9 | 142.9 | uV rms | model |
| Output noise | `.noise` of the whole regulator, 1 Hz to 100 kHz | 122.9 | 126.3 | 142.0 | uV rms | extracted core |

The lv figure holds for the supplies of the sign-off benches: VIN ramped from 0 in 100 us (wake
and start-up benches), stepped on in 1 us with no capacitance across the bias source (start-up
bench), 0.5 V steps with 10 us edges (supply-step bench) and 0.5 V dips with 5 us edges (dip
bench). Other supply ramps, faster or slower than 100 us, can put more voltage across the lv
devices; no bench of the project reads them.

ngspice's devices are silent in a transient analysis, so the two noise figures above, from
`.noise` runs, are the only noise record of the design. The model's figure shapes the blocks'
noise (the reference filter, the amplifier's input-referred noise and the divider) by the closed
loop; the last line is a `.noise` run of the whole regulator in the same command.

The model (reveille/model.py) is fitted at each corner from block runs of that corner: the
meter's law and its lag, the amplifier's output current against its input and tail, the pass
device's I(VSG, VSD) and capacitances, and pg_boost's pull-down and pull-up from ramps of VSENSE.
Its step lands within 11 % of the transistors' settling time at tt (105 against 95 us) and within
25 % at the other corners; it recovers 7 to 11 mV slower than the transistors between 20 and 80 us
after the step.

Its DC budget gives the sigma of VOUT two ways, both on the netlist that the bench simulates (the
drawn core's extraction). From 30 block samples of the divider and the amplifier in one mismatch
run, the figures the model_* rows judge, it is 5.8 mV (1.28 mV from the divider, 5.66 mV from the
amplifier). Device by device it is 5.43 mV (1.09 and 5.32 mV): each MOS instance of error_amp and
fb_divider, as the netlist writes it, is given the sigma that the kit draws it with (delvto and
factuo over the square root of m w l, and dw and dl, read from the kit's mismatch libraries), times
the offset's or the tap's change when that instance's gate is raised 2 mV or its w or l made 2 %
larger in a nominal run. This figure has no sampling spread; the 30-sample ones spread about 13 %.

The dc bench's 4.15 mV (30 samples, the CI run at f755d26) and 4.63 mV (100 samples) were low draws,
not a property of the extraction. With the meter redrawn for its new bias input, its netlist and so
the draws changed, and the same 30 samples give 5.48 mV at tt (5.45 and 5.50 mV at slow_cold and
fast_hot) in the CI run at 282b1c6. The dc bench at tt, 100 samples a run, on the schematic
(`signoff sim signoff/reveille_ldo.toml dc --samples 100 --corner tt --schematic`) and on the
extracted core (the same without `--schematic`), with signoff's default draw and with
`--seed 2` to `--seed 7`, run at 45df9cf, whose cells, dc bench and layout scripts this branch
does not change; the model bench (`signoff sim signoff/reveille_ldo.toml model --corner tt`, with
and without `--schematic`) at 7f12494:

| sigma of VOUT at tt, mV | schematic | extracted core |
|---|---|---|
| dc bench, default draw | 5.43 | 4.63 |
| dc bench, seeds 2 to 7 | 5.03, 5.68, 5.15, 5.84, 5.56, 5.21 | 4.70, 5.51, 4.91, 5.74, 5.26, 5.11 |
| dc bench, the seven runs pooled (700 samples) | 5.42 | 5.14 |
| model, device by device | 5.39 | 5.43 |
| model, 30 block samples | 5.24 | 5.80 |

- The extraction splits each device of error_amp into two fingers and adds four dummies: 16
  instances against the schematic's 6, each drawn apart. The kit scales each instance's delvto by
  one over the square root of m w l, so two halves of w = 2 um give the sigma of one device of
  4 um; the device budget above is 0.8 % higher on the extraction than on the schematic. In a
  diagnostic run of this review, not kept in the repository (400 diode-connected sg13_hv_nmos in
  one netlist, VGS at 1 nA, tt), one w = 4u l = 2u, two w = 2u l = 2u halves and one w = 2u
  l = 2u with m = 2 gave a sigma of 2.50, 2.50 and 2.50 mV (the kit's law: 2.47 mV), and the
  amplifier's offset alone, one sample a run with seeds 1 to 500 as signoff draws them, 4.08 mV
  on the schematic and 4.12 mV on the extraction.
- Any change of the netlist reorders ngspice's draws: with the same seed, the schematic's and
  the extraction's samples are unrelated (correlation -0.18 to 0.05 in the seven pairs above, where
  unrelated sets of 100 spread by about 0.1), so each 100-sample figure is an independent estimate
  with a spread of about 7 %.
- In a second diagnostic run of this review, not kept either, the parameters that ngspice drew in each of those
  1,400 samples (delvto, factuo, w and l of every instance of error_amp and fb_divider, read back
  from the same decks) times the model's sensitivities give each sample's VOUT within 0.05 mV rms
  on the schematic and 0.25 mV rms on the extraction. In seeds 1 to 30 on the extraction (whose
  dc sigma, 4.15 mV, was the figure at tt of the CI run at f755d26), the input pair's part of VOUT has a sigma of
  3.67 mV, 0.78 of the 4.74 mV that the kit's law gives;
  over all 700 extracted samples the drawn spread is 5.13 mV, against 5.43 mV expected. Sample k
  runs with seed k at every corner (seen in the decks at tt and slow_cold), so a low draw is low at
  every corner, as 4.12, 4.15 and 4.16 mV in the CI run at f755d26 were.

## Typical curves

All at tt unless the caption names the corners, from `make plots` (reveille/plots.py);
doc/plots/figures.md names the command, commit and date of each run and lists the figures read
off each curve. The curves were drawn at 1a321cb, before the meter's bias input
changed (the IBIAS pin now follows VIN); `make plots` was not rerun since, so the line-step curve
still shows the old input's 0.914 V, where the sign-off run now gives 0.973 V at tt.

![Load regulation](plots/load_regulation.png)

Load regulation at the three corners: VOUT moves by about 2 mV from 100 nA to 1 mA.

![Supply rejection](plots/psr.png)

Supply rejection at 100 nA: about 45 dB at 10 Hz, falling to 0 dB near the loop's 2 kHz
crossover, where a supply edge reaches VOUT almost one for one. pg_boost's supply-edge paths
make PG follow most of a 10 us edge; the rest is the supply-step figure above.

![Loop gain](plots/loop_gain.png)

Loop gain at 100 nA and 1 mA (Tian's method at VSENSE).

![Load step and release](plots/load_step.png)

The wake cycle: 100 nA to 1 mA at 2.5 ms and back at 3.0 ms, 10 us edges.

![Line step](plots/line_step.png)

Supply steps 1.5 to 2.0 V and back at 100 nA and 1 mA, and a release 100 us after a rising step.

![Start-up](plots/startup.png)

Start-up from VIN = 0, ramped in 100 us, 100 nA load.

![Meter law](plots/meter_law.png)

The meter's law at the three corners: the amplifier's tail (four times the meter's output)
against FB − VREF, from a 2 mV/ms ramp of FB on the extracted meter and mirror. At slow_cold the
boost for FB below VREF levels off beyond about −150 mV at 37 nA; the wake step at slow_cold still
holds 0.985 V, since pg_boost catches the first microseconds.

Drawn core (KLayout, from the kit's PCells):

| ssf_meter, 48.4 × 33.2 um | tail_mirror, 25.5 × 31.5 um | error_amp, 36.9 × 13.2 um |
|---|---|---|
| ![ssf_meter](plots/layout_ssf_meter.png) | ![tail_mirror](plots/layout_tail_mirror.png) | ![error_amp](plots/layout_error_amp.png) |

## The value of the adaptive tail

The published design shows its meter against an amplifier with a constant bias of the same idle
current. The same wake step at tt, three ways (`make plots`, benches/plots/wake_fixed.sp and
wake_meter.sp, which wire the cells themselves; the product has no such switch):

| variant | lowest VOUT | 2 % settling | highest VOUT after the release |
|---|---|---|---|
| (a) the meter's output replaced by a fixed 0.40 nA, its balance value; no pg_boost | 0.484 V | not within 500 us | 1.63 V |
| (b) the meter in place, no pg_boost | 0.711 V | 11 us | 1.76 V |
| (c) the whole regulator | 0.969 V | 96 us | 1.42 V |

![Constant bias against the meter](plots/technique.png)

With a constant tail of 1.6 nA (four times 0.40 nA) PG slews at about 1 mV/us (the tail over
the 1.9 pF Miller capacitor), and VOUT is still recovering 500 us later. The meter alone brings VOUT back within 11 us, but only after a 0.49 V droop and with a
0.56 V overshoot at the release, both outside the 0.9 to 1.5 V window. pg_boost holds both edges
inside it. In (c) VOUT first stops near 1.1 V and then creeps back over about 100 us, so the whole
regulator settles later than (b); the cause was not traced.

## Integration notes

- **VSENSE** is a Kelvin sense. Tie it to VOUT at the load, not at the regulator, so the wire's
  IR drop is regulated out. The divider draws 0.4 nA from it (5 nA at fast_hot).
- **VREF** must come from a filtered nanopower reference. The benches use 10 MOhm and 10 pF,
  and the meter's bootstrap caps and the amplifier's gate load the pin.
- **IBIAS** needs 100 pA sourced from VIN's side. The pin is the source of a common gate inside
  the meter and sits a fixed voltage below VIN, so it follows a supply edge and no charge moves
  through the source's own capacitance: VIN - IBIAS is 0.41 / 0.51 / 0.27 V at tt / slow_cold /
  fast_hot (operating points of the regulator by hand, ngspice .op on the schematic). The source
  needs that much compliance, at least 0.25 V; the benches' source has 100 fF across it.
- **IREF** (reveille_ldo_pa) takes 800 pA sunk to VSS, with at least 0.15 V of compliance at the
  pin's side. Its level is about one PMOS VSG below VIN.
- **Minimum load** is 100 nA. PG's clamp stops PG where the pass carries about 28 nA (from the
  sizes), so a load below that lets VOUT drift up; loads below 100 nA were not simulated.
- **Decoupling** is the domain's 100 pF on VOUT. More capacitance lowers the output pole and the
  phase margin at 100 nA; it has not been simulated above 100 pF.

## Changes from the published design

| change | why |
|---|---|
| NMOS input pair and a cascoded PMOS mirror load (published: PMOS pair) | The pass gate must rise to within about 0.2 V of VIN at 2.0 V, fast_hot, to turn the 560 um pass device off at 100 nA; an NMOS pair with a PMOS load reaches it. |
| hv devices wherever VIN reaches; lv only where no terminal pair can see it: the meter's offset diodes and difference pair, the tail mirror's diode, tail device and copy stack, and the divider | VIN reaches 2.0 V, above the 1.6 V that lv devices take across any terminal pair; the wake, start-up, supply-step and dip benches print the highest lv voltage (0.79 V at most, for the supply ramps and steps of the sign-off benches). |
| The meter's offset form: each Mdiff gate one lv PMOS diode (at a copy of IBIAS) below the other follower's output | In the published floor form the balance current is Mdiff's zero-VSG leakage, which spans more than three decades over these corners and gave no boost at slow_cold. The offset sets the balance tail from IBIAS (2 nA). |
| pg_boost, a capacitively coupled booster on PG | A 10 us step of 1 mA on 100 pF takes VOUT down by 0.3 V within a microsecond, before a nanoamp meter can act (constant tail: 0.48 V; meter alone: 0.71 V). |
| Release mends in pg_boost: a clamp on PG's top swing from a 1/140 pass replica, whose current and the pull-up's, mirrored 40 times, discharge VOUT | After a release PG wound up to VIN and VOUT decayed at 1 mV/us through the 100 nA load; a burst of wakes then pumped VOUT to 1.7 V. |
| Supply-step mends: the booster's sense nodes referenced to VSS, and two coupled paths that make PG follow a supply edge | A sense node referenced to a VIN-following bias read a falling supply as a rising output and cut the pass at 1 mA. |
| Start-up helpers: the power-up hold of PG, armed only by a power-up; a pull-down of the meter's G1 until its follower is in range | Without them VOUT overshot to VIN at power-up; the first hold also fired on supply dips inside the range. |
| Four-diode divider at beta = 0.75 with cap_cmim compensation (published: beta = 0.5) | 0.9 V reference for 1.2 V; the GOhm tap would otherwise put a pole inside the loop. |
| The tail device beside its input diode in tail_mirror | The 4:1 ratio must match in layout, so both are in one row, interdigitated. |
| Cc = 1.9 pF for 100 pF of load (published: 77 fF for 10 pF) | Sets the unity-gain frequency with the 2 nA tail and keeps the output pole above it. |
| The IBIAS pin as the source of a common gate, biased one PB diode and a replica below VIN | With the pin on the NB reference's drain (two VGS above VSS), a 0.5 V falling supply edge drew 50 fC through the bias source's 100 fF, and 100 pA needed about 500 us to restore it, with NB 70 mV low meanwhile. |
| On-chip bias: an R-2R ladder (÷8) instead of a 1:N mirror | A 100 pA output from a 1:N mirror of picoamp devices would not hold ±10 %; the ladder holds ±7.2 % at 3 sigma with 40 um² units. |

## Limits

These rows of the project's sign-off are not met in the CI run named above. Each is listed in
signoff/pending with its reason, and doc/failures.md records the attempts.

| row | limit | best figure (slow_cold / tt / fast_hot) | attempts recorded |
|---|---|---|---|
| release_recovery: VOUT 50 us after a 1 mA to 100 nA release | within 2 % | 3.1 / 4.3 / 6.6 % | three |
| burst_low_mc: lowest VOUT through eight 1 mA wakes, 30 samples a corner | 0.9 V | 25 of 90 below, lowest 0.793 V | three |
| burst_high_mc: highest VOUT through that burst | 1.5 V | 3 of 90 above, highest 1.518 V | three |
| dip_recovery_mc: VOUT 300 us after a supply dip, 30 samples a corner | within 2 % | 2 of 90 outside, at most 3.24 % | three on the new bias input, four before |
| nb_line: NB 20 us after a 0.5 V supply step | 5 mV | 31.1 / 18.1 / 15.8 mV | four |
| window_mc: VOUT from the first wake to the end of the wake cycle, 30 samples a corner | 0.9 to 1.5 V | 1 of 180 windows out, 1.510 V after the release in fast_hot sample 13 | none yet |
| model_settle_corners: the model's 2 % settling against the transistors' | within 25 % | 25.7 % at slow_cold (24.4 % at fast_hot) | none yet |

The supply-step rows line_low and line_low_mc are met since the IBIAS pin follows VIN (0.942 V
nominal and 0.921 V in 90 samples at worst, against 0.899 V and 39 of 90 samples below before).

Stretch rows, which gate nothing, also miss: quiescent current 6.08 nA against 5 nA; supply-step
deviation 165 to 175 mV against 60 mV; pa_divider's spread 7.2 % at 3 sigma against 3 % (a
larger unit fails the 300 us start-up of its output); the model's agreement at slow_cold and
fast_hot, 25.7 and 24.4 % against 10 % (9.9 % at tt meets it).

The low side of the supply-step and burst rows and the release recovery come from one trade in
pg_boost: a pull-up strong enough to catch the overshoot after a release keeps pushing PG against
its clamp after VOUT is back, and the clamp's current then discharges VOUT below regulation.
A weaker pull-up fixes the burst and the line bench's low side but lifts the overshoot above
1.5 V (doc/failures.md, burst of short wakes). Before the IBIAS pin followed VIN, a falling
supply edge also drew about 50 fC from it through the 100 fF across the source, which held NB low
for hundreds of microseconds; NB now moves 16 to 31 mV and is back within about 3 mV 300 us after the edge.

Two mends were built and simulated but are not in the design (doc/failures.md). A pump that
gives the IBIAS pin back the charge a falling supply edge draws met line_low at every corner and
left as few as 2 of 90 line samples below 0.9 V, but the supply dip's rising edge then met a full
pin, and the dip rows missed instead. Holding pg_boost's pull-down off while the discharge runs
stopped the two firing in turn (burst_high_mc 1 of 90 above, the dip at tt from 1.49 to 0.15 %),
but burst_low_mc went from 23 to 34 of 90, likely because the discharge's node drains slowly
and still holds the pull-down back when the next wake arrives (a reading of the saved nodes, not
a run of its own). Held off by copies of the clamp's and the pull-up's currents instead, the
pull-down left 2 of 90 dip samples outside, but line_low fell to 0.885 V at fast_hot and the
release recovery to 8.6 %. That interplay in pg_boost needs mending first; the pump is then
the candidate mend for the supply-step rows. No mend of that interplay that holds every row was
found.
