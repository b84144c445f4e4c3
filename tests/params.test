package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch -exact $auto_path [file join $root tdlib]] < 0} {
    lappend auto_path [file join $root tdlib]
}
package require tdlib

# A generator of the test's own, for the pair rule that no primitive uses yet.
namespace eval tdlib::pairtest {
    proc defaults {} {dict create fingers 2 kit sky130A}
    proc rules {} {dict create fingers {pair 8} kit kit}
}

proc reason {generator params} {
    if {[catch {tdlib::check $generator $params} message]} {
        return $message
    }
    return accepted
}

# Error code and views of a refused set, emitted into a folder of its own.
proc refusal {generator params} {
    set saved $tdlib::build
    set tdlib::build [tcltest::makeDirectory refused]
    try {
        set code [catch {tdlib::emit cell $generator $params} message options]
        list $code [dict get $options -errorcode] [glob -nocomplain -directory $tdlib::build *]
    } finally {
        set tdlib::build $saved
        tcltest::removeDirectory refused
    }
}

# DEFAULTS
test params-defaults-1 {every primitive accepts its own defaults} -body {
    lmap generator {csinv guard vtc_pair saff mirror vdcell} {
        expr {[catch {tdlib::check $generator {}}] ? "$generator rejected" : "ok"}
    }
} -result {ok ok ok ok ok ok}

# UNKNOWN KEY
test params-unknown-1 {an unknown key stops the generator} -body {
    reason csinv {wn 1.0 width 2.0}
} -result {tdlib: csinv: unknown parameter width}

test params-unknown-2 {a list that is not key value pairs stops it} -body {
    reason csinv {wn}
} -result {tdlib: csinv: parameters are not a list of key value pairs}

test params-unknown-4 {a garbled list is refused with the TDLIB code} -body {
    set code [catch {tdlib::check csinv "\{wn 1"} message options]
    list $code $message [dict get $options -errorcode]
} -result {1 {tdlib: csinv: parameters are not a list of key value pairs} {TDLIB csinv}}

test params-unknown-3 {an unknown generator is named} -body {
    reason nosuch {}
} -result {tdlib: nosuch: no such generator}

# WIDTHS AND LENGTHS
test params-width-1 {the last width under the kit minimum is refused} -body {
    reason csinv {wn 0.41}
} -result {tdlib: csinv: wn 0.41 is under the nfet minimum of 0.42 um}

test params-width-2 {the minimum width itself is accepted} -body {
    reason csinv {wn 0.42 wp_starve 0.42}
} -result accepted

test params-width-3 {a pfet length under the minimum is refused} -body {
    reason csinv {lp_starve 0.14}
} -result {tdlib: csinv: lp_starve 0.14 is under the pfet minimum of 0.15 um}

test params-width-4 {a width that is not a number is refused} -body {
    reason csinv {wn wide}
} -result {tdlib: csinv: wn wide is not a plain decimal number of um}

test params-width-5 {a ring narrower than its li is refused} -body {
    reason guard {width 0.165}
} -result {tdlib: guard: width 0.165 is under the least of 0.17 um}

test params-width-6 {the minimum length is accepted} -body {
    reason csinv {ln 0.15 lp 0.15 ln_starve 0.15 lp_starve 0.15}
} -result accepted

# MAXIMA
test params-max-1 {the largest width is accepted} -body {
    reason csinv {wn 20 wp 20.00 wn_starve 20 wp_starve 20}
} -result accepted

test params-max-2 {one grid step over the largest width is refused} -body {
    reason csinv {wp 20.01}
} -result {tdlib: csinv: wp 20.01 is over the pfet maximum of 20 um}

test params-max-3 {the largest length is accepted} -body {
    reason csinv {ln 5 lp 5 ln_starve 5 lp_starve 5}
} -result accepted

test params-max-4 {one grid step over the largest length is refused} -body {
    reason csinv {ln_starve 5.01}
} -result {tdlib: csinv: ln_starve 5.01 is over the nfet maximum of 5 um}

test params-max-5 {the widest ring is accepted, one step wider is refused} -body {
    list [reason guard {width 1.0}] [reason guard {width 1.005}]
} -result {accepted {tdlib: guard: width 1.005 is over the most of 1.0 um}}

test params-max-6 {the largest ring inside is accepted, one step larger is refused} -body {
    list [reason guard {inner_width 200 inner_height 200}] [reason guard {inner_height 200.005}]
} -result {accepted {tdlib: guard: inner_height 200.005 is over the most of 200 um}}

test params-max-7 {a thousand micrometres is refused for every size rule} -body {
    list [reason csinv {wn 1000}] [reason csinv {ln 1000}] [reason guard {width 1000}]
} -result {{tdlib: csinv: wn 1000 is over the nfet maximum of 20 um} {tdlib: csinv: ln 1000 is over the nfet maximum of 5 um} {tdlib: guard: width 1000 is over the most of 1.0 um}}

# NUMBER FORMS
test params-form-1 {values that are not finite are refused} -body {
    lmap value {NaN nan Inf -Inf inf} {reason csinv [list wn $value]}
} -result {{tdlib: csinv: wn NaN is not a plain decimal number of um} {tdlib: csinv: wn nan is not a plain decimal number of um} {tdlib: csinv: wn Inf is not a plain decimal number of um} {tdlib: csinv: wn -Inf is not a plain decimal number of um} {tdlib: csinv: wn inf is not a plain decimal number of um}}

test params-form-2 {whitespace around a number is refused} -body {
    list [reason csinv [list wn "1.0 "]] [reason csinv [list wn " 1.0"]]
} -result {{tdlib: csinv: wn 1.0  is not a plain decimal number of um} {tdlib: csinv: wn  1.0 is not a plain decimal number of um}}

test params-form-3 {hexadecimal, signed, exponent and bare-point forms are refused} -body {
    lmap value {0x1 +1 .5 1. 1e0 01 -1} {
        expr {[string match {*is not a plain decimal number of um} [reason csinv [list wn $value]]]}
    }
} -result {1 1 1 1 1 1 1}

test params-form-4 {a plain decimal with trailing zeros is accepted} -body {
    reason csinv {wn 1.500 ln 0.150}
} -result accepted

test params-form-5 {counts take plain whole numbers only} -body {
    lmap value {0x2 02 2.0 " 2" +2} {reason pairtest [list fingers $value]}
} -result {{tdlib: pairtest: fingers 0x2 is not a positive whole number} {tdlib: pairtest: fingers 02 is not a positive whole number} {tdlib: pairtest: fingers 2.0 is not a positive whole number} {tdlib: pairtest: fingers  2 is not a positive whole number} {tdlib: pairtest: fingers +2 is not a positive whole number}}

test params-form-6 {a count over its most is refused, the most itself accepted} -body {
    list [reason pairtest {fingers 8}] [reason pairtest {fingers 10}]
} -result {accepted {tdlib: pairtest: fingers 10 is over the most of 8}}

# DUPLICATE KEYS
test params-duplicate-1 {a key given twice is refused, whatever the values} -body {
    list [reason csinv {wn 1 wn 2}] [reason csinv {wn 2 wn 1}] [reason csinv {wn 1 wn 1}]
} -result {{tdlib: csinv: parameter wn is given twice} {tdlib: csinv: parameter wn is given twice} {tdlib: csinv: parameter wn is given twice}}

# GRID
test params-grid-1 {a device width one grid step of 5 nm off the 0.01 um grid is refused} -body {
    reason csinv {wn 1.005}
} -result {tdlib: csinv: wn 1.005 is off the 0.01 um grid of device sizes}

test params-grid-2 {a device width on the next 0.01 um step is accepted} -body {
    reason csinv {wn 1.01}
} -result accepted

test params-grid-3 {a device length between grid points is refused} -body {
    list [reason csinv {lp 0.665}] [reason csinv {ln_starve 0.195}]
} -result {{tdlib: csinv: lp 0.665 is off the 0.01 um grid of device sizes} {tdlib: csinv: ln_starve 0.195 is off the 0.01 um grid of device sizes}}

test params-grid-5 {a width a picometre off the grid is refused, not rounded} -body {
    list [reason csinv {wn 1.000000001}] [reason csinv {wn 1.000001}] [reason csinv {wn 1.0100000}]
} -result {{tdlib: csinv: wn 1.000000001 is off the 0.01 um grid of device sizes} {tdlib: csinv: wn 1.000001 is off the 0.01 um grid of device sizes} accepted}

test params-grid-4 {other dimensions keep the 5 nm grid} -body {
    list [reason guard {width 0.175}] [reason guard {width 0.171}]
} -result {accepted {tdlib: guard: width 0.171 is off the 0.005 um grid}}

# KIT
test params-kit-1 {a kit that is not known is refused} -body {
    reason csinv {kit nokit}
} -result {tdlib: csinv: unknown kit nokit}

# CHOICES AND COUNTS
test params-choice-1 {a starving side that does not exist is refused} -body {
    reason csinv {starve top}
} -result {tdlib: csinv: starve must be one of both, n, p, not top}

test params-pair-1 {an odd count where a pair is needed is refused} -body {
    reason pairtest {fingers 3}
} -result {tdlib: pairtest: fingers 3 is odd where a pair is needed}

test params-pair-2 {an even count is accepted} -body {
    reason pairtest {fingers 4}
} -result accepted

test params-pair-3 {a count of zero is refused} -body {
    reason pairtest {fingers 0}
} -result {tdlib: pairtest: fingers 0 is not a positive whole number}

# EMIT DRAWS NOTHING ON A BAD PARAMETER
test params-emit-1 {emit stops before any view is written} -setup {
    set saved $tdlib::build
    set tdlib::build [makeDirectory emit_out]
} -body {
    set code [catch {tdlib::emit bad csinv {wn 0.2}} message]
    list $code $message [glob -nocomplain -directory $tdlib::build *]
} -cleanup {
    set tdlib::build $saved
    removeDirectory emit_out
} -result {1 {tdlib: csinv: wn 0.2 is under the nfet minimum of 0.42 um} {}}

test params-emit-2 {emit refuses the made-up kit before writing} -setup {
    set saved $tdlib::build
    set tdlib::build [makeDirectory emit_out]
} -body {
    set code [catch {tdlib::emit bad csinv {kit nokit}} message]
    list $code $message [glob -nocomplain -directory $tdlib::build *]
} -cleanup {
    set tdlib::build $saved
    removeDirectory emit_out
} -result {1 {tdlib: csinv: unknown kit nokit} {}}

test params-emit-3 {every kind of refusal carries the TDLIB code and writes nothing} -body {
    set results {}
    foreach params {
        {wn 0.41} {wn 20.01} {wn 1.005} {wn NaN} {wn Inf} {wn {1.0 }} {wn 0x1}
        {wn 1 wn 2} {width 2} {kit nokit} {starve top} {wn}
    } {
        lappend results [refusal csinv $params]
    }
    lsort -unique $results
} -result {{1 {TDLIB csinv} {}}}

# SPICE VIEWS
test params-spice-1 {csinv_both has four devices on its seven ports} -body {
    set text [tdlib::csinv::spice csinv_both {starve both}]
    list [lindex [split $text \n] 0] [regexp -all -line {^X} $text] [regexp {\sm=} $text]
} -result {{.subckt csinv_both IN OUT VBN VBP VPWR VGND VPB} 4 0}

test params-spice-2 {csinv_n has no pfet starving device} -body {
    set text [tdlib::csinv::spice csinv_n {starve n}]
    list [lindex [split $text \n] 0] [regexp -all -line {^X} $text] [regexp {VBP} $text]
} -result {{.subckt csinv_n IN OUT VBN VPWR VGND VPB} 3 0}

test params-spice-3 {sizes reach the netlist} -body {
    regexp -inline {Xstarven \S+ VBN VGND VGND \S+ w=1.5 l=0.35} \
        [tdlib::csinv::spice cell {wn_starve 1.5 ln_starve 0.35}]
} -result {{Xstarven ntail VBN VGND VGND sky130_fd_pr__nfet_01v8 w=1.5 l=0.35}}

test params-spice-4 {a bad parameter stops the SPICE view too} -body {
    catch {tdlib::csinv::spice cell {guard maybe}} message
    set message
} -result {tdlib: csinv: guard must be one of both, none, not maybe}

# VTC PAIR
set vtc_widths {wp_clk wn_clk wn_in wn_bias wn_en wn_sharp wp_sharp wn_buf wp_buf wn_out wp_out}
set vtc_lengths {lp_clk ln_clk ln_in ln_bias ln_en ln_sharp lp_sharp}

test params-vtc-1 {every vtc_pair size is accepted at both kit limits} -body {
    set smallest {}
    set largest {}
    foreach key $vtc_widths {lappend smallest $key 0.42; lappend largest $key 20}
    foreach key $vtc_lengths {lappend smallest $key 0.15; lappend largest $key 5}
    list [reason vtc_pair $smallest] [reason vtc_pair $largest]
} -result {accepted accepted}

test params-vtc-2 {a vtc_pair width one grid step under the minimum is refused} -body {
    list [reason vtc_pair {wn_in 0.41}] [reason vtc_pair {wp_clk 0.41}]
} -result {{tdlib: vtc_pair: wn_in 0.41 is under the nfet minimum of 0.42 um} {tdlib: vtc_pair: wp_clk 0.41 is under the pfet minimum of 0.42 um}}

test params-vtc-3 {a vtc_pair size one grid step over its maximum is refused} -body {
    list [reason vtc_pair {wp_sharp 20.01}] [reason vtc_pair {ln_bias 5.01}] [reason vtc_pair {lp_clk 5.01}]
} -result {{tdlib: vtc_pair: wp_sharp 20.01 is over the pfet maximum of 20 um} {tdlib: vtc_pair: ln_bias 5.01 is over the nfet maximum of 5 um} {tdlib: vtc_pair: lp_clk 5.01 is over the pfet maximum of 5 um}}

test params-vtc-4 {a vtc_pair length under the minimum is refused} -body {
    reason vtc_pair {ln_clk 0.14}
} -result {tdlib: vtc_pair: ln_clk 0.14 is under the nfet minimum of 0.15 um}

test params-vtc-5 {vtc_pair sizes between the 0.01 um grid points are refused} -body {
    list [reason vtc_pair {ln_in 1.005}] [reason vtc_pair {wp_out 2.345}] [reason vtc_pair {ln_in 1.01}]
} -result {{tdlib: vtc_pair: ln_in 1.005 is off the 0.01 um grid of device sizes} {tdlib: vtc_pair: wp_out 2.345 is off the 0.01 um grid of device sizes} accepted}

test params-vtc-6 {the fixed buffer length and a csinv key are unknown to vtc_pair} -body {
    list [reason vtc_pair {ln_buf 0.2}] [reason vtc_pair {starve both}]
} -result {{tdlib: vtc_pair: unknown parameter ln_buf} {tdlib: vtc_pair: unknown parameter starve}}

test params-vtc-7 {a ring choice that does not exist is refused} -body {
    list [reason vtc_pair {guard n}] [reason vtc_pair {guard none}]
} -result {{tdlib: vtc_pair: guard must be one of both, none, not n} accepted}

test params-vtc-8 {vtc_pair refuses the made-up kit and a key given twice} -body {
    list [reason vtc_pair {kit nokit}] [reason vtc_pair {wn_en 1 wn_en 1}]
} -result {{tdlib: vtc_pair: unknown kit nokit} {tdlib: vtc_pair: parameter wn_en is given twice}}

test params-vtc-9 {every kind of vtc_pair refusal carries the TDLIB code and writes nothing} -body {
    set results {}
    foreach params {
        {wn_in 0.41} {wp_sharp 20.01} {ln_in 1.005} {wn_clk NaN} {ln_bias {1 }}
        {ln_buf 0.2} {guard n} {kit nokit} {wn_en 1 wn_en 2} {wp_out}
    } {
        lappend results [refusal vtc_pair $params]
    }
    lsort -unique $results
} -result {{1 {TDLIB vtc_pair} {}}}

test params-vtc-spice-1 {the vtc_pair view has its ten ports in order and 32 devices} -body {
    set text [tdlib::vtc_pair::spice vtc_pair {}]
    list [lindex [split $text \n] 0] [regexp -all -line {^X} $text] [regexp {\sm=} $text]
} -result {{.subckt vtc_pair VINP VINN VBIAS CLK EN START STOP VPWR VGND VPB} 32 0}

test params-vtc-spice-2 {every vtc_pair device has a name of its own} -body {
    set names [regexp -all -inline -line {^X\S+} [tdlib::vtc_pair::spice vtc_pair {}]]
    list [llength $names] [llength [lsort -unique $names]]
} -result {32 32}

test params-vtc-spice-3 {nfet bodies are VGND and pfet bodies VPB} -body {
    set bodies {}
    foreach line [split [tdlib::vtc_pair::spice vtc_pair {}] \n] {
        if {[regexp {^X\S+ \S+ \S+ \S+ (\S+) sky130_fd_pr__(\w)fet_01v8} $line -> body type]} {
            dict lappend bodies $type $body
        }
    }
    list [lsort -unique [dict get $bodies n]] [lsort -unique [dict get $bodies p]]
} -result {VGND VPB}

test params-vtc-spice-4 {input fingers of both halves and their sizes reach the netlist} -body {
    set text [tdlib::vtc_pair::spice cell {wn_in 3.3 ln_in 0.47}]
    regexp -all -inline -line {^Xninput.*$} $text
} -result {{Xninput1_p tail_p VINP VGND VGND sky130_fd_pr__nfet_01v8 w=3.3 l=0.47} {Xninput2_p tail_p VINP VGND VGND sky130_fd_pr__nfet_01v8 w=3.3 l=0.47} {Xninput1_n tail_n VINN VGND VGND sky130_fd_pr__nfet_01v8 w=3.3 l=0.47} {Xninput2_n tail_n VINN VGND VGND sky130_fd_pr__nfet_01v8 w=3.3 l=0.47}}

test params-vtc-spice-5 {dummies tie every terminal to their row's rail} -body {
    regexp -all -inline -line {^X\S*dummy.*$} [tdlib::vtc_pair::spice cell {wn_in 5 ln_in 1 wp_clk 1 lp_clk 0.15 wn_en 1 ln_en 0.15}]
} -result {{Xndummy_input_left VGND VGND VGND VGND sky130_fd_pr__nfet_01v8 w=5 l=1} {Xndummy_enable_left VGND VGND VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15} {Xpdummy_clock_left VPWR VPWR VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15} {Xndummy_input_right VGND VGND VGND VGND sky130_fd_pr__nfet_01v8 w=5 l=1} {Xndummy_enable_right VGND VGND VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15} {Xpdummy_clock_right VPWR VPWR VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15}}

test params-vtc-spice-6 {a bad parameter stops the vtc_pair SPICE view too} -body {
    catch {tdlib::vtc_pair::spice cell {lp_sharp 0.1}} message
    set message
} -result {tdlib: vtc_pair: lp_sharp 0.1 is under the pfet minimum of 0.15 um}

test params-vtc-spice-7 {each ramp load nfet has its gate on its ramp and the rest on VGND} -body {
    regexp -all -inline -line {^Xnload_\S+ .*} [tdlib::vtc_pair::spice vtc_pair {wn_load 2.5 ln_load 0.7}]
} -result {{Xnload_p VGND ramp_p VGND VGND sky130_fd_pr__nfet_01v8 w=2.5 l=0.7} {Xnload_n VGND ramp_n VGND VGND sky130_fd_pr__nfet_01v8 w=2.5 l=0.7}}

test params-vtc-spice-8 {a ramp load under the minimum length is refused} -body {
    catch {tdlib::vtc_pair::spice cell {ln_load 0.14}} message
    set message
} -result {tdlib: vtc_pair: ln_load 0.14 is under the nfet minimum of 0.15 um}

# IMPLANT GAP
test params-vtc-implant-1 {a diffusion 0.625 um from its neighbour moves out by 5 nm} -body {
    lmap at {1.62 1.625 1.63} {format %.3f [tdlib::vtc_pair::implant $at {0.5} {0.5}]}
} -result {1.620 1.630 1.630}

test params-vtc-implant-2 {the step repeats while either row of a column is at 0.625 um} -body {
    format %.3f [tdlib::vtc_pair::implant 2.0 {0.875 0.88} {0.5 0.5}]
} -result 2.010

# SAFF
set saff_widths {wn_in wn_latch wp_latch wp_charge wn_inv wp_inv wn_drive wp_drive wn_keep wp_keep}
set saff_lengths {ln_in lp_inv lp_drive ln_keep lp_keep}

test params-saff-1 {every saff size is accepted at both kit limits} -body {
    set smallest {}
    set largest {}
    foreach key $saff_widths {lappend smallest $key 0.42; lappend largest $key 20}
    foreach key $saff_lengths {lappend smallest $key 0.15; lappend largest $key 5}
    list [reason saff $smallest] [reason saff $largest]
} -result {accepted accepted}

test params-saff-2 {a saff width one grid step under the minimum is refused} -body {
    list [reason saff {wn_in 0.41}] [reason saff {wp_charge 0.41}]
} -result {{tdlib: saff: wn_in 0.41 is under the nfet minimum of 0.42 um} {tdlib: saff: wp_charge 0.41 is under the pfet minimum of 0.42 um}}

test params-saff-3 {a saff size one grid step over its maximum is refused} -body {
    list [reason saff {wp_drive 20.01}] [reason saff {ln_in 5.01}] [reason saff {lp_keep 5.01}] [reason saff {wn_tail 1}]
} -result {{tdlib: saff: wp_drive 20.01 is over the pfet maximum of 20 um} {tdlib: saff: ln_in 5.01 is over the nfet maximum of 5 um} {tdlib: saff: lp_keep 5.01 is over the pfet maximum of 5 um} {tdlib: saff: unknown parameter wn_tail}}

test params-saff-4 {the stack pfet takes the word same or a width within the pfet limits} -body {
    list [reason saff {wp_stack same}] [reason saff {wp_stack 0.84}] [reason saff {wp_stack samewidth}] \
        [reason saff {wp_stack 0.41}] [reason saff {wp_charge same}]
} -result {accepted accepted {tdlib: saff: wp_stack samewidth is not a plain decimal number of um} {tdlib: saff: wp_stack 0.41 is under the pfet minimum of 0.42 um} {tdlib: saff: wp_charge same is not a plain decimal number of um}}

test params-saff-5 {the stack pfet takes the precharge width unless it has its own} -body {
    regexp -line {^Xpstack_d .*$} [tdlib::saff::spice saff {wp_charge 0.6}] same
    regexp -line {^Xpstack_d .*$} [tdlib::saff::spice saff {wp_charge 0.6 wp_stack 1.1}] own
    list $same $own
} -result {{Xpstack_d stack_d CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15} {Xpstack_d stack_d CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.1 l=0.15}}

test params-saff-spice-1 {the saff view has its seven ports in order and 30 devices} -body {
    set text [tdlib::saff::spice saff {}]
    set names [regexp -all -inline -line {^X\S+} $text]
    list [lindex [split $text \n] 0] [llength $names] [llength [lsort -unique $names]]
} -result {{.subckt saff D CLK Q QB VPWR VGND VPB} 30 30}

test params-saff-spice-2 {saff dummies tie every terminal to their row's rail} -body {
    regexp -all -inline -line {^X\S*dummy\S*_left.*$} [tdlib::saff::spice cell {wn_in 3 ln_in 0.5 wp_charge 1 wn_inv 0.6 wp_inv 0.7 lp_inv 1.5}]
} -result {{Xndummy_input_left VGND VGND VGND VGND sky130_fd_pr__nfet_01v8 w=3 l=0.5} {Xpdummy_charge_left VPWR VPWR VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15} {Xpdummy_invert_left VPWR VPWR VPWR VPB sky130_fd_pr__pfet_01v8 w=0.7 l=1.5} {Xndummy_invert_left VGND VGND VGND VGND sky130_fd_pr__nfet_01v8 w=0.6 l=0.15}}

test params-saff-spice-3 {each out node has one precharge stack and the x nodes have none} -body {
    set text [tdlib::saff::spice saff {}]
    list [regexp -all -inline -line {^Xp(?:charge|stack)\S*} $text] \
        [lsort -unique [regexp -all -inline {stack_\w+} $text]]
} -result {{Xpcharge_d Xpstack_d Xpcharge_c Xpstack_c} {stack_c stack_d}}

test params-saff-spice-4 {each stack has its own side's input at the out node and the other input at the supply} -body {
    regexp -all -inline -line {^Xp(?:charge|stack)_d.*$} [tdlib::saff::spice saff {wp_charge 0.84}]
} -result {{Xpcharge_d out_d D stack_d VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15} {Xpstack_d stack_d CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15}}

test params-saff-spice-5 {the input devices go to VGND, with no tail} -body {
    regexp -all -inline -line {^Xninput_\S+ .*$} [tdlib::saff::spice saff {}]
} -result {{Xninput_d x_d D VGND VGND sky130_fd_pr__nfet_01v8 w=3 l=0.15} {Xninput_c x_c CLK VGND VGND sky130_fd_pr__nfet_01v8 w=3 l=0.15}}

test params-saff-mirror-1 {side c has the names of side d} -body {
    lmap name {D Q out_d stack_d pstack_c ndummy_input_left won_c QB VGND VPWR} {tdlib::saff::mirror $name}
} -result {CLK QB out_c stack_c pstack_d ndummy_input_right won_d Q VGND VPWR}

# MIRROR
test params-mirror-1 {the ratio takes 1 to 8 whole units and nothing else} -body {
    list [reason mirror {ratio 1}] [reason mirror {ratio 8}] [reason mirror {ratio 9}] [reason mirror {ratio 2.5}]
} -result {accepted accepted {tdlib: mirror: ratio 9 is over the most of 8} {tdlib: mirror: ratio 2.5 is not a positive whole number}}

test params-mirror-2 {the mirror's type and cascode are choices} -body {
    list [reason mirror {type pfet cascode none}] [reason mirror {type nfet cascode self}] \
        [reason mirror {type nmos}] [reason mirror {cascode yes}]
} -result {accepted accepted {tdlib: mirror: type must be one of nfet, pfet, not nmos} {tdlib: mirror: cascode must be one of none, self, not yes}}

test params-mirror-5 {a pfet mirror with cascode self is refused, with the TDLIB error code, in both views} -body {
    list [reason mirror {type pfet cascode self}] \
        [catch {tdlib::mirror::spice m {type pfet cascode self}} message options] \
        [dict get $options -errorcode] \
        [catch {tdlib::mirror::layout m {cascode self type pfet w 1 l 0.5}} message] $message
} -result {{tdlib: mirror: a pfet mirror takes no cascode self, whose two pfet diodes need more than the supply} 1 {TDLIB mirror} 1 {tdlib: mirror: a pfet mirror takes no cascode self, whose two pfet diodes need more than the supply}}

test params-mirror-3 {a mirror repeats its units and never uses m=} -body {
    set text [tdlib::mirror::spice m {ratio 8 cascode self}]
    list [regexp -all -line {^Xout[0-9]+ tail gate VGND} $text] [regexp -all -line {^Xcout[0-9]+ IOUT cgate tail} $text] \
        [regexp -all {m=} $text] [regexp -all -line {^Xdummy_} $text]
} -result {8 8 0 4}

test params-mirror-4 {a pfet mirror sources from VPWR, its bodies on VPB, and EN low pulls its gate up} -body {
    set text [tdlib::mirror::spice m {type pfet}]
    list [regexp -line {^Xref gate gate VPWR VPB \S+pfet} $text] [regexp -line {^Xen_off_gate gate EN VPWR VPB} $text]
} -result {1 1}

cleanupTests
