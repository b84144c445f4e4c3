# maatimecells

tdlib is a Tcl library of Magic layout generators for time-domain cells on the sky130A 1.8 V devices
(nfet_01v8, pfet_01v8). Each generator draws the layout, with the kit's own device generators or from
device rows that tdlib paints itself, and writes a hand-written SPICE subcircuit from the same
parameters. The first release proves the library on adc4,
a 4-bit 500 MS/s time-based ADC built only from tdlib cells.

| primitive | state |
|---|---|
| csinv, current-starved inverter (starved on both sides or one) | built, signed off with a sweep of 9 more sizes |
| guard, closed p+ or n+ tap ring with contacts and li strap | built, judged through the csinv, vtc_pair, saff and mirror rings |
| vtc_pair, matched voltage-to-time converter pair | built with a sweep of 7 more sizes, DRC and LVS clean, its bench at 4 corners; span, linearity, skew, energy and idle are met after extraction, the skew under mismatch (mean plus three sigma 0.58 LSB against 0.5) and the device voltages at ff_cold and ff_hot (2.01 V against 1.95) are open |
| saff, sense-amplifier decision flip-flop, symmetric in time, lean form without a tail | built with a sweep of 6 more sizes, DRC and LVS clean, its bench at 4 corners; spread, both decision times and energy are open after extraction |
| saff rows form (saff_rise, for the line's rising taps), drawn from device rows | built with a sweep of 3 more sizes, DRC and LVS clean, its bench on line nodes at 4 corners; offset, spread, decision at td/2, energy and idle are met after extraction, the two pin rows are open at 5.01 and 5.05 fF against 5 |
| saff pfet-input rows form (saff_fall, for the falling taps) | built with a sweep of 3 more sizes, DRC and LVS clean, its bench on falling line nodes at 4 corners; offset, hysteresis, energy, pins and idle are met, the spread (1.78 ps against 1.0) and the decision (300 ps against 250) are open |
| device rows, diffusion strips with shared sources and drains (tdlib/rows.tcl) | built, judged through the saff rows form |
| mirror, interdigitated current mirror, ratio 1 to 8, nfet or pfet, optional cascode on the nfet form, with enable | built with a sweep of 4 more instances, DRC and LVS clean, its benches at 4 corners; ratio, mismatch, window, idle and the reference current of the pfet and cascode forms are met, the wake-up within 0.3 ns is open (64 to 75 ns) |
| vdcell, Vernier delay cell with a 4-bit trim on each edge, its offset cell and tap buffers | built with a sweep of 3 more instances, DRC and LVS clean; trim reach, td spread, idle and offset are met after extraction and the line DNL at the four corners without mismatch (under mismatch some trimmed samples go over 0.5 LSB), the buffer skew spread, the line latency and the tap energy are open |
| logic | not built yet |
| adc4 | not built yet, every row open |

## Set-up

The tools below must be on PATH and `PDK_ROOT` must hold sky130A. Then:

    make          # every layout and netlist, into build/
    make test     # tcltest suites, then signoff run on every configuration

`make guardcheck` runs the guard-ring check on the built cells. `.ci/run` installs the Debian packages
it needs, runs `make` and `make test` and prints the open items of signoff/pending.

## Tools

| tool | used for |
|---|---|
| signoff | sign-off of every configuration (DRC, LVS, extraction, benches at the corners) |
| magic | the generators, GDS output |
| ngspice | the benches |
| netgen, klayout | called by signoff |
| tclsh with tcltest | the unit tests and our own checks |

The project needs `signoff`, which is installed on the machine and not part of this repository. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the
pending list, which is still work to do.

## Layout

| path | contents |
|---|---|
| tdlib/ | the Tcl package, one file a primitive, rows.tcl for the device rows, util.tcl for the parameter check, ports and `tdlib::emit` |
| cells/ | one instance file a cell (`tdlib::emit CELL GENERATOR {params}`) |
| benches/tdlib/, benches/adc4/ | ngspice decks, benches/tdlib/study/ for decks of the studies only |
| benches/post/ | Tcl post-processing of what the decks write |
| tools/ | emit.tcl (the Magic driver of `make`), the guard check, the random size draws, the symmetry check of extracted pairs, the cell size, wiring capacitance and device floor reports, the VTC and saff study runners, the writer of the line bench (vdline_deck.tcl), and the run time table of a signoff run (run_times.tcl) |
| signoff/ | configurations, the locked limits and the pending list |
| tests/ | tcltest suites, tests/cases/ (our inputs), tests/faults/ (deliberate test bugs as patches) |
| doc/ | datasheets (csinv, guard, vtc_pair, saff with its study, mirror, vdcell, guard check), the VTC study, the td study, design review, CI time table |
