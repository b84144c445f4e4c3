* saff time offset, hysteresis, decision times, energy and power-down current

* SUPPLIES
vdd vdd 0 {vdd}
vpwr pwr 0 {vdd}
vpb pb 0 {vdd}

* EDGES
* Two conversions a run, 2 ns apart. The first sets Q to a known value, the
* second is measured. tfirst and tdelta are the delays of the CLK edge after
* the D edge at the sources in the two conversions.
.param tfirst=-100p tdelta=0
vd d_src 0 pwl(0 0 0.3n 0 0.34n {vdd} 1.3n {vdd} 1.34n 0 2.3n 0 2.34n {vdd} 3.3n {vdd} 3.34n 0)
vc clk_src 0 pwl(0 0 {0.3n+tfirst} 0 {0.34n+tfirst} {vdd} 1.3n {vdd} 1.34n 0
+ {2.3n+tdelta} 0 {2.34n+tdelta} {vdd} 3.3n {vdd} 3.34n 0)

* TAP BUFFERS
* Each input comes through two inverters of the size expected for the tap
* buffers of the Vernier line (1/2 um), so the edges at the pins have the
* slope the line will give them.
xd1n d_b d_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xd1p d_b d_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xd2n d d_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xd2p d d_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xc1n clk_b clk_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xc1p clk_b clk_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xc2n clk clk_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xc2p clk clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15

* DEVICE UNDER TEST
* Q and QB each drive an inverter, which stands for the re-clocking flip-flop.
xdut d clk q qb pwr 0 pb saff
xqn q_load q 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xqp q_load q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xqbn qb_load qb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xqbp qb_load qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15

* POWER-DOWN
* Precharged with D and CLK low and VPWR held at VGND, as the clamp of adc4
* holds it.
vpwr_pd pwr_pd 0 0
vpb_pd pb_pd 0 {vdd}
xpd 0 0 q_pd qb_pd pwr_pd 0 pb_pd saff

.control
* One simulator thread a run; ngspice starts two by default.
set num_threads=1
op
let i_pd = 1e9 * (abs(i(vpwr_pd)) + abs(i(vpb_pd)))

* Vectors that outlive a run are kept in the const plot.
setplot const
let i_pd_na = op1.i_pd
let steps = 8
let reach = 6.4e-12
let undecided = 0
let metastable = 0
let offsets = vector(2)
let thresholds = vector(2)

* TIME OFFSET
* Bisection on the source delay, once after Q = 0 and once after Q = 1, to a
* bracket of 0.05 ps. The offset is read at the pins: the CLK pin's crossing
* after the D pin's at the two ends of the last bracket. A step is decided by
* the sign of Q - QB at the end of the run. Near the threshold the cell can
* still be regenerating then, which is counted as metastable. Such a step
* counts as undecided when it lies more than 1 ps from the threshold that the
* bisection ends at, and so does a first bracket whose ends do not decide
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
    meas tran t_d when v(d)=$&half rise=1 td=2.2n
    meas tran t_clk when v(clk)=$&half rise=1 td=2.2n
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

* DECISION TIME AND ENERGY
* Each run flips Q, at 1 ps and 10 ps on either side of the threshold found
* after the same Q: D first after Q = 0, CLK first after Q = 1. The 10 ps runs
* give the energy drawn from VPWR and VPB over one period of the second
* conversion. The last two runs flip Q at 5 ps in the same way and are timed
* from clk_src, the STOP tap node ahead of the CLK buffer, because the
* re-clocking rank takes its clock from that node.
let cases = vector(6)
let cases[0] = 1e-12
let cases[1] = -1e-12
let cases[2] = 10e-12
let cases[3] = -10e-12
let cases[4] = 5e-12
let cases[5] = -5e-12
* A measure that fails, or a decision run that does not end with Q and QB at
* the rails the inputs ask for, leaves its entry at 1 s or 1 J, so the figure
* built on it fails its row rather than passing.
let times = vector(4) * 0 + 1
let taps = vector(2) * 0 + 1
let energies = vector(2) * 0 + 1
let k = 0
while const.k < 6
  if const.cases[const.k] > 0
    alterparam tfirst = -100e-12
    let at = const.thresholds[0] + const.cases[const.k]
  else
    alterparam tfirst = 100e-12
    let at = const.thresholds[1] + const.cases[const.k]
  end
  alterparam tdelta = $&at
  reset
  if const.k eq 2 or const.k eq 3
    tran 1p 4.4n 0 5p
    meas tran charge integ i(vpwr) from=2.2n to=4.2n
    meas tran charge_pb integ i(vpb) from=2.2n to=4.2n
    let const.energies[const.k - 2] = -(charge + charge_pb) * v(vdd)[0]
  else
    tran 1p 3.25n 0 5p
  end
  let half = v(vdd)[0] / 2
  if const.cases[const.k] > 0
    meas tran t_q when v(q)=$&half rise=1 td=2.2n
  else
    meas tran t_q when v(q)=$&half fall=1 td=2.2n
  end
  let split = (v(q)[length(v(q)) - 1] - v(qb)[length(v(qb)) - 1]) / v(vdd)[0]
  if split * const.cases[const.k] > 0.8 * abs(const.cases[const.k])
    if const.k < 4
      meas tran t_clk when v(clk)=$&half rise=1 td=2.2n
      let const.times[const.k] = t_q - t_clk
    else
      meas tran t_tap when v(clk_src)=$&half rise=1 td=2.2n
      let const.taps[const.k - 4] = t_q - t_tap
    end
  end
  let const.k = const.k + 1
end
setplot const
let t_decide_1ps_ps = 1e12 * vecmax(const.times[0,1])
let t_decide_10ps_ps = 1e12 * vecmax(const.times[2,3])
let t_decide_5ps_tap_ps = 1e12 * vecmax(const.taps)
let e_flip_fj = 1e15 * vecmax(const.energies)

* An undecided run leaves the offset unprinted, so its rows fail.
if const.undecided eq 0
  print offset_ps hysteresis_ps
end
print undecided metastable t_decide_1ps_ps t_decide_10ps_ps t_decide_5ps_tap_ps e_flip_fj i_pd_na
.endc
.end
