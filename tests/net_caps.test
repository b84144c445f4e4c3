package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc net_caps {args} {
    exec tclsh [file join $::root tools net_caps.tcl] [file join $::root tests cases pair_saff.spice] {*}$args
}

test netcaps-1.1 {a net's total is every capacitor that touches it} -body {
    net_caps D out_d
} -result "D                3.450\nout_d            3.150"

test netcaps-1.2 {a net that no capacitor touches is refused, not read as zero} -body {
    net_caps D nowhere
} -returnCodes error -match glob -result {*net_caps: no capacitor touches nowhere in*}

cleanupTests
