* saff time offset, the short form for the spread under mismatch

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

.control
* One simulator thread a run; ngspice starts two by default.
set num_threads=1

* Vectors that outlive a run are kept in the const plot.
setplot const
let steps = 7
let reach = 6.4e-12
let undecided = 0
let metastable = 0
let offsets = vector(2)

* TIME OFFSET
* Bisection on the source delay, once after Q = 0 and once after Q = 1, to a
* bracket of 0.1 ps. The offset is read at the pins: the CLK pin's crossing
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
  let const.k = const.k + 1
end
setplot const
let offset_ps = 1e12 * mean(const.offsets)

* An undecided run leaves the offset unprinted, so its row fails.
if const.undecided eq 0
  print offset_ps
end
print undecided metastable
.endc
.end
