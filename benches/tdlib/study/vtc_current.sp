* vtc_pair half cell: discharge current, ramp capacitance and sharpening threshold for the span hand calculation

* DISCHARGE PATH
* Two input fingers, the bias and enable devices of one half and the clock
* nfet on, the ramp node held at 1.29 V, the mean of its swing from VDD to the
* sharpening threshold.
vdd vdd 0 1.8
vramp ramp 0 1.29
vlow in_low 0 0.90
vhigh in_high 0 1.00
vsense_low ramp ramp_low 0
vsense_high ramp ramp_high 0
xclk_low ramp_low vdd tail_low 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15
xin1_low tail_low in_low 0 0 sky130_fd_pr__nfet_01v8 w=5.5 l=1.5
xin2_low tail_low in_low 0 0 sky130_fd_pr__nfet_01v8 w=5.5 l=1.5
xbias_low tail_low vdd foot_low 0 sky130_fd_pr__nfet_01v8 w=0.6 l=2
xen_low foot_low vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xclk_high ramp_high vdd tail_high 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15
xin1_high tail_high in_high 0 0 sky130_fd_pr__nfet_01v8 w=5.5 l=1.5
xin2_high tail_high in_high 0 0 sky130_fd_pr__nfet_01v8 w=5.5 l=1.5
xbias_high tail_high vdd foot_high 0 sky130_fd_pr__nfet_01v8 w=0.6 l=2
xen_high foot_high vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15

* RAMP LOAD
* The sharpening inverter and the clock pfet at the same ramp voltage.
xsharp_n sharp ramp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2
xsharp_p sharp ramp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
xclock_p ramp 0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
vsharp sharp 0 0.9

* SHARPENING THRESHOLD
vsweep sweep_in 0 0.9
xsweep_n sweep sweep_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2
xsweep_p sweep sweep_in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5

.control
* One simulator thread a run; ngspice starts two by default.
set num_threads=1
op
print i(vsense_low) i(vsense_high)
print @m.xsharp_n.msky130_fd_pr__nfet_01v8[cgg] @m.xsharp_p.msky130_fd_pr__pfet_01v8[cgg]
print @m.xclk_low.msky130_fd_pr__nfet_01v8[cdd] @m.xclk_low.msky130_fd_pr__nfet_01v8[capbd]
print @m.xclock_p.msky130_fd_pr__pfet_01v8[cdd] @m.xclock_p.msky130_fd_pr__pfet_01v8[capbd]
dc vsweep 0.3 1.5 1m
meas dc threshold when v(sweep)=0.9 fall=1
.endc
.end
