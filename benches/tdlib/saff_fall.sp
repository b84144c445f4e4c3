* saff_fall on falling line nodes: time offset, hysteresis, decision at td/2, energy, pin charge and power-down current

* SUPPLIES
vdd vdd 0 {vdd}
vpwr pwr 0 {vdd}
vpb pb 0 {vdd}

* EDGES
* Two conversions a run, 2 ns apart, each a falling edge on both pins from
* their high resting level. The first sets Q to a known value, the second is
* measured. tfirst and tdelta are the delays of the CLK edge after the D edge
* at the sources in the two conversions.
.param tfirst=-100p tdelta=0
vd d_src 0 pwl(0 {vdd} 0.3n {vdd} 0.34n 0 1.3n 0 1.34n {vdd} 2.3n {vdd} 2.34n 0 3.3n 0 3.34n {vdd})
vc clk_src 0 pwl(0 {vdd} {0.3n+tfirst} {vdd} {0.34n+tfirst} 0 1.3n 0 1.34n {vdd}
+ {2.3n+tdelta} {vdd} {2.34n+tdelta} 0 3.3n 0 3.34n {vdd})

* LINE NODES
* Each pin sits on a line node, as the flip-flops of adc4 do. The node is
* driven by a line element, a current-starved inverter of 1.26/2.52 um
* switches whose starving devices are five times as wide with their gates at
* the rails, and carries the next element's input and 2 fF of wiring. An
* inverter of 1/2 um turns each source edge into the element's input. The
* zero-volt sources measure the pin charge.
xd0n d_in d_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xd0p d_in d_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xd1n d_node d_in d_ntail 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
xd1s d_ntail vdd 0 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.15
xd1p d_node d_in d_ptail vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
xd1t d_ptail 0 vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15
xd2n d_next d_node d_ntail2 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
xd2s d_ntail2 vdd 0 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.15
xd2p d_next d_node d_ptail2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
xd2t d_ptail2 0 vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15
cd_next d_next 0 4f
cd_wire d_node 0 2f
vd_pin d_node d 0
xc0n clk_in clk_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xc0p clk_in clk_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xc1n clk_node clk_in clk_ntail 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
xc1s clk_ntail vdd 0 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.15
xc1p clk_node clk_in clk_ptail vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
xc1t clk_ptail 0 vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15
xc2n clk_next clk_node clk_ntail2 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
xc2s clk_ntail2 vdd 0 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.15
xc2p clk_next clk_node clk_ptail2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
xc2t clk_ptail2 0 vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15
cc_next clk_next 0 4f
cc_wire clk_node 0 2f
vc_pin clk_node clk 0

* DEVICE UNDER TEST
* Q and QB each drive an inverter, which stands for the re-clocking flip-flop.
xdut d clk q qb pwr 0 pb saff_fall
xqn q_load q 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xqp q_load q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xqbn qb_load qb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xqbp qb_load qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15

* POWER-DOWN
* D and CLK low, as the line nodes are with the line's supply off, and VPWR
* held at VGND, as the clamp of adc4 holds it.
vpwr_pd pwr_pd 0 0
vpb_pd pb_pd 0 {vdd}
xpd 0 0 q_pd qb_pd pwr_pd 0 pb_pd saff_fall

* VTC FOR td
* The pair and its loads as in its own testbench. Its span over 16 is the td
* of this corner, whose half is the input of the decision row.
.param vcm=0.95
vinp inp 0 {vcm}
vinn inn 0 {vcm}
vclk vclk_src 0 pulse(0 {vdd} 0.5n 40p 40p 960p 2n)
xvclk1n vclk_b vclk_src 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xvclk1p vclk_b vclk_src vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xvclk2n vclk vclk_b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xvclk2p vclk vclk_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
xvtc inp inn vdd vclk vdd start stop vdd 0 vdd vtc_pair
xload_start1 start start_1 vdd 0 vdd 0 vdd csinv_both
xload_start2 start start_2 vdd 0 vdd 0 vdd csinv_both
xload_stop1 stop stop_1 vdd 0 vdd 0 vdd csinv_both
xload_stop2 stop stop_2 vdd 0 vdd 0 vdd csinv_both

.control
* One simulator thread a run; ngspice starts two by default.
set num_threads=1
op
let i_pd = 1e9 * (abs(i(vpwr_pd)) + abs(i(vpb_pd)))

* Vectors that outlive a run are kept in the const plot.
setplot const
let i_pd_na = op1.i_pd
let steps = 9
let reach = 12.8e-12
let undecided = 0
let metastable = 0
let offsets = vector(2)
let thresholds = vector(2)
let skews = vector(2)

* td OF THE CORNER
let k = 0
while const.k < 2
  let vp = 0.95 + 0.05 * (1 - 2 * const.k)
  let vn = 0.95 - 0.05 * (1 - 2 * const.k)
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 2p 3.4n 0 10p
  let half = v(vdd)[0] / 2
  meas tran skew trig v(start) val=$&half rise=2 targ v(stop) val=$&half rise=2
  let const.skews[const.k] = skew
  let const.k = const.k + 1
end
setplot const
let td_ps = 1e12 * abs(skews[0] - skews[1]) / 16
let td_half = 1e-12 * td_ps / 2

* TIME OFFSET
* Bisection on the source delay, once after Q = 0 and once after Q = 1, to a
* bracket of 0.05 ps. The offset is read at the pins: the CLK pin's falling
* crossing after the D pin's at the two ends of the last bracket. A step is
* decided by the sign of Q - QB at the end of the run. Near the threshold the
* cell can still be regenerating then, which is counted as metastable. Such a
* step counts as undecided when it lies more than 1 ps from the threshold that
* the bisection ends at, and so does a first bracket whose ends do not decide
* apart.
let k = 0
while const.k < 2
  if const.k eq 0
    alterparam tfirst = -100e-12
  else
    alterparam tfirst = 100e-12
  end
  let lo = -const.reach
  let hi = const.reach
  let pin_lo = 0
  let pin_hi = 0
  let stalls = vector(const.steps + 2)
  let stalled = 0
  let n = -2
  while const.n < const.steps
    if const.n eq -2
      let at = const.lo
    else
      if const.n eq -1
        let at = const.hi
      else
        let at = (const.lo + const.hi) / 2
      end
    end
    alterparam tdelta = $&const.at
    reset
    tran 1p 3.25n 0 5p
    let half = v(vdd)[0] / 2
    let split = (v(q)[length(v(q)) - 1] - v(qb)[length(v(qb)) - 1]) / v(vdd)[0]
    if abs(split) < 0.8
      let const.metastable = const.metastable + 1
      let const.stalls[const.stalled] = const.at
      let const.stalled = const.stalled + 1
    end
    meas tran t_d when v(d)=$&half fall=1 td=2.2n
    meas tran t_clk when v(clk)=$&half fall=1 td=2.2n
    let pin = t_clk - t_d
    if const.n eq -2
      let const.pin_lo = pin
      if split > 0
        let const.undecided = const.undecided + 1
      end
    else
      if const.n eq -1
        let const.pin_hi = pin
        if split < 0
          let const.undecided = const.undecided + 1
        end
      else
        if split > 0
          let const.hi = const.at
          let const.pin_hi = pin
        else
          let const.lo = const.at
          let const.pin_lo = pin
        end
      end
    end
    let const.n = const.n + 1
  end
  setplot const
  let j = 0
  while const.j < const.stalled
    if abs(const.stalls[const.j] - (const.lo + const.hi) / 2) > 1e-12
      let const.undecided = const.undecided + 1
    end
    let const.j = const.j + 1
  end
  let const.offsets[const.k] = (const.pin_lo + const.pin_hi) / 2
  let const.thresholds[const.k] = (const.lo + const.hi) / 2
  let const.k = const.k + 1
end
setplot const
let offset_ps = 1e12 * mean(const.offsets)
let hysteresis_ps = 1e12 * (const.offsets[1] - const.offsets[0]) / 2

* DECISION, ENERGY AND PINS
* Each run sets Q in the first conversion and decides in the second, on
* either side of the threshold found after the same first Q. The first two
* runs decide td/2 from the threshold with Q changing, timed from the CLK
* line node, and also time the line element that drives that node, because a
* falling tap's edge leaves the line one element ahead of the rising tap
* after it. The next two change Q at 10 ps and give the energy of a change
* and the pin charge over the falling edge, the last two repeat the first
* decision at 10 ps for the energy of a hold. The energy is drawn from VPWR
* and VPB over one period of the second conversion.
let cases = vector(6)
let cases[0] = const.td_half
let cases[1] = -const.td_half
let cases[2] = 10e-12
let cases[3] = -10e-12
let cases[4] = 10e-12
let cases[5] = -10e-12
* A measure that fails, or a decision run that does not end with Q and QB at
* the rails the inputs ask for, leaves its entry at 1 s, 1 J or 1 F, so the
* figure built on it fails its row rather than passing.
let times = vector(2) * 0 + 1
let energies = vector(4) * 0 + 1
let pins_d = vector(2) * 0 + 1
let pins_clk = vector(2) * 0 + 1
let elements = vector(2)
let k = 0
while const.k < 6
  if (const.cases[const.k] > 0) eq (const.k < 4)
    alterparam tfirst = -100e-12
    let at = const.thresholds[0] + const.cases[const.k]
  else
    alterparam tfirst = 100e-12
    let at = const.thresholds[1] + const.cases[const.k]
  end
  alterparam tdelta = $&at
  reset
  if const.k < 2
    tran 1p 3.25n 0 5p
  else
    tran 1p 4.4n 0 5p
  end
  let half = v(vdd)[0] / 2
  if const.k < 2
    if const.cases[const.k] > 0
      meas tran t_q when v(q)=$&half rise=1 td=2.2n
    else
      meas tran t_q when v(q)=$&half fall=1 td=2.2n
    end
    meas tran t_clk when v(clk)=$&half fall=1 td=2.2n
    meas tran t_element trig v(clk_in) val=$&half rise=1 td=2.2n targ v(clk_node) val=$&half fall=1 td=2.2n
    let const.elements[const.k] = t_element
  else
    meas tran charge integ i(vpwr) from=2.2n to=4.2n
    meas tran charge_pb integ i(vpb) from=2.2n to=4.2n
  end
  let split = (v(q)[length(v(q)) - 1] - v(qb)[length(v(qb)) - 1]) / v(vdd)[0]
  if split * const.cases[const.k] > 0.8 * abs(const.cases[const.k])
    if const.k < 2
      let const.times[const.k] = t_q - t_clk
    else
      let const.energies[const.k - 2] = -(charge + charge_pb) * v(vdd)[0]
    end
  end
  if const.k > 1 and const.k < 4
    meas tran charge_d integ i(vd_pin) from=2.2n to=3.2n
    meas tran charge_clk integ i(vc_pin) from=2.2n to=3.2n
    let const.pins_d[const.k - 2] = abs(charge_d) / v(vdd)[0]
    let const.pins_clk[const.k - 2] = abs(charge_clk) / v(vdd)[0]
  end
  let const.k = const.k + 1
end
setplot const
let t_decide_half_td_ps = 1e12 * vecmax(const.times)
let element_ps = 1e12 * mean(const.elements)
let t_decide_less_element_ps = t_decide_half_td_ps - element_ps
let e_change_fj = 1e15 * vecmax(const.energies[0,1])
let e_hold_fj = 1e15 * vecmax(const.energies[2,3])
let e_tone_fj = (5.8 * e_change_fj + 9.2 * e_hold_fj) / 15
let cin_d_ff = 1e15 * vecmax(const.pins_d)
let cin_clk_ff = 1e15 * vecmax(const.pins_clk)

* An undecided run leaves the offset unprinted, so its rows fail.
if const.undecided eq 0
  print offset_ps hysteresis_ps
end
print undecided metastable td_ps t_decide_half_td_ps element_ps t_decide_less_element_ps e_change_fj e_hold_fj e_tone_fj cin_d_ff cin_clk_ff i_pd_na
.endc
.end
