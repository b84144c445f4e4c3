package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches post vtc_transfer.tcl]

# Eleven conversions from -100 to +100 mV. The delay is a function of the input
# in V and returns T = t_stop - t_start in ps, split around 400 ps.
proc transfer {delay {inputs {}}} {
    if {$inputs eq ""} {
        for {set k 0} {$k <= 10} {incr k} {
            lappend inputs [expr {-0.1 + 0.02 * $k}]
        }
    }
    lmap input $inputs {
        set difference [apply $delay $input]
        list $input [expr {(400 - $difference / 2) * 1e-12}] [expr {(400 + $difference / 2) * 1e-12}]
    }
}

proc near {a b} {expr {abs($a - $b) < 1e-6 * max(1.0, abs($b))}}

proc write_case {name text} {
    set path [tcltest::makeFile $text $name]
    return $path
}

# FIGURES
test vtc-1.1 {a straight transfer of 1 ps/mV has a 200 ps span and no deviation} -body {
    set figures [vtc::figures [transfer {v {expr {1000.0 * $v}}}]]
    list [near [dict get $figures span_ps] 200] [near [dict get $figures inl_lsb] 0] \
        [near [dict get $figures skew_lsb] 0] [near [dict get $figures gain_ps_per_mv] 1]
} -result {1 1 1 1}

# T = 1000 v + 1e4 v^3 (ps, v in V): the end-point line is 1010 v, the largest
# distance lies at the grid point v = 60 mV, 1e4 * (0.06^3 - 0.01 * 0.06) =
# -3.84 ps, and the span is 220 ps, so 3.84 / (220 / 16) = 0.279273 LSB.
test vtc-1.2 {a cubic transfer gives the deviation of its closed form} -body {
    set figures [vtc::figures [transfer {v {expr {1000.0 * $v + 1e4 * $v ** 3}}}]]
    list [near [dict get $figures span_ps] 220] [near [dict get $figures inl_lsb] 0.279273] \
        [near [dict get $figures deviation_pct] [expr {100 * 3.84 / 220}]]
} -result {1 1 1}

# 0.25 LSB of a 200 ps span is 3.125 ps. One point 3.2 ps off the line reads
# just over that.
test vtc-1.3 {a point just past a quarter LSB off the line reads over 0.25} -body {
    set figures [vtc::figures [transfer {v {expr {1000.0 * $v + (abs($v - 0.04) < 1e-9 ? 3.2 : 0)}}}]]
    expr {[dict get $figures inl_lsb] > 0.25 && [dict get $figures inl_lsb] < 0.26}
} -result 1

test vtc-1.4 {the larger deviation is taken whichever sign and side it has} -body {
    set first [vtc::figures [transfer {v {expr {1000.0 * $v + (abs($v + 0.04) < 1e-9 ? 2.0 : 0) + (abs($v - 0.04) < 1e-9 ? -3.0 : 0)}}}]]
    set second [vtc::figures [transfer {v {expr {1000.0 * $v + (abs($v + 0.04) < 1e-9 ? -3.0 : 0) + (abs($v - 0.04) < 1e-9 ? 2.0 : 0)}}}]]
    list [near [dict get $first inl_lsb] [expr {3.0 / 12.5}]] [near [dict get $second inl_lsb] [expr {3.0 / 12.5}]]
} -result {1 1}

test vtc-1.5 {skew keeps its sign: STOP late at zero input is positive} -body {
    set late [vtc::figures [transfer {v {expr {1000.0 * $v + 2.5}}}]]
    set early [vtc::figures [transfer {v {expr {1000.0 * $v - 2.5}}}]]
    list [near [dict get $late skew_lsb] 0.2] [near [dict get $early skew_lsb] -0.2]
} -result {1 1}

test vtc-1.6 {rows may come in any order} -body {
    set rows [transfer {v {expr {1000.0 * $v + 1e4 * $v ** 3}}}]
    set shuffled [concat [lrange $rows 6 end] [lreverse [lrange $rows 0 5]]]
    expr {[vtc::figures $rows] eq [vtc::figures $shuffled]}
} -result 1

test vtc-1.7 {the later edge is the latest of START and STOP over all conversions} -body {
    set rows [transfer {v {expr {1000.0 * $v}}}]
    set slow_start [lreplace $rows 0 0 [list -0.1 520e-12 350e-12]]
    set slow_stop [lreplace $rows end end [list 0.1 350e-12 530e-12]]
    list [near [dict get [vtc::figures $slow_start] t_late_ps] 520] \
        [near [dict get [vtc::figures $slow_stop] t_late_ps] 530]
} -result {1 1}

# REFUSED INPUTS
test vtc-2.1 {an even count of conversions is refused} -body {
    vtc::figures [lrange [transfer {v {expr {1000.0 * $v}}}] 0 9]
} -returnCodes error -match glob -result {*odd number of conversions*}

test vtc-2.2 {a delay falling with the input is refused} -body {
    vtc::figures [transfer {v {expr {-1000.0 * $v}}}]
} -returnCodes error -match glob -result {*does not rise*}

test vtc-2.3 {a sweep without a zero-input conversion is refused} -body {
    vtc::figures [transfer {v {expr {1000.0 * $v}}} {-0.1 -0.05 0.01 0.05 0.1}]
} -returnCodes error -match glob -result {*not at zero input*}

test vtc-2.4 {a missing file is refused} -body {
    vtc::read_transfer [file join [tcltest::temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {*no transfer file*}

test vtc-2.5 {a garbled number is refused} -setup {
    set path [write_case garbled.txt "vdiff_v t_start_s t_stop_s\n-0.1 4.7E-1O 3.5E-10\n0 4E-10 4E-10\n0.1 3.5E-10 4.7E-10"]
} -body {
    vtc::read_transfer $path
} -returnCodes error -match glob -result {*is not a number*}

test vtc-2.6 {a line with a missing field is refused} -setup {
    set path [write_case short.txt "vdiff_v t_start_s t_stop_s\n-0.1 4.7E-10\n0 4E-10 4E-10\n0.1 3.5E-10 4.7E-10"]
} -body {
    vtc::read_transfer $path
} -returnCodes error -match glob -result {*unparsed line*}

test vtc-2.7 {a file without its header is refused} -setup {
    set path [write_case headless.txt "-0.1 4.7E-10 3.5E-10\n0 4E-10 4E-10\n0.1 3.5E-10 4.7E-10"]
} -body {
    vtc::read_transfer $path
} -returnCodes error -match glob -result {*header line*}

test vtc-2.8 {the script exits non-zero on a garbled file and prints no figure} -setup {
    set path [write_case garbled_run.txt "vdiff_v t_start_s t_stop_s\n-0.1 nan 3.5E-10\n0 4E-10 4E-10\n0.1 3.5E-10 4.7E-10"]
} -body {
    set code [catch {exec tclsh [file join $root benches post vtc_transfer.tcl] $path} output]
    list $code [string match "*span_ps*" $output]
} -result {1 0}

test vtc-2.9 {the script prints every figure from a good file} -setup {
    set text "vdiff_v t_start_s t_stop_s"
    foreach row [transfer {v {expr {1000.0 * $v}}}] {
        append text \n [join $row]
    }
    set path [write_case good_run.txt $text]
} -body {
    lmap line [split [exec tclsh [file join $root benches post vtc_transfer.tcl] $path] \n] {lindex $line 0}
} -result {span_ps inl_lsb deviation_pct skew_lsb gain_ps_per_mv t_late_ps}

cleanupTests
