# CI time

CI must end within 60 minutes on 2 cores, and we hold it to 45. Each line is a wall time measured on
this machine (8 cores) and again with the run pinned to 2 of them (`taskset -c 0,1`), from a clean
clone with an empty HOME. Lines are added as configurations grow.

| run | wall time, 8 cores | wall time, 2 cores |
|---|---|---|
| `signoff run signoff/tdlib.toml` (csinv_both and csinv_n with 2 benches at 4 corners, 9 csinv sweep cells, vtc_pair and saff each with its bench at 4 corners and 30 mismatch samples at tt, 7 vtc_pair and 5 saff sweep cells, DRC, LVS and extraction of all 25, the guard_ring_removed fault) | 119.9 s | 407.9 s |
| `signoff run signoff/adc4.toml` (every row open, nothing simulated) | 0.3 s | 0.3 s |
| tcltest suites (`tclsh tests/all.tcl`, 206 cases with 2 listed misses, 9 of them running Magic and 6 ngspice runs of the saff bench) | 34.9 s | 74.8 s |
| whole `.ci/run`, apt-get included | 153 s | 536 s |

The saff bench takes most of the tdlib line: 34 runs of 26 transients each on the extracted netlist,
two bisections of 12 runs and six decision runs. The vtc_pair bench comes next, with 34 runs of
eleven conversions each. Every run is one ngspice thread (`set num_threads=1` in each deck), so two
cores take about three and a half times as long as eight.

The saff bench tests take most of the tcltest time, and the guard check's largest test, a flat block
of about 52,000 shapes, comes next.
The adc4 lines of the plan's run table are measured once its benches exist.
