# saff, the sense-amplifier decision flip-flop

saff tells which of two rising edges came first. It ends each of the 15 taps of the Vernier line,
with the START edge on D and the STOP edge on CLK, and Q goes high when D rose first. A StrongARM
stage makes the decision and an SR latch holds it for the re-clocking rank.

The StrongARM is symmetric in time. D and CLK each drive one device of the input pair, one of two
tail devices in parallel and one device of every precharge stack. Seen from either input the circuit
is the same, so the decision threshold sits at zero time difference at every corner, and only
mismatch and layout move it. The out and x nodes are precharged while D and CLK are both low. The
first input to rise turns on its tail half and its input device and starts discharging its own side,
and the cross-coupled pairs regenerate from there. A late second edge finds the losing out node held
high by its latch pfet, so both decisions end at the rails.

The latch sees the StrongARM only through gates. A falling out_d pulls Q up through pdrive_d and,
through the inverter won_d, pulls QB down. A falling out_c does the same the other way. Weak
cross-coupled inverters hold Q and QB while both out nodes are precharged. Every nfet body is VGND and
every pfet body is VPB.

Both views come from `tdlib::saff`. The sizes were chosen in the study at the end of this sheet.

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
| wn_in, ln_in | 4, 0.15 um | each device of the input pair |
| wn_tail, ln_tail | 1.5, 0.15 um | each of the two tail devices |
| wn_latch | 2 um | latch nfets, L 0.15 um |
| wp_latch | 0.6 um | latch pfets, L 0.15 um |
| wp_charge | 0.84 um | every precharge pfet, L 0.15 um |
| wn_inv, wp_inv, lp_inv | 0.42, 0.84, 0.15 um | inverters won_d and won_c, nfet L 0.15 um |
| wn_drive, wp_drive, lp_drive | 0.6, 0.6, 0.15 um | latch drivers, nfet L 0.15 um |
| wn_keep, ln_keep | 0.42, 0.3 um | keeper nfets |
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
| StrongARM nfets | top | nlatch_d, ninput_d, ntail_d, ndummy_tail_left | p, VGND |
| StrongARM pfets | bottom | platch_d, pcharge_out2_d, pcharge_x2_d, pcharge_out1_d, pcharge_x1_d, pdummy_charge_left | n, VPB |
| latch pfets | top | pkeep_d, pdrive_d, pinvert_d, pdummy_invert_left | n, VPB |
| latch nfets | bottom | nkeep_d, ndrive_c, ninvert_d, ndummy_invert_left | p, VGND |

- The two rows of a block share columns. A column holds a device of one row, of the other or of both,
  and both are centred on it, so that their gate stubs meet on one track. nlatch_d stands under
  platch_d (gate out_c) and nkeep_d over pkeep_d (gate QB).
- ninput_d and ntail_d (gate D) stand under pcharge_out2_d and pcharge_x2_d (gate CLK). Their stubs
  are kept apart by the levels of the gate channel, where D runs under CLK left of the line.
- ndrive_c, the driver of QB, stands on side d next to the inverter whose output won_d drives its
  gate, so won stays on its own side and Q and QB cross instead, in the top channel. pdrive_d (gate
  out_d) stands under it, which the level of out_d under won_d allows.
- In a row, neighbouring devices stand 0.4 um apart, so their implants merge, or 0.9 um at least. A
  gap between the two left a sliver of implant spacing in random draws.
- In a channel with a crossing, the innermost stubs keep 1.05 um from the line. Elsewhere the
  innermost contacts keep 0.6 um.

### Channels

Contact stubs run from each row away from its gate channel and gate stubs into it. A stub never meets
one of another net: the stubs of one row come from different columns, and where stubs come from both
sides of a channel, the level order keeps them apart. The generator checks this and stops with an
error if a size ever breaks it.

| channel, from the bottom | levels, upwards |
|---|---|
| under the StrongARM nfets | VGND, tail, x, out |
| StrongARM gates | free, D and CLK crossing, free, out crossing |
| between the pfet rows | out, x, stack_out, stack_x, VPWR, won, Q |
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

Four pairs cross the line: D and CLK (the precharge stacks), out (the latch gates), and Q and QB (the
keepers and the drivers) each once. won does not cross. In a crossing the first net climbs to metal3
and the second dives to metal1, along paths that are mirror images of each other, so the two nets
carry the same wire and differ only in its layer. The single metal3 bridge of tdlib::twist, which the
earlier layout used, loads the bridged net with about 0.12 fF more than its partner, and was only
balanced by a second twist of each pair in another channel.

The metal1 jumper is close to whatever lies under the channel, so we keep it away from the li of the
ring bars and from the other crossing:

- A jumper along the level next to the p ring bar left D 0.057 fF more than CLK on VGND in every cell.
- Two crossings on neighbouring levels, or with one free level between their jumpers in the latch gate
  channel, left Q to won_d and QB to won_c 0.054 fF apart. With the jumpers two levels apart the
  StrongARM channel holds out_d to D and out_c to CLK 0.045 fF apart in every cell, the largest
  difference of the symmetry check.
- Innermost stubs within a few tenths of a um of the metal1 jumper, and risers within 2 um of the
  metal3 one, each added up to 0.09 fF to one net of a pair.

### Dummies

Each row ends in a dummy on either side, the size of the row's outermost device, placed against that
device: the tail nfet, the precharge pfet, the inverter pfet and the inverter nfet. An nfet dummy has
all its terminals on VGND. A pfet dummy has gate, source and drain on VPWR and its body on VPB. They are
in the netlist as ndummy_tail, pdummy_charge, pdummy_invert and ndummy_invert, each left and right.

### Rings

Each row has a ring of its own, and the two n rings share the bar between them inside one n-well. This
keeps every diffusion within the 15 um of a tap that the latch-up rules allow, also at 20 um widths.
The rings clear every device by 0.3 um, and the n-well is 0.5 um from the p rings. VGND meets both side
bars of each p ring on its track, through a via1 and an mcon. The n rings are tied to VPB through the
pad on their shared bar. VPWR is a switched supply in adc4 and is never tied to a ring or to the n-well.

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
| VPB | metal1 | pad on the bar shared by the n rings, on the centre line |

The internal nets out_d, out_c, x_d, x_c, won_d, won_c and tail carry plain labels on metal2, so the
extracted netlist keeps their names for the benches.

## Wiring capacitance

The figures are the sum of every extracted capacitor touching a net, in fF, from
`signoff run signoff/tdlib.toml --only pex` and `tclsh tools/net_caps.tcl build/signoff/tdlib/netlists/saff.spice`.
The first column is the layout of four rows with full-width tracks, before the x stacks came back, and
the second the same layout with them. The floor is what the kit's devices of the default cell carry on
their own: their full-height li and metal1 contact strips and their gate pads, extracted one device at
a time in a p or n ring and added up by net. The dummies are left out of it.

| net | earlier layout | with x stacks | now | device floor |
|---|---|---|---|---|
| D, CLK | 8.10, 8.10 | 10.27, 10.28 | 4.52, 4.52 | 1.66 |
| out_d, out_c | 8.18, 8.22 | 8.82, 8.85 | 6.86, 6.86 | 2.45 |
| won_d, won_c | 8.31, 8.31 | 8.59, 8.59 | 2.60, 2.60 | 0.71 |
| Q, QB | 10.92, 10.89 | 11.51, 11.48 | 4.59, 4.55 | 1.26 |
| x_d, x_c | 4.62, 4.63 | 7.57, 7.58 | 4.14, 4.14 | 2.09 |
| tail | 4.07 | 4.07 | 4.79 | 3.31 |

The floor of x and tail is over what we aimed at for the wiring alone (2 fF each), because of the
ninput strips at 4 um, and out has 0.55 fF left above its floor for a net of eight pins in three rows.
tail grew because the x stacks sit in the StrongARM pfet row now and push the tail nfets outwards.

Q, QB, won_d and won_c couple to none of x, tail, D and CLK (below 1 aF), because the latch is a block
of its own. Their couplings to out remain: won_d to out_d 0.40 fF, Q to out_d 0.34 fF and Q to out_c
0.12 fF, almost all of it in the latch block, where out_d reaches the gates of the inverter and the
pull-up driver. Between the nets of a pair we have out_d to out_c 1.15 fF, D to CLK 1.04 fF and Q to QB
1.36 fF.

## Symmetry

The drawn layers of side c are the mirror image of side d, apart from metal1, via1, metal2, via2 and
metal3 within 0.7 um of the centre line, where the crossings are. The unit test emit-mirror-1 holds the
default cell to that.

We checked the extracted netlists with the symmetry check of vtc_pair (vtc_pair datasheet, Symmetry
check), given the pair table of saff with `-pairs saff`. It compares x, out, won, stack_out and stack_x
of sides d and c, D with CLK and Q with QB.

```
make
signoff run signoff/tdlib.toml --only pex
tclsh tools/pair_symmetry.tcl -pairs saff build/signoff/tdlib/netlists/saff.spice
```

Every comparison is within the limits of the check (2 % or 0.05 fF) in the six cells below and in the
60 cells of the random draws. The largest difference is out_d to D against out_c to CLK, 0.304 fF and
0.349 fF (0.045 fF apart, 90 % of the limit), the same in every cell. Next come out_d and out_c to VPB,
0.045 fF apart in the default cell.

## Cells

saff is the instance adc4 uses, at the defaults. The others are the size sweep of the generator. All
are listed in signoff/tdlib.toml, so DRC, LVS and extraction judge them in every CI run, and the guard
check takes them as kind saff.

| cell | parameters (other sizes at their defaults) | size (um) | area (um²) |
|---|---|---|---|
| saff | defaults | 15.72 x 21.12 | 332.0 |
| saff_min | every W 0.42 um, every L 0.15 um | 15.72 x 16.52 | 259.7 |
| saff_max | every W 20 um, every L 5 um | 50.38 x 94.84 | 4778.0 |
| saff_unequal | wn_in 6, wn_latch 0.5, wp_latch 3, wp_charge 0.42 | 15.72 x 25.28 | 397.4 |
| saff_long_input | ln_in 1, ln_tail 2 | 21.30 x 21.12 | 449.9 |
| saff_mixed | input 3.37/0.23, tail 1.14/0.62, wn_latch 2.71, wp_latch 0.93, wp_charge 1.68, inverter 0.77 and 2.06/0.18, driver 4.45 and 7.9/0.41, keeper 0.56/1.73 and 0.61/3.06 | 18.40 x 32.24 | 593.2 |

Sizes are W/L in um, with an nfet before a pfet. The size is the bounding box of the top cell in
build/gds/CELL.gds after `make`, as `tclsh tools/cell_size.tcl build/gds/saff*.gds` prints it. The
area is also the CELL.area_um2 figure of `signoff run`. The StrongARM pfet row, five devices a side,
sets the width.

| net (fF) | saff_min | saff_max | saff_unequal | saff_long_input | saff_mixed |
|---|---|---|---|---|---|
| D | 4.05 | 20.59 | 5.58 | 6.49 | 5.09 |
| out_d | 5.43 | 41.34 | 7.94 | 6.61 | 9.55 |
| won_d | 2.60 | 17.11 | 2.60 | 2.59 | 4.09 |
| Q | 4.59 | 36.94 | 4.59 | 4.59 | 11.24 |
| x_d | 2.29 | 18.90 | 4.90 | 3.75 | 4.10 |
| tail | 2.46 | 12.30 | 5.93 | 3.99 | 4.24 |

Two random draws of 30 sets each were taken outside CI with `tclsh tools/draw_sizes.tcl saff SEED 30
FOLDER`. One took every W and L log-uniformly within its range (seed 2718) and one put every size at
either end of its range (seed 3141, option ends). The 60 cells were built in a scratch folder and
judged by `signoff run --only drc,lvs,pex` on a configuration that listed only them, and by
`tclsh tools/guardcheck.tcl -cells FOLDER -gds FOLDER`. All were clean, and all passed the symmetry
check.

## Bench

benches/tdlib/saff.sp drives D and CLK through two inverters each, of the 1/2 um size expected for
the tap buffers, so the edges at the pins have the slope the line will give them. Q and QB each drive
an inverter of 0.5/1 um, which stands for the re-clocking flip-flop. Every run makes two conversions
2 ns apart, at 500 MHz. The first sets Q to a known value and the second is the one measured.

| figure | how it is found |
|---|---|
| offset_ps | delay of the CLK pin's 50 % crossing after the D pin's at which Q changes. The source delay is bisected over +-12.8 ps in 10 steps (0.025 ps) once after Q = 0 and once after Q = 1, the offset is read at the pins at both ends of the last bracket, and the two bisections are averaged |
| hysteresis_ps | half the offset after Q = 1 less the offset after Q = 0 |
| metastable | bisection steps that ended with Q - QB under 80 % of the supply. Such a step is still decided by the sign of Q - QB |
| undecided | metastable steps while the bracket was still wider than 1 ps, and first brackets whose ends did not decide apart. The offset is printed only when this is 0 |
| t_decide_1ps_ps | CLK pin to Q at 50 %, 1 ps on either side of the threshold found after the same Q, with Q changing, the slower of the two orders. A run that does not end with Q and QB at the rails the inputs ask for reads 1 s |
| t_decide_10ps_ps | the same at 10 ps |
| tau_ps | regeneration time constant, the decision time at 1 ps less that at 10 ps over ln 10, averaged over both orders |
| e_flip_fj | energy from VPWR and VPB over one period of a decision that changes Q, the larger of deciding 1 (e_decide1_fj) and deciding 0 (e_decide0_fj) |
| e_hold_fj | the same for a decision that repeats the last one |
| cin_d_ff, cin_clk_ff | charge into the pin over its rising edge over the supply, averaged over both orders |
| i_idle_na | current from VPWR and VPB with D and CLK low and the cell precharged, i_idle_vpwr_na and i_idle_vpb_na each on its own |
| i_pd_na | the same with VPWR held at VGND, as in the power-down of adc4, with i_pd_vpwr_na and i_pd_vpb_na |

The bench's own logic is tested in tests/saff_bench.test, which runs it on stub cells built around
the schematic: a core that sees D or CLK raised by 100 mV (the offsets must come out equal and
opposite), outputs held at half the supply (no offset may be printed), and outputs slowed on one
edge with 20 fF on one side (the decision time and the energy must follow the slow order and the
loaded side, whichever it is).

## Results

From `signoff run signoff/tdlib.toml` on the extracted default cell. The mismatch row ran 30 fixed
seeds at tt.

| figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| offset (ps) | -0.21 | -0.28 | -0.16 | -0.18 |
| hysteresis (ps) | -0.25 | -1.15 | -0.08 | -0.08 |
| metastable steps of the bisections | 0 | 2 | 0 | 0 |
| decision at 1 ps (ps) | 322 | 441 | 237 | 246 |
| decision at 10 ps (ps) | 254 | 339 | 192 | 197 |
| regeneration time constant (ps) | 27.5 | 41.2 | 17.6 | 19.1 |
| energy, Q changes (fJ) | 182 | 168 | 194 | 205 |
| energy, Q holds (fJ) | 133 | 125 | 139 | 150 |
| D pin (fF) | 15.7 | 15.5 | 15.9 | 16.3 |
| CLK pin (fF) | 15.8 | 15.5 | 16.0 | 16.4 |
| precharged, on the supply (nA) | 0.61 | 2.04 | 0.10 | 79.2 |
| power-down, VPWR at VGND (nA) | 0.13 | 0.16 | 0.13 | 0.18 |

Under mismatch the offset has a mean of -0.22 ps and a sigma of 0.92 ps, from -2.58 to +1.73 ps over
the 30 seeds.

| row | limit | worst | state |
|---|---|---|---|
| saff_offset | -1 to 1 ps | -0.28 ps (ss_hot) | met |
| saff_offset_mismatch | sigma 0.5 ps | 0.92 ps | open |
| saff_decision | 200 ps | 441 ps (ss_hot) | open |
| saff_energy | 60 fJ | 205 fJ (ff_hot) | open |
| saff_hysteresis | -1 to 1 ps | -1.15 ps (ss_hot) | open |
| saff_idle | 5 nA | 0.18 nA (ff_hot) | met |

The offset stays within 0.3 ps of zero at every corner, so the symmetric form does what it is for.
The D and CLK pins differ by 0.02 fF, so they load the START and STOP taps alike, and deciding 1
costs the same as deciding 0 within 0.1 fJ.
The small negative offset is the same sign at every corner and comes from the wiring, where the
symmetry check finds out_d to D and out_c to CLK 0.045 fF apart.

Every other figure suffers from the wiring. The out and x nodes carry about as much wiring
capacitance as device capacitance, so the StrongARM regenerates with a time constant about twice the
schematic's (27.5 against 11.4 ps at tt), and the decision at 1 ps takes 237 to 441 ps. The
energy at tt is 2.3 times the schematic's (182 against 80 fJ). Hysteresis is the largest fault. At
ss_hot the threshold after Q = 1 lies 2.3 ps from the one after Q = 0, so every tap's threshold depends on its last decision. Taking
every capacitor on Q, QB, won_d and won_c out of the extracted netlist halves it, so about half comes
from the couplings of the latch to the out nodes (won_d to out_d 0.40 fF, Q to out_d 0.34 fF, Q to
out_c 0.12 fF), and the rest from the slow regeneration, which gives the latch longer to act on the
out nodes. Driving the pull-up drivers from a second inverter instead of from out, tried on a copy
of the extracted netlist, changed it little (-0.98 against -1.15 ps at ss_hot).

The precharged current on the supply is 79 nA at ff_hot, almost all of it from VPWR, through the pfets
that are off with the full supply across them at L = 0.15 um. In power-down 0.1 nA flows from VPB
into the n-well and about as much returns through VPWR. adc4 puts the flip-flops on the virtual supply, which the clamp
holds at VGND in power-down, so the row holds the power-down state, where 0.18 nA flows.

The smallest cell of the sweep does no better. saff_min, extracted and run through the same bench,
takes 575 ps at ff_hot and 119 to 154 fJ, and stays undecided at tt and ss_hot.

## Crossing runs

The bench was run once, outside CI, at the crossings of the specification's ranges, with
`signoff sim` on a configuration of its own that holds those corners (build/cross/saff.toml, the
cell saff and its bench only):

| figure | ss, -40 C, 1.71 V | ff, 85 C, 1.71 V |
|---|---|---|
| offset (ps) | not printed, 1 undecided run | -0.23 |
| hysteresis (ps) | not printed | -0.17 |
| metastable steps | 6 | 0 |
| decision at 1 ps (ps) | 467 | 296 |
| regeneration time constant (ps) | 46.7 | 25.4 |
| energy, Q changes (fJ) | 163 | 167 |
| D pin (fF) | 15.0 | 16.1 |

At ss, -40 C and 1.71 V one step of the bisections, with the bracket still wider than 1 ps, had not
brought Q and QB to the rails when the run ended, 0.95 ns after the CLK edge, so the bench prints no
offset there. Both decisions at 1 ps did resolve, in 467 ps at the most. At ff, 85 C and 1.71 V the figures lie between
those of ff_hot and tt.

## Study

The sizes were chosen on the schematic with `tclsh tools/saff_study.tcl -jobs 3 forms coupling tau
vos step` and `-jobs 8 sizes`, which run the bench of this sheet, or one of the study decks in
benches/tdlib/study/, on netlists at the four corners and with seeds 1 to 30 at tt. The tables below
are its output. All of it is schematic: the wiring of the layout comes in only under Results.

### Form

Four forms were run through the bench with a bracket of +-102.4 ps and 13 steps. The plan's form
has D and its inverse on the input pair and CLK on the tail and the precharge devices. The clocked
form has D and CLK on the input pair, CLK also on one tail and on the precharge devices, and balance
devices on D that give both pins the same capacitance. Open x is the present cell without the
precharge stacks of the x nodes, and symmetric is the present cell.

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
| open x | tt | -0.00 | -0.01 | 0 | 128 | 100 |
| open x | ss_hot | 0.00 | 0.03 | 0 | 171 | 131 |
| open x | ff_cold | 0.00 | -0.03 | 0 | 95 | 76 |
| open x | ff_hot | 0.00 | -0.03 | 0 | 104 | 81 |
| symmetric | tt | -0.00 | -0.03 | 0 | 142 | 111 |
| symmetric | ss_hot | 0.00 | -0.01 | 0 | 190 | 147 |
| symmetric | ff_cold | 0.00 | -0.05 | 0 | 105 | 84 |
| symmetric | ff_hot | 0.00 | -0.04 | 0 | 114 | 89 |

The plan's form is 15 to 24 ps off, several LSB, as review R18 found. The clocked form comes within
0.5 ps, but its offset moves with the corner by 0.3 ps. CLK alone drives the tail and the precharge
devices, and the balance devices on D match their load at one operating point only. The symmetric forms sit at zero at every
corner by construction. We took the symmetric form and made the flip-flop symmetric in time, so
vdcell needs no structure of its own to cancel the flip-flop's offset.

Open x is 10 to 19 ps faster and spreads less (see Voltage offset below), but its x nodes are pulled
up only through the latch nfets and keep a memory of the last decision. On the first layout, which had
no x stacks, that memory gave a hysteresis of 1.4 ps at tt in the sign-off run, and a run of the
bench on a copy of that extracted netlist with every capacitor on x_d and x_c taken out gave
0.07 ps. On the schematic a coupling of the latch outputs to the x nodes does not
reproduce it:

| form | Q to x_d, QB to x_c (fF) | hysteresis (ps) | decision at 1 ps (ps) |
|---|---|---|---|
| symmetric | 0 | -0.030 | 142 |
| symmetric | 0.1 | -0.030 | 143 |
| symmetric | 0.7 | -0.127 | 148 |
| open x | 0 | -0.010 | 128 |
| open x | 0.1 | -0.030 | 129 |
| open x | 0.7 | -0.038 | 134 |

The stacks were put back because the extracted cell needed them, at a cost in spread and speed.

### Sizes

| set | parameters | offset sigma (ps) | seeds decided | decision at 1 ps (ps) | energy, Q changes (fJ) | energy, Q holds (fJ) | D pin (fF) | hysteresis (ps) |
|---|---|---|---|---|---|---|---|---|
| design | defaults | 0.770 | 30 of 30 | 190.3 | 94.0 | 70.8 | 12.1 | 0.05 |
| small | wn_in 3 wn_latch 1.5 | 0.942 | 30 of 30 | 190.7 | 82.8 | 59.6 | 10.5 | 0.06 |
| large | wn_in 6 wn_latch 3 wp_latch 1 | 0.679 | 30 of 30 | 206.9 | 119.5 | 96.2 | 15.1 | 0.05 |

Each figure but the spread is the largest magnitude over the four corners. The table was run with
`-jobs 8 sizes` and, after a fix to the rounding of its last column, printed again from the logs of
that run.

On the schematic no set meets the 0.5 ps row of the spread, and the spread falls slowly with size.
Twice the input pair and latch of the small set takes it from 0.94 to 0.68 ps and the energy of a
decision from 83 to 120 fJ, so every set misses the 60 fJ row before any wiring. The decision at
1 ps, at ss_hot in every set, grows with the large set's own capacitance and goes over its 200 ps row
(207 ps).
We kept the middle set. It meets the decision row on the schematic and spreads by 0.77 ps, where
the small set spends 11 fJ less and spreads by 0.94 ps.

The x stacks cost spread. With ideal ramps the present cell spreads by 0.72 ps and the open x form
by 0.49 ps (Voltage offset), so without the memory of the open x nodes the defaults would come
close to the row.

### Regeneration time constant

The time constant from the bench, the decision time at 1 ps less that at 10 ps over ln 10, is
compared with C / gm of the out node at the balance point. The study deck
benches/tdlib/study/saff_tau.sp holds D and CLK high, so both tails conduct and no precharge device
does, and the operating point sits where out_d and out_c are equal. C is the junction and overlap
capacitance of the three drains on out_d and the whole gate capacitance of the five gates on it, and
gm is that of the latch nfet and pfet there.

| corner | balance point (V) | out node, devices (fF) | gm n + p (uS) | C / gm (ps) | from decision times (ps) |
|---|---|---|---|---|---|
| tt | 0.765 | 4.90 | 293 | 16.7 | 11.4 |
| ss_hot | 0.745 | 4.85 | 201 | 24.1 | 16.5 |

The hand value is 1.46 times the bench's at both corners, which is within the factor of 2 that the
comparison must hold. We take the bench's value to be the low one because of its 10 ps case. There
the early side has discharged well before the late edge arrives, so that decision is limited by the
slew of the nodes rather than by regeneration, takes longer than growth at the small-signal rate from
1 ps would, and flattens the slope.

### Voltage offset

benches/tdlib/study/saff_vos.sp drives both pins with linear ramps of 40 ps, so the slope at the
sampling instant is VDD / 40 ps whenever that instant falls. For each seed it bisects the time offset
with the ramps apart, and then the voltage vx in series with D that flips the decision with the ramps
together. vx divided by the slope must then equal the time offset.

The present cell, with x stacks:

| method | mean (ps) | sigma (ps) | largest difference of a seed (ps) |
|---|---|---|---|
| time offset, bisected in time | -0.016 | 0.717 | - |
| voltage offset / slope | -0.020 | 0.597 | 0.501 |

The open x form:

| method | mean (ps) | sigma (ps) | largest difference of a seed (ps) |
|---|---|---|---|
| time offset, bisected in time | -0.017 | 0.492 | - |
| voltage offset / slope | -0.014 | 0.439 | 0.131 |

For the open x form the two agree within 11 % in sigma and 0.13 ps on any seed. With the x stacks
the voltage figure is 17 % low and single seeds differ by up to 0.5 ps. The stacks on D turn off on
D's own edge, so a step of vx on D also moves the moment they let go of the x and out nodes, which a
shift in time does not. Either way the spread of the time offset is the input-referred voltage
offset, 20 to 27 mV in sigma, over a slope of 45 mV/ps.

### Time step

The bench runs with a largest step of 2 ps. Under the mismatch of seed 3 at tt a step of 0.5 ps
changes the figures by no more than this:

| figure | tmax 2 ps | tmax 0.5 ps |
|---|---|---|
| offset_ps | -0.185 | -0.189 |
| hysteresis_ps | -0.030 | -0.030 |
| t_decide_1ps_ps | 144.609 | 144.650 |
| e_flip_fj | 80.098 | 80.094 |
| cin_d_ff | 11.377 | 11.372 |

The offset moves by 4 fs, well under the 0.025 ps of the bisection and the 0.5 ps of its row.

## Open items

- The spread, decision time, energy and hysteresis rows are open in signoff/pending, one row each,
  with their figures (reviews R23 and R24).
- The bench takes its tap buffers at 1/2 um. The td study sizes them, and the figures of this sheet
  must then be run again with them.
- The mean offset is held to 0.1 LSB at td = 10 ps, as the VTC pair's skew is. The tap buffer skew
  and the offset cell share the rest of the 0.5 LSB with them.
