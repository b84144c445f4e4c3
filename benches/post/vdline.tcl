namespace eval vdline {
    variable taps 15
}

# Rows of the edge file: conversion, dT in ps, tap, and the START_TAP and
# STOP_TAP crossing times in s. The header line is required, so a truncated or
# empty file is refused.
proc vdline::read_edges {path} {
    if {![file readable $path]} {
        error "vdline: no edge file $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {conversion dt_ps tap t_start_s t_stop_s}} {
        error "vdline: $path does not start with the header line"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            error "vdline: unparsed line \"[string trim $line]\" in $path"
        }
        foreach index {0 2} {
            set value [lindex $fields $index]
            if {![regexp {^[0-9]+$} $value]} {
                error "vdline: \"$value\" is not a whole number in $path"
            }
            lset fields $index [scan $value %d]
        }
        foreach index {1 3 4} {
            set value [lindex $fields $index]
            if {![regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "vdline: \"$value\" is not a number in $path"
            }
        }
        lappend rows $fields
    }
    return $rows
}

# Threshold of every tap in ps, the dT at which its pin skew crosses zero. A
# repeated dT takes the skews of its highest-numbered conversion. A skew that
# stays flat between two dT points is refused along with a falling one, because
# the crossing is then not defined.
proc vdline::thresholds {rows} {
    variable taps

    # Skews per conversion
    set shifts [dict create]
    set skews [dict create]
    foreach row $rows {
        lassign $row conversion shift tap start stop
        if {$tap < 1 || $tap > $taps} {
            error "vdline: tap $tap in conversion $conversion is outside 1 to $taps"
        }
        if {$start <= 0 || $stop <= 0} {
            error "vdline: an edge time of tap $tap in conversion $conversion is not positive"
        }
        set shift [expr {double($shift)}]
        if {[dict exists $shifts $conversion] && [dict get $shifts $conversion] != $shift} {
            error "vdline: conversion $conversion has more than one dT"
        }
        dict set shifts $conversion $shift
        if {[dict exists $skews $conversion $tap]} {
            error "vdline: tap $tap appears twice in conversion $conversion"
        }
        dict set skews $conversion $tap [expr {1e12 * ($stop - $start)}]
    }

    # Completeness
    set conversions [lsort -integer [dict keys $shifts]]
    if {[llength $conversions] == 0} {
        error "vdline: no conversion"
    }
    for {set conversion [lindex $conversions 0]} {$conversion < [lindex $conversions end]} {incr conversion} {
        if {![dict exists $shifts $conversion]} {
            error "vdline: conversion $conversion is missing"
        }
    }
    foreach conversion $conversions {
        for {set tap 1} {$tap <= $taps} {incr tap} {
            if {![dict exists $skews $conversion $tap]} {
                error "vdline: tap $tap is missing from conversion $conversion"
            }
        }
    }

    # Last conversion per dT
    set chosen [dict create]
    foreach conversion $conversions {
        dict set chosen [dict get $shifts $conversion] $conversion
    }
    set points [lsort -real [dict keys $chosen]]
    if {[llength $points] < 2} {
        error "vdline: at least 2 distinct dT values are needed (got [llength $points])"
    }

    # Zero crossings
    set thresholds {}
    for {set tap 1} {$tap <= $taps} {incr tap} {
        set line [lmap point $points {dict get $skews [dict get $chosen $point] $tap}]
        foreach low [lrange $points 0 end-1] high [lrange $points 1 end] \
                below [lrange $line 0 end-1] above [lrange $line 1 end] {
            if {$above <= $below} {
                error "vdline: the skew of tap $tap does not rise from dT = [format %g $low] to [format %g $high] ps"
            }
        }
        set threshold ""
        foreach low [lrange $points 0 end-1] high [lrange $points 1 end] \
                below [lrange $line 0 end-1] above [lrange $line 1 end] {
            if {$below <= 0 && $above >= 0} {
                set threshold [expr {$low - $below * ($high - $low) / ($above - $below)}]
                break
            }
        }
        if {$threshold eq ""} {
            error "vdline: the skew of tap $tap does not cross zero between dT =\
                [format %g [lindex $points 0]] and [format %g [lindex $points end]] ps"
        }
        lappend thresholds $threshold
    }
    return $thresholds
}

# Figures of the line from the thresholds in ps. The LSB is taken from the end
# taps, and a threshold out of order gives a negative code width, which is
# reported as it is.
proc vdline::figures {thresholds} {
    variable taps
    if {[llength $thresholds] != $taps} {
        error "vdline: $taps thresholds are needed (got [llength $thresholds])"
    }
    set first [lindex $thresholds 0]
    set lsb [expr {([lindex $thresholds end] - $first) / ($taps - 1.0)}]
    if {!($lsb > 0)} {
        error "vdline: tap $taps does not lie above tap 1, so the line has no LSB"
    }
    set middle [expr {($taps + 1) / 2}]

    # Code widths
    set worst 0.0
    set squares 0.0
    set odd {}
    set even {}
    set code 1
    foreach low [lrange $thresholds 0 end-1] high [lrange $thresholds 1 end] {
        set width [expr {($high - $low) / $lsb}]
        set worst [expr {max($worst, abs($width - 1))}]
        set squares [expr {$squares + ($width - 1) ** 2}]
        if {$code % 2} {
            lappend odd $width
        } else {
            lappend even $width
        }
        incr code
    }

    # End-point line and offset
    set inl 0.0
    set offset 0.0
    set tap 1
    foreach threshold $thresholds {
        set inl [expr {max($inl, abs($threshold - $first - ($tap - 1) * $lsb) / $lsb)}]
        set offset [expr {$offset + ($threshold - ($tap - $middle) * $lsb) / $lsb}]
        incr tap
    }

    set figures [dict create \
        lsb_ps $lsb \
        dnl_lsb $worst \
        dnl_rms_lsb [expr {sqrt($squares / ($taps - 1))}] \
        inl_lsb $inl \
        offset_lsb [expr {$offset / $taps}] \
        odd_even_lsb [expr {[tcl::mathop::+ {*}$odd] / [llength $odd] - [tcl::mathop::+ {*}$even] / [llength $even]}]]
    set tap 1
    foreach threshold $thresholds {
        dict set figures theta_${tap}_ps $threshold
        incr tap
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set path [file join $env(SIGNOFF_DIR) vdline_edges.txt]
    } else {
        puts stderr "vdline: no run folder in SIGNOFF_DIR (usage: tclsh benches/post/vdline.tcl ?FILE?)"
        exit 2
    }
    if {[catch {vdline::figures [vdline::thresholds [vdline::read_edges $path]]} figures]} {
        if {![string match "vdline:*" $figures]} {
            set figures "vdline: $figures"
        }
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
