# Time of every simulation of a signoff run, from the folders it leaves in
# build/signoff/NAME: a run's time is the age of its log when ngspice last wrote
# it, counted from the command file written just before the start.
namespace eval runtimes {}

proc runtimes::seconds {folder stem} {
    set command [file join $folder $stem.log.cmd]
    set log [file join $folder $stem.log]
    foreach path [list $command $log] {
        if {![file isfile $path]} {
            error "runtimes: no [file tail $path] in $folder"
        }
    }
    set seconds [expr {[modified $log] - [modified $command]}]
    if {$seconds < 0} {
        error "runtimes: $log is older than its command file"
    }
    return $seconds
}

# Tcl's own mtime is whole seconds, and many runs take less than one.
proc runtimes::modified {path} {
    exec stat -c %.3Y $path
}

# BENCH RUNS
# Returns {bench {run seconds ...} ...} for the spec folder of a run, benches and
# runs in name order, samples by number.
proc runtimes::benches {spec} {
    if {![file isdirectory $spec]} {
        error "runtimes: no spec folder $spec"
    }
    set result {}
    foreach bench [lsort [glob -nocomplain -type d -tails -directory $spec *]] {
        set runs {}
        set names [glob -nocomplain -type d -tails -directory [file join $spec $bench] *]
        foreach run [lsort -command runtimes::order $names] {
            lappend runs $run [seconds [file join $spec $bench $run] run]
        }
        if {![llength $runs]} {
            error "runtimes: bench $bench has no run"
        }
        lappend result $bench $runs
    }
    if {![llength $result]} {
        error "runtimes: no bench ran in $spec"
    }
    return $result
}

# Corners before samples, samples by their number.
proc runtimes::order {a b} {
    set sampleA [regexp {_sample_(\d+)$} $a -> numberA]
    set sampleB [regexp {_sample_(\d+)$} $b -> numberB]
    if {$sampleA != $sampleB} {
        return [expr {$sampleA - $sampleB}]
    }
    if {$sampleA} {
        return [expr {$numberA - $numberB}]
    }
    string compare $a $b
}

# FAULTS
# Returns {fault {step seconds ...} ...}: the patched build, the command, and the
# bench runs of a fault that simulates, summed.
proc runtimes::faults {folder} {
    set result {}
    foreach fault [lsort [glob -nocomplain -type d -tails -directory $folder *]] {
        set path [file join $folder $fault]
        set steps [list build [seconds $path build]]
        if {[file exists [file join $path command.log.cmd]]} {
            lappend steps command [seconds $path command]
        }
        if {[file isdirectory [file join $path run spec]]} {
            set total 0
            foreach {bench runs} [benches [file join $path run spec]] {
                foreach {run seconds} $runs {
                    set total [expr {$total + $seconds}]
                }
            }
            lappend steps benches $total
        }
        lappend result $fault $steps
    }
    return $result
}

proc runtimes::total {pairs} {
    set sum 0
    foreach {name seconds} $pairs {
        set sum [expr {$sum + $seconds}]
    }
    return $sum
}

# TABLES
proc runtimes::report {folder} {
    set lines [list "| bench | runs | each run (s) | sum (s) |" "|---|---|---|---|"]
    set spec 0
    foreach {bench runs} [benches [file join $folder spec]] {
        set sum [total $runs]
        set spec [expr {$spec + $sum}]
        set each [lmap {run seconds} $runs {format "%s %.1f" $run $seconds}]
        lappend lines "| $bench | [expr {[llength $runs] / 2}] | [join $each {, }] | [format %.1f $sum] |"
    }
    lappend lines "| spec check | | | [format %.1f $spec] |" "" "| fault | steps (s) | sum (s) |" "|---|---|---|"
    set faults 0
    if {[file isdirectory [file join $folder faults]]} {
        foreach {fault steps} [faults [file join $folder faults]] {
            set sum [total $steps]
            set faults [expr {$faults + $sum}]
            lappend lines "| $fault | [join [lmap {step seconds} $steps {format "%s %.1f" $step $seconds}] {, }] | [format %.1f $sum] |"
        }
    }
    lappend lines "| faults check | | [format %.1f $faults] |"
    join $lines \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tools/run_times.tcl build/signoff/NAME"
        exit 2
    }
    if {[catch {puts [runtimes::report [lindex $argv 0]]} message]} {
        puts stderr $message
        exit 1
    }
}
