package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools vtc_study.tcl]
lappend auto_path [file join $root tdlib]
package require tdlib

testConstraint ngspice [expr {[auto_execok ngspice] ne "" && [info exists ::env(PDK_ROOT)]}]

# The deck of benches/tdlib/mirror_reference.sp at tt on the schematics of the
# two cells, or with the pfet cell given by a file of tests/cases.
proc mirror_reference {{pfet {}}} {
    global root
    set text [study::slurp [file join $root benches tdlib mirror_reference.sp]]
    set lines [split $text \n]
    if {$pfet eq ""} {
        set pfet [tdlib::mirror::spice mirror_pfet {type pfet}]
    } else {
        set pfet [study::slurp [file join $root tests cases $pfet]]
    }
    set folder [makeDirectory mirror_reference]
    study::spit [file join $folder run.sp] [join [list [lindex $lines 0] [study::header tt] $pfet \
        [tdlib::mirror::spice mirror_cascode {ratio 4 cascode self}] {*}[lrange $lines 1 end]] \n]
    catch {exec sh -c "cd '$folder' && ngspice -b run.sp 2>&1"} log
    removeDirectory mirror_reference
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        dict set figures $name $value
    }
    list $figures [regexp -all -inline -line {^Error.*$} $log]
}

test mirror-reference-1 {both cells carry the whole reference on their schematics} -constraints ngspice -body {
    lassign [mirror_reference] figures errors
    list $errors [format %.1f [dict get $figures i_ref_pfet_pct]] [format %.1f [dict get $figures i_ref_cascode_pct]]
} -result {{} 100.0 100.0}

test mirror-reference-2 {a pfet reference of two stacked diodes reads under 90 %} -constraints ngspice -body {
    lassign [mirror_reference mirror_pfet_stacked.spice] figures errors
    list $errors [expr {[dict get $figures i_ref_pfet_pct] < 90}] [format %.1f [dict get $figures i_ref_cascode_pct]]
} -result {{} 1 100.0}

test mirror-reference-3 {a pfet cell without the gate net is an ngspice error} -constraints ngspice -body {
    lassign [mirror_reference mirror_pfet_nogate.spice] figures errors
    expr {[llength $errors] > 0}
} -result 1

cleanupTests
