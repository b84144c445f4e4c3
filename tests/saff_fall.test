package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch -exact $auto_path [file join $root tdlib]] < 0} {
    lappend auto_path [file join $root tdlib]
}
package require tdlib

testConstraint magic [expr {[auto_execok magic] ne "" && [info exists env(PDK_ROOT)]}]

# Every size differs from every other, so a key that sized the wrong
# device would show.
set fall_sizes {draw rows wn_in 3 ln_in 0.2 wn_latch 1.5 wp_latch 0.5 wp_charge 0.6 wp_stack 0.84
    wn_inv 0.43 wp_inv 0.85 lp_inv 0.16 wn_drive 0.9 wp_drive 0.95 lp_drive 0.17
    wn_keep 0.44 ln_keep 0.18 wp_keep 0.45 lp_keep 0.19}

proc device_lines {params} {
    lrange [split [tdlib::saff::spice cell $params] \n] 1 end-1
}

# The dual of one device line of the nfet form, worked out here on its own:
# the other letter and type, VPWR for VGND, Q for QB and the other way
# round, and the body of the new type.
proc dual_line {line} {
    lassign $line name drain gate source body model w l
    set letter [expr {[string index $name 1] eq "n" ? "p" : "n"}]
    set name X$letter[string range $name 2 end]
    set swap {VPWR VGND VGND VPWR Q QB QB Q}
    set nets [lmap net [list $drain $gate $source] {
        expr {[dict exists $swap $net] ? [dict get $swap $net] : $net}
    }]
    set type [expr {[string match *nfet* $model] ? "pfet" : "nfet"}]
    set body [expr {$type eq "nfet" ? "VGND" : "VPB"}]
    join [list $name {*}$nets $body sky130_fd_pr__${type}_01v8 $w $l]
}

proc refused {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list $message [dict get $options -errorcode]]
    }
    return accepted
}

# NETLIST
test saff-fall-spice-1 {the pfet form is the dual of the nfet form, device by device and in order} -body {
    set nfet [device_lines $fall_sizes]
    set pfet [device_lines [dict replace $fall_sizes input pfet]]
    list [llength $pfet] [expr {$pfet eq [lmap line $nfet {dual_line $line}]}] \
        [regexp -line {^\.subckt cell (.*)$} [tdlib::saff::spice cell [dict replace $fall_sizes input pfet]] -> ports] $ports
} -result {22 1 1 {D CLK Q QB VPWR VGND VPB}}

# wn_in sizes the input pfet, wn_latch the latch pfet over x, wp_latch the
# cross-coupled nfet to VGND, wp_charge the charge nfet at the out node and
# wp_stack the stack nfet at VGND.
test saff-fall-spice-2 {side d of the StrongARM in the pfet form} -body {
    lrange [device_lines [dict replace $fall_sizes input pfet]] 0 4
} -result {{Xpinput_d x_d D VPWR VPB sky130_fd_pr__pfet_01v8 w=3 l=0.2} {Xplatch_d out_d out_c x_d VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15} {Xnlatch_d out_d out_c VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15} {Xncharge_d out_d D stack_d VGND sky130_fd_pr__nfet_01v8 w=0.6 l=0.15} {Xnstack_d stack_d CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15}}

# A falling D raises out_d, which lowers won_d, so the pfet driver of side c
# gated by won_d pulls Q up. The drivers and keepers of side c hold Q.
test saff-fall-spice-3 {Q is driven from side c: pulled up through won_d and down through out_c} -body {
    regexp -all -inline -line {^X\S+ Q .*$} [tdlib::saff::spice cell [dict replace $fall_sizes input pfet]]
} -result {{Xndrive_c Q out_c VGND VGND sky130_fd_pr__nfet_01v8 w=0.95 l=0.17} {Xpdrive_c Q won_d VPWR VPB sky130_fd_pr__pfet_01v8 w=0.9 l=0.15} {Xpkeep_c Q QB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.44 l=0.18} {Xnkeep_c Q QB VGND VGND sky130_fd_pr__nfet_01v8 w=0.45 l=0.19}}

test saff-fall-spice-4 {input nfet given in so many words is the default view} -body {
    expr {[tdlib::saff::spice cell $fall_sizes] eq [tdlib::saff::spice cell [dict replace $fall_sizes input nfet]]}
} -result 1

test saff-fall-names-1 {each name of the nfet form and its dual} -body {
    lmap name {ninput_d pcharge_c pstack_d nlatch_c platch_d ndrive_c pkeep_d ninvert_c VPWR VGND Q QB out_d x_c stack_d won_c D CLK VPB} {
        tdlib::saff::dual $name
    }
} -result {pinput_d ncharge_c nstack_d platch_c nlatch_d pdrive_c nkeep_d pinvert_c VGND VPWR QB Q out_d x_c stack_d won_c D CLK VPB}

# S and L become nfet rows and N with its end strips pfet rows, each body
# on the supply of its own type.
test saff-fall-plans-1 {the pfet form draws every row in the other type} -body {
    set plans [tdlib::saff::rows_plans [tdlib::check saff [dict replace $fall_sizes input pfet]]]
    lmap key {s n n_d n_c l l_d l_c} {
        list $key [dict get $plans $key type] [lsort -unique [lmap device [dict get $plans $key devices] {lindex $device 4}]]
    }
} -result {{s nfet VGND} {n pfet VPB} {n_d pfet VPB} {n_c pfet VPB} {l nfet VGND} {l_d nfet VGND} {l_c nfet VGND}}

# REFUSALS
test saff-fall-refuse-1 {input pfet is refused with draw devices, in both views} -body {
    list [refused {tdlib::saff::spice cell {input pfet}}] \
        [refused {tdlib::saff::layout cell {input pfet draw devices}}]
} -result {{{tdlib: saff: input pfet is drawn with draw rows only} {TDLIB saff}} {{tdlib: saff: input pfet is drawn with draw rows only} {TDLIB saff}}}

test saff-fall-refuse-2 {an unknown input and sizes the rows form does not draw are refused} -body {
    list [refused {tdlib::saff::spice cell {draw rows input nmos}}] \
        [refused {tdlib::saff::spice cell [dict replace $fall_sizes input pfet wp_stack 10.01]}] \
        [refused {tdlib::saff::spice cell [dict replace $fall_sizes input pfet guard none]}]
} -result {{{tdlib: saff: input must be one of nfet, pfet, not nmos} {TDLIB saff}} {{tdlib: saff: wp_stack 10.01 is over the 10 um that the rows form draws} {TDLIB saff}} {{tdlib: saff: the rows form is drawn with guard both only} {TDLIB saff}}}

# LAYOUT
# One Magic run of tests/cases/emit_saff_fall.tcl serves the tests below.
proc emit_fall {} {
    global root env
    set folder [makeDirectory emit_fall]
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $folder
    try {
        set code [catch {
            exec env TDLIB_INSTANCE=[file join $root tests cases emit_saff_fall.tcl] \
                magic -dnull -noconsole -rcfile $rc [file join $root tools emit.tcl] << "" 2>@1
        } log]
    } finally {
        cd $here
    }
    list $code $folder
}

if {[testConstraint magic]} {
    source [file join $root tools gds.tcl]
    source [file join $root tools guardcheck.tcl]
    lassign [emit_fall] fall_code fall_folder
    set fall_gds [file join $fall_folder build gds saff_fall_rows.gds]
    set fall_spice [file join $fall_folder build spice saff_fall_rows.spice]
}

test saff-fall-emit-1 {every port is labelled once on metal, as in the SPICE view} -constraints magic -body {
    regexp -line {^\.subckt saff_fall_rows (.*)$} [viewFile $fall_spice] -> ports
    set flat [gds::flatten [gds::parse $fall_gds]]
    set texts [lmap text [dict get $flat texts] {expr {[lindex $text 3] in $ports ? $text : [continue]}}]
    list $fall_code [lsort [lmap text $texts {lindex $text 3}]] [lsort -unique [lmap text $texts {lindex $text 0}]]
} -result {0 {CLK D Q QB VGND VPB VPWR} {68/5 69/5}}

# Side d of the latch row holds ndrive_d, the dual of pdrive_d, whose drain
# is QB, so QB is labelled left of the centre line and Q right of it.
test saff-fall-emit-2 {Q and QB exchange sides against the nfet form} -constraints magic -body {
    set flat [gds::flatten [gds::parse $fall_gds]]
    lsort -index 0 [lmap text [dict get $flat texts] {
        expr {[lindex $text 3] in {Q QB} ? [list [lindex $text 3] [expr {[lindex $text 1] > 0 ? "right" : "left"}]] : [continue]}
    }]
} -result {{Q right} {QB left}}

test saff-fall-emit-3 {the layout draws every device of the SPICE view} -constraints magic -body {
    set flat [gds::flatten [gds::parse $fall_gds]]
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
    set spice [viewFile $fall_spice]
    list $counts [regexp -all -line {^X.*nfet_01v8} $spice] [regexp -all -line {^X.*pfet_01v8} $spice]
} -result {{nfet 12 pfet 10} 12 10}

test saff-fall-emit-4 {every nfet is in a p ring tied to VGND and every pfet in an n ring tied to VPB} -constraints magic -body {
    guardcheck::LoadTable [file join $root tools guard_rings.tcl]
    guardcheck::CheckCell $fall_gds [dict get $guardcheck::table saff]
} -result {}

# As in the nfet form, side c is the mirror image of side d apart from the
# crossings within 0.7 um of the centre line and the li, mcon and metal1
# with which D and CLK each reach their precharge device.
test saff-fall-emit-5 {side c is the mirror image of side d} -constraints magic -body {
    set flat [gds::flatten [gds::parse $fall_gds]]
    set per_um [expr {1.0 / [dict get $flat umPerDbu]}]
    set step [expr {max(1.0, 0.02 * $per_um)}]
    set misses {}
    foreach layer [lsort [dict keys [dict get $flat shapes]]] {
        if {[string match */5 $layer] || [string match */16 $layer]} {
            continue
        }
        set rects [dict get [guardcheck::LayerRects $flat $layer $step] inner]
        set ys [concat {*}[lmap r $rects {list [lindex $r 1] [lindex $r 3]}]]
        set half [expr {0.7 * $per_um}]
        set rects [guardcheck::Subtract $rects [list [list -$half [tcl::mathfunc::min {*}$ys] $half [tcl::mathfunc::max {*}$ys]]]]
        set mirrored [lmap r $rects {
            lassign $r x1 y1 x2 y2
            list [expr {-$x2}] $y1 [expr {-$x1}] $y2
        }]
        if {[lsort [guardcheck::Merge $rects]] ne [lsort [guardcheck::Merge $mirrored]]} {
            lappend misses $layer
        }
    }
    set misses
} -result {67/20 67/44 68/20}

if {[testConstraint magic]} {
    removeDirectory emit_fall
}

cleanupTests
