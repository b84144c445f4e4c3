* mirror reference current of the tallest reference stacks, pfet and nfet cascode

* SUPPLIES
vdd vdd 0 {vdd}
vpwr pwr 0 {vdd}
vpb pb 0 {vdd}
ven en 0 {vdd}

* REFERENCES
* 1 uA. The pfet mirror's reference is sunk from IREF by a source that runs
* out of headroom within about 0.1 V of VGND, the nfet cascode's is sourced
* into IREF by one that runs out within about 0.1 V of VDD, so each IREF may
* go as near its far rail as a real source lets it.
.param iref=1u
bsink pfet_snk 0 i = {iref} * tanh(max(v(pfet_snk), 0) / 0.03)
vref_pfet pfet_iref pfet_snk 0
bsource vdd cas_src i = {iref} * tanh(max(v(vdd) - v(cas_src), 0) / 0.03)
vref_cascode cas_src cas_iref 0

* DEVICES UNDER TEST
* IOUT of each is held at its reference's top gate voltage, read from a first
* operating point.
vout_pfet pfet_out 0 {vdd/2}
vout_cascode cas_out 0 {vdd/2}
xpfet pfet_iref pfet_out en pwr 0 pb mirror_pfet
xcascode cas_iref cas_out en pwr 0 pb mirror_cascode

.control
* One simulator thread a run; ngspice starts two by default.
set num_threads=1
op
let top_pfet = v(xpfet.gate)
let top_cascode = v(xcascode.cgate)
alter vout_pfet dc = $&top_pfet
alter vout_cascode dc = $&top_cascode
op
let i_ref_pfet_pct = 100 * i(vref_pfet) / 1u
let i_ref_cascode_pct = 100 * i(vref_cascode) / 1u
let v_iref_pfet_v = v(pfet_iref)
let v_iref_cascode_v = v(cas_iref)
print i_ref_pfet_pct i_ref_cascode_pct v_iref_pfet_v v_iref_cascode_v
.endc
.end
