# CI time

CI must end within 60 minutes on 2 cores, and we hold it to 45. Each line is a wall time measured on
this machine (8 cores) and again with the run pinned to 2 of them (`taskset -c 0,1`), from a clean
clone with an empty HOME. Lines are added as configurations grow.

| run | wall time, 8 cores | wall time, 2 cores |
|---|---|---|
| `signoff run signoff/tdlib.toml` (csinv_both and csinv_n with 2 benches at 4 corners, 9 csinv sweep cells, vtc_pair, saff and mirror each with its bench at 4 corners and 30 mismatch samples at tt, 7 vtc_pair, 6 saff and 5 mirror sweep cells, DRC, LVS and extraction of all 32, the guard_ring_removed fault) | 199.9 s | 778.0 s |
| `signoff run signoff/adc4.toml` (every row open, nothing simulated) | 0.5 s | 0.6 s |
| tcltest suites (`tclsh tests/all.tcl`, 254 cases with 2 listed misses, 11 of them running Magic, 6 ngspice runs of the saff bench and 2 short decks) | 59.8 s | 131.9 s |
| whole `.ci/run`, apt-get included | 286 s | 867 s |
| whole `.ci/run` with vdcell (6 sweep and line cells, the vdcell, vdcell_spread and vdline benches at 4 corners, 30 and 3 mismatch samples, the vernier_starving_nfet fault), pinned to 6 cores and to 2 | 1368 s | 3430 s |
| the `spec` check of `signoff run signoff/tdlib.toml` in the same runs | 779 s | 2244 s |
| the `faults` check in the same runs | 518 s | 1045 s |

The saff bench takes most of the tdlib line: 34 runs of 32 transients each on the extracted netlist,
two bisections of 12 runs and eight decision runs. The vtc_pair bench comes next, with 34 runs of
eleven conversions each. The mirror bench adds 34 short runs (two operating points, a DC sweep and a
200 ns transient each). Every run is one ngspice thread (`set num_threads=1` in each deck), so two
cores take about four times as long as eight on the tdlib line.

The saff bench tests take most of the tcltest time, and the guard check's largest test, a flat block
of about 52,000 shapes, comes next.
The adc4 lines of the plan's run table are measured once its benches exist.

With vdcell the 2-core run takes 57 minutes, under the 60 minute limit but over the 45 we hold it to.
The 6-core column is a run pinned to 6 of the 8 cores. The line bench takes most of the time: about
37 ns of transient on some 1200 extracted devices a run, 11 runs with the fault. These runs used the
first form of the vernier_starving_nfet patch. The next vdcell work must make the line bench
cheaper before adc4 adds its own benches.
