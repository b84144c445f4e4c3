package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools run_times.tcl]

# A run folder whose command file and log carry the given times (seconds since
# the epoch, fractions kept). An empty log time leaves the log out.
proc makeRun {folder start end} {
    file mkdir $folder
    set command [file join $folder run.log.cmd]
    close [open $command w]
    exec touch -d @$start $command
    if {$end ne ""} {
        set log [file join $folder run.log]
        close [open $log w]
        exec touch -d @$end $log
    }
}

proc makeSignoff {name} {
    set top [makeDirectory $name]
    file delete -force $top
    makeRun [file join $top spec saff tt] 1000 1012.5
    makeRun [file join $top spec saff tt_sample_10] 1000 1003
    makeRun [file join $top spec saff tt_sample_2] 1000 1004
    makeRun [file join $top spec saff ff_hot] 1000 1010
    makeRun [file join $top spec mirror tt] 1000 1000.25
    set fault [file join $top faults guard_ring_removed]
    file mkdir $fault
    foreach {stem start end} {build 2000 2001 command 2001 2008} {
        close [open [file join $fault $stem.log.cmd] w]
        close [open [file join $fault $stem.log] w]
        exec touch -d @$start [file join $fault $stem.log.cmd]
        exec touch -d @$end [file join $fault $stem.log]
    }
    return $top
}

# RUNS AND SUMS
test runtimes-1.1 {corners come before samples, and samples go by number} -body {
    set top [makeSignoff times_order]
    dict get [runtimes::benches [file join $top spec]] saff
} -result {ff_hot 10.0 tt 12.5 tt_sample_2 4.0 tt_sample_10 3.0}

test runtimes-1.2 {a run shorter than a second keeps its fraction} -body {
    set top [makeSignoff times_fraction]
    dict get [runtimes::benches [file join $top spec]] mirror
} -result {tt 0.25}

test runtimes-1.3 {the table sums each bench, the spec check and the faults check} -body {
    set top [makeSignoff times_table]
    set lines [split [runtimes::report $top] \n]
    list [lindex $lines 3] [lindex $lines 4] [lindex $lines 8] [lindex $lines 9]
} -result {{| saff | 4 | ff_hot 10.0, tt 12.5, tt_sample_2 4.0, tt_sample_10 3.0 | 29.5 |} {| spec check | | | 29.8 |} {| guard_ring_removed | build 1.0, command 7.0 | 8.0 |} {| faults check | | 8.0 |}}

test runtimes-1.4 {a fault that simulates adds its bench runs to its build} -body {
    set top [makeSignoff times_fault]
    set fault [file join $top faults vernier_starving_nfet]
    makeRun [file join $fault run spec vdline tt] 3000 3200
    makeRun [file join $fault run spec vdline ss_hot] 3000 3250
    file mkdir $fault
    close [open [file join $fault build.log.cmd] w]
    close [open [file join $fault build.log] w]
    exec touch -d @2990 [file join $fault build.log.cmd]
    exec touch -d @2991.5 [file join $fault build.log]
    dict get [runtimes::faults [file join $top faults]] vernier_starving_nfet
} -result {build 1.5 benches 450.0}

# MISSING OR GARBLED RUNS
test runtimes-2.1 {a run without its log is refused, never read as no time} -body {
    set top [makeSignoff times_nolog]
    makeRun [file join $top spec saff tt_sample_3] 1000 {}
    runtimes::benches [file join $top spec]
} -returnCodes error -match glob -result {runtimes: no run.log in */spec/saff/tt_sample_3}

test runtimes-2.2 {a log older than its command file is refused} -body {
    set top [makeSignoff times_older]
    makeRun [file join $top spec saff ss_hot] 1000 999
    runtimes::benches [file join $top spec]
} -returnCodes error -match glob -result {runtimes: */ss_hot/run.log is older than its command file}

test runtimes-2.3 {a bench folder without a run is refused} -body {
    set top [makeSignoff times_empty]
    file mkdir [file join $top spec vtc_pair]
    runtimes::benches [file join $top spec]
} -returnCodes error -result {runtimes: bench vtc_pair has no run}

test runtimes-2.4 {a run folder without a spec folder is refused} -body {
    runtimes::report [makeDirectory times_nothing]
} -returnCodes error -match glob -result {runtimes: no spec folder */times_nothing/spec}

cleanupTests
