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

| parameter | default | meaning |
|---|---|---|
| wn, ln | 1.0, 0.15 um | switch nfet |
| wp, lp | 2.0, 0.15 um | switch pfet |
| wn_starve, ln_starve | 1.0, 0.5 um | starving nfet |
| wp_starve, lp_starve | 2.0, 0.5 um | starving pfet |
| starve | both | both, n or p |
| guard | both | both rings, or none where the enclosing block draws them |

The starving devices are 0.5 um long for their output resistance and because the off current of a
0.5 um device is far below that of a 0.15 um one at ff_hot.

## Cells

| cell | parameters | area |
|---|---|---|
| csinv_both | starve both | 30.6 um² |
| csinv_n | starve n | 26.7 um² |

## Results after extraction

The testbenches drive the cell from a copy of itself at full control and load it with a third copy
(FO1). Full control puts the starving gates at their rails. The weakest control puts VBN at 0.95 V,
below which the bias current spreads strongly with temperature, and takes VBP from a replica nfet and
a diode-connected pfet at the same current. csinv_n is judged on its starved (falling) edge. The figures
are from `signoff sim signoff/tdlib.toml BENCH --corner CORNER` on the extracted netlists.

| cell | corner | tpd full (ps) | tpd weak (ps) | tune_ratio (min 2) | i_idle (nA, max 5) |
|---|---|---|---|---|---|
| csinv_both | tt | 110.9 | 314.1 | 2.83 | 0.0014 |
| csinv_both | ss_hot | 146.9 | 359.4 | 2.45 | 0.0027 |
| csinv_both | ff_cold | 81.9 | 264.5 | 3.23 | 0.0014 |
| csinv_both | ff_hot | 95.6 | 283.3 | 2.96 | 0.0054 |
| csinv_n | tt | 63.6 | 329.1 | 5.18 | 0.0019 |
| csinv_n | ss_hot | 91.2 | 378.3 | 4.15 | 0.0029 |
| csinv_n | ff_cold | 45.6 | 281.2 | 6.17 | 0.0019 |
| csinv_n | ff_hot | 61.0 | 318.2 | 5.22 | 0.0072 |

The tuning row is set from the spread of the fixed-control delay over the locked corners. Between
ff_cold and ss_hot that delay moves by 1.79 (csinv_both) and 2.00 (csinv_n), so the trim must stretch
a stage by at least 2 to bring every corner to one td. The idle row follows from the power-down budget,
which allots 0.5 uA to leakage for about 100 starved stages in adc4.

## Checks on the figures

- Timestep. The benches use a 100 ps tmax. One run of csinv_both at tt with a 10 ps tmax gave tpd full
  105.5 ps, tpd weak 306.8 ps and tune_ratio 2.91, against 110.9 ps, 314.1 ps and 2.83 with 100 ps.
  The coarse step reads delays about 5 % long and the ratio 3 % low.
- Hand calculation of the weak falling delay of csinv_n at tt. The starving nfet (1/0.5 um) carries
  23 uA at 0.95 V of gate drive and 0.9 V of drain voltage (a DC sweep of the kit model). The output
  node holds about 10 fF (6 fF of FO1 gate, 2 fF of drain junctions, 2 fF of wiring from the
  extraction). t = C dV / I = 10 fF x 0.9 V / 23 uA = 0.39 ns, against 0.33 ns simulated.

## Crossings

The shortest bench of each cell ran once at the crossings the specification allows, outside CI.

| cell | crossing | tune_ratio | i_idle (nA) |
|---|---|---|---|
| csinv_both | ss, -40 C, 1.71 V | 2.76 | 0.0013 |
| csinv_both | ff, 85 C, 1.71 V | 2.34 | 0.0051 |
| csinv_n | ss, -40 C, 1.71 V | 5.43 | 0.0017 |
| csinv_n | ff, 85 C, 1.71 V | 4.19 | 0.0070 |

Both cells hold their rows there. The RC crossing was not run for csinv. It has no kit resistor or
capacitor, and its extracted wiring capacitance is the same netlist at every corner, so the corner's
res and cap choice does not reach it.
