# CI time

CI must end within 60 minutes on 2 cores, and we hold it to 45. Each line is a wall time measured on
this machine (8 cores) and again with the run pinned to 2 of them (`taskset -c 0,1`), from a clean
clone with an empty HOME. Lines are added as configurations grow.

| run | wall time, 8 cores | wall time, 2 cores |
|---|---|---|
| `signoff run signoff/tdlib.toml` (csinv_both and csinv_n with 2 benches at 4 corners, 9 csinv sweep cells, vtc_pair with 7 sweep cells, DRC, LVS and extraction of all 19, the guard_ring_removed fault) | not measured | 10.5 s |
| `signoff run signoff/adc4.toml` (every row open, nothing simulated) | 0.3 s | 0.3 s |
| tcltest suites (`tclsh tests/all.tcl`, 128 cases with 2 listed misses, 6 of them running Magic) | not measured | 6.5 s |
| whole `.ci/run`, apt-get included | not measured | 21.6 s |

The lines that changed with vtc_pair were measured pinned to 2 cores only, because the machine was
shared at the time. Their 8-core column is not measured.

The guard check's largest test, a flat block of about 52,000 shapes, takes most of the tcltest time.
The adc4 lines of the plan's run table are measured once its benches exist.
