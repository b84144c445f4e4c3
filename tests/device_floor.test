package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

testConstraint magic [expr {[auto_execok magic] ne "" && [info exists env(PDK_ROOT)]}]

# Runs the floor tool on one netlist of tests/cases in a folder of its own and
# returns the exit code and the FLOOR lines as a dict of net and value.
proc floor_case {name {nets {}}} {
    global root env
    set folder [makeDirectory floor_$name]
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set command [list env FLOOR_NETLIST=[file join $root tests cases $name.spice]]
    if {[llength $nets]} {
        lappend command FLOOR_NETS=$nets
    }
    set here [pwd]
    cd $folder
    try {
        set code [catch {
            exec {*}$command magic -dnull -noconsole -rcfile $rc \
                [file join $root tools device_floor.tcl] << "" 2>@1
        } log]
    } finally {
        cd $here
        removeDirectory floor_$name
    }
    if {$code} {
        set code [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
    }
    set floors [dict create]
    foreach {- net value} [regexp -all -inline -line {^FLOOR (\S+)\s+(\S+)$} $log] {
        dict set floors $net $value
    }
    list $code $floors $log
}

test floor-1.1 {a net on the drain of one device and the gate of another adds both} -constraints magic -body {
    lassign [floor_case floor_one] code one
    lassign [floor_case floor_pair] code_pair pair
    list $code $code_pair \
        [expr {abs([dict get $pair a] - [dict get $one a] - [dict get $one b]) < 0.002}] \
        [expr {abs([dict get $pair b] - [dict get $one b]) < 0.001}]
} -result {0 0 1 1}

test floor-1.2 {a dummy adds nothing, and a strip carries a fraction of a femtofarad} -constraints magic -body {
    lassign [floor_case floor_pair] code pair
    lassign [floor_case floor_one] code one
    set drain [dict get $one a]
    list [expr {abs([dict get $pair VGND] - 2 * [dict get $one VGND]) < 0.002}] \
        [expr {$drain > 0.3 && $drain < 1.0}]
} -result {1 1}

test floor-2.1 {a missing netlist fails} -constraints magic -body {
    lassign [floor_case nosuch] code floors log
    list $code [dict size $floors] [string match "*cannot read*" $log]
} -result {1 0 1}

test floor-2.2 {a device line without its length fails} -constraints magic -body {
    lassign [floor_case floor_garbled] code floors log
    list $code [dict size $floors] [string match "*unparsed device line*" $log]
} -result {1 0 1}

test floor-2.3 {a net that no device touches fails} -constraints magic -body {
    lassign [floor_case floor_one {a nonet}] code floors log
    list $code [string match "*no device touches nonet*" $log]
} -result {1 1}

cleanupTests
