# CI time

CI must end within 60 minutes on 2 cores, and we hold it to 45. Each line is a wall time measured on
this machine (8 cores) and again with the run pinned to 2 of them (`taskset -c 0,1`), from a clean
clone with an empty HOME. Lines are added as configurations grow.

| run | wall time, 8 cores | wall time, 2 cores |
|---|---|---|
| `signoff run signoff/tdlib.toml` (csinv_both and csinv_n with 2 benches at 4 corners, 9 csinv sweep cells, vtc_pair with its bench at 4 corners and 30 mismatch samples at tt, 7 vtc_pair sweep cells, DRC, LVS and extraction of all 19, the guard_ring_removed fault) | 18.6 s | 58.2 s |
| `signoff run signoff/adc4.toml` (every row open, nothing simulated) | 0.3 s | 0.3 s |
| tcltest suites (`tclsh tests/all.tcl`, 171 cases with 2 listed misses, 6 of them running Magic) | 6.0 s | 7.0 s |
| whole `.ci/run`, apt-get included | 27.9 s | 70.2 s |

The vtc_pair bench takes most of the tdlib line: 34 runs of eleven conversions each on the extracted
netlist, which two cores take about three times as long as eight.

The guard check's largest test, a flat block of about 52,000 shapes, takes most of the tcltest time.
The adc4 lines of the plan's run table are measured once its benches exist.
