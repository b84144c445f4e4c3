namespace eval tdlib::saff {
    namespace path ::tdlib
}

# Sense-amplifier decision flip-flop, symmetric in time. D and CLK each drive
# one device of the input pair and one device of each precharge stack, so the
# circuit is the same seen from either input and the earlier rising edge
# wins. Q goes high when D rose first.
proc tdlib::saff::defaults {} {
    dict create \
        wn_in 3 ln_in 0.15 wn_latch 2 wp_latch 0.42 wp_charge 0.84 \
        wn_inv 0.6 wp_inv 1.2 lp_inv 0.15 \
        wn_drive 1.2 wp_drive 1.2 lp_drive 0.15 \
        wn_keep 0.42 ln_keep 0.15 wp_keep 0.42 lp_keep 0.15 \
        wp_stack same guard both draw devices input nfet kit sky130A
}

proc tdlib::saff::rules {} {
    # draw rows: widths 0.42 to 10 um, lengths 0.15 to 2 um, guard both only
    # input pfet: each key sizes the dual of the device it names (wn_in the input pfet)
    dict create \
        wn_in {width nfet} ln_in {length nfet} \
        wn_latch {width nfet} wp_latch {width pfet} wp_charge {width pfet} \
        wn_inv {width nfet} wp_inv {width pfet} lp_inv {length pfet} \
        wn_drive {width nfet} wp_drive {width pfet} lp_drive {length pfet} \
        wn_keep {width nfet} ln_keep {length nfet} wp_keep {width pfet} lp_keep {length pfet} \
        wp_stack {width pfet same} guard {choice {both none}} kit kit \
        draw {choice {devices rows}} input {choice {nfet pfet}}
}

proc tdlib::saff::devices_check {params} {
    if {[dict get $params input] ne "nfet"} {
        tdlib::fail saff "input [dict get $params input] is drawn with draw rows only"
    }
}

# The stack pfet, gated by the other input, takes the precharge width unless
# it has one of its own.
proc tdlib::saff::stack_width {params} {
    set width [dict get $params wp_stack]
    expr {$width eq "same" ? [dict get $params wp_charge] : $width}
}

proc tdlib::saff::ports {{params {}}} {
    list D CLK Q QB VPWR VGND VPB
}

proc tdlib::saff::spice {cell params} {
    set params [tdlib::check saff $params]
    if {[dict get $params draw] eq "rows"} {
        rows_check $params
        return [rows_spice $cell $params]
    }
    devices_check $params
    dict with params {}
    set lines {}

    # STRONGARM
    # Side d belongs to D and side c to CLK. The input devices go straight to
    # VGND, with no tail. Each out node is precharged through a stack of two
    # pfets, so it is pulled up only while D and CLK are both low: a node
    # precharged by its own input alone would be pulled up again when that
    # input falls first, and the other side, whose input is still high, would
    # then discharge and flip the latch at the end of every such conversion.
    # The device of the side's own input sits next to the out node, so the
    # stack node is cut off from it by the first edge of that side.
    foreach side {d c} input {D CLK} other {CLK D} {
        set out out_$side
        set x x_$side
        set cross [expr {$side eq "d" ? "out_c" : "out_d"}]
        lappend lines [tdlib::mos ninput_$side $x $input VGND VGND nfet $wn_in $ln_in $kit]
        lappend lines [tdlib::mos nlatch_$side $out $cross $x VGND nfet $wn_latch 0.15 $kit]
        lappend lines [tdlib::mos platch_$side $out $cross VPWR VPB pfet $wp_latch 0.15 $kit]
        lappend lines [tdlib::mos pcharge_$side $out $input stack_$side VPB pfet $wp_charge 0.15 $kit]
        lappend lines [tdlib::mos pstack_$side stack_$side $other VPWR VPB pfet [stack_width $params] 0.15 $kit]
    }

    # SR LATCH
    # A falling out_d pulls Q up and, through the inverter won_d, QB down; a
    # falling out_c does the same for QB and Q. Weak cross-coupled inverters
    # hold the state while both outputs of the StrongARM are precharged.
    foreach side {d c} output {Q QB} other {QB Q} {
        set cross [expr {$side eq "d" ? "c" : "d"}]
        lappend lines [tdlib::mos ninvert_$side won_$side out_$side VGND VGND nfet $wn_inv 0.15 $kit]
        lappend lines [tdlib::mos pinvert_$side won_$side out_$side VPWR VPB pfet $wp_inv $lp_inv $kit]
        lappend lines [tdlib::mos pdrive_$side $output out_$side VPWR VPB pfet $wp_drive $lp_drive $kit]
        lappend lines [tdlib::mos ndrive_$side $output won_$cross VGND VGND nfet $wn_drive 0.15 $kit]
        lappend lines [tdlib::mos nkeep_$side $output $other VGND VGND nfet $wn_keep $ln_keep $kit]
        lappend lines [tdlib::mos pkeep_$side $output $other VPWR VPB pfet $wp_keep $lp_keep $kit]
    }

    # DUMMIES
    foreach end {left right} {
        lappend lines [tdlib::mos ndummy_input_$end VGND VGND VGND VGND nfet $wn_in $ln_in $kit]
        lappend lines [tdlib::mos pdummy_charge_$end VPWR VPWR VPWR VPB pfet $wp_charge 0.15 $kit]
        lappend lines [tdlib::mos pdummy_invert_$end VPWR VPWR VPWR VPB pfet $wp_inv $lp_inv $kit]
        lappend lines [tdlib::mos ndummy_invert_$end VGND VGND VGND VGND nfet $wn_inv 0.15 $kit]
    }
    tdlib::subckt $cell [ports $params] $lines
}

# GEOMETRY HELPERS
# Side c has the names of side d with c for d, CLK for D and QB for Q.
proc tdlib::saff::mirror {name} {
    set fixed {D CLK CLK D Q QB QB Q}
    if {[dict exists $fixed $name]} {
        return [dict get $fixed $name]
    }
    foreach {from to} {_d _c _c _d _left _right _right _left} {
        if {[string match *$from $name]} {
            return [string range $name 0 end-[string length $from]]$to
        }
    }
    return $name
}

# The side d net of a pair, or a net of the centre line itself.
proc tdlib::saff::owner {net} {
    if {$net in {CLK QB} || [string match *_c $net]} {
        return [mirror $net]
    }
    return $net
}

# Adds positions of a net in a channel.
proc tdlib::saff::note {name channel net args} {
    upvar 1 $name positions
    set xs {}
    if {[dict exists $positions $channel $net]} {
        set xs [dict get $positions $channel $net]
    }
    dict set positions $channel $net [concat $xs $args]
}

# Blocks from the bottom, the StrongARM and then the SR latch. In each block
# the gates of the lower and the upper row face each other across a gate
# channel, and the contacts of each row face away from it into a contact
# channel. The pfet rows of the two blocks share the contact channel between
# them. Columns go from the centre line outwards on side d, and each holds a
# device of the lower row, of the upper row or of both. An entry is the
# device, its kind, the nets of its inner and outer contacts and its gate
# net. The two gates of a column are on one net, or else the levels of the
# gate channel keep the lower gate's net under the upper one's.
proc tdlib::saff::blocks {} {
    list {
        lower nfet upper pfet
        columns {
            {{nlatch_d nlatch out_d x_d out_c} {platch_d platch out_d VPWR out_c}}
            {{ninput_d ninput x_d VGND D} {pcharge_d pcharge out_d stack_d D}}
            {{} {pstack_c pcharge stack_c VPWR D}}
        }
        dummies {
            {ndummy_input_left ninput VGND VGND {}}
            {pdummy_charge_left pcharge VPWR VPWR {}}
        }
    } {
        lower pfet upper nfet
        columns {
            {{pkeep_d pkeep VPWR Q QB} {nkeep_d nkeep Q VGND QB}}
            {{pdrive_d pdrive Q VPWR out_d} {ndrive_c ndrive VGND QB won_d}}
            {{pinvert_d pinvert won_d VPWR out_d} {ninvert_d ninvert won_d VGND out_d}}
        }
        dummies {
            {pdummy_invert_left pinvert VPWR VPWR {}}
            {ndummy_invert_left ninvert VGND VGND {}}
        }
    }
}

# Track levels of the five channels from the bottom, each listed upwards. A
# pair that crosses the centre line is given by its side d net, the level
# that net takes left of the line (low or high) and the level its jumpers
# run along (lower or upper), and free is a level left empty. D and CLK
# never cross: the stack device that an input shares with the other side
# stands on its own side, and the two stack nodes cross instead. Every
# crossing keeps a free level from the ring bars and from VPWR, because close
# by, the li of a bar and the metal of a track load the metal1 jumper of a
# crossing more than its metal3 one. In the shared contact channel the nets
# of the lower pfet row run under VPWR and those of the upper row over it,
# so stubs from the two rows never meet.
proc tdlib::saff::channels {} {
    list {
        VGND x_d out_d
    } {
        D free {out_d low lower} free
    } {
        out_d free {stack_d low upper} free VPWR won_d Q
    } {
        out_d won_d Q
    } {
        {Q high lower} free won_d VGND
    }
}

# Levels of one channel. Returns the levels by owner net, as {single LEVEL}
# or {cross LEFT RIGHT BAR}, and their count.
proc tdlib::saff::plan {items} {
    set levels [dict create]
    set level 0
    foreach item $items {
        lassign $item net side bar
        if {$net eq "free"} {
            incr level
            continue
        }
        if {$side eq ""} {
            dict set levels $net [list single $level]
            incr level
            continue
        }
        set pair [list $level [expr {$level + 1}]]
        if {$side eq "high"} {
            set pair [lreverse $pair]
        }
        dict set levels $net [list cross {*}$pair $bar]
        incr level 2
    }
    list $levels $level
}

# A pair that crosses the centre line. The first net runs on the upper level
# left of the line and on the lower one right of it, the second net the
# other way round. Near the line the first net climbs to metal3 and the
# second dives to metal1, along paths that are mirror images of each other,
# so the two nets carry the same wire and differ only in its layer. A
# single bridge in metal3, as tdlib::twist draws it, loads one net of the
# pair with about 0.12 fF more than the other. With bar lower the jumpers
# run along the lower level, with bar upper along the upper one. Returns
# the via2 centres and the via1 centres of the second net.
proc tdlib::saff::cross {levels upper_reach lower_reach bar half second} {
    lassign $levels upper lower
    set turn 0.485

    # TRACKS
    tdlib::rect metal2 [expr {-$upper_reach - 0.13}] [expr {$upper - $half}] -$turn [expr {$upper + $half}]
    tdlib::rect metal2 $turn [expr {$lower - $half}] [expr {$lower_reach + 0.13}] [expr {$lower + $half}]
    tdlib::rect metal2 [expr {-$lower_reach - 0.13}] [expr {$lower - $half}] -$turn [expr {$lower + $half}]
    tdlib::rect metal2 $turn [expr {$upper - $half}] [expr {$upper_reach + 0.13}] [expr {$upper + $half}]

    # JUMPERS
    if {$bar eq "lower"} {
        set level $lower
        set first [expr {-$turn}]
    } else {
        set level $upper
        set first $turn
    }
    tdlib::rect metal3 [expr {$first - 0.165}] [expr {$lower - 0.165}] [expr {$first + 0.165}] [expr {$upper + 0.165}]
    tdlib::rect metal3 [expr {-$turn - 0.165}] [expr {$level - 0.165}] [expr {$turn + 0.165}] [expr {$level + 0.165}]
    tdlib::rect metal1 [expr {-$first - 0.13}] [expr {$lower - 0.13}] [expr {-$first + 0.13}] [expr {$upper + 0.13}]
    tdlib::rect metal1 [expr {-$turn - 0.13}] [expr {$level - 0.13}] [expr {$turn + 0.13}] [expr {$level + 0.13}]
    list [list -$turn $upper $turn $lower] [list [list -$turn $lower $second] [list $turn $upper $second]]
}

# Height of the track of a net in a channel, at x. The side d net of a
# crossing pair is on its left level left of the line and on its right level
# right of it, and its partner the other way round.
proc tdlib::saff::track {channels channel net x} {
    set base [dict get $channels $channel base]
    lassign [dict get $channels $channel levels [owner $net]] kind level other
    if {$kind eq "cross" && (($x < 0) != ([owner $net] eq $net))} {
        set level $other
    }
    expr {$base + $level * 0.46}
}

# Columns of the risers of side d, as a list of net and distance from the
# centre line. Each wanted riser is given as its net, its lowest and highest
# point and, by channel, the distances of its pins there. A riser costs the
# track it adds in each channel and its coupling to every riser beside it,
# and each in turn takes the column that costs least until none moves.
# Risers that overlap in height keep 0.7 um apart, and every riser keeps
# 2 um from the line, because one closer to a crossing couples to its
# metal3 jumper and not to its metal1 one.
proc tdlib::saff::place_risers {wanted extent} {
    set columns {}
    for {set x 2.0} {$x <= max(2.0, $extent) + 1e-9} {set x [expr {$x + 0.05}]} {
        lappend columns [snap $x]
    }
    set count [llength $wanted]
    set at [lrepeat $count ""]
    for {set round 0} {$round < 6} {incr round} {
        set moved 0
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $wanted $i] net low high reach
            set best ""
            set best_cost Inf
            foreach x $columns {
                set cost 0.0
                dict for {channel distances} $reach {
                    set near [tcl::mathfunc::min {*}$distances]
                    set far [tcl::mathfunc::max {*}$distances]
                    set cost [expr {$cost + 0.08 * (max($far, $x) - min($near, $x) - ($far - $near))}]
                }
                set others {}
                for {set j 0} {$j < $count} {incr j} {
                    if {$j != $i && [lindex $at $j] ne ""} {
                        lappend others [list [lindex $at $j] {*}[lrange [lindex $wanted $j] 1 2]]
                    }
                }
                foreach other $others {
                    lassign $other u v1 v2
                    set overlap [expr {min($high, $v2) - max($low, $v1)}]
                    if {$overlap > -0.3 && abs($u - $x) < 0.7 - 1e-9} {
                        set cost Inf
                        break
                    }
                    if {$overlap > 0} {
                        set cost [expr {$cost + 0.012 * $overlap / (abs($u - $x) - 0.33)}]
                    }
                }
                if {$cost < $best_cost - 1e-9} {
                    set best $x
                    set best_cost $cost
                }
            }
            if {$best eq ""} {
                tdlib::fail saff "no column is left for the riser of $net"
            }
            if {$best ne [lindex $at $i]} {
                lset at $i $best
                set moved 1
            }
        }
        if {!$moved} {
            break
        }
    }
    set result {}
    foreach want $wanted x $at {
        lappend result [lindex $want 0] $x
    }
    return $result
}

# Smallest position at or past least, on the 5 nm grid, that puts every
# device of a column either snug against its neighbour (at its snug
# position) or 0.5 um further out at least.
proc tdlib::saff::spread {snug least} {
    set candidates [list [tdlib::up [expr {max($least, [tcl::mathfunc::max {*}$snug])}]]]
    foreach position $snug {
        lappend candidates [tdlib::up [expr {$position + 0.5}]]
    }
    foreach at [lsort -real $candidates] {
        if {$at < $least - 1e-9} {
            continue
        }
        set fits 1
        foreach position $snug {
            set apart [expr {$at - $position}]
            if {$apart < -1e-9 || ($apart > 1e-6 && $apart < 0.5 - 1e-9)} {
                set fits 0
            }
        }
        if {$fits} {
            return $at
        }
    }
}

# Height of the top track of a channel
proc tdlib::saff::top_of {channels channel} {
    expr {[dict get $channels $channel base] + ([dict get $channels $channel used] - 1) * 0.46}
}

# Metal1 of different nets in one channel must keep 0.14 um apart. The
# placement should always see to that, and a size that breaks it stops
# the build here rather than in DRC.
proc tdlib::saff::check_stubs {stubs} {
    foreach a $stubs {
        lassign $a channel net x1 y1 x2 y2
        foreach b $stubs {
            lassign $b other_channel other_net u1 v1 u2 v2
            if {$other_channel != $channel || $other_net eq $net} {
                continue
            }
            if {$x1 < $u2 + 0.139 && $u1 < $x2 + 0.139 && $y1 < $v2 + 0.139 && $v1 < $y2 + 0.139} {
                tdlib::fail saff "stubs of $net and $other_net meet in channel $channel"
            }
        }
    }
}

# Rows from the bottom: the input nfets in a p ring, the StrongARM pfets and
# the latch pfets each in an n ring, both rings in one n-well, and the latch
# nfets in a p ring. Channel 0 is under row 0, channel 4 over row 3, and
# channel i between rows i - 1 and i otherwise.
proc tdlib::saff::layout {cell params} {
    set params [tdlib::check saff $params]
    if {[dict get $params draw] eq "rows"} {
        rows_check $params
        return [rows_layout $cell $params]
    }
    devices_check $params
    dict with params {}
    dict with tdlib::rings {}
    set gap 0.4
    set pitch 0.46
    set thin 0.07
    set apart 0.7
    set sizes [dict create \
        ninput [list nfet $wn_in $ln_in] \
        nlatch [list nfet $wn_latch 0.15] ninvert [list nfet $wn_inv 0.15] \
        ndrive [list nfet $wn_drive 0.15] nkeep [list nfet $wn_keep $ln_keep] \
        platch [list pfet $wp_latch 0.15] pcharge [list pfet $wp_charge 0.15] \
        pstack [list pfet [stack_width $params] 0.15] \
        pinvert [list pfet $wp_inv $lp_inv] pdrive [list pfet $wp_drive $lp_drive] \
        pkeep [list pfet $wp_keep $lp_keep]]

    # ROWS
    # Rows 0 and 2 have their gate contacts on top and rows 1 and 3 at the
    # bottom. Each row hangs the ends of its diffusion contacts that face
    # its contact channel on one line.
    set rows {}
    set index 0
    foreach block [blocks] {
        foreach place {0 1} {
            set entries {}
            foreach column [dict get $block columns] {
                set entry [lindex $column $place]
                if {$wp_stack ne "same" && [string match pstack_* [lindex $entry 0]]} {
                    lset entry 1 pstack
                }
                lappend entries $entry
            }
            lappend rows [dict create entries $entries top [expr {!$place}] \
                dummy [lindex [dict get $block dummies] $place] \
                gate_channel [expr {2 * ($index / 2) + 1}] \
                contact_channel [expr {2 * ($index / 2) + 2 * $place}]]
            incr index
        }
    }
    set kinds [dict create]
    foreach row $rows {
        set top [dict get $row top]
        foreach entry [concat [dict get $row entries] [list [dict get $row dummy]]] {
            if {![llength $entry] || [dict exists $kinds [lindex $entry 1]]} {
                continue
            }
            set kind [lindex $entry 1]
            lassign [dict get $sizes $kind] type w l
            set device [tdlib::device $type $w $l topc $top botc [expr {!$top}]]
            set ends {}
            foreach contact {source drain} {
                lassign [dict get $device $contact] - bottom - upper
                lappend ends [expr {$top ? $bottom : $upper}]
            }
            if {$top} {
                dict set device lift [expr {-min([lindex $ends 0], [lindex $ends 1])}]
            } else {
                dict set device lift [expr {-max([lindex $ends 0], [lindex $ends 1])}]
            }
            dict set kinds $kind $device
        }
    }

    # LEVELS
    set channels [dict create]
    set crossed {}
    set index 0
    foreach items [channels] {
        lassign [plan $items] levels used
        dict set channels $index [dict create levels $levels used $used base 0]
        foreach info [dict values $levels] {
            if {[lindex $info 0] eq "cross"} {
                lappend crossed $index
            }
        }
        incr index
    }

    # COLUMNS
    # Both devices of a column are centred on it. The innermost stubs keep
    # 1.05 um from the centre line in a channel with a crossing, clear of
    # its metal1 jumper by more than the few tenths of a um at which the
    # jumper's coupling to them would differ from that of the metal3 one.
    # Elsewhere the innermost contacts keep 0.6 um from the line. In each
    # row two neighbouring devices stand 0.4 um apart, so that their implants
    # merge, or 0.9 um at least, so that the gap between the implants is
    # wide enough for their corners too.
    set columns {}
    set index 0
    foreach block [blocks] {
        set at_list {}
        set edges {}
        foreach column [dict get $block columns] {
            set least 0
            set snug {}
            foreach entry $column place {0 1} {
                if {![llength $entry]} {
                    continue
                }
                set row [lindex $rows [expr {2 * $index + $place}]]
                set device [dict get $kinds [lindex $entry 1]]
                set width [half $device]
                set reach [centre [dict get $device drain]]
                if {[dict get $row contact_channel] in $crossed} {
                    set least [expr {max($least, $reach + 0.115 + 1.05)}]
                } else {
                    set least [expr {max($least, $reach + 0.6)}]
                }
                if {[dict get $row gate_channel] in $crossed} {
                    set least [expr {max($least, min(0.25, [gate_half $device]) + 1.05)}]
                }
                if {[dict exists $edges $place]} {
                    lappend snug [expr {[dict get $edges $place] + $gap + $width}]
                } else {
                    lappend snug [expr {$width + $gap / 2.0}]
                }
            }
            set at [spread $snug $least]
            lappend at_list $at
            foreach entry $column place {0 1} {
                if {[llength $entry]} {
                    dict set edges $place [expr {$at + [half [dict get $kinds [lindex $entry 1]]]}]
                }
            }
        }
        lappend columns $at_list $at_list
        incr index
    }

    # Each row ends in its dummy, placed after its own outermost device.
    set placed_rows {}
    set extent 0
    foreach row $rows at_list $columns {
        set items {}
        set edge 0
        foreach entry [dict get $row entries] at $at_list {
            if {[llength $entry]} {
                lappend items [list $entry $at]
                set edge [expr {$at + [half [dict get $kinds [lindex $entry 1]]]}]
            }
        }
        set dummy [dict get $row dummy]
        set width [half [dict get $kinds [lindex $dummy 1]]]
        set at [up [expr {$edge + $gap + $width}]]
        lappend items [list $dummy $at]
        set extent [expr {max($extent, $at + $width)}]
        lappend placed_rows $items
    }

    # PINS
    set pins {}
    foreach row $rows items $placed_rows {
        foreach item $items {
            lassign $item entry at
            lassign $entry name kind inner outer gate
            set reach [centre [dict get $kinds $kind drain]]
            foreach side {-1 1} {
                set nets [list $inner $outer $gate]
                if {$side > 0} {
                    set nets [lmap net $nets {mirror $net}]
                }
                lassign $nets inner_net outer_net gate_net
                set channel [dict get $row contact_channel]
                lappend pins [list $channel $inner_net [expr {$side * ($at - $reach)}]]
                lappend pins [list $channel $outer_net [expr {$side * ($at + $reach)}]]
                if {$gate_net ne ""} {
                    lappend pins [list [dict get $row gate_channel] $gate_net [expr {$side * $at}]]
                }
            }
        }
    }
    set spans [dict create]
    foreach pin $pins {
        lassign $pin channel net
        dict set spans $net $channel 1
    }

    # HEIGHTS
    # A track keeps 0.3 um from the metal of the rows beside it, and the
    # rings keep 0.4 um from the outermost tracks.
    set extents {}
    foreach row $rows items $placed_rows {
        set core_bottom Inf
        set core_top -Inf
        set gate_bottom Inf
        set gate_top -Inf
        foreach item $items {
            set device [dict get $kinds [lindex $item 0 1]]
            set lift [dict get $device lift]
            lassign [dict get $device core] - y1 - y2
            lassign [lindex [dict get $device gates] 0] - g1 - g2
            set core_bottom [expr {min($core_bottom, $y1 + $lift)}]
            set core_top [expr {max($core_top, $y2 + $lift)}]
            set gate_bottom [expr {min($gate_bottom, $g1 + $lift)}]
            set gate_top [expr {max($gate_top, $g2 + $lift)}]
        }
        lappend extents [list $core_bottom $core_top $gate_bottom $gate_top]
    }
    lassign $extents row0 row1 row2 row3
    set span [expr {2 * $ring + $well_gap + 0.18}]

    set heights {}
    lappend heights [up [expr {[top_of $channels 0] + 0.3}]]
    set p_bottom [down [expr {min(-0.4, [lindex $heights 0] + [lindex $row0 0] - $clearance)}]]
    set p_top [up [expr {[lindex $heights 0] + [lindex $row0 1] + $clearance}]]
    dict set channels 1 base [up [expr {[lindex $heights 0] + [lindex $row0 3] + 0.3}]]
    set n_bottom [expr {$p_top + $span}]
    lappend heights [up [expr {max([top_of $channels 1] + 0.3 - [lindex $row1 2], \
        $n_bottom + $clearance - [lindex $row1 0])}]]
    set n_bottom [down [expr {[lindex $heights 1] + [lindex $row1 0] - $clearance}]]
    set bar [up [expr {[lindex $heights 1] + [lindex $row1 1] + $clearance}]]
    dict set channels 2 base [up [expr {[lindex $heights 1] + 0.3}]]
    lappend heights [up [expr {max([top_of $channels 2] + 0.3, \
        $bar + $ring + $clearance - [lindex $row2 0])}]]
    set n_top [up [expr {[lindex $heights 2] + [lindex $row2 1] + $clearance}]]
    dict set channels 3 base [up [expr {[lindex $heights 2] + [lindex $row2 3] + 0.3}]]
    set q_bottom [expr {$n_top + $span}]
    lappend heights [up [expr {max([top_of $channels 3] + 0.3 - [lindex $row3 2], \
        $q_bottom + $clearance - [lindex $row3 0])}]]
    set q_bottom [down [expr {[lindex $heights 3] + [lindex $row3 0] - $clearance}]]
    dict set channels 4 base [up [expr {[lindex $heights 3] + 0.3}]]
    set q_top [up [expr {max([top_of $channels 4] + 0.4, [lindex $heights 3] + [lindex $row3 1] + $clearance)}]]

    # RISERS
    # A net found in more than one channel climbs on a metal3 riser, which
    # stands where its tracks and its coupling to the other risers come out
    # least (see place_risers). VGND climbs in metal2 along the side bars of
    # the rings instead, so that the strap of the upper p ring reaches the
    # VGND label on the layers that the guard check follows.
    set inner_x [up [expr {$extent + $clearance}]]
    set strap_x [expr {$inner_x + $ring / 2.0}]
    set sides [dict create]
    foreach pin $pins {
        lassign $pin channel net x
        if {$x < 0} {
            dict set sides $net $channel 1
        }
    }
    dict for {channel data} $channels {
        dict for {net info} [dict get $data levels] {
            if {[lindex $info 0] eq "cross"} {
                dict set sides $net $channel 1
                dict set sides [mirror $net] $channel 1
            }
        }
    }
    set risers {}
    set wanted {}
    dict for {net used} $sides {
        if {[dict size $used] < 2 || $net in {VGND VPWR}} {
            continue
        }
        set reach [dict create]
        foreach pin $pins {
            lassign $pin channel name x
            if {$name eq $net && $x < 0} {
                dict lappend reach $channel [expr {-$x}]
            }
        }
        foreach channel [dict keys $used] {
            if {[lindex [dict get $channels $channel levels [owner $net]] 0] eq "cross"} {
                dict lappend reach $channel 0.485
            }
        }
        set ys [lmap channel [dict keys $used] {track $channels $channel $net -1}]
        lappend wanted [list $net [expr {[tcl::mathfunc::min {*}$ys] - 0.165}] \
            [expr {[tcl::mathfunc::max {*}$ys] + 0.165}] $reach]
    }
    foreach {net x} [place_risers $wanted $extent] {
        set used [dict keys [dict get $sides $net]]
        lappend risers [list $net -$x $used] [list [mirror $net] $x $used]
    }

    # POSITIONS
    set positions [dict create]
    foreach pin $pins {
        lassign $pin channel net x
        note positions $channel $net $x
    }
    foreach riser $risers {
        lassign $riser net x used
        foreach channel $used {
            note positions $channel $net $x
        }
    }
    foreach channel [dict keys [dict get $spans VGND]] {
        note positions $channel VGND -$strap_x $strap_x
    }

    # RINGS
    # Each row has a ring of its own, and the two n rings share the bar
    # between them, so no diffusion is 15 um from a tap even at 20 um widths.
    set well [list -$inner_x $n_bottom $inner_x $n_top]
    if {$guard eq "both"} {
        foreach type {p n n p} bottom [list $p_bottom $n_bottom [expr {$bar + $ring}] $q_bottom] \
            top [list $p_top $bar $n_top $q_top] {
            tdlib::guard::draw $type [list -$inner_x $bottom $inner_x $top] $ring
        }
    } else {
        tdlib::rect nwell {*}[tdlib::grow [tdlib::grow $well $ring] 0.18]
    }

    # PLACEMENT AND STUBS
    set vias {}
    set stubs {}
    foreach row $rows items $placed_rows row_y $heights {
        set top [dict get $row top]
        foreach item $items {
            lassign $item entry at
            lassign $entry name kind inner outer gate
            set device [dict get $kinds $kind]
            foreach side {-1 1} {
                set instance [expr {$side < 0 ? $name : [mirror $name]}]
                set placed [tdlib::place $instance $device [expr {$side * $at}] \
                    [expr {$row_y + [dict get $device lift]}]]
                set nets [list $inner $outer $gate]
                if {$side > 0} {
                    set nets [lmap net $nets {mirror $net}]
                }
                lassign $nets inner_net outer_net gate_net
                set channel [dict get $row contact_channel]
                foreach facing {inner outer} net [list $inner_net $outer_net] {
                    lassign [contact $placed $side $facing] x1 y1 x2 y2
                    set x [centre [list $x1 0 $x2 0]]
                    set y [track $channels $channel $net $x]
                    if {$top} {
                        set stub [list $x1 $y $x2 [expr {$y1 + 0.1}]]
                    } else {
                        set stub [list $x1 [expr {$y2 - 0.1}] $x2 $y]
                    }
                    tdlib::rect metal1 {*}$stub
                    lappend stubs [list $channel $net {*}[tdlib::bounds [list $stub \
                        [list [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]]]]]
                    lappend vias [list $x $y $net]
                }
                if {$gate_net eq ""} {
                    tie $placed
                    continue
                }
                set pad [lindex [dict get $placed gates] 0]
                set x [centre $pad]
                set width [expr {min(0.25, [gate_half $placed])}]
                set channel [dict get $row gate_channel]
                set y [track $channels $channel $gate_net $x]
                if {$top} {
                    set stub [list [expr {$x - $width}] [lindex $pad 1] [expr {$x + $width}] $y]
                } else {
                    set stub [list [expr {$x - $width}] $y [expr {$x + $width}] [lindex $pad 3]]
                }
                tdlib::rect metal1 {*}$stub
                lappend stubs [list $channel $gate_net {*}[tdlib::bounds [list $stub \
                    [list [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]]]]]
                lappend vias [list $x $y $gate_net]
            }
        }
    }
    check_stubs $stubs

    # TRACKS
    set crossings {}
    dict for {channel data} $channels {
        dict for {net info} [dict get $data levels] {
            if {![dict exists $positions $channel $net]} {
                continue
            }
            set xs [dict get $positions $channel $net]
            if {[lindex $info 0] eq "cross"} {
                lassign $info - left_level right_level along
                set left 0.7
                set right 0.7
                foreach x $xs {
                    if {$x < 0} {
                        set left [expr {max($left, 0.06 - $x)}]
                    } else {
                        set right [expr {max($right, $x + 0.06)}]
                    }
                }
                set levels [list [track $channels $channel $net -1] [track $channels $channel $net 1]]
                set first $net
                set second [mirror $net]
                if {$left_level < $right_level} {
                    set levels [lreverse $levels]
                    lassign [list $left $right] right left
                    lassign [list $first $second] second first
                }
                lassign [cross $levels $left $right $along $thin $second] bridges dives
                foreach {x y} $bridges {
                    lappend crossings [list $x $y $first]
                }
                lappend vias {*}$dives
                continue
            }
            set y [track $channels $channel $net -1]
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            if {[mirror $net] eq $net} {
                set x2 [expr {max($x2, -$x1)}]
                set x1 [expr {-$x2}]
                tdlib::rect metal2 $x1 [expr {$y - $thin}] $x2 [expr {$y + $thin}]
            } else {
                tdlib::rect metal2 $x1 [expr {$y - $thin}] $x2 [expr {$y + $thin}]
                tdlib::rect metal2 [expr {-$x2}] [expr {$y - $thin}] [expr {-$x1}] [expr {$y + $thin}]
            }
        }
    }

    # METAL3 RISERS
    set ys [lmap channel [dict keys [dict get $spans VGND]] {track $channels $channel VGND 0}]
    foreach x [list -$strap_x $strap_x] {
        tdlib::rect metal2 [expr {$x - $thin}] [tcl::mathfunc::min {*}$ys] [expr {$x + $thin}] [tcl::mathfunc::max {*}$ys]
    }
    foreach riser $risers {
        lassign $riser net x used
        set ys {}
        foreach channel $used {
            set y [track $channels $channel $net $x]
            lappend ys $y
            lappend crossings [list $x $y $net]
        }
        tdlib::rect metal3 [expr {$x - 0.165}] [expr {[tcl::mathfunc::min {*}$ys] - 0.165}] \
            [expr {$x + 0.165}] [expr {[tcl::mathfunc::max {*}$ys] + 0.165}]
    }

    # GROUND STRAPS
    # VGND meets each side bar of both p rings on its track.
    set taps {}
    if {$guard eq "both"} {
        foreach channel [dict keys [dict get $spans VGND]] {
            foreach x [list -$strap_x $strap_x] {
                set y [track $channels $channel VGND $x]
                tdlib::rect metal1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
                lappend vias [list $x $y VGND]
                lappend taps $x $y
            }
        }
    }

    # Vias go in last, so no later paint can cover them. Stubs of one net
    # that land closer than two vias may stand are joined by a metal1 bridge
    # and share a via.
    set groups [dict create]
    set drawn {}
    foreach record $vias {
        lassign $record x y net
        dict lappend groups [list $y $net [expr {$x < 0 ? -1 : 1}]] [expr {abs($x)}]
    }
    dict for {key distances} $groups {
        lassign $key y net side
        set last ""
        set previous ""
        foreach distance [lsort -real $distances] {
            set x [expr {$side * $distance}]
            if {$previous ne "" && $distance - $previous < 0.43} {
                tdlib::rect metal1 {*}[tdlib::bounds [list \
                    [list [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]] \
                    [list [expr {$side * $previous - 0.13}] [expr {$y - 0.16}] [expr {$side * $previous + 0.13}] [expr {$y + 0.16}]]]]
            }
            if {$last eq "" || $distance - $last >= 0.43} {
                via $x $y
                lappend drawn $x $y $net
                set last $distance
            }
            set previous $distance
        }
    }
    foreach record $crossings {
        via2 {*}[lrange $record 0 1]
    }

    # The landings of the vias are wider than the thin tracks, so two of them
    # less than 0.14 um apart on one track are filled in between, to leave
    # no notch.
    set landings [dict create]
    foreach {x y net} $drawn {
        dict lappend landings [list $y $net] [list [expr {$x - 0.16}] [expr {$x + 0.16}] 0.13]
    }
    foreach record $crossings {
        lassign $record x y net
        dict lappend landings [list $y $net] [list [expr {$x - 0.185}] [expr {$x + 0.185}] 0.14]
    }
    dict for {key pads} $landings {
        set y [lindex $key 0]
        set last ""
        foreach pad [lsort -real -index 0 $pads] {
            lassign $pad x1 x2 height
            if {$last ne ""} {
                lassign $last u1 u2 last_height
                if {$x1 > $u2 && $x1 - $u2 < 0.14} {
                    set half [expr {max($height, $last_height)}]
                    tdlib::rect metal2 $u2 [expr {$y - $half}] $x1 [expr {$y + $half}]
                }
                if {$x2 < $u2} {
                    set pad $last
                }
            }
            set last $pad
        }
    }
    foreach {x y} $taps {
        tdlib::rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }

    # NET NAMES
    # The internal nets keep their names in the extracted netlist, because
    # the benches probe them.
    foreach net {out_d x_d won_d} {
        foreach record $vias {
            lassign $record x y name
            if {$name eq $net && $x < 0} {
                foreach name [list $net [mirror $net]] x [list $x [expr {-$x}]] {
                    tdlib::box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
                    magic::label $name c metal2
                    if {$name eq [mirror $name]} {
                        break
                    }
                }
                break
            }
        }
    }

    # PORTS
    # D sits on its track at its outermost gate and Q at its outermost
    # contact in the top channel, CLK and QB on their mirror images.
    set shapes [dict create]
    foreach net {D Q} channel {1 4} {
        set x [tcl::mathfunc::min {*}[dict get $positions $channel $net]]
        set y [track $channels $channel $net $x]
        dict set shapes $net [list [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]]
        dict set shapes [mirror $net] [list [expr {-$x - 0.16}] [expr {$y - 0.13}] [expr {-$x + 0.16}] [expr {$y + 0.13}]]
    }
    foreach net {VGND VPWR} channel {0 2} {
        set y [track $channels $channel $net 0]
        dict set shapes $net [list -0.2 [expr {$y - 0.13}] 0.2 [expr {$y + 0.13}]]
    }
    if {$guard eq "both"} {
        dict set shapes VPB [tdlib::guard::pad [list -$inner_x [expr {$bar + $ring}] $inner_x $n_top] $ring top 0]
    } else {
        dict set shapes VPB [list -0.145 [expr {$n_top - 0.06}] 0.145 [expr {$n_top + 0.23}]]
    }
    set index 0
    foreach name [ports] {
        incr index
        set layer [expr {$name eq "VPB" ? "metal1" : "metal2"}]
        tdlib::port $name $index $layer {*}[dict get $shapes $name]
    }
}
