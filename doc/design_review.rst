Design review
=============

The plan was reviewed twice by reading it against the specification, before any circuit was
simulated (DR1 to DR8, then R1 to R4). The first landed circuit was then reviewed from its cells,
benches and waveforms, with extra runs in a copy of the checkout (V1 to V8), and the changed plan
was read once more (P1 to P5). Each case is stated as it held when it was found, with the fix the
design carries, the bench, row or test whose run covers it, and its status. Figures are from the
CI run named in the last section unless a line names another command. Design failures met on the
way are in doc/failures.md.

.. list-table::
   :header-rows: 1
   :widths: 5 28 6 25 18 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR1
     - 100 nA to 1 mA in 10 us on 100 pF: VOUT loses 0.3 V within about 0.8 us, long before a
       nanoamp-biased meter can raise the tail.
     - high
     - pg_boost, a coupled push-pull booster on PG; bootstrap caps in the meter.
     - step_min, step_min_mc; meter.react_us
     - met: 0.969 / 0.985 / 0.942 V (tt / slow_cold / fast_hot); at least 0.927 V in 90
       mismatch samples
   * - DR2
     - A fixed cascode bias caps the PG pull-up, so VOUT overshoots at a release and at start-up.
     - high
     - VCP from a copy of the adaptive tail; the booster's pull-up half.
     - func_window, window_mc
     - func_window met: highest VOUT 1.446 V (fast_hot); window_mc open: 1.510 V in fast_hot
       sample 13 (1 of 180 windows), the peak after the wake cycle's release (see V1)
   * - DR3
     - The pass device has no on/off window at the real PG swing (1 mA at slow_cold, 100 nA at
       fast_hot).
     - high
     - Pass L = 0.6 um, W = 560 um; PG and the tail node printed at both loads.
     - dc.pg_v, dc.vcs_v; dropout
     - met: dropout 137 / 142 / 139 mV
   * - DR4
     - The divider's tap is a GOhm node, which puts a pole inside the loop.
     - medium
     - cap_cmim from VSENSE to FB of three times FB's capacitance to VSS.
     - pm
     - met: 61.8 / 64.9 / 56.1 deg at 100 nA, 88 to 89 deg at 1 mA
   * - DR5
     - No Cc fits the UGF window with a tail set by leakage.
     - medium
     - Balance tail set from IBIAS (offset meter), Cc 1.9 pF.
     - stb.ugf_hz
     - met: 1.50 / 1.48 / 1.71 kHz at 100 nA
   * - DR6
     - A boosted loop at 100 nA rings after start-up and release.
     - medium
     - Meter maximum limited; booster thresholds above the loop's own slew.
     - ripple, ripple_mc
     - see V1
   * - DR7
     - The meter output sits too low at slow_cold for an hv mirror diode.
     - medium
     - lv input diode and lv tail device.
     - meter bench at slow_cold (make blocks); lv_stress rows
     - met
   * - DR8
     - The meter's minimum cannot be placed on a flat curve with the default ABSTOL.
     - low
     - ABSTOL 1e-16, a slow ramp of dV read on a 0.5 mV grid, parabola through log I.
     - meter_min; tests/test_measure.py
     - met: 0.024 mV at tt, rise ratio 5.77
   * - R1
     - A second wake-up soon after a release starts with PG at VIN, and the single-step bench
       never shows it.
     - high
     - The rewake bench; PG stops at the clamp after a release (V1), and the fast pull-down is
       never gated.
     - rewake, rewake_mc
     - met: at least 0.940 V nominal and 0.923 V in 90 mismatch samples
   * - R2
     - The start-up bench drives the bias pin at VIN = 0, which hides an output overvoltage while
       the bias is not up.
     - high
     - Bias source with compliance in every bench; a start-up with no capacitance across it; PG
       held at VIN until NB is up.
     - startup_bare, startup_bare_window, startup_bare_mc, startup_window_mc
     - met: 970 / 1106 / 615 us, at most 1.294 V; at most 1314 us and 1.310 V in 90 mismatch
       samples
   * - R3
     - A common-gate booster idling at 0.1 nA turns on only after the whole allowed droop.
     - high
     - A gain stage between the coupling caps and the PG drivers, output devices off at rest.
     - step_min; benches/blocks/boost_cg_drive.sp
     - met
   * - R4
     - Settling is measured against a value that has not settled, so a late output passes.
     - medium
     - The 2 % band is centred on the DC operating point at 1 mA of the same corner.
     - step_settle; tests/test_post.py
     - met: 98 / 98 / 88 us; at most 166 us in 90 mismatch samples
   * - V1
     - After 1 mA to 100 nA, PG winds up to VIN and VOUT decays at 1 mV/us; the booster's slow
       catch fights the boosted amplifier (40.4 mV of ripple in tt sample 8); a burst of short
       wakes pumps VOUT to 1.7 V.
     - high
     - A 1/140 pass replica clamps PG's top at about 28 nA of pass current, so the pull-down's
       catch after a release starts near the operating point (its paths are not told apart by
       rate: it still fires at about 0.3 mV/us); the clamp's current and a copy of
       the pull-up's, mirrored 40 times, discharge VOUT; restore followers keep the pull-up awake
       through a burst.
     - ripple_mc, release_recovery, burst_window, burst_high and their _mc rows, rewake_mc
     - ripple met nominally, ripple_mc met in all 90 mismatch samples (2.74 mV at most);
       release_recovery open (3.1 to 6.6 %); burst nominal met, burst_low_mc and burst_high_mc
       open (25 and 3 of 90 samples outside); window_mc open (1 of 180 windows, 1.510 V). The
       high side is the discharge firing the
       pull-down; holding the pull-down off during the discharge (three attempts,
       doc/failures.md) left 1 of 90 above but 34 of 90 below, and was not kept
   * - V2
     - A supply step across the input range reaches VOUT almost one for one (0.35 to 0.48 V,
       1.67 V at fast_hot); PG does not follow VIN, and the pull-up senses against PB.
     - high
     - The booster's sense nodes referenced to VSS; a rising and a falling supply path of their
       own, each from about 33 fF into mirrors onto PG; PB in the meter and in pg_boost referenced
       to VIN; PG's added capacitance to ground about 20 fF.
     - benches/line.sp: line_low, line_high, line_stretch and the _mc rows; pm at fast_hot
     - line_low met (0.942 V at fast_hot, 0.921 V at worst in 90 mismatch samples) since the bias
       pin follows VIN (W4); line_high met (1.422 V; 1.452 V in 90 samples); stretch missed (165
       to 175 mV)
   * - V3
     - The amplifier's tail device and its ratioed diode sit in two cells; a transistor joins two
       ports as a wire.
     - medium
     - The tail device is in tail_mirror (port TAIL), drawn in one row with the four diode units;
       the wire device is gone.
     - signoff/tail_mirror.toml (tail_ratio); meter bench reads the tail at TAIL
     - met: tail_ratio 4.58 / 4.82 / 5.19 on the extraction
   * - V4
     - iq read on a moving output at slow_cold (1.2060 V against 1.2004 V at the DC point).
     - medium
     - iq is read over the last 200 us only within 1 mV of the corner's operating point (the run
       fails otherwise); gmin = 1e-15 everywhere.
     - iq.iq_settle_mv; tests/test_post.py (test_iq, test_iq_on_a_moving_output)
     - met: VOUT within 0.03 mV of the operating point at every corner
   * - V5
     - No bench reads the voltage across the IP's lv devices (1.6 V in the model cards).
     - medium
     - reveille/stress.py walks the simulated netlist and prints lv_max_v in the wake, start-up,
       line and dip benches.
     - lv_stress rows and their _mc rows; tests/test_stress.py
     - met: at most 0.78 V nominal and 0.79 V in 90 mismatch samples (start-up, slow_cold)
   * - V6
     - The on-chip picoamp bias was planned beyond the specification: a 100 pA output from a 1:N
       mirror of picoamp devices would not hold the balance tail's ±25 %.
     - medium
     - pa_divider: an R-2R ladder of equal hv PMOS units (40 um² each) on one gate bus divides an
       800 pA IREF by 8; a start-up pull-down opens the bus after a power-up ramp.
       reveille_ldo_pa wires it to IBIAS, and reveille_ldo keeps its IBIAS pin.
     - pa_ratio, pa_ratio_mc, pa_compliance, pa_iout_startup; on the on-chip top pa_iq_typ,
       pa_func, pa_step_min, pa_startup_bare, pa_startup_bare_window
     - met: IOUT against IREF/8 -5.8 to +7.2 % at 3 sigma of 30 samples a corner, +0.65 to
       +1.07 % nominal; compliance 0.05 to 0.10 %; IOUT settled 60 us after VIN reaches 1.5 V
       at slow_cold. On the on-chip top: Iq 7.60 nA at tt, VOUT 1.198 to 1.201 V, wake step
       0.942 V at least, bare start-up 1035 us at most. A second reading of the cell with scratch
       runs found start-up, compliance (1 % loss only above 1.38 V at slow_cold, against the pin's
       1.01 V), leakage at fast_hot (+0.17 % into IOUT) and the ladder's split sound. The
       on-chip top was run without mismatch.
   * - V7
     - A supply dip re-arms the start-up hold through XCk and VOUT collapses at fast_hot; a
       collapsed output comes back on the 2 nA balance tail.
     - high
     - NBB pulled down by a wide NB device once NB is up, so only a power-up holds PG; PB pulled
       down while the hold is on, so the hold ends as soon as the bias is up.
     - benches/dip.sp: dip_low, dip_recovery and the _mc rows
     - dip_low met (0.996 V at least, 0.969 V in 90 mismatch samples); dip_recovery met
       nominally (1.43 % at most); dip_recovery_mc open: 2 of 90 samples, 3.24 % at worst (5 of
       90 before W4), from pg_boost's discharge and pull-down firing in turn after the first dip
       (doc/failures.md, three attempts on the new input). A collapse below the input range was
       not simulated.
   * - V8
     - Operating points fell back to a transient from VIN = 0 (VOUT = -0.106 V in three slow_cold
       samples); runs stopped with "timestep too small" at vref.
     - high
     - Supplies dc while operating points are found; posts fail on an unregulated reference; a
       start-up from a 1 us supply; chgtol = 1e-16 and trtol = 1 for the femtofarad nodes.
     - startup_instant, startup_instant_mc, startup_mc; tests/test_post.py
       (test_unregulated_reference_fails)
     - no run stopped; startup_instant 908 / 1036 / 539 us, and every mismatch sample settled
       (1250 us at most). With the meter of W4, 140 runs fell back at 282b1c6 and 107 of 857 at
       293bfb9 (W6)
   * - P1
     - Capacitance from PG to VIN costs phase margin (two Cc cost 17 degrees at fast_hot).
     - high
     - PG follows VIN actively through the supply paths; no capacitance added from PG to VIN.
     - pm at fast_hot
     - met: 56.1 deg at 100 nA
   * - P2
     - A level gate on the booster's pull-down disables it when a wake comes 20 us after a release.
     - high
     - No level gate was added: the pull-down is never gated.
     - rewake, rewake_mc
     - met: at least 0.940 V nominal and 0.923 V in 90 mismatch samples
   * - P3
     - The step model with the static meter law settles about 40 % late.
     - medium
     - reveille/model.py has a state for pg_boost's pull-down and pull-up (laws fitted from 250 mV
       ramps of VSENSE at 0.3 to 1000 mV/us) and a first-order lag on the meter's law (fitted
       from its steps), beside VOUT and PG.
     - model bench at the three corners: model_settle (tt), model_settle_corners,
       model_settle_stretch (stretch); tests/test_model.py
     - model_settle met: 9.9 % at tt; model_settle_corners open: 25.7 % at slow_cold against
       25 % (23.1 % before W4), 24.4 % at fast_hot; the 10 % stretch missed at both
   * - P4
     - ±3 % at 3 sigma makes the picoamp divider too large to start.
     - medium
     - Row ±10 % at 3 sigma, ±3 % a stretch. The ladder's units are hv, not lv behind an hv
       cascode as planned: every unit has its source or bulk on VIN, and a sourced IREF at the
       ladder's foot would need its input between 1.17 and 1.25 V at slow_cold (from the pin's
       operating point; not simulated).
     - pa_ratio_mc, pa_ratio_stretch (stretch), pa_iout_startup; doc/failures.md (on-chip
       picoamp bias)
     - ±10 % met (7.2 % at most); the ±3 % stretch missed: three attempts in doc/failures.md
       (160 um² units: 369 us start-up; 360 um²: 879 us)
   * - V6a
     - Second reading of pa_divider (it departs from the plan: hv units, no cascode): the on-chip
       top was started only from a ramp, and no bench stepped its supply.
     - low
     - pa_top_startup also starts from a 1 us supply; pa_line runs the line bench's supply steps
       on the on-chip top with 100 fF across the IREF source.
     - pa_startup_instant, pa_startup_instant_window, pa_line_low, pa_line_high
     - met: 1 us start-up 299 / 364 / 82 us (tt / slow_cold / fast_hot), highest 1.368 V;
       supply steps 0.941 to 1.425 V. Without mismatch.
   * - V6b
     - A rising supply edge of 1 us or faster couples 25 nA through pa_divider's XCk and turns the
       start-up pull-down on briefly: IOUT up to 9.3 % high at fast_hot, back within 10 % in 12 us.
       The benches' 5 and 10 us edges move K by 16 to 18 mV and nothing happens.
     - low
     - None: the input range's supply edges are 5 us or slower. A smaller XCk or a wider XMk if
       faster edges matter.
     - the reading's runs only (scratch decks, not in the project)
     - open, accepted
   * - P5
     - pg_boost's pull-up reads a supply edge as an output edge.
     - high
     - The pull-up senses a rise of VSENSE through an NMOS diode at VSS.
     - line rows
     - see V2
   * - W4
     - A falling 0.5 V supply edge draws 50 fC from the IBIAS pin through the bias source's
       100 fF; only 100 pA restores it, and NB stays about 70 mV low for hundreds of us (line_low
       0.899 V at fast_hot, line_low_mc 39 of 90).
     - high
     - ssf_meter: the pin is the source of a common gate XMcg whose gate is the PB branch's
       current one replica diode below PB, so the pin sits 0.27 to 0.51 V below VIN and follows
       it; 0.2 pF from that gate to VIN; a bias-ready detector starts the input at power-up; the
       beta helper 4u/4u. No added idle current (iq 6.08 nA at tt, 6.11 before). Redrawn, and
       signoff/ssf_meter.toml passes.
     - line bench: nb_line (NB 20 us after each edge), line_low, line_low_mc, dip_recovery_mc;
       ssf_meter.toml; the pa_* rows
     - line_low and line_low_mc met; nb_line open: 18.1 / 31.1 / 15.8 mV against 5 mV (124 to
       154 mV before), four attempts in doc/failures.md; dip_recovery_mc open (see V7); the pa_*
       rows met
   * - W6
     - CI took 35 to 44 minutes on 8 cores, about 123 on 2; dip, burst, rewake and line each
       repeated a 2.5 ms start-up, which at slow_cold fell back to a 20 ms transient in every run.
     - medium
     - The four event benches start from their operating point, hold it 100 us and fail the run
       if VOUT or NB moves from it by more than 2 mV or VOUT is outside 1.14 to 1.26 V; they save
       only VOUT, NB and the lv nodes. Samples, corners and rows unchanged; the bounce left from a
       power-up is judged by the startup and wake benches in every sample. The start-up and wake
       benches take their transient operating point at VIN = 0 in 10 us steps (1 us before).
       The regulator's benches solve with KLU, the start-up and wake benches' transients from
       VIN = 0 with Sparse; the meter's decks and the model's mismatch run at 10 fA abstol.
     - tests/test_post.py (the operating-point checks); the CI run below
     - open (ci:minutes): 53 minutes in the CI run at 293bfb9 (69 at 282b1c6). The event
       benches' simulation went from 8103 to 3369 s (runs in a copy of the checkout at -j 4). With
       the meter of W4, Newton, gmin and source stepping found no operating point in 140 runs at
       282b1c6 (12,800 of the 23,800 s), mostly at slow_cold: Newton ends with every node at NaN.
       The KLU solver (signoff/reveille_ldo.toml) found 36 of the 68 at VDD in hand runs of those
       decks, every printed figure of the 21 compared within 0.12 %; the start-up and wake benches keep Sparse for
       their transients from VIN = 0, where KLU finds the matrix singular. The meter's decks at
       10 fA abstol took the meter bench from 616 to 20 s and the model bench from 463-529 to
       204-311 s a corner. At 293bfb9, 107 of 857 runs still fall back (7,700 of 19,900 s), 69
       of them in the start-up and wake benches. Steps of 5 us in that fallback failed in 2 of 32
       decks at VDD and were not kept; a 10 us fallback at VIN = 0 that stopped at 10 us moved the
       start-up figures by up to 650 us and was not kept either. In the CI run of the submission
       at 324bbb7 the model bench at tt ran past its 10 minutes and the faults stage failed
       (doc/failures.md, "The model bench past its 10 minutes")
   * - DC sigma
     - The model's DC budget gave 5.8 mV for the sigma of VOUT against 4.15 mV from 30 extracted
       samples (4.63 mV from 100), the cause not traced.
     - low
     - None in the circuit: the extraction splits error_amp's devices into fingers drawn apart,
       with the kit's per-area sigma, which gives the same spread; seven 100-sample draws a side
       pool to 5.42 mV (schematic) and 5.14 mV (extraction), and seeds 1 to 30 drew the extracted
       input pair at 0.78 of the kit's sigma. reveille/model.py also gives the budget device by
       device on the simulated netlist.
     - model bench (device_sigma_vout_mv); tests/test_model.py; doc/datasheet.md (the runs)
     - traced: 5.43 mV device by device on the extraction, 5.39 mV on the schematic
   * - D1
     - The datasheet claimed 0.79 V on lv devices in every transient, a power-up without
       overshoot, and 141 us settling over mismatch.
     - low
     - Conditions and wording mended in doc/datasheet.md.
     - lv_stress rows, func_window, settle_mc
     - mended

The run
-------

The figures above come from the CI run of 2026-12-25 at commit 282b1c6: `.ci/run` on a clean
clone beside the project, with an empty HOME, 69 minutes on 8 cores (352 unit tests passed). It
ran `signoff run` on the four configurations of signoff/: error_amp, ssf_meter and tail_mirror
gave SIGNOFF PASS (DRC, LVS and their block rows on the extraction; error_amp's planted layout
fault was caught), and reveille_ldo gave SIGNOFF OPEN, 63 of 70 spec items passed, everything
that failed listed in signoff/pending, both planted circuit faults caught (the Miller capacitor
and pg_boost's pull-down threshold; faults 2 of 2 passed). In that run ssf_meter, tail_mirror and
error_amp are simulated from their extraction in every bench of the regulator, and pass_stage,
pg_boost, fb_divider and pa_divider from their schematics. Each _mc row judges every one of 30
mismatch samples at each of the three corners (90 in all); the dc rows and pa_ratio_mc are mean
and three sigma of 30 samples. Figures printed by a bench but judged by no row (stb.ugf_hz,
iq.iq_settle_mv, the model bench's sigma and noise figures) are read from that run's logs under
build/signoff/reveille_ldo/spec/. A whole `signoff run signoff/reveille_ldo.toml` at 811eb08,
whose circuits are those of 282b1c6 (only the start-up and wake benches' step at VIN = 0
differs), gave the figures that doc/datasheet.md and signoff/pending quote (iq, phase margin,
start-up times, the line and NB figures, the dc sigma and every missed row) as the CI run did, to
the digits quoted; its faults stage was stopped before it ended. signoff noted, for the runs
whose operating point came from ngspice's transient fallback, that a node may float or be
unsettled (W6). A second CI run at 020cb9f, which changes only docs and deck comments after
282b1c6, took 67 minutes and gave the same verdicts and results table.

The CI run of the submission at 324bbb7 failed: the model bench at tt had not finished in its 10
minutes (W6). The CI run at 293bfb9 (KLU, the meter's decks at 10 fA abstol, Sparse for the
start-up and wake benches' transients from VIN = 0; a clean clone, an empty HOME) took 53
minutes and was green: 352 unit tests passed, the three drawn blocks SIGNOFF PASS, reveille_ldo
SIGNOFF OPEN with the same 63 of 70 spec items, the same seven misses, all in signoff/pending,
and faults 2 of 2. Its results table (README) matches 282b1c6's row by row within one unit of
the last digit shown, except meter_min (0.025 against 0.031 mV). A second CI run at 74f286a,
which changes only docs and signoff/pending after 293bfb9, took 50 minutes and gave the same
verdicts, fail lines and results table.

The CI run of 2026-12-26 at 053fd07, which changes only docs after 4cf784b (the last change to a
deck or to reveille/), took 24 minutes on 8 cores of that day's machine (a clean clone, an empty
HOME), and a second clean clone of it restricted to 2 of those cores with `taskset -c 0,1` took
70 minutes. Both gave the verdicts, fail lines and results table of 293bfb9, to every digit. The
same 857 runs, 107 of them fallbacks, added up to 8,800 s in the 8-core run against 19,900 s at
293bfb9: that day's machine ran each deck about 2.3 times faster (W6, ci:minutes).
