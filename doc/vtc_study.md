# VTC study

The VTC pair turns VINP - VINN into the time between START and STOP. Each half precharges its ramp
node while CLK is low. At the rising CLK edge the ramp discharges through the clock nfet into the
tail, where two input fingers and a bias device beside them sink the current. The sharpening
inverter makes an edge of the ramp, and a buffer and an output inverter drive the first Vernier
element. A higher input discharges its ramp faster, so START leads STOP by a delay that grows with
VINP - VINN. The sizes, the bias and the input common mode were chosen at 500 MS/s as the
reference report does in its section 3.2.

The targets come from the architecture's budgets. 16 td of the Vernier line must span 200 to 210
mVppd with td between 10 and 15 ps, so the span at 200 mVppd must lie between 160 and 240 ps at each
corner. The span must be linear within 0.25 LSB, and the pair's skew is part of the 0.5 LSB
systematic offset allotment. The VTC and its bias have 0.8 pJ a conversion at 1.89 V, and the chain
latency budget gives the VTC 0.45 ns from CLK to STOP at full scale at ss_hot.

## Runs

Every table below is printed by `tclsh tools/vtc_study.tcl TABLE`, with `-extracted` for the tables
over the corners. Each parameter set is drawn by the generator and extracted with Magic as the
sign-off does, and benches/tdlib/vtc_pair.sp is simulated on it. The ramp table alone runs the
schematic netlist. The LSB is the span over 16, the energy is drawn from VPWR and VPB in one period
at zero input, and parameters not named are the generator's defaults. The tables were run with the
former sharpening stage as defaults: a 1/2 um sharpening nfet and no load nfet, a 4 um clock pfet,
an 8 um clock nfet and 5.5/1.5 um fingers. Run again, the tool takes the present defaults for the
parameters a table does not name, so it does not print these tables. The section Sharpening stage
gives the present design, and its sign-off figures are in the vtc_pair datasheet, Results. The
study's figures differ slightly from the sign-off's (span within 1 ps, latest edge within 5 ps,
energy within 0.02 pJ), because the sign-off also extracts the csinv_both loads.

## Input common mode

The input fingers discharge the ramp, so their overdrive sets both the gain and its spread over the
corners. A lower common mode gives more gain for the same delay, but the current of a device near
threshold falls steeply at -40 C in the ss model. A higher one gives a flat but small gain.

| common mode | span tt | ss_hot | ff_cold | ff_hot | ss, -40 C | latest edge at ss_hot |
|---|---|---|---|---|---|---|
| 0.90 V | 309.0 | 301.5 | 297.0 | 210.8 | 492.3 | 685 |
| 0.95 V | 229.8 | 220.0 | 224.2 | 165.2 | 340.5 | 596 |
| 1.00 V | 171.5 | 162.1 | 168.4 | 130.0 | 238.3 | 532 |

Spans are in ps over 200 mVppd and the latest edge in ps after CLK (table cm). We chose 0.95 V. At
0.90 V the span leaves the 160 to 240 ps window at every corner but ff_hot, and at 1.00 V ff_hot
falls under 160 ps. The input range at 0.95 V is given below.

## Input device size

Each half has two input fingers in a common-centroid row. With the common mode fixed, the width sets
the current and with it the delay and the span, and the length sets how far the device sits from
velocity saturation.

| fingers (W/L, um) | span tt | ss_hot | ff_cold | ff_hot | worst INL (LSB) | latest edge at ss_hot |
|---|---|---|---|---|---|---|
| 4.5/1.5 | 270.4 | 270.2 | 253.1 | 194.0 | 0.066 | 692 |
| 5.5/1.5 | 229.8 | 220.0 | 224.2 | 165.2 | 0.074 | 596 |
| 6.5/1.5 | 195.2 | 180.2 | 197.1 | 140.9 | 0.088 | 527 |
| 3.7/1 | 295.9 | 306.9 | 269.3 | 214.1 | 0.081 | 729 |
| 7.3/2 | 173.5 | 148.9 | 182.2 | 121.4 | 0.087 | 483 |

(table size). The largest span over the smallest is 1.39 to 1.50 for every size, so the size
mostly moves the window. 5.5/1.5 um puts it between 165 and 230 ps, 3 to 4 % inside each end.
Shorter fingers (3.7/1) give more span for the same current and longer ones (7.3/2) less. Wider
fingers are faster but pull ff_hot under 160 ps, and narrower or shorter ones push the other
corners over 240 ps.

## Bias device

The bias device sits beside the input fingers with its gate at VBIAS, which adc4 ties to the supply,
and an enable nfet in series, so EN low cuts it. Its current does not depend on the input, so it
lowers the relative change of the discharge current, and with it the gain and the compression of
the transfer. It runs in strong inversion and carries more current when cold, which offsets part of
the cold rise of the span.

| bias device (W/L, um) | span tt | ss_hot | ff_cold | ff_hot | ss, -40 C | worst INL (LSB) |
|---|---|---|---|---|---|---|
| off (VBIAS at 0 V) | 353.0 | 306.2 | 401.7 | 253.0 | 537.0 | 0.117 |
| 0.6/2 with EN at 0 V | 295.4 | 252.2 | 344.5 | 198.7 | 481.7 | 0.111 |
| 0.6/2 | 229.8 | 220.0 | 224.2 | 165.2 | 340.5 | 0.074 |
| 1/2 | 181.8 | 177.9 | 169.8 | 131.9 | 263.7 | 0.071 |
| 1/1 | 135.8 | 142.5 | 119.9 | 101.4 | 194.2 | 0.065 |

(table bias). Without the bias the ratio of the largest to the smallest span at the four corners is
1.59, with 0.6/2 um it is 1.39, and the worst INL falls from 0.117 to 0.074 LSB. Larger bias devices lower the span further,
which the input fingers would have to make up with more delay. We chose 0.6/2 um. With EN low the
bias branch carries no DC current and the span rises towards the VBIAS at 0 V case. The remaining
difference is the charge that the foot node takes through the bias device at each conversion.

## Input range

| differential input | tt | ss_hot | ff_cold | ff_hot | ss, -40 C, 1.71 V | ff, 85 C, 1.71 V |
|---|---|---|---|---|---|---|
| +-100 mV | 229.8 / 0.059 | 220.0 / 0.074 | 224.2 / 0.045 | 165.2 / 0.047 | 340.5 / 0.080 | 171.5 / 0.062 |
| +-150 mV | 351.5 / 0.106 | 337.7 / 0.129 | 342.0 / 0.094 | 251.3 / 0.078 | 526.8 / 0.169 | 262.4 / 0.109 |
| +-200 mV | 481.3 / 0.184 | 464.7 / 0.219 | 466.3 / 0.156 | 341.4 / 0.129 | 732.0 / 0.284 | 359.0 / 0.180 |

Each entry is the span in ps over that range and the INL against its own end-point line, in LSB of
that span over 16 (table range). At 0.95 V common mode the pair stays within 0.25 LSB over +-200
mV at each of the four specified corners, twice the full scale of adc4, and over +-150 mV at the
crossings. The span grows by 1.5 times from +-100 to +-150 mV, so the transfer is close to linear
well beyond the full scale.

## Mismatch

Under device mismatch the zero-input skew of the former stage spread by 3.4 to 4.6 ps, and most
of it came from the sharpening inverter, not from the input pair. Its pfet turns on once the ramp
has fallen by its threshold, and the sharpened node then charges while the ramp keeps falling, so a
shift of its threshold moves the edge by a good part of what the same shift at an input finger
does, and its threshold spread is larger.

| devices (both halves) | sigma of skew (LSB) | share of variance |
|---|---|---|
| sharpening pfet | 0.141 | 57 % |
| input nfet | 0.091 | 24 % |
| buffer nfet | 0.076 | 16 % |
| output pfet | 0.027 | 2 % |
| all others | 0.025 | 1 % |
| all devices | 0.188 | |

(table sensitivity, a 2 mV gate offset on each device of the extracted design in turn, times the
device's threshold sigma from the kit's coefficient). The sum, 0.19 LSB, falls short of the 0.24 to
0.32 LSB of the Monte Carlo runs below, because the kit's mismatch model also varies voff and the
oxide thickness, but it shows where the spread comes from.

| design | mean span (ps) | sigma (LSB) | 3 sigma (LSB) | sigma (ps) |
|---|---|---|---|---|
| first sizing (clock pfet 2, clock nfet 16, input 7.6/1.5, sharpening 0.5/1 and 10/0.8, buffer 2/4) | 250.0 | 0.282 | 0.847 | 4.41 |
| larger sharpening nfet (1/2) and clock pfet (4), clock nfet 16, input 7.6/1.5, sharpening pfet 10/0.8, buffer 2/4 | 314.9 | 0.176 | 0.528 | 3.46 |
| former stage, chosen before the device voltage row | 229.9 | 0.236 | 0.708 | 3.39 |
| common mode 0.90 V, input 8/1.5, sharpening pfet 6/0.5 | 204.5 | 0.268 | 0.803 | 3.42 |

(table mismatch, seeds 1 to 30 at tt for every design). The spread in ps hardly moves between the
designs, so the spread in LSB falls only as the span grows. The second design comes closest, but its
span is 236 to 314 ps at the four corners and its energy 1.05 pJ at ff_hot (table attempts), so it
breaks the span and energy rows to miss the mismatch row by less. The first design gave no second
STOP edge at ss_hot (table attempts). In an earlier run of the same sizes both outputs were still
high at the end of the 1 ns CLK low phase there, because its 2 um clock pfet did not finish the
precharge, so the former stage had a 4 um one.

The sign-off run of the former stage gave 1.02 LSB at three sigma with its 30 seeds. Three blocks
of 30 seeds on the study's netlist give 0.236, 0.282 and 0.321 LSB of spread (table seeds), so 30
samples fix the spread only to about 15 %, and the spread of the design is near 0.28 LSB. Either way the row (three sigma within 0.5 LSB) is not met. Cutting
the spread needs a larger ramp capacitance or a larger sharpening inverter, and both cost energy at
the rate of the second design, so the row stays open in signoff/pending.

The present stage (section Sharpening stage) spreads by 0.21 LSB (3.0 ps) on the sign-off's 30
seeds, three sigma 0.63 LSB, and the row's figure, the mean plus three sigma, is 0.58 LSB. The
sensitivity table was not run on it, so which device's share fell is not known.

## Energy

The former stage took 0.56 to 0.74 pJ a conversion over the four corners in its sign-off run, and
the present one takes 0.52 to 0.67 pJ, the most at ff_hot, against the 0.8 pJ row. The ramp swings from rail to rail every conversion, and its
capacitance is mostly the sharpening pfet's gate, the clock devices' drains and the tail that shares
its charge at the CLK edge. The energy follows those devices: the first sizing, with a 16 um clock
nfet and a 10/0.8 um sharpening pfet, takes 0.95 pJ at ff_hot, and the design with the larger
sharpening nfet 1.05 pJ (table attempts).

## Latency

The latest output edge comes 612 ps after CLK at ss_hot and 680 ps at ss, -40 C, 1.71 V in the
sign-off and crossing runs of the present stage, against the 0.45 ns that the chain latency budget gives the VTC. No
sizing of this structure that keeps the span window met stays under 0.45 ns at ss_hot (tables cm,
size and bias). The chain then needs
about 2.45 ns instead of 2.3 ns, and the enable time about 4.85 ns of its 5 ns. This is R20 in the
design review.

## Span against a hand calculation

This section was worked on the former stage. The present one has the same 11.8 fF on the ramp in
the gate of its load nfet, which has the sharpening nfet's former size, in place of the sharpening
nfet's gate.

The ramp of one half discharges from VDD to the sharpening inverter's threshold in t = C dV / I.
benches/tdlib/study/vtc_current.sp, run with ngspice at tt, gives the discharge current of one half
with its ramp held at 1.29 V, the middle of its swing, the capacitances on the ramp at that voltage,
and the threshold:

- I = 138.7 uA at 0.90 V input and 202.4 uA at 1.00 V (the two ends of +-100 mV differential)
- C = 11.8 fF (sharpening nfet gate) + 7.7 fF (sharpening pfet gate) + 0.96 fF (clock nfet drain
  junction) + 0.88 and 0.73 fF (clock pfet drain) = 22.1 fF
- dV = 1.8 V - 0.796 V = 1.004 V

One half then moves by 22.1 fF x 1.004 V x (1 / 138.7 uA - 1 / 202.4 uA) = 50.4 ps between the ends
of the range, and the ramps alone span 2 x 50.4 = 100.7 ps. The schematic netlist at tt gives 106.8
ps for the ramps crossing 0.796 V (`tclsh tools/vtc_study.tcl ramp`), 6 % more. The full span of
the same run is 198.2 ps, so the sharpening inverter and the buffers add about as much again. A
slower ramp also turns the sharpening pfet on more slowly, which delays the sharpened edge further.

## Time step

The bench runs with a 5 ps maximum time step. The sign-off deck of tt
(build/signoff/tdlib/spec/vtc_pair/tt/run.sp), run again by ngspice with `tran 0.2p 4.5n 0 1p`, gave a
span of 229.816 ps against 229.815 ps, an INL of 0.0607 against 0.0612 LSB, a skew of -0.0071
against -0.0073 LSB and a latest edge of 558.3 against 558.5 ps, all well under 1 ps, in about four
times the run time. That was the former stage. On the present one, the crossing deck of ff, -40 C,
1.89 V with RC high, which gives the ff_cold figures, run the same way gave a largest device voltage
of 2.01194 V against 2.01188 V and a span of 214.117 ps against 214.064 ps.

## Sharpening stage

The ramp steps at both CLK edges, by about 1 V when the clock nfet shares its charge with the tail
and by the full swing when the clock pfet precharges it. With a 1/2 um sharpening nfet those steps
pushed sharp through the gate capacitance of the sharpening devices to 0.6 V above VPWR and 0.5 V
below VGND, where the junctions clamped it, so the buffer devices had up to 2.53 V across their
gates (2.41 V at tt) against the kit's 1.95 V. The present stage keeps the ramp capacitance in a
load nfet on VGND, drives sharp from a 2/0.15 um sharpening nfet, and precharges through a 1 um
clock pfet, with a 4 um clock nfet and 4.5 um fingers to put the span back inside its window. The
largest voltage across a device is 1.93 V at tt and 1.83 V at ss_hot, and 2.01 and 2.00 V at
ff_cold and ff_hot, where the bench's clock buffer alone takes CLK to 1.99 V. The vtc_pair
datasheet, Device voltages, gives the attempts.

## Crossings

The crossings are in the vtc_pair datasheet, Crossings. The pair works at each of them, but at ss,
-40 C, 1.71 V its span is 326 ps, so the Vernier trim must reach 20.4 ps there. Every extracted
capacitance scaled by 0.8 and 1.2 (table wiring) moves the span by at most 2.5 % and the energy at
ff_hot to 0.744 pJ, which stands in for the RC crossings that the corners' RC settings leave out.
