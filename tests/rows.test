package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch -exact $auto_path [file join $root tdlib]] < 0} {
    lappend auto_path [file join $root tdlib]
}
package require tdlib

testConstraint magic [expr {[auto_execok magic] ne "" && [info exists env(PDK_ROOT)]}]

proc refusal {args} {
    if {[catch {tdlib::rows::plan {*}$args} message]} {
        return $message
    }
    return accepted
}

proc gate_of {row name key} {
    dict get [tdlib::rows::gate $row $name] $key
}

proc node_of {row index key} {
    dict get [lindex [dict get $row nodes] $index] $key
}

# Rectangles of a row that have no mirror image about its middle
proc unmirrored {row} {
    set length [dict get $row length]
    set rectangles [dict get $row diffusion]
    foreach gate [dict get $row gates] {
        foreach key {poly pad pc li} {
            lappend rectangles [dict get $gate $key]
        }
    }
    foreach node [dict get $row nodes] {
        if {[dict get $node li] ne ""} {
            lappend rectangles [dict get $node li] [dict get $node contact]
        }
    }
    set keys [lmap r $rectangles {lmap v $r {format %.3f $v}}]
    set misses 0
    foreach r $rectangles {
        lassign $r x1 y1 x2 y2
        set image [lmap v [list [expr {$length - $x2}] $y1 [expr {$length - $x1}] $y2] {format %.3f $v}]
        if {$image ni $keys} {
            incr misses
        }
    }
    return $misses
}

# ONE DEVICE
# End nodes: licon.5a 0.04 + licon 0.17 + licon.11 0.055 = 0.265 um on each
# side of a 0.15 um gate, so 0.68 um in all. The gate contact on the far
# side of a 1 um row stands licon.14 (0.19 um) over the diffusion.
test rows-one-1 {one nfet: length, gate edges and contacts} -body {
    set row [tdlib::rows::plan one nfet {S {m1 G 1 0.15 top} D}]
    list [dict get $row length] [gate_of $row m1 x1] [gate_of $row m1 x2] \
        [node_of $row 0 contact] [node_of $row 1 contact] [node_of $row 1 li]
} -result {0.68 0.265 0.415 {0.04 0.06 0.21 0.94} {0.47 0.06 0.64 0.94} {0.47 -0.02 0.64 1.02}}

test rows-one-2 {one nfet: its gate contact and its poly over the diffusion} -body {
    set row [tdlib::rows::plan one nfet {S {m1 G 1 0.15 top} D}]
    list [gate_of $row m1 pc] [gate_of $row m1 li] [gate_of $row m1 pad] [gate_of $row m1 poly]
} -result {{0.255 1.19 0.425 1.36} {0.175 1.19 0.505 1.36} {0.205 1.11 0.475 1.44} {0.265 -0.13 0.415 1.11}}

# A 0.2 um pfet gate centred at 0.265 + 0.1 um takes its contact there,
# licon.9 with psdm.5a (0.235 um) under the row.
test rows-one-3 {one pfet: its contact under the row keeps 0.235 um from the diffusion} -body {
    set row [tdlib::rows::plan one pfet {S {m1 G 0.5 0.2 bottom} D}]
    list [gate_of $row m1 pc] [dict get $row length] [dict get $row devices]
} -result {{0.28 -0.405 0.45 -0.235} 0.73 {{m1 D G S VPB pfet 0.5 0.2}}}

test rows-one-4 {a row on its top edge hangs under y = 0, its top contact on the shared side} -body {
    set row [tdlib::rows::plan one nfet {S {m1 G 1 0.15 top} D} -align top]
    list [dict get $row diffusion] [gate_of $row m1 pc]
} -result {{{0.0 -1.0 0.265 0.0} {0.415 -1.0 0.68 0.0} {0.265 -1.0 0.415 0.0}} {0.255 0.19 0.425 0.36}}

test rows-one-5 {the device line of one nfet, with its body} -body {
    tdlib::rows::lines [list [tdlib::rows::plan one nfet {S {m1 G 1 0.15 top} D} -body VSUB]] sky130A
} -result {{Xm1 D G S VSUB sky130_fd_pr__nfet_01v8 w=1 l=0.15}}

# STACK OF THREE
# Open nodes are poly.2 long, 0.21 um, so the gates start at 0.265, 0.625
# and 0.985 um and the row is 1.4 um long. The outer gates' contacts stand
# over the row, 0.15 um beside the middle gate's endcap, so they rise to
# the endcap (0.42 + 0.13) + 0.21 + 0.08 = 0.84 um; the middle one, under
# the row, goes down to 0.13 + 0.21 + 0.08 = 0.42 um for the same reason.
test rows-stack-1 {three nfets in series: gate edges and length} -body {
    set row [tdlib::rows::plan stack nfet {VGND {a A 0.42 0.15 top} n1 {b B 0.42 0.15 bottom} n2 {c C 0.42 0.15 top} OUT} -open {n1 n2}]
    list [gate_of $row a x1] [gate_of $row b x1] [gate_of $row c x1] [dict get $row length]
} -result {0.265 0.625 0.985 1.4}

test rows-stack-2 {three nfets in series: contacts only at the ends} -body {
    set row [tdlib::rows::plan stack nfet {VGND {a A 0.42 0.15 top} n1 {b B 0.42 0.15 bottom} n2 {c C 0.42 0.15 top} OUT} -open {n1 n2}]
    lmap node [dict get $row nodes] {expr {[dict get $node contact] ne ""}}
} -result {1 0 0 1}

test rows-stack-3 {three nfets in series: the contacts clear the endcaps beside them} -body {
    set row [tdlib::rows::plan stack nfet {VGND {a A 0.42 0.15 top} n1 {b B 0.42 0.15 bottom} n2 {c C 0.42 0.15 top} OUT} -open {n1 n2}]
    list [gate_of $row a pc] [gate_of $row b pc] [gate_of $row c pc]
} -result {{0.255 0.84 0.425 1.01} {0.615 -0.59 0.785 -0.42} {0.975 0.84 1.145 1.01}}

test rows-stack-4 {three nfets in series: each device at its own size, sharing its nodes} -body {
    set row [tdlib::rows::plan stack nfet {VGND {a A 0.42 0.15 top} n1 {b B 0.5 0.2 bottom} n2 {c C 0.6 0.15 top} OUT} -open {n1 n2}]
    dict get $row devices
} -result {{a n1 A VGND VGND nfet 0.42 0.15} {b n2 B n1 VGND nfet 0.5 0.2} {c OUT C n2 VGND nfet 0.6 0.15}}

# UNEQUAL WIDTHS
# The diffusion steps down poly.4 (0.075 um) from the narrower gate. Both
# contacts are under the row, so the gates' centres keep the 0.5 um pitch
# of their contacts, and the second gate starts at 0.34 + 0.5 - 0.075.
test rows-unequal-1 {an open node between unequal gates steps 0.075 um from the narrow one} -body {
    set row [tdlib::rows::plan step pfet {A {p W1 0.42 0.15 bottom} n {q W2 1 0.15 bottom} B} -open n]
    list [gate_of $row q x1] [lrange [dict get $row diffusion] 0 2]
} -result {0.765 {{0.0 0.0 0.265 0.42} {0.415 0.0 0.49 0.42} {0.49 0.0 0.765 1.0}}}

test rows-unequal-2 {a contacted node between unequal gates keeps its contact 0.04 um past the step} -body {
    set row [tdlib::rows::plan step nfet {A {p W1 0.42 0.15 top} n {q W2 1 0.15 bottom} B}]
    list [gate_of $row q x1] [node_of $row 1 contact]
} -result {0.755 {0.53 0.06 0.7 0.94}}

# PARALLEL FINGERS
# Two fingers share their source between them. Their contacts are both over
# the row, so the second gate's centre stands 0.5 um from the first.
test rows-fingers-1 {two fingers share one source contact and repeat the device, with no m=} -body {
    set row [tdlib::rows::plan fingers nfet {D {m_f1 G 0.84 0.15 top drain D} S {m_f2 G 0.84 0.15 top} D}]
    list [gate_of $row m_f2 x1] [node_of $row 1 contact] [dict get $row length] \
        [tdlib::rows::lines [list $row] sky130A]
} -result {0.765 {0.505 0.06 0.675 0.78} 1.18 {{Xm_f1 D G S VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15} {Xm_f2 D G S VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15}}}

test rows-fingers-2 {fingers of one device must agree} -body {
    refusal fingers nfet {D {m_f1 G 0.84 0.15 top drain D} S {m_f2 G 1 0.15 top} D}
} -result {tdlib: fingers: fingers of m differ in gate, size or nodes}

# SYMMETRY
test rows-mirror-1 {a row drawn as a mirror sequence is its own mirror image} -body {
    set row [tdlib::rows::plan pair nfet {A {a G 1 0.15 top shift 0.13} x {b H 0.42 0.2 bottom} V {c H 0.42 0.2 bottom} y {d G 1 0.15 top shift -0.13} B} -open {x y}]
    unmirrored $row
} -result 0

test rows-place-1 {a mirrored placement runs leftwards from its origin} -body {
    set row [tdlib::rows::place [tdlib::rows::plan one nfet {S {m1 G 1 0.15 top} D}] -1 2 1]
    list [gate_of $row m1 x1] [gate_of $row m1 x2] [gate_of $row m1 pc]
} -result {-1.415 -1.265 {-1.425 3.19 -1.255 3.36}}

# REFUSED ORDERS AND SIZES
test rows-refuse-1 {a width under the kit minimum is refused} -body {
    refusal small nfet {S {m1 G 0.41 0.15 top} D}
} -result {tdlib: small: m1 width 0.41 is under the nfet minimum of 0.42 um}

test rows-refuse-2 {a width between grid points is refused} -body {
    refusal grid pfet {S {m1 G 0.425 0.15 top} D}
} -result {tdlib: grid: m1 width 0.425 is off the 0.01 um grid of device sizes}

test rows-refuse-3 {a length over the kit maximum is refused} -body {
    refusal long pfet {S {m1 G 1 5.01 top} D}
} -result {tdlib: long: m1 length 5.01 is over the pfet maximum of 5 um}

test rows-refuse-4 {an open node at an end of the row is refused} -body {
    refusal ends nfet {S {m1 G 1 0.15 top} D} -open S
} -result {tdlib: ends: open node S is at an end of the row}

test rows-refuse-5 {an open node that the row holds twice is refused} -body {
    refusal twice nfet {S {a G 1 0.15 top} n {b G 1 0.15 top} n {c G 1 0.15 top} D} -open n
} -result {tdlib: twice: open node n must be in the row exactly once}

test rows-refuse-6 {a drain that is not beside the gate is refused} -body {
    refusal order nfet {S {m1 G 1 0.15 top drain X} D}
} -result {tdlib: order: m1 has drain X, which is neither of its nodes S and D}

test rows-refuse-7 {a device that stands twice in the row is refused} -body {
    refusal names nfet {S {m1 G 1 0.15 top} n {m1 G 1 0.15 top} D}
} -result {tdlib: names: device m1 is in the row twice}

test rows-refuse-8 {a contact on neither side is refused} -body {
    refusal side nfet {S {m1 G 1 0.15 left} D}
} -result {tdlib: side: m1 has its gate contact on left, not top or bottom}

# GARBLED INPUT
test rows-garbled-1 {a row that ends on a gate is refused} -body {
    refusal garbled nfet {S {m1 G 1 0.15 top}}
} -result {tdlib: garbled: a row is NET GATE NET ... NET with one gate at least}

test rows-garbled-2 {a gate with its size missing is refused} -body {
    refusal garbled nfet {S {m1 G 1} D}
} -result {tdlib: garbled: row item 2 must be {NAME GATE_NET W L SIDE ?key value ...?}, not {m1 G 1}}

test rows-garbled-3 {an unbalanced list is refused with the TDLIB code} -body {
    set code [catch {tdlib::rows::plan garbled nfet "S \{m1 G 1 0.15 top D"} message options]
    list $code $message [dict get $options -errorcode]
} -result {1 {tdlib: garbled: a row is NET GATE NET ... NET with one gate at least} {TDLIB garbled}}

test rows-garbled-4 {a size that is not a number is refused} -body {
    refusal garbled nfet {S {m1 G 1,0 0.15 top} D}
} -result {tdlib: garbled: m1 width 1,0 is not a plain decimal number of um}

test rows-garbled-5 {a gate where a net belongs is refused} -body {
    refusal garbled nfet {{m1 G 1 0.15 top} S {m2 G 1 0.15 top}}
} -result {tdlib: garbled: row item 1 must be a net name, not {m1 G 1 0.15 top}}

test rows-garbled-6 {an unknown row type or option is refused} -body {
    list [refusal garbled mos {S {m1 G 1 0.15 top} D}] [refusal garbled nfet {S {m1 G 1 0.15 top} D} -well VPB] \
        [refusal garbled nfet {S {m1 G 1 0.15 top shift x} D}]
} -result {{tdlib: garbled: row type mos is not nfet or pfet} {tdlib: garbled: unknown row option -well} {tdlib: garbled: m1 shift x is not a number on the 0.005 um grid}}

# SAFF DRAWN FROM ROWS
set rise {draw rows wn_in 2 wn_latch 1.5 wp_latch 0.42 wp_charge 0.42 wn_inv 0.42 wp_inv 0.84 wn_drive 0.84 wp_drive 0.84}

test rows-saff-1 {the rows form is the lean saff of the devices form without its dummies} -body {
    set rows [lrange [split [tdlib::saff::spice cell $rise] \n] 1 end-1]
    set devices [lrange [split [tdlib::saff::spice cell [dict replace $rise draw devices]] \n] 1 end-1]
    set lean [lmap line $devices {expr {[string match *dummy* $line] ? [continue] : $line}}]
    list [llength $rows] [expr {[lsort $rows] eq [lsort $lean]}] [regexp -all {m=} [join $rows]]
} -result {22 1 0}

test rows-saff-2 {the rows form refuses sizes it does not draw} -body {
    lmap change {{wn_in 10.01} {lp_keep 2.01} {guard none} {draw cells}} {
        catch {tdlib::saff::spice cell [dict merge $rise $change]} message
        set message
    }
} -result {{tdlib: saff: wn_in 10.01 is over the 10 um that the rows form draws} {tdlib: saff: lp_keep 2.01 is over the 2 um that the rows form draws} {tdlib: saff: the rows form is drawn with guard both only} {tdlib: saff: draw must be one of devices, rows, not cells}}

test rows-saff-3 {the input nfet and the latch nfet share x, and the stacks their stack nodes} -body {
    set plans [tdlib::saff::rows_plans [tdlib::check saff $rise]]
    set open {}
    foreach key {n s} {
        foreach node [dict get $plans $key nodes] {
            if {[dict get $node contact] eq ""} {
                lappend open [dict get $node net]
            }
        }
    }
    set open
} -result {x_d x_c stack_d stack_c}

# LAYOUT
# One Magic run of the saff_rise sizes serves the tests below.
proc emit_rows {} {
    global root env
    set folder [makeDirectory emit_rows]
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $folder
    try {
        set code [catch {
            exec env TDLIB_INSTANCE=[file join $root tests cases emit_saff_rows.tcl] \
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
    lassign [emit_rows] emit_code emit_folder
    set emit_gds [file join $emit_folder build gds saff_rows.gds]
    set emit_spice [file join $emit_folder build spice saff_rows.spice]
}

test rows-emit-1 {every port is labelled once on metal, as in the SPICE view} -constraints magic -body {
    regexp -line {^\.subckt saff_rows (.*)$} [viewFile $emit_spice] -> ports
    set flat [gds::flatten [gds::parse $emit_gds]]
    set texts [lmap text [dict get $flat texts] {lindex $text 3}]
    set labelled [lsort [lmap text $texts {expr {$text in $ports ? $text : [continue]}}]]
    set layers [lsort -unique [lmap text [dict get $flat texts] {
        expr {[lindex $text 3] in $ports ? [lindex $text 0] : [continue]}
    }]]
    list $emit_code [expr {$labelled eq [lsort $ports]}] $layers
} -result {0 1 {68/5 69/5}}

test rows-emit-2 {the layout draws every device of the SPICE view} -constraints magic -body {
    set flat [gds::flatten [gds::parse $emit_gds]]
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
    set spice [viewFile $emit_spice]
    list $counts [regexp -all -line {^X.*nfet_01v8} $spice] [regexp -all -line {^X.*pfet_01v8} $spice]
} -result {{nfet 10 pfet 12} 10 12}

# Side c is the mirror image of side d apart from the crossings within
# 0.7 um of the centre line and the li, mcon and metal1 with which D and
# CLK each reach their precharge device over the same length of li.
test rows-emit-3 {side c is the mirror image of side d} -constraints magic -body {
    set flat [gds::flatten [gds::parse $emit_gds]]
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
    removeDirectory emit_rows
}

cleanupTests
