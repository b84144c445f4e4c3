* vtc_pair zero-input skew, the short form for the spread under mismatch

* SUPPLIES
* Input common mode of the VTC study.
.param vcm=0.95
vdd vdd 0 {vdd}
vpwr pwr 0 {vdd}
ven en 0 {vdd}
vinp inp 0 {vcm}
vinn inn 0 {vcm}

* CLOCK BUFFER
* 500 MHz, 50 % duty. Two inverters give CLK the slope that the clock buffer of
* adc4 will give it.
vclk clk_src 0 pulse(0 {vdd} 0.5n 40p 40p 960p 2n)
xclk1n clk_b clk_src 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xclk1p clk_b clk_src vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xclk2n clk clk_b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xclk2p clk clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15

* DEVICE UNDER TEST
* VBIAS sits at the supply, as in adc4. Each output drives two csinv_both
* inputs in parallel (2/4 um), which stand for the first Vernier element.
vbias bias 0 {vdd}
xdut inp inn bias clk en start stop pwr 0 pwr vtc_pair
xload_start1 start start_1 pwr 0 vdd 0 vdd csinv_both
xload_start2 start start_2 pwr 0 vdd 0 vdd csinv_both
xload_stop1 stop stop_1 pwr 0 vdd 0 vdd csinv_both
xload_stop2 stop stop_2 pwr 0 vdd 0 vdd csinv_both

.control
* One simulator thread a run; ngspice starts two by default.
set num_threads=1

* TRANSFER ENDS AND ZERO
* Three conversions, at -100 mV, 0 and +100 mV differential, give the skew
* and the span it is read in. The second CLK edge is measured, so the
* precharge of the first low phase is part of the run, and each run ends once
* both edges of the slowest conversion have passed. benches/post/vtc_transfer.tcl
* reads the edge times.
echo "vdiff_v t_start_s t_stop_s" > vtc_transfer.txt
setplot const
let vcm = @vinp[dc]
let vmax = 0.1
let points = 3
let k = 0
while const.k < const.points
  let vdiff = const.vmax * (2 * const.k / (const.points - 1) - 1)
  let vp = const.vcm + vdiff / 2
  let vn = const.vcm - vdiff / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 1p 3.4n 0 5p
  let half = v(vdd)[0] / 2
  meas tran t_start trig v(clk) val=$&half rise=2 targ v(start) val=$&half rise=2
  meas tran t_stop trig v(clk) val=$&half rise=2 targ v(stop) val=$&half rise=2
  echo "$&vdiff $&t_start $&t_stop" >> vtc_transfer.txt
  let const.k = const.k + 1
end
.endc
.end
