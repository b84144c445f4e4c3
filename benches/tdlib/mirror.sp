* mirror current ratio, output compliance and idle current

* SUPPLIES
vdd vdd 0 {vdd}
vpwr pwr 0 {vdd}
vpb pb 0 {vdd}

* ENABLE
ven en 0 {vdd}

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
* point, so the ratio carries no error from the drain voltage difference.
op
let matching = v(xdut.gate)
alter vout dc = $&matching
op
let gain = -i(vout) / i(vref)
let top = v(vdd)
setplot const
let top = op2.top
let matching_v = op1.matching
let gain_match = op2.gain
let i_final = -op2.i(vout)
* ratio 2, the default instance
let ratio_err_pct = 100 * (gain_match / 2 - 1)

* COMPLIANCE
* The window is walked out from the sweep point nearest the matching point
* while the ratio stays within 1 % of its value there, in 5 mV steps. A
* matching point outside its own band leaves the window inverted.
let step = 5e-3
let v_low_v = 1
let v_high_v = 0
dc vout 0 $&const.top $&const.step
let gain_sweep = -i(vout) / i(vref)
let off = abs(gain_sweep / const.gain_match - 1)
let last = length(off) - 1
let centre = floor(const.matching_v / const.step + 0.5)
let low = centre
let high = centre
while low > 0
  if off[low - 1] > 0.01
    break
  end
  let low = low - 1
end
while high < last
  if off[high + 1] > 0.01
    break
  end
  let high = high + 1
end
if off[centre] <= 0.01
  let const.v_low_v = low * const.step
  let const.v_high_v = high * const.step
end
setplot const
let compliance_v = v_high_v - v_low_v

* IDLE
* EN low with IOUT held at VDD/2, above the 0.43 to 0.66 V at which a pfet
* replica load rests, so the output units see more drain bias than in use.
alter ven dc = 0
alter vout dc = $&const.top / 2
op
setplot const
let i_off_supply_na = 1e9 * (abs(op3.i(vpwr)) + abs(op3.i(vpb)))
let i_off_iout_na = 1e9 * abs(op3.i(vout))
let i_off_iref_na = 1e9 * abs(op3.i(vref))
let i_off_na = i_off_supply_na + i_off_iout_na

print ratio_err_pct matching_v compliance_v v_low_v v_high_v i_off_na
print i_off_supply_na i_off_iout_na i_off_iref_na
.endc
.end
