* csinv_n delay tuning and idle current

* SUPPLIES
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 200p 40p 40p 2960p 6n)

* FULL CONTROL
vbn_full bn_full 0 {vdd}
xdrive_full in a_full bn_full vdd 0 vdd csinv_n
xdut_full a_full y_full bn_full vdd 0 vdd csinv_n
xload_full y_full z_full bn_full vdd 0 vdd csinv_n

* WEAKEST CONTROL
* VBN stops at 0.95 V, where the bias keeps its temperature spread small.
vbn_weak bn_weak 0 0.95
xdrive_weak in a_weak bn_full vdd 0 vdd csinv_n
xdut_weak a_weak y_weak bn_weak vdd 0 vdd csinv_n
xload_weak y_weak z_weak bn_weak vdd 0 vdd csinv_n

* IDLE, STARVING DEVICE OFF
vidle_low idle_low 0 0
vidle_high idle_high 0 {vdd}
vpwr_low pwr_low 0 {vdd}
vpwr_high pwr_high 0 {vdd}
xidle_low idle_low out_low 0 pwr_low 0 pwr_low csinv_n
xidle_high idle_high out_high 0 pwr_high 0 pwr_high csinv_n

.control
* One simulator thread a run; ngspice starts two by default.
set num_threads=1
op
let i_low = -i(vpwr_low)
let i_high = -i(vpwr_high)
let i_idle = 1e9 * (i_low > i_high ? i_low : i_high)
set idle = $&i_idle

* Only the falling output is starved.
tran 5p 6n 0 100p
let half = v(vdd)[0] / 2
meas tran fall_full trig v(a_full) val=$&half rise=1 targ v(y_full) val=$&half fall=1
meas tran fall_weak trig v(a_weak) val=$&half rise=1 targ v(y_weak) val=$&half fall=1
let tpd_full_ps = 1e12 * fall_full
let tpd_weak_ps = 1e12 * fall_weak
let tune_ratio = tpd_weak_ps / tpd_full_ps
let i_idle_na = $idle

print tpd_full_ps tpd_weak_ps tune_ratio i_idle_na
.endc
.end
