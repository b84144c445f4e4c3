* saff regeneration time constant from the latch nodes at the balance point

* D and CLK held high keep both input devices on with no precharge, and the operating
* point is the balance point where out_d and out_c are equal.
vdd vdd 0 {vdd}
xdut vdd vdd q qb vdd 0 vdd saff

.control
* One simulator thread a run; ngspice starts two by default.
set num_threads=1
op
let gm_n = @m.xdut.xnlatch_d.msky130_fd_pr__nfet_01v8[gm]
let gm_p = @m.xdut.xplatch_d.msky130_fd_pr__pfet_01v8[gm]

* OUT NODE CAPACITANCE
* Junction and overlap capacitance of the drains on out_d, and the whole gate
* capacitance of the gates on it.
let c_drain = @m.xdut.xnlatch_d.msky130_fd_pr__nfet_01v8[capbd] + @m.xdut.xnlatch_d.msky130_fd_pr__nfet_01v8[cgdo]
let c_drain = c_drain + @m.xdut.xplatch_d.msky130_fd_pr__pfet_01v8[capbd] + @m.xdut.xplatch_d.msky130_fd_pr__pfet_01v8[cgdo]
let c_drain = c_drain + @m.xdut.xpcharge_d.msky130_fd_pr__pfet_01v8[capbd] + @m.xdut.xpcharge_d.msky130_fd_pr__pfet_01v8[cgdo]
let c_gate = @m.xdut.xnlatch_c.msky130_fd_pr__nfet_01v8[cgg] + @m.xdut.xplatch_c.msky130_fd_pr__pfet_01v8[cgg]
let c_gate = c_gate + @m.xdut.xninvert_d.msky130_fd_pr__nfet_01v8[cgg] + @m.xdut.xpinvert_d.msky130_fd_pr__pfet_01v8[cgg]
let c_gate = c_gate + @m.xdut.xpdrive_d.msky130_fd_pr__pfet_01v8[cgg]

let v_balance = v(xdut.out_d)
let v_split_mv = 1000 * (v(xdut.out_d) - v(xdut.out_c))
let c_out_ff = 1e15 * (c_drain + c_gate)
let gm_us = 1e6 * (gm_n + gm_p)
let tau_hand_ps = 1e12 * (c_drain + c_gate) / (gm_n + gm_p)
print v_balance v_split_mv c_out_ff gm_us tau_hand_ps
.endc
.end
