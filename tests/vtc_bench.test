package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools vtc_study.tcl]
lappend auto_path [file join $root tdlib]
package require tdlib

testConstraint ngspice [expr {[auto_execok ngspice] ne "" && [info exists ::env(PDK_ROOT)]}]

namespace eval vtcbench {
    # run, then the nets of the stub that move away from their rest level:
    # net, level at the peak
    variable runs {
        rest {}
        over_limit {sharp_p 1.96}
        under_limit {sharp_p 1.94}
        larger_n {sharp_p 2.00 sharp_n 2.05}
        larger_p {sharp_p 2.05 sharp_n 2.00}
        below_ground {sharp_n -0.2}
        no_mid_n {}
    }
    variable figures {}
    variable logs {}
}

# A stub vtc_pair of ideal sources. Every inner net of both halves rests
# within the rails, and a net given a peak steps to it for 20 ps once in the
# first conversion. START and STOP rise in each period, so that the edge
# measures of the deck hold, and 30 fF on CLK stands for the clock devices.
proc vtcbench::stub {run peaks} {
    set rest {ramp 1.0 tail 0.5 foot 0.2 sharp 0.9 mid 0.9}
    set lines [list ".subckt vtc_pair VINP VINN VBIAS CLK EN START STOP VPWR VGND VPB" \
        "cclk CLK VGND 30f" \
        "vstart START VGND pulse(0 1.8 0.8n 20p 20p 500p 2n)" \
        "vstop STOP VGND pulse(0 1.8 0.81n 20p 20p 500p 2n)"]
    foreach half {p n} {
        dict for {net level} $rest {
            if {$run eq "no_mid_n" && "${net}_$half" eq "mid_n"} {
                continue
            }
            if {[dict exists $peaks ${net}_$half]} {
                set peak [dict get $peaks ${net}_$half]
                lappend lines "v${net}_$half ${net}_$half VGND pwl(0 $level 1n $level 1.02n $peak 1.04n $peak 1.06n $level)"
            } else {
                lappend lines "v${net}_$half ${net}_$half VGND $level"
            }
        }
    }
    lappend lines ".ends vtc_pair"
    join $lines \n
}

proc vtcbench::deck {run peaks} {
    set text [study::slurp [file join $::root benches tdlib vtc_pair.sp]]
    set lines [split $text \n]
    join [list [lindex $lines 0] [study::header tt] [stub $run $peaks] \
        [tdlib::csinv::spice csinv_both {starve both guard both}] \
        {*}[lrange $lines 1 end]] \n
}

# Every run starts at once, one ngspice thread each, and the wait is bounded by
# a count of polls rather than by a time.
proc vtcbench::run_all {} {
    variable runs
    variable figures
    variable logs
    set folder [makeDirectory vtc_bench]
    foreach {run peaks} $runs {
        set path [file join $folder $run]
        study::spit $path.sp [deck $run $peaks]
        file delete $path.done
        exec sh -c "cd '$folder' && ngspice -b '$run.sp' > '$run.log' 2>&1; echo \$? > '$run.done'" &
    }
    foreach {run peaks} $runs {
        set path [file join $folder $run]
        set polls 0
        while {![file exists $path.done] || [file size $path.done] == 0} {
            if {[incr polls] > 6000} {
                error "vtcbench: $run did not finish"
            }
            after 100
        }
        set log [study::slurp $path.log]
        dict set logs $run $log
        set found [dict create]
        foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
            dict set found $name $value
        }
        dict set figures $run $found
    }
}

proc vtcbench::figure {run} {
    variable figures
    if {![dict exists $figures $run v_device_max_v]} {
        return missing
    }
    format %.3f [dict get $figures $run v_device_max_v]
}

proc vtcbench::errors {run} {
    variable logs
    regexp -all -inline -line {^Error.*$} [dict get $logs $run]
}

if {[testConstraint ngspice]} {
    vtcbench::run_all
}

# DEVICE VOLTAGES
test vtcbench-1.1 {at rest the supply and the driven CLK are the largest, under the limit} -constraints ngspice -body {
    list [vtcbench::errors rest] [expr {[vtcbench::figure rest] < 1.94}]
} -result {{} 1}

test vtcbench-1.2 {a net 10 mV past the limit reads past it} -constraints ngspice -body {
    vtcbench::figure over_limit
} -result 1.960

test vtcbench-1.3 {a net 10 mV under the limit reads under it} -constraints ngspice -body {
    vtcbench::figure under_limit
} -result 1.940

test vtcbench-1.4 {the larger half is taken, whichever half it is} -constraints ngspice -body {
    list [vtcbench::figure larger_n] [vtcbench::figure larger_p]
} -result {2.050 2.050}

test vtcbench-1.5 {a net below VGND counts against VPWR} -constraints ngspice -body {
    vtcbench::figure below_ground
} -result 2.000

test vtcbench-1.6 {a missing inner net is an ngspice error} -constraints ngspice -body {
    expr {[llength [vtcbench::errors no_mid_n]] > 0}
} -result 1

cleanupTests
