package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches post vdline.tcl]
set cases [file join $root tests cases]
source $script

# Rows from a table of conversions, each {conversion dT skews} with the 15 tap
# skews in ps. START_TAP edges are spread over the taps and the conversions.
proc edges {table} {
    set rows {}
    foreach entry $table {
        lassign $entry conversion shift skews
        set tap 1
        foreach skew $skews {
            set start [expr {20e-9 * $conversion + 40e-12 * $tap}]
            lappend rows [list $conversion $shift $tap $start [expr {$start + 1e-12 * $skew}]]
            incr tap
        }
    }
    return $rows
}

# Conversions 1, 2, ... at the given dT values, every tap skew linear in dT
proc line {thresholds points {slope 1.0}} {
    set conversion 0
    lmap point $points {
        list [incr conversion] $point [lmap threshold $thresholds {expr {$slope * ($point - $threshold)}}]
    }
}

proc ideal {lsb {offset 0.0}} {
    lmap tap {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {($tap - 8) * $lsb + $offset}}
}

# Thresholds from the 14 code widths in LSB, tap 1 at -7 LSB
proc from_widths {widths {lsb 10.0}} {
    set threshold [expr {-7 * $lsb}]
    set thresholds [list $threshold]
    foreach width $widths {
        lappend thresholds [set threshold [expr {$threshold + $width * $lsb}]]
    }
    return $thresholds
}

proc near {a b {tolerance 1e-9}} {expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}}

proc near_all {values expected {tolerance 1e-9}} {
    foreach value $values target $expected {
        if {$value eq "" || $target eq "" || ![near $value $target $tolerance]} {
            return "$values differs from $expected"
        }
    }
    return 1
}

proc figures_near {figures expected {tolerance 1e-9}} {
    set wrong {}
    dict for {name value} $expected {
        if {![near [dict get $figures $name] $value $tolerance]} {
            lappend wrong $name [dict get $figures $name]
        }
    }
    return $wrong
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Exit status, stdout and stderr of the script run on its own
proc run_post {arguments} {
    set output [file join [tcltest::temporaryDirectory] vdline_stdout.txt]
    set errors [file join [tcltest::temporaryDirectory] vdline_stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$arguments > $output 2> $errors} message options]} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            error $message
        }
    }
    set result [list $status [read_text $output] [read_text $errors]]
    file delete $output $errors
    return $result
}

set grid {-60 -22 10 63}

# THRESHOLDS
test vdline-1.1 {a linear skew of slope 1 gives its own zero for every tap} -body {
    near_all [vdline::thresholds [edges [line [ideal 5] $grid]]] [ideal 5]
} -result 1

# Tap 8 skews of -9 ps at -22 ps and +3 ps at 10 ps cross zero at
# -22 + 32 * 9 / 12 = 2 ps, away from the midpoint of the pair (-6 ps).
test vdline-1.2 {the zero is interpolated between dT points of uneven spacing} -body {
    set table [line [ideal 5] $grid]
    foreach index {0 1 2 3} skew {-50 -9 3 40} {
        lset table $index 2 7 $skew
    }
    near [lindex [vdline::thresholds [edges $table]] 7] 2
} -result 1

test vdline-1.3 {a skew of exactly zero at a dT point gives that dT} -body {
    set thresholds [ideal 2]
    set points [lmap threshold $thresholds {expr {int($threshold)}}]
    near_all [vdline::thresholds [edges [line $thresholds $points]]] $thresholds
} -result 1

# Conversion 3 repeats the dT of conversion 5 with every skew 4 ps lower, as if
# each threshold lay 4 ps later.
test vdline-1.4 {a repeated dT takes the last conversion, whatever the row order} -body {
    set table [line [ideal 5] {-60 -22 10 63 10}]
    lset table 2 2 [lmap skew [lindex $table 2 2] {expr {$skew - 4}}]
    set rows [edges $table]
    list [near_all [vdline::thresholds $rows] [ideal 5]] \
        [near_all [vdline::thresholds [lreverse $rows]] [ideal 5]]
} -result {1 1}

# With the 4 ps lower skews last, tap 8 reads -22 + 22 * 32 / 28 = 22/7 ps and
# tap 15 reads 10 + 29 * 53 / 57 ps.
test vdline-1.5 {the skews of the last conversion at a repeated dT are used} -body {
    set table [line [ideal 5] {-60 -22 10 63 10}]
    lset table 4 2 [lmap skew [lindex $table 4 2] {expr {$skew - 4}}]
    set thresholds [vdline::thresholds [edges $table]]
    list [near [lindex $thresholds 7] [expr {22.0 / 7}]] [near [lindex $thresholds 14] [expr {10 + 29.0 * 53 / 57}]]
} -result {1 1}

test vdline-1.6 {a linear skew of slope 0.97 gives its exact zero far within 1/32 LSB} -body {
    set exact [lmap threshold [ideal 6.3 1.7] tap {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        expr {$threshold + ($tap % 3 == 0 ? 0.8 : 0.0)}
    }]
    set points {}
    for {set point -55} {$point <= 57} {incr point 8} {
        lappend points $point
    }
    set worst 0.0
    foreach threshold [vdline::thresholds [edges [line $exact $points 0.97]]] target $exact {
        set worst [expr {max($worst, abs($threshold - $target) / 6.3)}]
    }
    expr {$worst < 1.0 / 32 / 1000}
} -result 1

# The file has taps at 7 (j - 8) + 2 ps with slope 1, except tap 5, whose skews
# of -9.7 ps at -37 ps and +14.8 ps at 12 ps give -37 + 49 * 9.7 / 24.5 =
# -17.6 ps. Conversion 3 at dT 12 ps is 20 ps low and is replaced by conversion 6.
test vdline-1.7 {the thresholds of the line case file} -body {
    near_all [vdline::thresholds [vdline::read_edges [file join $cases vdline_line.txt]]] \
        {-47 -40 -33 -26 -17.6 -12 -5 2 9 16 23 30 37 44 51}
} -result 1

# FIGURES
test vdline-2.1 {an ideal line has no DNL or INL and keeps its offset} -body {
    figures_near [vdline::figures [ideal 4.6 1.15]] {
        lsb_ps 4.6 dnl_lsb 0 dnl_rms_lsb 0 inl_lsb 0 offset_lsb 0.25 odd_even_lsb 0
        theta_1_ps -31.05 theta_8_ps 1.15 theta_15_ps 33.35
    }
} -result {}

# Tap 6 moved up by 5.5 ps makes code 5 15.5 ps and code 6 4.5 ps wide.
test vdline-2.2 {one code 1.55 LSB wide reads a DNL over 0.5} -body {
    set thresholds [lreplace [ideal 10] 5 5 -14.5]
    set figures [vdline::figures $thresholds]
    list [expr {[dict get $figures dnl_lsb] > 0.5}] [figures_near $figures [list \
        lsb_ps 10 dnl_lsb 0.55 dnl_rms_lsb [expr {sqrt(2 * 0.55 ** 2 / 14)}] inl_lsb 0.55 \
        offset_lsb [expr {0.55 / 15}] odd_even_lsb [expr {1.1 / 7}] theta_6_ps -14.5]]
} -result {1 {}}

test vdline-2.3 {a DNL of exactly 0.5 reads 0.5 and not over} -body {
    set dnl [dict get [vdline::figures [lreplace [ideal 10] 5 5 -15.0]] dnl_lsb]
    list [expr {$dnl == 0.5}] [expr {$dnl > 0.5}]
} -result {1 0}

test vdline-2.4 {a DNL of 0.5001 reads over 0.5} -body {
    set dnl [dict get [vdline::figures [lreplace [ideal 10] 5 5 -14.999]] dnl_lsb]
    list [expr {$dnl > 0.5}] [near $dnl 0.5001]
} -result {1 1}

test vdline-2.5 {the largest DNL is taken whichever sign comes first} -body {
    lmap widths {
        {1 1 1.7 1 1 1 1 0.6 1 1 1 0.7 1 1}
        {1 1 0.6 1 1 1 1 0.7 1 1 1 1.7 1 1}
        {1 1 1.4 1 1 1 1 1.3 1 1 1 0.3 1 1}
        {1 1 0.3 1 1 1 1 1.4 1 1 1 1.3 1 1}
    } {
        near [dict get [vdline::figures [from_widths $widths]] dnl_lsb] 0.7
    }
} -result {1 1 1 1}

# Codes 3, 8 and 12 of 1.7, 0.6 and 0.7 LSB put taps 4 to 8 0.7 LSB and taps 9
# to 12 0.3 LSB above the end-point line. Odd codes average 7.7 / 7 = 1.1 LSB
# and even codes 6.3 / 7 = 0.9 LSB.
test vdline-2.6 {every figure of a line with three uneven codes} -body {
    figures_near [vdline::figures [from_widths {1 1 1.7 1 1 1 1 0.6 1 1 1 0.7 1 1}]] [list \
        lsb_ps 10 dnl_lsb 0.7 dnl_rms_lsb [expr {sqrt((0.49 + 0.16 + 0.09) / 14)}] inl_lsb 0.7 \
        offset_lsb [expr {(5 * 0.7 + 4 * 0.3) / 15}] odd_even_lsb 0.2 \
        theta_4_ps -33 theta_9_ps 13 theta_13_ps 50]
} -result {}

# Tap 5 at -18 ps lies above tap 6 at -20 ps, so code 4 is 2.2 LSB and code 5
# -0.2 LSB wide, and odd codes average 2.4 / 7 LSB less than even ones.
test vdline-2.7 {thresholds out of order give a DNL below -1 and no error} -body {
    figures_near [vdline::figures [lreplace [ideal 10] 4 4 -18.0]] [list \
        lsb_ps 10 dnl_lsb 1.2 inl_lsb 1.2 odd_even_lsb [expr {-2.4 / 7}] theta_5_ps -18]
} -result {}

# Tap 5 of the case file lies 1.4 ps = 0.2 LSB above its place, so codes 4 and
# 5 read +0.2 and -0.2 LSB.
test vdline-2.8 {the figures of the line case file} -body {
    figures_near [vdline::figures [vdline::thresholds [vdline::read_edges [file join $cases vdline_line.txt]]]] [list \
        lsb_ps 7 dnl_lsb 0.2 dnl_rms_lsb [expr {sqrt(2 * 0.04 / 14)}] inl_lsb 0.2 \
        offset_lsb [expr {(15 * 2 + 1.4) / 15 / 7}] odd_even_lsb [expr {-0.4 / 7}]]
} -result {}

test vdline-2.9 {the figures come in a fixed order, thresholds last} -body {
    dict keys [vdline::figures [ideal 5]]
} -result {lsb_ps dnl_lsb dnl_rms_lsb inl_lsb offset_lsb odd_even_lsb theta_1_ps theta_2_ps\
    theta_3_ps theta_4_ps theta_5_ps theta_6_ps theta_7_ps theta_8_ps theta_9_ps theta_10_ps\
    theta_11_ps theta_12_ps theta_13_ps theta_14_ps theta_15_ps}

# REFUSED ROWS
test vdline-3.1 {a tap whose skew never crosses zero is refused} -body {
    vdline::thresholds [edges [line [lreplace [ideal 5] 5 5 -80] $grid]]
} -returnCodes error -result {vdline: the skew of tap 6 does not cross zero between dT = -60 and 63 ps}

test vdline-3.2 {a skew that falls between two dT points is refused} -body {
    set table [line [ideal 5] $grid]
    lset table 1 2 8 [lindex $table 2 2 8]
    lset table 2 2 8 -30
    vdline::thresholds [edges $table]
} -returnCodes error -result {vdline: the skew of tap 9 does not rise from dT = -22 to 10 ps}

test vdline-3.3 {a missing tap is refused} -body {
    vdline::thresholds [lreplace [edges [line [ideal 5] $grid]] 26 26]
} -returnCodes error -result {vdline: tap 12 is missing from conversion 2}

test vdline-3.4 {a missing conversion is refused} -body {
    set table [line [ideal 5] $grid]
    lset table 2 0 4
    lset table 3 0 5
    vdline::thresholds [edges $table]
} -returnCodes error -result {vdline: conversion 3 is missing}

test vdline-3.5 {a single distinct dT is refused, even when repeated} -body {
    vdline::thresholds [edges [line [ideal 5] {0 0.0}]]
} -returnCodes error -result {vdline: at least 2 distinct dT values are needed (got 1)}

test vdline-3.6 {a conversion with two dT values is refused} -body {
    vdline::thresholds [lreplace [edges [line [ideal 5] $grid]] 3 3 {1 -59 4 1e-8 1e-8}]
} -returnCodes error -result {vdline: conversion 1 has more than one dT}

test vdline-3.7 {a tap given twice in a conversion is refused} -body {
    vdline::thresholds [lreplace [edges [line [ideal 5] $grid]] 3 3 {1 -60 5 1e-8 1e-8}]
} -returnCodes error -result {vdline: tap 5 appears twice in conversion 1}

test vdline-3.8 {a tap outside 1 to 15 is refused} -body {
    vdline::thresholds [concat [edges [line [ideal 5] $grid]] {{2 -22 16 1e-8 1e-8}}]
} -returnCodes error -result {vdline: tap 16 in conversion 2 is outside 1 to 15}

test vdline-3.9 {an edge time of zero is refused} -body {
    vdline::thresholds [lreplace [edges [line [ideal 5] $grid]] 3 3 {1 -60 4 0 1e-8}]
} -returnCodes error -result {vdline: an edge time of tap 4 in conversion 1 is not positive}

test vdline-3.10 {no rows are refused} -body {
    vdline::thresholds {}
} -returnCodes error -result {vdline: no conversion}

test vdline-3.11 {a line whose last tap lies below its first has no LSB} -body {
    vdline::figures [lreverse [ideal 5]]
} -returnCodes error -result {vdline: tap 15 does not lie above tap 1, so the line has no LSB}

test vdline-3.12 {a line of 14 thresholds is refused} -body {
    vdline::figures [lrange [ideal 5] 1 end]
} -returnCodes error -result {vdline: 15 thresholds are needed (got 14)}

# REFUSED FILES
test vdline-4.1 {a missing file is refused} -body {
    vdline::read_edges [file join [tcltest::temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {vdline: no edge file *absent.txt}

test vdline-4.2 {an empty file is refused} -body {
    vdline::read_edges [file join $cases vdline_empty.txt]
} -returnCodes error -match glob -result {vdline: * does not start with the header line}

test vdline-4.3 {a file with only its header has no conversion} -setup {
    set path [makeFile "conversion dt_ps tap t_start_s t_stop_s" header_only.txt]
} -body {
    vdline::thresholds [vdline::read_edges $path]
} -returnCodes error -result {vdline: no conversion}

test vdline-4.4 {a garbled number is refused} -body {
    vdline::read_edges [file join $cases vdline_garbled.txt]
} -returnCodes error -match glob -result {vdline: "4.038OO000e-08" is not a number in *}

test vdline-4.5 {nan is not a number} -setup {
    set path [makeFile "conversion dt_ps tap t_start_s t_stop_s\n1 -10 1 nan 2e-8" nan.txt]
} -body {
    vdline::read_edges $path
} -returnCodes error -match glob -result {vdline: "nan" is not a number in *}

test vdline-4.6 {a line with a missing field is refused} -setup {
    set path [makeFile "conversion dt_ps tap t_start_s t_stop_s\n1 -10 1 2e-8" short.txt]
} -body {
    vdline::read_edges $path
} -returnCodes error -match glob -result {vdline: unparsed line "1 -10 1 2e-8" in *}

test vdline-4.7 {a conversion number with a fraction is refused} -setup {
    set path [makeFile "conversion dt_ps tap t_start_s t_stop_s\n1.5 -10 1 2e-8 2e-8" fraction.txt]
} -body {
    vdline::read_edges $path
} -returnCodes error -match glob -result {vdline: "1.5" is not a whole number in *}

test vdline-4.8 {a file missing tap 9 of conversion 4 is refused} -body {
    vdline::thresholds [vdline::read_edges [file join $cases vdline_missing_tap.txt]]
} -returnCodes error -result {vdline: tap 9 is missing from conversion 4}

test vdline-4.9 {a file whose tap 15 never crosses zero is refused} -body {
    vdline::thresholds [vdline::read_edges [file join $cases vdline_no_crossing.txt]]
} -returnCodes error -result {vdline: the skew of tap 15 does not cross zero between dT = -100 and 130 ps}

# SCRIPT
test vdline-5.1 {the script reads the run folder and prints every figure} -setup {
    set folder [makeDirectory vdline_run]
    file copy -force [file join $cases vdline_line.txt] [file join $folder vdline_edges.txt]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    lassign [run_post {}] status output errors
    set figures [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unexpected line \"$line\""
        }
        dict set figures $name $value
    }
    list $status $errors [dict size $figures] [figures_near $figures [list \
        lsb_ps 7 dnl_lsb 0.2 dnl_rms_lsb [expr {sqrt(2 * 0.04 / 14)}] inl_lsb 0.2 \
        offset_lsb [expr {31.4 / 105}] odd_even_lsb [expr {-0.4 / 7}] \
        theta_1_ps -47 theta_5_ps -17.6 theta_15_ps 51] 1e-5]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    removeDirectory vdline_run
} -result {0 {} 21 {}}

test vdline-5.2 {the script exits non-zero on a bad or missing file and prints no figure} -body {
    lmap name {vdline_missing_tap vdline_garbled vdline_no_crossing vdline_empty vdline_absent} {
        lassign [run_post [list [file join $cases $name.txt]]] status output errors
        list $status [string match "vdline: *" $errors] [string length $output]
    }
} -result {{1 1 0} {1 1 0} {1 1 0} {1 1 0} {1 1 0}}

test vdline-5.3 {the script without a file or SIGNOFF_DIR exits non-zero} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    lassign [run_post {}] status output errors
    list $status [string match "vdline: *" $errors] [string length $output]
} -cleanup {
    array set ::env $saved
} -result {2 1 0}

cleanupTests
