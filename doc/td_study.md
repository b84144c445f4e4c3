# td study: the Vernier delay cell

## Design

A unit cell holds a start element and a stop element of one structure. Each is a single inverter
whose nfet and pfet sources reach their rails through a bank: a base device that is always on,
binary groups of trim units (bit b has 2^b units of 0.42/0.4 um nfet and 0.84/0.4 um pfet) and a
ballast device. The stop element has every bank device on. The start element has its ballast off
and its trim units on TRIM (nfets, the falling edge) and TRIMB (pfets, low is on, the rising edge),
so it is slower than the stop element by td. Each element output drives a tap buffer of two or three
inverters that gives the flip-flop a rising edge on START_TAP and STOP_TAP.

| parameter | default | chosen from |
|---|---|---|
| switch nfet / pfet | 2/0.15, 4/0.15 um | the 2/4 um element of the architecture's latency count |
| trim bits | 3 | the targets lie at codes 1 to 7 (below) |
| base | 5 units | td at code 0 over the target at ff_cold, the corner that needs the most range |
| ballast | 16 units | element delay at ss_hot (below) |
| tap buffer | 0.42/0.84 um, then 0.84/1.68 um | line load of one small inverter |

The offset cell is eight exchanged pairs (stop elements on START, start elements on STOP) and one
pair in line order. Its inner nodes each drive an inverter as large as the first buffer stage, so
that its elements see the load of a line element. The last pair is in line order because a tap
buffer fed by a start element switches later than one fed by a stop element, through the slower
edge, and the first tap must carry that skew as every other tap does. With seven exchanged pairs and
no inner loads the first tap would sit 2 to 3 LSB from its neighbour.

## Element size and ballast

All figures in this section are from `signoff sim` on the schematic views with the kit models, a
chain of four cells with 8 fF on every tap, code 4 on both banks unless named.

| ballast (units) | element delay at ss_hot, rise / fall (ps) | 21 elements (ps) |
|---|---|---|
| 8 | 41.4 / 40.5 | 860 |
| 16 | 38.5 / 37.4 | 797 |
| 23 | 36.9 / 35.6 | 763 |

The line's latency row is 950 ps at ss_hot with 15 td on top of 21 elements, so it needs an element
under 35 ps there. A larger ballast also slows the start element less at high codes and makes the
bank wider, and at 23 units the pfet ballast is 19.3 um, near the kit's 20 um device. We chose 16.

## Trim bits and step

| corner | target td (ps) | td at code 0, rise / fall | td at code 7, rise / fall |
|---|---|---|---|
| tt | 14.4 | 30.6 / 29.2 | 8.4 / 8.6 |
| ss_hot | 13.8 | 38.0 / 40.8 | 11.4 / 12.5 |
| ff_cold | 14.0 | 23.9 / 19.0 | 6.0 / 5.5 |

The targets are the VTC spans over 16 from the vtc_pair datasheet. A fourth bit would only add codes
under code 7's td, where no corner needs one.

The step between codes near the target is 2 to 3 ps, 15 to 20 % of td. A finer step needs the base
and the trim units to carry more of the element's current in smaller parts, and every unit adds its
junction and gate capacitance to the tail node. A run with 24 units of 0.42/4 um on each tail gave
less td than 16 units of 0.42/1 um, because the tail then holds more charge than the load and the
element is no longer starved. With a 3-bit bank the trim search keeps the smallest td that is not
under the target, so the full scale lands between 200 and about 240 mVppd. The line bench at tt
on the schematic chose 14.4 and 14.9 ps for a target of 12.4 ps (full scale 235 mVppd). This costs
ENOB and is named for the adc4 enob bench.

## Tap buffers

The START element's edge is slower than the STOP element's, so the START buffer switches later. On
the schematic at code 4 and tt the buffers add -10 ps of skew at a rising tap and -4.5 ps at a
falling one, and the switching point of the first stage (pfet 0.84 to 2.1 um) moves it by under
0.7 ps. The common part shifts every threshold alike and the offset cell's own error of about
-0.6 LSB cancels most of it: the line bench reads an offset of 0.02 LSB at tt. The alternating part
is an odd and even pattern in the pin skews, which the trim search removes by setting the two codes
apart (at tt it chose nfet code 1 and pfet code 6).

Under mismatch (30 seeds at tt, schematic, `signoff sim ... --samples 30`) the buffer skew spreads by
6.8 ps, against 0.7 ps in the budget, and by 6.5 ps with 8 fF in place of the flip-flops. td itself
spreads by 0.65 ps. The buffer spread is far larger than the Vt spread of a 0.42/0.15 um inverter
over the START edge's slope would give; we have not found its cause yet.

## Line

The line bench holds the offset cell, 14 unit cells, a 16th cell as the load of the last one and 15
flip-flops. It measures the VTC's span at the same corner, searches both trim codes bit by bit on
the tap skews of one conversion at dT = 0, then runs seven conversions and writes the pin edge
times of every tap. benches/post/vdline.tcl places each threshold between the two dT values whose
skews bracket zero. The flip-flop's own offset is left out, because at a corner it is common to all
taps (0.01 to 0.03 ps in the saff datasheet). The comparison with direct bisection is not run yet.

| figure (schematic) | tt | ss_hot |
|---|---|---|
| target td (ps) | 12.4 | 12.2 |
| codes nfet / pfet | 1 / 6 | 3 / 7 |
| LSB (ps) | 14.9 | 15.8 |
| DNL (LSB) | 0.097 | 0.123 |
| INL (LSB) | 0.121 | 0.108 |
| offset (LSB) | 0.020 | -0.020 |
| odd and even (LSB) | -0.074 | 0.182 |
| latency (ps) | 924 | 1129 |
| energy a tap, full scale at Nyquist / DC (fJ) | 277 / 261 | 249 / 234 |

At ss_hot the pfet code runs out at 7, so the rising td stays at 17.1 ps against 14.2 ps falling and
the odd and even pattern is 0.18 LSB. The latency misses 950 ps at ss_hot by 180 ps, of which the
wider LSB takes 15 td x 3.5 ps = 53 ps. The flip-flop takes 140 to 181 fJ of the tap's energy
(saff datasheet), so the tap cannot meet 227 fJ until the flip-flop does.

## Not done yet

- Extracted figures of every bench at the four corners (the sign-off run), the crossings, the
  hand calculation of one td (t = C dV / I of the start element), sigma(DNL) from the spreads
  against the line under mismatch, and the comparison of the edge-time thresholds with direct
  bisection.
- The cause of the buffer skew spread.
