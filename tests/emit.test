package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools gds.tcl]
source [file join $root tools guardcheck.tcl]

testConstraint magic [expr {[auto_execok magic] ne "" && [info exists env(PDK_ROOT)]}]

# Runs the Magic driver of make on one instance file of tests/cases in a
# folder of its own, and returns the exit code, the log and the folder.
proc emit_case {name} {
    global root env
    set folder [makeDirectory emit_$name]
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $folder
    try {
        set code [catch {
            exec env TDLIB_INSTANCE=[file join $root tests cases $name.tcl] \
                magic -dnull -noconsole -rcfile $rc [file join $root tools emit.tcl] \
                << "" 2>@1
        } log]
    } finally {
        cd $here
    }
    if {$code} {
        set code [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
    }
    list $code $log $folder
}

proc labels {gds} {
    set flat [gds::flatten [gds::parse $gds]]
    lsort -unique [lmap text [dict get $flat texts] {lindex $text 3}]
}

# Gates drawn in a GDS by type, found as the guard check finds them.
proc device_count {gds} {
    set flat [gds::flatten [gds::parse $gds]]
    set step [expr {max(1.0, 0.02 / [dict get $flat umPerDbu])}]
    set rects [dict create]
    foreach {name layer} {diff 65/20 poly 66/20 nwell 64/20} {
        set layerRects [guardcheck::LayerRects $flat $layer $step]
        foreach part {inner outer} {
            dict set layerRects $part [guardcheck::Merge [dict get $layerRects $part]]
        }
        dict set rects $name $layerRects
    }
    set counts [dict create nfet 0 pfet 0]
    foreach device [guardcheck::Devices $rects] {
        dict incr counts [lindex $device 0]
    }
    return $counts
}

# Drawn layers whose shapes differ from their mirror image about x = 0,
# leaving out a band of half width band um on the layers of the crossings.
proc mirror_misses {gds band} {
    set flat [gds::flatten [gds::parse $gds]]
    set per_um [expr {1.0 / [dict get $flat umPerDbu]}]
    set step [expr {max(1.0, 0.02 * $per_um)}]
    set misses {}
    foreach layer [lsort [dict keys [dict get $flat shapes]]] {
        if {[string match */5 $layer]} {
            continue
        }
        set rects [dict get [guardcheck::LayerRects $flat $layer $step] inner]
        if {$band > 0 && $layer in {68/20 68/44 69/20 69/44 70/20}} {
            set ys [concat {*}[lmap r $rects {list [lindex $r 1] [lindex $r 3]}]]
            set half [expr {$band * $per_um}]
            set cutter [list -$half [tcl::mathfunc::min {*}$ys] $half [tcl::mathfunc::max {*}$ys]]
            set rects [guardcheck::Subtract $rects [list $cutter]]
        }
        set mirrored [lmap r $rects {
            lassign $r x1 y1 x2 y2
            list [expr {-$x2}] $y1 [expr {-$x1}] $y2
        }]
        if {[lsort [guardcheck::Merge $rects]] ne [lsort [guardcheck::Merge $mirrored]]} {
            lappend misses $layer
        }
    }
    return $misses
}

proc layer_count {gds layer} {
    set flat [gds::flatten [gds::parse $gds]]
    llength [dict get [dict merge [dict create $layer {}] [dict get $flat shapes]] $layer]
}

# GUARD ALONE
test emit-guard-1 {a p ring alone is drawn with tap and its VGND port} -constraints magic -body {
    lassign [emit_case emit_guard_p] code log folder
    set gds [file join $folder build gds guard_p.gds]
    list $code [labels $gds] [expr {[layer_count $gds 65/44] > 0}] \
        [string trim [lindex [split [viewFile [file join $folder build spice guard_p.spice]] \n] 1]]
} -cleanup {
    removeDirectory emit_guard_p
} -result {0 VGND 1 {.subckt guard_p VGND}}

test emit-guard-2 {an n ring alone is drawn inside nwell with its VPB port} -constraints magic -body {
    lassign [emit_case emit_guard_n] code log folder
    set gds [file join $folder build gds guard_n.gds]
    list $code [labels $gds] [expr {[layer_count $gds 64/20] > 0}]
} -cleanup {
    removeDirectory emit_guard_n
} -result {0 VPB 1}

# PORTS IN BOTH VIEWS
test emit-ports-1 {the layout labels are the ports of the SPICE view} -constraints magic -body {
    lassign [emit_case emit_csinv_p] code log folder
    set spice [viewFile [file join $folder build spice csinv_p.spice]]
    regexp -line {^\.subckt csinv_p (.*)$} $spice -> ports
    list $code [labels [file join $folder build gds csinv_p.gds]] [lsort $ports]
} -cleanup {
    removeDirectory emit_csinv_p
} -result {0 {IN OUT VBP VGND VPB VPWR} {IN OUT VBP VGND VPB VPWR}}

test emit-ports-2 {every vtc_pair port is labelled exactly once, as in the SPICE view} -constraints magic -body {
    lassign [emit_case emit_vtc_pair] code log folder
    set spice [viewFile [file join $folder build spice vtc_pair.spice]]
    regexp -line {^\.subckt vtc_pair (.*)$} $spice -> ports
    set flat [gds::flatten [gds::parse [file join $folder build gds vtc_pair.gds]]]
    set texts [lsort [lmap text [dict get $flat texts] {lindex $text 3}]]
    list $code [expr {$texts eq [lsort $ports]}] [llength $texts]
} -cleanup {
    removeDirectory emit_vtc_pair
} -result {0 1 10}

# LVS drops dummies whose terminals are all on one net, so it would not see
# one missing from the layout. The gates are counted here instead.
test emit-devices-1 {the vtc_pair layout draws every device of its SPICE view} -constraints magic -body {
    lassign [emit_case emit_vtc_pair] code log folder
    set spice [viewFile [file join $folder build spice vtc_pair.spice]]
    list $code [device_count [file join $folder build gds vtc_pair.gds]] \
        [regexp -all -line {^X.*nfet_01v8} $spice] [regexp -all -line {^X.*pfet_01v8} $spice]
} -cleanup {
    removeDirectory emit_vtc_pair
} -result {0 {nfet 22 pfet 10} 22 10}

test emit-ports-3 {every saff port is labelled exactly once, as in the SPICE view} -constraints magic -body {
    lassign [emit_case emit_saff] code log folder
    set spice [viewFile [file join $folder build spice saff.spice]]
    regexp -line {^\.subckt saff (.*)$} $spice -> ports
    set flat [gds::flatten [gds::parse [file join $folder build gds saff.gds]]]
    set texts [lmap text [dict get $flat texts] {lindex $text 3}]
    set labelled [lsort [lmap text $texts {expr {$text in $ports ? $text : [continue]}}]]
    list $code [expr {$labelled eq [lsort $ports]}] [lsort [lmap text $texts {expr {$text in $ports ? [continue] : $text}}]]
} -cleanup {
    removeDirectory emit_saff
} -result {0 1 {out_c out_d won_c won_d x_c x_d}}

test emit-devices-2 {the saff layout draws every device of its SPICE view} -constraints magic -body {
    lassign [emit_case emit_saff] code log folder
    set spice [viewFile [file join $folder build spice saff.spice]]
    list $code [device_count [file join $folder build gds saff.gds]] \
        [regexp -all -line {^X.*nfet_01v8} $spice] [regexp -all -line {^X.*pfet_01v8} $spice]
} -cleanup {
    removeDirectory emit_saff
} -result {0 {nfet 14 pfet 16} 14 16}

test emit-ports-4 {every mirror port is labelled exactly once, with the inner nets the bench probes} -constraints magic -body {
    lassign [emit_case emit_mirror] code log folder
    set spice [viewFile [file join $folder build spice mirror.spice]]
    regexp -line {^\.subckt mirror (.*)$} $spice -> ports
    set flat [gds::flatten [gds::parse [file join $folder build gds mirror.gds]]]
    set texts [lmap text [dict get $flat texts] {lindex $text 3}]
    set labelled [lsort [lmap text $texts {expr {$text in $ports ? $text : [continue]}}]]
    list $code [expr {$labelled eq [lsort $ports]}] [lsort [lmap text $texts {expr {$text in $ports ? [continue] : $text}}]]
} -cleanup {
    removeDirectory emit_mirror
} -result {0 1 {ENB cgate gate tail}}

test emit-devices-3 {the cascode mirror draws every unit, dummy and enable device of its SPICE view} -constraints magic -body {
    lassign [emit_case emit_mirror] code log folder
    set spice [viewFile [file join $folder build spice mirror.spice]]
    list $code [device_count [file join $folder build gds mirror.gds]] \
        [regexp -all -line {^X.*nfet_01v8} $spice] [regexp -all -line {^X.*pfet_01v8} $spice] \
        [regexp -all {m=} $spice]
} -cleanup {
    removeDirectory emit_mirror
} -result {0 {nfet 16 pfet 2} 16 2 0}

test emit-mirror-1 {side c of saff is the mirror image of side d, apart from the crossings on the centre line} -constraints magic -body {
    lassign [emit_case emit_saff] code log folder
    set gds [file join $folder build gds saff.gds]
    list $code [mirror_misses $gds 0.7] [mirror_misses $gds 0]
} -cleanup {
    removeDirectory emit_saff
} -result {0 {} {68/20 68/44 69/20 69/44 70/20}}

# BAD PARAMETER UNDER MAGIC
test emit-bad-1 {a width under the minimum stops Magic with no view written} -constraints magic -body {
    lassign [emit_case emit_bad_width] code log folder
    list $code [regexp {tdlib: csinv: wn 0.2 is under the nfet minimum of 0.42 um} $log] \
        [glob -nocomplain -directory $folder -tails build/gds/* build/spice/*]
} -cleanup {
    removeDirectory emit_bad_width
} -result {1 1 {}}

test emit-bad-2 {a pfet mirror with cascode self stops Magic with no view written} -constraints magic -body {
    lassign [emit_case emit_pfet_cascode] code log folder
    list $code [regexp {tdlib: mirror: a pfet mirror takes no cascode self} $log] \
        [glob -nocomplain -directory $folder -tails build/gds/* build/spice/*]
} -cleanup {
    removeDirectory emit_pfet_cascode
} -result {1 1 {}}

cleanupTests
