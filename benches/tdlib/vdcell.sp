* vdcell trim reach against the VTC span and idle current

* SUPPLIES
vdd vdd 0 {vdd}

* TRIM
* TRIMb turns on nfet units, TRIMBb low turns on pfet units. Both banks take
* the same code here.
vtn0 trim0 0 0
vtn1 trim1 0 0
vtn2 trim2 0 0
vtn3 trim3 0 0
vtp0 trimb0 0 {vdd}
vtp1 trimb1 0 {vdd}
vtp2 trimb2 0 {vdd}
vtp3 trimb3 0 {vdd}

* EDGES
* One ideal 500 MHz source drives START and STOP at once, each through two
* inverters that give the edge the slope of the VTC's output buffer.
vedge edge 0 pulse(0 {vdd} 200p 30p 30p 970p 2n)
xsdrv1n sb edge 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xsdrv1p sb edge vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xsdrv2n s0 sb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xsdrv2p s0 sb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xpdrv1n pb edge 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpdrv1p pb edge vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xpdrv2n p0 pb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xpdrv2p p0 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15

* UNIT CELL IN A LINE
* Two cells ahead of the cell under test give its inputs the slopes of a line
* node, and two more follow it. Every tap drives a flip-flop, as in the line.
xz s0 p0 sz0 pz0 sz pz trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 vdd 0 vdd vdcell
xa sz0 pz0 s1 p1 sa pa trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 vdd 0 vdd vdcell_odd
xdut s1 p1 s2 p2 sd pd trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 vdd 0 vdd vdcell
xb s2 p2 s3 p3 sb3 pb3 trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 vdd 0 vdd vdcell_odd
xc s3 p3 s4 p4 sc pc trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 vdd 0 vdd vdcell
xqz sz pz qz qbz vdd 0 vdd saff
xqa sa pa qa qba vdd 0 vdd saff
xqd sd pd qd qbd vdd 0 vdd saff
xqb sb3 pb3 qb qbb vdd 0 vdd saff
xqc sc pc qc qbc vdd 0 vdd saff

* VTC FOR THE TARGET
* The pair and its loads as in its own testbench; its span over 16 is the td
* the trim must reach at this corner.
.param vcm=0.95
vinp inp 0 {vcm}
vinn inn 0 {vcm}
vclk clk_src 0 pulse(0 {vdd} 0.5n 40p 40p 960p 2n)
xclk1n clk_b clk_src 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xclk1p clk_b clk_src vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xclk2n clk clk_b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xclk2p clk clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
xvtc inp inn vdd clk vdd start stop vdd 0 vdd vtc_pair
xload_start1 start start_1 vdd 0 vdd 0 vdd csinv_both
xload_start2 start start_2 vdd 0 vdd 0 vdd csinv_both
xload_stop1 stop stop_1 vdd 0 vdd 0 vdd csinv_both
xload_stop2 stop stop_2 vdd 0 vdd 0 vdd csinv_both

* POWER-DOWN
* The header holds VPWR at VSS, VPB stays on the supply and the trim register
* keeps its code.
vpwr_pd pwr_pd 0 0
vpb_pd pb_pd 0 {vdd}
vin_pd in_pd 0 0
vpd_n pd_n 0 0
vpd_p pd_p 0 {vdd}
xpd in_pd in_pd pd_s pd_t pd_ds pd_dt pd_n pd_n pd_n pd_n pd_p pd_p pd_p pd_p pwr_pd 0 pb_pd vdcell

.control
* One simulator thread a run; ngspice starts two by default.
set num_threads=1

* IDLE AT BOTH TRIM ENDS
op
let supply = v(vdd)
let i_low = 1e9 * (abs(i(vpwr_pd)) + abs(i(vpb_pd)) + abs(i(vpd_n)) + abs(i(vpd_p)))
setplot const
let vsupply = op1.supply
let half = vsupply / 2
alter vpd_n dc = $&vsupply
alter vpd_p dc = 0
op
let i_high = 1e9 * (abs(i(vpwr_pd)) + abs(i(vpb_pd)) + abs(i(vpd_n)) + abs(i(vpd_p)))
setplot const
let i_idle_na = op1.i_low gt op2.i_high ? op1.i_low : op2.i_high
let i_idle_low_na = op1.i_low
let i_idle_high_na = op2.i_high

* TARGET FROM THE VTC
* Vectors that outlive a run are made in the const plot first.
let skew_h = 0
let skew_l = 0
let value_r = 0
let value_f = 0
alter vinp dc = 1.0
alter vinn dc = 0.9
tran 2p 3.4n 0 10p
meas tran skew_high trig v(start) val=$&half rise=2 targ v(stop) val=$&half rise=2
let const.skew_h = skew_high
alter vinp dc = 0.9
alter vinn dc = 1.0
tran 2p 3.4n 0 10p
meas tran skew_low trig v(start) val=$&half rise=2 targ v(stop) val=$&half rise=2
let const.skew_l = skew_low
setplot const
let span_ps = 1e12 * abs(skew_h - skew_l)
let td_target_ps = span_ps / 16

* TRIM ENDS
* Code 0 gives the largest td and code 15 the smallest. The cell under test
* makes a falling output after the rising input at 200 ps and a rising one
* after the falling input at 1.2 ns.
let ends = vector(2)
let ends[1] = 15
let tdr = vector(2)
let tdf = vector(2)
let k = 0
while k < 2
  let level_n = ends[k] > 0 ? vsupply : 0
  let level_p = vsupply - level_n
  alter vtn0 dc = $&level_n
  alter vtn1 dc = $&level_n
  alter vtn2 dc = $&level_n
  alter vtn3 dc = $&level_n
  alter vtp0 dc = $&level_p
  alter vtp1 dc = $&level_p
  alter vtp2 dc = $&level_p
  alter vtp3 dc = $&level_p
  tran 1p 2.4n 0 5p
  meas tran in_r trig v(s1) val=$&half fall=1 targ v(p1) val=$&half fall=1
  meas tran out_r trig v(s2) val=$&half rise=1 targ v(p2) val=$&half rise=1
  meas tran in_f trig v(s1) val=$&half rise=1 targ v(p1) val=$&half rise=1
  meas tran out_f trig v(s2) val=$&half fall=1 targ v(p2) val=$&half fall=1
  let const.value_r = 1e12 * (in_r - out_r)
  let const.value_f = 1e12 * (in_f - out_f)
  setplot const
  let tdr[k] = value_r
  let tdf[k] = value_f
  let k = k + 1
end

* FIGURES
* The trim search keeps, on each edge, the smallest td that is not under the
* target, so the reach is judged on the weaker edge at each end.
let reach_high = (tdr[0] lt tdf[0] ? tdr[0] : tdf[0]) / td_target_ps
let reach_low = (tdr[1] gt tdf[1] ? tdr[1] : tdf[1]) / td_target_ps
print span_ps td_target_ps reach_high reach_low i_idle_na i_idle_low_na i_idle_high_na
.endc
.end
