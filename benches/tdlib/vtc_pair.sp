* vtc_pair transfer, linearity, skew, latency, energy, idle current and device voltages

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

* IDLE, EN AND CLK LOW
* The clock gate of adc4 holds CLK low while EN is low.
vpwr_idle pwr_idle 0 {vdd}
xidle inp inn pwr_idle 0 0 idle_start idle_stop pwr_idle 0 pwr_idle vtc_pair

.control
* One simulator thread a run; ngspice starts two by default.
set num_threads=1
op
let i_idle = -1e9 * i(vpwr_idle)

* DEVICE VOLTAGES
* The largest voltage across two terminals of one device of the pair, taken
* over every terminal pair of every device of both halves and over every run.
* The bench ties VPB to VPWR. The dummies see VPWR against VGND.
define across(a, b) vecmax(abs(a - b))
define larger(a, b) (a + b + abs(a - b)) / 2

* TRANSFER
* Eleven conversions from -100 mV to +100 mV differential. The second CLK
* edge is measured, so the precharge of the first low phase is part of the
* run. A run ends once both edges have passed, but the zero-input run goes on
* over the whole period that its energy is taken from. Vectors that outlive a
* run are kept in the const plot, and benches/post/vtc_transfer.tcl reads the
* edge times.
echo "vdiff_v t_start_s t_stop_s" > vtc_transfer.txt
setplot const
let v_device_max_v = 0
let vcm = @vinp[dc]
let vmax = 0.1
let points = 11
let e_conv_pj = 0
let i_idle_na = op1.i_idle
let k = 0
while const.k < const.points
  let vdiff = const.vmax * (2 * const.k / (const.points - 1) - 1)
  let vp = const.vcm + vdiff / 2
  let vn = const.vcm - vdiff / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  if const.k eq (const.points - 1) / 2
    tran 1p 4.5n 0 5p
  else
    tran 1p 3.4n 0 5p
  end
  let half = v(vdd)[0] / 2
  meas tran t_start trig v(clk) val=$&half rise=2 targ v(start) val=$&half rise=2
  meas tran t_stop trig v(clk) val=$&half rise=2 targ v(stop) val=$&half rise=2
  echo "$&vdiff $&t_start $&t_stop" >> vtc_transfer.txt
  let input_p = v(inp)
  let input_n = v(inn)
  let output_p = v(start)
  let output_n = v(stop)
  let worst = across(v(pwr), 0)
  foreach half p n
    let vramp = v(xdut.ramp_$half)
    let vtail = v(xdut.tail_$half)
    let vfoot = v(xdut.foot_$half)
    let vsharp = v(xdut.sharp_$half)
    let vmid = v(xdut.mid_$half)
    let vinput = input_$half
    let voutput = output_$half
    * clock pfet and nfet
    let worst = larger(worst, across(vramp, v(clk)))
    let worst = larger(worst, across(vramp, v(pwr)))
    let worst = larger(worst, across(v(clk), v(pwr)))
    let worst = larger(worst, across(vramp, vtail))
    let worst = larger(worst, across(v(clk), vtail))
    let worst = larger(worst, across(vramp, 0))
    let worst = larger(worst, across(v(clk), 0))
    let worst = larger(worst, across(vtail, 0))
    * input fingers, bias and enable nfets
    let worst = larger(worst, across(vtail, vinput))
    let worst = larger(worst, across(vinput, 0))
    let worst = larger(worst, across(vtail, v(bias)))
    let worst = larger(worst, across(vtail, vfoot))
    let worst = larger(worst, across(v(bias), vfoot))
    let worst = larger(worst, across(v(bias), 0))
    let worst = larger(worst, across(vfoot, 0))
    let worst = larger(worst, across(vfoot, v(en)))
    let worst = larger(worst, across(v(en), 0))
    * sharpening, buffer and output inverters
    let worst = larger(worst, across(vsharp, vramp))
    let worst = larger(worst, across(vsharp, 0))
    let worst = larger(worst, across(vsharp, v(pwr)))
    let worst = larger(worst, across(vmid, vsharp))
    let worst = larger(worst, across(vmid, 0))
    let worst = larger(worst, across(vmid, v(pwr)))
    let worst = larger(worst, across(voutput, vmid))
    let worst = larger(worst, across(voutput, 0))
    let worst = larger(worst, across(voutput, v(pwr)))
  end
  let const.v_device_max_v = larger(const.v_device_max_v, worst)
  if const.k eq (const.points - 1) / 2
    meas tran charge integ i(vpwr) from=2.4n to=4.4n
    let const.e_conv_pj = -1e12 * charge * v(vdd)[0]
  end
  let const.k = const.k + 1
end

setplot const
print e_conv_pj i_idle_na v_device_max_v
.endc
.end
