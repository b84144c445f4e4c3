set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools saff_study.tcl]

namespace eval mirrorattempts {
    # attempt, unit parameters, reference current
    variable attempts {
        1 {w 4 l 2} 10u
        2 {w 0.42 l 0.15} 10u
        3 {} 15u
    }
}

# The mirror benches on the schematic of each attempt's unit, fed with its own
# reference: the wake-up at ss_hot and the ratio error under seeds 1 to 30 at
# tt.
proc mirrorattempts::cases {} {
    variable attempts
    set cases {}
    foreach {attempt params current} $attempts {
        set netlist [tdlib::mirror::spice mirror $params]
        set edits [list {.param iref=} ".param iref=$current"]
        lappend cases [list attempt${attempt}_ss_hot [saffstudy::deck mirror_settle.sp ss_hot $netlist {} $edits]]
        for {set seed 1} {$seed <= 30} {incr seed} {
            lappend cases [list attempt${attempt}_seed$seed [saffstudy::deck mirror.sp tt $netlist $seed $edits]]
        }
    }
    return $cases
}

proc mirrorattempts::table {results} {
    variable attempts
    set rows {}
    foreach {attempt params current} $attempts {
        set errors {}
        for {set seed 1} {$seed <= 30} {incr seed} {
            if {[dict exists $results attempt${attempt}_seed$seed ratio_err_pct]} {
                lappend errors [dict get $results attempt${attempt}_seed$seed ratio_err_pct]
            }
        }
        set spread none
        if {[llength $errors] == 30} {
            set spread [study::number [expr {3 * [lindex [study::spread $errors] 1]}] 2]
        }
        set settle [saffstudy::value $results attempt${attempt}_ss_hot t_settle_ns 2]
        set unit [dict merge [tdlib::mirror::defaults] $params]
        lappend rows [list $attempt "[dict get $unit w]/[dict get $unit l] um" $current $settle $spread]
    }
    study::table {attempt unit reference "settling at ss_hot (ns)" "3 sigma of the ratio error (%)"} $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set jobs [expr {[lindex $argv 0] eq "-jobs" ? [lindex $argv 1] : 2}]
    set saffstudy::folder [file join $root build study mirror]
    if {[catch {puts [mirrorattempts::table [saffstudy::run [mirrorattempts::cases] $jobs]]} message]} {
        puts stderr $message
        exit 1
    }
}
