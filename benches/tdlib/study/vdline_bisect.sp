* vdcell line: direct bisection of the threshold of tap 8, both ways

* This deck is written by tools/vdline_deck.tcl.

* SUPPLIES
vdd vdd 0 {vdd}
vline line 0 {vdd}

* TRIM
* The search below sets the nfet code (TRIM) and the pfet code (TRIMB) apart.
vtn0 trim0 0 0
vtp0 trimb0 0 {vdd}
vtn1 trim1 0 0
vtp1 trimb1 0 {vdd}
vtn2 trim2 0 0
vtp2 trimb2 0 {vdd}
vtn3 trim3 0 0
vtp3 trimb3 0 {vdd}

* EDGES
* Each conversion has a pulse source of its own on START and on STOP, in
* series, so that the control script can move every STOP edge. They start
* far out and are moved in by alter. Two inverters give each line input the
* slope of the VTC's output buffer.
vstart1 start_src1 0 pulse(0 {vdd} 1u 30p 30p 970p 2u)
vstart2 start_src2 start_src1 pulse(0 {vdd} 1u 30p 30p 970p 2u)
vstart3 start_src3 start_src2 pulse(0 {vdd} 1u 30p 30p 970p 2u)
vstart4 start_src4 start_src3 pulse(0 {vdd} 1u 30p 30p 970p 2u)
vstart5 start_src5 start_src4 pulse(0 {vdd} 1u 30p 30p 970p 2u)
vstart6 start_src6 start_src5 pulse(0 {vdd} 1u 30p 30p 970p 2u)
vstart7 start_src start_src6 pulse(0 {vdd} 1u 30p 30p 970p 2u)
xstart_drv1n start_b start_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xstart_drv1p start_b start_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xstart_drv2n start_0 start_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xstart_drv2p start_0 start_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
vstop1 stop_src1 0 pulse(0 {vdd} 1u 30p 30p 970p 2u)
vstop2 stop_src2 stop_src1 pulse(0 {vdd} 1u 30p 30p 970p 2u)
vstop3 stop_src3 stop_src2 pulse(0 {vdd} 1u 30p 30p 970p 2u)
vstop4 stop_src4 stop_src3 pulse(0 {vdd} 1u 30p 30p 970p 2u)
vstop5 stop_src5 stop_src4 pulse(0 {vdd} 1u 30p 30p 970p 2u)
vstop6 stop_src6 stop_src5 pulse(0 {vdd} 1u 30p 30p 970p 2u)
vstop7 stop_src stop_src6 pulse(0 {vdd} 1u 30p 30p 970p 2u)
xstop_drv1n stop_b stop_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xstop_drv1p stop_b stop_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xstop_drv2n stop_0 stop_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xstop_drv2p stop_0 stop_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15

* LINE
* Line, tap buffers and flip-flops run from vline, which the energy reads.
* Each Q drives an inverter of 0.5/1 um, the input of the re-clocking rank.
xcell1 start_0 stop_0 start_1 stop_1 d1 c1 trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 line 0 vdd vdcell_offset
xcell2 start_1 stop_1 start_2 stop_2 d2 c2 trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 line 0 vdd vdcell
xcell3 start_2 stop_2 start_3 stop_3 d3 c3 trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 line 0 vdd vdcell_odd
xcell4 start_3 stop_3 start_4 stop_4 d4 c4 trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 line 0 vdd vdcell
xcell5 start_4 stop_4 start_5 stop_5 d5 c5 trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 line 0 vdd vdcell_odd
xcell6 start_5 stop_5 start_6 stop_6 d6 c6 trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 line 0 vdd vdcell
xcell7 start_6 stop_6 start_7 stop_7 d7 c7 trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 line 0 vdd vdcell_odd
xcell8 start_7 stop_7 start_8 stop_8 d8 c8 trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 line 0 vdd vdcell
xcell9 start_8 stop_8 start_9 stop_9 d9 c9 trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 line 0 vdd vdcell_odd
xcell10 start_9 stop_9 start_10 stop_10 d10 c10 trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 line 0 vdd vdcell
xcell11 start_10 stop_10 start_11 stop_11 d11 c11 trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 line 0 vdd vdcell_odd
xcell12 start_11 stop_11 start_12 stop_12 d12 c12 trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 line 0 vdd vdcell
xcell13 start_12 stop_12 start_13 stop_13 d13 c13 trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 line 0 vdd vdcell_odd
xcell14 start_13 stop_13 start_14 stop_14 d14 c14 trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 line 0 vdd vdcell
xcell15 start_14 stop_14 start_15 stop_15 d15 c15 trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 line 0 vdd vdcell_odd
* The last cell drives one more cell, as every other cell does. Its taps
* are left open.
xcell16 start_15 stop_15 start_end stop_end d_end c_end trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 line 0 vdd vdcell
xq1 d1 c1 q1 qb1 line 0 vdd saff
xq1n qi1 q1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xq1p qi1 q1 line vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xq2 d2 c2 q2 qb2 line 0 vdd saff
xq2n qi2 q2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xq2p qi2 q2 line vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xq3 d3 c3 q3 qb3 line 0 vdd saff
xq3n qi3 q3 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xq3p qi3 q3 line vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xq4 d4 c4 q4 qb4 line 0 vdd saff
xq4n qi4 q4 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xq4p qi4 q4 line vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xq5 d5 c5 q5 qb5 line 0 vdd saff
xq5n qi5 q5 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xq5p qi5 q5 line vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xq6 d6 c6 q6 qb6 line 0 vdd saff
xq6n qi6 q6 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xq6p qi6 q6 line vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xq7 d7 c7 q7 qb7 line 0 vdd saff
xq7n qi7 q7 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xq7p qi7 q7 line vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xq8 d8 c8 q8 qb8 line 0 vdd saff
xq8n qi8 q8 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xq8p qi8 q8 line vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xq9 d9 c9 q9 qb9 line 0 vdd saff
xq9n qi9 q9 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xq9p qi9 q9 line vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xq10 d10 c10 q10 qb10 line 0 vdd saff
xq10n qi10 q10 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xq10p qi10 q10 line vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xq11 d11 c11 q11 qb11 line 0 vdd saff
xq11n qi11 q11 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xq11p qi11 q11 line vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xq12 d12 c12 q12 qb12 line 0 vdd saff
xq12n qi12 q12 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xq12p qi12 q12 line vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xq13 d13 c13 q13 qb13 line 0 vdd saff
xq13n qi13 q13 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xq13p qi13 q13 line vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xq14 d14 c14 q14 qb14 line 0 vdd saff
xq14n qi14 q14 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xq14p qi14 q14 line vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xq15 d15 c15 q15 qb15 line 0 vdd saff
xq15n qi15 q15 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xq15p qi15 q15 line vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15

* VTC FOR THE TARGET
* The pair and its loads as in its own testbench; its span over 16 is the td
* that the trim search aims at.
.param vcm=0.95
vinp inp 0 {vcm}
vinn inn 0 {vcm}
vclk clk_src 0 pulse(0 {vdd} 0.5n 40p 40p 960p 2n)
xclk1n clk_b clk_src 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xclk1p clk_b clk_src vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xclk2n clk clk_b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xclk2p clk clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
xvtc inp inn vdd clk vdd vtc_start vtc_stop vdd 0 vdd vtc_pair
xload_start1 vtc_start vtc_start_1 vdd 0 vdd 0 vdd csinv_both
xload_start2 vtc_start vtc_start_2 vdd 0 vdd 0 vdd csinv_both
xload_stop1 vtc_stop vtc_stop_1 vdd 0 vdd 0 vdd csinv_both
xload_stop2 vtc_stop vtc_stop_2 vdd 0 vdd 0 vdd csinv_both

.control
* One simulator thread a run; ngspice starts two by default.
set num_threads=1
op
let supply = v(vdd)
setplot const
let vsupply = op1.supply
let half = vsupply / 2
* Vectors that outlive a run are made in the const plot first.
let skew_h = 0
let skew_l = 0
let edge_s = 0
let edge_p = 0
let t_in = 0
let t_out = 0
let charge_nyquist = 0
let charge_dc = 0
let q_last = 0

* TARGET FROM THE VTC
alter vinp dc = 1.0
alter vinn dc = 0.9
tran 2p 4.5n 0 10p
meas tran skew_high trig v(vtc_start) val=$&half rise=2 targ v(vtc_stop) val=$&half rise=2
let const.skew_h = skew_high
alter vinp dc = 0.9
alter vinn dc = 1.0
tran 2p 4.5n 0 10p
meas tran skew_low trig v(vtc_start) val=$&half rise=2 targ v(vtc_stop) val=$&half rise=2
let const.skew_l = skew_low
setplot const
let span_ps = 1e12 * abs(skew_h - skew_l)
let td_target_ps = span_ps / 16

* TRIM SEARCH
* One conversion at dT = 0 per step. The tap skews give the td of every unit
* cell, the rising ones on the pfet code and the falling ones on the nfet code.
* Each code keeps the smallest td that is not under the target.
alter @vstart1[pulse] = [ 0 $&vsupply 3e-10 30e-12 30e-12 970e-12 2e-6 ]
alter @vstop1[pulse] = [ 0 $&vsupply 3e-10 30e-12 30e-12 970e-12 2e-6 ]
let code_n = 0
let code_p = 0
let step = 8
let rise_sum = 0
let fall_sum = 0
while step ge 1
  let try_n = code_n + step
  let try_p = code_p + step
  let bit_n = floor(try_n / 1) - 2 * floor(try_n / 2)
  let bit_p = floor(try_p / 1) - 2 * floor(try_p / 2)
  let level_n = bit_n * vsupply
  let level_p = (1 - bit_p) * vsupply
  alter vtn0 dc = $&level_n
  alter vtp0 dc = $&level_p
  let bit_n = floor(try_n / 2) - 2 * floor(try_n / 4)
  let bit_p = floor(try_p / 2) - 2 * floor(try_p / 4)
  let level_n = bit_n * vsupply
  let level_p = (1 - bit_p) * vsupply
  alter vtn1 dc = $&level_n
  alter vtp1 dc = $&level_p
  let bit_n = floor(try_n / 4) - 2 * floor(try_n / 8)
  let bit_p = floor(try_p / 4) - 2 * floor(try_p / 8)
  let level_n = bit_n * vsupply
  let level_p = (1 - bit_p) * vsupply
  alter vtn2 dc = $&level_n
  alter vtp2 dc = $&level_p
  let bit_n = floor(try_n / 8) - 2 * floor(try_n / 16)
  let bit_p = floor(try_p / 8) - 2 * floor(try_p / 16)
  let level_n = bit_n * vsupply
  let level_p = (1 - bit_p) * vsupply
  alter vtn3 dc = $&level_n
  alter vtp3 dc = $&level_p
  let rise_sum = 0
  let fall_sum = 0
  tran 1p 3.5n 0 10p
  meas tran skew_a trig v(d1) val=$&half rise=1 targ v(c1) val=$&half rise=1
  meas tran skew_b trig v(d2) val=$&half rise=1 targ v(c2) val=$&half rise=1
  let const.rise_sum = const.rise_sum + skew_a - skew_b
  meas tran skew_a trig v(d2) val=$&half rise=1 targ v(c2) val=$&half rise=1
  meas tran skew_b trig v(d3) val=$&half rise=1 targ v(c3) val=$&half rise=1
  let const.fall_sum = const.fall_sum + skew_a - skew_b
  meas tran skew_a trig v(d3) val=$&half rise=1 targ v(c3) val=$&half rise=1
  meas tran skew_b trig v(d4) val=$&half rise=1 targ v(c4) val=$&half rise=1
  let const.rise_sum = const.rise_sum + skew_a - skew_b
  meas tran skew_a trig v(d4) val=$&half rise=1 targ v(c4) val=$&half rise=1
  meas tran skew_b trig v(d5) val=$&half rise=1 targ v(c5) val=$&half rise=1
  let const.fall_sum = const.fall_sum + skew_a - skew_b
  meas tran skew_a trig v(d5) val=$&half rise=1 targ v(c5) val=$&half rise=1
  meas tran skew_b trig v(d6) val=$&half rise=1 targ v(c6) val=$&half rise=1
  let const.rise_sum = const.rise_sum + skew_a - skew_b
  meas tran skew_a trig v(d6) val=$&half rise=1 targ v(c6) val=$&half rise=1
  meas tran skew_b trig v(d7) val=$&half rise=1 targ v(c7) val=$&half rise=1
  let const.fall_sum = const.fall_sum + skew_a - skew_b
  meas tran skew_a trig v(d7) val=$&half rise=1 targ v(c7) val=$&half rise=1
  meas tran skew_b trig v(d8) val=$&half rise=1 targ v(c8) val=$&half rise=1
  let const.rise_sum = const.rise_sum + skew_a - skew_b
  meas tran skew_a trig v(d8) val=$&half rise=1 targ v(c8) val=$&half rise=1
  meas tran skew_b trig v(d9) val=$&half rise=1 targ v(c9) val=$&half rise=1
  let const.fall_sum = const.fall_sum + skew_a - skew_b
  meas tran skew_a trig v(d9) val=$&half rise=1 targ v(c9) val=$&half rise=1
  meas tran skew_b trig v(d10) val=$&half rise=1 targ v(c10) val=$&half rise=1
  let const.rise_sum = const.rise_sum + skew_a - skew_b
  meas tran skew_a trig v(d10) val=$&half rise=1 targ v(c10) val=$&half rise=1
  meas tran skew_b trig v(d11) val=$&half rise=1 targ v(c11) val=$&half rise=1
  let const.fall_sum = const.fall_sum + skew_a - skew_b
  meas tran skew_a trig v(d11) val=$&half rise=1 targ v(c11) val=$&half rise=1
  meas tran skew_b trig v(d12) val=$&half rise=1 targ v(c12) val=$&half rise=1
  let const.rise_sum = const.rise_sum + skew_a - skew_b
  meas tran skew_a trig v(d12) val=$&half rise=1 targ v(c12) val=$&half rise=1
  meas tran skew_b trig v(d13) val=$&half rise=1 targ v(c13) val=$&half rise=1
  let const.fall_sum = const.fall_sum + skew_a - skew_b
  meas tran skew_a trig v(d13) val=$&half rise=1 targ v(c13) val=$&half rise=1
  meas tran skew_b trig v(d14) val=$&half rise=1 targ v(c14) val=$&half rise=1
  let const.rise_sum = const.rise_sum + skew_a - skew_b
  meas tran skew_a trig v(d14) val=$&half rise=1 targ v(c14) val=$&half rise=1
  meas tran skew_b trig v(d15) val=$&half rise=1 targ v(c15) val=$&half rise=1
  let const.fall_sum = const.fall_sum + skew_a - skew_b
  setplot const
  let td_rise = 1e12 * rise_sum / 7
  let td_fall = 1e12 * fall_sum / 7
  echo "search codes $&try_n $&try_p: td falling $&td_fall ps, rising $&td_rise ps"
  if td_fall ge td_target_ps
    let code_n = try_n
  end
  if td_rise ge td_target_ps
    let code_p = try_p
  end
  let step = step / 2
end
* FINAL CODES
let bit_n = floor(code_n / 1) - 2 * floor(code_n / 2)
let bit_p = floor(code_p / 1) - 2 * floor(code_p / 2)
let level_n = bit_n * vsupply
let level_p = (1 - bit_p) * vsupply
alter vtn0 dc = $&level_n
alter vtp0 dc = $&level_p
let bit_n = floor(code_n / 2) - 2 * floor(code_n / 4)
let bit_p = floor(code_p / 2) - 2 * floor(code_p / 4)
let level_n = bit_n * vsupply
let level_p = (1 - bit_p) * vsupply
alter vtn1 dc = $&level_n
alter vtp1 dc = $&level_p
let bit_n = floor(code_n / 4) - 2 * floor(code_n / 8)
let bit_p = floor(code_p / 4) - 2 * floor(code_p / 8)
let level_n = bit_n * vsupply
let level_p = (1 - bit_p) * vsupply
alter vtn2 dc = $&level_n
alter vtp2 dc = $&level_p
let bit_n = floor(code_n / 8) - 2 * floor(code_n / 16)
let bit_p = floor(code_p / 8) - 2 * floor(code_p / 16)
let level_n = bit_n * vsupply
let level_p = (1 - bit_p) * vsupply
alter vtn3 dc = $&level_n
alter vtp3 dc = $&level_p


* BISECTION
* Conversion 1 at the end of the full scale sets the flip-flop, conversion 2
* at the trial dT is the one that is read, just before the next conversion.
alter @vstart2[pulse] = [ 0 $&vsupply 2.3e-09 30e-12 30e-12 970e-12 2e-6 ]
alter @vstop1[pulse] = [ 0 $&vsupply 1e-10 30e-12 30e-12 970e-12 2e-6 ]
let low = -40
let high = 40
let steps = 0
while steps lt 8
  let trial = (low + high) / 2
  let edge = 2.3e-09 + trial * 1e-12
  alter @vstop2[pulse] = [ 0 $&vsupply $&edge 30e-12 30e-12 970e-12 2e-6 ]
  tran 1p 4.3n 0 10p
  meas tran q_end find v(q8) at=4.25e-09
  let const.q_last = q_end
  setplot const
  if q_last gt half
    let high = trial
  else
    let low = trial
  end
  echo "after Q = 0: dT $&trial ps gives Q = $&q_last"
  let steps = steps + 1
end
let theta_after_0 = (low + high) / 2
alter @vstop1[pulse] = [ 0 $&vsupply 5e-10 30e-12 30e-12 970e-12 2e-6 ]
let low = -40
let high = 40
let steps = 0
while steps lt 8
  let trial = (low + high) / 2
  let edge = 2.3e-09 + trial * 1e-12
  alter @vstop2[pulse] = [ 0 $&vsupply $&edge 30e-12 30e-12 970e-12 2e-6 ]
  tran 1p 4.3n 0 10p
  meas tran q_end find v(q8) at=4.25e-09
  let const.q_last = q_end
  setplot const
  if q_last gt half
    let high = trial
  else
    let low = trial
  end
  echo "after Q = 1: dT $&trial ps gives Q = $&q_last"
  let steps = steps + 1
end
let theta_after_1 = (low + high) / 2
print code_n code_p theta_after_0 theta_after_1
.endc
.end
