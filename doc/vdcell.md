# vdcell datasheet

tdlib::vdcell draws one cell of the Vernier delay line: a start element and a stop element of one
structure side by side, and a tap buffer on each of their outputs. Each element is a single inverter
whose sources reach the rails through a bank of a base device, binary groups of trim units and a
ballast device. The stop element has every bank device on. The start element has its ballast off
and its trim units on TRIM (nfets, falling edge) and TRIMB (pfets, low is on, rising edge), so it
is slower by td, and more units on make td smaller. The buffers give the flip-flop a rising edge on
START_TAP and STOP_TAP. kind offset makes the first cell of the line, eight exchanged pairs and one
pair in line order, which moves STOP back by 7 td at every trim code. The choices behind the sizes
are in the td study.

## Ports

| port | direction | function |
|---|---|---|
| START_IN, STOP_IN | input | line inputs |
| START_OUT, STOP_OUT | output | line outputs, the tap nodes, to the next cell |
| START_TAP, STOP_TAP | output | buffered taps, rising at a conversion, to the flip-flop's D and CLK |
| TRIM0 to TRIM(bits-1) | input | nfet trim code, high is on |
| TRIMB0 to TRIMB(bits-1) | input | pfet trim code, low is on, set apart from TRIM |
| VPWR, VGND, VPB | supply | pfet sources (virtual supply in adc4), nfet sources and substrate, n-well |

## Parameters

| parameter | default | range |
|---|---|---|
| kind | unit | unit, offset |
| stages | 2 | 2 where the tap node rises at a conversion, 3 where it falls |
| bits | 4 | 1 to 5 |
| base, ballast | 5, 16 units | 1 to 16 and 1 to 32, as wide devices under 20 um |
| wn, wp (L ln, lp) | 2, 4 um (0.15) | kit limits |
| wn_unit, wp_unit (L ln_unit, lp_unit) | 0.42, 0.84 um (0.4) | kit limits |
| wn_buf, wp_buf, wn_drive, wp_drive | 1.26, 2.52, 1.26, 2.52 um | kit limits |
| guard | both | both, none |

## Cells

| cell | parameters | area (um2) |
|---|---|---|
| vdcell | defaults | 1754 |
| vdcell_odd | stages 3 | 1832 |
| vdcell_offset | kind offset, stages 3 | 19946 |
| vdcell_min | bits 1, base and ballast 1, every device at its minimum | 148 |
| vdcell_max | bits 5, base 16, ballast 23, long units and wide switches | 5737 |
| vdcell_unequal | unequal nfet and pfet sizes | 1786 |

All six pass DRC, LVS and extraction in `signoff run signoff/tdlib.toml` and the guard check. The
areas are the command's figures. The offset cell alone is as large as the architecture's whole area
stretch row (20,000 um2), because each of its nine slices is as tall as the 13.4 um pfet ballast.

## Benches

- benches/tdlib/vdcell.sp: a cell behind two cells and ahead of two more, every tap on a flip-flop,
  td of the rising and falling output at codes 0 and 15, the two ends that the reach rows read; the
  VTC pair at 200 mVppd for the target td (span over 16); the idle current with VPWR at VSS and VPB
  on the supply at both trim ends.
- benches/tdlib/study/vdcell.sp, outside CI: the former bench, with one cell ahead of the cell under
  test, td at all 16 codes, the trim step and full scale, and the offset cell driven from the same
  edges.
- benches/tdlib/vdcell_spread.sp: the same unit cell at code 8, for the spread of td and of the
  buffer skew under mismatch.
- benches/tdlib/vdline.sp, written by tools/vdline_deck.tcl: the offset cell, 14 unit cells, a 16th
  cell as load, 15 flip-flops with an inverter on each Q. It measures the VTC's span, searches both
  codes bit by bit on the tap skews of one conversion, then runs seven conversions and writes the pin
  edge times of every tap. benches/post/vdline.tcl places the thresholds and gives DNL, INL, offset
  and the odd and even pattern.

## Results

Figures of the extracted defaults from `signoff run signoff/tdlib.toml`. The td, trim step and full
scale rows and the reach of the former bench, with one cell ahead of the cell under test, come from a
clean clone (.ci/run on 6 cores) at the commit that added the bisection study. The target td, the
reach with two cells ahead, as the bench now has it, and the line rows come from the run on the tree
of the commit that gave vtc_pair its ramp load nfet, whose span sets the target. Two cells ahead
read the reach at the low end up to 11 % higher, so a cell in a line has less room under that row
than the former bench showed.

| figure | tt | ss_hot | ff_cold | ff_hot | row |
|---|---|---|---|---|---|
| target td, VTC span / 16 (ps) | 14.17 | 14.23 | 13.37 | 10.43 | |
| td at code 0, rise / fall (ps) | 45.8 / 46.4 | 58.8 / 64.3 | 34.1 / 30.8 | 35.4 / 44.4 | |
| td at code 15, rise / fall (ps) | 6.6 / 6.5 | 9.3 / 9.8 | 4.5 / 4.1 | 4.7 / 5.5 | |
| reach, high / low, former bench | 3.20 / 0.46 | 4.27 / 0.71 | 2.20 / 0.32 | 3.44 / 0.54 | |
| reach, high / low, two cells ahead | 3.09 / 0.51 | 4.22 / 0.70 | 2.18 / 0.38 | 3.41 / 0.53 | at least 1 / at most 1 |
| trim step at the target, rise / fall (% of td) | 14.3 / 14.3 | 11.2 / 11.8 | 15.7 / 18.1 | 14.8 / 13.2 | |
| full scale after the trim search (mVppd) | 220 | 209 | 210 | 218 | |
| idle current (nA) | 0.24 | 0.34 | 0.25 | 0.34 | at most 5 |
| line codes, nfet / pfet, searched at the corner | 6 / 9 | 10 / 12 | 4 / 6 | 8 / 9 | |
| line LSB (ps) | 15.1 | 14.6 | 13.9 | 10.7 | |
| line DNL (LSB) | 0.032 | 0.032 | 0.129 | 0.045 | at most 0.5 |
| line INL (LSB) | 0.032 | 0.028 | 0.119 | 0.066 | |
| line offset (LSB) | -0.10 | -0.15 | -0.01 | -0.05 | within 0.25 |
| odd and even (LSB) | 0.017 | 0.025 | 0.132 | 0.008 | |
| latency (ps) | 1391 | 1723 | 1102 | 1136 | at most 950 |
| energy a tap, full scale near Nyquist (fJ) | 581 | 528 | 633 | 675 | at most 227 |
| energy a tap, DC (fJ) | 534 | 486 | 579 | 625 | |

The line codes differ by corner, and each pair holds only at the temperature and supply of its
search. Codes searched at 27 C and 1.8 V and then held make the line LSB much shorter than the VTC
span over 16 at -40 C and much longer at 85 C, so the full scale falls well under adc4's 200 mV input
range when cold. The trim search must therefore run again whenever the temperature or the supply
moves, not once at test.

| figure under mismatch, 30 seeds at tt | value | row |
|---|---|---|
| sigma of the mean of the rising and falling td, code 8 | 0.67 ps | at most 0.7 |
| sigma of the buffer skew | 2.5 ps | at most 0.7 |
| line DNL, 3 seeds | 0.19 to 0.35 LSB (rms over the 14 codes 0.12 to 0.18) | at most 0.5 each |

The td row takes the mean of one vdcell's rising and falling td. A tap uses one edge of each cell,
and a single edge spreads more than the mean: vdcell's rising td and vdcell_odd's falling td, the
edge its taps use, each spread by more than the 0.67 ps, and the falling one by more than 0.7 ps.

The line holds its DNL row on the 3 sign-off seeds, but not on every mismatch sample: other samples
of the same extracted line, each trimmed by the project's own search, go over 0.5 LSB. The tap
buffers' skew spread (2.5 ps against 0.7, open) adds to every threshold, and it also misleads the trim
search, which reads td from the tap skews, so a sample can be trimmed to codes well away from its
best. The line DNL is therefore met at the four corners without mismatch, and adc4's DNL row stays
listed as not built.

The latency, energy and buffer skew spread rows are open in signoff/pending with their attempts.
Without the flip-flops' offsets the line thresholds leave out a shift common to all taps, 0.01 to
0.03 ps at the corners (saff datasheet).

## Fault

vernier_starving_nfet (tests/faults/vernier_starving_nfet.patch) replaces the seventh cell of the
line by vdcell_odd_slip, whose starving nfets are 4 um long instead of 0.4 um in both views. The
[[fault]] entry runs the line DNL row at every corner. The patched line reads 0.502, 0.35, 0.57 and
0.28 LSB at tt, ss_hot, ff_cold and ff_hot, so the fault is caught at tt, by 2 mLSB, and at ff_cold
(run on the tree of the commit that gave vtc_pair its ramp load nfet). A first form of
the patch drew only the base nfet one unit wide and read 0.36 to 0.68 LSB, also over the row at
ff_cold alone. The trim search takes part of the slip back, because it sets the codes on the mean
of the seven falling cells. A fault caught at every corner is still to be found.
