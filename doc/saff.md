# saff, the sense-amplifier decision flip-flop

saff tells which of two rising edges came first. It ends each of the 15 taps of the Vernier line,
with the START edge on D and the STOP edge on CLK, and Q goes high when D rose first. A StrongARM
stage makes the decision and an SR latch holds it for the re-clocking rank.

The StrongARM is symmetric in time and lean. D drives the input nfet of side d and one pfet of each
of the two precharge stacks, and CLK does the same for side c, so the circuit is the same seen from
either input and the decision threshold sits at zero time difference at every corner. The input nfets
go straight to VGND, with no tail. The first input to rise discharges its out node through its input
nfet and the latch nfet above it, and the cross-coupled pairs regenerate from there. A late second edge
finds the losing out node held high by its latch pfet, so both decisions end at the rails.

Each out node is precharged through a stack of two pfets, the one of its own input next to the out
node and the one of the other input at the supply, so it is pulled up only while D and CLK are both
low. An out node precharged by its own input alone would be pulled up again when that input falls
first, and the other side, whose input is still high, would then discharge and flip the latch at the
end of the conversion. The x nodes have no precharge of their own. They are pulled up through the
latch nfets while both out nodes are high and discharged by both inputs in every decision, so they
keep no memory of the last one.

The latch sees the StrongARM only through gates. A falling out_d pulls Q up through pdrive_d and,
through the inverter won_d, pulls QB down. A falling out_c does the same the other way. Weak
cross-coupled inverters hold Q and QB while both out nodes are precharged. Every nfet body is VGND and
every pfet body is VPB.

Both views come from `tdlib::saff`. The form and the sizes were chosen in the study at the end of this
sheet, which also holds the former form for comparison.

## Ports

| port | function |
|---|---|
| D | first input, the START tap in adc4 |
| CLK | second input, the STOP tap in adc4 |
| Q | high when D rose before CLK |
| QB | high when CLK rose before D |
| VPWR | pfet sources and the pfet dummies, the virtual supply in adc4 |
| VGND | nfet sources, the nfet dummies and the p rings |
| VPB | n-well and the n rings, the true supply in adc4 |

The ports stand in this order in the subcircuit line. D and CLK must both be low for one precharge
before each decision. A decision is made when the first of them rises, and the state of Q holds
until the next one.

## Parameters

| parameter | default | device |
|---|---|---|
| wn_in, ln_in | 3, 0.15 um | each input nfet |
| wn_latch | 2 um | latch nfets, L 0.15 um |
| wp_latch | 0.42 um | latch pfets, L 0.15 um |
| wp_charge | 0.84 um | the four precharge pfets, L 0.15 um |
| wn_inv, wp_inv, lp_inv | 0.6, 1.2, 0.15 um | inverters won_d and won_c, nfet L 0.15 um |
| wn_drive, wp_drive, lp_drive | 1.2, 1.2, 0.15 um | latch drivers, nfet L 0.15 um |
| wn_keep, ln_keep | 0.42, 0.15 um | keeper nfets |
| wp_keep, lp_keep | 0.42, 0.15 um | keeper pfets |
| guard | both | both, or none for a block that draws its own rings |
| kit | sky130A | |

Every width runs from 0.42 to 20 um and every length from 0.15 to 5 um, on the 0.01 um grid.

## Layout

The cell has two blocks of two rows each. The StrongARM is the lower block, with its nfet row under
its pfet row, and the SR latch is the upper block, with its pfet row under its nfet row. In each block
the gates of the two rows face each other across a gate channel, and the diffusion contacts of each row
face away from it into a contact channel. The pfet rows of the two blocks share the contact channel
between them, so the cell has five channels of metal2 tracks.

Side d is drawn left of a vertical centre line and side c is its mirror image, devices and wiring
alike. Only the crossings on the line itself differ between the two sides. Every device is one finger
drawn by the kit's generator, and the placement follows the geometry read back from it, so any
accepted size fits without folding.

| row, from the bottom | gate contacts | side d, from the centre line outwards | ring |
|---|---|---|---|
| StrongARM nfets | top | nlatch_d, ninput_d, ndummy_input_left | p, VGND |
| StrongARM pfets | bottom | platch_d, pcharge_d, pstack_c, pdummy_charge_left | n, VPB |
| latch pfets | top | pkeep_d, pdrive_d, pinvert_d, pdummy_invert_left | n, VPB |
| latch nfets | bottom | nkeep_d, ndrive_c, ninvert_d, ndummy_invert_left | p, VGND |

- The two rows of a block share columns. A column holds a device of one row, of the other or of both,
  and both are centred on it, so that their gate stubs meet on one track. nlatch_d stands under
  platch_d (gate out_c), ninput_d under pcharge_d (gate D), and nkeep_d over pkeep_d (gate QB).
- pstack_c, the stack device that D drives in the precharge stack of out_c, stands on side d beside
  pcharge_d. D therefore reaches three gates on its own side and never crosses the line. The stack
  nodes cross it instead, in the contact channel between the pfet rows.
- platch_d has its out contact on the inner side and its VPWR contact on the outer one, so no VPWR
  stub stands near the metal1 jumper of the stack crossing. With VPWR inside, stack_d had 0.066 fF
  more than stack_c on VPWR in every cell of the sweep.
- ndrive_c, the driver of QB, stands on side d next to the inverter whose output won_d drives its
  gate, so won stays on its own side and Q and QB cross instead, in the top channel.
- In a row, neighbouring devices stand 0.4 um apart, so their implants merge, or 0.9 um at least. A
  gap between the two left a sliver of implant spacing in random draws of the former form.
- In a channel with a crossing, the innermost stubs keep 1.05 um from the line. Elsewhere the
  innermost contacts keep 0.6 um.

The input and latch nfets, which are in series on x, and the two pfets of a stack do not share their
diffusion. The kit's generator draws every contact with its own gate pad beside it, so two devices can
only share a contact if their widths are equal and their gate pads face opposite channels. That would
send one gate of each pair into the contact channel and one contact into the gate channel, and the
pstack device could no longer stand on its own input's side. x and the stack nodes are short stubs
into one channel instead (see Wiring capacitance).

### Channels

Contact stubs run from each row away from its gate channel and gate stubs into it. A stub never meets
one of another net: the stubs of one row come from different columns, and where stubs come from both
sides of a channel, the level order keeps them apart. The generator checks this and stops with an
error if a size ever breaks it.

| channel, from the bottom | levels, upwards |
|---|---|
| under the StrongARM nfets | VGND, x, out |
| StrongARM gates | D, free, out crossing, free |
| between the pfet rows | out, free, stack crossing, free, VPWR, won, Q |
| latch gates | out, won, Q and QB |
| over the latch nfets | Q and QB crossing, free, won, VGND |

In the channel between the pfet rows the nets of the StrongARM pfets run under VPWR and those of the
latch pfets over it. Tracks are 0.14 um wide on a 0.46 um pitch. The landings of vias are wider, and
two landings of one net less than 0.14 um apart on a track are filled in between. Stubs of one net that
land closer than two vias may stand share one via and a metal1 bridge.

A net found in more than one channel climbs on a metal3 riser, the riser of a side d net left of the
line and that of its partner at the same distance right of it. Each riser costs the track it adds in
its channels and its coupling to the risers beside it, and the risers in turn take the columns that
cost least. Risers that overlap in height stand 0.7 um apart, and all of them 2 um from the line or
further, because a riser closer than that couples to the metal3 jumper of a crossing and not to its
metal1 one. VGND runs in metal2 along the side bars of the rings from the bottom channel to the top one,
so that the strap of the upper p ring reaches the VGND label through the layers that the guard check
follows.

### Crossings

Three pairs cross the line: out (the latch gates), the stack nodes (the precharge stacks), and Q and
QB (the keepers and the drivers) each once. In a crossing the first net climbs to metal3 and the second
dives to metal1, along paths that are mirror images of each other, so the two nets carry the same wire
and differ only in its layer.

The metal1 jumper is close to whatever lies under the channel, so every crossing keeps a free level
from the ring bars and from VPWR. Without them, out_d had 0.051 fF more than out_c on VPB and stack_d
0.065 fF more than stack_c on VPB, against the 0.05 fF of the symmetry check. The Q and QB crossing
takes the upper level left of the line, where the lower one left Q 0.051 fF over QB on VGND.

### Dummies

Each row ends in a dummy on either side, the size of the row's outermost device, placed against that
device: the input nfet, the precharge pfet, the inverter pfet and the inverter nfet. An nfet dummy has
all its terminals on VGND. A pfet dummy has gate, source and drain on VPWR and its body on VPB. They are
in the netlist as ndummy_input, pdummy_charge, pdummy_invert and ndummy_invert, each left and right.

### Rings

Each row has a ring of its own, and the two n rings share the bar between them inside one n-well. This
keeps every diffusion within the 15 um of a tap that the latch-up rules allow, also at 20 um widths.
The rings clear every device by 0.3 um, and the n-well is 0.5 um from the p rings. VGND meets both side
bars of each p ring on its track, through a via1 and an mcon. The n rings are tied to VPB through a
pad on the top bar of the upper one, on the centre line, because the stack crossing now holds the
line in the channel over the shared bar. VPWR is a switched supply in adc4 and is never tied to a ring
or to the n-well.

With guard none no ring is drawn. The n-well stays, and the VPB pad is not joined to it, as in csinv
and vtc_pair, so such a cell fails the n-well and latch-up rules and LVS on its own. No guard none
instance stands in the library list.

### Pins

| port | layer | place |
|---|---|---|
| D | metal2 | its track in the StrongARM gate channel, at its outermost gate on side d |
| CLK | metal2 | mirror image of D |
| Q | metal2 | its track in the top channel, at its outermost contact on side d |
| QB | metal2 | mirror image of Q |
| VPWR | metal2 | its track between the pfet rows, on the centre line |
| VGND | metal2 | its track in the bottom channel, on the centre line |
| VPB | metal1 | pad on the top bar of the upper n ring, on the centre line |

The internal nets out_d, out_c, x_d, x_c, won_d and won_c carry plain labels on metal2, so the
extracted netlist keeps their names for the benches.

## Wiring capacitance

The totals are the sum of every extracted capacitor touching a net, in fF, from
`signoff run signoff/tdlib.toml` and `tclsh tools/net_caps.tcl build/signoff/tdlib/netlists/saff.spice`.
The device floor is what the kit's devices of the cell carry on their own, their full-height li and
metal1 contact strips and their gate pads. `tools/device_floor.tcl` draws each device of the SPICE
view alone with the kit's generator, extracts it with the commands of the sign-off extraction, and adds
the capacitors on each terminal by net, leaving out the dummies:

```
FLOOR_NETLIST=build/spice/saff.spice magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tools/device_floor.tcl
```

The wiring is the total less the floor, and the issue asks it to be no more than the floor on out, x,
D and CLK.

| net | former form | total | device floor | wiring | wiring within the floor |
|---|---|---|---|---|---|
| D, CLK | 4.52 | 1.41, 1.41 | 0.74 | 0.67 | yes |
| out_d, out_c | 6.86 | 6.56, 6.54 | 2.15 | 4.41 | no, 2.1 times the floor |
| x_d, x_c | 4.14 | 1.64, 1.64 | 1.37 | 0.27 | yes |
| won_d, won_c | 2.60 | 3.22, 3.22 | 0.79 | 2.43 | not asked |
| Q, QB | 4.59 | 5.46, 5.46 | 1.45 | 4.01 | not asked |
| stack_d, stack_c | | 2.47, 2.47 | 0.52 | 1.95 | not asked |

The former form's column is its own total (it had a tail of 4.79 fF as well), with floors of 1.66 fF on
D and 2.45 fF on out. D and CLK dropped to a third because they no longer cross the line and drive
three gates where they drove four larger ones.

out misses by a factor of two. Its eight pins sit in four channels: the latch nfet's drain under the
StrongARM, the cross-coupled gates in the StrongARM gate channel, the latch and precharge pfets'
drains between the pfet rows, and the inverter and driver gates in the latch gate channel. Its riser
climbs from the bottom channel to the latch gate channel, past both StrongARM rows and the latch pfet
row. Its largest couplings are to VGND (1.42 fF), to out_c (1.21 fF) and to VPB (1.14 fF). The two
arrangements tried to shorten it are in Attempts.

The floor is compared once with a hand calculation. The drain strip of the 3 um input nfet carries
0.267 fF to the substrate by the tool. Its metal1 of 0.23 um by 3.0 um gives 0.69 um² x 25.78 aF/um²
+ 6.46 um x 40.57 aF/um = 0.280 fF by the area and perimeter coefficients of metal1 in the kit's
extraction rules, 5 % more. Its coupling to the source strip, 0.497 fF by the tool, comes to only
0.20 fF by the sidewall coefficients of metal1 and li at their spacing, so the hand value holds the
substrate part and not the coupling. We have not found where the extraction takes the rest of that
coupling from (the contact cuts and the diffusion under them are the likely part).

## Symmetry

The drawn layers of side c are the mirror image of side d, apart from metal1, via1, metal2, via2 and
metal3 within 0.7 um of the centre line, where the crossings are. The unit test emit-mirror-1 holds the
default cell to that.

We checked the extracted netlists with the symmetry check of vtc_pair (vtc_pair datasheet, Symmetry
check), given the pair table of saff with `-pairs saff`. It compares x, out, won and stack of sides d
and c, D with CLK and Q with QB.

```
make
signoff run signoff/tdlib.toml --only pex
tclsh tools/pair_symmetry.tcl -pairs saff build/signoff/tdlib/netlists/saff.spice
```

Every comparison is within the limits of the check (2 % or 0.05 fF) in the seven cells below and in
the cells of the random draws. The largest differences in the default cell are out_d to stack_d against
out_c to stack_c (0.328 and 0.374 fF, 0.046 fF apart, 93 % of the limit) and stack_d and stack_c to VPB
(0.046 fF apart). Both are on the stack nodes, which carry no signal of their own.

## Cells

saff is the instance adc4 uses, at the defaults. The others are the size sweep of the generator. All
are listed in signoff/tdlib.toml, so DRC, LVS and extraction judge them in every CI run, and the guard
check takes them as kind saff.

| cell | parameters (other sizes at their defaults) | size (um) | area (um²) |
|---|---|---|---|
| saff | defaults | 11.58 x 20.62 | 238.8 |
| saff_min | every W 0.42 um, every L 0.15 um | 11.58 x 16.06 | 186.0 |
| saff_max | every W 20 um, every L 5 um | 50.38 x 94.38 | 4754.9 |
| saff_unequal | wn_in 6, wn_latch 0.5, wp_latch 3, wp_charge 0.42 | 11.58 x 25.78 | 298.5 |
| saff_long_input | ln_in 1, lp_keep 2 | 15.28 x 20.62 | 315.1 |
| saff_mixed | input 3.37/0.23, wn_latch 2.71, wp_latch 0.93, wp_charge 1.68, inverter 0.77 and 2.06/0.18, driver 4.45 and 7.9/0.41, keeper 0.56/1.73 and 0.61/3.06 | 19.04 x 31.78 | 605.1 |
| saff_former | the former default sizes: input 4, wn_latch 2, wp_latch 0.6, wp_charge 0.84, inverter 0.42 and 0.84, driver 0.6 and 0.6, keeper 0.42/0.3 and 0.42/0.15 | 12.88 x 20.66 | 266.1 |

Sizes are W/L in um, with an nfet before a pfet. The size is the bounding box of the top cell in
build/gds/CELL.gds after `make`, as `tclsh tools/cell_size.tcl build/gds/saff*.gds` prints it. The
area is also the CELL.area_um2 figure of `signoff run`.

| net (fF) | saff_min | saff_max | saff_unequal | saff_long_input | saff_mixed | saff_former |
|---|---|---|---|---|---|---|
| D | 1.32 | 8.00 | 1.87 | 1.80 | 1.43 | 1.43 |
| out_d | 5.27 | 42.29 | 7.83 | 6.55 | 9.56 | 6.70 |
| won_d | 2.62 | 17.08 | 3.21 | 2.80 | 4.07 | 2.61 |
| Q | 4.48 | 36.63 | 5.46 | 5.72 | 11.24 | 4.52 |
| x_d | 0.72 | 6.86 | 2.31 | 1.46 | 1.85 | 1.92 |
| stack_d | 2.22 | 14.69 | 2.21 | 2.71 | 3.12 | 2.47 |

Two random draws of 30 sets each were taken outside CI with `tclsh tools/draw_sizes.tcl saff SEED 30
FOLDER`. One took every W and L log-uniformly within its range (seed 2718) and one put every size at
either end of its range (seed 3141, option ends). The 60 cells were built in a scratch clone and
judged by `signoff run --only drc,lvs,pex` on a configuration that listed only them, by
`tclsh tools/guardcheck.tcl -cells FOLDER -gds FOLDER` and by the symmetry check. All 60 were clean in
DRC and LVS, extracted, passed the guard check, and held every comparison of the symmetry check.

## Bench

benches/tdlib/saff.sp drives D and CLK through two inverters each, of the 1/2 um size expected for
the tap buffers, so the edges at the pins have the slope the line will give them. Q and QB each drive
an inverter of 0.5/1 um, which stands for the re-clocking flip-flop. Every run makes two conversions
2 ns apart, at 500 MHz. The first sets Q to a known value and the second is the one measured. The
largest time step is 5 ps (Time step, below).

| figure | how it is found |
|---|---|
| offset_ps | delay of the CLK pin's 50 % crossing after the D pin's at which Q changes. The source delay is bisected over +-6.4 ps in 8 steps (0.05 ps) once after Q = 0 and once after Q = 1, the offset is read at the pins at both ends of the last bracket, and the two bisections are averaged |
| hysteresis_ps | half the offset after Q = 1 less the offset after Q = 0 |
| metastable | bisection steps that ended with Q - QB under 80 % of the supply. Such a step is still decided by the sign of Q - QB |
| undecided | metastable steps more than 1 ps from the threshold that the bisection ends at, and first brackets whose ends did not decide apart. The offset is printed only when this is 0. Until the saff_fall work a metastable step counted while the bracket was wider than 1 ps, which also caught a slow decision that happened to fall within a tenth of a ps of the threshold |
| t_decide_1ps_ps | CLK pin to Q at 50 %, 1 ps on either side of the threshold found after the same Q, with Q changing, the slower of the two orders. A run that does not end with Q and QB at the rails the inputs ask for reads 1 s |
| t_decide_10ps_ps | the same at 10 ps, from the runs that give the energy |
| t_decide_5ps_tap_ps | the same at 5 ps, but timed from the 50 % crossing of clk_src, the STOP tap node ahead of the bench's CLK buffer, because the re-clocking rank takes its clock from that node |
| e_flip_fj | energy from VPWR and VPB over one period of a decision that changes Q at 10 ps, the larger of deciding 1 and deciding 0 |
| i_pd_na | current from VPWR and VPB with D and CLK low and VPWR held at VGND, as in the power-down of adc4 |

benches/tdlib/saff_offset.sp is the bisection alone, over the same +-6.4 ps in 7 steps (0.1 ps), and
prints offset_ps for the 30 mismatch samples. The former bench, which also gave tau_ps, the energy of
a decision that holds Q, the pin charge and the precharged current on the supply, is kept as
benches/tdlib/study/saff.sp for the study and is not run in CI.

The logic of both decks is tested in tests/saff_bench.test, which runs them on stub cells built
around the schematic: a core that sees D or CLK raised by 100 mV (the offsets must come out equal and
opposite, and the offset deck must read the bench's offset at the same step count), outputs held at
half the supply (no offset may be printed by either deck), and outputs slowed on one edge with 20 fF
on one side (the decision times and the energy must follow the slow order and the loaded side,
whichever it is). The decision from the tap node must include the buffer's delay, and read 1 s when
the outputs never reach the rails.

## Results

From `signoff run signoff/tdlib.toml` on the extracted default cell, with the former bench that is now
benches/tdlib/study/saff.sp. The mismatch row ran 30 fixed seeds at tt. The bench of this sheet, since
the CI time cut, reads the offset and hysteresis within 0.05 ps of these figures and the decisions
within 1.3 ps, and gives the same energy within 0.1 fJ and the same sigma of the offset to 0.0005 ps
(CI time, Figures before and after).

| figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| offset (ps) | 0.02 | 0.01 | 0.03 | 0.02 |
| hysteresis (ps) | 0.46 | 0.41 | 0.18 | 0.25 |
| metastable steps of the bisections | 0 | 4 | 0 | 0 |
| decision at 1 ps (ps) | 230 | 320 | 172 | 171 |
| decision at 10 ps (ps) | 143 | 185 | 117 | 116 |
| decision at 5 ps from the STOP tap node (ps) | 213 | 277 | 173 | 175 |
| regeneration time constant (ps) | 33.0 | 51.0 | 21.1 | 20.1 |
| energy, Q changes (fJ) | 154 | 140 | 167 | 181 |
| energy, Q holds (fJ) | 100 | 93 | 106 | 121 |
| D pin (fF) | 7.63 | 7.44 | 7.77 | 8.02 |
| precharged, on the supply (nA) | 1.05 | 3.05 | 0.19 | 158 |
| power-down, VPWR at VGND (nA) | 0.10 | 0.13 | 0.10 | 0.15 |

Under mismatch the offset has a mean of 0.13 ps and a sigma of 0.77 ps, from -1.56 to +1.54 ps over
the 30 seeds.

| row | limit | worst | state |
|---|---|---|---|
| saff_offset | -1 to 1 ps | 0.03 ps (ff_cold) | met |
| saff_offset_mismatch | sigma 0.5 ps | 0.77 ps | open |
| saff_decision | 200 ps | 320 ps (ss_hot) | open |
| saff_decision_tap | 250 ps | 277 ps (ss_hot) | open |
| saff_energy | 60 fJ | 181 fJ (ff_hot) | open |
| saff_hysteresis | -1 to 1 ps | 0.46 ps (tt) | met |
| saff_idle | 5 nA | 0.15 nA (ff_hot) | met |

Against the former form, the lean cell takes 12 % less energy a decision, decides 1 ps in 320 ps
where the former took 441 ps at ss_hot, spreads by 0.77 ps against 0.92 ps, and halves the pin
charge (7.4 to 8.0 fF against 15.5 to 16.4 fF). The offset stays within 0.03 ps of zero at every
corner, and the hysteresis row, open for the former form at -1.15 ps, is met at every corner.

The hysteresis went with the tail and the x stacks. The former tail tied the two sides together while
the latch regenerated, and the stacks on D and CLK let go of the x and out nodes on each input's own
edge. The 0.41 to 0.46 ps that remain at tt and ss_hot come from the x nodes. They are pulled up only
through the latch nfets, to a threshold below the supply, and the side that discharged first in the
last decision starts the next one from a different level. Taking every extracted capacitor off x_d and
x_c in a copy of the netlist brings the hysteresis at tt from 0.46 to 0.08 ps, while taking those
between Q or QB and the out nodes leaves it at 0.50 ps, and those of Q, QB and won at 0.46 ps.

The decision is slow after extraction because of the latch path, not the StrongARM. At ss_hot and 5 ps
of input difference, out_d crosses half the supply 52 ps after the CLK pin, won_d 132 ps, QB 190 ps
and Q 211 ps (one run of the bench's deck with its probes on the extracted netlist). On the schematic
the same cell decides 1 ps in 122 ps at ss_hot. The out, won and Q nodes each carry 3 to 6.6 fF of
strips and wiring, two to four times their device floor. At tt, a copy of the extracted netlist without
the capacitors of Q, QB, won_d and won_c decides 1 ps in 153 ps instead of 230 ps, and one without
those of the out nodes in 155 ps.

The precharged current on the supply is 158 nA at ff_hot, almost all of it from VPWR through the
drivers and the pfets that are off with the full supply across them at L = 0.15 um. adc4 puts the
flip-flops on the virtual supply, which the clamp holds at VGND in power-down, where 0.15 nA flows.

## Attempts

Three attempts were made on the open rows after the lean form was chosen on the schematic.

1. The lean form at its first sizes (input 2 um, latch nfet 1.5 um, every pfet of the StrongARM and
   the inverters 0.42 um, drivers 0.6 and 0.42 um), drawn in the four rows of Layout.
2. The same sizes with the latch beside the StrongARM, in two rows instead of four, to shorten out
   and Q. The bench on that drawing gave 171 fJ and a decision at 1 ps of 300 ps at ff_hot, with
   5.3 fF on out and 8.8 fF on Q, and left ss_hot undecided. Q grew by more than out shrank, so the
   four rows were kept. That generator revision was not committed, so these figures cannot be made
   again from the repository.
3. The precharge, the latch and the input pair resized on the four-row layout, one change at a time
   from the first sizes, until the default.

The first and third attempts are the rows of the table below, from
`tclsh tools/saff_study.tcl -jobs 6 attempts`. Each point is drawn by the generator as it stands
now, extracted with the commands of the sign-off extraction and run through the bench of this sheet
at the four corners and under the study's own mismatch seeds 1 to 30 at tt. Energy and pins are at
ff_hot, decisions and tau at ss_hot, and offset and hysteresis are the largest magnitude over the four
corners. Parameters not named are at the defaults of Parameters, except in the two rows that start
from the first sizes.

| point | changed | energy, Q changes (fJ) | D pin (fF) | decision at 1 ps (ps) | decision at 5 ps from tap (ps) | tau (ps) | hysteresis, largest (ps) | undecided corners | offset sigma (ps) |
|---|---|---|---|---|---|---|---|---|---|
| first | first sizes | 144.7 | 5.43 | not decided | not decided | none | none | 1 | 1.025 |
| first, precharge 0.84 | wp_charge 0.84 | 146.6 | 6.49 | 502 | 452 | 58.3 | 0.84 (ss_hot) | 0 | 0.928 |
| input 2, latch 1.5, drive 1.2 | inverter 0.6/1.2, drivers 1.2/1.2, precharge 0.84 | 170.8 | 6.49 | 367 | 304 | 60.6 | 0.47 (ss_hot) | 0 | 0.806 |
| the same, latch pfet 0.84 | wp_latch 0.84 | 174.4 | 6.49 | 351 | 307 | 54.4 | 0.35 (tt) | 0 | 0.780 |
| inverter and drivers 0.42 to 0.84 | input 3, latch 2, inverter 0.42/0.84, drivers 0.84/0.84 | 166.1 | 8.02 | 343 | 306 | 49.0 | none | 1 | 0.786 |
| default, precharge 0.6 | wp_charge 0.6 | 181.5 | 7.40 | 332 | 284 | 52.1 | -7.85 (ss_hot) | 0 | 0.630 |
| latch 3, latch pfet 0.84 | wn_latch 3, wp_latch 0.84 | 195.6 | 8.03 | 288 | 268 | 41.5 | -1.19 (ss_hot) | 0 | 0.454 |
| default, keepers 1 um long | ln_keep 1, lp_keep 1 | 189.8 | 8.01 | 339 | 294 | 50.4 | 0.47 (tt) | 0 | 0.740 |
| default | the instance kept | 180.9 | 8.02 | 320 | 276 | 51.0 | 0.46 (tt) | 0 | 0.615 |

"not decided" is a decision that never reached the rails (the bench reads 1 s), and a corner counts as
undecided when the bisection found no offset there. The study's seeds are not those of the sign-off
run's mismatch samples: the default spreads by 0.615 ps here and by 0.77 ps in the sign-off run.

What each change gave:

- At the first sizes the 0.42 um precharge pfets, two in series, do not pull out back up within the
  low phase at ss_hot, so the next decision there starts from a low out node and never ends. 0.84 um
  precharge pfets fix that for 2 fJ, and the D pin grows from 5.4 to 6.5 fF.
- The first sizes decide 1 ps in 502 ps at ss_hot. Stronger inverters and drivers (1.2 um) take that
  to 367 ps for 24 fJ more. A 0.84 um latch pfet gains 16 ps more and spends 4 fJ.
- The 3 um input pair and 2 um latch nfet of the default cut the spread from 0.78 to 0.62 ps and the
  decision to 320 ps, at 8.0 fF of pin charge and 181 fJ. With the inverter and drivers back at 0.42
  to 0.84 um one corner is undecided, so the larger latch drive stays.
- A 0.6 um precharge pfet is 0.6 fF lighter on the pins but leaves a hysteresis of -7.85 ps at
  ss_hot, because the stacks no longer finish the precharge there.
- A 3 um latch nfet with 0.84 um latch pfets is the best point for the spread (0.454 ps) and both
  decisions (288 and 268 ps), but its hysteresis at ss_hot is -1.19 ps, outside the 1 ps row, and it
  takes the most energy, 196 fJ.
- Keepers 1 um long, weaker against the drivers, added 9 fJ and 19 ps, because their larger gates
  load Q and QB.

The default is the point that keeps the offset and hysteresis rows met and decides at every corner,
with the least spread and decision time among such points. Its best figures against the open
rows, with the best of any attempt beside them:

| row | limit | default, sign-off run | best attempt | at the cost of |
|---|---|---|---|---|
| saff_energy | 60 fJ | 181 fJ | 146.6 fJ (first, precharge 0.84) | a decision at 1 ps of 502 ps |
| saff_decision | 200 ps | 320 ps | 288 ps (latch 3, latch pfet 0.84) | hysteresis -1.19 ps, 196 fJ |
| saff_decision_tap | 250 ps | 277 ps | 268 ps (latch 3, latch pfet 0.84) | the same |
| saff_offset_mismatch | 0.5 ps | 0.77 ps | 0.454 ps on the study's seeds (latch 3, latch pfet 0.84) | the same |

No attempt comes near the energy row. The schematic of the default sizes takes 80 fJ at ff_hot and
98 fJ with the junction areas of its drawn diffusions, so a layout without any wiring would still miss
it at sizes that decide 1 ps within 200 ps on the schematic.

## Crossing runs

The bench was run once, outside CI, at the crossings of the specification's ranges, with
`signoff sim signoff/cross/saff.toml saff --corner NAME` on the extracted default cell.

| figure | ss, -40 C, 1.71 V | ff, 85 C, 1.71 V |
|---|---|---|
| offset (ps) | 0.00 | 0.03 |
| hysteresis (ps) | -0.52 | 0.40 |
| metastable steps | 6 | 0 |
| decision at 1 ps (ps) | 359 | 210 |
| decision at 5 ps from the STOP tap node (ps) | 285 | 204 |
| regeneration time constant (ps) | 66.3 | 27.3 |
| energy, Q changes (fJ) | 133 | 145 |
| D pin (fF) | 7.1 | 7.9 |

Both crossings decide every step of the bisections, and the offset and hysteresis hold their rows. At
ss, -40 C and 1.71 V the decision at 1 ps takes 359 ps and the one at 5 ps from the tap node 285 ps,
the slowest figures of the cell, as the chain latency budget expects of that crossing. The RC corners
are not crossed here, because the extracted netlist has no resistance and its capacitance is the same
at every corner.

## Study

The form and the sizes were chosen with `tclsh tools/saff_study.tcl`, which runs the full deck
benches/tdlib/study/saff.sp (the bench of this sheet before the CI time cut, with its 10 bisection
steps over +-12.8 ps and tmax 2 ps), or one of the other study decks in benches/tdlib/study/, on the generator's schematic, on the
earlier forms in benches/tdlib/study/saff_forms.spice, or on cells that it draws and extracts with the
commands of the sign-off extraction. Mismatch uses the study's own seeds 1 to 30 at tt. The tables
below are its output, from the runs `-jobs 2 reset`, `-jobs 2 tau step sensitivity`, `-jobs 2 forms
vos`, `-jobs 2 coupling`, `-jobs 1 tau` (once more, after the slope from 0.1 ps was added) and
`-jobs 7 lean`, in this issue's work.

### Form

Five forms were run through the bench with a bracket of +-102.4 ps and 13 steps. The plan's form has
D and its inverse on the input pair and CLK on the tail and the precharge devices. The clocked form has
D and CLK on the input pair, CLK also on one tail and on the precharge devices, and balance devices on
D that give both pins the same capacitance. Present is the former cell of this sheet, with a tail of
two devices and precharge stacks on the out and x nodes, and open x is that cell without the x stacks.
Lean is the cell of this sheet.

| form | corner | offset (ps) | hysteresis (ps) | undecided runs | decision at 1 ps (ps) | decision at 10 ps (ps) |
|---|---|---|---|---|---|---|
| plan | tt | -18.60 | -0.10 | 0 | 324 | 156 |
| plan | ss_hot | -23.62 | -0.10 | 0 | 447 | 229 |
| plan | ff_cold | -14.79 | -0.12 | 0 | 238 | 112 |
| plan | ff_hot | -15.74 | -0.09 | 0 | 189 | 121 |
| clocked | tt | 0.32 | -0.02 | 0 | 133 | 106 |
| clocked | ss_hot | 0.50 | -0.01 | 0 | 177 | 138 |
| clocked | ff_cold | 0.21 | -0.04 | 0 | 99 | 81 |
| clocked | ff_hot | 0.17 | -0.03 | 0 | 107 | 87 |
| present | tt | -0.00 | -0.03 | 0 | 142 | 111 |
| present | ss_hot | 0.00 | -0.01 | 0 | 190 | 147 |
| present | ff_cold | 0.00 | -0.05 | 0 | 105 | 84 |
| present | ff_hot | 0.00 | -0.04 | 0 | 114 | 89 |
| open x | tt | -0.00 | -0.01 | 0 | 128 | 100 |
| open x | ss_hot | 0.00 | 0.03 | 0 | 171 | 131 |
| open x | ff_cold | 0.00 | -0.03 | 0 | 95 | 76 |
| open x | ff_hot | 0.00 | -0.03 | 0 | 104 | 81 |
| lean | tt | -0.00 | -0.06 | 0 | 90 | 58 |
| lean | ss_hot | 0.00 | 0.04 | 0 | 122 | 75 |
| lean | ff_cold | 0.00 | -0.15 | 0 | 69 | 45 |
| lean | ff_hot | 0.00 | -0.07 | 0 | 70 | 49 |

The plan's form is 15 to 24 ps off, several LSB, as review R18 found. The clocked form comes within
0.5 ps, but its offset moves with the corner by 0.3 ps: CLK alone drives the tail and the precharge
devices, and the balance devices on D match their load at one operating point only. The symmetric
forms sit at zero at every corner by construction. The flip-flop is therefore made symmetric in time,
and vdcell needs no structure of its own to cancel its offset. The lean form decides 1 ps in 70 to
122 ps on the schematic, against 105 to 190 ps for the present one.

The x nodes of open x and of the lean form are pulled up only through the latch nfets. A coupling of
the latch outputs to them, added to the schematic, gives little memory of the last decision:

| form | Q to x_d, QB to x_c (fF) | hysteresis (ps) | decision at 1 ps (ps) |
|---|---|---|---|
| present | 0 | -0.030 | 142 |
| present | 0.1 | -0.030 | 143 |
| present | 0.7 | -0.127 | 148 |
| open x | 0 | -0.010 | 128 |
| open x | 0.1 | -0.030 | 129 |
| open x | 0.7 | -0.038 | 134 |
| lean | 0 | -0.064 | 90 |
| lean | 0.1 | -0.062 | 91 |
| lean | 0.7 | -0.125 | 93 |

After extraction the memory is larger (Results: 0.46 ps at tt), and it comes from the whole extracted
load of the x nodes, not from Q alone.

### Forms and sizes after extraction

Each point was run on the schematic and, for the sizes of the lean form, also extracted. Energy and
pins are at ff_hot, decisions and tau at ss_hot, offset and hysteresis the largest magnitude over the
four corners. Each point is driven by the bench's tap buffers, so the edge at its pins is the one its
own pin load gives. Own input is the lean cell with each out node precharged by its own input alone,
so D and CLK drive two devices each. The NAND arbiter is two cross-coupled NAND2 gates on the rising
edges with an SR latch, as a reference point. small has every width at 0.42 um and every length at
0.15 um, medium a 1 um input pair and latch nfet, wide a 3 um input pair with 0.6 um latch and
precharge pfets, and present sizes the former default sizes drawn in the lean form.

| point | netlist | energy, Q changes (fJ) | energy, Q holds (fJ) | D pin (fF) | CLK pin (fF) | decision at 1 ps (ps) | decision at 5 ps from tap (ps) | decision at 10 ps (ps) | tau (ps) | offset, largest (ps) | hysteresis, largest (ps) | undecided corners | offset sigma (ps) | seeds decided |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| present | schematic | 94.0 | 70.8 | 12.09 | 12.09 | 190 | 221 | 147 | 16.5 | -0.00 (tt) | -0.05 (ff_cold) | 0 | 0.770 | 30 of 30 |
| open x | schematic | 85.3 | 62.1 | 9.68 | 9.68 | 171 | 198 | 131 | 15.4 | -0.00 (tt) | -0.03 (ff_hot) | 0 | 0.576 | 30 of 30 |
| own input | schematic | 55.1 | 32.3 | 3.50 | 3.50 | 171 | 178 | 119 | 20.1 | 0.00 (ss_hot) | 0.11 (ss_hot) | 0 | 0.457 | 30 of 30 |
| NAND arbiter | schematic | 32.8 | 17.6 | 1.43 | 1.43 | 279 | 263 | 206 | 33.4 | -0.00 (ss_hot) | -1.33 (ss_hot) | 0 | 0.962 | 30 of 30 |
| lean | schematic | 80.0 | 57.0 | 6.50 | 6.50 | 122 | 138 | 75 | 18.8 | 0.00 (ss_hot) | -0.15 (ff_cold) | 0 | 0.486 | 30 of 30 |
| small | schematic | 43.1 | 19.9 | 1.61 | 1.61 | 266 | 237 | 169 | 39.2 | -0.00 (ff_hot) | 0.10 (ss_hot) | 0 | 2.258 | 30 of 30 |
| small | extracted | 131.8 | 67.9 | 3.06 | 3.06 | 865 | 801 | 682 | 76.6 | none | none | 2 | 6.388 | 13 of 30 |
| medium | schematic | 66.9 | 43.6 | 3.49 | 3.49 | 172 | 162 | 95 | 29.5 | 0.00 (ff_hot) | -0.21 (ff_cold) | 0 | 0.876 | 30 of 30 |
| medium | extracted | 163.4 | 102.1 | 4.96 | 4.96 | 498 | 391 | 279 | 83.2 | 0.04 (ff_hot) | 0.48 (ss_hot) | 0 | 1.669 | 29 of 30 |
| default | schematic | 80.0 | 57.0 | 6.50 | 6.50 | 122 | 138 | 75 | 18.8 | 0.00 (ss_hot) | -0.15 (ff_cold) | 0 | 0.486 | 30 of 30 |
| default | extracted | 180.9 | 121.1 | 8.02 | 8.02 | 320 | 276 | 185 | 51.0 | 0.03 (ff_cold) | 0.46 (tt) | 0 | 0.615 | 30 of 30 |
| wide | schematic | 81.8 | 58.8 | 5.92 | 5.92 | 124 | 138 | 76 | 19.1 | -0.00 (ss_hot) | 0.20 (ss_hot) | 0 | 0.483 | 30 of 30 |
| wide | extracted | 182.7 | 122.7 | 7.40 | 7.40 | 325 | 285 | 198 | 49.4 | -0.34 (ss_hot) | -9.18 (ss_hot) | 0 | 0.596 | 30 of 30 |
| present sizes | schematic | 73.0 | 50.1 | 8.00 | 8.00 | 135 | 163 | 94 | 15.2 | -0.00 (ff_hot) | 0.09 (ss_hot) | 0 | 0.478 | 30 of 30 |
| present sizes | extracted | 165.0 | 110.8 | 9.54 | 9.54 | 354 | 336 | 246 | 42.9 | 0.03 (ff_cold) | 0.90 (ss_hot) | 0 | 0.693 | 30 of 30 |

On the schematic the lean form takes 80 fJ with 6.5 fF pins, decides 1 ps in 122 ps at ss_hot and
spreads by 0.49 ps, where the present form takes 94 fJ with 12.1 fF pins, 190 ps and 0.77 ps. It
starts regenerating as soon as the first input nfet pulls its out node down, with no tail to turn on
first, and its x nodes carry no stacks. Three points go under 60 fJ on the schematic, and each misses
elsewhere: own input (55 fJ, 3.5 fF pins, 0.46 ps) changes Q at the end of a conversion when START
resets first (Reset order below); the NAND arbiter (33 fJ, 1.4 fF) spreads by 0.96 ps, decides 1 ps in
279 ps and keeps a hysteresis of -1.33 ps at ss_hot; and the small set (43 fJ) spreads by 2.3 ps.

The size family runs from small to the present sizes in the lean form. On the schematic the spread
falls from 2.26 ps (small) to 0.88 ps (medium) and about 0.48 ps from the default up, while the energy
rises from 43 to 80 fJ. Extraction multiplies the energy by 2.2 to 3.1 and the decision time by 2.6 to 3.3
at every size, which is the wiring of Wiring capacitance, and the spread by 1.2 to 2.8. After
extraction the small set decides at two corners only and 13 of 30 seeds, medium spreads by 1.67 ps,
wide leaves a hysteresis of -9.18 ps at ss_hot (its 0.6 um precharge pfets do not finish within the
low phase there), and the present sizes decide 1 ps in 354 ps with 0.90 ps of hysteresis at ss_hot.

The default is the point that best meets energy, spread and decision together after extraction: it
has the least decision time (320 ps) and, among the points that keep their hysteresis within the 1 ps
row, the least spread (0.615 ps), for 16 fJ more than the present sizes. No point of the table meets
the 60 fJ, 0.5 ps and 200 ps rows together after extraction, and the energy row is out of reach of
every extracted point.

### Offset sensitivity by device

The schematic at its defaults at tt, with 20 mV in series with the gate of one device at a time and
four more bisection steps than the bench (1.6 fs). Each device's share of the offset sigma is its
slope times the threshold sigma that the kit's mismatch model gives its size.

| device | type | W / L (um) | offset per volt (ps/V) | threshold sigma (mV) | offset sigma (ps) |
|---|---|---|---|---|---|
| ninput_d | nfet | 3 / 0.15 | -29.02 | 8.35 | 0.2422 |
| nlatch_d | nfet | 2 / 0.15 | -13.89 | 11.21 | 0.1557 |
| platch_d | pfet | 0.42 / 0.15 | -0.56 | 23.33 | 0.0131 |
| pcharge_d | pfet | 0.84 / 0.15 | -2.69 | 16.50 | 0.0443 |
| pstack_d | pfet | 0.84 / 0.15 | 0.94 | 16.50 | 0.0155 |
| ninvert_d | nfet | 0.6 / 0.15 | 0.12 | 35.33 | 0.0044 |
| pinvert_d | pfet | 1.2 / 0.15 | -0.92 | 13.80 | 0.0128 |
| pdrive_d | pfet | 1.2 / 0.15 | -0.83 | 13.80 | 0.0114 |
| ndrive_d | nfet | 1.2 / 0.15 | 0.00 | 17.19 | 0.0000 |
| nkeep_d | nfet | 0.42 / 0.15 | 0.00 | 55.45 | 0.0000 |
| pkeep_d | pfet | 0.42 / 0.15 | 0.00 | 23.33 | 0.0000 |
| ninput_c | nfet | 3 / 0.15 | 29.05 | 8.35 | 0.2424 |
| nlatch_c | nfet | 2 / 0.15 | 13.96 | 11.21 | 0.1565 |
| both sides | - | - | - | - | 0.414 |

The input nfets carry 0.24 ps each and the latch nfets 0.16 ps, and every other device less than
0.05 ps. Summed over both sides the hand value is 0.414 ps, against the 0.486 ps that
the 30 seeds of the lean form give on the schematic (table above). The latch and input nfets are
therefore where size buys spread, and both load out, x and the pins.

### Voltage offset

benches/tdlib/study/saff_vos.sp drives both pins with linear ramps of 40 ps, so the slope at the
sampling instant is VDD / 40 ps whenever that instant falls. For each seed it bisects the time offset
with the ramps apart, and then the voltage vx in series with D that flips the decision with the ramps
together. vx divided by the slope must then equal the time offset.

The lean cell:

| method | mean (ps) | sigma (ps) | largest difference of a seed (ps) |
|---|---|---|---|
| time offset, bisected in time | 0.092 | 0.366 | - |
| voltage offset / slope | 0.087 | 0.339 | 0.082 |

The open x form:

| method | mean (ps) | sigma (ps) | largest difference of a seed (ps) |
|---|---|---|---|
| time offset, bisected in time | -0.017 | 0.492 | - |
| voltage offset / slope | -0.014 | 0.439 | 0.131 |

For the lean cell the two agree within 8 % in sigma and 0.08 ps on any seed, so the spread of the
time offset is its input-referred voltage offset over the slope of the input edge. With ideal 40 ps
ramps the schematic spreads by 0.37 ps. The bench's tap buffers give slower edges than that, which is
why the same cell spreads by more under the bench.

### Regeneration time constant

The time constant from the bench, the decision time at 1 ps less that at 10 ps over ln 10, is
compared with C / gm of the out node at the balance point. The study deck
benches/tdlib/study/saff_tau.sp holds D and CLK high, so both input nfets conduct and no precharge
device does, and the operating point sits where out_d and out_c are equal. C is the junction and
overlap capacitance of the three drains on out_d and the whole gate capacitance of the gates on it,
and gm is that of the latch nfet and pfet there. A copy of the bench with its 10 ps runs made at
0.1 ps gives the slope between 0.1 and 1 ps as well.

| corner | balance point (V) | out node, devices (fF) | gm n + p (uS) | C / gm (ps) | from decisions at 1 and 10 ps (ps) | from decisions at 0.1 and 1 ps (ps) |
|---|---|---|---|---|---|---|
| tt | 0.735 | 5.78 | 227 | 25.5 | 12.8 | 20.6 |
| ss_hot | 0.713 | 5.73 | 150 | 38.1 | 18.8 | 32.4 |

The hand value is twice the bench's figure from 1 and 10 ps, and within 24 % of the figure from 0.1
and 1 ps. At 10 ps the early side of the lean cell has discharged before the late edge arrives, so
that decision is limited by the slew of the nodes rather than by regeneration, and the slope from 1 to
10 ps is flatter than the regeneration rate. The bench's tau_ps, and the tau of the tables above,
are this flatter figure.

### Time step

The bench runs with a largest step of 5 ps, and until the CI time cut it ran with 2 ps. Copies of the
bench with the step changed and nothing else were run with `signoff sim` on the extracted default
cell:

| figure | corner | tmax 0.5 ps | 2 ps | 5 ps | 10 ps |
|---|---|---|---|---|---|
| offset_ps | tt | -0.000 | 0.023 | 0.000 | 0.039 |
| hysteresis_ps | tt | 0.459 | 0.472 | 0.504 | 0.485 |
| t_decide_1ps_ps | tt | 230.1 | 230.2 | 229.1 | 225.2 |
| t_decide_5ps_tap_ps | tt | 213.1 | 213.0 | 212.4 | 212.9 |
| e_flip_fj | tt | 153.8 | 153.8 | 153.8 | 152.9 |
| offset_ps | ss_hot | 0.025 | -0.000 | -0.000 | 0.000 |
| hysteresis_ps | ss_hot | 0.385 | 0.406 | 0.402 | 0.413 |
| t_decide_1ps_ps | ss_hot | 317.1 | 320.9 | 321.2 | 317.1 |
| t_decide_5ps_tap_ps | ss_hot | 276.2 | 276.8 | 277.3 | 276.2 |
| e_flip_fj | ss_hot | 140.3 | 140.3 | 140.2 | 140.5 |

At 5 ps the offset and hysteresis stay within 0.05 ps of the 0.5 ps run, a twentieth of their rows,
and the decision times within 4.1 ps, 2 % of theirs. The decision at 1 ps moves by as much between
0.5 and 2 ps, because it follows the threshold that each run's bisection finds. 10 ps moves the
decision at 1 ps by 5 ps at tt and the offset by 0.04 ps, so 5 ps is the coarsest step kept.

The offset deck was run with its 30 samples at tmax 5 and 10 ps and set against the former bench at
2 ps with its 0.025 ps bracket. At 5 ps the sigma reads 0.7665 ps against 0.7660 ps and no sample
moves by more than 0.046 ps. At 10 ps the sigma reads 0.7754 ps and one sample moves by 0.137 ps.

### Reset order

At the end of a conversion the START line may reset before STOP, so D falls while CLK is still high.
benches/tdlib/study/saff_reset.sp decides 1 with D 20 ps first, then lets D fall 60, 150 or 300 ps
before CLK, and reads Q and QB after both are low. The table says whether Q keeps its decision, with
the energy drawn over the falling edges.

| form | corner | D falls before CLK (ps) | Q after both fall | energy of the falling edges (fJ) |
|---|---|---|---|---|
| own input | tt | 60 | holds | 16.7 |
| own input | tt | 150 | holds | 25.9 |
| own input | tt | 300 | flips | 48.3 |
| own input | ss_hot | 60 | holds | 15.1 |
| own input | ss_hot | 150 | holds | 17.5 |
| own input | ss_hot | 300 | flips | 45.9 |
| own input | ff_hot | 60 | holds | 20.2 |
| own input | ff_hot | 150 | flips | 70.0 |
| own input | ff_hot | 300 | flips | 41.4 |
| lean (default) | tt | 60 | holds | 31.2 |
| lean (default) | tt | 150 | holds | 31.5 |
| lean (default) | tt | 300 | holds | 25.2 |
| lean (default) | ss_hot | 60 | holds | 28.4 |
| lean (default) | ss_hot | 150 | holds | 28.7 |
| lean (default) | ss_hot | 300 | holds | 23.0 |
| lean (default) | ff_hot | 60 | holds | 38.7 |
| lean (default) | ff_hot | 150 | holds | 38.5 |
| lean (default) | ff_hot | 300 | holds | 31.6 |

With its own input alone on the precharge, the out node of the side that falls first is pulled up,
and the other side, whose input is still high, discharges and flips the latch: at 300 ps lead at tt
and ss_hot and from 150 ps at ff_hot. The stacks of the lean cell pull an out node up only once both
inputs are low, so Q holds at every lead and corner. This is why the lean cell drives three gates
from each input and not two.

## saff_rise, the rows form

saff_rise is the flip-flop of the line's rising taps. It is the same lean circuit, drawn with
`draw rows` from device rows that tdlib paints itself (tdlib/rows.tcl) instead of the kit's devices.
A row is one diffusion strip of one device type with its gates in order. Stacked and neighbouring
devices share their sources and drains, and a diffusion contact stands only where a net leaves the
row, so ninput and nlatch share x and pcharge and pstack share the stack node with no contact on
either. Every device is in the hand-written netlist once, at its own size.

The precharge stack pfets sit in a row under the StrongARM nfets and the cross-coupled pfets in a row
over them, each row in its own ring, with the latch devices at the ends of the nfet and pfet rows.
D and CLK cross below the nfet row, the out nodes above it, and Q and QB over the top row. Side c is
the mirror image of side d outside the crossings, as in the devices form. The rows form draws widths
from 0.42 to 10 um and lengths from 0.15 to 2 um, with guard both.

| cell | parameters |
|---|---|
| saff_rise | wn_in 1.7, wn_latch 1.5, wp_latch 0.42, wp_charge 0.42, wp_stack 0.84, wn_inv 0.42, wp_inv 0.84, wn_drive 0.84, wp_drive 0.84, keepers 0.42/0.15 |
| saff_rise_min | every width 0.42, every length 0.15 |
| saff_rise_max | every width 10 um, lengths of 1 to 2 um |
| saff_rise_unequal | unequal widths on the x, stack and QB nodes, lengths of 0.15 to 0.5 um |

wp_stack is the width of the stack pfet, the one gated by the other input at the supply. It defaults
to `same`, which takes wp_charge, so every devices-form cell keeps its netlist. All four rows-form
cells are clean in DRC, LVS and extraction and pass the guard check (`signoff run` on a configuration
that lists them, and `tclsh tools/guardcheck.tcl`).

### Bench on line nodes

benches/tdlib/saff_rise.sp puts each pin on a line node. Both nodes are driven alike, each by a line
element, a current-starved inverter of 1.26/2.52 um switches whose starving devices are five times as
wide with their gates at the rails (the reference element of the architecture's line budget), and
carries the next element's input and 2 fF of wiring. The deck first converts the VTC pair at
+-100 mV and takes td as its span over 16, so the decision row uses the td of the corner it runs at.

Because both pins see equal elements, D and CLK have edges of the same shape, and the offset and
hysteresis figures below hold for such equal edges only. In a line the pins sit on a vdcell's
START_OUT and STOP_OUT at the corner's trim codes, where the trimmed START element can give D the
slower edge. A slower D edge moves the offset of both forms past +-1 ps at every corner, so those
rows do not hold for a tap as the line drives it.

| figure | how it is found |
|---|---|
| offset_ps, hysteresis_ps | as in the saff bench, bisected over +-6.4 ps in 8 steps |
| t_decide_half_td_ps | CLK line node to Q at 50 %, td/2 on either side of the threshold found after the same Q, with Q changing, the slower order |
| e_change_fj, e_hold_fj | energy from VPWR and VPB over one period, at 10 ps, with Q changing and with Q repeating the last decision, the larger of the two orders each |
| e_tone_fj | (5.8 e_change_fj + 9.2 e_hold_fj) / 15, as under the enob tone |
| cin_d_ff, cin_clk_ff | charge into the pin over its rising edge over the supply, the larger of the two orders |
| i_pd_na | power-down current with VPWR at VGND |

benches/tdlib/saff_rise_offset.sp is the bisection alone, in 7 steps, for the 30 mismatch samples.
tests/saff_bench.test runs both decks on the stub cells, with two more stubs that load one pin by
2 fF to show that each pin charge reads its own pin.

### Results

From `signoff run signoff/tdlib.toml` in a clean clone of commit 7bbffe0 (.ci/run on 8 cores), which
gave the same figures as the attempt runs below.

| figure | tt | ss_hot | ff_cold | ff_hot | row |
|---|---|---|---|---|---|
| td of the corner (ps) | 14.34 | 13.79 | 14.00 | 10.30 | |
| offset (ps) | 0.00 | -0.04 | -0.01 | 0.04 | -1 to 1 |
| hysteresis (ps) | 0.04 | -0.87 | -0.01 | 0.09 | -1 to 1 |
| decision at td/2 from the CLK line node (ps) | 164 | 225 | 126 | 134 | at most 250 |
| energy, Q changes (fJ) | 103.2 | 93.8 | 112.4 | 122.6 | |
| energy, Q holds (fJ) | 61.0 | 56.4 | 65.2 | 75.1 | |
| energy under the enob tone (fJ) | 77.3 | 70.9 | 83.4 | 93.4 | at most 95 |
| D pin (fF) | 4.76 | 4.65 | 4.84 | 5.01 | at most 5 |
| CLK pin (fF) | 4.80 | 4.69 | 4.88 | 5.05 | at most 5 |
| power-down (nA) | 0.07 | 0.07 | 0.07 | 0.09 | at most 5 |

The offset and hysteresis rows hold for equal edges on D and CLK (Bench on line nodes). Under
mismatch (30 seeds at tt) the offset spreads by 0.945 ps against the 1.0 ps row. The D and CLK
pins miss by 0.2 and 1 % at ff_hot, and both rows are open in signoff/pending with the attempts
below. The area is 80.4 um2 against 238.8 um2 for saff.

### Rows against devices and the schematic

The same sizes on the same bench: the hand-written netlist, that netlist with the junction areas and
perimeters of the extracted rows cell and no wiring, the devices form drawn by the kit's generators
and extracted, and the rows form extracted. The schematic columns run the VTC pair's schematic, whose
td is 10 to 14 % shorter, so their decision is taken at a smaller input. The column with junctions
ran at tt, ss_hot and ff_hot only.

| figure | schematic | with junctions | devices, extracted | rows, extracted |
|---|---|---|---|---|
| energy under the tone, ff_hot (fJ) | 48.9 | 56.7 | 119.0 | 93.4 |
| energy of a change / a hold, ff_hot (fJ) | 62.6 / 40.4 | 71.9 / 47.1 | 154.6 / 96.5 | 122.6 / 75.1 |
| D pin, ff_hot (fF) | 4.03 | 4.02 | 5.63 | 5.01 |
| decision at td/2, ss_hot (ps) | 106 | 123 | 280 | 225 |
| hysteresis, largest (ps) | -0.14 (ff_cold) | 0.22 (ss_hot) | -3.64 (ss_hot) | -0.87 (ss_hot) |
| offset sigma, 30 seeds (ps) | 0.964 | | not decided on one seed | 0.945 |
| out_d wiring (fF) | | | 5.96 | 3.63 |
| x_d wiring (fF) | | | 1.21 | 0.08 |
| all wiring of the cell (fF) | | | 44.8 | 24.6 |

The rows take the extracted energy from 2.43 to 1.91 times the schematic, and to 1.65 times the
schematic with its junctions, against the 1.4 that the architecture expected. The shared x and
stack nodes lost nearly all their wiring, and out lost 40 %. Q and QB keep 3.57 fF each and the out
nodes 3.63 fF, where the crossings over the rows put most of it, and they are what is left between
the rows cell and the schematic. At the same sizes the devices form cannot precharge its out nodes
within the 1 ns low phase at ss_hot, which shows as its -3.6 ps of hysteresis.

The out node is compared once with a hand calculation. out_d touches the drains of nlatch_d (1.5 um)
and of platch_d and pcharge_d (0.42 um each), each an end node of its row: licon.11 0.055 um from the
gate, the 0.17 um contact and licon.5a 0.04 um past it, 0.265 um along the row. That gives
1.5 x 0.265 = 0.3975 um2 and 2 x 0.265 + 2 x 1.5 = 3.53 um of perimeter with the gate edge, and
0.1113 um2 and 1.37 um for each pfet, which are the AS and PS the extraction gives those devices.
With the models' zero-bias coefficients (nfet 1.35 fF/um2, 0.0367 fF/um of sidewall and 0.238 fF/um
of gate edge; pfet 0.741 fF/um2, 0.0993 and 0.240 fF/um) the junctions come to 0.97 fF for the nfet
and 0.28 fF for each pfet, 1.52 fF. The five gates on out_d (nlatch_c 1.5, platch_c 0.42, ninvert_d
0.42, pinvert_d 0.84 and pdrive_d 0.84 um, all 0.15 um long) hold 0.603 um2, 5.0 fF at the 8.33 fF/um2
of a 4.148 nm oxide, and 1.2 fF of overlap at cgdo 0.245 fF/um for the nfets and 0.052 fF/um for the
pfets. With the 3.63 fF of extracted wiring the node holds about 11.4 fF when every gate is inverted,
of which the rows put 5.2 fF in junctions and wiring, against 7.6 fF in the devices form (5.96 fF of
wiring and 1.60 fF in the kit devices' larger drains).

### Precharge and the stack pfet

The first cell had both stack pfets at 0.42 um. At ss_hot its out node had come back to only 1.24 V
and its x node to 0.96 V when the next conversion began, 0.86 ns after the inputs fell, so the side
that had won started the next decision ahead. The latch then kept its last value for every input
within +-6.4 ps and the bench counted the bisection as undecided. Widening the stack pfet at the supply
mends it at little cost to the pins. On the extracted first cell at ss_hot, with the pfet widths
changed in its netlist, 0.84 um for both pfets left 0.35 ps of hysteresis, 0.84 um for the one at the
out node alone -1.5 ps, and 0.84 um for the one at the supply alone -0.5 ps. wp_stack therefore sets
the stack pfet apart from wp_charge.

### Study on the schematic

`tclsh tools/saff_study.tcl rise` runs saff_rise.sp and saff_rise_offset.sp on the schematic of each
point, at the four corners and under the study's seeds 1 to 30, with the VTC pair's schematic for
td. Each point has wp_charge 0.42 for both stack pfets.

| point | netlist | energy, change (fJ) | energy, hold (fJ) | energy under the tone (fJ) | D pin (fF) | CLK pin (fF) | td at ss_hot (ps) | decision at td/2 at ss_hot (ps) | offset, largest (ps) | hysteresis, largest (ps) | offset sigma (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| lean | schematic | 80.6 | 57.7 | 66.6 | 6.52 | 6.52 | 12.2 | 88 | 0.00 (tt) | -0.20 (ff_cold) | 0.846 |
| input 2 | schematic | 64.3 | 42.2 | 50.7 | 3.98 | 3.98 | 12.2 | 101 | 0.00 (ss_hot) | 0.32 (ss_hot) | 0.946 |
| input 1.5 | schematic | 58.4 | 36.1 | 44.7 | 3.22 | 3.22 | 12.2 | 110 | 0.00 (tt) | -0.19 (ff_cold) | none |
| input 2, small latch | schematic | 51.2 | 28.1 | 37.0 | 3.96 | 3.96 | 12.2 | 141 | -0.00 (ff_hot) | 0.22 (ss_hot) | 0.970 |
| input 2.5 | schematic | 65.5 | 43.4 | 51.9 | 4.72 | 4.72 | 12.2 | 97 | -0.00 (ss_hot) | 0.31 (ss_hot) | 0.878 |
| input 2, latch 2.5 | schematic | 74.6 | 52.8 | 61.3 | 3.98 | 3.98 | 12.2 | 104 | -0.00 (tt) | 0.16 (tt) | 0.904 |
| input 2, latch 3.5 | schematic | 85.9 | 64.3 | 72.6 | 3.98 | 3.98 | 12.2 | 108 | -0.04 (ss_hot) | -2.88 (ss_hot) | 0.894 |
| input 2.25, latch 3 | schematic | 80.5 | 58.8 | 67.2 | 4.36 | 4.36 | 12.2 | 103 | -0.03 (ss_hot) | -0.95 (ss_hot) | 0.860 |
| input 2.5, latch 3 | schematic | 80.9 | 59.3 | 67.7 | 4.73 | 4.73 | 12.2 | 101 | -0.01 (ss_hot) | -0.98 (ss_hot) | 0.807 |

The pins set the input pair. At the same edges the time offset is the input devices' threshold
mismatch over the slope at the pin, so with the area of the input nfet fixed by the pin charge the
latch nfets are the other handle, and 2.5 or 3.5 um of latch gave 4 to 6 % less spread for 21 and
43 % more energy and, at 3.5 um, -2.9 ps of hysteresis at ss_hot. The extracted attempts below then
showed the pins about 1 fF above the schematic, which moved the input pair down to 1.7 um.

### saff_rise attempts

Each set was drawn, extracted and run with the saff_rise benches at the four corners and under the
30 sign-off seeds at tt (`signoff sim` on a configuration of that cell alone). Sizes not named are
those of saff_rise. Hysteresis, energy and pins are the worst corner, the decision is at ss_hot.

| attempt | sizes | hysteresis (ps) | sigma (ps) | energy (fJ) | D / CLK pin (fF) | decision (ps) |
|---|---|---|---|---|---|---|
| first | wn_in 2, wp_stack 0.42 | not decided at ss_hot, -1.15 at tt | 0.863 | 95.6 | 4.90 / 4.93 | 239 |
| A | wn_in 2 | -0.80 | 1.280 | 94.1 | 5.47 / 5.51 | 217 |
| B | wn_in 1.8, wp_stack 0.42 | not decided at ss_hot | 0.987 | 93.6 | 5.16 / 5.20 | 222 |
| C | wn_in 2, wp_stack 0.6 | not decided at ss_hot | 1.211 | 94.9 | 5.18 / 5.22 | 217 |
| D | wn_in 2, wp_charge 0.6, wp_stack 0.6 | -0.53 | 1.180 | 95.1 | 5.41 / 5.45 | 217 |
| E | wn_in 2, wp_inv 0.42, drivers 0.6 | -0.22 | 0.801 | 85.7 | 5.47 / 5.51 | 282 |
| F | wp_inv 0.42 | -0.49 | 0.914 | 88.4 | 5.01 / 5.05 | 257 |
| saff_rise | | -0.87 | 0.945 | 93.4 | 5.01 / 5.05 | 225 |
| H | wn_in 1.8, wn_latch 1.2, wp_inv 0.6 | -0.26 | 1.432 | 87.2 | 5.16 / 5.20 | 242 |
| I | wn_in 1.65 | -0.90 | 1.089 | 93.4 | 4.93 / 4.97 | 226 |
| J | wp_stack 0.75 | -1.37 | 0.921 | 93.7 | 4.90 / 4.94 | 225 |
| K | wn_in 1.65, wn_latch 1.6 | -1.11 | 1.092 | 94.6 | 4.93 / 4.98 | 225 |
| L | wp_stack 0.8 | -1.11 | 0.936 | 93.5 | 4.96 / 5.00 | 225 |

The first cell was a drawing of the rows form before its last clean-ups, the others are the form as
committed. I, J and L are the three attempts on the pin rows: each brings both pins under 5 fF and
breaks another row, the spread with the 1.65 um input pair and the hysteresis at ss_hot with a
narrower stack pfet. The sigma of 30 samples is itself uncertain by about 13 %, and a change of the
input width also changes each seed's draw, because the kit's models are binned by size: 1.65 and
1.7 um give different sets of offsets (I and K against F, G, J and L), so the 0.945 ps of saff_rise
lies within that uncertainty of the 1.0 ps row.

## saff_fall, the pfet-input form

saff_fall is the flip-flop of the line's falling taps. With `input pfet` the rows form draws the dual
of the nfet form: every nfet becomes a pfet and every pfet an nfet, VPWR and VGND exchange their roles
as source rails, and Q and QB exchange ports, so Q still goes high when D's edge came first. The out
nodes are precharged low while D and CLK are both high, the first input to fall turns its input pfet
on, and its out node rises. Each device keeps its role name with its first letter exchanged (pinput_d,
ncharge_d, nstack_d), and each size key sizes the dual of the device it names, so wn_in is the input
pfet and wn_latch the latch pfet above x. The floorplan is that of saff_rise with the row types
exchanged, and the pfet form is drawn without the nfet form's VPWR rail over the latch row. Only the
rows form draws `input pfet`.

| cell | parameters |
|---|---|
| saff_fall | input pfet, wn_in 1.7, wn_latch 1.5, wp_latch 0.42, wp_charge 0.42, wp_stack 0.84, wn_inv 0.42, wp_inv 0.84, wn_drive 0.84, wp_drive 0.84 |
| saff_fall_min | every width 0.42, every length 0.15 |
| saff_fall_max | every width 10 um, lengths of 1 to 2 um |
| saff_fall_unequal | unequal sizes on each side of a stack, stepping the other way from saff_rise_unequal |

All four are clean in DRC, LVS and extraction and pass the guard check. saff_fall is 75.8 um2.

benches/tdlib/saff_fall.sp is the saff_rise bench with both pins resting high and falling at a
conversion. The bisection spans +-12.8 ps in 9 steps, because the pfet form spreads further under
mismatch, and the pin charge is the charge taken out of the pin over its falling edge. A falling tap's
edge leaves the line one element before the rising tap after it, so the deck also times the line
element ahead of the CLK node (element_ps) and the decision row reads the decision less that element
(t_decide_less_element_ps). benches/tdlib/saff_fall_offset.sp is the bisection alone, in 8 steps.

### Both forms

From `signoff run signoff/tdlib.toml` on the extracted cells, the sign-off seeds for the spread, run
before the VTC pair's ramp load nfet moved td at each corner. On the run with it, the decisions at
td/2 stay within 2 ps of these (saff_fall 298 ps less its element at ss_hot). The offsets are those of equal edges on D and CLK, and a slower D edge, as a trimmed START element gives
it, moves either form's offset past +-1 ps.

| figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| offset, rise / fall (ps) | 0.00 / 0.02 | -0.04 / 0.01 | -0.01 / 0.00 | 0.04 / 0.03 |
| hysteresis, rise / fall (ps) | 0.04 / 0.07 | -0.87 / 0.14 | -0.01 / 0.02 | 0.09 / -0.00 |
| decision at td/2, rise (ps) | 164 | 225 | 126 | 134 |
| decision at td/2, fall (ps) | 257 | 347 | 201 | 188 |
| element ahead of the CLK node, fall (ps) | 35 | 46 | 27 | 33 |
| decision less the element, fall (ps) | 221 | 300 | 174 | 155 |
| energy under the tone, rise / fall (fJ) | 77.3 / 77.7 | 70.9 / 71.8 | 83.4 / 84.2 | 93.4 / 93.6 |
| energy of a change, rise / fall (fJ) | 103.2 / 101.2 | 93.8 / 92.9 | 112.4 / 110.2 | 122.6 / 120.7 |
| energy of a hold, rise / fall (fJ) | 61.0 / 62.9 | 56.4 / 58.5 | 65.2 / 67.8 | 75.1 / 76.4 |
| D pin, rise / fall (fF) | 4.76 / 4.51 | 4.65 / 4.46 | 4.84 / 4.55 | 5.01 / 4.72 |
| CLK pin, rise / fall (fF) | 4.80 / 4.56 | 4.69 / 4.51 | 4.88 / 4.59 | 5.05 / 4.77 |
| power-down, rise / fall (nA) | 0.07 / 0.06 | 0.07 / 0.06 | 0.07 / 0.06 | 0.09 / 0.07 |

| figure | saff_rise | saff_fall |
|---|---|---|
| offset sigma, 30 seeds at tt (ps) | 0.945 | 1.78 |
| out_d / x_d wiring (fF) | 3.63 / 0.08 | 3.57 / 0.08 |
| all wiring of the cell (fF) | 24.6 | 20.2 |
| area (um2) | 80.4 | 75.8 |

The regeneration time constant is the decision at 1 ps less that at 10 ps over ln 10, from copies of
the two benches with those inputs in place of td/2 (`signoff sim` on the extracted cells, decisions
from the CLK line node).

| figure | saff_rise, tt | saff_rise, ss_hot | saff_fall, tt | saff_fall, ss_hot |
|---|---|---|---|---|
| decision at 1 ps (ps) | 242 | 341 | 372 | 513 |
| decision at 10 ps (ps) | 155 | 208 | 237 | 318 |
| tau (ps) | 37.8 | 57.6 | 58.8 | 84.6 |

At the same sizes the two forms take the same energy within 1 %, since the dual exchanges the same
areas of gate and diffusion, and the pfet form's pins read 0.3 fF less at ff_hot. What differs is the spread and the speed. The pfet form spreads by 1.9 times as much, decides td/2
in 1.5 times as long at ss_hot and regenerates with a tau 1.5 times as long. Its input and latch devices are pfets, whose threshold
mismatch and drive are both poorer at a given area, so the sizes that meet its rows would be about
twice as wide as the nfet form's. The attempts below show what that costs: the 3 um input pfet brings
the spread only to 1.53 ps while the pins reach 6.3 fF, and a 3 um latch pfet brings the decision to
251 ps and the spread to 1.34 ps at 110 fJ. saff_fall is therefore kept at the nfet form's sizes,
which hold the pin and energy rows of the tap budget, and its spread and decision rows stay open.

### Crossings of the rows forms

Both benches were run once, outside CI, with `signoff sim signoff/cross/saff_rows.toml saff_rise
saff_fall --corner NAME` on the extracted cells. td is the VTC span over 16 at the same crossing.

| figure | rise, ss -40 C 1.71 V | fall, ss -40 C 1.71 V | rise, ff 85 C 1.71 V | fall, ff 85 C 1.71 V |
|---|---|---|---|---|
| td (ps) | 21.3 | 21.3 | 10.7 | 10.7 |
| offset (ps) | -0.09 | -0.05 | 0.02 | 0.04 |
| hysteresis (ps) | -1.93 | -1.29 | 0.11 | 0.05 |
| metastable steps | 5 | 11 | 0 | 0 |
| decision at td/2 (ps) | 214 | 375 | 160 | 232 |
| element ahead of CLK (ps) | | 39 | | 37 |
| energy under the tone (fJ) | 66.5 | 65.2 | 74.1 | 75.4 |
| D pin (fF) | 4.44 | 4.26 | 4.93 | 4.67 |

At the slow, cold crossing both forms lose the hysteresis row. The likely cause is the precharge
that saff_rise's first cell showed at ss_hot, out and x nodes that have not come back to the rail
within the 1 ns low phase, but the nodes were not probed at this crossing. saff_fall also decides td/2 in 335 ps less its element there.
Both are listed under the crossings in signoff/pending and not mended, because a wider stack device
would take the pins further over their rows.

### saff_fall attempts

Each set was drawn, extracted and run with the saff_fall benches at the four corners and under the
30 sign-off seeds at tt. Sizes not named are those of saff_fall.

| attempt | sizes | sigma (ps) | energy (fJ) | D / CLK pin (fF) | decision less element (ps) |
|---|---|---|---|---|---|
| saff_fall | wn_in 1.7 | 1.78 | 93.5 | 4.72 / 4.77 | 300 |
| 1 | wn_in 2.2 | 1.65 | 94.2 | 5.33 / 5.37 | 278 |
| 2 | wn_in 3 | 1.53 | 96.1 | 6.29 / 6.34 | 257 |
| 3 | wn_in 2.2, wn_latch 3 | 1.34 | 109.9 | 5.42 / 5.47 | 251 |

An earlier run of the decks bisected over +-6.4 ps and counted a metastable step as undecided while
the bracket was wider than 1 ps. Two of the 30 seeds of attempt 2 then printed no offset: in one of
them a step 0.05 ps from the threshold had Q and QB 73 % apart at the end of the run, because the
pfet form regenerates slowly. The decks now count such a step only when it lies more than 1 ps from
the final threshold.

## Open items

- The spread, the two decision rows and the energy are open in signoff/pending, one row each, with
  their figures and the attempts above.
- The wiring on out is 2.1 times its device floor, against the limit of once.
- The bench takes its tap buffers at 1/2 um. The td study sizes them, and the figures of this sheet
  must then be run again with them.
- The mean offset is held to 0.1 LSB at td = 10 ps, as the VTC pair's skew is. The tap buffer skew
  and the offset cell share the rest of the 0.5 LSB with them.
- saff_rise misses its pin rows by 0.2 and 1 % at ff_hot, listed in signoff/pending with three
  attempts. Its spread is met at 0.945 ps on the sign-off seeds, within the sampling uncertainty of the
  row. Its extracted energy is 1.91 times the schematic against the 1.4 expected.
- saff_fall misses its spread (1.78 ps against 1.0) and its decision (300 ps less the element
  against 250), listed in signoff/pending with three attempts.
- The line element of the saff_rise and saff_fall benches is the architecture's reference element,
  not the load-form vdcell, which is not built yet. The figures must be run again on the line once it is.
