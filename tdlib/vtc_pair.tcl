namespace eval tdlib::vtc_pair {
    namespace path ::tdlib
}

proc tdlib::vtc_pair::defaults {} {
    dict create \
        wp_clk 1 lp_clk 0.15 wn_clk 4 ln_clk 0.15 \
        wn_in 4.5 ln_in 1.5 wn_bias 0.6 ln_bias 2 wn_en 1 ln_en 0.15 \
        wn_sharp 2 ln_sharp 0.15 wp_sharp 8 lp_sharp 0.5 wn_load 1 ln_load 2 \
        wn_buf 1 wp_buf 2 wn_out 1 wp_out 4 \
        guard both kit sky130A
}

proc tdlib::vtc_pair::rules {} {
    dict create \
        wp_clk {width pfet} lp_clk {length pfet} wn_clk {width nfet} ln_clk {length nfet} \
        wn_in {width nfet} ln_in {length nfet} wn_bias {width nfet} ln_bias {length nfet} \
        wn_en {width nfet} ln_en {length nfet} \
        wn_sharp {width nfet} ln_sharp {length nfet} wp_sharp {width pfet} lp_sharp {length pfet} \
        wn_load {width nfet} ln_load {length nfet} \
        wn_buf {width nfet} wp_buf {width pfet} wn_out {width nfet} wp_out {width pfet} \
        guard {choice {both none}} kit kit
}

proc tdlib::vtc_pair::ports {{params {}}} {
    list VINP VINN VBIAS CLK EN START STOP VPWR VGND VPB
}

proc tdlib::vtc_pair::spice {cell params} {
    set params [tdlib::check vtc_pair $params]
    dict with params {}
    set lines {}
    foreach half {p n} input {VINP VINN} output {START STOP} {
        set ramp ramp_$half
        set tail tail_$half
        set foot foot_$half
        set sharp sharp_$half
        set mid mid_$half

        # RAMP
        lappend lines [tdlib::mos pclock_$half $ramp CLK VPWR VPB pfet $wp_clk $lp_clk $kit]
        lappend lines [tdlib::mos nclock_$half $ramp CLK $tail VGND nfet $wn_clk $ln_clk $kit]
        foreach finger {1 2} {
            lappend lines [tdlib::mos ninput${finger}_$half $tail $input VGND VGND nfet $wn_in $ln_in $kit]
        }
        lappend lines [tdlib::mos nbias_$half $tail VBIAS $foot VGND nfet $wn_bias $ln_bias $kit]
        lappend lines [tdlib::mos nenable_$half $foot EN VGND VGND nfet $wn_en $ln_en $kit]

        # INVERTERS
        lappend lines [tdlib::mos nsharp_$half $sharp $ramp VGND VGND nfet $wn_sharp $ln_sharp $kit]
        lappend lines [tdlib::mos psharp_$half $sharp $ramp VPWR VPB pfet $wp_sharp $lp_sharp $kit]
        lappend lines [tdlib::mos nload_$half VGND $ramp VGND VGND nfet $wn_load $ln_load $kit]
        lappend lines [tdlib::mos nbuffer_$half $mid $sharp VGND VGND nfet $wn_buf 0.15 $kit]
        lappend lines [tdlib::mos pbuffer_$half $mid $sharp VPWR VPB pfet $wp_buf 0.15 $kit]
        lappend lines [tdlib::mos noutput_$half $output $mid VGND VGND nfet $wn_out 0.15 $kit]
        lappend lines [tdlib::mos poutput_$half $output $mid VPWR VPB pfet $wp_out 0.15 $kit]
    }

    # DUMMIES
    foreach end {left right} {
        lappend lines [tdlib::mos ndummy_input_$end VGND VGND VGND VGND nfet $wn_in $ln_in $kit]
        lappend lines [tdlib::mos ndummy_enable_$end VGND VGND VGND VGND nfet $wn_en $ln_en $kit]
        lappend lines [tdlib::mos pdummy_clock_$end VPWR VPWR VPWR VPB pfet $wp_clk $lp_clk $kit]
    }
    tdlib::subckt $cell [ports $params] $lines
}

# GEOMETRY HELPERS
# A rectangle given by its distance from the centre line, on one side of it.
proc tdlib::vtc_pair::span {side u1 y1 u2 y2} {
    if {$side < 0} {
        list [expr {-$u2}] $y1 [expr {-$u1}] $y2
    } else {
        list $u1 $y1 $u2 $y2
    }
}

# Joins two facing contacts of neighbouring devices across their gap.
proc tdlib::vtc_pair::bridge {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set middle [snap [expr {(max($ay1, $by1) + min($ay2, $by2)) / 2.0}]]
    tdlib::rect metal1 [expr {min($ax1, $bx1)}] [expr {$middle - 0.115}] \
        [expr {max($ax2, $bx2)}] [expr {$middle + 0.115}]
}

# mcons along a metal1 strap on li, 0.5 um apart and 0.2 um in from its ends.
proc tdlib::vtc_pair::mcons {x1 x2 y} {
    set count [expr {int(floor(($x2 - $x1 - 0.57) / 0.5)) + 1}]
    if {$count < 1} {
        return
    }
    set start [snap [expr {($x1 + $x2) / 2.0 - ($count - 1) * 0.25}]]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$start + $i * 0.5}]
        tdlib::rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# Distances from the centre line of every column of the upper rows, for a
# given half space between the two output columns. Each inverter column has
# its nfet and pfet on one gate line and its OUT strip on the side towards
# the centre. In the clock column that strip is ramp and the gate strip is
# CLK, so the two are kept 0.3 um apart rather than at metal1 spacing.
proc tdlib::vtc_pair::columns {kinds middle gap} {
    set u [dict create]
    set inner $middle
    set edges {}
    foreach column {output buffer sharp load clock} {
        set n [dict get $kinds n$column]
        if {$column eq "load"} {
            set body [half $n]
            set at [implant [up [expr {$inner + $body}]] [lrange $edges 0 0] [list $body]]
            dict set u load $at
            set inner [expr {$at + $body + $gap}]
            lset edges 0 [expr {$at + $body}]
            continue
        }
        set p [dict get $kinds p$column]
        set body [expr {max([half $n], [half $p])}]
        set gate [expr {max([gate_half $n], [gate_half $p])}]
        set space [expr {$column eq "clock" ? 0.3 : 0.14}]
        set reach [expr {max($body, $gate + $space + 0.2)}]
        set at [implant [up [expr {$inner + $reach}]] $edges [list [half $n] [half $p]]]
        dict set u $column $at
        dict set u ${column}_strip [expr {$gate + $space}]
        set inner [expr {$at + $body + $gap}]
        set edges [list [expr {$at + [half $n]}] [expr {$at + [half $p]}]]
    }
    lassign $edges nedge pedge
    foreach {name device} [list bias nbias enable nenable ndummy nenable] {
        set width [half [dict get $kinds $device]]
        set at [implant [up [expr {$inner + $width}]] [list $nedge] [list $width]]
        dict set u $name $at
        set nedge [expr {$at + $width}]
        set inner [expr {$nedge + $gap}]
    }
    set width [half [dict get $kinds pclock]]
    dict set u pdummy [implant [up [expr {$pedge + $gap + $width}]] [list $pedge] [list $width]]
    dict set u tail [expr {[dict get $u clock] + [centre [dict get $kinds nclock drain]]}]
    return $u
}

# Magic closes a gap in n+ or p+ implant up to 0.37 um and the kit asks for
# 0.38 um, so two diffusions 0.625 um apart fail. A device that would stand
# at that distance from its neighbour moves out by 5 nm.
proc tdlib::vtc_pair::implant {at edges widths} {
    foreach edge $edges width [lrange $widths 0 [llength $edges]-1] {
        set space [expr {$at - $width - $edge}]
        if {$space > 0.621 && $space < 0.629} {
            return [implant [expr {$at + 0.005}] $edges $widths]
        }
    }
    return $at
}

# Rows from the bottom: the input row in a p ring, the nfet row in a second p
# ring that shares the bar between them, and the pfet row in an n ring. Half
# P is drawn left of the centre line and half N is its mirror image, apart
# from the input row, where the fingers stand P N N P about the same line.
proc tdlib::vtc_pair::layout {cell params} {
    set params [tdlib::check vtc_pair $params]
    dict with params {}
    dict with tdlib::rings {}
    set gap 0.4
    set track 0.46
    set halves {p -1 n 1}
    set ends {p left n right}

    # DEVICES
    set kinds [dict create]
    foreach {name type w l gate_on_top} [list \
        nclock nfet $wn_clk $ln_clk 1 nsharp nfet $wn_sharp $ln_sharp 1 nload nfet $wn_load $ln_load 1 \
        nbuffer nfet $wn_buf 0.15 1 noutput nfet $wn_out 0.15 1 \
        nbias nfet $wn_bias $ln_bias 0 nenable nfet $wn_en $ln_en 0 ninput nfet $wn_in $ln_in 0 \
        pclock pfet $wp_clk $lp_clk 0 psharp pfet $wp_sharp $lp_sharp 0 \
        pbuffer pfet $wp_buf 0.15 0 poutput pfet $wp_out 0.15 0] {
        dict set kinds $name [tdlib::device $type $w $l topc $gate_on_top botc [expr {!$gate_on_top}]]
    }
    set input [dict get $kinds ninput]

    # COLUMNS
    # The tail wires run down past the ends of the input row, so the middle
    # widens until their via landings clear the row by 0.3 um.
    set pitch [up [expr {2 * [half $input] + $gap}]]
    set row_half [expr {2.5 * $pitch + [half $input]}]
    set middle 0.5
    set u [columns $kinds $middle $gap]
    set short [expr {$row_half + 0.3 + 0.13 - [dict get $u tail]}]
    if {$short > 0} {
        set middle [up [expr {$middle + $short}]]
        set u [columns $kinds $middle $gap]
    }
    set tail_u [dict get $u tail]

    # HEIGHTS
    # The nfet row hangs from y = 0 at the top of its diffusion, and the
    # pfet row stands on one diffusion bottom.
    set top -Inf
    set bottom Inf
    foreach name {nclock nsharp nload nbuffer noutput nbias nenable} {
        set device [dict get $kinds $name]
        set y [expr {-[lindex [dict get $device source] 3]}]
        dict set lift $name $y
        set top [expr {max($top, [lindex [dict get $device bbox] 3] + $y)}]
        set bottom [expr {min($bottom, [lindex [dict get $device bbox] 1] + $y)}]
    }
    set bias_y [snap [expr {$bottom - $clearance - 0.16}]]
    set enable_y [expr {$bias_y - $track}]
    set bar_top [down [expr {$enable_y - 0.4}]]
    set bar_bottom [expr {$bar_top - $ring}]
    # The tail tracks keep 0.5 um from the ground strap and from each other,
    # which takes about 0.6 fF off each tail against tracks at metal2 spacing.
    set tail_y [list [expr {$bar_bottom - 0.66}] [expr {$bar_bottom - 0.66 - 0.78}]]
    set input_y [expr {[lindex $tail_y 1] - 0.16 - $clearance - [lindex [dict get $input bbox] 3]}]

    set upper_top [up [expr {$top + $clearance}]]
    set well_bottom [expr {$upper_top + $ring + $well_gap}]
    set pfet_bottom [expr {$well_bottom + 0.18 + $ring}]
    set band_y [snap [expr {($upper_top + $ring + $well_bottom + 0.18) / 2.0}]]
    set overhang Inf
    foreach name {pclock psharp pbuffer poutput} {
        set device [dict get $kinds $name]
        set overhang [expr {min($overhang, [lindex [dict get $device bbox] 1] - [lindex [dict get $device source] 1])}]
    }
    set pdiff_bottom [up [expr {$pfet_bottom + $clearance - $overhang}]]
    set ptop -Inf
    foreach name {pclock psharp pbuffer poutput} {
        set device [dict get $kinds $name]
        set y [expr {$pdiff_bottom - [lindex [dict get $device source] 1]}]
        dict set lift $name $y
        set ptop [expr {max($ptop, [lindex [dict get $device bbox] 3] + $y)}]
    }
    set pfet_top [up [expr {$ptop + $clearance}]]
    set supply [list [expr {$pfet_top + 0.37}] [expr {$pfet_top + 0.87}]]
    set clock_y [expr {[lindex $supply 1] + 0.3}]

    # PLACEMENT
    set placed [dict create]
    foreach {half side} $halves {
        set end [dict get $ends $half]
        foreach column {output buffer sharp clock} {
            foreach type {n p} {
                set name $type$column
                dict set placed ${name}_$half [tdlib::place ${name}_$half [dict get $kinds $name] \
                    [expr {$side * [dict get $u $column]}] [dict get $lift $name]]
            }
        }
        foreach name {load bias enable} {
            dict set placed n${name}_$half [tdlib::place n${name}_$half [dict get $kinds n$name] \
                [expr {$side * [dict get $u $name]}] [dict get $lift n$name]]
        }
        dict set placed ndummy_$half [tdlib::place ndummy_enable_$end [dict get $kinds nenable] \
            [expr {$side * [dict get $u ndummy]}] [dict get $lift nenable]]
        dict set placed pdummy_$half [tdlib::place pdummy_clock_$end [dict get $kinds pclock] \
            [expr {$side * [dict get $u pdummy]}] [dict get $lift pclock]]
    }
    set fingers {}
    foreach {name slot} {
        ndummy_input_left -2.5 ninput1_p -1.5 ninput1_n -0.5
        ninput2_n 0.5 ninput2_p 1.5 ndummy_input_right 2.5
    } {
        set device [tdlib::place $name $input [expr {$slot * $pitch}] $input_y]
        dict set placed $name $device
        lappend fingers $device
    }

    # RINGS
    set width 0
    foreach name {ndummy_n pdummy_n ndummy_input_right} {
        set width [expr {max($width, [lindex [dict get $placed $name bbox] 2])}]
    }
    set inner_x [up [expr {$width + $clearance}]]
    set outer_x [expr {$inner_x + $ring}]

    set gate_bottom [lindex [dict get $placed ninput1_n gates] 0 1]
    set gate_y [list [expr {$gate_bottom - 0.3}] [expr {$gate_bottom - 0.3 - $track}]]
    set input_bottom [lindex [dict get $placed ninput1_n bbox] 1]
    set lower_bottom [down [expr {min([lindex $gate_y 1] - 0.165, $input_bottom) - $clearance}]]
    set lower [list -$inner_x $lower_bottom $inner_x $bar_bottom]
    set upper [list -$inner_x $bar_top $inner_x $upper_top]
    set well [list -$inner_x $pfet_bottom $inner_x $pfet_top]
    if {$guard eq "both"} {
        tdlib::guard::draw p $lower $ring
        tdlib::guard::draw p $upper $ring
        tdlib::guard::draw n $well $ring
    } else {
        tdlib::rect nwell {*}[tdlib::grow [tdlib::grow $well $ring] 0.18]
    }

    set vias {}
    set crossings {}
    set pins [dict create]
    foreach {half side} $halves {
        # INVERTER COLUMNS
        set strips [dict create]
        foreach column {output buffer sharp clock} {
            set n [dict get $placed n${column}_$half]
            set p [dict get $placed p${column}_$half]
            set ngate [lindex [dict get $n gates] 0]
            set pgate [lindex [dict get $p gates] 0]

            # IN joins the gate pads at most 0.5 um wide, as in csinv.
            set x [expr {$side * [dict get $u $column]}]
            set in_half [expr {min(0.25, [gate_half $n], [gate_half $p])}]
            set in [list [expr {$x - $in_half}] [lindex $ngate 1] [expr {$x + $in_half}] [lindex $pgate 3]]
            tdlib::rect metal1 {*}$in

            set ndrain [contact $n $side inner]
            set pdrain [contact $p $side inner]
            set near [expr {[dict get $u $column] - [dict get $u ${column}_strip]}]
            set out [span $side [expr {$near - 0.2}] [lindex $ndrain 1] $near [lindex $pdrain 3]]
            tdlib::rect metal1 {*}$out
            foreach drain [list $ndrain $pdrain] {
                lassign $drain dx1 dy1 dx2 dy2
                tdlib::rect metal1 [expr {min($dx1, [lindex $out 0])}] $dy1 [expr {max($dx2, [lindex $out 2])}] $dy2
            }
            dict set strips $column [list $in $out]
        }

        # Each stage reaches the next one inwards across the band between the
        # rings. Nothing else crosses the band, so ramp stays on its own.
        foreach from {clock sharp buffer} to {sharp buffer output} {
            lassign [dict get $strips $from] - out
            lassign [dict get $strips $to] in
            tdlib::rect metal1 [expr {min([lindex $out 0], [lindex $in 0])}] [expr {$band_y - 0.115}] \
                [expr {max([lindex $out 2], [lindex $in 2])}] [expr {$band_y + 0.115}]
        }
        dict set pins [expr {$half eq "p" ? "START" : "STOP"}] [lindex [dict get $strips output] 1]

        # The ramp load stands under the clock to sharp jumper. Its gate pad
        # climbs to the jumper and both its contacts go down to the bar.
        set load [dict get $placed nload_$half]
        set pad [lindex [dict get $load gates] 0]
        set x [expr {$side * [dict get $u load]}]
        set in_half [expr {min(0.25, [gate_half $load])}]
        tdlib::rect metal1 [expr {$x - $in_half}] [lindex $pad 1] [expr {$x + $in_half}] [expr {$band_y + 0.115}]
        foreach facing {inner outer} {
            lassign [contact $load $side $facing] sx1 sy1 sx2 sy2
            tdlib::rect metal1 $sx1 $bar_top $sx2 $sy2
        }

        # CLK leaves the clock column outwards, away from ramp, and climbs in
        # metal2 outside the rings to its rail above the supply.
        set clock_x [expr {$side * ($outer_x + 0.5)}]
        lassign [dict get $strips clock] in
        tdlib::rect metal1 [expr {min($clock_x, [lindex $in 0])}] [expr {$band_y - 0.115}] \
            [expr {max($clock_x, [lindex $in 2])}] [expr {$band_y + 0.115}]
        lappend vias $clock_x $band_y
        tdlib::rect metal2 [expr {$clock_x - 0.13}] $band_y [expr {$clock_x + 0.13}] $clock_y

        # SOURCES
        foreach column {output buffer sharp} {
            lassign [contact [dict get $placed n${column}_$half] $side outer] sx1 sy1 sx2 sy2
            tdlib::rect metal1 $sx1 $bar_top $sx2 $sy2
        }
        foreach column {output buffer sharp clock} {
            lassign [contact [dict get $placed p${column}_$half] $side outer] sx1 sy1 sx2 sy2
            tdlib::rect metal1 $sx1 $sy1 $sx2 [expr {[lindex $supply 0] + 0.1}]
        }

        # TAIL AND FOOT
        set clock [dict get $placed nclock_$half]
        set bias [dict get $placed nbias_$half]
        set enable [dict get $placed nenable_$half]
        set dummy [dict get $placed ndummy_$half]
        bridge [contact $clock $side outer] [contact $bias $side inner]
        bridge [contact $bias $side outer] [contact $enable $side inner]
        bridge [contact $enable $side outer] [contact $dummy $side inner]
        lassign [contact $clock $side outer] tx1 ty1 tx2 ty2
        set y [lindex $tail_y 0]
        tdlib::rect metal1 $tx1 [expr {$y - 0.16}] $tx2 [expr {$ty1 + 0.1}]
        lappend vias [expr {$side * $tail_u}] $y

        # BIAS AND ENABLE GATES
        foreach name {bias enable} y [list $bias_y $enable_y] {
            set pad [lindex [dict get $placed n${name}_$half gates] 0]
            set x [expr {$side * [dict get $u $name]}]
            tdlib::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [lindex $pad 3]
            lappend vias $x $y
        }

        # DUMMIES
        tie $dummy
        lassign [contact $dummy $side outer] sx1 sy1 sx2 sy2
        tdlib::rect metal1 $sx1 $bar_top $sx2 $sy2
        set dummy [dict get $placed pdummy_$half]
        tie $dummy
        foreach contact {source drain} {
            lassign [dict get $dummy $contact] sx1 sy1 sx2 sy2
            tdlib::rect metal1 $sx1 $sy1 $sx2 [expr {[lindex $supply 0] + 0.1}]
        }
    }

    # BIAS AND ENABLE LINES
    foreach name {bias enable} y [list $bias_y $enable_y] pin {VBIAS EN} {
        set reach [expr {[dict get $u $name] + 0.16}]
        dict set pins $pin [list -$reach [expr {$y - 0.16}] $reach [expr {$y + 0.16}]]
    }

    # INPUT ROW
    # Every finger has its drain on its outer side, where it faces a dummy or
    # a source across the gap, so all four drains see VGND alike. Drains go up
    # to the tail tracks and gates down to the input tracks, on the upper
    # track for half P left of the centre line and for half N right of it.
    foreach device $fingers side {-1 -1 -1 1 1 1} role {dummy p n n p dummy} {
        if {$role eq "dummy"} {
            tie $device
            foreach contact {source drain} {
                lassign [dict get $device $contact] sx1 sy1 sx2 sy2
                tdlib::rect metal1 $sx1 $sy1 $sx2 $bar_bottom
            }
            continue
        }
        lassign [contact $device $side inner] sx1 sy1 sx2 sy2
        tdlib::rect metal1 $sx1 $sy1 $sx2 $bar_bottom

        set level [expr {($role eq "p") == ($side < 0) ? 0 : 1}]
        lassign [contact $device $side outer] dx1 dy1 dx2 dy2
        set x [centre [list $dx1 0 $dx2 0]]
        set y [lindex $tail_y $level]
        tdlib::rect metal1 $dx1 $dy1 $dx2 $y
        lappend vias $x $y

        set pad [lindex [dict get $device gates] 0]
        set x [centre $pad]
        set y [lindex $gate_y $level]
        tdlib::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [lindex $pad 3]
        lappend vias $x $y
        if {$side < 0} {
            dict set pins [expr {$role eq "p" ? "VINP" : "VINN"}] $pad
        }
    }

    # Half N passes over in metal3 at both crossings. The P gates stand next
    # to the dummies, which gives VINP about 0.07 fF more to VGND than VINN at
    # the default sizes, and the metal3 of the input crossing makes up for it.
    set far [centre [contact [dict get $placed ninput2_p] 1 outer]]
    lappend crossings {*}[twist $tail_y $tail_u $far]
    lappend crossings {*}[twist $gate_y [centre [lindex [dict get $placed ninput2_p gates] 0]]]

    # GROUND STRAP
    # Metal1 on the shared bar, cut where each tail wire crosses it. A li
    # strip lies under it in every case, so the pieces stay joined when the
    # rings are left out.
    set strap [list [expr {$bar_bottom - 0.06}] [expr {$bar_top + 0.06}]]
    set bar_y [snap [expr {($bar_bottom + $bar_top) / 2.0}]]
    set cut_inner [down [expr {$tail_u - 0.115 - 0.14}]]
    set cut_outer [up [expr {$tail_u + 0.115 + 0.14}]]
    tdlib::rect li -$outer_x $bar_bottom $outer_x $bar_top
    foreach {x1 x2} [list -$outer_x -$cut_outer -$cut_inner $cut_inner $cut_outer $outer_x] {
        tdlib::rect metal1 $x1 [lindex $strap 0] $x2 [lindex $strap 1]
        mcons $x1 $x2 $bar_y
    }
    dict set pins VGND [list -$cut_inner [lindex $strap 0] $cut_inner [lindex $strap 1]]

    # SUPPLY AND CLOCK RAILS
    dict set pins VPWR [list -$outer_x [lindex $supply 0] $outer_x [lindex $supply 1]]
    if {$guard eq "both"} {
        dict set pins VPB [tdlib::guard::pad $well $ring top 0]
    } else {
        dict set pins VPB [list -0.145 [expr {$pfet_top - 0.06}] 0.145 [expr {$pfet_top + 0.23}]]
    }
    set clock_reach [expr {$outer_x + 0.5 + 0.13}]
    dict set pins CLK [list -$clock_reach [expr {$clock_y - 0.16}] $clock_reach [expr {$clock_y + 0.16}]]

    # Vias go in last, so no later paint can cover them.
    foreach {x y} $vias {
        via $x $y
    }
    foreach {x y} $crossings {
        via2 $x $y
    }

    # PORTS
    set index 0
    foreach name [ports] {
        incr index
        set layer [expr {$name in {VBIAS EN CLK} ? "metal2" : "metal1"}]
        tdlib::port $name $index $layer {*}[dict get $pins $name]
    }
}
