namespace eval tdlib::saff {
    namespace path ::tdlib
}

# Sense-amplifier decision flip-flop, symmetric in time. D and CLK each drive
# one device of the input pair, one of the two tail devices and one device of
# every precharge stack, so the circuit is the same seen from either input and
# the earlier rising edge wins. Q goes high when D rose first.
proc tdlib::saff::defaults {} {
    dict create \
        wn_in 4 ln_in 0.15 wn_tail 1.5 ln_tail 0.15 \
        wn_latch 2 wp_latch 0.6 wp_charge 0.84 \
        wn_inv 0.42 wp_inv 0.84 lp_inv 0.15 \
        wn_drive 0.6 wp_drive 0.6 lp_drive 0.15 \
        wn_keep 0.42 ln_keep 0.3 wp_keep 0.42 lp_keep 0.15 \
        guard both kit sky130A
}

proc tdlib::saff::rules {} {
    dict create \
        wn_in {width nfet} ln_in {length nfet} wn_tail {width nfet} ln_tail {length nfet} \
        wn_latch {width nfet} wp_latch {width pfet} wp_charge {width pfet} \
        wn_inv {width nfet} wp_inv {width pfet} lp_inv {length pfet} \
        wn_drive {width nfet} wp_drive {width pfet} lp_drive {length pfet} \
        wn_keep {width nfet} ln_keep {length nfet} wp_keep {width pfet} lp_keep {length pfet} \
        guard {choice {both none}} kit kit
}

proc tdlib::saff::ports {{params {}}} {
    list D CLK Q QB VPWR VGND VPB
}

proc tdlib::saff::spice {cell params} {
    set params [tdlib::check saff $params]
    dict with params {}
    set lines {}

    # STRONGARM
    # Side d belongs to D and side c to CLK. Each precharge stack has the
    # device of its own side's input at the supply, so that the two sides are
    # mirror images with D and CLK exchanged. The x nodes have stacks of
    # their own, because an x node left floating during precharge keeps a
    # memory of the last decision that Q and QB couple into it.
    foreach side {d c} input {D CLK} other {CLK D} {
        set out out_$side
        set x x_$side
        set cross [expr {$side eq "d" ? "out_c" : "out_d"}]
        lappend lines [tdlib::mos ninput_$side $x $input tail VGND nfet $wn_in $ln_in $kit]
        lappend lines [tdlib::mos ntail_$side tail $input VGND VGND nfet $wn_tail $ln_tail $kit]
        lappend lines [tdlib::mos nlatch_$side $out $cross $x VGND nfet $wn_latch 0.15 $kit]
        lappend lines [tdlib::mos platch_$side $out $cross VPWR VPB pfet $wp_latch 0.15 $kit]
        foreach node [list $out $x] stack [list stack_out_$side stack_x_$side] name {out x} {
            lappend lines [tdlib::mos pcharge_${name}1_$side $stack $input VPWR VPB pfet $wp_charge 0.15 $kit]
            lappend lines [tdlib::mos pcharge_${name}2_$side $node $other $stack VPB pfet $wp_charge 0.15 $kit]
        }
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
        lappend lines [tdlib::mos ndummy_tail_$end VGND VGND VGND VGND nfet $wn_tail $ln_tail $kit]
        lappend lines [tdlib::mos ndummy_keep_$end VGND VGND VGND VGND nfet $wn_keep $ln_keep $kit]
        lappend lines [tdlib::mos pdummy_charge_$end VPWR VPWR VPWR VPB pfet $wp_charge 0.15 $kit]
        lappend lines [tdlib::mos pdummy_keep_$end VPWR VPWR VPWR VPB pfet $wp_keep $lp_keep $kit]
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

# Rows from the bottom, each from the centre line outwards on side d. An
# entry is the device, its kind, the nets of its inner and outer contacts
# and its gate net, which a dummy does not have.
proc tdlib::saff::rows {} {
    list {
        {ninput_d ninput x_d tail D}
        {ntail_d ntail tail VGND D}
        {ndummy_tail_left ntail VGND VGND {}}
    } {
        {nlatch_d nlatch x_d out_d out_c}
        {ninvert_d ninvert won_d VGND out_d}
        {ndrive_d ndrive VGND Q won_c}
        {nkeep_d nkeep Q VGND QB}
        {ndummy_keep_left nkeep VGND VGND {}}
    } {
        {platch_d platch VPWR out_d out_c}
        {pcharge_out2_d pcharge out_d stack_out_d CLK}
        {pcharge_out1_d pcharge stack_out_d VPWR D}
        {pcharge_x1_d pcharge VPWR stack_x_d D}
        {pcharge_x2_d pcharge stack_x_d x_d CLK}
        {pdummy_charge_left pcharge VPWR VPWR {}}
    } {
        {pinvert_d pinvert won_d VPWR out_d}
        {pdrive_d pdrive VPWR Q out_d}
        {pkeep_d pkeep Q VPWR QB}
        {pdummy_keep_left pkeep VPWR VPWR {}}
    }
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

# Track levels of one channel. A net of the centre line and a pair whose
# nets stay on their own sides take one level, the two nets of a pair on
# either side of the line. A twisted pair takes two levels, and two twists
# keep two levels between them. Where a channel holds several twists, the
# lowest crosses in metal3 along its lower level and the highest along its
# upper one, which keeps their bridges apart. Returns the levels by owner
# net, as {single LEVEL} or {cross LOWER UPPER}, their count and where each
# twist crosses.
proc tdlib::saff::levels {positions twisted {apart 2}} {
    set singles {}
    set crossings {}
    foreach net [lsort [dict keys $positions]] {
        if {[owner $net] ne $net} {
            continue
        }
        if {$net in $twisted} {
            lappend crossings $net
        } else {
            lappend singles $net
        }
    }
    set across [dict create]
    foreach net $crossings {
        dict set across $net middle
    }
    if {[llength $crossings] > 1} {
        dict set across [lindex $crossings 0] lower
        dict set across [lindex $crossings end] upper
    }
    set levels [dict create]
    set level 0
    set free $apart
    while {[llength $singles] || [llength $crossings]} {
        if {[llength $crossings] && $free >= $apart} {
            set crossings [lassign $crossings net]
            dict set levels $net [list cross $level [expr {$level + 1}]]
            incr level 2
            set free 0
        } elseif {[llength $singles]} {
            set singles [lassign $singles net]
            dict set levels $net [list single $level]
            incr level
            incr free
        } else {
            incr level
            incr free
        }
    }
    list $levels $level $across
}

# Height of the track of a net in a channel, at x. In a twist the net of
# side d is on the upper level left of the centre line, or on the lower one
# where the twist is turned.
proc tdlib::saff::track {channels channel net x} {
    set base [dict get $channels $channel base]
    lassign [dict get $channels $channel levels [owner $net]] kind level upper
    if {$kind eq "cross"} {
        set turned [dict get $channels $channel turned [owner $net]]
        if {(($x < 0) == ([owner $net] eq $net)) != $turned} {
            set level $upper
        }
    }
    expr {$base + $level * 0.46}
}

# Rows from the bottom: the input row and the latch row in a p ring, then
# the precharge row and the output row in an n ring. Side d is drawn left
# of a vertical centre line and side c is its mirror image. Every gate
# reaches a metal2 track in the channel under its row and every contact one
# in the channel over it, so no two stubs ever meet. Nets that appear in
# more than one channel climb on metal3 risers, those of side d left of the
# line, and pairs that cross the line swap levels there in a twist.
proc tdlib::saff::layout {cell params} {
    set params [tdlib::check saff $params]
    dict with params {}
    dict with tdlib::rings {}
    set gap 0.4
    set pitch 0.46
    set rows [rows]
    set count [expr {2 * [llength $rows]}]
    set nfet_rows 2

    # DEVICES
    set kinds [dict create]
    foreach {kind type w l} [list \
        ninput nfet $wn_in $ln_in ntail nfet $wn_tail $ln_tail \
        nlatch nfet $wn_latch 0.15 ninvert nfet $wn_inv 0.15 \
        ndrive nfet $wn_drive 0.15 nkeep nfet $wn_keep $ln_keep \
        platch pfet $wp_latch 0.15 pcharge pfet $wp_charge 0.15 \
        pinvert pfet $wp_inv $lp_inv pdrive pfet $wp_drive $lp_drive \
        pkeep pfet $wp_keep $lp_keep] {
        set device [tdlib::device $type $w $l topc 0 botc 1]
        lassign [dict get $device source] - - - source_top
        lassign [dict get $device drain] - - - drain_top
        dict set device lift [expr {-max($source_top, $drain_top)}]
        dict set kinds $kind $device
    }

    # COLUMNS
    # The innermost pins keep 0.6 um from the centre line, clear of the
    # metal2 of the twists there.
    set columns {}
    set extent 0
    foreach row $rows {
        set at_list {}
        set edge ""
        foreach entry $row {
            set device [dict get $kinds [lindex $entry 1]]
            set width [half $device]
            if {$edge eq ""} {
                set at [up [expr {max($width + 0.2, [centre [dict get $device drain]] + 0.6)}]]
            } else {
                set at [up [expr {$edge + $gap + $width}]]
            }
            lappend at_list $at
            set edge [expr {$at + $width}]
        }
        lappend columns $at_list
        set extent [expr {max($extent, $edge)}]
    }

    # PINS
    # Channel 2i is under row i and channel 2i + 1 over it.
    set pins {}
    set index 0
    foreach row $rows at_list $columns {
        foreach entry $row at $at_list {
            lassign $entry name kind inner outer gate
            set reach [centre [dict get $kinds $kind drain]]
            foreach side {-1 1} {
                set nets [list $inner $outer $gate]
                if {$side > 0} {
                    set nets [lmap net $nets {mirror $net}]
                }
                lassign $nets inner_net outer_net gate_net
                lappend pins [list [expr {2 * $index + 1}] $inner_net [expr {$side * ($at - $reach)}]]
                lappend pins [list [expr {2 * $index + 1}] $outer_net [expr {$side * ($at + $reach)}]]
                if {$gate_net ne ""} {
                    lappend pins [list [expr {2 * $index}] $gate_net [expr {$side * $at}]]
                }
            }
        }
        incr index
    }

    # CHANNELS OF EACH NET
    set spans [dict create]
    foreach pin $pins {
        lassign $pin channel net
        dict set spans $net $channel 1
    }

    # TWISTS
    # The net of the first half to reach a twist takes its metal2 step and
    # the other net its metal3 bridge, so the two nets of a pair take turns
    # at that role from twist to twist. A pair that crosses the line an odd
    # number of times is twisted once more over the same kind of well, in a
    # channel where it has a track if there is one, or else in the nearest
    # channel, which its riser then reaches. A bridge over the n-well and one
    # over the substrate would leave the two nets with unequal loads on VPB
    # and VGND.
    set twisted [dict create]
    set turns [dict create]
    foreach pin $pins {
        lassign $pin channel net x
        if {$x > 0 && [owner $net] eq $net && [mirror $net] ne $net
                && !([dict exists $twisted $channel] && $net in [dict get $twisted $channel])} {
            dict lappend twisted $channel $net
            dict lappend turns $net $channel
        }
    }
    dict for {net used} $turns {
        if {[llength $used] % 2 == 0} {
            continue
        }
        set first [lindex $used 0]
        set well [expr {$first < 2 * $nfet_rows}]
        set candidates {}
        for {set channel 0} {$channel < $count} {incr channel} {
            if {$channel ni $used && ($channel < 2 * $nfet_rows) == $well} {
                lappend candidates [list $channel [expr {![dict exists $spans $net $channel]}] \
                    [expr {abs($channel - $first)}]]
            }
        }
        if {[llength $candidates]} {
            set best [lindex [lsort -integer -index 1 [lsort -integer -index 2 $candidates]] 0 0]
            dict lappend twisted $best $net
            dict lappend turns $net $best
            dict set spans $net $best 1
            dict set spans [mirror $net] $best 1
        }
    }

    # RISERS
    # One column for each net found in more than one channel, 0.7 um apart,
    # the busiest nets nearest the line. The first stands 2 um from the line,
    # because a riser beside the metal3 of a twist loads the bridged net of
    # the pair and not its partner. D takes the outermost column, where no
    # other riser runs beside it up to the precharge row, because its pin
    # capacitance loads the delay line that drives it.
    set order {out_d x_d Q won_d VGND VPWR}
    foreach net [lsort [dict keys $spans]] {
        if {$net ni $order && $net ne "D" && [owner $net] eq $net} {
            lappend order $net
        }
    }
    lappend order D
    set risers {}
    set column 0
    foreach net $order {
        if {[dict exists $spans $net] && [dict size [dict get $spans $net]] > 1} {
            set x [expr {2.0 + 0.7 * $column}]
            lappend risers [list $net -$x] [list [mirror $net] $x]
            incr column
        }
    }
    set widest [expr {$column ? 2.0 + 0.7 * ($column - 1) + 0.165 : 0}]
    set inner_x [up [expr {max($extent + $clearance, $widest + 0.3)}]]
    set strap_x [expr {$inner_x + $ring / 2.0}]
    set edge [expr {$inner_x + $ring + 0.18}]

    # POSITIONS
    # D and Q take the left edge in the first and last channel they have,
    # and CLK and QB the right one.
    set positions [dict create]
    foreach pin $pins {
        lassign $pin channel net x
        note positions $channel $net $x
    }
    foreach riser $risers {
        lassign $riser net x
        foreach channel [dict keys [dict get $spans $net]] {
            note positions $channel $net $x
        }
    }
    if {$guard eq "both"} {
        foreach channel [dict keys [dict get $spans VGND]] {
            note positions $channel VGND -$strap_x $strap_x
        }
    }
    set pin_channels [dict create]
    foreach net {D Q} channel [list \
        [tcl::mathfunc::min {*}[dict keys [dict get $spans D]]] \
        [tcl::mathfunc::max {*}[dict keys [dict get $spans Q]]]] {
        dict set pin_channels $net $channel
        note positions $channel $net [expr {0.2 - $edge}]
        note positions $channel [mirror $net] [expr {$edge - 0.2}]
    }

    # LEVELS
    # Twists take the levels furthest from the row of their channel, so the
    # stubs of the row never cross a track of a pair that has no pin there.
    set channels [dict create]
    for {set channel 0} {$channel < $count} {incr channel} {
        set nets [expr {[dict exists $twisted $channel] ? [dict get $twisted $channel] : {}}]
        lassign [levels [dict get $positions $channel] $nets] levels used across
        if {$channel % 2} {
            set levels [dict map {net info} $levels {
                lassign $info kind lower upper
                if {$kind eq "cross"} {
                    list cross [expr {$used - 1 - $upper}] [expr {$used - 1 - $lower}]
                } else {
                    list single [expr {$used - 1 - $lower}]
                }
            }]
            set across [dict map {net bar} $across {
                string map {lower upper upper lower} $bar
            }]
        }
        dict set channels $channel [dict create base 0 levels $levels used $used turned {} across $across]
    }
    dict for {net used} $turns {
        set turn 0
        foreach channel [lsort -integer $used] {
            dict set channels $channel turned $net $turn
            set turn [expr {!$turn}]
        }
    }

    # HEIGHTS
    # Each row hangs its contact tops on one line. A channel keeps its tracks
    # 0.3 um from the metal of its row and the rings 0.4 um from the tracks.
    set heights {}
    set bars {}
    set y 0
    set index 0
    foreach row $rows {
        set gate_bottom Inf
        set core_bottom Inf
        set core_top -Inf
        foreach entry $row {
            set device [dict get $kinds [lindex $entry 1]]
            set lift [dict get $device lift]
            set gate_bottom [expr {min($gate_bottom, [lindex [dict get $device gates] 0 1] + $lift)}]
            set core_bottom [expr {min($core_bottom, [lindex [dict get $device core] 1] + $lift)}]
            set core_top [expr {max($core_top, [lindex [dict get $device core] 3] + $lift)}]
        }
        set below [expr {2 * $index}]
        set above [expr {$below + 1}]
        dict set channels $below base $y
        set top [expr {$y + ([dict get $channels $below used] - 1) * $pitch}]
        set row_y [up [expr {$top + 0.3 - $gate_bottom}]]
        lappend heights $row_y
        if {$index == 0} {
            set p_bottom [down [expr {min($y - 0.4, $row_y + $core_bottom - $clearance)}]]
        }
        set y [up [expr {$row_y + 0.3}]]
        dict set channels $above base $y
        set top [expr {$y + ([dict get $channels $above used] - 1) * $pitch}]
        set ring_top [up [expr {max($top + 0.4, $row_y + $core_top + $clearance)}]]
        lappend bars $ring_top
        if {$index == $nfet_rows - 1} {
            set n_bottom [expr {$ring_top + $ring + $well_gap + 0.18 + $ring}]
            set y [up [expr {$n_bottom + 0.4}]]
        } else {
            set y [expr {$ring_top + $ring + 0.4}]
        }
        incr index
    }
    lassign $bars p_bar p_top n_bar n_top

    # RINGS
    # Each row has a ring of its own, and neighbouring rings of one type
    # share the bar between them, so no diffusion is 15 um from a tap even
    # at 20 um widths.
    set well [list -$inner_x $n_bottom $inner_x $n_top]
    if {$guard eq "both"} {
        foreach type {p p n n} bottom [list $p_bottom [expr {$p_bar + $ring}] $n_bottom [expr {$n_bar + $ring}]] \
            top [list $p_bar $p_top $n_bar $n_top] {
            tdlib::guard::draw $type [list -$inner_x $bottom $inner_x $top] $ring
        }
    } else {
        tdlib::rect nwell {*}[tdlib::grow [tdlib::grow $well $ring] 0.18]
    }

    # PLACEMENT AND STUBS
    set vias {}
    set index 0
    foreach row $rows at_list $columns row_y $heights {
        foreach entry $row at $at_list {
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
                foreach facing {inner outer} net [list $inner_net $outer_net] {
                    lassign [contact $placed $side $facing] x1 y1 x2 y2
                    set x [centre [list $x1 0 $x2 0]]
                    set y [track $channels [expr {2 * $index + 1}] $net $x]
                    tdlib::rect metal1 $x1 [expr {$y2 - 0.1}] $x2 $y
                    lappend vias [list $x $y $net]
                }
                if {$gate_net eq ""} {
                    tie $placed
                    continue
                }
                set pad [lindex [dict get $placed gates] 0]
                set x [centre $pad]
                set width [expr {min(0.25, [gate_half $placed])}]
                set y [track $channels [expr {2 * $index}] $gate_net $x]
                tdlib::rect metal1 [expr {$x - $width}] $y [expr {$x + $width}] [lindex $pad 3]
                lappend vias [list $x $y $gate_net]
            }
        }
        incr index
    }

    # TRACKS
    set crossings {}
    dict for {channel data} $channels {
        dict for {net info} [dict get $data levels] {
            set xs [dict get $positions $channel $net]
            if {[lindex $info 0] eq "cross"} {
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
                if {[dict get $data turned $net]} {
                    set levels [lreverse $levels]
                    lassign [list $left $right] right left
                }
                lappend crossings {*}[twist $levels $left $right [dict get $data across $net]]
                continue
            }
            set y [track $channels $channel $net -1]
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            if {[mirror $net] eq $net} {
                set x2 [expr {max($x2, -$x1)}]
                set x1 [expr {-$x2}]
                tdlib::rect metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
            } else {
                tdlib::rect metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
                tdlib::rect metal2 [expr {-$x2}] [expr {$y - 0.13}] [expr {-$x1}] [expr {$y + 0.13}]
            }
        }
    }

    # METAL3 RISERS
    foreach riser $risers {
        lassign $riser net x
        set ys {}
        foreach channel [dict keys [dict get $spans $net]] {
            set y [track $channels $channel $net $x]
            lappend ys $y
            lappend crossings $x $y
        }
        tdlib::rect metal3 [expr {$x - 0.165}] [expr {[tcl::mathfunc::min {*}$ys] - 0.165}] \
            [expr {$x + 0.165}] [expr {[tcl::mathfunc::max {*}$ys] + 0.165}]
    }

    # GROUND STRAPS
    # VGND meets each side bar of the p ring in every channel it has.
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

    # Vias go in last, so no later paint can cover them.
    foreach record $vias {
        via {*}[lrange $record 0 1]
    }
    foreach {x y} $crossings {
        via2 $x $y
    }
    foreach {x y} $taps {
        tdlib::rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }

    # NET NAMES
    # The internal nets keep their names in the extracted netlist, because
    # the benches probe them.
    foreach net {out_d x_d won_d tail} {
        foreach record $vias {
            lassign $record x y name
            if {$name eq $net && $x < 0} {
                foreach name [lsort -unique [list $net [mirror $net]]] x [list $x [expr {-$x}]] {
                    tdlib::box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
                    magic::label $name c metal2
                }
                break
            }
        }
    }

    # PORTS
    set shapes [dict create]
    dict for {net channel} $pin_channels {
        set y [track $channels $channel $net -1]
        dict set shapes $net [list -$edge [expr {$y - 0.13}] [expr {0.4 - $edge}] [expr {$y + 0.13}]]
        dict set shapes [mirror $net] [list [expr {$edge - 0.4}] [expr {$y - 0.13}] $edge [expr {$y + 0.13}]]
    }
    foreach net {VGND VPWR} {
        set channel [tcl::mathfunc::min {*}[dict keys [dict get $spans $net]]]
        set y [track $channels $channel $net 0]
        dict set shapes $net [list -0.2 [expr {$y - 0.13}] 0.2 [expr {$y + 0.13}]]
    }
    if {$guard eq "both"} {
        dict set shapes VPB [tdlib::guard::pad $well $ring top 0]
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
