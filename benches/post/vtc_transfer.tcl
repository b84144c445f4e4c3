namespace eval vtc {}

# Rows of the edge-time file: differential input in V, CLK to START and CLK to
# STOP in s. The header line is required, so a truncated file is refused.
proc vtc::read_transfer {path} {
    if {![file readable $path]} {
        error "vtc: no transfer file $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "vdiff_v t_start_s t_stop_s"} {
        error "vtc: $path does not start with the header line"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 3} {
            error "vtc: unparsed line \"$line\" in $path"
        }
        foreach value $line {
            if {![regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "vtc: \"$value\" is not a number in $path"
            }
        }
        lappend rows $line
    }
    return $rows
}

# Differential delay T = t_stop - t_start against the input, its span over the
# sweep, the largest distance from the end-point line (in LSB of span / 16 and
# as a share of the span), the skew at zero input in LSB, and the later edge of
# the slowest conversion.
proc vtc::figures {rows} {
    set count [llength $rows]
    if {$count < 3 || $count % 2 == 0} {
        error "vtc: an odd number of conversions, 3 or more, is needed (got $count)"
    }
    set rows [lsort -real -index 0 $rows]
    set middle [expr {$count / 2}]
    if {abs([lindex $rows $middle 0]) > 1e-9} {
        error "vtc: the middle conversion is not at zero input"
    }
    set inputs {}
    set delays {}
    set late 0
    foreach row $rows {
        lassign $row input start stop
        if {$start <= 0 || $stop <= 0} {
            error "vtc: an edge time is not positive"
        }
        lappend inputs $input
        lappend delays [expr {1e12 * ($stop - $start)}]
        set late [expr {max($late, 1e12 * max($start, $stop))}]
    }
    set first [lindex $delays 0]
    set last [lindex $delays end]
    set span [expr {$last - $first}]
    if {$span <= 0} {
        error "vtc: the delay does not rise with the input"
    }
    set low [lindex $inputs 0]
    set width [expr {[lindex $inputs end] - $low}]
    set worst 0
    foreach input $inputs delay $delays {
        set line [expr {$first + $span * ($input - $low) / $width}]
        set worst [expr {max($worst, abs($delay - $line))}]
    }
    set lsb [expr {$span / 16.0}]
    dict create \
        span_ps $span \
        inl_lsb [expr {$worst / $lsb}] \
        deviation_pct [expr {100.0 * $worst / $span}] \
        skew_lsb [expr {[lindex $delays $middle] / $lsb}] \
        gain_ps_per_mv [expr {$span / (1000.0 * $width)}] \
        t_late_ps $late
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) vtc_transfer.txt]
    } else {
        puts stderr "usage: tclsh benches/post/vtc_transfer.tcl ?FILE?"
        exit 2
    }
    if {[catch {vtc::figures [vtc::read_transfer $path]} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
