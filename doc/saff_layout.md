## Layout

The cell has four rows of devices. From the bottom, the input row and the latch row hold the nfets,
each in a p ring, and the precharge row and the output row hold the pfets, each in an n ring inside
one n-well. Side d is drawn left of a vertical centre line and side c is its mirror image, devices
and wiring alike. Only the crossings on the line itself differ between the two sides. Every device
is one finger drawn by the kit's generator, and the placement follows the geometry read back from
it, so any accepted size fits without folding.

| row | side d, from the centre line outwards | ring |
|---|---|---|
| input | ninput_d, ntail_d, ndummy_tail_left | p, VGND |
| latch | nlatch_d, ninvert_d, ndrive_d, nkeep_d, ndummy_keep_left | p, VGND |
| precharge | platch_d, pcharge_out2_d, pcharge_out1_d, pdummy_charge_left | n, VPB |
| output | pinvert_d, pdrive_d, pkeep_d, pdummy_keep_left | n, VPB |

- Only out_d and out_c have a precharge stack. The x nodes have no pfet of their own and are
  pulled up through the latch nfets while out is precharged.
- ninput_d and ninput_c stand next to each other on the centre line with their x contacts facing
  each other, and the tail devices stand outside them. platch_d and platch_c face each other across
  the line in the same way, with their VPWR contacts.
- The diffusions of a row are 0.4 um apart. The innermost devices keep their pins 0.6 um from the
  line, clear of the crossings there.
- Every gate has its contact under the device, and the contact tops of a row are on one line.

### Wiring

Each row has a channel of horizontal metal2 tracks under it, which its gates reach with vertical
metal1 stubs, and a channel over it, which its source and drain contacts reach the same way. A stub
never meets another one, because every stub of a channel comes from the same row. A track level
holds one of these:

- a net of the centre line (VGND, VPWR, tail), symmetric about the line,
- a pair whose nets stay on their own sides (x_d left of the line and x_c right of it),
- with the next level, a pair that crosses the line (see below).

A net that is found in more than one channel climbs on a metal3 riser, the riser of a side d net
left of the line and that of its partner at the same distance right of it. VGND and VPWR have a
riser on each side. The first column is 2 um from the line and the others follow 0.7 um apart.
Closer to the line, a riser loads the metal3 of a crossing unequally. The columns hold, from the
line outwards, out, x, Q, won, VGND, VPWR and D. D takes the outermost column because its pin
capacitance loads the tap buffers of the delay line. There it has no other riser beside it up to
the precharge row, where the VPWR riser starts.

D and Q leave on metal2 at the left edge, D on its track under the input row and Q on its track
over the output row. CLK and QB are their mirror images at the right edge.

| port | layer | place |
|---|---|---|
| D | metal2 | left edge, under the input row |
| CLK | metal2 | right edge, under the input row |
| Q | metal2 | left edge, over the output row |
| QB | metal2 | right edge, over the output row |
| VPWR | metal2 | its track over the precharge row, on the centre line |
| VGND | metal2 | its track over the input row, on the centre line |
| VPB | metal1 | pad on the top bar of the upper n ring |

The internal nets out_d, out_c, x_d, x_c, won_d, won_c and tail carry plain labels on metal2, so the
extracted netlist keeps their names for the benches.

### Crossings

Four pairs must cross the line. The latch gates take out of the other side, ndrive takes won of the
other side, the keepers take Q or QB, and the precharge stacks take D and CLK on both sides. Where a
pair crosses, its two nets swap levels on the line in a twist, as the input tracks of vtc_pair do.
One net steps between the levels in metal2 and the other passes over it in metal3.

- The nets of a pair take turns at the metal3 from twist to twist, so each net of the pair passes
  in metal3 exactly once.
- A pair that crosses only once is twisted again over the same kind of well, in a channel where it
  has a track if there is one. D and CLK have none over the n-well apart from their crossing, so
  their riser climbs to a second twist over the precharge row. A bridge over the substrate and one
  over the n-well would leave the two nets with different loads on VGND and VPB.
- Twists take the levels furthest from the row of their channel, so the stubs of the row do not
  cross the tracks of a pair that has no pin there.
- Two twists in one channel keep two levels between them. The lowest twist of such a channel
  crosses in metal3 along its lower level and the highest along its upper one, which keeps their
  metal3 apart.

| channel | twisted pairs |
|---|---|
| under the latch row | Q and QB, out_d and out_c, won_d and won_c |
| over the latch row | won_d and won_c (second twist) |
| under the precharge row | D and CLK, out_d and out_c |
| over the precharge row | D and CLK (second twist) |
| under the output row | Q and QB |

The tracks of D and CLK over the precharge row carry no pin and only reach the twist from their
risers. This second twist adds about 2 fF to D and to CLK, and we tried the cell without it. With a
single twist only the bridged net passes the out twist in the same channel, and the D and CLK totals
come out 0.119 fF apart in every cell, against 0.008 fF with both twists. The limit of the check on
the totals is 0.121 fF in saff_min, so a single twist uses 98 % of it. With the D riser in the
second column the 66 cells of the sweep and the draws all passed, at 6.34 fF on D in the default
cell, but in the other columns D to out_c and CLK to out_d came out 0.055 fF apart, over the
0.05 fF limit. We kept the second twist, and the move of the D riser to the outermost column takes
0.8 fF off D and CLK instead.

### Dummies

Each row ends in a dummy on either side, the size of the row's outermost device: the tail nfet in
the input row, the keeper nfet in the latch row, the precharge pfet in the precharge row and the
keeper pfet in the output row. An nfet dummy has all its terminals on VGND. A pfet dummy has gate,
source and drain on VPWR and its body on VPB. The eight dummies are in the netlist as ndummy_tail,
ndummy_keep, pdummy_charge and pdummy_keep, each left and right.

### Rings

Each row has a ring of its own, and the two rings of one type share the bar between them. This keeps
every diffusion within the 15 um of a tap that the latch-up rules allow, also at 20 um widths. The
rings clear every device by 0.3 um, and the n-well is 0.5 um from the p ring below it. VGND meets
both side bars of the p rings on each of its tracks, through a via1 and an mcon. The n rings are tied
to VPB through the pad on their top bar. VPWR is a switched supply in adc4 and is never tied to a
ring or to the n-well.

With guard none no ring is drawn. The n-well stays, and the VPB pad is not joined to it, as in csinv
and vtc_pair, so such a cell fails the n-well and latch-up rules and LVS on its own. No guard none
instance stands in the library list.

### Symmetry

The drawn layers of side c are the mirror image of side d, apart from metal2, via2 and metal3 within
0.7 um of the centre line, where the twists are. The unit test emit-mirror-1 holds the default cell
to that.

We checked the extracted netlists with the symmetry check of vtc_pair (vtc_pair datasheet, Symmetry
check), given the pair table of saff with `-pairs saff`. It compares x, out, won and stack_out of
sides d and c, D with CLK and Q with QB.

```
make
signoff extract signoff/tdlib.toml saff --to build/pex
tclsh tools/pair_symmetry.tcl -pairs saff build/pex/saff.spice
```

Every comparison is within the limits of the check (2 % or 0.05 fF) in the six cells below and in the
60 cells of the random draws. The largest difference is between Q to D and QB to CLK, 0.295 fF
against 0.252 fF in the default cell (0.044 fF apart). It is the same 0.044 fF in every cell, the
draws included, so it comes from the wiring and not from the devices. The default cell has these
wiring capacitances:

| net pair | side d (fF) | side c (fF) |
|---|---|---|
| D, CLK | 7.60 | 7.60 |
| out_d, out_c | 7.90 | 7.93 |
| x_d, x_c | 3.63 | 3.63 |
| won_d, won_c | 8.02 | 8.02 |
| Q, QB | 11.34 | 11.31 |

out_d to out_c is 1.52 fF, D to CLK 1.18 fF and Q to QB 2.18 fF.

### Cells

saff is the instance adc4 uses, at the defaults. The others are the size sweep of the generator. All
are listed in signoff/tdlib.toml, so DRC, LVS and extraction judge them in every CI run, and the guard
check takes them as kind saff.

| cell | parameters (other sizes at their defaults) | size (um) | area (um²) |
|---|---|---|---|
| saff | defaults | 14.11 x 28.09 | 396.4 |
| saff_min | every W 0.42 um, every L 0.15 um | 14.03 x 24.28 | 340.6 |
| saff_max | every W 20 um, every L 5 um | 49.25 x 102.59 | 5052.8 |
| saff_unequal | wn_in 6, wn_latch 0.5, wp_latch 3, wp_charge 0.42 | 14.11 x 33.94 | 478.8 |
| saff_long_input | ln_in 1, ln_tail 2 | 17.29 x 28.09 | 485.8 |
| saff_mixed | input 3.37/0.23, tail 1.14/0.62, wn_latch 2.71, wp_latch 0.93, wp_charge 1.68, inverter 0.77 and 2.06/0.18, driver 4.45 and 7.9/0.41, keeper 0.56/1.73 and 0.61/3.06 | 22.67 x 39.99 | 906.7 |

Sizes are W/L in um, with an nfet before a pfet. The size is the bounding box of the top cell in
build/gds/CELL.gds after `make`, as `tclsh tools/cell_size.tcl build/gds/saff*.gds` prints it. The
area is also the CELL.area_um2 figure of `signoff run`. The cell is as wide as its widest row or its
risers. Here the latch row, five devices a side, and the seven riser columns need about the same
width.

Two random draws of 30 sets each were taken outside CI with `tclsh tools/draw_sizes.tcl saff SEED 30
FOLDER`. One took every W and L log-uniformly within its range (seed 8128) and one put every size at
either end of its range (seed 5040, option ends). The 60 cells were built in a scratch folder and
judged by `signoff run --only drc,lvs,pex` on a configuration that listed only them, and by
`tclsh tools/guardcheck.tcl -cells FOLDER -gds FOLDER`. All were clean, and all passed the symmetry
check.
