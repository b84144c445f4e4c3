package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools vtc_study.tcl]
lappend auto_path [file join $root tdlib]
package require tdlib

testConstraint ngspice [expr {[auto_execok ngspice] ne "" && [info exists ::env(PDK_ROOT)]}]

namespace eval saffbench {
    variable stubs {plain raise_d raise_clk stuck skew_q skew_qb}
    variable figures {}
}

# The saff bench with one stub cell in place of the flip-flop. The stubs wrap
# the schematic of the default cell, renamed saff_core, and the bisection
# takes 8 steps instead of 10 to save time.
proc saffbench::deck {stub} {
    set bench [study::slurp [file join $::root benches tdlib saff.sp]]
    set lines [split $bench \n]
    set body [join [lrange $lines 1 end] \n]
    if {![regsub -line {^let steps = 10$} $body {let steps = 8} body]} {
        error "saffbench: the bench has no step count to change"
    }
    join [list [lindex $lines 0] [study::header tt] [tdlib::saff::spice saff_core {}] \
        [study::slurp [file join $::root tests cases saff_stub_$stub.spice]] $body] \n
}

proc saffbench::read_figures {log} {
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        dict set figures $name $value
    }
    return $figures
}

# Every stub runs at once, one ngspice thread each, and the wait is bounded by
# a count of polls rather than by a time.
proc saffbench::run_all {} {
    variable stubs
    variable figures
    set folder [makeDirectory saff_bench]
    foreach stub $stubs {
        set path [file join $folder $stub]
        set handle [open $path.sp w]
        puts $handle [deck $stub]
        close $handle
        file delete $path.done
        exec sh -c "cd '$folder' && ngspice -b '$stub.sp' > '$stub.log' 2>&1; echo \$? > '$stub.done'" &
    }
    foreach stub $stubs {
        set path [file join $folder $stub]
        set polls 0
        while {![file exists $path.done] || [file size $path.done] == 0} {
            if {[incr polls] > 12000} {
                error "saffbench: $stub did not finish"
            }
            after 100
        }
        dict set figures $stub [read_figures [study::slurp $path.log]]
    }
}

proc saffbench::figure {stub name} {
    variable figures
    if {![dict exists $figures $stub $name]} {
        return missing
    }
    dict get $figures $stub $name
}

if {[testConstraint ngspice]} {
    saffbench::run_all
}

# TIME OFFSET
test saffbench-1.1 {the schematic reads no offset and no undecided run} -constraints ngspice -body {
    list [expr {abs([saffbench::figure plain offset_ps]) < 0.05}] [saffbench::figure plain undecided]
} -result {1 0.000000e+00}

test saffbench-1.2 {a core that sees D raised by 100 mV reads D winning early} -constraints ngspice -body {
    set offset [saffbench::figure raise_d offset_ps]
    expr {$offset < -0.5 && $offset > -10}
} -result 1

test saffbench-1.3 {raising CLK instead gives the same offset with its sign turned} -constraints ngspice -body {
    expr {abs([saffbench::figure raise_clk offset_ps] + [saffbench::figure raise_d offset_ps]) < 0.01}
} -result 1

test saffbench-1.4 {outputs that never reach a rail leave the offset unprinted} -constraints ngspice -body {
    list [saffbench::figure stuck offset_ps] [expr {[saffbench::figure stuck undecided] > 0}]
} -result {missing 1}

test saffbench-1.5 {a decision time that cannot be measured reads as a failing value} -constraints ngspice -body {
    expr {[saffbench::figure stuck t_decide_1ps_ps] > 1e6}
} -result 1

# WORST OF TWO ORDERS
test saffbench-2.1 {a slow rising Q gives the decision time of D first} -constraints ngspice -body {
    expr {[saffbench::figure skew_q t_decide_1ps_ps] > [saffbench::figure plain t_decide_1ps_ps] + 40}
} -result 1

test saffbench-2.2 {a slow falling Q gives the decision time of CLK first} -constraints ngspice -body {
    expr {[saffbench::figure skew_qb t_decide_1ps_ps] > [saffbench::figure plain t_decide_1ps_ps] + 40}
} -result 1

test saffbench-2.3 {20 fF on Q adds to the energy of deciding 1} -constraints ngspice -body {
    expr {[saffbench::figure skew_q e_flip_fj] > [saffbench::figure plain e_flip_fj] + 40}
} -result 1

test saffbench-2.4 {20 fF on QB adds to the energy of deciding 0} -constraints ngspice -body {
    expr {[saffbench::figure skew_qb e_flip_fj] > [saffbench::figure plain e_flip_fj] + 40}
} -result 1

# DECISION FROM THE STOP TAP
test saffbench-3.1 {the decision from the STOP tap is printed and measured} -constraints ngspice -body {
    set time [saffbench::figure plain t_decide_5ps_tap_ps]
    expr {[string is double -strict $time] && $time > 0 && $time < 1e6}
} -result 1

test saffbench-3.2 {the decision from the STOP tap adds the tap buffer to the pin's decision at 10 ps} -constraints ngspice -body {
    set extra [expr {[saffbench::figure plain t_decide_5ps_tap_ps] - [saffbench::figure plain t_decide_10ps_ps]}]
    expr {$extra > 0 && $extra < 200}
} -result 1

test saffbench-3.3 {outputs that never reach a rail read as 1 s from the STOP tap} -constraints ngspice -body {
    expr {[saffbench::figure stuck t_decide_5ps_tap_ps] == 1e12}
} -result 1

test saffbench-3.4 {a slow Q edge on either side slows the decision from the STOP tap} -constraints ngspice -body {
    set plain [saffbench::figure plain t_decide_5ps_tap_ps]
    list [expr {[saffbench::figure skew_q t_decide_5ps_tap_ps] > $plain + 40}] \
        [expr {[saffbench::figure skew_qb t_decide_5ps_tap_ps] > $plain + 40}]
} -result {1 1}

# The fast order of skew_q decides at 10 ps from the pin well before its slow
# order does, so only the slow order can bring the figure from the tap above it.
test saffbench-3.5 {the decision from the STOP tap takes the slower order} -constraints ngspice -body {
    lmap stub {skew_q skew_qb} {
        expr {[saffbench::figure $stub t_decide_5ps_tap_ps] > [saffbench::figure $stub t_decide_10ps_ps]}
    }
} -result {1 1}

cleanupTests
