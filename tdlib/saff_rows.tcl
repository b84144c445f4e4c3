namespace eval tdlib::saff {
    namespace path ::tdlib
}

# The rows form draws every device once, at its own size, in rows that
# tdlib paints. Its sizes are checked here, on top of the kit limits.
proc tdlib::saff::rows_check {params} {
    dict with params {}
    # Rows form: every width 0.42 to 10 um, every length 0.15 to 2 um.
    dict set params wp_stack [stack_width $params]
    foreach key {wn_in wn_latch wp_latch wp_charge wp_stack wn_inv wp_inv wn_drive wp_drive wn_keep wp_keep} {
        if {[dict get $params $key] > 10 + 1e-9} {
            tdlib::fail saff "$key [dict get $params $key] is over the 10 um that the rows form draws"
        }
    }
    foreach key {ln_in lp_inv lp_drive ln_keep lp_keep} {
        if {[dict get $params $key] > 2 + 1e-9} {
            tdlib::fail saff "$key [dict get $params $key] is over the 2 um that the rows form draws"
        }
    }
    if {$guard ne "both"} {
        tdlib::fail saff "the rows form is drawn with guard both only"
    }
}

# Offset of a gate contact that keeps its metal1 landing clear of a strap
# on the diffusion contact beside the gate.
proc tdlib::saff::clear_of_strap {l} {
    tdlib::rows::grid [expr {max(0.0, 0.205 - $l / 2.0)}]
}

# Side c items from those of side d. End strips are planned from the centre
# line outwards and placed mirrored on side d, so a shift keeps its sign.
proc tdlib::saff::mirror_items {items} {
    set out {}
    foreach item $items {
        if {[llength $item] == 1} {
            lappend out [mirror $item]
            continue
        }
        set gate [lrange $item 0 4]
        lset gate 0 [mirror [lindex $gate 0]]
        lset gate 1 [mirror [lindex $gate 1]]
        foreach {key value} [lrange $item 5 end] {
            switch -- $key {
                drain {lappend gate drain [mirror $value]}
                default {lappend gate $key $value}
            }
        }
        lappend out $gate
    }
    return $out
}

# THE PFET FORM
# The pfet form is the dual of the nfet form. Every nfet is a pfet and
# every pfet an nfet, VPWR and VGND exchange their roles, and so do Q and
# QB, so that Q still goes high when D's edge came first. Its rows are
# planned and drawn in the names of the nfet form, so both forms share one
# floorplan, and only the netlist, the supplies and the ports take the
# dual names.
proc tdlib::saff::dual {name} {
    set fixed {VPWR VGND VGND VPWR Q QB QB Q nfet pfet pfet nfet}
    if {[dict exists $fixed $name]} {
        return [dict get $fixed $name]
    }
    if {[regexp {^([np])((?:input|latch|charge|stack|invert|drive|keep)_[dc])$} $name -> letter role]} {
        return [expr {$letter eq "n" ? "p" : "n"}]$role
    }
    return $name
}

# A name of the nfet form as the given form has it
proc tdlib::saff::named {input name} {
    expr {$input eq "pfet" ? [dual $name] : $name}
}

# PLANS
# The precharge stack row S (pfets) sits under the StrongARM nfet row N,
# and the cross-coupled pfet row L over it. S and N share their top edges
# and L its bottom edge, so the pads on the shared edges of N and L stand
# at one height. Row N holds the latch nfets at its ends and row L the
# latch pfets at its ends, each drawn for side d and mirrored for side c.
# Side d items read from the centre line outwards for the end strips. In
# the pfet form every row takes the other type.
proc tdlib::saff::rows_plans {params} {
    dict with params {}
    set nfet [named $input nfet]
    set pfet [named $input pfet]
    set s_latch [clear_of_strap 0.15]

    # StrongARM nfets. A long input nfet takes its gate contact at the end
    # of its gate nearest the centre line, so that D and CLK cross close to
    # the line whatever the length. The gate straps of the latch nfets keep
    # 0.57 um from the line, room for the crossing of the out nodes between
    # them (twist_out), and a short x node is lengthened to give it.
    set s_input [tdlib::rows::grid [expr {max(0.0, $ln_in / 2.0 - 0.135)}]]
    set x_gap 0
    foreach pass {first second} {
        set n [tdlib::rows::plan saff $nfet [list \
            out_d [list nlatch_d out_c $wn_latch 0.15 top drain out_d shift $s_latch] \
            x_d [list ninput_d D $wn_in $ln_in bottom drain x_d gap $x_gap shift $s_input] \
            VGND [list ninput_c CLK $wn_in $ln_in bottom shift -$s_input] \
            x_c [list nlatch_c out_d $wn_latch 0.15 top shift -$s_latch gap $x_gap] \
            out_c] -open {x_d x_c} -align top]
        set latch [tdlib::rows::gate $n nlatch_c]
        set straps [expr {[dict get $latch centre] - $s_latch - [dict get $n length] / 2.0}]
        if {$straps > 0.57 - 1e-9} {
            break
        }
        set x_node [expr {[dict get $latch x1] - [dict get [tdlib::rows::gate $n ninput_c] x2]}]
        set x_gap [tdlib::rows::grid [expr {$x_node + 0.57 - $straps}]]
    }

    # Cross-coupled pfets, at the columns of the latch nfets
    set reach [dict get [tdlib::rows::gate $n nlatch_c] centre]
    set first [dict get [tdlib::rows::gate $n nlatch_d] centre]
    set gap [tdlib::rows::grid [expr {$reach - $first - 0.15}]]
    set l [tdlib::rows::plan saff $pfet [list \
        out_d [list platch_d out_c $wp_latch 0.15 bottom drain out_d shift $s_latch] \
        VPWR [list platch_c out_d $wp_latch 0.15 bottom shift -$s_latch gap $gap] \
        out_c]]

    # Precharge stacks, the stack devices in the columns of the input nfets
    set inputs [expr {[dict get [tdlib::rows::gate $n ninput_c] centre] - [dict get [tdlib::rows::gate $n ninput_d] centre] - 2 * $s_input}]
    set s [tdlib::rows::plan saff $pfet [list \
        out_d [list pcharge_d D $wp_charge 0.15 top drain out_d shift $s_latch] \
        stack_d [list pstack_d CLK [stack_width $params] 0.15 top drain stack_d] \
        VPWR [list pstack_c D [stack_width $params] 0.15 top gap [tdlib::rows::grid [expr {$inputs - 0.15}]]] \
        stack_c [list pcharge_c CLK $wp_charge 0.15 top shift -$s_latch] \
        out_c] -open {stack_d stack_c} -align top]

    # Latch ends of side d, from the centre line outwards. The keepers'
    # contacts stand clear of the Q and QB straps beside them.
    set n_end [list \
        won_d [list ninvert_d out_d $wn_inv 0.15 top drain won_d] \
        VGND [list nkeep_c Q $wn_keep $ln_keep top shift -[clear_of_strap $ln_keep]] \
        QB [list ndrive_c won_d $wn_drive 0.15 top drain QB] \
        VGND]
    set l_end [list \
        won_d [list pinvert_d out_d $wp_inv $lp_inv bottom drain won_d] \
        VPWR [list pdrive_d out_d $wp_drive $lp_drive bottom] \
        Q [list pkeep_d QB $wp_keep $lp_keep bottom drain Q shift [clear_of_strap $lp_keep]] \
        VPWR]
    dict create n $n l $l s $s \
        n_d [tdlib::rows::plan saff $nfet $n_end -align top] \
        n_c [tdlib::rows::plan saff $nfet [mirror_items $n_end] -align top] \
        l_d [tdlib::rows::plan saff $pfet $l_end] \
        l_c [tdlib::rows::plan saff $pfet [mirror_items $l_end]]
}

# SPICE VIEW
# The same devices as the devices form, in its order, each at the size of
# its row. The pfet form lists the dual of each device in its place.
proc tdlib::saff::rows_spice {cell params} {
    set input [dict get $params input]
    set plans [rows_plans $params]
    set found [dict create]
    foreach row [dict values $plans] {
        foreach device [dict get $row devices] {
            dict set found [lindex $device 0] $device
        }
    }
    set lines {}
    foreach side {d c} {
        foreach base {ninput nlatch platch pcharge pstack} {
            lappend lines [rows_line [dict get $found ${base}_$side] $input [dict get $params kit]]
        }
    }
    foreach side {d c} {
        foreach base {ninvert pinvert pdrive ndrive nkeep pkeep} {
            lappend lines [rows_line [dict get $found ${base}_$side] $input [dict get $params kit]]
        }
    }
    if {[llength $lines] != [dict size $found]} {
        error "saff rows: [dict size $found] devices drawn for [llength $lines] in the netlist"
    }
    tdlib::subckt $cell [ports $params] $lines
}

# The row gives the body of the device's own type.
proc tdlib::saff::rows_line {device input kit} {
    lassign $device name drain gate source body type w l
    lassign [lmap net [list $name $drain $gate $source] {named $input $net}] name drain gate source
    tdlib::mos $name $drain $gate $source $body $type $w $l $kit
}

# METAL HELPERS
proc tdlib::saff::mcon {x y} {
    tdlib::rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    tdlib::rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# Via1 with both landings 0.26 um wide and 0.32 um tall
proc tdlib::saff::via1 {x y} {
    tdlib::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    tdlib::rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    tdlib::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc tdlib::saff::via3 {x y} {
    tdlib::rect metal3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    tdlib::rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    tdlib::rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# The out nodes cross the centre line on two metal2 tracks over the rings.
# out_d leaves its strap at x_out (left of the line) on the lower track
# and reaches the gate strap of side c at x_gates (right) on the upper
# one, and out_c the other way round, so each spends half its length on
# either track. Near the line out_d climbs to metal3 and out_c dives to
# metal1 along paths that are mirror images, as in tdlib::saff::cross but
# with the turns 0.23 um from the line, inside the gate straps.
proc tdlib::saff::twist_out {tracks x_out x_gates} {
    lassign $tracks lower upper
    set turn 0.23
    set gates [expr {abs($x_gates)}]
    set out [expr {abs($x_out)}]

    # TRACKS
    wire metal2 0.07 [list -$out $lower -$turn $lower]
    wire metal2 0.07 [list $turn $upper $gates $upper]
    wire metal2 0.07 [list $out $lower $turn $lower]
    wire metal2 0.07 [list -$turn $upper -$gates $upper]
    foreach {x y} [list -$out $lower $gates $upper $out $lower -$gates $upper] {
        via1 $x $y
    }

    # JUMPERS
    foreach {x y} [list -$turn $lower $turn $upper] {
        tdlib::rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
        tdlib::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
    tdlib::rect metal3 [expr {-$turn - 0.165}] [expr {$lower - 0.165}] [expr {$turn + 0.165}] [expr {$lower + 0.165}]
    tdlib::rect metal3 [expr {$turn - 0.165}] [expr {$lower - 0.165}] [expr {$turn + 0.165}] [expr {$upper + 0.165}]
    via1 $turn $lower
    via1 -$turn $upper
    wire metal1 0.07 [list $turn $lower -$turn $lower -$turn $upper]

    # Landings of one net on the upper track that stand closer than the
    # spacing rule are filled in between.
    if {$gates - $turn - 0.315 < 0.14} {
        tdlib::rect metal2 [expr {$turn + 0.185}] [expr {$upper - 0.16}] [expr {$gates - 0.13}] [expr {$upper + 0.16}]
        tdlib::rect metal2 [expr {-$gates + 0.13}] [expr {$upper - 0.16}] [expr {-$turn - 0.13}] [expr {$upper + 0.16}]
        tdlib::rect metal1 [expr {-$gates + 0.13}] [expr {$upper - 0.16}] [expr {-$turn - 0.13}] [expr {$upper + 0.16}]
    }
}

# A wire of half width half through points, each leg horizontal or vertical
proc tdlib::saff::wire {layer half points} {
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} {
            break
        }
        tdlib::rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc tdlib::saff::pad_centre {row name} {
    lassign [dict get [tdlib::rows::gate $row $name] pc] x1 y1 x2 y2
    list [tdlib::snap [expr {($x1 + $x2) / 2.0}]] [tdlib::snap [expr {($y1 + $y2) / 2.0}]]
}

proc tdlib::saff::contact_x {row net {which 0}} {
    lassign [dict get [lindex [tdlib::rows::contacts $row $net] $which] contact] x1 - x2
    tdlib::snap [expr {($x1 + $x2) / 2.0}]
}

proc tdlib::saff::contact_box {row net {which 0}} {
    dict get [lindex [tdlib::rows::contacts $row $net] $which] li
}

# Lowest and highest edge of the shapes of rows on which a ring must keep
# its clearance: diffusion 0.3 um, li 0.17 um, poly 0.15 um, poly contacts
# 0.235 um, because the tap of a p ring is P+ diffusion (licon.9).
proc tdlib::saff::ring_reach {rows} {
    set low Inf
    set high -Inf
    set side 0
    foreach row $rows {
        set items [list [list [dict get $row diffusion] 0.3]]
        set li {}
        set poly {}
        set pc {}
        foreach gate [dict get $row gates] {
            lappend li [dict get $gate li]
            lappend poly [dict get $gate poly] [dict get $gate pad]
            lappend pc [dict get $gate pc]
        }
        foreach node [dict get $row nodes] {
            if {[dict get $node li] ne ""} {
                lappend li [dict get $node li]
            }
        }
        lappend items [list $li 0.17] [list $poly 0.15] [list $pc 0.235]
        foreach item $items {
            lassign $item rectangles clearance
            foreach r $rectangles {
                lassign $r x1 y1 x2 y2
                set low [expr {min($low, $y1 - $clearance)}]
                set high [expr {max($high, $y2 + $clearance)}]
                set side [expr {max($side, abs($x1) + $clearance, abs($x2) + $clearance)}]
            }
        }
    }
    list $low $high $side
}

# Supplies of the pfet form. The rows carry the names of the nfet form, so
# their VPWR contacts are VGND here and their VGND contacts VPWR. The nfet
# rows S and L reach their p rings through li, S straight down from its
# centre contact and L straight up from each of its contacts. VPWR must not
# touch the n ring, so the contacts of N and its end strips each climb to
# a metal4 bar across the rows. The bar runs 0.21 um under the shared
# edge, where every contact of these rows stands whatever its width.
# Returns the height of the bar.
proc tdlib::saff::pfet_supplies {s n n_d n_c l l_d l_c ring_a ring_b} {
    # VGND
    lassign [contact_box $s VPWR] x1 y1 x2 y2
    tdlib::rect li $x1 [lindex $ring_a 1] $x2 $y2
    foreach row [list $l $l_d $l_c] {
        foreach node [tdlib::rows::contacts $row VPWR] {
            lassign [dict get $node li] x1 y1 x2 y2
            tdlib::rect li $x1 $y1 $x2 [lindex $ring_b 3]
        }
    }

    # VPWR
    # The metal2 of each via2 stands upright, because a contact of the end
    # strips keeps only 0.43 um from the via1 of won or QB beside it.
    set y -0.21
    set xs {}
    foreach row [list $n $n_d $n_c] {
        foreach node [tdlib::rows::contacts $row VGND] {
            lassign [dict get $node contact] x1 - x2 -
            set x [tdlib::snap [expr {($x1 + $x2) / 2.0}]]
            mcon $x $y
            via1 $x $y
            tdlib::rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
            tdlib::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
            via3 $x $y
            tdlib::rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            lappend xs $x
        }
    }
    wire metal4 0.165 [list [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y]
    return $y
}

# LAYOUT
# Rows from the bottom: S, the precharge stacks, in an n ring; N, the
# StrongARM nfets with the latch nfets at its ends, in a p ring; L, the
# cross-coupled pfets with the latch pfets at its ends, in an n ring. D and
# CLK cross the centre line between S and N, the out nodes between N and
# L, and Q and QB over L. The pfet form has the same rows in the other
# types, each in a ring of the other type, and only its supplies differ.
proc tdlib::saff::rows_layout {cell params} {
    dict with params {}
    dict with tdlib::rings {}
    tdlib::rows::units
    set plans [rows_plans $params]
    set span [expr {2 * $ring + 0.13 + 0.18}]

    # ROWS ACROSS THE CENTRE LINE
    set n [tdlib::rows::place [dict get $plans n] [expr {-[dict get $plans n length] / 2.0}] 0]
    set half_n [expr {[dict get $plans n length] / 2.0}]
    set end_x [expr {$half_n + 0.27}]
    set n_d [tdlib::rows::place [dict get $plans n_d] -$end_x 0 1]
    set n_c [tdlib::rows::place [dict get $plans n_c] $end_x 0]
    lassign [ring_reach [list $n $n_d $n_c]] p_low p_high p_side

    # Row S hangs from its shared edge, with the pads of the stacks over it.
    set s0 [tdlib::rows::place [dict get $plans s] [expr {-[dict get $plans s length] / 2.0}] 0]
    lassign [pad_centre $s0 pstack_c] a pad_a
    lassign [pad_centre $s0 pcharge_c] charge_x -
    set inner [expr {$a + 0.34}]
    set outer [expr {$charge_x + [tdlib::snap [expr {max(0.0, (0.695 + 3 * $a - $charge_x) / 2.0)}]]}]
    lassign [ring_reach [list $s0]] s_low a_top s_side
    set a_top [tdlib::up [expr {max($a_top, $pad_a + 0.34 + 0.355 + 0.085 + 0.17)}]]
    set y_s [tdlib::down [expr {$p_low - $span - $a_top}]]
    set s [tdlib::rows::place [dict get $plans s] [expr {-[dict get $plans s length] / 2.0}] $y_s]
    set pad_a [expr {$pad_a + $y_s}]
    set a_low [expr {$s_low + $y_s}]
    set a_high [expr {$a_top + $y_s}]

    # Row L stands on its shared edge, above the p ring.
    set l0 [tdlib::rows::place [dict get $plans l] [expr {-[dict get $plans l length] / 2.0}] 0]
    set l_d0 [tdlib::rows::place [dict get $plans l_d] -$end_x 0 1]
    set l_c0 [tdlib::rows::place [dict get $plans l_c] $end_x 0]
    lassign [ring_reach [list $l0 $l_d0 $l_c0]] b_low b_high b_side
    # The crossing of the out nodes takes two tracks between the pads of
    # nlatch and platch, each track 0.445 um from the pads' mcons.
    lassign [pad_centre $n nlatch_d] - n_pad
    lassign [pad_centre $l0 platch_d] - l_pad
    set y_l [tdlib::up [expr {max($p_high + $span - $b_low, $n_pad + 1.35 - $l_pad)}]]
    set l [tdlib::rows::place [dict get $plans l] [expr {-[dict get $plans l length] / 2.0}] $y_l]
    set l_d [tdlib::rows::place [dict get $plans l_d] -$end_x $y_l 1]
    set l_c [tdlib::rows::place [dict get $plans l_c] $end_x $y_l]
    set l_top -Inf
    foreach row [list $l $l_d $l_c] {
        lassign [tdlib::rows::extent $row] - - - top
        set l_top [expr {max($l_top, $top)}]
    }
    set b_low [expr {$b_low + $y_l}]
    set b_high [tdlib::up [expr {$b_high + $y_l}]]
    if {$input eq "nfet"} {
        set rail [tdlib::up [expr {$l_top + 0.3}]]
        set b_high [tdlib::up [expr {max($b_high, $rail + 0.37)}]]
    }

    # RINGS
    set inner_x [tdlib::up [expr {max($p_side, $b_side, $s_side, $outer + 0.085 + 0.17)}]]
    set ring_a [list -$inner_x [tdlib::down $a_low] $inner_x $a_high]
    set ring_p [list -$inner_x [tdlib::down $p_low] $inner_x [tdlib::up $p_high]]
    set ring_b [list -$inner_x [tdlib::down $b_low] $inner_x $b_high]
    set outer_type [expr {[dict get $s type] eq "pfet" ? "n" : "p"}]
    set middle_type [expr {[dict get $n type] eq "pfet" ? "n" : "p"}]
    tdlib::guard::draw $outer_type $ring_a $ring
    tdlib::guard::draw $middle_type $ring_p $ring
    tdlib::guard::draw $outer_type $ring_b $ring

    # DEVICES
    foreach row [list $s $n $n_d $n_c $l $l_d $l_c] {
        tdlib::rows::paint $row
    }

    # SUPPLIES
    if {$input eq "nfet"} {
        # Nfet sources reach the p ring through li, straight up from the centre
        # contact of N and straight down from the end strips.
        set vgnd [contact_box $n VGND]
        tdlib::rect li [lindex $vgnd 0] [lindex $vgnd 1] [lindex $vgnd 2] [lindex $ring_p 3]
        foreach row [list $n_d $n_c] {
            foreach node [tdlib::rows::contacts $row VGND] {
                lassign [dict get $node li] x1 y1 x2 y2
                tdlib::rect li $x1 [lindex $ring_p 1] $x2 $y2
            }
        }
        # VPWR runs on a metal1 rail over L. The centre contact of S reaches it
        # in metal4, on two risers in the gaps between the StrongARM strips and
        # the latch strips, so that no supply runs over a crossing. The rail
        # keeps its mcons 0.19 um from the VPB pad on the ring over it.
        set rail_x -Inf
        foreach row [list $l $l_d $l_c] {
            foreach node [tdlib::rows::contacts $row VPWR] {
                lassign [dict get $node li] x1 y1 x2 y2
                tdlib::rect li $x1 $y1 $x2 [expr {$rail + 0.085}]
                set x [tdlib::snap [expr {($x1 + $x2) / 2.0}]]
                mcon $x $rail
                set rail_x [expr {max($rail_x, abs($x))}]
            }
        }
        tdlib::rect metal1 [expr {-$rail_x - 0.115}] [expr {$rail - 0.145}] [expr {$rail_x + 0.115}] [expr {$rail + 0.145}]
        lassign [contact_box $s VPWR] - sy1 - sy2
        set stack_y [tdlib::snap [expr {($sy1 + $sy2) / 2.0}]]
        set riser_x [tdlib::snap [expr {$half_n + 0.135}]]
        foreach x [list 0 -$riser_x $riser_x] y [list $stack_y $rail $rail] {
            if {$x == 0} {
                mcon $x $y
            }
            via1 $x $y
            tdlib::via2 $x $y
            via3 $x $y
            tdlib::rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
        wire metal4 0.165 [list -$riser_x $rail -$riser_x $stack_y $riser_x $stack_y $riser_x $rail]
    } else {
        set supply_y [pfet_supplies $s $n $n_d $n_c $l $l_d $l_c $ring_a $ring_b]
    }

    # D AND CLK
    # Side d is described and side c is its mirror image, apart from the
    # crossing. Each input climbs from the pad of its own input nfet straight
    # down to the stack device that it shares with the other side, which
    # stands in the same column. The two cross once along paths that are
    # mirror images, D in metal1 and CLK in li up to an mcon. The li row
    # keeps li.3 from the pads, and the mcon of CLK keeps its landing clear
    # of D's metal1. D reaches pcharge_d in li and CLK reaches pcharge_c in
    # metal1, over the same length as the crossing, so that each input
    # carries as much li over the n-well as the other.
    lassign [pad_centre $n ninput_c] - input_y
    set cross_y [expr {$pad_a + 0.34}]
    set drop_y [expr {$cross_y + 0.355}]
    mcon $a $pad_a
    tdlib::rect metal1 [expr {$a - 0.115}] [expr {$pad_a - 0.145}] [expr {$a + 0.115}] [expr {$cross_y + 0.07}]
    wire metal1 0.07 [list $a $cross_y -$inner $cross_y]
    wire metal1 0.07 [list -$a $cross_y -$a $input_y]
    tdlib::rect li [expr {-$a - 0.085}] $pad_a [expr {-$a + 0.085}] [expr {$cross_y + 0.085}]
    tdlib::rect li [expr {-$a - 0.085}] [expr {$cross_y - 0.085}] [expr {$a + 0.085}] [expr {$cross_y + 0.085}]
    tdlib::rect li [expr {$a - 0.085}] [expr {$cross_y - 0.085}] [expr {$a + 0.085}] [expr {$drop_y + 0.085}]
    mcon $a $drop_y
    wire metal1 0.07 [list $a $drop_y $a $input_y]
    wire li 0.085 [list -$charge_x $pad_a -$outer $pad_a -$outer $cross_y -$inner $cross_y]
    mcon -$inner $cross_y
    mcon $charge_x $pad_a
    wire metal1 0.07 [list $charge_x $pad_a $charge_x $drop_y $a $drop_y]
    foreach sign {-1 1} {
        mcon [expr {$sign * $a}] $input_y
    }
    set port_y [tdlib::snap [expr {max(($a_high + [lindex $ring_p 1]) / 2.0, $drop_y + 0.28)}]]

    # OUT NODES
    # Each out node is one metal1 strap from its contact in S through its
    # contact in N to its contact in L, and the gates it drives on the
    # other side are one metal1 strap from the pad of nlatch to the pad of
    # platch above it. The out nodes cross the centre line in metal2 over
    # the rings (twist_out).
    set out_s [contact_x $s out_d]
    set out_n [contact_x $n out_d]
    set out_l [contact_x $l out_d]
    if {abs($out_n - $out_l) > 1e-6} {
        error "saff rows: the out contacts of N and L are not in one column"
    }
    lassign [pad_centre $n nlatch_d] gates_x gates_n
    lassign [pad_centre $l platch_d] - gates_l
    set middle [tdlib::snap [expr {($gates_n + $gates_l) / 2.0}]]
    set tracks [list [expr {$middle - 0.23}] [expr {$middle + 0.23}]]
    foreach sign {1 -1} {
        set from [expr {$sign * $out_s}]
        set to [expr {$sign * $out_n}]
        mcon $from [expr {$y_s - 0.145}]
        mcon $to [expr {[lindex [contact_box $n out_d] 1] + 0.165}]
        mcon $to [expr {$y_l + 0.145}]
        wire metal1 0.07 [list $from [expr {$y_s - 0.145}] $from $port_y $to $port_y $to [expr {$y_l + 0.145}]]
        set gates [expr {$sign * $gates_x}]
        mcon $gates $gates_n
        mcon $gates $gates_l
        wire metal1 0.07 [list $gates $gates_n $gates $gates_l]
    }
    twist_out $tracks $out_n $gates_x

    # LATCH
    # The out node's own side holds its inverter and driver, which it
    # reaches in metal1 along the pad rows on either side of the rings.
    # won, Q and QB use metal2 to pass over it, and Q and QB cross the
    # centre line over L.
    set high -Inf
    foreach gate [dict get $n_d gates] {
        set high [expr {max($high, [lindex [dict get $gate pc] 3])}]
    }
    set high [tdlib::up [expr {$high - 0.085 + 0.46}]]
    set jog_qb [tdlib::snap [expr {[lindex $ring_p 3] + 0.085}]]
    set jog_q [tdlib::snap [expr {[lindex $ring_b 1] - 0.085}]]
    set lower [tdlib::up [expr {[lindex $ring_b 3] + $ring + 0.3}]]
    set upper [expr {$lower + 0.46}]
    set marks {}
    foreach sign {-1 1} n_end [list $n_d $n_c] l_end [list $l_d $l_c] side {d c} {
        set other [expr {$side eq "d" ? "c" : "d"}]
        set invert [pad_centre $n_end ninvert_$side]
        set drives [list [pad_centre $l_end pinvert_$side] [pad_centre $l_end pdrive_$side]]
        set to [expr {$sign * -$out_n}]
        mcon {*}$invert
        wire metal1 0.07 [list $to [lindex $invert 1] [lindex $invert 0] [lindex $invert 1]]
        foreach drive $drives {
            mcon {*}$drive
        }
        wire metal1 0.07 [list $to [lindex $drives 0 1] [lindex $drives end 0] [lindex $drives end 1]]

        # won
        set won_n [contact_x $n_end won_$side]
        set won_l [contact_x $l_end won_$side]
        lassign [contact_box $n_end won_$side] - ny1 - ny2
        set mid_n [tdlib::snap [expr {($ny1 + $ny2) / 2.0}]]
        lassign [contact_box $l_end won_$side] - ly1 - ly2
        set mid_l [tdlib::snap [expr {($ly1 + $ly2) / 2.0}]]
        foreach {x y} [list $won_n $mid_n $won_l $mid_l] {
            mcon $x $y
            via1 $x $y
        }
        set won_jog [expr {max($middle, $high)}]
        wire metal2 0.07 [list $won_n $mid_n $won_n $won_jog $won_l $won_jog $won_l $mid_l]
        lassign [pad_centre $n_end ndrive_$other] drive_x drive_y
        via1 $won_n $high
        mcon $drive_x $drive_y
        wire metal1 0.07 [list $won_n $high $drive_x $high $drive_x $drive_y]
        dict set marks won_$side [list $won_n $middle]

        # Q of side d, QB of side c
        set own [expr {$side eq "d" ? "Q" : "QB"}]
        set partner [expr {$side eq "d" ? "QB" : "Q"}]
        set own_x [contact_x $l_end $own]
        lassign [contact_box $l_end $own] - qy1 - qy2
        set own_y [tdlib::snap [expr {($qy1 + $qy2) / 2.0}]]
        lassign [pad_centre $n_end nkeep_$other] keep_x keep_y
        foreach {x y} [list $own_x $own_y $keep_x $keep_y] {
            mcon $x $y
            via1 $x $y
        }
        wire metal2 0.07 [list $own_x $lower $own_x $jog_q $keep_x $jog_q $keep_x $keep_y]
        set other_x [contact_x $n_end $partner]
        lassign [contact_box $n_end $partner] - oy1 - oy2
        set other_y [tdlib::snap [expr {($oy1 + $oy2) / 2.0}]]
        lassign [pad_centre $l_end pkeep_$side] pkeep_x pkeep_y
        foreach {x y} [list $other_x $other_y $pkeep_x $pkeep_y] {
            mcon $x $y
            via1 $x $y
        }
        wire metal2 0.07 [list $other_x $other_y $other_x $jog_qb $pkeep_x $jog_qb $pkeep_x $upper]
        dict set marks $own [list $own_x $jog_q]
        dict set marks ${side}_outer [expr {abs($pkeep_x)}]
        dict set marks ${side}_inner [expr {abs($own_x)}]
    }

    # The Q and QB crossing over L: QB on the upper track left of the line.
    lassign [cross [list $upper $lower] [dict get $marks d_outer] [dict get $marks d_inner] upper 0.07 Q] bridges dives
    foreach {x y} $bridges {
        tdlib::via2 $x $y
    }
    foreach dive $dives {
        tdlib::via {*}[lrange $dive 0 1]
    }

    # OUTER RINGS
    # The rings of S and L meet on metal2 along their side bars.
    foreach x [list [expr {-$inner_x - $ring / 2.0}] [expr {$inner_x + $ring / 2.0}]] {
        set ya [tdlib::snap [expr {([lindex $ring_a 1] + [lindex $ring_a 3]) / 2.0}]]
        set yb [tdlib::snap [expr {([lindex $ring_b 1] + [lindex $ring_b 3]) / 2.0}]]
        foreach y [list $ya $yb] {
            mcon $x $y
            via1 $x $y
        }
        wire metal2 0.07 [list $x $ya $x $yb]
    }

    # NET NAMES
    # The internal nets keep their names in the extracted netlist, because
    # the benches probe them. x and stack have no metal, so their labels
    # stand on the diffusion between the two gates.
    foreach sign {-1 1} side {d c} {
        set track [lindex $tracks 0]
        set x [expr {$sign * -$out_n}]
        tdlib::box [expr {$x - 0.05}] [expr {$track - 0.05}] [expr {$x + 0.05}] [expr {$track + 0.05}]
        magic::label out_$side c metal2
        foreach {row net cy} [list $n x_$side -0.1 $s stack_$side [expr {$y_s - 0.1}]] {
            set layer [dict get $tdlib::rows::layers [dict get $row type] diffusion]
            foreach node [dict get $row nodes] {
                if {[dict get $node net] eq $net} {
                    set cx [expr {([dict get $node x1] + [dict get $node x2]) / 2.0}]
                    tdlib::box [expr {$cx - 0.02}] [expr {$cy - 0.02}] [expr {$cx + 0.02}] [expr {$cy + 0.02}]
                    magic::label $net c $layer
                }
            }
        }
        lassign [dict get $marks won_$side] wx wy
        tdlib::box [expr {$wx - 0.05}] [expr {$wy - 0.05}] [expr {$wx + 0.05}] [expr {$wy + 0.05}]
        magic::label won_$side c metal2
    }

    # PORTS
    set shapes [dict create]
    dict set shapes D [list [expr {-$a - 0.07}] [expr {$port_y - 0.07}] [expr {-$a + 0.07}] [expr {$port_y + 0.07}]]
    dict set shapes CLK [list [expr {$a - 0.07}] [expr {$port_y - 0.07}] [expr {$a + 0.07}] [expr {$port_y + 0.07}]]
    foreach net {Q QB} {
        lassign [dict get $marks $net] x y
        dict set shapes [named $input $net] [list [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]]
    }
    if {$input eq "nfet"} {
        dict set shapes VPWR [list -0.07 [expr {$rail - 0.07}] 0.07 [expr {$rail + 0.07}]]
    } else {
        dict set shapes VPWR [list -0.07 [expr {$supply_y - 0.07}] 0.07 [expr {$supply_y + 0.07}]]
    }
    # The middle ring takes its pads on its side bars, clear of the
    # crossing of the out nodes.
    set ground_y [tdlib::snap [expr {([lindex $ring_p 1] + [lindex $ring_p 3]) / 2.0}]]
    foreach x [list [expr {$inner_x + $ring / 2.0}] [expr {-$inner_x - $ring / 2.0}]] {
        tdlib::rect viali [expr {$x - 0.085}] [expr {$ground_y - 0.085}] [expr {$x + 0.085}] [expr {$ground_y + 0.085}]
        tdlib::rect metal1 [expr {$x - 0.145}] [expr {$ground_y - 0.145}] [expr {$x + 0.145}] [expr {$ground_y + 0.145}]
    }
    dict set shapes [tdlib::guard::supply $middle_type] [list [expr {$x - 0.145}] [expr {$ground_y - 0.145}] [expr {$x + 0.145}] [expr {$ground_y + 0.145}]]
    dict set shapes [tdlib::guard::supply $outer_type] [tdlib::guard::pad $ring_b $ring top 0]
    set index 0
    foreach name [ports] {
        incr index
        set layer [expr {$name in {Q QB} ? "metal2" : "metal1"}]
        tdlib::port $name $index $layer {*}[dict get $shapes $name]
    }
}
