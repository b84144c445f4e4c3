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

### Ports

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

## Simulation

From `signoff sim signoff/tdlib.toml saff --corner CORNER --samples 0` on the extracted default cell,
and with `--schematic` for the schematic. The earlier layout is the one with x stacks.

| figure | tt, now | tt, earlier layout | tt, schematic | ss_hot, now | ss_hot, earlier layout | ss_hot, schematic |
|---|---|---|---|---|---|---|
| offset_ps | -0.21 | 0.24 | 0.00 | (undecided) | (undecided) | 0.00 |
| hysteresis_ps | -0.25 | -0.77 | -0.03 | (undecided) | (undecided) | -0.01 |
| undecided | 0 | 0 | 0 | 2 | 7 | 0 |
| t_decide_1ps_ps | 338 | 726 | 143 | (undecided) | (undecided) | 191 |
| t_decide_10ps_ps | 255 | 7260 | 1430 | 344 | 522 | 147 |
| tau_ps | 33.6 | 148 | 11.7 | | | 16.6 |
| e_flip_fj | 182 | 253 | 80 | 169 | 235 | 72 |
| cin_d_ff | 15.7 | 19.9 | 11.4 | 15.5 | 19.6 | 11.1 |

At ss_hot the bisection of the bench ends within 50 fs of the threshold, and there the extracted cell
does not reach a rail within the 0.95 ns that the run leaves after the CLK edge, in two of the twenty
runs (seven with the earlier layout). The bench then prints no offset, and the decision time at 1 ps is
measured from a wrong threshold, so neither row can be judged at ss_hot until the cell is faster or the
bench allows for metastable runs. The earlier layout without x stacks gave 478 ps, 238 fJ and a
hysteresis of 1.4 ps there.

A copy of the deck that prints each bisection step puts the source delays at the threshold at +1.12 ps
after Q = 0 and -1.84 ps after Q = 1, a hysteresis of about -1.5 ps. With every capacitor on Q, QB, won_d
and won_c taken out of the extracted netlist the run decides and the hysteresis is still -0.74 ps. So
half of it comes from the couplings of the latch to out, and half from the StrongARM, which regenerates
three times slower than in the schematic and leaves the pull-up drivers more time to load out with the
state of Q.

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
