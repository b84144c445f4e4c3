# td study: the Vernier delay cell

The line's time LSB td is the delay difference of a start element and a stop element of one
structure. Each is a single inverter whose sources reach the rails through a bank: a base device
that is always on, binary groups of trim units (bit b has 2^b units of 0.42/0.4 um nfet and
0.84/0.4 um pfet) and a ballast device. The stop element has every bank device on. The start
element has its ballast off and its trim units on the nfet code (TRIM, falling edge) and the pfet
code (TRIMB, rising edge). The vdcell datasheet lists ports, cells and the sign-off figures. This
note gives the reasons for the sizes.

| choice | value | from |
|---|---|---|
| switches | 2/0.15 and 4/0.15 um | the 2/4 um element of the architecture's latency count |
| trim | 4 bits on each bank, codes set apart | range at every corner after extraction, and the odd and even pattern |
| base | 5 units | td at code 0 over the target at ff_cold, the corner that needs the most |
| ballast | 16 units | element delay at ss_hot |
| tap buffer | two or three inverters of 1.26/2.52 um | spread of the buffer skew |
| offset cell | 8 exchanged pairs and 1 in line order, loads on every other inner node | offset of the line's thresholds |

## Element size and ballast

The figures of this section come from `signoff sim` on the schematic views: a chain of four cells
with 8 fF on every tap, code 4 on 3 bits.

| ballast (units) | element delay at ss_hot, rise / fall (ps) | 21 elements (ps) |
|---|---|---|
| 8 | 41.4 / 40.5 | 860 |
| 16 | 38.5 / 37.4 | 797 |
| 23 | 36.9 / 35.6 | 763 |

The latency row is 950 ps at ss_hot with 15 td on top of 21 elements, so the element must stay
under about 35 ps there. A larger ballast helps less and less, and at 23 units the pfet ballast is
19.3 um wide, next to the kit's 20 um device. We chose 16. After extraction the elements are much
slower, because each tail carries 4.4 fF (nfet) and 7.1 fF (pfet) of the kit devices' own strips
and the line node carries 3 fF of wiring. The line's latency is 1.72 ns at ss_hot and this row
stays open.

## Trim bits and step

A bank of base and trim units makes td a hyperbola in the code: the step between two codes is the
change of one unit's current over the square of the bank's. Near the targets the step is 11 to 18 %
of td after extraction (vdcell datasheet). A finer step needs more and smaller units, and every unit
adds junction and gate capacitance to the tail node. One run on the schematic with 24 units of
0.42/4 um per tail gave less td than 16 units of 0.42/1 um, because the tail then holds more charge
than the load and the element is no longer starved. The trim search keeps the smallest td that is
not under the target, so the full scale lands between 200 and 220 mVppd after extraction (209 to
220 mVppd at the four corners). That costs up to 0.1 bit of ENOB against a 200 mVppd full scale,
which the adc4 enob bench must carry.

With 3 bits the codes ran out at ss_hot after extraction: the largest code left td at 1.25 times
the target. A fourth bit added the codes above 7. The odd and even pattern needs the nfet and the
pfet codes set apart, because the tap buffers switch through edges of different shape on rising and
falling taps. The line bench chose nfet and pfet codes 3 apart at tt and 2 apart at ss_hot.

## Tap buffers

The START element's edge is slower than the STOP element's, so the START buffer switches later, by
13 to 31 ps in the extracted cell (buf_skew_ps of the former vdcell bench, now benches/tdlib/study/vdcell.sp). This common part shifts every
threshold alike. The spread of the skew under mismatch is what the DNL sees, and it came out far
larger than the budget's 0.7 ps.

| attempt | first stage, last stage (um) | sigma of the buffer skew (ps) |
|---|---|---|
| 1, schematic | 0.42/0.84, 0.84/1.68 | 6.8 |
| 1, extracted | 0.42/0.84, 0.84/1.68 | 13.3 |
| 2, schematic | 0.84/1.68, 0.84/1.68 | 2.4 |
| 3, schematic | 1.26/2.52, 1.26/2.52 | 1.6 |
| 3, extracted (the defaults) | 1.26/2.52, 1.26/2.52 | 2.5 |
| 4, schematic | 1.68/3.36, 1.68/3.36 | 1.3 |

Schematic figures come from `signoff sim ... vdcell_spread --samples 30` on netlists of each size,
extracted ones from `signoff run signoff/tdlib.toml`. The first stage's delay spreads by 4.7 ps on
START and 3.3 ps on STOP in attempt 1, about a tenth of its 36 to 52 ps, and the second stage by 1.4
and 1.0 ps. A sensitivity run with 10 mV on single gates moved the skew by 0.8 ps for the START
buffer's first nfet and by 0.3 to 0.5 ps for the others, and under 0.1 ps for any bank device. The spread
falls about as the inverse root of the buffer area, so 0.7 ps would need about 13 times the area of
the defaults on every tap node, against a line node that carries about 27 fF now. We kept 1.26/2.52
um, with which the line's DNL holds 0.5 LSB on the 3 sign-off seeds (0.19 to 0.35 LSB) but not on every
mismatch sample (vdcell datasheet, Results).

## Offset cell

| attempt | offset cell | offset (LSB) |
|---|---|---|
| 1, schematic | 7 exchanged pairs | error of the cell +1.6 |
| 2, schematic | 7 exchanged pairs, a load on each inner node | error of the cell +0.4 to +0.6 |
| 3, schematic | 8 exchanged and 1 in line order, a load on each inner node | error of the cell -0.45 to -0.70 |
| 3, extracted | the same, small buffers | error of the cell -0.96 to -1.27, line -0.19 to -0.25 |
| 4, extracted | no inner loads, the default buffers | error of the cell +1.0 to +1.35, line +1.08 to +1.21 |
| 5, extracted | loads on every other inner node (the defaults) | error of the cell -0.52 to -0.70, line -0.04 to -0.15 |

The row is judged on the line, whose thresholds carry the offset cell and the common buffer skew
together. The exchanged pairs must see the node loads of the line's elements, and the first tap's
buffers must be fed by a start element on START as every other tap's are, or the first code is 2 to
3 LSB off its width. The last pair is therefore in line order.

## td by hand

For code 8 at tt on the extracted cell (benches/tdlib/study/vdcell_hand.sp, `signoff sim` with the
extracted netlists) the START output node carries 27.4 fF, measured with a ramp up and a ramp down
through 0.9 V. With the inputs high and the outputs held at 0.9 V the start element sinks 597 uA and
the stop element 764 uA. Then t = C dV / I gives 41.2 ps for the start element and td = C dV (1/I1 -
1/I2) = 9.0 ps, against 14.0 ps from the bench. The bench's input edges are slow and the element's
current is still rising while its output crosses the middle, which the hand figure leaves out.

## DNL from the spreads

At tt under mismatch the sign-off run gave 0.67 ps for the mean of a cell's rising and falling td (a single edge spreads more), 2.5 ps for the buffer skew, and the saff
datasheet 0.77 ps for the flip-flop. A code width carries one td and the difference of two taps'
buffer skews and flip-flop offsets, so its spread is sqrt(0.67^2 + 2 (2.5^2 + 0.77^2)) = 3.8 ps,
0.25 LSB at tt's 15.1 ps and 0.35 LSB at ff_hot's 10.7 ps if the spreads in ps hold there. The
largest of 14 such widths would reach about 0.5 LSB at tt. The line bench under mismatch reads 0.19
to 0.35 LSB on its 3 seeds, with an rms over the 14 codes of 0.12 to 0.18 LSB against the 0.25 LSB
of the estimate, but other trimmed samples of the same line go over 0.5 LSB, so the 3 seeds are few
rather than the estimate pessimistic. The buffer skew spread also misleads the trim search, which
reads td from the tap skews.
The mismatch runs are at tt only. The ff_hot case is not run.

## Line

The line bench holds the offset cell, 14 unit cells, a 16th cell as the load of the last one and 15
flip-flops. The thresholds come from the pin edge times of conversions at dT = -200, -100, 0, +100
and +200 ps. The flip-flop's own offset is common to all taps at a corner and is left out.

We compared the edge-time threshold of tap 8 at tt with a direct bisection on the flip-flop's output
(benches/tdlib/study/vdline_bisect.sp, written by `tclsh tools/vdline_deck.tcl bisect 8`, run with
`signoff sim` on the extracted cells after the same trim search, codes 6 and 9). Eight steps from
+-40 ps found -2.34 ps after Q = 0 and -1.41 ps after Q = 1, to 0.31 ps (1/48 LSB). The edge-time
threshold from the line bench is -1.35 ps, 0.53 ps (0.035 LSB) above the mean of the two. The
difference is the flip-flop's hysteresis of +-0.47 ps here and its offset, which the edge-time
method leaves out. Both are nearly the same for every tap, so the DNL moves by much less than this,
but each threshold also moves by about 0.03 LSB with the tap's last decision.

The latency at ss_hot is 1.72 ns against the 0.95 ns of the chain budget. The chain of the
architecture (2.47 ns at ss_hot) does not close with it, and neither does the enable time. The
energy a tap is 528 to 675 fJ against 227 fJ, of which the flip-flop takes 140 to 181 fJ. Both rows
are open, and the adc4 budgets must be recounted before adc4 is built on this line.

## Not run yet

- The crossing runs (ss at -40 C and 1.71 V, ff at 85 C and 1.71 V) of the vdcell and line benches,
  and the latency at the slow, cold crossing.
- A direct bisection of more than one tap, and at a corner other than tt.
- Mismatch at ff_hot.
