# CI time

CI must end within 60 minutes on 2 cores, and we hold it to 45. The architecture gives tdlib 40 CPU
minutes with both saff forms and the lean line, the tcltest suites 5 and adc4 45. Until the lean line
replaces them, the line bench (vdline) and its fault (vernier_starving_nfet) take most of tdlib's
share, and the rest of tdlib is held to 20 CPU minutes.

Every line here comes from a clean clone with an empty HOME and `.ci/run`, either on all 8 cores of
this machine or pinned to 2 of them with `taskset -c 0,1`. The whole run's CPU time is the cpuacct
count of a control group that held the run and every process it started. Each ngspice run is one
thread (`set num_threads=1` in each deck), so on 8 cores, where signoff runs at most 8 at once, a
run's wall time is its CPU time. On 2 cores signoff runs more jobs than cores and the wall time of a
run is not its CPU time, so the tables of single runs come from the 8-core runs.

## Whole runs

| run | commit | cores | wall time | CPU time |
|---|---|---|---|---|
| `.ci/run`, before the cut | 7021645 | 8 | 1060 s | 5672 s (94.5 min) |
| `.ci/run`, after the cut | 90228bd | 8 | 653 s | 3224 s (53.7 min) |
| `.ci/run`, after the cut | 90228bd | 2 | 2084 s (34.7 min) | 2987 s (49.8 min) |
| `.ci/run` with vdcell, earlier | 99ce349 | 2 | 3430 s (57.2 min) | not counted |

In the 2-core run after the cut, signoff reported 1066 s of wall time for the spec check of tdlib
and 957 s for the faults check.

| part (8-core runs, CPU s) | before | after |
|---|---|---|
| tdlib spec check without vdline | 2612 | 386 |
| DRC, LVS and extraction of the 38 cells | 48 | 48 |
| guard_ring_removed fault | 8 | 8 |
| tdlib without the line bench and its fault | 2668 (44.5 min) | 442 (7.4 min) |
| vdline bench, 4 corners and 3 samples | 1763 | 1769 |
| vernier_starving_nfet fault | 1007 | 915 |
| tcltest suites | 229 (3.8 min) | 88 (1.5 min) |

DRC, LVS and extraction were counted once, after the cut, with `signoff run signoff/tdlib.toml --only
drc,lvs,pex` in a control group; the cells are the same in both runs. As a second measurement, the
single runs below, the tcltest files, DRC, LVS, extraction and `make` (21 s) add up to 15 s more than
the whole run's count before the cut and 12 s more after it, because a run's wall time also holds its
waits. The table of single runs therefore accounts for the CPU time.

## Benches

CPU seconds a bench, from the 8-core runs.

| bench | runs | before | after | how |
|---|---|---|---|---|
| csinv_both, csinv_n | 4 each | 6 | 7 | unchanged |
| vtc_pair | 34, now 4 | 185 | 22 | every conversion but the one at zero input ends at 3.4 ns, after the later edge |
| vtc_skew | 30 samples | | 32 | the two ends and zero of the transfer, for vtc_pair_skew_mismatch |
| saff | 34, now 4 | 1254 | 50 | bisection to 0.05 ps over +-6.4 ps in 8 steps, tmax 5 ps, no hold-energy or pin runs |
| saff_offset | 30 samples | | 122 | the bisection alone, 7 steps, for saff_offset_mismatch |
| mirror | 34 | 54 | 21 | operating points and the sweep, without the 200 ns transient |
| mirror_settle | 4 | | 4 | the wake-up transient, at the corners only |
| vdcell | 4 | 1032 | 56 | codes 0 and 15 only, which the reach rows read, no offset cell, two cells ahead of the cell under test |
| vdcell_spread | 30 samples | 80 | 72 | the transient ends at 1.6 ns, after its last edge |
| vdline | 7 | 1763 | 1769 | unchanged, left for the lean line |

The tables below were printed by `tclsh tools/run_times.tcl build/signoff/tdlib` in each clean clone.
A run's time is the age of its log at ngspice's last write, counted from the command file written just
before the start.

Before the cut (commit 7021645, 8 cores):

| bench | runs | each run (s) | sum (s) |
|---|---|---|---|
| csinv_both | 4 | ff_cold 0.5, ff_hot 0.5, ss_hot 0.6, tt 0.3 | 1.9 |
| csinv_n | 4 | ff_cold 0.8, ff_hot 0.8, ss_hot 1.8, tt 0.7 | 4.0 |
| mirror | 34 | ff_cold 1.8, ff_hot 1.9, ss_hot 2.0, tt 1.2, tt_sample_1 2.9, tt_sample_2 2.2, tt_sample_3 1.0, tt_sample_4 2.0, tt_sample_5 2.0, tt_sample_6 2.5, tt_sample_7 2.0, tt_sample_8 1.0, tt_sample_9 1.9, tt_sample_10 1.5, tt_sample_11 1.0, tt_sample_12 1.5, tt_sample_13 1.1, tt_sample_14 1.9, tt_sample_15 1.0, tt_sample_16 1.7, tt_sample_17 1.0, tt_sample_18 1.8, tt_sample_19 1.2, tt_sample_20 1.5, tt_sample_21 1.6, tt_sample_22 1.1, tt_sample_23 1.9, tt_sample_24 2.3, tt_sample_25 1.2, tt_sample_26 1.4, tt_sample_27 1.4, tt_sample_28 1.1, tt_sample_29 1.1, tt_sample_30 1.9 | 54.8 |
| saff | 34 | ff_cold 39.9, ff_hot 35.0, ss_hot 38.5, tt 40.3, tt_sample_1 35.5, tt_sample_2 36.9, tt_sample_3 32.8, tt_sample_4 34.8, tt_sample_5 34.5, tt_sample_6 33.8, tt_sample_7 34.7, tt_sample_8 34.1, tt_sample_9 35.3, tt_sample_10 36.3, tt_sample_11 36.6, tt_sample_12 35.8, tt_sample_13 36.0, tt_sample_14 34.8, tt_sample_15 34.7, tt_sample_16 34.6, tt_sample_17 37.6, tt_sample_18 40.5, tt_sample_19 39.2, tt_sample_20 36.3, tt_sample_21 38.1, tt_sample_22 37.8, tt_sample_23 35.8, tt_sample_24 37.2, tt_sample_25 37.4, tt_sample_26 40.4, tt_sample_27 39.5, tt_sample_28 41.1, tt_sample_29 39.1, tt_sample_30 39.9 | 1254.8 |
| vdcell | 4 | ff_cold 300.6, ff_hot 239.8, ss_hot 234.6, tt 257.5 | 1032.5 |
| vdcell_spread | 30 | tt_sample_1 2.4, tt_sample_2 2.7, tt_sample_3 2.5, tt_sample_4 2.6, tt_sample_5 2.6, tt_sample_6 2.6, tt_sample_7 2.7, tt_sample_8 2.7, tt_sample_9 2.6, tt_sample_10 2.6, tt_sample_11 2.7, tt_sample_12 2.7, tt_sample_13 2.7, tt_sample_14 2.6, tt_sample_15 2.6, tt_sample_16 2.9, tt_sample_17 2.7, tt_sample_18 2.6, tt_sample_19 2.6, tt_sample_20 2.8, tt_sample_21 2.7, tt_sample_22 2.8, tt_sample_23 2.7, tt_sample_24 2.6, tt_sample_25 2.7, tt_sample_26 2.6, tt_sample_27 2.7, tt_sample_28 2.7, tt_sample_29 2.6, tt_sample_30 2.8 | 79.9 |
| vdline | 7 | ff_cold 323.7, ff_hot 244.3, ss_hot 234.3, tt 243.0, tt_sample_1 243.4, tt_sample_2 240.5, tt_sample_3 233.4 | 1762.5 |
| vtc_pair | 34 | ff_cold 6.1, ff_hot 5.9, ss_hot 5.6, tt 5.9, tt_sample_1 5.2, tt_sample_2 5.4, tt_sample_3 5.4, tt_sample_4 5.2, tt_sample_5 5.3, tt_sample_6 5.8, tt_sample_7 5.4, tt_sample_8 5.2, tt_sample_9 5.2, tt_sample_10 5.3, tt_sample_11 5.4, tt_sample_12 5.7, tt_sample_13 5.3, tt_sample_14 5.4, tt_sample_15 5.3, tt_sample_16 5.3, tt_sample_17 6.8, tt_sample_18 5.6, tt_sample_19 5.2, tt_sample_20 5.5, tt_sample_21 5.3, tt_sample_22 5.1, tt_sample_23 5.4, tt_sample_24 5.7, tt_sample_25 5.2, tt_sample_26 5.1, tt_sample_27 4.8, tt_sample_28 4.9, tt_sample_29 5.2, tt_sample_30 5.1 | 184.2 |
| spec check | | | 4374.5 |

| fault | steps (s) | sum (s) |
|---|---|---|
| guard_ring_removed | build 0.4, command 7.2 | 7.6 |
| vernier_starving_nfet | build 0.6, benches 1006.0 | 1006.5 |
| faults check | | 1014.2 |


After the cut (commit 90228bd, 8 cores):

| bench | runs | each run (s) | sum (s) |
|---|---|---|---|
| csinv_both | 4 | ff_cold 0.5, ff_hot 0.4, ss_hot 0.5, tt 1.2 | 2.7 |
| csinv_n | 4 | ff_cold 1.0, ff_hot 1.2, ss_hot 1.0, tt 0.7 | 3.9 |
| mirror | 34 | ff_cold 1.4, ff_hot 0.3, ss_hot 0.3, tt 1.2, tt_sample_1 0.6, tt_sample_2 0.7, tt_sample_3 1.0, tt_sample_4 0.9, tt_sample_5 1.0, tt_sample_6 0.6, tt_sample_7 0.3, tt_sample_8 0.6, tt_sample_9 0.6, tt_sample_10 0.6, tt_sample_11 0.9, tt_sample_12 0.6, tt_sample_13 0.3, tt_sample_14 0.4, tt_sample_15 0.6, tt_sample_16 0.6, tt_sample_17 0.6, tt_sample_18 0.3, tt_sample_19 0.9, tt_sample_20 0.3, tt_sample_21 0.5, tt_sample_22 0.3, tt_sample_23 0.4, tt_sample_24 0.7, tt_sample_25 1.0, tt_sample_26 0.3, tt_sample_27 0.3, tt_sample_28 0.6, tt_sample_29 0.3, tt_sample_30 0.6 | 20.5 |
| mirror_settle | 4 | ff_cold 1.0, ff_hot 1.1, ss_hot 1.0, tt 1.3 | 4.4 |
| saff | 4 | ff_cold 14.5, ff_hot 14.2, ss_hot 9.7, tt 12.0 | 50.4 |
| saff_offset | 30 | tt_sample_1 3.6, tt_sample_2 3.8, tt_sample_3 4.1, tt_sample_4 3.9, tt_sample_5 3.6, tt_sample_6 3.8, tt_sample_7 3.6, tt_sample_8 3.7, tt_sample_9 4.1, tt_sample_10 4.1, tt_sample_11 3.8, tt_sample_12 5.0, tt_sample_13 4.3, tt_sample_14 3.9, tt_sample_15 3.9, tt_sample_16 4.8, tt_sample_17 4.4, tt_sample_18 3.7, tt_sample_19 4.2, tt_sample_20 3.8, tt_sample_21 4.3, tt_sample_22 4.1, tt_sample_23 4.3, tt_sample_24 4.9, tt_sample_25 4.5, tt_sample_26 4.5, tt_sample_27 3.7, tt_sample_28 4.0, tt_sample_29 3.8, tt_sample_30 3.7 | 122.0 |
| vdcell | 4 | ff_cold 18.2, ff_hot 12.8, ss_hot 13.2, tt 12.0 | 56.2 |
| vdcell_spread | 30 | tt_sample_1 2.3, tt_sample_2 2.0, tt_sample_3 2.1, tt_sample_4 2.2, tt_sample_5 2.0, tt_sample_6 2.4, tt_sample_7 2.2, tt_sample_8 2.2, tt_sample_9 2.1, tt_sample_10 2.3, tt_sample_11 2.0, tt_sample_12 2.1, tt_sample_13 2.2, tt_sample_14 2.1, tt_sample_15 2.1, tt_sample_16 2.2, tt_sample_17 2.9, tt_sample_18 2.3, tt_sample_19 2.2, tt_sample_20 2.6, tt_sample_21 3.4, tt_sample_22 2.5, tt_sample_23 2.4, tt_sample_24 2.8, tt_sample_25 2.6, tt_sample_26 2.4, tt_sample_27 2.9, tt_sample_28 2.6, tt_sample_29 3.5, tt_sample_30 2.9 | 72.4 |
| vdline | 7 | ff_cold 300.7, ff_hot 250.7, ss_hot 248.9, tt 240.4, tt_sample_1 248.3, tt_sample_2 242.1, tt_sample_3 238.0 | 1769.2 |
| vtc_pair | 4 | ff_cold 6.1, ff_hot 5.9, ss_hot 5.3, tt 4.7 | 22.0 |
| vtc_skew | 30 | tt_sample_1 1.2, tt_sample_2 1.1, tt_sample_3 1.3, tt_sample_4 0.9, tt_sample_5 1.0, tt_sample_6 1.7, tt_sample_7 1.0, tt_sample_8 1.0, tt_sample_9 1.1, tt_sample_10 1.4, tt_sample_11 1.5, tt_sample_12 0.9, tt_sample_13 0.9, tt_sample_14 0.9, tt_sample_15 1.2, tt_sample_16 1.3, tt_sample_17 1.1, tt_sample_18 0.9, tt_sample_19 0.9, tt_sample_20 0.8, tt_sample_21 0.9, tt_sample_22 1.3, tt_sample_23 0.9, tt_sample_24 1.0, tt_sample_25 0.9, tt_sample_26 0.9, tt_sample_27 1.1, tt_sample_28 0.9, tt_sample_29 1.3, tt_sample_30 0.8 | 31.8 |
| spec check | | | 2155.3 |

| fault | steps (s) | sum (s) |
|---|---|---|
| guard_ring_removed | build 0.4, command 7.7 | 8.2 |
| vernier_starving_nfet | build 0.5, benches 914.7 | 915.3 |
| faults check | | 923.5 |


## tcltest suites

CPU seconds a file, each file run alone with `tclsh tests/FILE` in a control group, in the clean
clones of the runs above. saff_bench.test starts its ngspice runs in the background, so the count of
the group, and not the time of tclsh, is the one given.

| file | before | after |
|---|---|---|
| device_floor.test | 2.4 | 2.1 |
| draw_sizes.test | 0.1 | 0.2 |
| emit.test | 4.6 | 5.6 |
| guardcheck.test | 8.2 | 9.8 |
| mirror_attempts.test | 0.1 | 0.0 |
| net_caps.test | 0.0 | 0.0 |
| pair_symmetry.test | 0.1 | 0.1 |
| params.test | 0.1 | 0.1 |
| run_times.test |  | 0.2 |
| saff_bench.test | 213.2 | 69.8 |
| saff_study.test | 0.3 | 0.3 |
| vdcell.test | 0.1 | 0.1 |
| vdline_post.test | 0.1 | 0.1 |
| vtc_study.test | 0.1 | 0.0 |
| vtc_transfer.test | 0.0 | 0.0 |
| all files | 229.4 | 88.4 |

At the cut saff_bench.test ran eight decks on stub cells, six of the bench and two of the offset
deck. The stubs whose offset is read bisected in 7 or 8 steps as before, and the slowed and stuck
stubs, which only need a threshold near the true one, in 2 to 4. The saff of both forms later added
24 runs of its four decks (With the saff of both forms, below).

## Figures before and after

Every row of the changed benches, before and after the cut, from spec/values.csv of the two 8-core
runs. The 2-core run gave the same values to every printed digit. Each cell reads before / after.

| row | unit | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vtc_pair_span | ps | 229.8 / 229.8 | 220.6 / 220.6 | 223.9 / 223.9 | 164.8 / 164.8 |
| vtc_pair_linearity | LSB | 0.06123 / 0.06123 | 0.0766 / 0.0766 | 0.0498 / 0.0498 | 0.04889 / 0.04889 |
| vtc_pair_skew | LSB | -0.00731 / -0.00731 | -0.008994 / -0.008994 | -0.005646 / -0.005646 | -0.0133 / -0.0133 |
| vtc_pair_energy | pJ | 0.6346 / 0.6346 | 0.564 / 0.564 | 0.6893 / 0.6893 | 0.7383 / 0.7383 |
| vtc_pair_idle | nA | 0.9261 / 0.9261 | 2.2 / 2.2 | 0.2091 / 0.2091 | 244.5 / 244.5 |
| saff_offset | ps | 0.0225 / 0.000 | 0.0125 / 0.000 | 0.02875 / 0.0265 | 0.0205 / 0.01975 |
| saff_idle | nA | 0.1008 / 0.1008 | 0.1304 / 0.1304 | 0.1037 / 0.1037 | 0.1469 / 0.1469 |
| saff_hysteresis | ps | 0.4595 / 0.504 | 0.4055 / 0.402 | 0.1822 / 0.191 | 0.2505 / 0.2323 |
| mirror_ratio | % | -1.191e-06 / -1.191e-06 | -7.545e-06 / -7.545e-06 | 2.566e-07 / 2.566e-07 | -8.271e-05 / -8.271e-05 |
| mirror_compliance | V | 0.6 / 0.6 | 0.655 / 0.655 | 0.515 / 0.515 | 0.63 / 0.63 |
| mirror_idle | nA | 0.008165 / 0.008165 | 0.0437 / 0.0437 | 0.008275 / 0.008275 | 0.1114 / 0.1114 |
| saff_decision | ps | 229.6 / 229.1 | 319.9 / 321.2 | 172 / 170.9 | 171.1 / 170.2 |
| saff_decision_tap | ps | 213 / 212.4 | 276.6 / 277.3 | 172.6 / 172.3 | 174.7 / 174.4 |
| saff_energy | fJ | 153.8 / 153.8 | 140.3 / 140.2 | 166.6 / 166.5 | 180.7 / 180.7 |
| mirror_settle | ns | 70.04 / 70.04 | 75.28 / 75.28 | 64.07 / 64.07 | 73.57 / 73.57 |
| vdcell_trim_high | ratio | 3.197 / 3.052 | 4.273 / 4.358 | 2.202 / 2.082 | 3.437 / 3.452 |
| vdcell_trim_low | ratio | 0.4615 / 0.5059 | 0.7108 / 0.7276 | 0.3241 / 0.3625 | 0.5372 / 0.5363 |
| vdcell_idle | nA | 0.2433 / 0.2433 | 0.3356 / 0.3356 | 0.251 / 0.2511 | 0.3377 / 0.3377 |

| row | unit | statistic | before | after |
|---|---|---|---|---|
| mirror_ratio_mismatch | % | tt, 3sigma of 30 samples | -1.453, 1.206 | -1.453, 1.206 |
| vtc_pair_skew_mismatch | LSB | tt, 3sigma of 30 samples | -0.9007, 1.019 | -0.9007, 1.019 |
| saff_offset_mismatch | ps | tt, sigma of 30 samples | 0.766 | 0.7665 |
| vdcell_td_mismatch | ps | tt, sigma of 30 samples | 0.6693 | 0.6693 |
| vdcell_skew_mismatch | ps | tt, sigma of 30 samples | 2.505 | 2.505 |

Everything else in spec/values.csv is unchanged to every printed digit.

- The saff offset and hysteresis move by at most 0.045 ps. The bracket is now 0.05 ps and the step
  5 ps, and the saff datasheet, Time step, shows both within 0.05 ps of a 0.5 ps run. Their rows
  allow +-1 ps.
- The decisions move by at most 1.3 ps, about as far as a 0.5 ps run moves them from the 2 ps one,
  because the decision at 1 ps follows the threshold that each bisection finds.
- The vdcell reach moves by up to 12 % (reach low at ff_cold), which is a finding, explained below.
  Both rows keep their state.

## Time step comparisons

Each coarser step was set against a finer run of the same deck with `signoff sim` on the extracted
cells, and kept only where the figure moved by much less than its row needs.

- saff: tmax 5 ps against 0.5, 2 and 10 ps at tt and ss_hot (saff datasheet, Time step). The offset
  deck at 5 ps gives a sigma of 0.7665 ps over the 30 samples against 0.7660 ps from the former bench
  at 2 ps with its 0.025 ps bracket, and no sample moves by more than 0.046 ps. At 10 ps it gave 0.7754
  ps with one sample 0.137 ps off, so 5 ps is kept.
- vtc_pair: tmax 5 ps is kept. At 1 ps the span moves by at most 0.06 ps and the linearity by 0.002
  LSB, at 10 ps by 0.4 ps and 0.008 LSB. vtc_skew at 5 ps gives the former three sigma to every digit,
  1.0185 LSB, and at 10 ps 1.0196 LSB.
- vdcell: tmax 5 ps for the trim ends and 10 ps for the VTC target, as before, against 1 ps and 2 ps.
  The reach moves by at most 0.4 %:

| corner | reach high, fine | reach high, CI | reach low, fine | reach low, CI |
|---|---|---|---|---|
| tt | 3.045 | 3.052 | 0.5039 | 0.5059 |
| ss_hot | 4.356 | 4.358 | 0.7278 | 0.7276 |
| ff_cold | 2.079 | 2.082 | 0.3616 | 0.3625 |
| ff_hot | 3.458 | 3.452 | 0.5362 | 0.5363 |

- The mirror's ratio, window and idle current run no transient, and the wake-up keeps its 10 ps step.
- vdcell_spread keeps 5 ps. Its 30 samples gave the same figures to every digit with the transient
  ended at 1.6 ns.

## Finding: the vdcell reach depends on the edges ahead of the cell

The former vdcell bench drove the unit cell under test from one cell of the other polarity, fed by
two plain inverters whose output also drove the offset cell. Its td at codes 0 and 15, and so the
reach rows, depended on how the edges ahead of the cell were shaped. The same deck with the cells
ahead changed, at tmax 5 ps on the extracted cells:

| cells ahead of the cell under test | reach high, tt / ss_hot / ff_cold / ff_hot | reach low, tt / ss_hot / ff_cold / ff_hot |
|---|---|---|
| one, its driver also loaded by the offset cell (former bench) | 3.197 / 4.273 / 2.202 / 3.437 | 0.4615 / 0.7108 / 0.3241 / 0.5372 |
| one | 3.247 / 4.342 / 2.208 / 3.504 | 0.4638 / 0.7150 / 0.3276 / 0.5419 |
| two (the bench now) | 3.052 / 4.358 / 2.082 / 3.452 | 0.5059 / 0.7276 / 0.3625 / 0.5363 |
| three | 3.038 / 4.352 / 2.070 / 3.437 | 0.5006 / 0.7274 / 0.3598 / 0.5345 |

Two cells ahead come within 1.1 % of three, while one cell ahead is up to 10 % off. A cell in a line
always has cells ahead of it, so the bench now has two. The former deck read the reach at the low end
up to 11 % lower than this, which showed more room under the row's limit than a cell in a line has.
Both rows keep their state (reach high at least 2.08, reach low at most 0.73).

vdcell_spread still has one cell ahead, and its deck was left unchanged apart from its end time. The
same spread deck with two cells ahead gave a td sigma of 0.733 ps and a buffer skew sigma of 1.94 ps
over the 30 samples, against 0.669 and 2.505 ps. Adding cells changes the random draw of every device
after them under the same seeds, so these are two different sets of 30 dies, and the sigma of a
30-sample sigma is about 13 %. The td row is met at 0.669 ps against 0.7, a margin smaller than that
uncertainty, and it may not hold on another set of seeds.

## With the saff of both forms

The rows forms saff_rise and saff_fall add 8 cells to DRC, LVS and extraction and 4 benches, each
form a bench at the 4 corners and an offset deck at the 30 samples. From a clean clone of commit
8b3ed90:

| run | cores | wall time | CPU time |
|---|---|---|---|
| `.ci/run` | 8 | 711 s | 3647 s (60.8 min) |

No 2-core run was taken of that commit. With the vtc_pair device voltage row, the ramp load nfet and
the mirror reference bench (commit fea2628), two clean clones ran side by side on disjoint cores,
each with an empty HOME, timed by the shell's `time` over `taskset` and .ci/run:

| run | cores | wall time | CPU time |
|---|---|---|---|
| `.ci/run` | 6 (taskset 2-7) | 1202 s | 4142 s (69.0 min) |
| `.ci/run` | 2 (taskset 0,1) | 2578 s (43.0 min) | 3916 s (65.3 min) |

The 2-core run ends 2 minutes inside the 45 minutes that CI is held to. Its faults check alone took
1001 s, most of it the vernier_starving_nfet fault's line bench at the four corners.

| part (8-core run, CPU s) | CPU s |
|---|---|
| saff_rise and saff_rise_offset | 181 |
| saff_fall and saff_fall_offset | 199 |
| tdlib spec check without vdline | 729 |
| tdlib without the line bench and its fault, DRC, LVS and extraction of the 46 cells (about 55 s) and the guard fault included | about 792 (13.2 min) |
| vdline bench and vernier_starving_nfet fault | 2637 |
| tcltest suites | 211 (3.5 min) |

The tcltest suites were counted file by file as above, after the run. saff_bench.test takes 193 s of
them with 32 runs of the five saff decks on stub cells. tdlib without the line bench stays within its
20 minutes, but tdlib as a whole takes 57 CPU minutes against the 40 that the architecture gives it
once the lean line replaces the line bench and its fault.

Printed by `tclsh tools/run_times.tcl build/signoff/tdlib` after the 8-core run:

| bench | runs | each run (s) | sum (s) |
|---|---|---|---|
| csinv_both | 4 | ff_cold 0.5, ff_hot 0.3, ss_hot 0.5, tt 0.4 | 1.7 |
| csinv_n | 4 | ff_cold 0.8, ff_hot 0.9, ss_hot 0.8, tt 0.5 | 2.9 |
| mirror | 34 | ff_cold 1.0, ff_hot 0.5, ss_hot 1.3, tt 0.3, tt_sample_1 0.5, tt_sample_2 0.6, tt_sample_3 0.6, tt_sample_4 0.6, tt_sample_5 0.9, tt_sample_6 0.6, tt_sample_7 0.3, tt_sample_8 0.6, tt_sample_9 0.6, tt_sample_10 1.1, tt_sample_11 0.5, tt_sample_12 0.3, tt_sample_13 0.5, tt_sample_14 0.5, tt_sample_15 0.3, tt_sample_16 0.5, tt_sample_17 0.5, tt_sample_18 0.5, tt_sample_19 0.5, tt_sample_20 0.6, tt_sample_21 0.5, tt_sample_22 0.5, tt_sample_23 0.5, tt_sample_24 0.4, tt_sample_25 0.5, tt_sample_26 0.6, tt_sample_27 0.6, tt_sample_28 0.3, tt_sample_29 0.5, tt_sample_30 0.3 | 18.9 |
| mirror_settle | 4 | ff_cold 1.1, ff_hot 1.4, ss_hot 1.0, tt 1.0 | 4.5 |
| saff | 4 | ff_cold 15.0, ff_hot 10.3, ss_hot 14.7, tt 9.6 | 49.6 |
| saff_fall | 4 | ff_cold 19.1, ff_hot 17.2, ss_hot 16.9, tt 17.3 | 70.5 |
| saff_fall_offset | 30 | tt_sample_1 4.2, tt_sample_2 4.1, tt_sample_3 4.1, tt_sample_4 4.1, tt_sample_5 4.2, tt_sample_6 4.2, tt_sample_7 4.2, tt_sample_8 4.3, tt_sample_9 4.2, tt_sample_10 4.2, tt_sample_11 4.2, tt_sample_12 4.2, tt_sample_13 4.3, tt_sample_14 4.4, tt_sample_15 4.4, tt_sample_16 4.2, tt_sample_17 4.3, tt_sample_18 4.4, tt_sample_19 4.4, tt_sample_20 4.4, tt_sample_21 4.3, tt_sample_22 4.2, tt_sample_23 4.4, tt_sample_24 4.4, tt_sample_25 4.2, tt_sample_26 4.3, tt_sample_27 4.4, tt_sample_28 4.4, tt_sample_29 4.4, tt_sample_30 4.4 | 128.8 |
| saff_offset | 30 | tt_sample_1 3.5, tt_sample_2 3.8, tt_sample_3 3.7, tt_sample_4 3.7, tt_sample_5 3.5, tt_sample_6 3.5, tt_sample_7 3.6, tt_sample_8 4.3, tt_sample_9 3.5, tt_sample_10 3.5, tt_sample_11 3.5, tt_sample_12 3.5, tt_sample_13 3.5, tt_sample_14 3.5, tt_sample_15 3.5, tt_sample_16 3.5, tt_sample_17 3.5, tt_sample_18 3.9, tt_sample_19 3.5, tt_sample_20 3.5, tt_sample_21 3.6, tt_sample_22 3.8, tt_sample_23 3.6, tt_sample_24 3.6, tt_sample_25 3.7, tt_sample_26 3.5, tt_sample_27 3.5, tt_sample_28 3.6, tt_sample_29 3.6, tt_sample_30 3.5 | 107.9 |
| saff_rise | 4 | ff_cold 17.8, ff_hot 16.2, ss_hot 16.5, tt 16.2 | 66.7 |
| saff_rise_offset | 30 | tt_sample_1 3.9, tt_sample_2 3.9, tt_sample_3 3.8, tt_sample_4 3.9, tt_sample_5 3.9, tt_sample_6 3.8, tt_sample_7 3.9, tt_sample_8 3.9, tt_sample_9 3.8, tt_sample_10 3.9, tt_sample_11 3.8, tt_sample_12 3.8, tt_sample_13 3.8, tt_sample_14 3.8, tt_sample_15 3.8, tt_sample_16 3.8, tt_sample_17 3.7, tt_sample_18 3.8, tt_sample_19 3.8, tt_sample_20 3.9, tt_sample_21 3.8, tt_sample_22 3.8, tt_sample_23 3.9, tt_sample_24 3.7, tt_sample_25 3.8, tt_sample_26 3.8, tt_sample_27 3.8, tt_sample_28 3.8, tt_sample_29 3.8, tt_sample_30 3.8 | 114.5 |
| vdcell | 4 | ff_cold 16.2, ff_hot 12.3, ss_hot 11.8, tt 11.7 | 52.0 |
| vdcell_spread | 30 | tt_sample_1 2.0, tt_sample_2 2.0, tt_sample_3 2.0, tt_sample_4 2.1, tt_sample_5 2.0, tt_sample_6 2.0, tt_sample_7 2.0, tt_sample_8 2.0, tt_sample_9 2.0, tt_sample_10 2.2, tt_sample_11 2.1, tt_sample_12 2.0, tt_sample_13 2.0, tt_sample_14 2.1, tt_sample_15 2.0, tt_sample_16 1.9, tt_sample_17 2.0, tt_sample_18 2.1, tt_sample_19 2.1, tt_sample_20 2.0, tt_sample_21 2.1, tt_sample_22 2.0, tt_sample_23 2.1, tt_sample_24 2.0, tt_sample_25 1.9, tt_sample_26 2.0, tt_sample_27 2.0, tt_sample_28 2.1, tt_sample_29 2.0, tt_sample_30 2.0 | 61.0 |
| vdline | 7 | ff_cold 281.5, ff_hot 241.0, ss_hot 238.9, tt 232.0, tt_sample_1 243.3, tt_sample_2 240.1, tt_sample_3 243.5 | 1720.2 |
| vtc_pair | 4 | ff_cold 5.4, ff_hot 4.9, ss_hot 4.8, tt 4.7 | 19.8 |
| vtc_skew | 30 | tt_sample_1 0.9, tt_sample_2 1.1, tt_sample_3 1.0, tt_sample_4 0.9, tt_sample_5 1.3, tt_sample_6 1.5, tt_sample_7 0.9, tt_sample_8 0.9, tt_sample_9 1.2, tt_sample_10 0.8, tt_sample_11 0.8, tt_sample_12 1.0, tt_sample_13 1.0, tt_sample_14 0.8, tt_sample_15 1.2, tt_sample_16 1.2, tt_sample_17 0.9, tt_sample_18 1.0, tt_sample_19 0.9, tt_sample_20 0.9, tt_sample_21 1.1, tt_sample_22 1.0, tt_sample_23 0.9, tt_sample_24 1.1, tt_sample_25 0.8, tt_sample_26 0.9, tt_sample_27 1.1, tt_sample_28 0.9, tt_sample_29 0.9, tt_sample_30 0.9 | 29.9 |
| spec check | | | 2448.9 |

| fault | steps (s) | sum (s) |
|---|---|---|
| guard_ring_removed | build 0.4, command 8.0 | 8.4 |
| vernier_starving_nfet | build 0.5, benches 917.2 | 917.8 |
| faults check | | 926.1 |


## Left as it is

- The mirror's 30 samples still run the output window sweep and the idle operating point, because
  the locked rows mirror_compliance and mirror_idle read them from the mirror bench, whose ratio the
  mismatch row reads. They take about 0.6 s a sample.
- saff.sp still prints t_decide_10ps_ps, which no row reads. It comes from the two runs that give
  the energy, at no cost, and the bench tests use it to show that the decision from the tap node
  carries the buffer's delay.
- The line bench and its fault are unchanged and are most of tdlib's time, 2684 of 3126 CPU seconds.
