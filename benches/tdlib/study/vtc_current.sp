* vtc_pair half cell: discharge current and sharpening threshold for the span hand calculation

* DISCHARGE PATH
* Two input fingers and the bias device of one half, the clock nfet on, the
* ramp node held at the mean of its swing from VDD to the sharpening threshold
* (0.77 V at tt, from the dc sweep below).
vdd vdd 0 1.8
vramp ramp 0 1.29
vlow in_low 0 0.90
vhigh in_high 0 1.00
xclk_low ramp_low vdd tail_low 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15
xin1_low tail_low in_low 0 0 sky130_fd_pr__nfet_01v8 w=7 l=1
xin2_low tail_low in_low 0 0 sky130_fd_pr__nfet_01v8 w=7 l=1
xbias_low tail_low vdd foot_low 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2
xen_low foot_low vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
vsense_low ramp ramp_low 0
xclk_high ramp_high vdd tail_high 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15
vsense_high ramp ramp_high 0
xin1_high tail_high in_high 0 0 sky130_fd_pr__nfet_01v8 w=7 l=1
xin2_high tail_high in_high 0 0 sky130_fd_pr__nfet_01v8 w=7 l=1
xbias_high tail_high vdd foot_high 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2
xen_high foot_high vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15

* SHARPENING INVERTER
vsharp sharp_in 0 0.9
xsharp_n sharp sharp_in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1
xsharp_p sharp sharp_in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.8

.control
op
print i(vsense_low) i(vsense_high)
dc vsharp 0.5 1.5 1m
meas dc threshold when v(sharp)=0.9 fall=1
.endc
.end
