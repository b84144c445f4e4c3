package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools vtc_study.tcl]

proc case_text {name} {
    set handle [open [file join $::root tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# ROLES
test vtcstudy-1.1 {every device of a half cell gets its role from its connections} -body {
    lassign [study::roles [case_text vtc_roles.spice]] devices roles
    set roles
} -result {X0 clock X1 clock X2 input X3 bias X4 enable X5 sharpening X6 sharpening X7 buffer X8 buffer X9 output X10 output}

test vtcstudy-1.2 {a device driven by no known stage is refused} -body {
    study::roles "[case_text vtc_roles.spice]\nX12 a_other# a_nowhere# VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15"
} -returnCodes error -result {study: device X12 has no role}

# NETLIST EDITS
test vtcstudy-2.1 {wiring scaling multiplies capacitors and nothing else} -body {
    set text [study::scale_wiring "X1 a b c d sky130_fd_pr__nfet_01v8 w=2.5 l=0.15\nC0 a b 2.5f\nC1 a c 1e-15" 1.2]
    split $text \n
} -result {{X1 a b c d sky130_fd_pr__nfet_01v8 w=2.5 l=0.15} {C0 a b 3.0f} {C1 a c 1.2e-15}}

test vtcstudy-2.2 {a gate offset goes in series with that device's gate only} -body {
    set text [study::offset_gate [case_text vtc_roles.spice] X5]
    list [regexp -line {^X5 VPWR offset_X5 a_sharp# VPB } $text] \
        [regexp -line {^Voffset_X5 offset_X5 a_ramp# 0.002$} $text] \
        [regexp -line {^X6 a_sharp# a_ramp# VGND} $text]
} -result {1 1 1}

test vtcstudy-2.3 {an offset on a device that is not there fails} -body {
    study::offset_gate [case_text vtc_roles.spice] X99
} -returnCodes error -result {study: no device X99 to offset}

# SPREAD
test vtcstudy-3.1 {mean and sample sigma of a known set, in any order} -body {
    lassign [study::spread {1 2 3 4}] mean sigma
    lassign [study::spread {4 1 3 2}] mean2 sigma2
    list $mean [format %.5f $sigma] [expr {$mean == $mean2 && $sigma == $sigma2}]
} -result {2.5 1.29099 1}

test vtcstudy-3.2 {a spread of one value is refused} -body {
    study::spread {0.3}
} -returnCodes error -result {study: a spread needs two values or more (got 1)}

# TABLES
test vtcstudy-4.1 {an unknown table is refused} -body {
    study::main {nosuch}
} -returnCodes error -match glob -result {unknown table "nosuch" *}

cleanupTests
