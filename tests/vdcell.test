package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch -exact $auto_path [file join $root tdlib]] < 0} {
    lappend auto_path [file join $root tdlib]
}
package require tdlib

proc vdreason {params} {
    if {[catch {tdlib::vdcell::spice cell $params} message]} {
        return $message
    }
    return accepted
}

proc devices {text pattern} {
    llength [lsearch -all -regexp [split $text \n] $pattern]
}

# PARAMETERS
test vdcell-params-1 {five trim bits are accepted and six refused} -body {
    list [vdreason {bits 5}] [vdreason {bits 6}]
} -result {accepted {tdlib: vdcell: bits 6 is over the most of 5}}

test vdcell-params-2 {a base or ballast wider than the kit's device is refused, one unit under it accepted} -body {
    list [vdreason {base 16 wp_unit 1.25}] [vdreason {base 16 wp_unit 1.26}] \
        [vdreason {ballast 23 wp_unit 0.86}] [vdreason {ballast 23 wp_unit 0.87}]
} -result {accepted {tdlib: vdcell: base 20.16 um of pfets is over the pfet maximum of 20 um} accepted {tdlib: vdcell: ballast 20.01 um of pfets is over the pfet maximum of 20 um}}

test vdcell-params-3 {kind and stages take only their choices} -body {
    list [vdreason {kind half}] [vdreason {stages 4}]
} -result {{tdlib: vdcell: kind must be one of unit, offset, not half} {tdlib: vdcell: stages must be one of 2, 3, not 4}}

# NETLIST
test vdcell-netlist-1 {ports follow the trim bits} -body {
    list [llength [tdlib::vdcell::ports {bits 1}]] [lrange [tdlib::vdcell::ports {bits 2}] 6 9]
} -result {11 {TRIM0 TRIM1 TRIMB0 TRIMB1}}

test vdcell-netlist-2 {bit b of the start element has 2^b nfet units on TRIMb and as many pfets on TRIMBb} -body {
    set text [tdlib::vdcell::spice cell {bits 3}]
    list [devices $text {^Xstart_ntrim2_\d+ start_ntail TRIM2 VGND }] \
        [devices $text {^Xstart_ptrim2_\d+ start_ptail TRIMB2 VPWR }] \
        [devices $text {^Xstart_ntrim0_\d+ }] [devices $text {^Xstop_ntrim\d_\d+ stop_ntail VPWR VGND }]
} -result {4 4 1 7}

test vdcell-netlist-3 {the start ballast is off and the stop ballast on, both as wide as their units} -body {
    set text [tdlib::vdcell::spice cell {ballast 16}]
    list [lsearch -inline -regexp [split $text \n] {^Xstart_nballast_1 }] \
        [lsearch -inline -regexp [split $text \n] {^Xstop_pballast_1 }]
} -result {{Xstart_nballast_1 start_ntail VGND VGND VGND sky130_fd_pr__nfet_01v8 w=6.72 l=0.4} {Xstop_pballast_1 stop_ptail VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=13.44 l=0.4}}

test vdcell-netlist-4 {the offset cell has eight exchanged pairs and one in line order} -body {
    set roles {}
    foreach element [tdlib::vdcell::elements offset] {
        lassign $element prefix role
        dict lappend roles [string range $prefix 0 end-1]$role [string index $prefix end]
    }
    set roles
} -result {startstop {1 2 3 4 5 6 7 8} startstart 9 stopstart {1 2 3 4 5 6 7 8} stopstop 9}

test vdcell-netlist-5 {the offset cell has 18 elements and loads on the odd inner nodes, the unit cell 2 and no load} -body {
    set offset [tdlib::vdcell::spice cell {kind offset}]
    set loaded {}
    foreach line [lsearch -all -inline -regexp [split $offset \n] {^Xstop_load\d_n }] {
        lappend loaded [lindex $line 2]
    }
    list [devices $offset {^X(start|stop)\d_nswitch }] [devices $offset {_load}] $loaded \
        [devices [tdlib::vdcell::spice cell {}] {_nswitch }] [devices [tdlib::vdcell::spice cell {}] {_load}]
} -result {18 16 {stop_1 stop_3 stop_5 stop_7} 2 0}

test vdcell-netlist-6 {three buffer stages end in the drive size, two stages too} -body {
    set three [tdlib::vdcell::spice cell {stages 3 wn_buf 0.5 wp_buf 1 wn_drive 0.84 wp_drive 1.68}]
    set two [tdlib::vdcell::spice cell {stages 2 wn_buf 0.5 wp_buf 1 wn_drive 0.84 wp_drive 1.68}]
    list [lsearch -inline -regexp [split $three \n] {^Xstart_buf3_n }] \
        [lsearch -inline -regexp [split $two \n] {^Xstop_buf2_p }] \
        [lsearch -inline -regexp [split $three \n] {^Xstart_buf2_n }] [devices $three {^Xstart_buf}]
} -result {{Xstart_buf3_n START_TAP start_buf2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15} {Xstop_buf2_p STOP_TAP stop_buf1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15} {Xstart_buf2_n start_buf2 start_buf1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15} 6}

# LINE DECK
test vdcell-deck-1 {the committed line bench is the generator's output} -body {
    set handle [open [file join $root benches tdlib vdline.sp]]
    set committed [read $handle]
    close $handle
    set generated [exec [info nameofexecutable] [file join $root tools vdline_deck.tcl]]
    expr {[string trimright $committed] eq [string trimright $generated]}
} -result 1

test vdcell-deck-2 {line cells alternate tap polarity after the offset cell} -body {
    source [file join $root tools vdline_deck.tcl]
    lmap k {1 2 3 4 15 16} {vdline::cell $k}
} -output * -match glob -result {vdcell_offset vdcell vdcell_odd vdcell vdcell_odd vdcell}

cleanupTests
