* saff time offset against voltage offset, with ideal ramps on both pins

* SUPPLIES
vdd vdd 0 {vdd}
vpwr pwr 0 {vdd}
vpb pb 0 {vdd}

* RAMPS
* Linear ramps of 40 ps on both pins, so the slope at the sampling instant is
* VDD / 40 ps whenever it falls. D carries a series offset vx.
.param tfirst=-100p tdelta=0 vx=0
vd d_ramp 0 pwl(0 0 0.3n 0 0.34n {vdd} 1.3n {vdd} 1.34n 0 2.3n 0 2.34n {vdd} 3.3n {vdd} 3.34n 0)
vx d d_ramp {vx}
vc clk 0 pwl(0 0 {0.3n+tfirst} 0 {0.34n+tfirst} {vdd} 1.3n {vdd} 1.34n 0
+ {2.3n+tdelta} 0 {2.34n+tdelta} {vdd} 3.3n {vdd} 3.34n 0)
xdut d clk q qb pwr 0 pb saff

.control
* One simulator thread a run; ngspice starts two by default.
set num_threads=1
setplot const
let toffset = 0
let vos = 0
let undecided = 0
let supply = 0

* Bisection on the CLK delay with vx = 0, then on vx with the ramps together.
* Both start after a decision for CLK, so Q is 0 before each measured one.
let k = 0
while const.k < 2
  if const.k eq 0
    let lo = -12.8e-12
    let hi = 12.8e-12
  else
    let lo = -0.0512
    let hi = 0.0512
  end
  let n = 0
  while const.n < 10
    let at = (const.lo + const.hi) / 2
    if const.k eq 0
      alterparam tdelta = $&const.at
      alterparam vx = 0
    else
      alterparam tdelta = 0
      alterparam vx = $&const.at
    end
    reset
    tran 1p 3.25n 0 2p
    let const.supply = v(vdd)[0]
    let q_end = v(q)[length(v(q)) - 1] / v(vdd)[0]
    if q_end > 0.1 and q_end < 0.9
      let const.undecided = const.undecided + 1
    end
    if q_end > 0.5
      let const.hi = const.at
    else
      let const.lo = const.at
    end
    let const.n = const.n + 1
  end
  if const.k eq 0
    let const.toffset = (const.lo + const.hi) / 2
  else
    let const.vos = (const.lo + const.hi) / 2
  end
  let const.k = const.k + 1
end

setplot const
let toffset_ps = 1e12 * toffset
let vos_mv = 1000 * vos
let slope_mv_per_ps = 1000 * supply / 40
print toffset_ps vos_mv slope_mv_per_ps undecided
.endc
.end
