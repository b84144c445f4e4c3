package require tcltest
namespace import tcltest::*

namespace eval pairSymmetryTest {
    variable testDir [file dirname [file normalize [info script]]]
    variable checkScript [file join [file dirname $testDir] tools pair_symmetry.tcl]
}
source $pairSymmetryTest::checkScript

# HELPERS
# Runs the check on a case file, returns {status FAIL lines and the summary}
proc pairSymmetryTest::run {args} {
    variable checkScript
    set status 0
    if {[catch {exec [info nameofexecutable] $checkScript {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status [split $output \n]
}

proc pairSymmetryTest::case {name args} {
    variable testDir
    run {*}$args [file join $testDir cases $name.spice]
}

proc pairSymmetryTest::status {name args} {
    lindex [case $name {*}$args] 0
}

proc pairSymmetryTest::failures {name} {
    lassign [case $name] status lines
    list $status [lsearch -all -inline $lines FAIL*]
}

# SYMMETRIC NETLISTS
test pair-1.1 {a symmetric netlist passes} -body {
    pairSymmetryTest::case pair_symmetric
} -result {0 {{pair_symmetry: 7 pairs, 42 comparisons, 0 outside 2 % or 0.05 fF, 0 nets missing}}}

test pair-1.2 {scale suffixes, a split coupling and continuation lines read as the plain netlist} -body {
    pairSymmetryTest::status pair_forms
} -result 0

test pair-1.3 {differences of exactly 0.05 fF and of exactly 2 % of the larger value pass} -body {
    pairSymmetryTest::status pair_inside
} -result 0

test pair-1.4 {the table lists every comparison, the totals included} -body {
    lassign [pairSymmetryTest::case pair_symmetric -table] status lines
    list $status [llength [lsearch -all $lines pass*]] [lsearch -inline $lines {pass tail_p and tail_n in total*}]
} -result {0 42 {pass tail_p and tail_n in total: 10.4500 and 10.4500 fF, 0.0000 apart, limit 0.2090}}

# LIMITS
test pair-2.1 {0.051 fF apart on a small coupling fails} -body {
    pairSymmetryTest::failures pair_past_floor
} -result {1 {{FAIL tail_p and tail_n to CLK: 0.2430 and 0.2940 fF, 0.0510 apart, limit 0.0500}}}

test pair-2.2 {just over 2 % apart on a large coupling fails} -body {
    pairSymmetryTest::failures pair_past_percent
} -result {1 {{FAIL tail_p and tail_n to VGND: 4.9000 and 5.0020 fF, 0.1020 apart, limit 0.1000}}}

test pair-2.3 {unequal values fail whichever half has the larger} -body {
    list [pairSymmetryTest::failures pair_p_larger] [pairSymmetryTest::failures pair_n_larger]
} -result {{1 {{FAIL tail_p and tail_n to EN: 0.6540 and 0.2380 fF, 0.4160 apart, limit 0.0500} {FAIL tail_p and tail_n in total: 10.7240 and 10.3080 fF, 0.4160 apart, limit 0.2145}}} {1 {{FAIL tail_p and tail_n to EN: 0.2380 and 0.6540 fF, 0.4160 apart, limit 0.0500} {FAIL tail_p and tail_n in total: 10.3080 and 10.7240 fF, 0.4160 apart, limit 0.2145}}}}

test pair-2.4 {coupling across the halves is compared with its mirror} -body {
    lsearch -all -inline [lindex [pairSymmetryTest::failures pair_across] 1] {FAIL tail_p to ramp_n*}
} -result {{FAIL tail_p to ramp_n and tail_n to ramp_p: 0.2000 and 0.0000 fF, 0.2000 apart, limit 0.0500}}

test pair-2.5 {differences under the limit that add up fail on the total} -body {
    pairSymmetryTest::failures pair_creep
} -result {1 {{FAIL tail_p and tail_n in total: 10.4500 and 10.7700 fF, 0.3200 apart, limit 0.2154}}}

# MISSING NETS
test pair-3.1 {a missing tail_n fails} -body {
    lassign [pairSymmetryTest::failures pair_missing] status lines
    list $status [lsearch -inline $lines {*missing}]
} -result {1 {FAIL tail_n is missing}}

test pair-3.2 {a net ending in _n without its _p partner fails} -body {
    pairSymmetryTest::failures pair_stray
} -result {1 {{FAIL bias_p is missing}}}

test pair-3.3 {net names are matched whatever their case} -body {
    pairSymmetryTest::status pair_capitals
} -result 0

# UNREADABLE INPUT
test pair-4.1 {a missing file fails} -body {
    pairSymmetryTest::case pair_no_such_file
} -match glob -result {2 {{FAIL pair_symmetry: no netlist */cases/pair_no_such_file.spice}}}

test pair-4.2 {a capacitor line without its value fails} -body {
    lassign [pairSymmetryTest::case pair_no_value] status lines
    list $status [string match {*line 11: cannot read "Cw5 START VPB"} [lindex $lines 0]]
} -result {2 1}

test pair-4.3 {a value that is not a number fails} -body {
    lassign [pairSymmetryTest::case pair_bad_value] status lines
    list $status [string match {*line 11: "4.1e-15x" is not a capacitance} [lindex $lines 0]]
} -result {2 1}

test pair-4.4 {a netlist with wire resistance is refused} -body {
    lassign [pairSymmetryTest::case pair_resistor] status lines
    list $status [string match {*a resistor splits its net*} [lindex $lines 0]]
} -result {2 1}

test pair-4.5 {two subcircuits with capacitors need -cell} -body {
    list [pairSymmetryTest::status pair_two_cells] [pairSymmetryTest::status pair_two_cells -cell vtc_pair]
} -result {2 0}

test pair-4.6 {a missing netlist argument is a usage error} -body {
    lindex [pairSymmetryTest::run] 0
} -result 2

# SAFF TABLE
test pair-6.1 {a symmetric saff netlist passes with the saff table} -body {
    pairSymmetryTest::case pair_saff -pairs saff
} -result {0 {{pair_symmetry: 7 pairs, 19 comparisons, 0 outside 2 % or 0.05 fF, 0 nets missing}}}

test pair-6.2 {the default table finds none of its own nets in a saff netlist} -body {
    lassign [pairSymmetryTest::failures pair_saff] status lines
    list $status [llength $lines] [lindex $lines 0]
} -result {1 14 {FAIL START is missing}}

test pair-6.3 {with the saff table, an extra 0.06 fF from D to out_d fails} -body {
    lassign [pairSymmetryTest::case pair_saff_unequal -pairs saff] status lines
    list $status [lsearch -all -inline $lines FAIL*]
} -result {1 {{FAIL D to out_d and CLK to out_c: 0.2100 and 0.1500 fF, 0.0600 apart, limit 0.0500} {FAIL out_d to D and out_c to CLK: 0.2100 and 0.1500 fF, 0.0600 apart, limit 0.0500}}}

test pair-6.4 {an unknown pair table is a usage error} -body {
    lindex [pairSymmetryTest::case pair_saff -pairs nosuch] 0
} -result 2

# NUMBERS
test pair-5.1 {SPICE values with scale and unit} -body {
    lmap text {1.5e-15 1.5f 1.5fF 1.5FF 0.0015p 1500a .5f 2 1.5e-15x f 1..5f} {
        set value [pairsym::value $text]
        if {$value eq ""} {
            set value refused
        } else {
            format %.4g [expr {1e15 * $value}]
        }
    }
} -result {1.5 1.5 1.5 1.5 1.5 1.5 0.5 2e+15 refused refused refused}

cleanupTests
