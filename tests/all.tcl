package require tcltest

set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::failed $numTests(Failed)
}

set here [file dirname [file normalize [info script]]]
file mkdir [file join [file dirname $here] build tests]
tcltest::configure -testdir $here -tmpdir [file join [file dirname $here] build tests] \
    -singleproc 1 {*}$argv
tcltest::runAllTests

if {$failed} {
    puts stderr "$failed test(s) failed"
    exit 1
}
