# csinv, the current-starved inverter

csinv is an inverter whose pull-down, pull-up or both pass through a long-channel starving device. The
starving gates VBN and VBP set the stage current and with it the delay, which the Vernier delay cell
trims. With both starving gates at their off rails the stage holds its state and draws only leakage,
because every path from VPWR to VGND runs through a starving device.

The layout has two columns, the starving devices on the left and the switches on the right. The nfets
sit in a p+ ring tied to VGND, the pfets in an n+ ring tied to VPB inside one n-well. IN and OUT run up
the switch column in metal1 across both rings' li straps.

## Ports

| port | function |
|---|---|
| IN | input |
| OUT | output |
| VBN | gate of the starving nfet (starve both or n) |
| VBP | gate of the starving pfet (starve both or p) |
| VPWR | pfet source supply, a virtual supply in gated domains |
| VGND | nfet sources and the p ring (substrate) |
| VPB | n-well and the n ring, always the true supply |

## Parameters

| parameter | default | range | meaning |
|---|---|---|---|
| wn, ln | 1.0, 0.15 um | W 0.42 to 20 um, L 0.15 to 5 um | switch nfet |
| wp, lp | 2.0, 0.15 um | as wn, ln | switch pfet |
| wn_starve, ln_starve | 1.0, 0.5 um | as wn, ln | starving nfet |
| wp_starve, lp_starve | 2.0, 0.5 um | as wn, ln | starving pfet |
| starve | both | both, n or p | starved sides |
| guard | both | both or none | both rings, or none where the enclosing block draws them |

Widths and lengths must be plain decimals on the 0.01 um grid, because the kit's generator draws
them there and a size between grid points would differ from the netlist. A value given twice, a
value that is not finite, or a form such as 0x1, +1, .5 or one with spaces is refused with a
`tdlib: csinv:` message and the TDLIB error code, before anything is drawn.

The maxima are what a cell of this library uses. Wider devices are drawn as repeated instances, which
keeps each finger well under the 29 um at which the kit's generator starts to warn about tap
spacing. Lengths over 5 um are not needed by any delay or bias stage of adc4.

The starving devices are 0.5 um long for their output resistance and because the off current of a
0.5 um device is far below that of a 0.15 um one at ff_hot.

## Layout rules

The devices are read back from the kit's generator after they are drawn, and the wiring is placed
from that geometry:

- IN joins the two gate pads over their common width, at most 0.5 um, so that a long gate does not
  make wide metal1 with its larger spacing.
- OUT is a 0.2 um strip 0.14 um beside the wider of the two gate pads, with a stub to each drain.
- The starving column is 0.4 um clear of the switch column in both rows, and each tail strap joins
  a starving drain to the switch source at the middle of the starving drain.
- The rings clear every device by 0.3 um and the n-well is 0.5 um from the p ring.

With guard none the n-well is still drawn, but the VPB pad is not joined to it. The enclosing block
must tie the well through its own ring and wire the pad to the same net. Such a cell fails nwell.4
and the latch-up rules on its own, so no guard none instance stands in the library list.

## Cells

The first two cells are the ones the benches judge. The others are the size sweep of the generator,
listed in signoff/tdlib.toml so that DRC, LVS and extraction judge them in every CI run.

| cell | parameters (other sizes at their defaults) | area |
|---|---|---|
| csinv_both | starve both | 30.6 um² |
| csinv_n | starve n | 26.7 um² |
| csinv_p | starve p | 30.6 um² |
| csinv_min | every W 0.42 um, every L 0.15 um | 19.7 um² |
| csinv_max | every W 20 um, every L 5 um | 600.9 um² |
| csinv_lp_long | starve p, wn 4.67 ln 0.35 wp 4.45 lp 0.94 (lp above ln) | 67.1 um² |
| csinv_lp_short | starve p, wn 1.55 ln 0.5 wp 1.08 lp 0.39, starving pfet 1.42/0.58 (lp below ln) | 32.8 um² |
| csinv_unequal | starve both, wn 3.56 ln 0.2 wp 3.81 lp 0.67, starving 2.55/0.77 and 2.1/0.79 | 58.5 um² |
| csinv_small | starve n, wn 0.45 ln 0.85 wp 0.51 lp 0.98 | 25.6 um² |
| csinv_strong_switch | switches 20/0.15 um, starving devices 0.42/5 um | 386.3 um² |
| csinv_strong_starve | switches 0.42/5 um, starving devices 20/0.15 um | 386.3 um² |

The guard generator has no sweep of its own. It is exercised through the rings of these cells.

A random draw, taken once outside CI as a score, gave 40 clean cells of 40 in DRC, LVS, extraction
and the guard check. Each set drew starve evenly from both, n and p, and every W and L log-uniformly
within its range, rounded to 0.01 um (Tcl `srand 4711`, guard both). The twelve sets of the earlier
draw that found the faults of design review R12 gave 1 clean cell of 12 before these rules.

## Results after extraction

The testbenches drive the cell from a copy of itself at full control and load it with a third copy
(FO1). Full control puts the starving gates at their rails. The weakest control puts VBN at 0.95 V,
below which the bias current spreads strongly with temperature, and takes VBP from a replica nfet and
a diode-connected pfet at the same current. csinv_n is judged on its starved (falling) edge. The figures
are from `signoff sim signoff/tdlib.toml BENCH --corner CORNER` on the extracted netlists.

| cell | corner | tpd full (ps) | tpd weak (ps) | tune_ratio (min 2) | i_idle (nA, max 5) |
|---|---|---|---|---|---|
| csinv_both | tt | 111.2 | 314.8 | 2.83 | 0.0014 |
| csinv_both | ss_hot | 147.2 | 360.2 | 2.45 | 0.0027 |
| csinv_both | ff_cold | 82.0 | 265.0 | 3.23 | 0.0014 |
| csinv_both | ff_hot | 95.7 | 283.9 | 2.97 | 0.0054 |
| csinv_n | tt | 63.7 | 329.8 | 5.18 | 0.0019 |
| csinv_n | ss_hot | 91.4 | 379.1 | 4.15 | 0.0029 |
| csinv_n | ff_cold | 45.7 | 281.9 | 6.17 | 0.0019 |
| csinv_n | ff_hot | 61.1 | 319.0 | 5.22 | 0.0072 |

The tuning row is set from the spread of the fixed-control delay over the locked corners. Between
ff_cold and ss_hot that delay moves by 1.79 (csinv_both) and 2.00 (csinv_n), so the trim must stretch
a stage by at least 2 to bring every corner to one td. The idle row follows from the power-down budget,
which allots 0.5 uA to leakage for about 100 starved stages in adc4.

## Checks on the figures

- Timestep. The benches use a 100 ps tmax. One run of csinv_both at tt with a 10 ps tmax (the deck
  with its tran line changed, through `signoff sim`) gave tpd full 105.7 ps, tpd weak 307.4 ps and
  tune_ratio 2.91, against 111.2 ps, 314.8 ps and 2.83 with 100 ps. The coarse step reads delays
  about 5 % long and the ratio 3 % low.
- Hand calculation of the weak falling delay of csinv_n at tt. The starving nfet (1/0.5 um) carries
  23 uA at 0.95 V of gate drive and 0.9 V of drain voltage (a DC sweep of the kit model). The output
  node holds about 10 fF (6 fF of FO1 gate, 2 fF of drain junctions, 2 fF of wiring from the
  extraction). t = C dV / I = 10 fF x 0.9 V / 23 uA = 0.39 ns, against 0.33 ns simulated.

## Crossings

The shortest bench of each cell ran once at the crossings the specification allows, outside CI, on
the layout with the wiring of design review R12 (`signoff sim` with a configuration of its own that
holds the two crossings as corners).

| cell | crossing | tune_ratio | i_idle (nA) |
|---|---|---|---|
| csinv_both | ss, -40 C, 1.71 V | 2.77 | 0.0013 |
| csinv_both | ff, 85 C, 1.71 V | 2.34 | 0.0051 |
| csinv_n | ss, -40 C, 1.71 V | 5.44 | 0.0017 |
| csinv_n | ff, 85 C, 1.71 V | 4.10 | 0.0070 |

Both cells hold their rows there. The RC crossing was not run for csinv. It has no kit resistor or
capacitor, and its extracted wiring capacitance is the same netlist at every corner, so the corner's
res and cap choice does not reach it.
