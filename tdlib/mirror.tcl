namespace eval tdlib::mirror {}

# MIRROR
# A reference unit and ratio output units of one size, all in one row, with a
# dummy at each end. With cascode self, a second row stacks a cascode unit on
# each of them, biased by the reference's own stack of two diodes. type names
# the mirror devices: an nfet mirror sinks IOUT to VGND, a pfet mirror sources
# it from VPWR.
#
# The enable is an inverter that makes ENB, a transmission gate (EN on its
# nfet, ENB on its pfet) that joins IREF to the reference's drain, and a device
# of the mirror's own type per gate net that pulls the net to the mirror's rail
# while EN is low, so that no unit conducts.
proc tdlib::mirror::defaults {} {
    dict create \
        type nfet ratio 2 w 15 l 5 cascode none \
        wn_en 1 wp_en 2 guard both kit sky130A
}

# The kit gives nfets and pfets the same W and L limits, so the unit's size is
# checked against those of the nfet whatever its type.
proc tdlib::mirror::rules {} {
    dict create \
        type {choice {nfet pfet}} ratio {count 8} w {width nfet} l {length nfet} \
        cascode {choice {none self}} wn_en {width nfet} wp_en {width pfet} \
        guard {choice {both none}} kit kit
}

# Two stacked pfet diodes need two thresholds, about 2 V at ss and -40 C,
# above the 1.71 V of the lowest supply, so the pfet reference with cascode
# self cannot carry its current.
proc tdlib::mirror::refuse {params} {
    if {[dict get $params type] eq "pfet" && [dict get $params cascode] eq "self"} {
        tdlib::fail mirror "a pfet mirror takes no cascode self, whose two pfet diodes need more than the supply"
    }
}

proc tdlib::mirror::ports {{params {}}} {
    list IREF IOUT EN VPWR VGND VPB
}

# The rail of the mirror devices and their body, and the other rail.
proc tdlib::mirror::rails {type} {
    if {$type eq "nfet"} {
        return {VGND VGND VPWR}
    }
    return {VPWR VPB VGND}
}

proc tdlib::mirror::spice {cell params} {
    set params [tdlib::check mirror $params]
    dict with params {}
    lassign [rails $type] rail body
    set lines {}

    # MIRROR
    # gate is the gate of the lower units and, without cascode, the drain of
    # the reference. With cascode, cgate is the gate of the upper units and the
    # drain of the upper reference, and the lower output units meet the upper
    # ones at tail.
    if {$cascode eq "none"} {
        set top gate
        lappend lines [tdlib::mos ref gate gate $rail $body $type $w $l $kit]
        for {set k 1} {$k <= $ratio} {incr k} {
            lappend lines [tdlib::mos out$k IOUT gate $rail $body $type $w $l $kit]
        }
    } else {
        set top cgate
        lappend lines [tdlib::mos ref gate gate $rail $body $type $w $l $kit]
        lappend lines [tdlib::mos cref cgate cgate gate $body $type $w $l $kit]
        for {set k 1} {$k <= $ratio} {incr k} {
            lappend lines [tdlib::mos out$k tail gate $rail $body $type $w $l $kit]
            lappend lines [tdlib::mos cout$k IOUT cgate tail $body $type $w $l $kit]
        }
    }
    foreach row [expr {$cascode eq "none" ? {low} : {low high}}] {
        foreach end {left right} {
            lappend lines [tdlib::mos dummy_${row}_$end $rail $rail $rail $body $type $w $l $kit]
        }
    }

    # ENABLE
    lappend lines [tdlib::mos en_invn ENB EN VGND VGND nfet $wn_en 0.15 $kit]
    lappend lines [tdlib::mos en_invp ENB EN VPWR VPB pfet $wp_en 0.15 $kit]
    lappend lines [tdlib::mos en_passn IREF EN $top VGND nfet $wn_en 0.15 $kit]
    lappend lines [tdlib::mos en_passp IREF ENB $top VPB pfet $wp_en 0.15 $kit]
    set nets [expr {$cascode eq "none" ? {gate} : {gate cgate}}]
    foreach net $nets {
        if {$type eq "nfet"} {
            lappend lines [tdlib::mos en_off_$net $net ENB VGND VGND nfet $wn_en 0.15 $kit]
        } else {
            lappend lines [tdlib::mos en_off_$net $net EN VPWR VPB pfet $wp_en 0.15 $kit]
        }
    }
    tdlib::subckt $cell [ports $params] $lines
}

# LAYOUT
# The mirror rows stand in the ring of their type, the reference in the middle
# of the lower row and a dummy at each end. Every unit's gate pad faces the
# gate strap of its row, and its contacts face away from it into a channel that
# holds the drain track and, below the lower row, the rail bus. With cascode the
# upper row stands on the other side of the lower gate strap, and the channel
# between them holds the output track next to the upper row and the tail track
# next to the strap. For a pfet mirror every y offset turns over, so the rail
# bus is at the top and the gate straps face down towards the p ring.
#
# The enable devices stand to the right in two rows, nfets in the p ring and
# pfets in the n ring, with their gate pads facing the gap between the rings,
# where EN and ENB run on metal2. The gate nets reach them on metal3.
proc tdlib::mirror::layout {cell params} {
    set params [tdlib::check mirror $params]
    dict with params {}
    dict with tdlib::rings {}
    set d [expr {$type eq "nfet" ? 1 : -1}]
    set pads [expr {$d > 0 ? {topc 1 botc 0} : {topc 0 botc 1}}]

    # UNITS
    set unit [tdlib::device $type $w $l {*}$pads]
    lassign [dict get $unit core] cx1 cy1 cx2 cy2
    set pitch [tdlib::up [expr {$cx2 - $cx1 + 0.4}]]
    set middle [expr {1 + $ratio / 2}]
    set columns [expr {$ratio + 3}]
    set names {}
    set k 0
    for {set c 0} {$c < $columns} {incr c} {
        if {$c == 0} {
            lappend names left
        } elseif {$c == $columns - 1} {
            lappend names right
        } elseif {$c == $middle} {
            lappend names ref
        } else {
            lappend names [incr k]
        }
    }

    set low [row $unit $names $pitch 0 {dummy_low_ ref out}]
    set gate_strap [strap $low $d]
    if {$cascode eq "self"} {
        set first [dict get $low ref]
        set offset [expr {[edge $gate_strap $d far] + $d * 0.88 - [strip_end $first $d far]}]
        set clear [expr {$d > 0 ? [lindex [dict get $first core] 3] + 0.77 - [lindex [dict get $unit core] 1] \
            : [lindex [dict get $first core] 1] - 0.77 - [lindex [dict get $unit core] 3]}]
        set offset [expr {$d > 0 ? max($offset, $clear) : min($offset, $clear)}]
        set high [row $unit $names $pitch [tdlib::snap $offset] {dummy_high_ cref cout}]
        set cgate_strap [strap $high $d]
    }

    # ENABLE COLUMNS
    set right_edge [lindex [dict get [dict get $low right] core] 2]
    set enable_x [tdlib::snap [expr {$right_edge + 1.2}]]

    # ENABLE DEVICES
    # Column a is the inverter, b the transmission gate, then one pull device
    # per gate net. Every enable device has its pad towards the gap.
    set nfet [tdlib::device nfet $wn_en 0.15 topc 1 botc 0]
    set pfet [tdlib::device pfet $wp_en 0.15 topc 0 botc 1]
    set nets [expr {$cascode eq "self" ? {cgate gate} : {gate}}]
    set own [expr {$type eq "nfet" ? $nfet : $pfet}]
    set column_pitch 1.6

    # Mirror rows on the gap side set the enable row of the mirror's type.
    set near_row [expr {$cascode eq "self" ? $high : $low}]
    lassign [dict get [dict get $near_row ref] core] rx1 ry1 rx2 ry2
    set xs {}
    foreach k {0 1 2 3} {
        lappend xs [expr {$enable_x + $k * $column_pitch}]
    }
    lassign [dict get $own core] ox1 oy1 ox2 oy2
    set own_y [expr {$d > 0 ? $ry2 - $oy2 : $ry1 - $oy1}]
    set own_y [tdlib::snap $own_y]
    set same {}
    set other {}
    lassign [expr {$type eq "nfet" ? {n p} : {p n}}] own_kind other_kind
    dict set same a [tdlib::place en_inv$own_kind $own [lindex $xs 0] $own_y]
    dict set same b [tdlib::place en_pass$own_kind $own [lindex $xs 1] $own_y]
    set k 2
    foreach net $nets {
        dict set same $net [tdlib::place en_off_$net $own [lindex $xs $k] $own_y]
        incr k
    }

    # LOWER ROW
    # Sources and the dummies reach the rail bus through the drain track's
    # level, where only the drains have vias. The bus also passes beyond the
    # enable devices of the mirror's type, which can reach further.
    set far [strip_end [dict get $low ref] $d far]
    set track [expr {$far - $d * 0.16}]
    set bus_near [expr {$track - $d * 0.30}]
    set enable_far [strip_end [dict get $same a] $d far]
    set bus_near [expr {$d > 0 ? min($bus_near, $enable_far - 0.30) : max($bus_near, $enable_far + 0.30)}]
    set bus_far [expr {$bus_near - $d * 0.30}]
    set drains {}
    dict for {name placed} $low {
        lassign [dict get $placed source] sx1 sy1 sx2 sy2
        rect_y metal1 $sx1 $bus_far $sx2 [strip_end $placed $d far]
        if {$name in {left right}} {
            tdlib::tie $placed
        } elseif {$name eq "ref"} {
            lassign [dict get $placed drain] dx1 dy1 dx2 dy2
            rect_y metal1 $dx1 [strip_end $placed $d near] $dx2 [edge $gate_strap $d far]
        } else {
            lassign [dict get $placed drain] dx1 dy1 dx2 dy2
            set x [expr {($dx1 + $dx2) / 2.0}]
            tdlib::via $x $track
            lappend drains $x
        }
    }

    # UPPER ROW
    # The tail rises on metal2 beyond the last output unit, clear of the via
    # stack on the lower strap.
    if {$cascode eq "self"} {
        set far_high [strip_end [dict get $high ref] $d far]
        set out_track [expr {$far_high - $d * 0.16}]
        set tail_track [expr {$out_track - $d * 0.40}]
        set outputs {}
        set riser [tdlib::snap [expr {[tcl::mathfunc::max {*}$drains] + 0.6}]]
        set tails [list $riser]
        dict for {name placed} $high {
            lassign [dict get $placed source] sx1 sy1 sx2 sy2
            lassign [dict get $placed drain] dx1 dy1 dx2 dy2
            if {$name in {left right}} {
                tdlib::tie $placed
                set below [dict get $low $name]
                rect_y metal1 $sx1 [strip_end $below $d near] $sx2 $far_high
            } elseif {$name eq "ref"} {
                rect_y metal1 $sx1 [edge $gate_strap $d far] $sx2 $far_high
                rect_y metal1 $dx1 [strip_end $placed $d near] $dx2 [edge $cgate_strap $d far]
            } else {
                set x [expr {($sx1 + $sx2) / 2.0}]
                rect_y metal1 $sx1 [expr {$tail_track - $d * 0.16}] $sx2 $far_high
                tdlib::via $x $tail_track
                lappend tails $x
                set x [expr {($dx1 + $dx2) / 2.0}]
                tdlib::via $x $out_track
                lappend outputs $x
            }
        }
        set tail_box [track $tails $tail_track]
        rect_y metal2 [expr {$riser - 0.13}] $track [expr {$riser + 0.13}] $tail_track
        track [concat $drains $riser] $track
        set iout [track $outputs $out_track]
    } else {
        set iout [track $drains $track]
    }

    # RINGS
    # The ring of the mirror's type comes first, then the other one across the
    # gap, at the spacing of csinv.
    set own_cores {}
    foreach placed [concat [dict values $low] [expr {$cascode eq "self" ? [dict values $high] : {}}] [dict values $same]] {
        lappend own_cores [dict get $placed core]
    }
    set busbox [list 0 [expr {min($bus_near, $bus_far)}] 0 [expr {max($bus_near, $bus_far)}]]
    lassign [tdlib::bounds $own_cores] bx1 by1 bx2 by2
    set x1 [expr {[lindex [dict get [dict get $low left] core] 0] - $clearance}]
    set x2 [expr {[lindex $xs end] + $column_pitch / 2.0 + $clearance}]
    if {$d > 0} {
        set own_inner [list $x1 [expr {min($by1 - $clearance, [lindex $busbox 1] - 0.3)}] $x2 [expr {$by2 + $clearance}]]
        set edge_y [expr {[lindex $own_inner 3] + $ring + $well_gap + 0.18 + $ring + $clearance}]
        lassign [dict get $pfet core] px1 py1 px2 py2
        set other_y [tdlib::snap [expr {$edge_y - $py1}]]
    } else {
        set own_inner [list $x1 [expr {$by1 - $clearance}] $x2 [expr {max($by2 + $clearance, [lindex $busbox 3] + 0.3)}]]
        set edge_y [expr {[lindex $own_inner 1] - $ring - $well_gap - 0.18 - $ring - $clearance}]
        lassign [dict get $nfet core] nx1 ny1 nx2 ny2
        set other_y [tdlib::snap [expr {$edge_y - $ny2}]]
    }
    set device [expr {$type eq "nfet" ? $pfet : $nfet}]
    dict set other a [tdlib::place en_inv$other_kind $device [lindex $xs 0] $other_y]
    dict set other b [tdlib::place en_pass$other_kind $device [lindex $xs 1] $other_y]
    lassign [tdlib::bounds [lmap placed [dict values $other] {dict get $placed core}]] ox1 oy1 ox2 oy2
    set other_inner [list $x1 [expr {$oy1 - $clearance}] $x2 [expr {$oy2 + $clearance}]]
    if {$type eq "nfet"} {
        set pinner $own_inner
        set ninner $other_inner
    } else {
        set pinner $other_inner
        set ninner $own_inner
    }
    if {$guard eq "both"} {
        tdlib::guard::draw p $pinner $ring
        tdlib::guard::draw n $ninner $ring
        if {$cascode eq "self"} {
            tap_bar $type $low $d [lindex $own_inner 0] $ring $clearance
        }
    } else {
        tdlib::rect nwell {*}[tdlib::grow [tdlib::grow $ninner $ring] 0.18]
    }

    # RAIL BUS
    # It runs under the mirror's own enable devices as well, whose rail
    # sources drop onto it.
    lassign [dict get [dict get $low left] source] lx1
    set bus_right [expr {[lindex [dict get [dict get $same a] source] 2]}]
    foreach net $nets {
        set bus_right [expr {max($bus_right, [lindex [dict get [dict get $same $net] source] 2])}]
    }
    rect_y metal1 $lx1 $bus_near $bus_right $bus_far
    foreach key [concat a $nets] {
        set placed [dict get $same $key]
        lassign [dict get $placed source] sx1 sy1 sx2 sy2
        rect_y metal1 $sx1 $bus_near $sx2 [strip_end $placed $d far]
    }

    # GAP
    # n stands for the nfet row's pads and p for the pfet row's, whichever
    # ring holds them.
    set nrow [expr {$type eq "nfet" ? $same : $other}]
    set prow [expr {$type eq "nfet" ? $other : $same}]
    set npad [lindex [dict get [dict get $nrow a] gates] 0]
    set ppad [lindex [dict get [dict get $prow a] gates] 0]
    set en_y [expr {[lindex $npad 3] + 0.30}]
    set enb_y [expr {$en_y + 0.46}]
    if {$enb_y + 0.30 > [lindex $ppad 1]} {
        tdlib::fail mirror "the gap holds no room for EN and ENB"
    }

    # Inverter: EN joins both pads, ENB both drains beside them.
    set na [dict get $nrow a]
    set pa [dict get $prow a]
    set xa [lindex $xs 0]
    set en [list [expr {$xa - 0.145}] [lindex $npad 1] [expr {$xa + 0.145}] [lindex $ppad 3]]
    tdlib::rect metal1 {*}$en
    set enb [list [expr {$xa + 0.315}] [lindex [dict get $na drain] 1] [expr {$xa + 0.515}] [lindex [dict get $pa drain] 3]]
    tdlib::rect metal1 {*}$enb
    foreach placed [list $na $pa] {
        lassign [dict get $placed drain] dx1 dy1 dx2 dy2
        tdlib::rect metal1 $dx1 $dy1 [expr {$xa + 0.515}] $dy2
    }
    tdlib::via $xa $en_y
    tdlib::via [expr {$xa + 0.415}] $enb_y
    set en_xs [list $xa]
    set enb_xs [list [expr {$xa + 0.415}]]

    # Transmission gate: sources join the gate net on the left, drains join
    # IREF on the right, and each gate drops a stub to its track.
    set nb [dict get $nrow b]
    set pb [dict get $prow b]
    set xb [lindex $xs 1]
    set iref [list [expr {$xb + 0.315}] [lindex [dict get $nb drain] 1] [expr {$xb + 0.515}] [lindex [dict get $pb drain] 3]]
    set top [list [expr {$xb - 0.515}] [lindex [dict get $nb source] 1] [expr {$xb - 0.315}] [lindex [dict get $pb source] 3]]
    tdlib::rect metal1 {*}$iref
    tdlib::rect metal1 {*}$top
    foreach placed [list $nb $pb] {
        lassign [dict get $placed drain] dx1 dy1 dx2 dy2
        tdlib::rect metal1 $dx1 $dy1 [expr {$xb + 0.515}] $dy2
        lassign [dict get $placed source] sx1 sy1 sx2 sy2
        tdlib::rect metal1 [expr {$xb - 0.515}] $sy1 $sx2 $sy2
    }
    lassign [lindex [dict get $nb gates] 0] gx1 gy1 gx2 gy2
    tdlib::rect metal1 $gx1 $gy1 $gx2 [expr {$en_y + 0.16}]
    tdlib::via $xb $en_y
    lappend en_xs $xb
    lassign [lindex [dict get $pb gates] 0] gx1 gy1 gx2 gy2
    tdlib::rect metal1 $gx1 [expr {$enb_y - 0.16}] $gx2 $gy2
    tdlib::via $xb $enb_y
    lappend enb_xs $xb

    # Pull devices: ENB on an nfet, EN on a pfet.
    foreach net $nets {
        set placed [dict get $same $net]
        lassign [lindex [dict get $placed gates] 0] gx1 gy1 gx2 gy2
        set x [expr {($gx1 + $gx2) / 2.0}]
        if {$type eq "nfet"} {
            tdlib::rect metal1 $gx1 $gy1 $gx2 [expr {$enb_y + 0.16}]
            tdlib::via $x $enb_y
            lappend enb_xs $x
        } else {
            tdlib::rect metal1 $gx1 [expr {$en_y - 0.16}] $gx2 $gy2
            tdlib::via $x $en_y
            lappend en_xs $x
        }
    }
    track $en_xs $en_y
    track $enb_xs $enb_y

    # OTHER RAIL
    # The inverter of the other type takes its rail from a pad beyond its ring.
    set po [dict get $other a]
    lassign [dict get $po source] sx1 sy1 sx2 sy2
    if {$type eq "nfet"} {
        set outer [expr {[lindex $ninner 3] + $ring + 0.18}]
        tdlib::rect metal1 $sx1 $sy1 $sx2 $outer
        set other_pad [list $sx1 [expr {$outer - 0.3}] $sx2 $outer]
    } else {
        set outer [expr {[lindex $pinner 1] - $ring - 0.06}]
        tdlib::rect metal1 $sx1 $outer $sx2 $sy2
        set other_pad [list $sx1 $outer $sx2 [expr {$outer + 0.3}]]
        if {$guard eq "both"} {
            tdlib::guard::pad $pinner $ring bottom [expr {($sx1 + $sx2) / 2.0}]
        }
    }

    # GATE NETS
    # A via stack on each strap over the output unit right of the reference,
    # away from the stubs that join the strap there, and metal3 across to the
    # enable columns at the strap's height. The transmission gate's source
    # strap takes its drop in the row across the gap, and each pull device at
    # the pad end of its drain, so that no drop reaches the level of the other
    # net. cgate has the pull column next to the transmission gate, so the
    # gate net passes under its drops and never over them. Metal3 is as wide
    # as the via landings, which leaves no notch where they meet.
    set straps [dict create gate $gate_strap]
    if {$cascode eq "self"} {
        dict set straps cgate $cgate_strap
    }
    set top_net [expr {$cascode eq "self" ? "cgate" : "gate"}]
    set xref [expr {($middle + 1) * $pitch}]
    foreach net $nets {
        set strap [dict get $straps $net]
        set y [tdlib::snap [expr {([lindex $strap 1] + [lindex $strap 3]) / 2.0}]]
        stack_across $xref $y
        set drops {}
        set placed [dict get $same $net]
        lassign [dict get $placed drain] dx1 dy1 dx2 dy2
        lappend drops [tdlib::snap [expr {($dx1 + $dx2) / 2.0}]] \
            [tdlib::snap [expr {[strip_end $placed $d near] - $d * 0.16}]]
        if {$net eq $top_net} {
            lassign [dict get [dict get $other b] source] sx1 sy1 sx2 sy2
            lappend drops [tdlib::snap [expr {$xb - 0.415}]] [tdlib::snap [expr {($sy1 + $sy2) / 2.0}]]
        }
        set reach [tcl::mathfunc::max {*}[dict keys $drops]]
        tdlib::rect metal3 [expr {$xref - 0.165}] [expr {$y - 0.165}] [expr {$reach + 0.165}] [expr {$y + 0.165}]
        dict for {x drop_y} $drops {
            tdlib::rect metal3 [expr {$x - 0.165}] [expr {min($y, $drop_y) - 0.165}] [expr {$x + 0.165}] [expr {max($y, $drop_y) + 0.165}]
            tdlib::via $x $drop_y
            tdlib::via2 $x $drop_y
        }
    }

    # PADS
    set rail_pad [list $lx1 [expr {min($bus_near, $bus_far)}] [expr {$lx1 + 0.5}] [expr {max($bus_near, $bus_far)}]]
    if {$type eq "nfet" && $guard eq "both"} {
        set x [expr {$lx1 + 0.115}]
        tdlib::rect metal1 [expr {$x - 0.115}] [expr {[lindex $pinner 1] - 0.1}] [expr {$x + 0.115}] [lindex $rail_pad 3]
        tdlib::guard::pad $pinner $ring bottom $x
    }
    set well_x [expr {$x1 + 0.5}]
    if {$guard eq "both"} {
        set well_pad [tdlib::guard::pad $ninner $ring top $well_x]
    } else {
        set y [lindex $ninner 3]
        set well_pad [list [expr {$well_x - 0.145}] $y [expr {$well_x + 0.145}] [expr {$y + 0.29}]]
        tdlib::rect metal1 {*}$well_pad
    }

    # INNER NETS
    # The benches probe these by name in the extracted netlist.
    set inner [list gate metal1 $gate_strap ENB metal1 $enb]
    if {$cascode eq "self"} {
        lappend inner cgate metal1 $cgate_strap tail metal2 $tail_box
    }
    foreach {net layer box} $inner {
        lassign $box bx1 by1 bx2 by2
        set x [expr {($bx1 + $bx2) / 2.0}]
        set y [expr {($by1 + $by2) / 2.0}]
        tdlib::box [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
        magic::label $net c $layer
    }

    # PORTS
    set index 0
    foreach name [ports $params] {
        incr index
        switch -- $name {
            IREF {tdlib::port IREF $index metal1 {*}$iref}
            IOUT {tdlib::port IOUT $index metal2 {*}$iout}
            EN   {tdlib::port EN $index metal1 {*}$en}
            VPWR {tdlib::port VPWR $index metal1 {*}[expr {$type eq "nfet" ? $other_pad : $rail_pad}]}
            VGND {tdlib::port VGND $index metal1 {*}[expr {$type eq "nfet" ? $rail_pad : $other_pad}]}
            VPB  {tdlib::port VPB $index metal1 {*}$well_pad}
        }
    }
}

# A row of units at y, named by column: left and right are the dummies, ref
# the reference, numbers the output units. Returns the placed devices by name.
proc tdlib::mirror::row {unit names pitch y prefixes} {
    lassign $prefixes dummy ref out
    set placed [dict create]
    set c 0
    foreach name $names {
        switch -- $name {
            left - right {set instance $dummy$name}
            ref {set instance $ref}
            default {set instance $out$name}
        }
        dict set placed $name [tdlib::place $instance $unit [expr {$c * $pitch}] $y]
        incr c
    }
    return $placed
}

# The metal1 strap over the gate pads of the reference and output units.
# It reaches over the outermost contacts as well, so that a stub from the
# other row can land on it above the reference's source.
proc tdlib::mirror::strap {row d} {
    set gates {}
    set contacts {}
    dict for {name placed} $row {
        if {$name in {left right}} {
            continue
        }
        lappend gates [lindex [dict get $placed gates] 0]
        lappend contacts [dict get $placed source] [dict get $placed drain]
    }
    lassign [tdlib::bounds $gates] - y1 - y2
    lassign [tdlib::bounds $contacts] x1 - x2 -
    set box [list $x1 $y1 $x2 $y2]
    tdlib::rect metal1 {*}$box
    return $box
}

# The y of a contact strip's end towards the gate pad (near) or away from it
# (far), and the edge of a box on the side away from the row.
proc tdlib::mirror::strip_end {placed d side} {
    lassign [dict get $placed drain] x1 y1 x2 y2
    if {($side eq "far") == ($d > 0)} {
        return $y1
    }
    return $y2
}

proc tdlib::mirror::edge {box d side} {
    lassign $box x1 y1 x2 y2
    if {($side eq "far") == ($d > 0)} {
        return $y2
    }
    return $y1
}

proc tdlib::mirror::rect_y {layer x1 ya x2 yb} {
    tdlib::rect $layer $x1 [expr {min($ya, $yb)}] $x2 [expr {max($ya, $yb)}]
}

# A metal2 track through via centres at y. Returns its rectangle.
proc tdlib::mirror::track {xs y} {
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    set box [list $left [expr {$y - 0.13}] $right [expr {$y + 0.13}]]
    tdlib::rect metal2 {*}$box
    return $box
}

# Via1 and via2 on a metal1 strap that runs along x, with the metal1 landing
# along the strap so that it stays within 0.015 um of the strap's edges.
proc tdlib::mirror::stack_across {x y} {
    tdlib::rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    tdlib::rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    tdlib::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    tdlib::via2 $x $y
}

# A tap from the left side of the ring across the mirror rows, between the
# lower row and the cascode row, because two rows of wide units leave their
# middle more than 15 um from the ring.
proc tdlib::mirror::tap_bar {type low d x1 width clearance} {
    lassign [expr {$type eq "nfet" ? {psd psc} : {nsd nsc}}] diffusion contact
    lassign [dict get [dict get $low right] core] - cy1 x2 cy2
    set x2 [expr {$x2 + $clearance}]
    if {$d > 0} {
        set y1 [expr {$cy2 + $clearance}]
    } else {
        set y1 [expr {$cy1 - $clearance - $width}]
    }
    set y2 [expr {$y1 + $width}]
    set x0 [expr {$x1 - $width}]
    tdlib::rect $diffusion $x0 $y1 $x2 $y2
    tdlib::rect li $x0 $y1 $x2 $y2
    tdlib::rect $contact [expr {$x1 + 0.3}] $y1 [expr {$x2 - 0.3}] $y2
}
