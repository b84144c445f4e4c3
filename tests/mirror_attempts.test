package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 none
source [file join $root tools mirror_attempts.tcl]

proc mirrorAttemptFigures {} {
    set results [dict create]
    foreach attempt {1 2 3} settle {12.8 0.81 73} {
        dict set results attempt${attempt}_ss_hot [dict create t_settle_ns $settle]
        for {set seed 1} {$seed <= 30} {incr seed} {
            dict set results attempt${attempt}_seed$seed [dict create ratio_err_pct [expr {$seed % 2}]]
        }
    }
    return $results
}

test mirrorattempts-1 {each attempt runs at ss_hot and under 30 seeds, fed with its own reference} -body {
    set cases [mirrorattempts::cases]
    set deck [lindex [lsearch -index 0 -inline $cases attempt2_seed7] 1]
    list [llength $cases] [regexp -line {^\.param iref=10u$} $deck] [regexp -line {^\.option seed=7$} $deck] \
        [regexp -line {w=0.42 l=0.15} $deck]
} -result {93 1 1 1}

test mirrorattempts-2 {three sigma about the mean, and the settling of each attempt in its row} -body {
    lrange [split [mirrorattempts::table [mirrorAttemptFigures]] \n] 2 end
} -result {{| 1 | 4/2 um | 10u | 12.80 | 1.53 |} {| 2 | 0.42/0.15 um | 10u | 0.81 | 1.53 |} {| 3 | 15/5 um | 15u | 73.00 | 1.53 |}}

test mirrorattempts-3 {a seed without its figure, or a run without settling, gives none} -body {
    set results [mirrorAttemptFigures]
    dict unset results attempt1_seed30
    dict set results attempt3_ss_hot {}
    set lines [split [mirrorattempts::table $results] \n]
    list [lindex $lines 2] [lindex $lines 4]
} -result {{| 1 | 4/2 um | 10u | 12.80 | none |} {| 3 | 15/5 um | 15u | none | 1.53 |}}

cleanupTests
