package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools vtc_study.tcl]
lappend auto_path [file join $root tdlib]
package require tdlib

testConstraint ngspice [expr {[auto_execok ngspice] ne "" && [info exists ::env(PDK_ROOT)]}]

namespace eval saffbench {
    # run, deck, stub cell, bisection steps
    variable runs {
        plain saff.sp plain 8
        raise_d saff.sp raise_d 5
        raise_clk saff.sp raise_clk 5
        stuck saff.sp stuck 2
        skew_q saff.sp skew_q 2
        skew_qb saff.sp skew_qb 2
        offset_raise_d saff_offset.sp raise_d 5
        offset_stuck saff_offset.sp stuck 2
        rise_plain saff_rise.sp plain 8
        rise_raise_d saff_rise.sp raise_d 5
        rise_stuck saff_rise.sp stuck 2
        rise_skew_q saff_rise.sp skew_q 2
        rise_skew_qb saff_rise.sp skew_qb 2
        rise_load_d saff_rise.sp load_d 2
        rise_load_clk saff_rise.sp load_clk 2
        rise_offset_raise_d saff_rise_offset.sp raise_d 5
        rise_offset_stuck saff_rise_offset.sp stuck 2
        fall_plain saff_fall.sp plain 9
        fall_raise_d saff_fall.sp raise_d 5
        fall_stuck saff_fall.sp stuck 2
        fall_skew_q saff_fall.sp skew_q 2
        fall_skew_qb saff_fall.sp skew_qb 2
        fall_load_d saff_fall.sp load_d 2
        fall_offset_raise_d saff_fall_offset.sp raise_d 5
    }
    variable figures {}
    variable complaints {}
}

# A saff deck with one stub cell in place of the flip-flop. The stubs wrap the
# schematic of the default cell, or of the pfet form for the saff_fall decks,
# renamed saff_core, and the decks of saff_rise and saff_fall instantiate them
# under the name saff. To save time, only the plain stub's runs of those two
# benches keep the VTC pair for td, the others take td as 14 ps without it,
# and every stub but plain runs with a largest step of 10 ps. Runs that need no fine threshold take
# fewer bisection steps, to save time.
proc saffbench::deck {bench stub steps} {
    set text [study::slurp [file join $::root benches tdlib $bench]]
    set lines [split $text \n]
    set body [join [lrange $lines 1 end] \n]
    if {![regsub -line {^let steps = \d+$} $body "let steps = $steps" body]} {
        error "saffbench: $bench has no step count to change"
    }
    set core {}
    if {[string match saff_fall* $bench]} {
        set core {draw rows input pfet}
    }
    set cells [list [tdlib::saff::spice saff_core $core] \
        [study::slurp [file join $::root tests cases saff_stub_$stub.spice]]]
    if {[regexp {^saff_(rise|fall)} $bench -> form]} {
        if {![regsub -all -line "^(x\\S+ .*) saff_$form\$" $body {\1 saff} body]} {
            error "saffbench: $bench has no saff_$form instance"
        }
        if {[string match *_offset.sp $bench]} {
        } elseif {$stub eq "plain"} {
            lappend cells [tdlib::vtc_pair::spice vtc_pair {}] \
                [tdlib::csinv::spice csinv_both {starve both guard both}]
        } elseif {![regsub {\* VTC FOR td\n.*?(?=\.control)} $body {} body]
                || ![regsub {\* td OF THE CORNER\n.*?(?=\* TIME OFFSET)} $body \
                    "let td_ps = 14\nlet td_half = 7e-12\n\n" body]} {
            error "saffbench: $bench has no VTC section to leave out"
        }
    }
    if {$stub ne "plain"} {
        regsub -all -line {^(\s*tran 1p \S+ 0) 5p$} $body {\1 10p} body
    }
    join [list [lindex $lines 0] [study::header tt] {*}$cells $body] \n
}

proc saffbench::read_figures {log} {
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        dict set figures $name $value
    }
    return $figures
}

# Every run starts at once, one ngspice thread each, and the wait is bounded by
# a count of polls rather than by a time.
proc saffbench::run_all {} {
    variable runs
    variable figures
    variable complaints
    set folder [makeDirectory saff_bench]
    foreach {run bench stub steps} $runs {
        set path [file join $folder $run]
        set handle [open $path.sp w]
        puts $handle [deck $bench $stub $steps]
        close $handle
        file delete $path.done
        exec sh -c "cd '$folder' && ngspice -b '$run.sp' > '$run.log' 2>&1; echo \$? > '$run.done'" &
    }
    foreach {run bench stub steps} $runs {
        set path [file join $folder $run]
        set polls 0
        while {![file exists $path.done] || [file size $path.done] == 0} {
            if {[incr polls] > 12000} {
                error "saffbench: $run did not finish"
            }
            after 100
        }
        set log [study::slurp $path.log]
        dict set figures $run [read_figures $log]
        foreach line [regexp -all -inline -line {^(?:Error|Warning from checkvalid).*$} $log] {
            dict lappend complaints $run $line
        }
    }
}

proc saffbench::figure {run name} {
    variable figures
    if {![dict exists $figures $run $name]} {
        return missing
    }
    dict get $figures $run $name
}

if {[testConstraint ngspice]} {
    saffbench::run_all
}

# RUNS
# Outputs that never reach a rail leave the measure of Q's crossing empty,
# which the decks expect, so that complaint is allowed for the stuck stub.
test saffbench-0.1 {no run reports an ngspice error or a vector it cannot find} -constraints ngspice -body {
    set found {}
    dict for {run lines} $saffbench::complaints {
        foreach line $lines {
            if {![string match *stuck $run] || ![string match "Error: measure*t_q*" $line]} {
                lappend found $run $line
            }
        }
    }
    return $found
} -result {}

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

# OFFSET ALONE
test saffbench-4.1 {with the same steps the offset deck reads the offset of the bench} -constraints ngspice -body {
    set offset [saffbench::figure offset_raise_d offset_ps]
    list [expr {$offset < -0.5}] [expr {abs($offset - [saffbench::figure raise_d offset_ps]) < 0.01}]
} -result {1 1}

test saffbench-4.2 {outputs that never reach a rail leave the offset deck's figure unprinted} -constraints ngspice -body {
    list [saffbench::figure offset_stuck offset_ps] [expr {[saffbench::figure offset_stuck undecided] > 0}]
} -result {missing 1}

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

# SAFF_RISE ON LINE NODES
test saffbench-5.1 {on line nodes the schematic reads no offset and no undecided run} -constraints ngspice -body {
    list [expr {abs([saffbench::figure rise_plain offset_ps]) < 0.05}] [saffbench::figure rise_plain undecided]
} -result {1 0.000000e+00}

test saffbench-5.2 {with the same steps the offset deck of saff_rise reads the offset of its bench} -constraints ngspice -body {
    set offset [saffbench::figure rise_offset_raise_d offset_ps]
    list [expr {$offset < -0.5}] [expr {abs($offset - [saffbench::figure rise_raise_d offset_ps]) < 0.01}]
} -result {1 1}

test saffbench-5.3 {outputs that never reach a rail leave no offset, and the decision and energy fail} -constraints ngspice -body {
    list [saffbench::figure rise_stuck offset_ps] [saffbench::figure rise_offset_stuck offset_ps] \
        [expr {[saffbench::figure rise_stuck t_decide_half_td_ps] == 1e12}] \
        [expr {[saffbench::figure rise_stuck e_change_fj] == 1e15}]
} -result {missing missing 1 1}

test saffbench-5.4 {the energy under the tone weighs 5.8 changes and 9.2 holds of 15} -constraints ngspice -body {
    set change [saffbench::figure rise_plain e_change_fj]
    set hold [saffbench::figure rise_plain e_hold_fj]
    expr {abs([saffbench::figure rise_plain e_tone_fj] - (5.8 * $change + 9.2 * $hold) / 15) < 1e-3 * $change}
} -result 1

test saffbench-5.5 {a change costs more on the loaded side, whichever it is} -constraints ngspice -body {
    set plain [saffbench::figure rise_plain e_change_fj]
    list [expr {[saffbench::figure rise_skew_q e_change_fj] > $plain + 40}] \
        [expr {[saffbench::figure rise_skew_qb e_change_fj] > $plain + 40}]
} -result {1 1}

test saffbench-5.6 {the decision at td/2 takes the slower order, whichever it is} -constraints ngspice -body {
    set plain [saffbench::figure rise_plain t_decide_half_td_ps]
    list [expr {[saffbench::figure rise_skew_q t_decide_half_td_ps] > $plain + 40}] \
        [expr {[saffbench::figure rise_skew_qb t_decide_half_td_ps] > $plain + 40}]
} -result {1 1}

test saffbench-5.7 {2 fF more on one pin reads on that pin alone} -constraints ngspice -body {
    set d [saffbench::figure rise_plain cin_d_ff]
    set clk [saffbench::figure rise_plain cin_clk_ff]
    list [expr {abs([saffbench::figure rise_load_d cin_d_ff] - $d - 2) < 0.1}] \
        [expr {abs([saffbench::figure rise_load_d cin_clk_ff] - $clk) < 0.1}] \
        [expr {abs([saffbench::figure rise_load_clk cin_clk_ff] - $clk - 2) < 0.1}] \
        [expr {abs([saffbench::figure rise_load_clk cin_d_ff] - $d) < 0.1}]
} -result {1 1 1 1}

test saffbench-5.8 {td is the VTC span over 16, between the library's 10 and 15 ps} -constraints ngspice -body {
    set td [saffbench::figure rise_plain td_ps]
    expr {$td > 10 && $td < 15}
} -result 1

# SAFF_FALL ON FALLING LINE NODES
# D raised by 100 mV crosses half the supply later on a falling edge, so there
# CLK wins early and the offset turns positive.
test saffbench-6.1 {on falling line nodes the pfet form reads no offset and no undecided run} -constraints ngspice -body {
    list [expr {abs([saffbench::figure fall_plain offset_ps]) < 0.05}] [saffbench::figure fall_plain undecided]
} -result {1 0.000000e+00}

test saffbench-6.2 {a raised D loses on falling edges, and the offset deck reads the bench's offset} -constraints ngspice -body {
    set offset [saffbench::figure fall_offset_raise_d offset_ps]
    list [expr {$offset > 0.5}] [expr {abs($offset - [saffbench::figure fall_raise_d offset_ps]) < 0.01}]
} -result {1 1}

test saffbench-6.3 {outputs that never reach a rail leave no offset, and the decision and energy fail} -constraints ngspice -body {
    list [saffbench::figure fall_stuck offset_ps] \
        [expr {[saffbench::figure fall_stuck t_decide_less_element_ps] > 1e6}] \
        [expr {[saffbench::figure fall_stuck e_change_fj] == 1e15}]
} -result {missing 1 1}

test saffbench-6.4 {the energy under the tone weighs 5.8 changes and 9.2 holds of 15} -constraints ngspice -body {
    set change [saffbench::figure fall_plain e_change_fj]
    set hold [saffbench::figure fall_plain e_hold_fj]
    expr {abs([saffbench::figure fall_plain e_tone_fj] - (5.8 * $change + 9.2 * $hold) / 15) < 1e-3 * $change}
} -result 1

test saffbench-6.5 {the change energy and the decision take the worse order, whichever it is} -constraints ngspice -body {
    set energy [saffbench::figure fall_plain e_change_fj]
    set time [saffbench::figure fall_plain t_decide_half_td_ps]
    lmap stub {fall_skew_q fall_skew_qb} {
        expr {[saffbench::figure $stub e_change_fj] > $energy + 40
            && [saffbench::figure $stub t_decide_half_td_ps] > $time + 40}
    }
} -result {1 1}

test saffbench-6.6 {2 fF more on D reads on the D pin alone, charge taken out on the falling edge} -constraints ngspice -body {
    list [expr {abs([saffbench::figure fall_load_d cin_d_ff] - [saffbench::figure fall_plain cin_d_ff] - 2) < 0.1}] \
        [expr {abs([saffbench::figure fall_load_d cin_clk_ff] - [saffbench::figure fall_plain cin_clk_ff]) < 0.1}]
} -result {1 1}

test saffbench-6.7 {the decision row is the decision less the element ahead of the CLK node} -constraints ngspice -body {
    set element [saffbench::figure fall_plain element_ps]
    list [expr {$element > 10 && $element < 100}] \
        [expr {abs([saffbench::figure fall_plain t_decide_less_element_ps] \
            - ([saffbench::figure fall_plain t_decide_half_td_ps] - $element)) < 1e-3}]
} -result {1 1}

cleanupTests
