package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch -exact $auto_path [file join $root tdlib]] < 0} {
    lappend auto_path [file join $root tdlib]
}
package require tdlib

proc drawSets {args} {
    global root
    set folder [makeDirectory draws]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    exec tclsh [file join $root tools draw_sizes.tcl] {*}[lreplace $args 3 3 $folder]
    set sets {}
    foreach file [lsort [glob -directory $folder *.tcl]] {
        lappend sets [lindex [viewFile $file] 3]
    }
    return $sets
}

test draw-1 {a word that is neither ends nor choices is refused} -body {
    catch {exec tclsh [file join $root tools draw_sizes.tcl] mirror 1 2 [makeDirectory draws] sometimes} message
    string match *usage* $message
} -cleanup {
    removeDirectory draws
} -result 1

test draw-2 {with choices every set draws type, ratio and cascode, leaves guard alone and passes the check} -body {
    set sets [drawSets mirror 2718 12 FOLDER choices]
    list [llength $sets] \
        [lsort -unique [lmap set $sets {expr {[dict get $set type] in {nfet pfet}}}]] \
        [lsort -unique [lmap set $sets {expr {[dict get $set ratio] >= 1 && [dict get $set ratio] <= 8}}]] \
        [lsort -unique [lmap set $sets {dict exists $set guard}]] \
        [lsort -unique [lmap set $sets {catch {tdlib::check mirror $set}}]]
} -cleanup {
    removeDirectory draws
} -result {12 1 1 0 0}

test draw-3 {without choices only sizes are drawn, and a seed gives the same sets again} -body {
    set first [drawSets mirror 3141 4 FOLDER ends]
    set again [drawSets mirror 3141 4 FOLDER ends]
    list [expr {$first eq $again}] [lsort -unique [lmap set $first {dict exists $set type}]]
} -cleanup {
    removeDirectory draws
} -result {1 0}

test draw-4 {a refused combination is drawn again, so no pfet mirror takes cascode self} -body {
    set sets [drawSets mirror 2718 40 FOLDER choices]
    set pairs [lsort -unique [lmap set $sets {list [dict get $set type] [dict get $set cascode]}]]
    list [llength $sets] $pairs
} -cleanup {
    removeDirectory draws
} -result {40 {{nfet none} {nfet self} {pfet none}}}

cleanupTests
