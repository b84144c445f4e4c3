package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 none
source [file join $root tools saff_study.tcl]

# The runs are replaced by canned figures, so these cases need no simulator.
namespace eval saffstudytest {
    variable canned {}
}

proc saffstudytest::with_figures {figures script} {
    variable canned
    set canned $figures
    rename ::saffstudy::run ::saffstudytest::real_run
    proc ::saffstudy::run {cases jobs} {
        set results [dict create]
        foreach case $cases {
            set name [lindex $case 0]
            if {[dict exists $::saffstudytest::canned $name]} {
                dict set results $name [dict get $::saffstudytest::canned $name]
            } else {
                dict set results $name {}
            }
        }
        return $results
    }
    try {
        uplevel 1 $script
    } finally {
        rename ::saffstudy::run {}
        rename ::saffstudytest::real_run ::saffstudy::run
    }
}

# Figures of one size set: the four corners and 30 seeds with offsets 0 and 1
# in turn, whose sample sigma is 0.509.
proc saffstudytest::set_figures {label corner_values} {
    set figures [dict create]
    foreach corner {tt ss_hot ff_cold ff_hot} value $corner_values {
        if {$value ne ""} {
            dict set figures ${label}_$corner [dict create t_decide_1ps_ps $value e_flip_fj $value \
                e_hold_fj $value cin_d_ff $value hysteresis_ps $value]
        }
    }
    for {set seed 1} {$seed <= 30} {incr seed} {
        dict set figures ${label}_seed$seed [dict create offset_ps [expr {$seed % 2}]]
    }
    return $figures
}

proc saffstudytest::row_of {table} {
    lindex [split $table \n] 2
}

# NETLISTS AND DECKS
test saffstudy-1.1 {an earlier form is renamed saff} -body {
    set text [saffstudy::netlist saff_plan {}]
    list [regexp -line {^\.subckt saff D CLK Q QB VPWR VGND VPB$} $text] [regexp -line {^\.ends saff$} $text] \
        [regexp {saff_plan} $text]
} -result {1 1 0}

test saffstudy-1.2 {a form that is not in the file is refused} -body {
    saffstudy::netlist saff_nowhere {}
} -returnCodes error -result {saffstudy: no form saff_nowhere in saff_forms.spice}

test saffstudy-1.3 {an edit replaces the whole line that starts alike, and nothing else} -body {
    set text [saffstudy::deck saff.sp tt {} {} {{let steps =} {let steps = 13}}]
    list [regexp -line -all {^let steps = 13$} $text] [regexp -line -all {^let steps = 10$} $text] \
        [regexp -line -all {^let reach = 12.8e-12$} $text]
} -result {1 0 1}

# SIZES TABLE
test saffstudy-2.1 {the worst corner is the largest magnitude, a negative one included} -body {
    saffstudytest::with_figures [saffstudytest::set_figures design {1 -3 2 0}] {
        saffstudytest::row_of [saffstudy::sizes_table {design {}} 1]
    }
} -result {| design | defaults | 0.509 | 30 of 30 | 3.0 | 3.0 | 3.0 | 3.0 | 3.00 |}

test saffstudy-2.2 {the same values in the other order give the same row} -body {
    saffstudytest::with_figures [saffstudytest::set_figures design {0 2 -3 1}] {
        saffstudytest::row_of [saffstudy::sizes_table {design {}} 1]
    }
} -result {| design | defaults | 0.509 | 30 of 30 | 3.0 | 3.0 | 3.0 | 3.0 | 3.00 |}

test saffstudy-2.3 {a corner without figures gives none, never a number} -body {
    saffstudytest::with_figures [saffstudytest::set_figures design {1 2 {} 0}] {
        saffstudytest::row_of [saffstudy::sizes_table {design {}} 1]
    }
} -result {| design | defaults | 0.509 | 30 of 30 | none | none | none | none | none |}

# VOLTAGE OFFSET TABLE
proc saffstudytest::vos_figures {undecided} {
    set figures [dict create]
    for {set seed 1} {$seed <= 30} {incr seed} {
        dict set figures vos_saff_seed$seed [dict create toffset_ps [expr {$seed % 2}] \
            vos_mv [expr {45.0 * ($seed % 2)}] slope_mv_per_ps 45 undecided 0]
    }
    if {$undecided} {
        dict set figures vos_saff_seed7 undecided 1
    }
    return $figures
}

test saffstudy-3.1 {a voltage offset over the slope that equals the time offset reads the same sigma} -body {
    saffstudytest::with_figures [saffstudytest::vos_figures 0] {
        lrange [split [saffstudy::vos_table saff 1] \n] 2 3
    }
} -result {{| time offset, bisected in time | 0.500 | 0.509 | - |} {| voltage offset / slope | 0.500 | 0.509 | 0.000 |}}

test saffstudy-3.2 {a seed with an undecided run fails the table} -body {
    saffstudytest::with_figures [saffstudytest::vos_figures 1] {
        saffstudy::vos_table saff 1
    }
} -returnCodes error -result {saffstudy: vos_saff_seed7 has an undecided run}

test saffstudy-3.3 {a seed that printed no voltage offset fails the table} -body {
    set figures [saffstudytest::vos_figures 0]
    dict unset figures vos_saff_seed3 vos_mv
    saffstudytest::with_figures $figures {
        saffstudy::vos_table saff 1
    }
} -returnCodes error -result {saffstudy: vos_saff_seed3 printed no vos_mv}

cleanupTests
