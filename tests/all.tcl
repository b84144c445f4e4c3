package require tcltest

# Test files are sourced at global level, so this file keeps its own state in a
# namespace where they cannot overwrite it.
namespace eval alltests {
    variable here [file dirname [file normalize [info script]]]
    variable output ""
    variable finished {}
    variable tally {}
}

# LISTED MISSES
proc alltests::readMisses {path} {
    set misses [dict create]
    set chan [open $path r]
    set lines [split [read $chan] \n]
    close $chan
    set lineNumber 0
    foreach line $lines {
        incr lineNumber
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            error "$path line $lineNumber: a test name and its reason are needed"
        }
        if {[dict exists $misses $name]} {
            error "$path line $lineNumber: $name is listed twice"
        }
        dict set misses $name $reason
    }
    return $misses
}

# OUTPUT CAPTURE
# tcltest reports to stdout, and this transform keeps a copy of what passes through.
namespace eval alltests::capture {
    namespace export initialize finalize write
    namespace ensemble create
}

proc alltests::capture::initialize {chan mode} {
    return {initialize finalize write}
}

proc alltests::capture::finalize {chan} {}

proc alltests::capture::write {chan data} {
    append ::alltests::output $data
    return $data
}

# Files that reached cleanupTests, and the running tally at the last call
proc tcltest::cleanupTestsHook {} {
    variable numTests
    lappend ::alltests::finished [file tail [info script]]
    set ::alltests::tally [array get numTests]
}

proc alltests::count {dictionary key} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return 0
}

# RUN
# exit is replaced during the run, because a test file that called it would end
# the run before the checks below.
proc alltests::run {arguments} {
    variable here
    set scratch [file join [file dirname $here] build tests]
    file mkdir $scratch
    tcltest::configure -testdir $here -tmpdir $scratch {*}$arguments
    tcltest::configure -singleproc 1 -outfile stdout \
        -verbose [lsort -unique [concat [tcltest::configure -verbose] pass skip]]
    set files [lmap file [lsort [tcltest::GetMatchingFiles]] {file tail $file}]

    rename ::exit ::alltests::realExit
    proc ::exit {{code 0}} {
        error "exit $code called during the test run"
    }
    chan push stdout ::alltests::capture
    try {
        uplevel #0 tcltest::runAllTests
    } finally {
        flush stdout
        chan pop stdout
        rename ::exit {}
        rename ::alltests::realExit ::exit
    }
    return $files
}

# RESULTS
# Returns the problems that fail the run and prints the listed misses.
proc alltests::judge {files misses} {
    variable output
    variable finished
    variable tally
    set text [encoding convertfrom [chan configure stdout -encoding] $output]
    set problems {}

    set passed [dict create]
    set failed [dict create]
    foreach {line name} [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED$} $text] {
        dict incr passed $name
    }
    foreach {line name} [regexp -all -inline -line {^==== (\S+) FAILED$} $text] {
        dict incr failed $name
    }
    set passedLines [tcl::mathop::+ 0 {*}[dict values $passed]]
    set failedLines [tcl::mathop::+ 0 {*}[dict values $failed]]
    if {$passedLines != [count $tally Passed] || $failedLines != [count $tally Failed]} {
        lappend problems "tcltest output cannot be read: $passedLines passed and $failedLines\
            failed lines for [count $tally Passed] passed and [count $tally Failed] failed tests"
    }
    if {[count $tally Passed] + [count $tally Failed] == 0} {
        lappend problems "no test ran"
    }

    # Test files
    foreach file $files {
        if {$file ni $finished} {
            lappend problems "test file did not finish: $file"
        }
    }
    foreach {line message} [regexp -all -inline -line {^Test file error: (.*)$} $text] {
        lappend problems "test file error: $message"
    }

    # Listed misses and other failures
    dict for {name reason} $misses {
        set runs [expr {[count $passed $name] + [count $failed $name]}]
        if {$runs == 0} {
            lappend problems "listed miss did not run: $name"
        } elseif {$runs > 1} {
            lappend problems "listed miss ran $runs times: $name"
        } elseif {[dict exists $passed $name]} {
            lappend problems "listed miss now passes: $name, remove it from tests/misses"
        } else {
            puts "listed miss: $name: $reason"
        }
    }
    dict for {name runs} $failed {
        if {![dict exists $misses $name]} {
            lappend problems "failed: $name"
        }
    }
    return [list $problems $passedLines]
}

proc alltests::main {arguments} {
    variable here
    if {[catch {
        set misses [readMisses [file join $here misses]]
        set files [run $arguments]
        lassign [judge $files $misses] problems passed
    } message]} {
        puts "all.tcl: $message"
        return 1
    }
    foreach problem $problems {
        puts $problem
    }
    if {[llength $problems]} {
        puts "tests failed: [llength $problems] [expr {[llength $problems] == 1 ? "problem" : "problems"}]"
        return 1
    }
    set count [dict size $misses]
    puts "tests passed: $passed passed, $count listed [expr {$count == 1 ? "miss" : "misses"}]"
    return 0
}

exit [alltests::main $argv]
