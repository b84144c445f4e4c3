* mirror wake-up after EN rises

* SUPPLIES
vdd vdd 0 {vdd}
vpwr pwr 0 {vdd}
vpb pb 0 {vdd}

* ENABLE
* The DC value holds EN high for the operating points. The waveform starts it
* low for the transient.
ven en 0 dc {vdd} pwl(0 0 1n 0 1.02n {vdd})

* REFERENCE
* 15 uA, the least at which units of 15/5 um hold the mismatch row; the two
* output units then give 30 uA. The source runs out of headroom within about
* 0.1 V of VDD, as a pfet source does, so IREF rests near VDD while the pass
* gate is off instead of being forced to kilovolts.
.param iref=15u
bref vdd ref_src i = {iref} * tanh(max(v(vdd) - v(ref_src), 0) / 0.03)
vref ref_src iref 0

* DEVICE UNDER TEST
vout iout 0 {vdd/2}
xdut iref iout en pwr 0 pb mirror

.control
* One simulator thread a run; ngspice starts two by default.
set num_threads=1

* MATCHING POINT
* IOUT is held at the reference's drain voltage, read from a first operating
* point, as in the mirror bench.
op
let matching = v(xdut.gate)
alter vout dc = $&matching
op
let top = v(vdd)
setplot const
let top = op2.top
let matching_v = op1.matching
let i_final = -op2.i(vout)

* WAKE-UP
* EN rises at 1 ns with IOUT at the matching point. The settling time
* runs from EN at half the supply to the last time the output current leaves
* the 1 % band around its enabled operating point. A run that ends outside
* the band leaves the figure at 1 s, so its row fails. The largest step is
* 10 ps: at 50 ps the output current drifts by about 1 % for 100 ns after it
* has settled, which no finer step shows.
let t_settle_ns = 1e9
tran 2p 201n 0 10p
let half = const.top / 2
let band = abs(-i(vout) / const.i_final - 1)
meas tran t_en when v(en)=$&half rise=1
meas tran t_in when band=0.01 cross=last
if band[length(band) - 1] <= 0.01
  let const.t_settle_ns = 1e9 * (t_in - t_en)
end
setplot const

print t_settle_ns
.endc
.end
