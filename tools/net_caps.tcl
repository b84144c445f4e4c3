# Prints the extracted wiring capacitance of each net (the sum of every
# capacitor touching it) and the couplings between chosen nets, in fF.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools pair_symmetry.tcl]

if {[llength $argv] < 1} {
    puts stderr "usage: tclsh tools/net_caps.tcl NETLIST ?NET ...? ?-between {NETS} {NETS}?"
    exit 2
}
set pairsym::table [dict get $pairsym::tables saff]
set arguments [lassign $argv path]
set between {}
if {[set index [lsearch $arguments -between]] >= 0} {
    set between [lrange $arguments $index+1 $index+2]
    set arguments [lrange $arguments 0 $index-1]
}
set caps [pairsym::read_netlist $path]

# TOTALS
set totals [dict create]
dict for {key value} $caps {
    foreach net $key {
        set sum [expr {[dict exists $totals $net] ? [dict get $totals $net] : 0.0}]
        dict set totals $net [expr {$sum + $value}]
    }
}
set nets $arguments
if {![llength $nets]} {
    set nets [lsort [dict keys $totals]]
}
# A net that is not in the netlist is an error, never a zero.
foreach net $nets {
    if {![dict exists $totals $net]} {
        puts stderr "net_caps: no capacitor touches $net in $path"
        exit 1
    }
    puts [format "%-14s %7.3f" $net [dict get $totals $net]]
}

# COUPLINGS
if {[llength $between] == 2} {
    lassign $between first second
    set rows {}
    foreach a $first {
        foreach b $second {
            if {$a ne $b} {
                lappend rows [list $a $b [pairsym::coupling $caps $a $b]]
            }
        }
    }
    foreach row [lsort -real -decreasing -index 2 $rows] {
        lassign $row a b value
        if {$value > 0} {
            puts [format "%-8s %-8s %7.3f" $a $b $value]
        }
    }
}
