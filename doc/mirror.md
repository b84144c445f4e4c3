# mirror, the interdigitated current mirror with enable

mirror copies the current into IREF onto IOUT at a whole-number ratio from 1 to 8. A reference unit
and the output units are devices of one size, each drawn once (no m=), so the ratio is the count of
output units. The units stand in one row with the reference in the middle and a dummy at each end.
An nfet mirror sinks IOUT to VGND, a pfet mirror sources it from VPWR. With cascode self, which
only an nfet mirror takes, each unit has a cascode unit stacked on it, biased by the reference's own
stack of two diodes, which widens the output window upwards. The cascode reference needs two
gate-source voltages and the transmission gate's drop below the supply, which bounds its current.
With the default 15/5 um unit the nfet form carries 1 uA at the four corners (Results) but fails to
carry 15 uA at ss, -40 C, 1.71 V. A pfet reference of two diodes would need two pfet thresholds and the
transmission gate's drop below the supply, and one 1/0.5 um pfet diode alone takes about 1.0 V at
1 uA, so the generator refuses a pfet mirror with cascode self before it draws anything.

EN high runs the mirror. EN low opens a transmission gate between IREF and the reference, and pulls
every gate net of the mirror to its rail (VGND for nfets, VPWR for pfets), so no unit conducts and
nothing flows but leakage. An inverter in the cell makes ENB for the gate and the pull devices.

The mirror biases the starved lines of the library (the VBN and VBP that csinv_both takes) and the VTC
pair where a block wants a current on VBIAS instead of the supply.

## Ports

| port | function |
|---|---|
| IREF | reference current in (nfet mirror) or out (pfet mirror), through the transmission gate |
| IOUT | output current, ratio times the reference |
| EN | high runs the mirror, low cuts the reference and turns off every unit |
| VPWR | supply of the enable logic and rail of a pfet mirror, the virtual supply in adc4 |
| VGND | rail of an nfet mirror, the enable logic and the p ring |
| VPB | n-well and the n ring, the true supply in adc4 |

## Parameters

| parameter | default | range | meaning |
|---|---|---|---|
| type | nfet | nfet or pfet | type of the mirror units |
| ratio | 2 | 1 to 8 | output units per reference unit |
| w, l | 15, 5 um | W 0.42 to 20 um, L 0.15 to 5 um | size of every unit, reference, output, cascode and dummy |
| cascode | none | none, or self with type nfet | a self-biased cascode unit on each unit |
| wn_en, wp_en | 1, 2 um | W 0.42 to 20 um, L 0.15 um | enable nfets and pfets |
| guard | both | both or none | both rings, or none where the enclosing block draws them |

The default unit is large because of the mismatch row. The spread of the ratio falls as
1 / (L sqrt(Iref)) at a given width to length ratio: at 4/2 um and 10 uA the schematic spreads by 4.7 %
in 3 sigma, and at 15/5 um and 15 uA by 1.4 % (Attempts). The bench feeds the default 15 uA.

## Layout

The units of one row have their gate pads on one side, joined by a metal1 strap, and their contacts on
the other, in a channel that holds the drain track on metal2 and, beyond it, the rail bus on metal1.
The reference's drain climbs to the strap. Sources and the dummies drop through the track's level to
the bus, where only the drains have vias. For a pfet mirror every offset is turned over, so the bus is
at the top and the strap faces down towards the p ring.

With cascode the upper row stands on the other side of the lower strap. The channel between them holds
the output track next to the upper row and the tail track next to the strap, and the upper reference's
source drops onto the lower strap. The tail rises on metal2 beyond the last output unit. A tap strip
joined to the left side of the ring runs between the two rows, because two rows of 20 um units put
their middle more than 15 um from the ring.

The enable devices stand to the right of the rows: the inverter, the transmission gate and one pull
device per gate net. Those of the mirror's type share its ring, and the others stand in the ring of
their own type across the gap, where EN and ENB run on metal2. The gate nets reach the transmission
gate and the pull devices on metal3, from a via stack on each strap over the output unit right of the
reference.

| row | ring | from left to right |
|---|---|---|
| lower mirror row | of the mirror's type | dummy, outputs, reference, outputs, dummy |
| cascode row (cascode self) | of the mirror's type | dummy, cascode outputs, cascode reference, cascode outputs, dummy |
| enable, mirror's type | of the mirror's type | inverter, transmission gate, pull device of cgate, pull device of gate |
| enable, other type | the other ring | inverter, transmission gate |

The reference stands in the middle, so with an even ratio the outputs are centred on it. With an odd
ratio the outputs lie one unit further to the left, and their centroid is half a pitch off the
reference's.

The inner nets gate, cgate, tail and ENB carry plain labels, so the extracted netlist keeps their names
for the bench.

## Cells

mirror is the default instance. The others are the sweep of the generator, all listed in
signoff/tdlib.toml, so DRC, LVS and extraction judge them in every CI run, and the guard check takes
them as kind mirror.

| cell | parameters (others at their defaults) | size (um) | area (um²) |
|---|---|---|---|
| mirror | defaults: nfet, 1:2, 15/5 um | 37.60 x 21.68 | 815.2 |
| mirror_min | 1:1, 0.42/0.15 um, the smallest unit | 12.22 x 7.52 | 91.9 |
| mirror_max | pfet, 1:8, 20/5 um, the largest unit | 73.48 x 25.68 | 1887.0 |
| mirror_cascode | 1:4, cascode self | 49.56 x 38.02 | 1884.3 |
| mirror_pfet | pfet | 37.60 x 20.68 | 777.6 |

The size is the bounding box of build/gds/CELL.gds after `make`, as `tclsh tools/cell_size.tcl
build/gds/mirror*.gds` prints it.

Two random draws of 12 cells each were taken outside CI with `tclsh tools/draw_sizes.tcl mirror 2718
12 FOLDER choices` and `tclsh tools/draw_sizes.tcl mirror 3141 12 FOLDER ends choices`, which draw
every size and also the type, the ratio and the cascode. The 24 cells were built in a scratch copy
and judged by `signoff run --only drc,lvs` on a configuration that listed only them. The first
version of the layout failed 9 of them: six in DRC (five in metal3 spacing at the gate-net drops,
two in latch-up reach with two rows of 20 um units in one ring, one cell both), and three pfet
cascodes in LVS, where a gate net merged with another net. The drops as now drawn and the tap strip between the rows were the
fixes, and after them all 24 were clean in DRC and LVS. They were not extracted or run through the
guard check. The draw tool now draws the choices of a set again when the generator refuses them, so
the same seeds give other sets today, and those were not built.

## Bench

benches/tdlib/mirror.sp feeds IREF from a 15 uA source that runs out of headroom within about 0.1 V
of VDD, as a pfet source does, so IREF rests near VDD while the transmission gate is off. It measures
the default instance, an nfet mirror of ratio 2, with operating points and one DC sweep, which is all
that each of the 30 mismatch samples runs. benches/tdlib/mirror_settle.sp holds the same circuit and
runs the wake-up transient at the four corners only. benches/tdlib/mirror_reference.sp runs the two
cells with the tallest reference stacks, mirror_pfet and mirror_cascode, on a 1 uA reference, sunk
from the pfet mirror's IREF by a source that runs out within about 0.1 V of VGND and sourced into the
nfet cascode's by one that runs out within about 0.1 V of VDD, with IOUT at the reference's top
gate voltage.

| figure | how it is found |
|---|---|
| ratio_err_pct | 100 (I(IOUT) / I(IREF) / 2 - 1), with IOUT held at v(gate), the reference's drain voltage, read from a first operating point |
| compliance_v | width of the IOUT window, in a DC sweep of 5 mV steps from 0 V to VDD, over which the ratio stays within 1 % of its value at the matching point, with its ends v_low_v and v_high_v |
| i_off_na | current from VPWR and VPB and into IOUT with EN low and IOUT at VDD/2. The leakage into IREF is printed apart as i_off_iref_na |
| i_ref_pfet_pct, i_ref_cascode_pct (mirror_reference) | current through IREF over the 1 uA of the source, in percent, with v_iref_pfet_v and v_iref_cascode_v, the voltage at IREF |
| t_settle_ns (mirror_settle) | EN at half the supply to the last time the output current leaves the 1 % band around its enabled value, in a 200 ns transient with a largest step of 10 ps. A run that ends outside the band reads 1 s |

## Results

From `signoff run signoff/tdlib.toml` on the extracted default cell. The mismatch row ran 30 fixed
seeds at tt.

| figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| ratio error (%) | -0.000001 | -0.000008 | 0.0000003 | -0.00008 |
| matching point, v(gate) (V) | 0.732 | 0.731 | 0.739 | 0.700 |
| output window (V) | 0.460 to 1.060 | 0.450 to 1.105 | 0.495 to 1.010 | 0.435 to 1.065 |
| reference carried at 1 uA, mirror_pfet and mirror_cascode (%) | 100 and 100 | 100 and 100 | 100 and 100 | 100 and 100 |
| IREF at 1 uA, mirror_pfet (V) | 0.685 | 0.673 | 0.684 | 0.878 |
| IREF at 1 uA, mirror_cascode (V) | 1.234 | 1.183 | 1.305 | 1.115 |

The reference rows come from `signoff sim signoff/tdlib.toml mirror_reference` on the extracted
cells. Before the refusal, mirror_pfet_cascode (pfet, 1:1, 1/0.5 um units) carried 4.6, 11.1, 0.8
and 64.7 % of the 1 uA on the same bench, with IREF within 23 mV of VGND.
| window width (V) | 0.600 | 0.655 | 0.515 | 0.630 |
| EN low, supplies and IOUT (nA) | 0.008 | 0.044 | 0.008 | 0.111 |
| EN low, into IREF (nA) | 0.42 | 1.06 | 0.08 | 79.4 |
| settling after EN (ns) | 70.0 | 75.3 | 64.1 | 73.6 |

Under mismatch the ratio error spreads by 1.21 % in 3 sigma at tt.

| row | limit | worst | state |
|---|---|---|---|
| mirror_ratio | -1 to 1 % | -0.00008 % (ff_hot) | met |
| mirror_ratio_mismatch | 3 sigma 2 % | 1.21 % | met |
| mirror_compliance | 0.35 V at least | 0.515 V (ff_cold) | met |
| mirror_idle | 5 nA | 0.111 nA (ff_hot) | met |
| mirror_settle | 0.3 ns | 75.3 ns (ss_hot) | open |

The ratio error is zero to a part in a million because IOUT is held exactly at the reference's drain
voltage, and the extraction has no wiring resistance in the source and gate paths. A real load moves
IOUT away from that point, and the window says how far it may go.

With EN low the transmission gate's 2/0.15 um pfet leaks 79 nA into IREF at ff_hot, because the bench's
source holds IREF near VDD across it. In adc4 the reference is off in power-down as well, and then no
current flows there. The row counts only the mirror's own supplies and output.

## Hand calculations

The spread of the ratio, at tt from an operating point of one 15/5 um unit at 15 uA: Vgs = 0.732 V,
Vt = 0.531 V, so Vgs - Vt = 0.200 V. The kit's threshold mismatch is 3.356 mV um with a geometry factor
of 0.986 at 15/5 um, which gives sigma(Vt) = 0.382 mV a unit. 2 sigma(Vt) / (Vgs - Vt) is then 0.38 %
a unit, and the output's two units against the reference give sqrt(1.5) times that, 0.47 % in sigma and
1.40 % in 3 sigma. The bench's 1.21 % is 14 % lower.

The ratio error from the drain voltage: gds / Id of the output unit is 0.032 /V there, so the ratio
leaves its 1 % band 0.31 V above the matching point, at 1.04 V. The bench finds the upper end of the
window at 1.06 V at tt. The lower end is where the units leave saturation, 0.46 V, against
Vgs - Vt = 0.20 V plus the few kT/q that saturation takes at this low overdrive.

## Crossing runs

The bench was run once, outside CI, with `signoff sim signoff/cross/mirror.toml mirror --corner NAME`
on the extracted default cell.

| figure | ss, -40 C, 1.71 V | ff, 85 C, 1.71 V |
|---|---|---|
| ratio error (%) | -0.000009 | -0.00009 |
| output window (V) | 0.520 to 1.045 | 0.435 to 1.065 |
| EN low, supplies and IOUT (nA) | 0.006 | 0.102 |
| EN low, into IREF (nA) | 0.002 | 55.4 |
| settling after EN (ns) | 65.6 | 73.6 |

Both crossings hold the ratio, window and idle rows and miss the settling row as the corners do. The
RC corners are not crossed, because the extracted netlist has no resistance and its capacitance is the
same at every corner.

## Attempts

The settling row was attacked by size, each attempt keeping the mirror's form and changing the unit and
the reference. The table is the output of `tclsh tools/mirror_attempts.tcl -jobs 6`, which runs the
bench of this sheet on the schematic of each attempt, at ss_hot for the settling and under the study's
own mismatch seeds 1 to 30 at tt for the spread.

| attempt | unit | reference | settling at ss_hot (ns) | 3 sigma of the ratio error (%) |
|---|---|---|---|---|
| 1 | 4/2 um | 10u | 12.83 | 4.71 |
| 2 | 0.42/0.15 um | 10u | 0.81 | 215.79 |
| 3 | 15/5 um | 15u | 73.12 | 1.44 |

Settling is the gate capacitance of the units charged by the reference current, so it grows as W L,
while the spread falls only as 1 / (L sqrt(Iref)). Even minimum units take 0.8 ns behind the enable
devices' own capacitance, and we found no size that meets both rows. The row stays open in
signoff/pending. A start-up that drives the gate net from a low-impedance replica while EN rises, and
then lets go, is the way we see to meet it. It is not built.

The study's seeds are not the sign-off run's samples, so the default's spread reads 1.44 % here and
1.21 % under Results.

### Time step

A largest step of 50 ps left the output current drifting by about 1 % for 100 ns after it had settled,
which read 84.7 ns at ss_hot for the schematic of the default and 52 ns for the minimum unit. At 10 ps
and at 2 ps the default reads 73.12 and 73.13 ns, and the bench runs at 10 ps.

## Open items

- mirror_settle is open in signoff/pending with its figures and attempts.
- The ratio, window, idle and wake-up rows run the default instance only, an nfet mirror.
  mirror_pfet and mirror_cascode have the reference rows besides, and mirror_min and mirror_max are
  judged by DRC, LVS, extraction and the guard check, not by a bench.
- The transmission gate's pfet leaks 79 nA into IREF at ff_hot while the reference source is alive.
