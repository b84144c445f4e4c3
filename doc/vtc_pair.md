# vtc_pair, the matched voltage-to-time converter pair

vtc_pair holds two equal half cells that turn a differential input voltage into the time between two
edges. Half P fires START from VINP and half N fires STOP from VINN. While CLK is low, the clock pfet
of each half precharges its ramp node. When CLK rises, the clock nfet lets ramp discharge into the
tail node, which the two input fingers and the bias branch pull towards VGND. The sharpening inverter
turns the falling ramp into an edge, and a buffer and an output inverter restore it. EN low cuts the
bias branch. Every nfet body is VGND and every pfet body is VPB.

The ramp steps at both CLK edges: it drops at once when the clock nfet shares its charge with the
tail, and it rises within about 100 ps when the clock pfet precharges it. Those steps reach the
sharpened node (sharp) through the gate capacitance of the sharpening devices. The sharpening nfet is
therefore short and strong, so it holds sharp at VGND through the ramp's fall, and the ramp
capacitance that sets the gain is a separate load nfet whose source, drain and body are on VGND. The
clock pfet is small, which spreads the precharge over about 0.5 ns and lets the sharpening pfet hold
sharp near VPWR while the ramp rises. Every device then stays within the kit's 1.95 V at tt and
ss_hot, see Results.

Both views come from `tdlib::vtc_pair`. The sizes and the bias were chosen in the VTC study, which also
holds the sweeps behind them.

## Ports

| port | function |
|---|---|
| VINP | gate of the two input fingers of half P |
| VINN | gate of the two input fingers of half N |
| VBIAS | gate of the bias nfets of both halves |
| CLK | clock, low precharges both ramps and high starts the conversion |
| EN | gate of the enable nfets, low cuts both bias branches |
| START | output of half P |
| STOP | output of half N |
| VPWR | pfet sources and the pfet dummies |
| VGND | nfet sources, the nfet dummies and both p rings |
| VPB | n-well and the n ring |

The ports stand in this order in the subcircuit line, and each is labelled once on metal in the
layout (VBIAS, EN and CLK on metal2, the others on metal1).

## Parameters

| parameter | default | device |
|---|---|---|
| wp_clk, lp_clk | 1, 0.15 um | clock pfet |
| wn_clk, ln_clk | 4, 0.15 um | clock nfet |
| wn_in, ln_in | 4.5, 1.5 um | each of the two input fingers of a half |
| wn_bias, ln_bias | 0.6, 2 um | bias nfet |
| wn_en, ln_en | 1, 0.15 um | enable nfet |
| wn_sharp, ln_sharp | 2, 0.15 um | sharpening inverter nfet |
| wp_sharp, lp_sharp | 8, 0.5 um | sharpening inverter pfet |
| wn_load, ln_load | 1, 2 um | ramp load nfet, gate on ramp, source, drain and body on VGND |
| wn_buf, wp_buf | 1, 2 um | buffer inverter, L 0.15 um |
| wn_out, wp_out | 1, 4 um | output inverter, L 0.15 um |
| guard | both | both rings, or none where the enclosing block draws them |

Every width may range from 0.42 to 20 um and every length from 0.15 to 5 um, as plain decimals on the
0.01 um grid. The buffer and output inverters have no length parameter. The parameter check refuses
anything else with a `tdlib: vtc_pair:` message and the TDLIB error code before anything is drawn,
as it does for csinv. The layout holds for the whole range, so no size has a smaller maximum.

## Layout

The cell has three rows. From the bottom, these are the input row in a p ring, the nfet row in a
second p ring that shares its bottom bar with the first, and the pfet row in an n ring inside one
n-well. Both p rings are tied to VGND and the n ring to VPB. The VPWR rail runs above the n ring and
the CLK rail above that. The rings clear every device by 0.3 um, and the n-well is 0.5 um from the p
ring below it.

Half P is drawn left of a vertical centre line and half N is its mirror image, wiring included, in
the nfet and pfet rows. From the centre outwards each half has four inverter columns (output, buffer,
sharpening, clock), with the ramp load nfet in the nfet row between the sharpening and clock columns,
and the nfet row goes on with the bias and enable nfets. As in csinv, an inverter
column has its nfet and pfet on one gate line, a gate strip joining their gate pads and an output
strip on the side towards the centre. The clock column is built the same way, with ramp on its output
strip. The signal moves inwards from column to column, each stage reaching the next across the band
between the p ring and the n ring.

- ramp is the clock column's output strip, one jumper and the sharpening column's gate strip. The
  later stage jumpers and CLK share the band at the same height, each on its own stretch, so none
  runs alongside ramp. The load nfet stands under the ramp jumper, its gate pad climbs to it, and
  both its contacts go down to the ground bar.
- CLK leaves the clock column outwards and climbs outside the rings in metal2, so it never crosses
  ramp. In the clock column the CLK and ramp strips are 0.3 um apart rather than at metal1 spacing.
- The two ramps are in the outermost inverter columns, and START and STOP are the innermost strips, at
  least 1 um apart.
- The clock nfet source is joined to the bias drain beside it and runs down past the end of the input
  row to the upper tail track. The bias source is joined to the enable drain the same way.
- VBIAS and EN are metal2 lines below every device of the nfet row, so they never run over ramp.
- Every nfet source on VGND lands on a metal1 strap over the shared bar, with a li strip and mcons
  under it. The strap is cut where the two tail wires cross the bar, and the li joins the pieces.

### Input row

The four input fingers stand P N N P in one row at one pitch, with a dummy of the same size at each
end, so both halves have their centroid on the centre line. Each finger has its drain on its outer
side, which gives each half one finger in each direction. Every drain then faces a VGND contact
across the gap, a dummy's beside a P finger and a P source beside an N finger, so the four drains
have the same surroundings. Sources go up to the ground strap and drains up to the tail tracks. The
gate pads are underneath and go down to the input tracks.

The tails run on two metal2 tracks between the input row and the ground strap, and the inputs on two
more under the gate pads. Each pair of tracks swaps levels at the centre line. Half P is on the upper
track left of the line and on the lower one right of it, and half N the other way round, so the two
halves are drawn alike apart from the crossing itself:

- Each net has the same length on each level. The upper tail track reaches the tail wire and the
  lower one the outer drain, on both sides.
- Each net has one short riser, to the level next to its finger, and one long riser, which crosses
  the other net's track.
- Both tail wires land on the upper track.

At each crossing half P steps between the levels in metal2 and half N passes over it in metal3. The
step is 0.32 um wide, which about matches what the metal3 adds to half N against VGND. The P gates
stand next to the dummies, which gives VINP about 0.07 fF more to VGND than VINN, and the metal3 of
the input crossing makes up for it.

The tail tracks are 0.52 um apart and about 0.5 um below the ground strap, which cuts their coupling
to EN, to VGND and to each other. The coupling between the two tails is one capacitor and therefore
the same seen from either half. The middle of the upper rows widens until the tail wires clear the
input row by 0.3 um, so a long input row spreads the upper rows apart (vtc_pair_long_input).

### Dummies

Every row holds devices of both halves and ends in a dummy on each side, the size of the row's
outermost device. That is the input finger size in the input row, the enable nfet size in the nfet
row and the clock pfet size in the pfet row. A dummy has its gate tied to its source and drain. These
are on VGND for the nfet dummies, and on VPWR with the body on VPB for the pfet dummies. The six dummies are in the netlist
(ndummy_input, ndummy_enable and pdummy_clock, each left and right).

### Implant spacing

Magic closes a gap in n+ or p+ implant of up to 0.37 um, and the kit's deck asks for 0.38 um. Two
diffusions 0.625 um apart therefore fail the implant spacing rule (nsdm.1 in the first random draw
below). The column placement moves a device that
would stand at that distance from its neighbour out by 5 nm. vtc_pair_mixed is a size set that hit
this case in a random draw.

### Without rings

With guard none the n-well is still drawn, but the VPB pad is not joined to it, as in csinv. Such a
cell fails nwell.4 and the latch-up rules on its own, and LVS finds its bodies untied, so no guard
none instance stands in the library list.

## Cells

vtc_pair is the instance adc4 uses, at the defaults. The others are the size sweep of the generator.
All are listed in signoff/tdlib.toml, so DRC, LVS and extraction judge them in every CI run, and the
guard check (`make guardcheck`) takes them as kind vtc_pair.

| cell | parameters (other sizes at their defaults) | size (um) | area (um²) |
|---|---|---|---|
| vtc_pair | defaults | 29.74 x 26.56 | 789.9 |
| vtc_pair_min | every W 0.42 um, every L 0.15 um | 21.82 x 11.63 | 253.8 |
| vtc_pair_max | every W 20 um, every L 5 um | 79.66 x 70.37 | 5605.7 |
| vtc_pair_unequal | input 14.5/0.15, sharpening nfet 0.42/4.2 and pfet 0.5/3.65 | 37.14 x 32.56 | 1209.3 |
| vtc_pair_clock_bias | clock pfet 3.3/0.35, clock nfet 16/0.25, bias 6.5/2.8, enable 2.4/0.6 | 33.36 x 38.56 | 1286.4 |
| vtc_pair_long_input | input 0.42/5, wn_clk 1.1, wp_sharp 1.3 | 49.37 x 16.48 | 813.6 |
| vtc_pair_tall_bias | bias 20/0.15, enable 12.35/1.77, clock nfet 0.42/0.15, clock pfet 7.13/2.41, wn_out 3.07, wp_out 0.63, wn_buf 5.59 | 36.86 x 42.87 | 1580.2 |
| vtc_pair_mixed | clock pfet 1.26/5, clock nfet 1.82/0.21, input 0.55/0.22, bias 0.81/0.2, enable 3.15/3.42, sharpening nfet 2.74/0.3 and pfet 9.74/0.69, wn_buf 5.05, wp_buf 0.76, wn_out 13.1, wp_out 0.78 | 49.13 x 33.45 | 1643.4 |

Sizes are W/L in um. The size and area are the bounding box of the top cell in build/gds/CELL.gds
after `make`, which is also the CELL.area_um2 figure that `signoff run` prints.

Three random draws of 40 sets each were taken outside CI. `tclsh tools/draw_vtc_pair.tcl SEED 40
FOLDER` wrote the instance files, which were built and judged in a scratch copy of the tree whose
library list held only them, through `make`, `signoff run --only drc,lvs,pex` and the guard check.
Two draws took every W and L log-uniformly within its range, rounded to 0.01 um (seeds 4711 and
90210), and one put every size at either end of its range (seed 31337, option ends). All 120 cells
were clean. Before the implant step, 2 of the 40 cells of the first draw failed nsdm.1, and its cell
17 is vtc_pair_mixed. A guard none cell built alongside failed the guard check, as it must. The
draws were taken again with the crossed tracks of the input row, and all 120 cells were clean and
passed the symmetry check below. They were taken a third time with the ramp load nfet, whose W and L are drawn
as well, so every set differs from the earlier draws of the same seed. All 120 cells were clean in
DRC, LVS and extraction and passed the guard check and the symmetry check.

## Symmetry check

The two halves must load their nets alike, because any difference in the tail or ramp capacitance
shows up as skew at zero input. tools/pair_symmetry.tcl reads an extracted netlist with named nets
and compares the halves. For every pair of corresponding nets (tail, ramp, foot, sharp and mid with
_p and _n, START and STOP, VINP and VINN) it sums the capacitance of each net to every other net, and
compares it with the partner's capacitance to the same net. A net of the other half stands for its
own partner, so tail_p to ramp_n is compared with tail_n to ramp_p. The totals of the two nets are
compared too.

Two values match when they differ by no more than 2 % of the larger one or 0.05 fF, whichever is
larger. The check exits with 1 on a mismatch or a missing net, and with 2 on a netlist it cannot
read. It is not part of `make test` or CI yet. These commands run it on the default cell:

```
make
signoff extract signoff/tdlib.toml vtc_pair --to build/pex
tclsh tools/pair_symmetry.tcl build/pex/vtc_pair.spice
```

`-table` prints every comparison and `-cell NAME` picks one subcircuit of a netlist that holds
several. `-pairs saff` compares the two sides of saff instead, with D and CLK, Q and QB and the nets
ending in _d and _c as its pairs. The cases of the check itself are in tests/pair_symmetry.test and run with the other unit
tests.

Every vtc_pair cell of the library passes, checked on the netlists of `signoff extract
signoff/tdlib.toml` for the eight cells at the sizes in the table above. The default cell has these
wiring capacitances:

| capacitance (fF) | half P | half N |
|---|---|---|
| tail to VGND | 3.14 | 3.15 |
| tail to ramp | 0.66 | 0.66 |
| tail to its input | 0.64 | 0.67 |
| tail to VBIAS | 0.22 | 0.22 |
| tail to EN | 0.41 | 0.40 |
| tail to CLK | 0.09 | 0.09 |
| tail, total | 6.06 | 6.11 |
| ramp, total | 4.53 | 4.53 |
| input to VGND | 2.00 | 2.00 |

tail_p to tail_n is 0.81 fF and VINP to VINN 1.16 fF.

## Results

The testbench is benches/tdlib/vtc_pair.sp. It drives CLK at 500 MHz through two inverters,
ties VBIAS and EN to the supply, loads START and STOP with two csinv_both inputs each (2/4 um, as the
first Vernier element will be) and converts eleven inputs from -100 mV to +100 mV differential at a
0.95 V common mode. benches/post/vtc_transfer.tcl turns the edge times into the figures below. The
energy is drawn from VPWR and VPB in one period at zero input, and the idle current is taken with EN
and CLK low. Each conversion ends at 3.4 ns, after the later edge at every corner, and only the
zero-input one runs on to 4.5 ns for its energy. benches/tdlib/vtc_skew.sp converts the two ends and
zero alone, which gives the skew in LSB of the same span, for the 30 mismatch samples. In every
conversion the deck also takes the largest voltage between two terminals of one device, over every
terminal pair of every device of both halves, against the kit's 1.95 V rating of the 1.8 V devices.

| figure | tt | ss_hot | ff_cold | ff_hot | row |
|---|---|---|---|---|---|
| span at 200 mVppd (ps) | 226.9 | 227.6 | 214.1 | 167.3 | 160 to 240 |
| gain (ps/mV) | 1.13 | 1.14 | 1.07 | 0.84 | |
| deviation from the end-point line (LSB) | 0.080 | 0.109 | 0.059 | 0.076 | at most 0.25 |
| skew at zero input (LSB) | -0.008 | -0.010 | -0.007 | -0.014 | within 0.1 |
| latest output edge after CLK (ps) | 550 | 612 | 473 | 454 | |
| energy a conversion (pJ) | 0.575 | 0.518 | 0.627 | 0.671 | at most 0.8 |
| idle current (nA) | 0.93 | 2.21 | 0.21 | 245.1 | at most 500 |
| largest voltage across a device (V) | 1.925 | 1.827 | 2.012 | 1.999 | at most 1.95 |

Under mismatch (30 seeds at tt) the zero-input skew has a mean of -0.05 LSB and a spread of 0.21 LSB
(3.0 ps), so its three sigma is 0.63 LSB, and the mean plus three sigma, the row's figure, is 0.58
LSB against 0.5. This row is open in signoff/pending, and the VTC study, Mismatch, says where the
spread comes from.

All figures are from `signoff run signoff/tdlib.toml` on the extracted netlist, with the defaults
above, on the tree of the commit that added the ramp load nfet. The LSB is the span over 16.

### Device voltages

At ff_cold and ff_hot the pair misses its device voltage row, and the row is open in
signoff/pending. These are the largest voltages over the terminal pairs, from the same netlist and
bench:

| net, against VGND | tt | ff_cold | ff_hot |
|---|---|---|---|
| sharp, highest (V) | 1.925 | 2.012 | 1.999 |
| CLK, highest (V) | 1.912 | 1.994 | 1.987 |
| START, highest (V) | 1.902 | 1.988 | 1.972 |

At 1.89 V the rating leaves 60 mV above VPWR and below VGND. sharp goes highest while the ramp
precharges, because the sharpening pfet passes the ramp's rise to sharp through its gate capacitance
faster than its own channel returns the charge to VPWR. CLK comes from the bench's clock buffer and
overshoots its supply by 100 mV at ff_cold into this pin, and START overshoots the same way when the
output inverter switches. Each is a Miller step of an inverter's output, so the clock buffer of
adc4 must hold CLK within the rating on its own.

| attempt | largest voltage (V), tt / ss_hot / ff_cold / ff_hot | other rows |
|---|---|---|
| former stage: 1/2 um sharpening nfet, 4 um clock pfet, 8 um clock nfet, 5.5 um fingers | 2.406 / 2.269 / 2.532 / 2.483 | met but the skew spread |
| 1. sharpening nfet 1/0.15 um with the 1/2 um load nfet, former clock devices (schematic) | 2.182 / 2.084 / 2.271 / 2.254 | span within 2 % of the former stage's schematic |
| 2. as 1 with a 2/0.15 um sharpening nfet, 1 um clock pfet, 4 um clock nfet and 4.5 um fingers (the defaults) | 1.925 / 1.827 / 2.012 / 1.999 | met but the skew spread, which falls to 0.58 LSB |
| 3a. as 2 with a 0.7 um clock pfet | 1.913 / 1.824 / 1.995 / 1.988 | the precharge ends 0.26 V short at ss_hot, span 198 ps and INL 0.13 LSB there |
| 3b. as the schematic of 2 with a 1/0.15 um sharpening nfet and a 1/0.15 um nfet on sharp driven from a CLK inverter in the cell | 1.929 / 1.842 / 2.027 / 2.003 | 0.11 to 0.17 pJ more a conversion |
| 3c. as 2 with the buffer at 2/4 um | 1.923 / 1.831 / 2.010 / 1.998 | 0.04 to 0.06 pJ more |

Attempts 2, 3a and 3c are extracted and 1 and 3b are schematic netlists, all with the bench of
benches/tdlib/vtc_pair.sp at the four corners. A load nfet of the same gate area as the former
sharpening nfet keeps the ramp capacitance, and with it the span and its spread over the corners. A
short sharpening nfet without it gave spans of 95 to 145 ps. With the clock pfet at 1 um the precharge
ends within 55 mV of VPWR at ss_hot. CLK stays at 1.97 to 1.99 V at ff_cold in every attempt, so no
change inside the pair meets the row at the ff corners with this clock buffer.

The CLK pin takes its charge from the clock buffer, which is not in the energy. The idle current at
ff_hot is leakage of the two clock nfets, which see the full supply while CLK is low. In adc4 the
pair sits on the virtual supply behind the header, so this current does not reach the power-down
row.

### Crossings

The bench was run once, outside CI, at the crossings of the specification's ranges, with
`signoff sim` on signoff/cross/vtc_pair.toml, which holds those corners:

| figure | ss, -40 C, 1.71 V | ff, 85 C, 1.71 V | ss, 85 C, 1.71 V, RC low | ff, -40 C, 1.89 V, RC high |
|---|---|---|---|---|
| span (ps) | 326.0 | 175.0 | 227.6 | 214.1 |
| deviation from the line (LSB) | 0.100 | 0.095 | 0.109 | 0.059 |
| skew at zero input (LSB) | -0.003 | -0.011 | -0.010 | -0.007 |
| latest output edge (ps) | 680 | 495 | 612 | 473 |
| energy (pJ) | 0.495 | 0.531 | 0.518 | 0.627 |
| largest voltage across a device (V) | 1.891 | 1.827 | 1.828 | 2.012 |

The pair works at every crossing. At ss, -40 C and 1.71 V the span is 326 ps, over the 240 ps of
its row. The input fingers sit about 0.4 V above threshold at 0.95 V, and in the ss model at -40 C
they carry much less current, which lengthens the ramp and raises the gain. The trim of the Vernier
line must then reach td = 20.4 ps there. This is left to the td study and stands in signoff/pending.

The two RC crossings give exactly the figures of ss_hot and ff_cold. The extracted wiring
capacitances are fixed values, and the cell holds no kit resistor or capacitor, so the RC setting of
a corner changes nothing in this netlist. The crossing of wiring against transistors is therefore not
covered by these runs.
