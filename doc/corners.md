# Corner crossings

Each block's shortest bench and the wake cycle of the whole regulator, run once outside CI at the
crossings that the specification's ranges allow, on 2026-12-24 with `make crossings`
(benches/crossings.toml; `signoff sim ... --samples 0`, no mismatch). tail_mirror and error_amp
are simulated from their extraction, the other blocks from their schematics. The limits in the
verdict column are the rows that the same figures have in signoff/ (the locked rows, the project's
rows, and the block rows of signoff/tail_mirror.toml and signoff/error_amp.toml).

| crossing | process | VIN | temp | res, cap |
|---|---|---|---|---|
| ss_hot | ss | 1.5 V | 70 C | wcs |
| ff_cold | ff | 2.0 V | 0 C | bcs |
| fast_hot_low | ff | 1.5 V | 70 C | bcs |
| slow_cold_high | ss | 2.0 V | 0 C | wcs |
| sf_cold, sf_hot | sf | 1.8 V | 0 C, 70 C | typical |
| fs_cold, fs_hot | fs | 1.8 V | 0 C, 70 C | typical |
| ff_capwcs | ff | 2.0 V | 70 C | wcs (passives slow, transistors fast) |
| ss_capbcs | ss | 1.5 V | 0 C | bcs (passives fast, transistors slow) |

| block | bench | crossing | figure | verdict |
|---|---|---|---|---|
| ssf_meter | meter | all but ss_capbcs | min_offset_mv 0.007 to 0.30, rise_ratio 4.12 (ss_hot) to 7.49 (ff_cold) | met (meter_min 10 mV, meter_rise 3) |
| ssf_meter | meter | ss_capbcs | min_offset_mv 0.10, rise_ratio 6.22 (rerun with the ramped static law, see below) | met (meter_min 10 mV, meter_rise 3) |
| tail_mirror | tail_mirror_row | all | tail_ratio 4.53 (ff_cold) to 5.19 (fast_hot_low, ff_capwcs) | met (4.35 to 5.45) |
| error_amp | error_amp_gain | all | gain_db 51.97 (fast_hot_low) to 52.41 (slow_cold_high) | met (46 dB) |
| pg_boost | boost_step | all | step_min_v 0.935 (fast_hot_low) to 0.989, highest VOUT after a release 1.389 to 1.463 V (ss_hot), rewake_min_v at least 0.937 V | met (0.9 V, 1.5 V) |
| pass_stage | dropout | all | dropout_mv 98.8 (sf_cold) to 195.0 (fs_hot) | met (300 mV) |
| fb_divider, whole loop | dc | all | vout_lo_v 1.1977 (fast_hot_low, sf_hot) to vout_hi_v 1.2007 | met (1.14 to 1.26 V, nominal only) |
| regulator | wake | all | step_min_v 0.937 (ss_hot) to 0.989; settle_us 66 to 128 (ss_hot); highest VOUT 1.460 V (ss_hot); startup_us 146 to 408 (ss_capbcs); ripple_mv at most 2.46 | met (0.9 V, 300 us, 1.5 V, 2000 us, 10 mV) |
| regulator | wake | all | release_50us_pct 1.57 (ss_capbcs) to 7.58 (ss_hot) | missed at every crossing but ss_capbcs, as at the three corners (signoff/pending: release_recovery) |

No block stopped working at a crossing. In the first run the meter bench gave no figure at
ss_capbcs: its 1201-point dc sweep fell back to transient operating points and the post stopped on
"dv is not monotonic over the sweep". The bench now reads the static law from a slow ramp
(doc/failures.md, "The meter's static law on the extracted meter"), and that crossing was rerun on
2026-12-24 with `signoff sim benches/crossings.toml meter --corner ss_capbcs --samples 0` (the
meter's schematic, as in the rest of this table); the other rows are from the first run, with the dc
sweep.
