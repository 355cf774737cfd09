# Design failures

Each failure met while designing, with its cause and fix. Figures name the run that showed them.

## Divider tapped two diodes up
The first loop run (error amplifier, pass stage and divider, `signoff sim` of a development deck at
all three corners) regulated VOUT to 1.80 V instead of 1.2 V. The tap FB had been taken between the
second and third diode from the top, a feedback factor of 0.5. Fix: FB is now the node one diode
below TOP, three diodes above VSS (beta = 0.75); the same run then gave VOUT = 1.2004 V at 100 nA
at tt, slow_cold and fast_hot.

## Operating points at 1 mA fell back to a transient
With a plain 1 mA current source on VOUT, ngspice's operating point failed (gmin and source
stepping) and its transient fallback settled far from regulation (VOUT of 0.4 V or below in the
dropout deck), because a loop biased at nanoamps does not settle within the fallback's short ramp.
An ideal current sink also pulls VOUT below ground at the first Newton steps. Fix: every bench
load now has the compliance of logic (it draws nothing near 0 V), and loads above the light one are
reached by continuation from 100 nA (a dc sweep) rather than by a fresh operating point.

## pg_boost

From the block benches benches/blocks/boost_step.sp and boost_hold.sp (a stand-in transconductor in place of the amplifier), run at the three corners.

| case | cause | fix |
|---|---|---|
| 100 nA to 1 mA step, tt: VOUT fell to 0.81 V in the first cut | The common gate conducts only after about 0.1 V of droop, and 50 fF of output gate slowed the kick | Outputs at `l=0.5u`, 0.8 pF pull-down coupling, a higher output ratio |
| Recovery after a step held back to about 0.5 mV/us | The pull-up fired above 0.5 mV/us (0.4 pF, 2× threshold), which is the stand-in's own slew | 0.15 pF and a 4× threshold, so it fires above about 4 mV/us |
| Wake-up 500 us after a release, tt: 0.71 V | With the pass off, VOUT falls at 1 mV/us, and the pull-down engaged late because XD was still lifted by the release | 0.8 pF pull-down coupling and a 1.5× threshold |
| Same case at slow_cold: 0.83 to 0.89 V | The pull-up left PG at VIN after the release, and the output ratio is lowest at ss | Pull-up diode `l=2u`, pull-down diode `l=3u`: 0.92 to 0.94 V |
| Wake-up 20 us after a release, tt and fast_hot: VOUT rang between 0.92 and 1.57 V | The pull-down diode at `l=4u` gave too much gain, so PG went to the 1 mA level while the load was near 200 uA | Pull-down diode `l=3u` |
| Cross-coupled reset of the two outputs: 1.5 nA into PG at rest, slow_cold | The threshold margin was lost at ss | Dropped |
| Degenerated outputs (25 to 50 kΩ rhigh): wake-ups 0.1 to 0.2 V lower | The kick needed on a wake-up from PG at VIN was capped | Dropped |
| Larger pull-down mirror for matching: 1.62 V rebound at fast_hot | More capacitance on YD delayed the turn-off | Dropped; 30 mismatch samples at rest showed the small mirror keeps the outputs off |
| boost_step operating point: PG at −1.2e6 V | PG is held only by the 1 nA stand-in | `.nodeset` on PG and VOUT |
| wake, tt: step_min 0.737 V in the whole regulator (rewake 0.564 V) | Start-up lifted XD through the 0.8 pF cap and only its 200 pA sinks discharged it: XD was still at 0.573 V at 2.5 ms and the common gate stayed off | A diode-connected sink on XD beside one fixed unit, and a replica-biased common gate: XD is back within about 100 us (wake tt 0.976 V; boost_late, a step 2.5 ms after start-ups of 0.2, 1 and 2 ms, at least 0.947 V) |
| boost_step, tt: 0.92 V with the replica bias | GD followed XD down by about 40 % through the gate capacitance | 96 fF from GD to VSS (0.99 V) |
| Ringing after a release at fast_hot, 12 mV on the last plateau | The long-diode output mirror gave 25x at ff against 12x at ss, so the catch after a release overshot | Equal-length output mirror, 18 to 21x at every corner |
| Pull-up on at rest under mismatch: 1 nA into PG in 1 of 30 samples (105 mV of amplifier offset in a slow_cold dc sample) | Mismatch of the 0.5u/1u and 1u/1u pull-up mirror exceeded the threshold margin | 1u/2u and 2u/2u, threshold cut from 16 to 10 units to keep the firing rate |
| Post-release catch missed under mismatch: 18 and 24 mV of ripple in 2 of 8 wake samples | The firing rate (about 0.5 mV/us) sat too close to the 1 mV/us decay after a release | Threshold of 9 units (one sample of 8 left at 14.9 mV) |
| iq read about 0.7 nA high | ngspice's default gmin put about 1.3 pA on each of 23 gates on PB, raising every PB copy by 30 % | Each threshold is one wide device |

## ssf_meter and tail_mirror

From the meter bench and the block benches benches/blocks/tail_range.sp and meter_startup.sp, run at the three corners.

- **Copies of the lv tail device by geometry.** A w=0.15u l=20u diode against the 0.6u/20u tail
  gave current ratios of 0.85 (fast_hot) to 6 (slow_cold) instead of 4; 0.3u/40u and 0.6u/80u were
  off by up to 2x too. Cause: narrow-width and long-channel terms of the lv model. Fix: the input
  diode is unit devices in series (two in series against one held 2.01 to 2.04 at the three corners).
- **Unsaturated diodes at fast_hot.** At 100 pA a 1u/2u lv PMOS diode has VSG = 37 mV at fast_hot,
  so the diode ran at 70 % of its saturated current and I_oABS at balance came out 45 % high.
  A wide self-cascode device does not help, since the whole stack only has VSG across it. Fix:
  a higher density in the offset diode (0.3u/6u, about 90 mV). The input diode of the tail mirror
  has the same problem (VTN is 56 mV at fast_hot); the remaining +20 % at fast_hot comes from it.
- **Boost that collapsed after a rising step.** With only a bootstrap cap from INP to O1, I_oABS
  peaked at 2.2 nA at fast_hot and then fell, because O1 sagged while Mo1 turned on from 100 pA, and
  G1 followed a falling INP only through its 100 pA sink. Fix: caps from INP to both O1 and G1, and
  a larger cap from INN to O2 so that O2 stays put.
- **Follower bias above the smallest sink.** Raising the follower bias from 100 to 200 pA turned Mo
  off on the idle side (its only sink is the 100 pA offset diode) and cut rise_ratio from 5.8 to 3.8 at tt
  and from 4.2 to 3.0 at fast_hot. Fix: the follower bias stays at one IBIAS unit.
- **Slow VTN.** Nine units in the input diode and eight in the VCP copy put about 200 um2 of lv gate
  on VTN, and the tail took about 15 us to reach 10x. Fix: four units at 400 pA and a smaller VCP
  copy; the tail now takes 2.2 to 5.6 us (still late, see below).
- **VCP copy of narrow devices.** Eight 0.15u/10u devices set the VCP current 2 to 4 times off over
  the corners and moved the mirror VSD from 0.056 V (slow_cold) to 0.136 V (fast_hot). Fix: 0.3u/10u,
  0.074 to 0.127 V.
- **G2 held high after an excursion.** With 294 fF from INN to G2, O2 overshot when INP came back
  from a -225 mV excursion, G2 followed it up through its diode, and only the 100 pA sink brought it
  down: the balance tail stayed low for about 400 us. Fix: 96 fF, as on INP (see below for what
  remains).

### Start-up of the meter (wake and startup benches, three corners)
- **Meter nodes pumped by the VIN ramp.** PB rode up with VIN, so the follower current sources
  were off, DI lagged VIN and Mo pulled O and G to about 1.1 V. They came down through 100 pA
  sinks, and the tail stayed near its balance value for about 1 ms: start-up took 2462 us at
  slow_cold. Fix: 216 fF from PB to VSS, so that DI stays at VIN and Mo stays off during the ramp.
- **G1 lifted by the bootstrap caps while FB rises from 0.** With follower 1 out of range, 150 fF
  lifted G1 against 100 pA, and the tail settled near 2 nA where its DC law gives 36 nA. Fix: a
  power-up pull-down on G1, released once follower 1 first sources current, and a second sink on
  each follower output.
- **NB undershoot after the ramp.** The 100 fF across the bias source lifts NB during the ramp;
  with a 25 pA helper load the reference device then drained the bias pin and held NB 30 mV low
  for about 500 us at tt. Fix: a one-unit helper load.
- **Comparator on K.** A 25 pA sink on the detector node K made it a comparator inside a loop
  through G1, O1 and DI1, and the meter bench's dc sweep lost its operating point at -178 mV at
  slow_cold. Fix: no sink on K, a 3 pA pull-up to VIN.
- **Switching nodes stalled the transient.** A CMOS inverter at J and a bare K switched in about
  0.1 us, and iq and wake stopped with "timestep too small". Fix: 50 fF on K, and J against a
  400 pA sink.
- **Pull-down source on NB.** A w=6u l=4u copy on NB with its drain on G1 kicked NB and the bias
  pin, and the fast_hot start-up without capacitance across the bias source stopped. Fix: w=1.5u l=1u.
- **Reference pin kicked by O2.** With a bare bias source the full tail in Mo2 is cut off when PG is
  released, O2 jumps about 0.4 V, and through the INN-side caps VREF moved 13 mV. Fix: Cb2 and Cg2
  to VSS.
- Tried and dropped: a current limit in series with Mo (its gate wound up and O2 reached 1.45 V,
  above the lv limit), 30 fF from O2 to DI2 (slow_cold settling 343 us), and halving Cb1 and Cg1
  (react_us 2.5 us at fast_hot).

## Recovery after a release (open: release_recovery)
After a 1 mA to 100 nA release PG wound up to VIN and VOUT (about 1.39 V) decayed at 1 mV/us through
the 100 nA load; pg_boost's slow catch then fought the boosted amplifier, and under mismatch the
recovery relaxed (40.4 mV of ripple in tt sample 8 of the CI run at commit 889e8e4).
- Attempt 1 (earlier): a higher pull-down threshold, 12 and 16 NB units in place of 9. Worst ripple
  of 30 samples 34 and 42 mV. Not kept.
- Attempt 2: a top-of-swing clamp on PG (a 1/140 replica of the pass against two NB units) whose
  current, mirrored 20 times, discharges VOUT while PG is pushed against it. The pull-down's
  threshold went from 9 to 16 units, but the supply-fall path added its idle to the same mirror,
  so it still fires at about 0.3 mV/us (from the sizes); after a release its catch now starts with
  PG near its light-load level. `signoff sim` of a development bench at tt:
  VOUT 50 us after the release 1.265 V (5.4 % high); the clamp engaged only 25 to 30 us after the
  release, since R slews on 200 pA.
- Attempt 3: a copy of the pull-up's current into the discharge as well, 40 times, and a lower
  pull-up threshold: 1.2243 V (2.0 %) at tt in the same bench, but the copy also discharged VOUT on
  a rising supply edge at 1 mA (line bench, 0.91 V). With the supply-rise path given its own output
  (so the discharge follows VSENSE only) the CI figures are 2.4 to 6.3 % (release_recovery).
- Tried and dropped: a cap from ZU into R to speed the clamp (ZU's fall came while PG was still
  low, and ZU's return then lifted R above VIN; the cap also slowed the pull-up, peak 1.42 V); the
  discharge at 20 times instead of 40 (tt 5.0 %, fast_hot 8.4 %, and the line bench fell to 0.89 V
  at fast_hot).
The best figure stays in signoff/pending. Near the 2 % band the clamp's current is the amplifier's
boosted tail, which the meter's cosh law makes small (about 3 nA at 50 mV), so the last tens of
millivolts go at the load's 1 mV/us. A faster finish needs a discharge set by VOUT's level
directly, which the design does not have.
In the run with the meter simulated from its extraction (the CI run named in
doc/design_review.rst) all 90 mismatch plateaus held ripple_mc (8.77 mV at most, slow_cold sample
18, against 13.5 mV in slow_cold sample 10 with the meter's schematic), and release_recovery was
3.2 to 6.6 %. The extraction writes the meter's fingers as separate devices, which draw their own
mismatch, so the samples are not the same ones: the ripple was not mended by that change.

## Supply steps (open: line_low_mc, line_stretch)
A supply step across the input range moved VOUT by 0.35 to 0.48 V in the review's run.
- The meter's PB was held to VSS by 216 fF, so after a falling step the follower bias collapsed
  for about 1 ms and Mo pumped O and G up (line bench at tt: VOUT 1.10 V, and not back 400 us
  later). Fix: PB referenced to VIN (36 fF), and caps from DI1 and DI2 to VIN (24 fF each), so Mo
  stays off during the power-up ramp, which the cap to VSS had ensured. A clamp on PB (a copy of
  its diode against a quarter unit) was tried first: its node slewed on 25 pA and took 300 us.
- pg_boost's pull-up sensed against PB (P5). Fix: its sense node is an NMOS diode at VSS.
- VIN caps into the existing sense nodes did nothing: XCfd's 0.8 pF and XCfu's 0.15 pF took the
  injected current. Fix: a rising-supply path and a falling-supply path with nodes and outputs of
  their own, and PB in pg_boost referenced to VIN so that the thresholds hold through an edge.
- After these three changes the nominal runs hold 0.9 to 1.5 V at every corner (fast_hot lowest,
  0.90 V), but 30 of 90 mismatch samples in the CI run left the window, and the deviation is about
  0.25 V against the 60 mV aim. A capacitive sense biased at 100 pA needs about 60 mV of its node
  before it fires, so PG follows only about 75 % of a 10 us edge; the rest reaches the pass.
- In the run with the extracted meter 39 of 90 samples fell below 0.9 V and none rose above 1.5 V
  (line_high_mc met). Part of the low side comes from the charge that a falling edge draws from
  the bias pin ("Charge drawn from the bias pin" below).

## Supply dip and start-up hold
A dip from 2.0 to 1.5 V and back re-armed the start-up hold through XCk, PG was held at VIN for
about 90 us and VOUT collapsed (fast_hot, review's run; the dip bench at fast_hot reproduced it:
VOUT 0.15 V 1 ms later). Fix: NBB is pulled down by a wide NB device (a few nA once NB is up, no
current at rest), more than XCk couples from an edge inside the input range. The dip rows held at
every corner and in every mismatch sample of the first CI run of this change; in the run with the
extracted meter dip_recovery_mc missed in 5 of 90 samples ("Charge drawn from the bias pin").
- The hold then released late: pg_boost's PB, now referenced to VIN with about 0.3 pF of PMOS
  gate on it, took 1.1 ms to bias at slow_cold, and H only rises on a biased PB. Fix: PB is pulled
  down while the hold is on and NB is up (XMpu, XMpn): bare start-up at slow_cold 1634 to 785 us.
  A first cut without XMpn pulled PB down before NB was up, H rose early and the bare start-up
  overshot to 1.8 V at tt.

## Burst of short wakes
Eight 1 mA pulses pumped VOUT to 1.70 V at tt: after each wake the pull-up's sense node XU had
been pulled down by the fall and came back on 100 pA in about 300 us, so the next release went
uncaught. Fix: a follower on a replica bias (GU) restores XU and XV from below. Nominal runs hold
at every corner; under mismatch the burst still leaves 0.9 to 1.5 V (open: burst_low_mc,
burst_high_mc: 23 samples low and 5 high of 90, at all three corners, in the run with the extracted
meter). The high side is the discharge firing the pull-down ("A discharge that fires the
pull-down" below); the low side is described next.

The low side, from slow_cold sample 14 (0.818 V) rerun in a copy of the checkout with pg_boost's
nodes saved: after each release the pull-up stays on for about 40 us while ZU recovers, PG is
pushed against the top-of-swing clamp, and the clamp's node R slews down on its 200 pA for about
25 us. The clamp then takes the pull-up's current into DS just as VOUT comes back to 1.2 V, and
XMdis sinks about 1 mA (VOUT falls at 10 mV/us at 100 nA of load) until the next wake arrives with
VOUT 0.15 V low. Each pulse starts lower than the one before. Three attempts, each with `signoff
sim signoff/reveille_ldo.toml burst --corner slow_cold --samples 30` in a copy (7 of 30 samples
below 0.9 V as the cell is):
- Attempt 1: the clamp's replica XMrep at half its width (the clamp at about 14 nA): 6 of 30,
  0.824 V. Not kept.
- Attempt 2: the pull-up's threshold XMtu at 12 units in place of 8, so the pull-up ends sooner:
  2 of 30, 0.873 V; nominal line_low met at every corner (0.902 V at fast_hot), but
  release_recovery rose to 5.6 / 4.3 / 8.3 % and line_high at fast_hot to 1.471 V. Not kept.
- Attempt 3: XMtu at 16 units: every slow_cold sample held (0.906 V), the model bench still agreed
  (8.2 to 22.2 %), and line_low_mc fell to 18 of 90 samples (0.879 V), but line_high_mc, met as the
  cell is, then missed in 13 of 90 samples (1.549 V, fast_hot sample 10: less pull-up, more
  overshoot at the release after a rising supply step). Not kept.
A weaker pull-up trades the burst's low side and the line bench's low side against the overshoot
after a release; the discharge would need to follow VOUT's level rather than the clamp's late
current to escape that trade.

## A discharge that fires the pull-down (open: burst_high_mc, dip_recovery_mc)
From fast_hot sample 18 of the burst bench (1.547 V), rerun by hand with pg_boost's nodes saved:
after each release the discharge (XMdis) pulls VOUT down at about 8 mV/us, which the pull-down's
sense XD reads as a wake. XD comes back up from below only through the common gates, that is by
firing the pull-down, so from the fourth pulse on ZD stayed at 0.2 to 0.35 V through the 1 mA
pulse, PG sat at 1.217 V, and VOUT ended each pulse higher than the one before (1.15, 1.20,
1.22, 1.23, 1.25, 1.26 V at 1 mA) until a release overshot 1.5 V. The same pair firing in turn
left VOUT between 1.24 and 1.38 V after the supply dip at tt (dip bench, nominal: 1.49 % against
2 %), and in slow_cold sample 2 of that bench between 1.28 and 1.38 V after the power-up.
Attempts 1 to 3 with XMzb, a copy of the discharge's diode (DS) onto the pull-down's threshold
node ZD, so that the pull-down is held off while the discharge runs (at rest DS is 0 V and XMzb
carries nothing), and a fourth with a node of its own:
- Attempt 1: one DS diode's worth (w=1u l=1u), ngspice by hand on the signoff deck of burst
  sample 18: 1.509 V within the first 2.5 ms (1.536 V as the cell is). With four (w=4u), 1.494 V
  over the whole burst, and the dip at tt from 1.49 to 0.15 %.
- Attempt 2: w=4u with bias_return (below, charge drawn from the bias pin), the whole
  configuration: burst_high_mc 1 of 90 samples above 1.5 V (1.505 V, fast_hot sample 10),
  dip_recovery_mc 1 of 90 (2.28 %), but burst_low_mc 34 of 90 (0.768 V, slow_cold sample 14),
  dip_low_mc 3 of 90, line_low_mc 13 of 90, and the dropout bench's operating point failed.
- Attempt 3: w=4u alone, `signoff sim signoff/reveille_ldo.toml burst` at the three corners and
  `dip` at tt, 30 samples each: burst_high_mc 1 of 90 (1.505 V, fast_hot sample 10),
  burst_low_mc 34 of 90 (0.764 V, slow_cold sample 14), dip_recovery 0.15 % at tt and
  dip_recovery_mc 2 of 30 at tt (3.22 %). The dropout bench's operating point failed at
  fast_hot with w=4u alone and with w=1u beside bias_return (Newton, then the transient
  fallback stopped with "timestep too small"), while runs without XMzb found it (the design as
  it is, and bias_return alone).
- Beside attempt 3, by hand on the same decks: XMdl, DS's NB sink, at four units so that DS
  drains faster: burst sample 18 at fast_hot 1.500 V, slow_cold sample 14 0.778 V (0.764 V with
  XMzb alone, 0.818 V as the design is). No better.
- Attempt 4, a lock-out that ends with its sources: copies of the pull-up's current (from ZU)
  and of the clamp's (a second clamp device on R) into a small diode node DZ of their own,
  which holds ZD low through a four-unit device; DZ has no wide gate on it and drains within
  microseconds. By hand on the same decks: the dip at tt 0.075 % and dip sample 2 at slow_cold
  0.72 % (3.73 % as the design is), but burst sample 18 still 1.548 V. With the pull-up's copy
  alone the dip gave 1.53 %: the bounce after a dip follows the clamp's current, and the
  burst's creep, which XMzb on DS did catch, points to DS's own tail. The whole configuration (`signoff run
  signoff/reveille_ldo.toml` in a copy of the checkout): dip_recovery_mc 2 of 90 (2.95 %), but
  line_low 0.885 V at fast_hot, line_low_mc 60 of 90, release_recovery 6.7 to 8.6 %,
  burst_low_mc 27 of 90, burst_high_mc still 5 of 90 (1.549 V), model_settle_corners 25.8 % at
  fast_hot, and the operating points of iq and psr failed at tt (Newton, then the transient
  fallback). Not kept.

The likely cause of XMzb's worse low side, read off the saved nodes of burst sample 18 and not
simulated on its own: DS drains slowly once the discharge ends (XMdis's gate on a diode at
picoamps; DS was still near 0.2 V when the next wake came), so XMzb still raises the pull-down's
threshold when that wake arrives. Attempt 4 shows the two bounces apart: the dip's needs the
pull-down held off only while the clamp acts, the burst's creep as long as DS's tail. A lock-out
that covers both without holding back the next wake or the line bench's 1 mA step was not found.

## Start-up from an instant supply under mismatch
The operating points of the wake and start-up benches fell back to ngspice's transient and gave
VOUT = -0.106 V in three slow_cold samples. Cause: the fallback starts from the sources' value at
t = 0, and those benches had a ramp in their supply source, so the fallback ran with VIN at 0 V.
Fix: the supply is dc while the operating points are found and the ramp is put in before the
transient; the post scripts fail on an operating point outside 1.14 to 1.26 V. A supply that steps
on in 10 ns started in all 30 slow_cold samples (development bench). In the CI run one slow_cold
sample (21) of the 1 us start-up did not settle: VOUT overshot to VIN and the discharge and the
pull-down then fired each other in turn. Halving the discharge settled it but cost the line and
release rows above. In the run with the extracted meter every sample settled (1380 us at most,
slow_cold sample 2); those samples draw their mismatch differently, so the mode seen in sample 21
was not mended and may come back under another draw.

## Charge drawn from the bias pin by a supply edge (mended by the common-gate input, next section)
With the meter simulated from its extraction, the nominal line_low row missed at fast_hot by 1 mV
(0.8989 V; the meter's schematic gave 0.89997 V in the same bench, `signoff sim ... line --corner
fast_hot --schematic`). The lowest point is not a supply edge but the 1 mA step at 2.8 ms, at VIN =
1.5 V, 400 us after the falling edge; the wake bench at fast_hot and VIN = 1.5 V gives 0.937 V for
the same step. Cause, from ngspice runs by hand of the bench's deck: NB was 0.168 V before that step
against 0.236 V in the wake bench. The falling edge draws about 50 fC from the IBIAS pin through the
100 fF that the benches put across the bias source, beside its 1 TOhm (a real picoamp source); the
pin node falls, the beta helper XMbh turns off and NB sinks through XMpd. The pin can only be
restored by the 100 pA of the source less what XMref takes, so NB stays low for hundreds of
microseconds, and every NB-biased current of the booster with it. With 1 fF in place of 100 fF the
same deck gave NB 0.236 V and 0.939 V. In slow_cold sample 2 of the dip bench VOUT was still at
1.318 V 1.9 ms after the power-up ramp to 2.0 V, and the first dip is measured against that value
(3.73 %); with 1 fF the same sample settled to 1.201 V and gave 1.07 %. A later rerun of that
sample with the nodes saved showed NB back at its rest level (0.446 V) by 400 us, and VOUT
bouncing between 1.28 and 1.38 V until the dip, with pg_boost's discharge and pull-down firing in
turn ("A discharge that fires the pull-down" above): the 100 fF changes the start-up's path
(with 1 fF the sample settled), and the bounce, not NB, holds VOUT high. Any bias input fed only
by its source needs about q / IBIAS = 500 us to restore 50 fC, so the
fix is a path that restores the pin node without taking current from it at rest, or a smaller
capacitance between the bias source and VIN. A clamp from VIN onto the pin was considered, by
reading, and not built: at 100 pA its gate would have to sit within tens of millivolts of the pin's
level, set by a replica, and any leak of it at fast_hot adds to IBIAS. The on-chip divider of the
plan (pa-divider) feeds IBIAS from inside the IP, so its output's capacitance to VIN is the
design's own, and its nanoamp IREF pin restores about ten times faster per femtofarad than the
100 pA pin; the row stays open until then.
- Attempt 1: about 1 pF (cap_cmim 26 x 26 um) from NB to VSS in pg_boost, to slow NB's fall.
  Single benches (`signoff sim`, no mismatch): the 1 mA step after the falling edge at fast_hot went
  from 0.899 to 0.923 V, and the line bench's lowest VOUT to 0.948 / 0.952 V at tt / slow_cold;
  2 pF slowed the wake's settling at slow_cold to 279 us. In the CI run on a clean clone at commit
  7d7abb6 the line rows were met in every nominal run and in all 90 mismatch samples, but ripple_mc
  missed in 4 of 180 plateaus (148 mV in slow_cold sample 16: after the release VOUT stayed between
  1.25 and 1.42 V, the discharge and the pull-up firing in turn), burst_low_mc in 20 of 90 samples
  (0.691 V), burst_high_mc in 8 (1.575 V) and dip_recovery_mc in 11 (9.0 %). The likely cause, not
  simulated on its own: with NB slower, the booster's NB-biased thresholds also recover slower
  from the disturbances of a release or a wake. Not kept.
- Attempts 2 and 3: XMpd, the beta helper's load on NB, at half and at twice its current (w=1u
  l=8u, and w=2u l=4u), in a copy of the checkout with the meter's schematic (`signoff sim
  signoff/reveille_ldo.toml line --corner fast_hot --samples 0 --schematic`, against 0.89997 V
  with the cell as it is): 0.8788 V and 0.8922 V. The lighter load lets NB fall more slowly but
  also brings it back more slowly once the pin recovers; the heavier one pulls it down faster. Not
  kept.
- Attempt 4: twice the supply-fall path's coupling cap XCvd (w=6.8u, about 68 fF) in pg_boost, so
  that PG follows more of the falling edge, on the extracted core (the same command without
  `--schematic`, against 0.8989 V): the falling edge at 1 mA gave 1.114 V in place of 1.077 V,
  but the 1 mA step 400 us later fell to 0.8759 V. Not kept.
- Attempt 5: bias_return, a cell that gives the charge back. A cap from VIN (XCf) couples a
  falling supply into a node XF; a common source on NB (XMf, source on XF) then conducts, and a
  PMOS mirror sources its current into the pin; a rising supply lifts XF, and the pump stays
  off. Checked first by ngspice runs by hand of the signoff decks of the worst samples with the
  cell added, then by `signoff sim signoff/reveille_ldo.toml line` and `dip`, 30 samples a
  corner, in the checkout with the cell wired into reveille_ldo:
  - First cut (about 600 fF, XMf at 1/16 of an NB unit, a 2:1 mirror, no threshold): the worst
    line sample at tt (sample 14) went from 0.864 to 0.993 V and line_low at fast_hot from
    0.899 to 0.932 V, but the pin took about 2 pA from the pump at rest at fast_hot (operating
    point), the pump was too weak at slow_cold (sample 14 still 0.866 V: XF sat 0.1 V below VSS
    for 400 us, its return slow), and that slow return kept pumping for milliseconds:
    line_high_mc missed at slow_cold (3 of 30, 1.508 V) and dip_recovery at slow_cold went from
    0.09 to 1.31 %.
  - With a threshold (an eighth of an NB unit on the mirror's output, and a PMOS diode into the
    pin), the pump gives the pin below 0.1 pA at rest at the three corners, and XMf could be a
    whole unit (300 fF): every nominal line row met (line_low 0.965 / 0.957 / 0.923 V at tt /
    slow_cold / fast_hot), line_low_mc 2 of 90 samples below (0.888 V, slow_cold sample 14), but
    line_high_mc missed in 1 of 90 (1.503 V), dip_recovery at tt went from 1.49 to 2.04 %
    (missed), and dip_recovery_mc to 10 of 90 (15.4 %, tt sample 6). VOUT bounced after the dip's
    rising edge, pg_boost's discharge and pull-down firing in turn ("A discharge that fires the
    pull-down" above); with the pin restored, the rising edge that ends a dip now pushes its
    charge into a full pin, and NB rose 0.13 V above its rest, which made the bounce larger.
  - At half the cap (150 fF, `signoff sim` of line at the three corners and of dip at tt, 30
    samples each): line_low met at every corner (0.940 / 0.937 / 0.946 V), line_low_mc 9 of 90
    samples below (0.866 V, slow_cold sample 14), line_high_mc met, dip_recovery 1.00 % at tt,
    but dip_low_mc, met as the design is, missed in 3 of 30 samples at tt (0.883 V) and
    dip_recovery_mc in 3 of 30 (2.69 %). Not kept.
  - A sink from the pin on rising edges as well (a quarter copy of XF's diode), by hand on the
    same decks: dip_recovery 1.70 % in the nominal slow_cold run and 7.9 % in slow_cold sample 2,
    no better, and the pin lost 1.8 pA at rest at fast_hot. Not kept.
  - With the threshold version and XMzb together, the whole configuration (`signoff run
    signoff/reveille_ldo.toml` in the checkout): line_low met at every corner (0.965 / 0.915 /
    0.921 V), line_high_mc met, dip_recovery 1.07 % at most, dip_recovery_mc 1 of 90 (2.28 %),
    but line_low_mc 13 of 90 (0.848 V), dip_low_mc 3 of 90 (0.882 V), burst_low_mc 34 of 90,
    model_settle_corners 25.8 % at fast_hot, and the dropout bench's operating point failed at
    tt and fast_hot (Newton, then the transient fallback stopped with "timestep too small" at
    ibias). Not kept: the cell and XMzb are not in the design.
Every version of the pump traded the line rows against the dip rows: a restored pin meets the
dip's rising edge full, and the bounce that follows is pg_boost's (see "A discharge that
fires the pull-down", above). The pump remains the candidate for the bias pin once that bounce
is mended by a means that leaves the wakes alone, which XMzb did not.

## A bias input that follows VIN (open: nb_line)
The fix of the section above is in ssf_meter: the IBIAS pin is the source of a common gate XMcg,
whose gate GB is the PB branch's current one diode (XMrep, a 4x replica of XMcg) below PB, so the
pin sits VSG(XMpb) less about 50 mV below VIN (0.41 / 0.51 / 0.27 V at tt / slow_cold / fast_hot,
operating points by hand) and follows a supply edge; XMref's drain is now an inner node IB. The
design met these failures on the way, each found by ngspice runs by hand of a copy of the line
deck at fast_hot with the schematic, reading NB 20, 100 and 300 us after each edge:
- A separate gate branch (a weak PMOS diode at 50 pA and a strong common gate, 10u/0.5u) put the
  pin only 0.18 to 0.24 V below VIN: the common gate's bulk is on VIN, and its body effect took
  about 0.1 V. The replica in the PB branch has the same body effect and costs no current.
- With about 30 fF on GB, NB oscillated at about 4 kHz (25 mV): a rise of NB pulled GB and the pin
  down, the bias source's 100 fF then pushed charge through XMcg into IB, and NB rose further.
  Fix: 0.2 pF from GB to VIN (XCgb), so NB cannot move the pin fast.
- With GB at VIN at power-up the pin current had no path and NB stayed at 0 V. Fix: a bias-ready
  detector as in pg_boost (NBR follows VIN through XCk until NB is up), whose XMgst pulls GB down.
- The beta helper sits above IB, and IB must stay below the pin: at slow_cold with the old
  1u/1u helper IB was 0.01 V below the pin, and XMcg was in triode. A helper at w=10u l=0.5u gave
  room but moved NB 25 mV 20 us after a rising edge (its drain is VIN); w=16u l=4u moved it 10 mV
  but the pin's 100 pA alone then charged its gate at power-up, and the start-up at slow_cold took
  2145 us (`signoff sim signoff/reveille_ldo.toml startup --corner slow_cold --schematic`). Kept:
  w=4u l=4u, 1072 us in the same command; XMcg is in light triode at slow_cold and 1.5 V, where
  the pin still follows VIN.
With the new input the nominal line bench at fast_hot gave 0.939 V (0.900 V before), and 30
mismatch samples at each corner (`signoff sim signoff/reveille_ldo.toml line dip --samples 30
--schematic`) met line_low_mc (0.920 V at worst) and dip_recovery_mc (1.76 % at worst), on the
meter's schematic; the CI run's figures on the redrawn meter are in the design review.

NB still moves 8 to 11 mV 20 us after a 0.5 V edge at fast_hot on the schematic, and more on the
redrawn meter's extraction: nb_dev_mv 18.1 / 31.1 / 15.8 mV at tt / slow_cold / fast_hot (`signoff
sim signoff/reveille_ldo.toml line --samples 0`, with the shortened line bench), always on the
rising edges, against the 5 mV of the row nb_line. At slow_cold XMcg is in light triode at 1.5 V,
so the pin follows a rising edge 14 mV short (VIN - IBIAS 0.493 to 0.507 V) and pushes about 1.4 fC
into IB. Four attempts, by hand on the same deck:
- Attempt 1, the helper's size: w=10u l=0.5u 25 mV, w=16u l=4u 10 mV, w=4u l=4u 11 mV, w=4u
  l=8u 8.7 mV, w=8u l=8u 8.2 mV. The longer helpers leave IB 9 to 18 mV below the pin at
  slow_cold.
- Attempt 2, a cap from NB to VSS: 0.2 pF 8.2 mV; 0.5 pF 5.7 mV, but NB then wandered by 6 mV
  over milliseconds after the 1 mA steps, and the same 1 pF on NB cost ripple_mc before.
- Attempt 3, a smaller ready detector in the meter (XMk w=2u, XCk 6 fF, with the w=16u l=4u
  helper): 9.9 mV against 9.5 mV, no better.
- Attempt 4, XMrep at eight times XMcg (w=8u ng=8) for more room above IB at slow_cold (0.023
  against 0.014 V): at slow_cold on the schematic 18 mV against 24 mV. Not kept: it brings VIN -
  IBIAS at fast_hot toward the source's 0.25 V, and the drawn replica has four fingers.
Which part moves NB, from the same deck with one block's supply held at a quiet 1.5 V: the
helper's drain on VIN gives about 4 mV, pg_boost's NB-gated devices whose drains follow VIN (its
PB branch and its own ready detector) about 3 mV, the rest of the meter 2 to 4 mV, tail_mirror
and error_amp nothing measurable. The helper needs a drain that holds through an edge and enough
room above NB at slow_cold; pg_boost's share goes with its rebuild.

### dip_recovery_mc with the new input (open)
On the redrawn meter's extraction, with the dip bench starting from its operating point, 2 of 90
mismatch samples miss dip_recovery_mc (`signoff sim signoff/reveille_ldo.toml line dip --samples
30`): 3.24 % in slow_cold sample 10 and 2.94 % in tt sample 10, both on the first dip, at 100 nA
(5 of 90 before, 3.73 % at worst). The saved nodes of slow_cold sample 10 (its deck rerun by hand)
show pg_boost's bounce ("A discharge that fires the pull-down" above): the dip's rising edge lifts
VOUT to 1.33 V, the discharge pulls it to 1.10 V, the pull-down fires, and VOUT then stands at
1.27 V and decays through the 100 nA load for about 400 us. NB moves 25 mV in that bounce. Three
attempts on the new input, ideal capacitors added to the two samples' decks:
- 0.2 pF from NB to VSS: 3.77 % and 3.31 % (slow_cold and tt sample 10).
- 0.5 pF from NB to VSS: 4.11 % and 3.55 %.
- 0.1 pF more from GB to VIN: 3.17 % and 2.82 %.
With the meter's schematic in place of its extraction the same two decks give 0.37 % and 0.47 %,
but a schematic draws other mismatch for the meter's devices (the extraction splits them into
other instances), so that is not the same sample. The row stays open for pg_boost's rebuild.

## The meter's static law on the extracted meter
With ssf_meter simulated from its extraction, the meter bench's 1201-point dc sweep failed Newton,
gmin stepping and source stepping at point after point, and each failed point fell back to a 20 ms
transient operating point; the bench ran past 30 minutes. ngspice runs by hand of that bench's deck
at tt found the cause in the numerics, not in the drawing: the schematic failed the same way once
the followers' four fingers and the difference devices' two were written as separate devices, and
removing the junction areas, the wire capacitance, the dummies or `pre_layout=0` from the
extraction each left the failure in place. The same sweep on the schematic had given no figure at
the ss_capbcs crossing. Fix: the bench reads the static law from a ramp of dV at 2 mV/ms, which is
quasi-static: on the extracted meter at tt an upward and a downward ramp put the minimum 0.04 mV
apart, 0.006 mV from the schematic's dc sweep, and the rise ratio within 0.1 %. The ramp takes
about 2.3 minutes at tt on one core.

## Operating points on the redrawn meter's extraction (in part mended; open: ci:minutes)
In the CI run at 282b1c6, 140 of the 1,046 runs of the regulator's benches found no operating
point by Newton, gmin stepping or source stepping and fell back to the configuration's 20 ms
transient in 1 us steps: at VDD in 25 dc, 18 dip, 9 burst, 9 rewake, 4 line, 9 start-up, 9 wake
and 3 other runs, mostly at slow_cold, and at VIN = 0 in 32 start-up, 32 wake and 3 other runs.
Those runs took 12,800 of the 23,800 s, and CI 69 minutes. ngspice runs by hand of the CI's decks:
in dc at slow_cold, VDD 2.0, sample 13, Newton converged in 2 s with the meter's schematic in
place of its extraction; removing the extraction's shorted dummies converged in that deck but not
in dip's at slow_cold (and in a mismatch sample the draws change with the instance list, so one
deck decides little); itl1 = 1000, spice3 gmin stepping (gminsteps = 100) and nodesets on eight
inner nodes at their solved values did not help. On the fallback: 10 us steps at VIN = 0 are kept
(node voltages within 0.1 mV; the figures of five slow_cold runs of each start-up and wake bench
within 0.05 %). At VDD, 10 us steps failed with "timestep too small" in the dc deck, and 5 us
steps failed in 3 of the 140 runs and left one line sample's operating point moving 1.9 mV in
its first 100 us, against that bench's 2 mV check; a 1 ms supply ramp inside the fallback left PG
0.40 V higher at 1 mA in the dc deck's sweep. None of these kept; not mended.

Traced further on those decks, by hand (ngspice 45, the CI run's run.sp and cells.spice, one
process each): with the fallback switched off, Newton ends with every node at NaN ("trouble
with node xdut.xmeter.g2"), so a device's equations blow up on a wild Newton step; removing any
one of the first seven shorted dummies lets dc slow_cold VDD 2.0 sample 13 converge, but that
changes every later device's mismatch draw, so it tells of the draw, not of the dummies;
reltol = 1e-3, abstol = 1e-14, pivrel, pivtol, gmin = 1e-14, gminsteps = 50 and srcsteps = 50 did
not help. The KLU solver helped: of the 139 decks that fell back (the meter bench's was not
rerun to its end), KLU found the operating point by Newton in 38, a dc run then taking 2 to 4 s
(52 to 92 s before); of the 68 outside the start-up and wake benches it found 36, and of those
benches' 71, whose operating point is mostly taken at VIN = 0, 2. On the 21 decks compared field by field, every printed figure agreed within 0.12 % (the
recovery percentages; VOUT within 20 uV), and the operating points KLU found moved at most 1 uV
in the benches' 100 us check. In the 60 dc runs at slow_cold (`signoff sim ... dc --corner
slow_cold --samples 30`) 13 fell back with KLU against 21 with Sparse; two of the 13 had
converged with Sparse. KLU prints "singular matrix" warnings at the meter's leakage-held node
x1 and at PSP's internal noise nodes during the first Newton steps, and signoff takes those runs.
In a CI run at 0c9eead with KLU throughout (stopped after its dc, start-up, wake and rewake
benches), the start-up bench's operating point at VIN = 0 fell back in 46 of 93 runs against 34
with Sparse (and wake's in 46 against 35): with every device off KLU finds the matrix singular,
where Sparse's Newton converges. Mended in part: signoff/reveille_ldo.toml solves with KLU, and
the start-up and wake benches switch to Sparse (`option sparse` in the control section) for
their transients from VIN = 0; a tt start-up deck then fell back in neither of its two
transients (38 s against 54 s, the same operating point at VDD). The fallback in 5 us steps was tried
again on the 32 decks at VDD that still fall back with KLU: 2 failed (timestep too small); not
kept.

## The model bench past its 10 minutes
In the CI run of the submission at 324bbb7 the model bench at tt had not finished after its 10
minutes, so spec:model_settle_stretch had no value and the faults stage failed ("model_boost_offset
fails without the fault too"). On a clean clone it had taken 463 to 529 s, 262 s of it the meter's
block run: the 162 ms ramp of the extracted meter took about 25 Newton iterations a time point at
abstol = 0.1 fA (`rusage all`: 20,238 iterations for 798 points in the first 40 ms; 1 fA: 6,621;
10 fA: 941). The spec meter bench's 312 ms ramp took 616 s for the same reason. Fix: abstol =
10 fA in the meter's decks and the model's mismatch run (every current read there is above 1 nA;
the law and the 30 offsets moved by less than 3e-4 and 0.05 uV), and the model's block runs and
the meter bench on Sparse, since KLU took 28 iterations a point on the meter's ramp. The model
bench at tt: 2 min 44 s, its figures within 5e-4 of the run before (settle error 9.873 against
9.878 %); the meter bench at tt: 20 s, its minimum offset 0.025 mV against 0.031 mV.

## "Timestep too small" at node vref
Runs stopped with "timestep too small" at vref during start-up, after a supply step or a wake
(V8; in the CI runs of this change up to 19 of 540 samples). vref itself moved less than 0.3 mV
there. The steps collapsed on fast events of femtofarad nodes (the amplifier's mirror gate D1, the
booster's and the meter's inner nodes), whose charge is below ngspice's default charge tolerance
(1e-14 C), so the truncation-error control ignored them. Fix: chgtol = 1e-16 and trtol = 1 in
[spice] (either alone cleared the cases tried); no run of the CI run stopped.

## Idle current stretch (open)
One attempt was made while the cells were open: the pull-up's common gate and its two-unit bias
gave way to a diode sense at one unit, and Iq at tt went from 5.26 to 5.18 nA (`signoff sim
signoff/reveille_ldo.toml iq --corner tt`, first cut of the new pg_boost). The clamp's replica,
the supply-edge paths, the restore followers and their bias then added about 0.9 nA: 6.11 nA in
the CI run. The stretch row stays missed; the binding row (10 nA) holds.

## On-chip picoamp bias (pa_divider)
From `signoff sim signoff/reveille_ldo.toml pa_startup` (and the other pa benches) at the three
corners, the divider from its schematic.
- **Gate bus lifted by the power-up ramp.** In the first cut IOUT was 0.38 pA 120 us after the
  ramp at slow_cold, 6.9 pA at 600 us and 100.7 pA only at 1 ms. Cause: the units' gate
  capacitance to their bulk (VIN) lifts IREF with the ramp, and only the 800 pA sink pulls it
  about 0.6 V back down. Fix: a start-up pull-down (XCk lifts K, XMs pulls IREF down through it);
  the first stage's dump runs through a sense diode XMsn whose copy XMk then holds K at VSS, so no
  current flows at rest. IOUT now settles in 60 us at slow_cold.
- **1 pF from IREF to VIN, tried and dropped.** In a supply-step deck at fast_hot it halved the
  ladder's VSG drop on a falling edge (47 to 26 mV; IOUT's lowest 12 pA in place of 1 pA), but IOUT
  recovered more slowly afterwards and its start-up at slow_cold went from 60 to 187 us.
- **±3 % (the stretch row pa_ratio_stretch) unmet.** The bus's time constant C·nUT/IREF sets the
  start-up, so no unit size meets both ±3 % at 3 sigma and 300 us at this IREF. Three attempts
  at slow_cold, 30 samples each: 40 um² units (kept), sigma 2.17 %, start-up 60 us; 160 um²
  (w=8u l=20u), samples −2.0 to 2.8 % but start-up 369 us; 360 um² (w=12u l=30u), −1.07 to 2.1 %,
  start-up 879 us.

## The model's step response
From `signoff sim signoff/reveille_ldo.toml model` at the three corners while the model was built.
- **Booster saturated too low.** The first pg_boost block runs were 100 mV ramps of VSENSE at up to
  100 mV/us, and the common gate needs about 175 mV of fall on XD before it conducts fully, so the
  fitted pull-down saturated at 53 nA where the transistors pull several microamps; the model
  drooped to 0.77 V against 1.08 V at tt. Fix: 250 mV ramps at up to 1 V/us (a wake droops about
  120 mV in 0.5 us).
- **Drift after the step.** The fitted booster outputs gave about 5 nA into PG at rest, and the
  model's VOUT drifted to 1.27 V by 490 us (settling 300 us against 95 us). Fix: the booster
  currents enter the state equations relative to their rest value.
- **Booster output law.** A fit on linear current put the knee wrong; a fit on log current gave
  129 us (36 % at tt) with the saturation at 0.77 uA, below the 16.6 uA of the block run. Fix: the
  saturation is bounded above 1.5 times the largest current seen: 105.6 us, 11 %.
- **Amplifier offsets at slow_cold.** The 30 amplifier samples' tails take about 1 ms to come up,
  so the ramp's output current crossed zero twice. Fix: a 10 ms hold at the first input value
  before each ramp.
- **Booster idle at slow_cold read as 0.9 uA.** PG was held at VIN - 0.4 V, above the light-load
  level, where the top-of-swing clamp acts. Fix: PG is held where the fitted pass law carries
  100 nA (fast_hot then went from 26.0 to 24.4 %).
- Open: the model recovers 7 to 11 mV slower than the transistors between 20 and 80 us, and
  agrees within 23 and 24.4 % at slow_cold and fast_hot. A single lag on the meter's law is the
  likeliest cause: its step runs show a jump of 2.2 to 4.4 nA within 1 us (the bootstrap caps)
  and then about 10 us to the rest, which one time constant cannot follow.

