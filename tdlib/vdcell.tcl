namespace eval tdlib::vdcell {
    namespace path ::tdlib
}

# VERNIER DELAY CELL
# A start element and a stop element of one structure, each a single
# inverter whose nfet source and pfet source reach their rails through a bank.
# A bank holds a base device that is always on, binary groups of trim units
# (bit b has 2^b units) and a ballast device. Base and ballast are one device
# each, as wide as base and ballast units, to keep the line's device count
# down for its benches. The stop element has every device of its banks on.
# The start element has its ballast off and its trim units on TRIMb (nfets,
# the falling edge) and TRIMBb (pfets, low is on, the rising edge), so it is
# the slower of the two by td, and more units on make td smaller. The two
# codes are set apart, which trims the rise and fall difference of td as well
# as td. The ballast sets how far apart the two elements stay at the highest
# code.
#
# Each element output feeds a tap buffer of stages inverters that gives the
# flip-flop a rising edge on START_TAP and STOP_TAP: 2 stages where the tap
# node rises with the line input, 3 where it falls.
#
# kind offset is the first cell of the line: eight exchanged pairs (stop
# elements on START, start elements on STOP) and one pair in line order, so
# that it moves STOP back by 7 td at every trim code. The last pair is in
# line order because a tap buffer fed by a start element switches later than
# one fed by a stop element, through the slower edge, and the first tap must
# carry that skew as every other tap does.
proc tdlib::vdcell::defaults {} {
    dict create \
        kind unit stages 2 bits 4 base 5 ballast 16 \
        wn 2 ln 0.15 wp 4 lp 0.15 \
        wn_unit 0.42 ln_unit 0.4 wp_unit 0.84 lp_unit 0.4 \
        wn_buf 1.26 wp_buf 2.52 wn_drive 1.26 wp_drive 2.52 \
        guard both kit sky130A
}

proc tdlib::vdcell::rules {} {
    dict create \
        kind {choice {unit offset}} stages {choice {2 3}} \
        bits {count 5} base {count 16} ballast {count 32} \
        wn {width nfet} ln {length nfet} wp {width pfet} lp {length pfet} \
        wn_unit {width nfet} ln_unit {length nfet} wp_unit {width pfet} lp_unit {length pfet} \
        wn_buf {width nfet} wp_buf {width pfet} wn_drive {width nfet} wp_drive {width pfet} \
        guard {choice {both none}} kit kit
}

proc tdlib::vdcell::ports {{params {}}} {
    set bits [dict get [dict merge [defaults] $params] bits]
    set trim {}
    set trimb {}
    for {set b 0} {$b < $bits} {incr b} {
        lappend trim TRIM$b
        lappend trimb TRIMB$b
    }
    concat {START_IN STOP_IN START_OUT STOP_OUT START_TAP STOP_TAP} $trim $trimb {VPWR VGND VPB}
}

# Element names and nets in line order: a list of {prefix role in out}.
proc tdlib::vdcell::elements {kind} {
    if {$kind eq "unit"} {
        return {{start start START_IN START_OUT} {stop stop STOP_IN STOP_OUT}}
    }
    set elements {}
    foreach path {start stop} exchanged {stop start} own {start stop} {
        set upper [string toupper $path]
        for {set k 1} {$k <= 9} {incr k} {
            set in [expr {$k == 1 ? "${upper}_IN" : "${path}_[expr {$k - 1}]"}]
            set out [expr {$k == 9 ? "${upper}_OUT" : "${path}_$k"}]
            set role [expr {$k == 9 ? $own : $exchanged}]
            lappend elements [list $path$k $role $in $out]
        }
    }
    return $elements
}

# Devices of one bank, in drawing order: {name count units nfet_gate
# pfet_gate}, count devices of units unit widths each.
proc tdlib::vdcell::groups {role bits base ballast} {
    set groups [list [list base 1 $base VPWR VGND]]
    for {set b 0} {$b < $bits} {incr b} {
        if {$role eq "stop"} {
            lappend groups [list trim$b [expr {1 << $b}] 1 VPWR VGND]
        } else {
            lappend groups [list trim$b [expr {1 << $b}] 1 TRIM$b TRIMB$b]
        }
    }
    if {$role eq "stop"} {
        lappend groups [list ballast 1 $ballast VPWR VGND]
    } else {
        lappend groups [list ballast 1 $ballast VGND VPWR]
    }
    return $groups
}

# Inverters of one tap buffer: {name in out wn wp}.
proc tdlib::vdcell::buffer {path stages params} {
    dict with params {}
    set upper [string toupper $path]
    set in ${upper}_OUT
    set inverters {}
    for {set s 1} {$s <= $stages} {incr s} {
        set out [expr {$s == $stages ? "${upper}_TAP" : "${path}_buf$s"}]
        if {$s == $stages} {
            lappend inverters [list ${path}_buf$s $in $out $wn_drive $wp_drive]
        } else {
            lappend inverters [list ${path}_buf$s $in $out $wn_buf $wp_buf]
        }
        set in $out
    }
    return $inverters
}

# Base and ballast widths, checked against the kit's maximum.
proc tdlib::vdcell::widths {params} {
    dict with params {}
    set limits [kit_limits $kit]
    foreach name {base ballast} {
        foreach type {nfet pfet} unit [list $wn_unit $wp_unit] {
            set w [format %.2f [expr {[set $name] * $unit}]]
            if {$w > [dict get $limits $type wmax] + 1e-9} {
                fail vdcell "$name $w um of ${type}s is over the $type maximum of [dict get $limits $type wmax] um"
            }
            dict set widths $name $type $w
        }
    }
    return $widths
}

proc tdlib::vdcell::spice {cell params} {
    set params [tdlib::check vdcell $params]
    set widths [widths $params]
    dict with params {}
    set lines {}

    # ELEMENTS
    foreach element [elements $kind] {
        lassign $element prefix role in out
        set ntail ${prefix}_ntail
        set ptail ${prefix}_ptail
        lappend lines [mos ${prefix}_nswitch $out $in $ntail VGND nfet $wn $ln $kit]
        lappend lines [mos ${prefix}_pswitch $out $in $ptail VPB pfet $wp $lp $kit]
        foreach group [groups $role $bits $base $ballast] {
            lassign $group name count units ngate pgate
            set n [format %.2f [expr {$units * $wn_unit}]]
            set p [format %.2f [expr {$units * $wp_unit}]]
            for {set k 1} {$k <= $count} {incr k} {
                lappend lines [mos ${prefix}_n${name}_$k $ntail $ngate VGND VGND nfet $n $ln_unit $kit]
            }
            for {set k 1} {$k <= $count} {incr k} {
                lappend lines [mos ${prefix}_p${name}_$k $ptail $pgate VPWR VPB pfet $p $lp_unit $kit]
            }
        }
    }

    # INNER LOADS
    # Every other inner node of the offset cell drives an inverter as large
    # as the first buffer stage. With a load on every inner node the extracted
    # cell moved STOP by 8.0 to 8.3 td, and with none by 5.7 to 6.0 td.
    if {$kind eq "offset"} {
        foreach path {start stop} {
            for {set k 1} {$k <= 8} {incr k 2} {
                lappend lines [mos ${path}_load${k}_n ${path}_load$k ${path}_$k VGND VGND nfet $wn_buf 0.15 $kit]
                lappend lines [mos ${path}_load${k}_p ${path}_load$k ${path}_$k VPWR VPB pfet $wp_buf 0.15 $kit]
            }
        }
    }

    # TAP BUFFERS
    foreach path {start stop} {
        foreach inverter [buffer $path $stages $params] {
            lassign $inverter name in out n p
            lappend lines [mos ${name}_n $out $in VGND VGND nfet $n 0.15 $kit]
            lappend lines [mos ${name}_p $out $in VPWR VPB pfet $p 0.15 $kit]
        }
    }
    subckt $cell [ports $params] $lines
}

# LAYOUT
# A slice holds one element of each path, the START path left of the centre
# line and the STOP path right of it as its mirror image, with the nfets in a
# p ring under the pfets in an n ring. Going out from the centre, each side
# has a channel for the metal3 verticals, the bank columns (base, trim
# groups, ballast), the switch column and, in the top slice, the tap buffer.
# kind offset stacks nine slices, and each element output below the top one
# climbs in metal3 over its switch column to the input of the element above.
# In every other slice below the top one the first buffer column holds a load
# inverter on the element's output.
#
# Every nfet has its contact strips' tops on one line and every pfet its
# strips' bottoms, so one metal2 tail track per row crosses every drain. Bank
# devices turn their gate pads away from the gap, where each group's pads
# drop onto a metal2 track of its own that runs into the channel, and their
# rail contacts climb into the gap to the VGND strap on the p ring and the
# VPWR bus over the n ring. The switches and buffers face their pads into
# the gap, as in csinv, so the line nets only cross it.
proc tdlib::vdcell::layout {cell params} {
    set params [tdlib::check vdcell $params]
    set widths [widths $params]
    dict with params {}
    dict with tdlib::rings {}

    # SLICES
    set elements [elements $kind]
    set count [expr {[llength $elements] / 2}]
    set pairs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend pairs [list [lindex $elements $k] [lindex $elements [expr {$k + $count}]]]
    }

    # DEVICES
    set kinds [dict create]
    set bank {}
    set level 0
    foreach group [groups start $bits $base $ballast] {
        lassign $group name number units
        set n [format %.2f [expr {$units * $wn_unit}]]
        set p [format %.2f [expr {$units * $wp_unit}]]
        set ndevice [make kinds nfet $n $ln_unit bottom]
        set pdevice [make kinds pfet $p $lp_unit top]
        for {set j 1} {$j <= $number} {incr j} {
            lappend bank [dict create level $level index $j n $ndevice p $pdevice inverter 0]
        }
        incr level
    }
    set switch [dict create n [make kinds nfet $wn $ln top] p [make kinds pfet $wp $lp bottom] inverter 1]
    set buffers {}
    foreach inverter [buffer start $stages $params] {
        lassign $inverter name in out n p
        lappend buffers [dict create n [make kinds nfet $n 0.15 top] p [make kinds pfet $p 0.15 bottom] inverter 1]
    }

    # CHANNEL
    # Metal3 verticals on 0.7 um centres on either side. VGND and VPWR tie
    # the rails of every slice and take the gate tracks of the always-on
    # devices. The offset cell has start elements on both sides, so it adds
    # a pair of verticals for each trim net, joined across in metal4.
    set nets {VGND VPWR}
    if {$kind eq "offset"} {
        for {set b 0} {$b < $bits} {incr b} {
            lappend nets TRIM$b TRIMB$b
        }
    }
    set verticals [dict create]
    foreach net $nets {
        dict set verticals $net [expr {0.7 * ([dict size $verticals] + 1)}]
    }
    set channel [up [expr {0.7 * [llength $nets] + 0.165 + 0.45}]]

    # COLUMNS
    set columns [place_columns [concat $bank [list $switch] $buffers] $channel]
    set bank [lrange $columns 0 end-[expr {[llength $buffers] + 1}]]
    set switch [lindex $columns [llength $bank]]
    set buffers [lrange $columns [expr {[llength $bank] + 1}] end]

    # HEIGHTS
    set levels [llength [groups start $bits $base $ballast]]
    set h [heights $columns $levels]
    dict with h {}

    set frame [dict create bits $bits base $base ballast $ballast heights $h \
        verticals $verticals bank $bank switch $switch]
    set pins [dict create]
    set tracks [dict create]
    set ends [dict create]
    set vpb {}

    # Every slice has the rings of the top one, so the spines of the
    # offset cell run straight past all of them.
    set last [lindex $buffers end]
    set x [up [expr {[dict get $last u] + [dict get $last outer] + $clearance}]]
    set edge [expr {$x + $ring}]
    set spine [expr {$edge + 0.45}]

    set k -1
    foreach pair $pairs {
        incr k
        set y [expr {$k * $pitch}]
        set top [expr {$k == $count - 1}]

        # ELEMENTS
        set strap 0
        foreach element $pair side {-1 1} {
            set result [element $frame $side $y $element]
            dict set pins $k,$side $result
            set strap [expr {max($strap, [dict get $result strap])}]
            dict for {net rectangles} [dict get $result tracks] {
                dict lappend tracks $net {*}$rectangles
            }
        }

        # TAP BUFFERS
        foreach side {-1 1} path {start stop} element $pair {
            if {$top} {
                set inverters [buffer $path $stages $params]
            } elseif {$kind eq "offset" && $k % 2 == 0} {
                set load ${path}_load[expr {$k + 1}]
                set inverters [list [list $load [lindex $element 3] $load]]
            } else {
                continue
            }
            dict set pins $k,$side taps [outer_inverters $frame $side $y $inverters $buffers \
                [dict get $pins $k,$side out]]
        }

        # RINGS
        set pinner [list -$x [expr {$y + $pinner_bottom}] $x [expr {$y + $pinner_top}]]
        set ninner [list -$x [expr {$y + $ninner_bottom}] $x [expr {$y + $ninner_top}]]
        if {$guard eq "both"} {
            tdlib::guard::draw p $pinner $ring
            tdlib::guard::draw n $ninner $ring
            set pad [tdlib::guard::pad $ninner $ring top 0]
        } else {
            rect nwell {*}[grow [grow $ninner $ring] 0.18]
            set pad [list -0.145 [expr {$y + $ninner_top - 0.06}] 0.145 [expr {$y + $ninner_top + 0.23}]]
            rect metal1 {*}$pad
        }
        lappend vpb $pad

        # RAILS
        # The VGND rail lies on the bottom side of the p ring and the strap
        # on its top side, both joined to the ring's li. The VPWR bus and
        # rail lie on the n ring's sides with no mcon, because the ring
        # carries VPB.
        set vgnd [dict get $verticals VGND]
        set vpwr [dict get $verticals VPWR]
        set rail_y [expr {$y + $pinner_bottom - $ring / 2.0}]
        set strap_y [expr {$y + $pinner_top + $ring / 2.0}]
        set bus_y [expr {$y + $ninner_bottom - $ring / 2.0}]
        set top_y [expr {$y + $ninner_top + $ring / 2.0}]
        set reach [expr {$ring / 2.0 + 0.06}]
        set rail [list -$edge [expr {$rail_y - $reach}] $edge [expr {$rail_y + $reach}]]
        rect metal1 {*}$rail
        rect metal1 -$strap [expr {$strap_y - $reach}] $strap [expr {$strap_y + $reach}]
        rect metal1 -$strap [expr {$bus_y - $reach}] $strap [expr {$bus_y + $reach}]
        if {$guard eq "both"} {
            mcons -$edge $edge $rail_y [list -$vgnd $vgnd]
            mcons -$strap $strap $strap_y [list -$vgnd $vgnd]
        }
        foreach side {-1 1} {
            lassign [lsort -real [list [expr {$side * $edge}] [expr {$side * ($vpwr - 0.16)}]]] x1 x2
            dict set ends top$k,$side [list $x1 [expr {$top_y - $reach}] $x2 [expr {$top_y + $reach}]]
            rect metal1 {*}[dict get $ends top$k,$side]
            stack [expr {$side * $vgnd}] $rail_y across
            stack [expr {$side * $vgnd}] $strap_y across
            stack [expr {$side * $vpwr}] $bus_y across
            stack [expr {$side * $vpwr}] $top_y across
        }
        if {$k == 0} {
            dict set ends rail $rail
            set bottom [expr {$rail_y - 0.165}]
        }
        set summit [expr {$top_y + 0.165}]

        # SPINE TAPS
        # The guard check follows the rings' supplies through met2 at most,
        # so stacked slices join their rings on metal2 spines beyond both
        # ends: VPB over the n ring's sides and VGND just outside.
        if {$count > 1} {
            set middle [snap [expr {$y + ($ninner_bottom + $ninner_top) / 2.0}]]
            foreach side {-1 1} {
                set tap [expr {$side * ($x + $ring / 2.0)}]
                if {$guard eq "both"} {
                    rect viali [expr {$tap - 0.085}] [expr {$middle - 0.085}] [expr {$tap + 0.085}] [expr {$middle + 0.085}]
                }
                rect metal1 [expr {$tap - 0.145}] [expr {$middle - 0.16}] [expr {$tap + 0.145}] [expr {$middle + 0.16}]
                rect via1 [expr {$tap - 0.13}] [expr {$middle - 0.13}] [expr {$tap + 0.13}] [expr {$middle + 0.13}]
                dict lappend ends wells$side $middle

                set reach [expr {$side * ($spine + 0.215)}]
                set reach_y [expr {$ring / 2.0 + 0.06}]
                lassign [lsort -real [list $reach [expr {$side * $edge}]]] x1 x2
                rect metal1 $x1 [expr {$rail_y - $reach_y}] $x2 [expr {$rail_y + $reach_y}]
                rect via1 [expr {$side * $spine - 0.13}] [expr {$rail_y - 0.13}] [expr {$side * $spine + 0.13}] [expr {$rail_y + 0.13}]
                dict lappend ends grounds$side $rail_y
            }
        }
    }

    # VERTICALS
    set bar [expr {$yc - 0.7 * ([dict size $verticals] - 2) / 2}]
    dict for {net c} $verticals {
        foreach side {-1 1} {
            set at [expr {$side * $c}]
            rect metal3 [expr {$at - 0.165}] $bottom [expr {$at + 0.165}] $summit
        }
        if {$net ni {VGND VPWR}} {
            set bar [snap $bar]
            rect metal4 [expr {-$c - 0.165}] [expr {$bar - 0.165}] [expr {$c + 0.165}] [expr {$bar + 0.165}]
            via3 -$c $bar
            via3 $c $bar
            set bar [expr {$bar + 0.7}]
        }
    }

    # SPINES
    if {$count > 1} {
        foreach side {-1 1} {
            foreach name {wells grounds} at [list [expr {$x + $ring / 2.0}] $spine] {
                set ys [dict get $ends $name$side]
                set c [expr {$side * $at}]
                rect metal2 [expr {$c - 0.13}] [expr {[lindex $ys 0] - 0.16}] [expr {$c + 0.13}] [expr {[lindex $ys end] + 0.16}]
            }
        }
    }

    # LINE
    # The output of each slice climbs to the input of the one above. It
    # leaves the OUT strip high in the gap and lands on the IN strip low in
    # the next gap, so the two vias of one strip pair stay 0.7 um apart.
    set low [expr {$yc - 0.35}]
    set high [expr {$yc + 0.35}]
    for {set k 0} {$k < $count - 1} {incr k} {
        foreach side {-1 1} element [lindex $pairs $k] {
            set from [dict get $pins $k,$side]
            set to [dict get $pins [expr {$k + 1}],$side]
            set x_out [dict get $from x_out]
            set x_in [dict get $to x_in]
            set y1 [expr {$k * $pitch + $high}]
            set y2 [expr {($k + 1) * $pitch + $low}]
            stack $x_out $y1 along
            stack $x_in $y2 along
            rect metal3 [expr {$x_out - 0.165}] [expr {$y1 - 0.165}] [expr {$x_out + 0.165}] [expr {$y2 + 0.165}]
            rect metal3 [expr {min($x_out, $x_in) - 0.165}] [expr {$y2 - 0.165}] \
                [expr {max($x_out, $x_in) + 0.165}] [expr {$y2 + 0.165}]
            name [lindex $element 3] metal3 [list [expr {$x_out - 0.1}] $y1 [expr {$x_out + 0.1}] $y2]
        }
    }

    # PORTS
    set last [expr {$count - 1}]
    set index 0
    foreach port [ports $params] {
        incr index
        switch -glob -- $port {
            START_IN  {tdlib::port $port $index metal1 {*}[dict get $pins 0,-1 in]}
            STOP_IN   {tdlib::port $port $index metal1 {*}[dict get $pins 0,1 in]}
            START_OUT {tdlib::port $port $index metal1 {*}[dict get $pins $last,-1 out]}
            STOP_OUT  {tdlib::port $port $index metal1 {*}[dict get $pins $last,1 out]}
            START_TAP {tdlib::port $port $index metal1 {*}[dict get $pins $last,-1 taps]}
            STOP_TAP  {tdlib::port $port $index metal1 {*}[dict get $pins $last,1 taps]}
            TRIM*     {tdlib::port $port $index metal2 {*}[lindex [dict get $tracks $port] 0]}
            VPWR      {tdlib::port $port $index metal1 {*}[dict get $ends top$last,-1]}
            VGND      {tdlib::port $port $index metal1 {*}[dict get $ends rail]}
            VPB       {tdlib::port $port $index metal1 {*}[lindex $vpb end]}
        }
    }
}

# A kit device with its gate pad on the top or bottom, made once for each size.
proc tdlib::vdcell::make {variable type w l pad} {
    upvar 1 $variable kinds
    set key [list $type $w $l $pad]
    if {![dict exists $kinds $key]} {
        set contacts [expr {$pad eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
        dict set kinds $key [tdlib::device $type $w $l {*}$contacts]
    }
    dict get $kinds $key
}

# Distances u of the columns from the centre line, starting at the channel's
# edge. An inverter column keeps room for its OUT strip on the outer side.
proc tdlib::vdcell::place_columns {columns edge} {
    set placed {}
    set previous {}
    foreach column $columns {
        set n [dict get $column n]
        set p [dict get $column p]
        set halves [list [half $n] [half $p]]
        set inner [tcl::mathfunc::max {*}$halves]
        set outer $inner
        if {[dict get $column inverter]} {
            set near [up [expr {max([gate_half $n], [gate_half $p]) + 0.14}]]
            dict set column near $near
            set outer [expr {max($outer, $near + 0.26)}]
        }
        set u [up [expr {$edge + $inner}]]
        set u [implant $u $previous $halves]
        dict set column u $u
        dict set column outer $outer
        lappend placed $column
        set edge [expr {$u + $outer + 0.4}]
        set previous [lmap half $halves {expr {$u + $half}}]
    }
    return $placed
}

# Magic closes a gap in n+ or p+ implant up to 0.37 um and the kit asks for
# 0.38 um, so a column that would leave 0.62 to 0.63 um of diffusion gap to
# its neighbour moves out by 5 nm.
proc tdlib::vdcell::implant {u edges halves} {
    foreach edge $edges half $halves {
        if {$edge eq ""} {
            continue
        }
        set space [expr {$u - $half - $edge}]
        if {$space > 0.621 && $space < 0.629} {
            return [implant [expr {$u + 0.005}] $edges $halves]
        }
    }
    return $u
}

# Heights within a slice. Nfet strip tops are at y = 0 and pfet strip
# bottoms at pstrip. Gate tracks are 0.42 um apart, which keeps a via2
# landing clear of the next track.
proc tdlib::vdcell::heights {columns levels} {
    dict with tdlib::rings {}
    set top -Inf
    set bottom Inf
    set pad Inf
    foreach column $columns {
        set device [dict get $column n]
        set dy [expr {-[lindex [dict get $device drain] 3]}]
        lassign [dict get $device core] - y1 - y2
        set top [expr {max($top, $y2 + $dy)}]
        set bottom [expr {min($bottom, $y1 + $dy)}]
        if {![dict get $column inverter]} {
            set pad [expr {min($pad, [lindex [dict get $device gates] 0 1] + $dy)}]
        }
    }
    set ntracks {}
    for {set level 0} {$level < $levels} {incr level} {
        lappend ntracks [down [expr {$pad - 0.2 - 0.42 * $level}]]
    }
    set pinner_bottom [down [expr {min($bottom - $clearance, [lindex $ntracks end] - 0.4)}]]
    set pinner_top [up [expr {$top + $clearance}]]
    set ninner_bottom [expr {$pinner_top + $ring + $well_gap + 0.18 + $ring}]

    set overhang 0
    foreach column $columns {
        set device [dict get $column p]
        set overhang [expr {max($overhang, [lindex [dict get $device drain] 1] - [lindex [dict get $device core] 1])}]
    }
    set pstrip [up [expr {$ninner_bottom + $clearance + $overhang}]]
    set top -Inf
    set pad -Inf
    foreach column $columns {
        set device [dict get $column p]
        set dy [expr {$pstrip - [lindex [dict get $device drain] 1]}]
        set top [expr {max($top, [lindex [dict get $device core] 3] + $dy)}]
        if {![dict get $column inverter]} {
            set pad [expr {max($pad, [lindex [dict get $device gates] 0 3] + $dy)}]
        }
    }
    set ptracks {}
    for {set level 0} {$level < $levels} {incr level} {
        lappend ptracks [up [expr {$pad + 0.2 + 0.42 * $level}]]
    }
    set ninner_top [up [expr {max($top + $clearance, [lindex $ptracks end] + 0.4)}]]
    set pitch [expr {$ninner_top + $ring + 0.18 + $well_gap - ($pinner_bottom - $ring)}]
    set yc [snap [expr {($pinner_top + $ninner_bottom) / 2.0}]]
    dict create pstrip $pstrip ntail -0.21 ptail [expr {$pstrip + 0.21}] \
        ntracks $ntracks ptracks $ptracks pinner_bottom $pinner_bottom pinner_top $pinner_top \
        ninner_bottom $ninner_bottom ninner_top $ninner_top pitch $pitch yc $yc
}

# One element on one side of the slice at y. Returns its IN and OUT strips,
# the x of their vias, the reach of the rail strap and its gate tracks.
proc tdlib::vdcell::element {frame side y element} {
    lassign $element prefix role
    set h [dict get $frame heights]
    set groups [groups $role [dict get $frame bits] [dict get $frame base] [dict get $frame ballast]]
    set verticals [dict get $frame verticals]
    set pstrip [expr {$y + [dict get $h pstrip]}]
    set ntail [expr {$y + [dict get $h ntail]}]
    set ptail [expr {$y + [dict get $h ptail]}]
    set strap_bottom [expr {$y + [dict get $h pinner_top]}]
    set bus_top [expr {$y + [dict get $h ninner_bottom]}]
    set tails {n {} p {}}
    set stubs [dict create]

    # BANK
    # Neighbouring bank devices face each other tail to tail and rail to
    # rail, starting with the ballast's tail towards the switch's, so a tail
    # strip only sees a rail across its own gate.
    set remaining [llength [dict get $frame bank]]
    foreach column [dict get $frame bank] {
        set facing [expr {$remaining % 2 ? "outer" : "inner"}]
        set away [expr {$remaining % 2 ? "inner" : "outer"}]
        incr remaining -1
        set level [dict get $column level]
        lassign [lindex $groups $level] name - - ngate pgate
        set x [expr {$side * [dict get $column u]}]
        set index [dict get $column index]
        set n [dict get $column n]
        set p [dict get $column p]
        set n [tdlib::place ${prefix}_n${name}_$index $n $x [expr {$y - [lindex [dict get $n drain] 3]}]]
        set p [tdlib::place ${prefix}_p${name}_$index $p $x [expr {$pstrip - [lindex [dict get $p drain] 1]}]]

        foreach placed [list $n $p] type {n p} tail [list $ntail $ptail] net [list $ngate $pgate] {
            set track [expr {$y + [lindex [dict get $h ${type}tracks] $level]}]
            set cx [centre [contact $placed $side $facing]]
            via $cx $tail
            dict lappend tails $type $cx

            lassign [contact $placed $side $away] x1 y1 x2 y2
            lassign [lindex [dict get $placed gates] 0] gx1 gy1 gx2 gy2
            set gx [centre [list $gx1 0 $gx2 0]]
            if {$type eq "n"} {
                rect metal1 $x1 $y1 $x2 $strap_bottom
                rect metal1 [expr {$gx - 0.13}] [expr {$track - 0.16}] [expr {$gx + 0.13}] $gy2
            } else {
                rect metal1 $x1 $bus_top $x2 $y2
                rect metal1 [expr {$gx - 0.13}] $gy1 [expr {$gx + 0.13}] [expr {$track + 0.16}]
            }
            via $gx $track
            dict lappend stubs $type,$level,$net $gx
        }
    }
    set ballast [dict get $n core]
    set strap [expr {$side < 0 ? -[lindex $ballast 0] : [lindex $ballast 2]}]

    # GATE TRACKS
    # Each group's track reaches the vertical of its net. A trim track of
    # the unit cell only joins its own group and carries the port.
    set tracks [dict create]
    dict for {key xs} $stubs {
        lassign [split $key ,] type level net
        set track [expr {$y + [lindex [dict get $h ${type}tracks] $level]}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
        if {[dict exists $verticals $net]} {
            set cx [expr {$side * [dict get $verticals $net]}]
            set x1 [expr {min($x1, $cx - 0.185)}]
            set x2 [expr {max($x2, $cx + 0.185)}]
            via2 $cx $track
        }
        set box [list $x1 [expr {$track - 0.13}] $x2 [expr {$track + 0.13}]]
        rect metal2 {*}$box
        dict lappend tracks $net $box
    }

    # SWITCH
    set column [dict get $frame switch]
    set x [expr {$side * [dict get $column u]}]
    set n [dict get $column n]
    set p [dict get $column p]
    set n [tdlib::place ${prefix}_nswitch $n $x [expr {$y - [lindex [dict get $n drain] 3]}]]
    set p [tdlib::place ${prefix}_pswitch $p $x [expr {$pstrip - [lindex [dict get $p drain] 1]}]]
    foreach placed [list $n $p] type {n p} tail [list $ntail $ptail] {
        set cx [centre [contact $placed $side inner]]
        via $cx $tail
        dict lappend tails $type $cx
    }
    lassign [inverter $n $p $side $column] in out

    # TAILS
    foreach type {n p} tail [list $ntail $ptail] {
        set xs [dict get $tails $type]
        set box [list [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$tail - 0.13}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$tail + 0.13}]]
        rect metal2 {*}$box
        name ${prefix}_${type}tail metal2 $box
    }

    set u [dict get $column u]
    set near [dict get $column near]
    dict create in $in out $out x_in $x x_out [expr {$side * ($u + $near + 0.13)}] \
        strap $strap tracks $tracks
}

# IN on the gate pads and OUT beside them on the outer side, as in csinv.
proc tdlib::vdcell::inverter {n p side column} {
    set u [dict get $column u]
    set near [dict get $column near]
    set ngate [lindex [dict get $n gates] 0]
    set pgate [lindex [dict get $p gates] 0]
    set in_half [expr {min(0.25, [gate_half $n], [gate_half $p])}]
    set x [expr {$side * $u}]
    set in [list [expr {$x - $in_half}] [lindex $ngate 1] [expr {$x + $in_half}] [lindex $pgate 3]]
    rect metal1 {*}$in

    lassign [lsort -real [list [expr {$side * ($u + $near)}] [expr {$side * ($u + $near + 0.26)}]]] x1 x2
    set ndrain [contact $n $side outer]
    set pdrain [contact $p $side outer]
    set out [list $x1 [lindex $ndrain 1] $x2 [lindex $pdrain 3]]
    rect metal1 {*}$out
    foreach drain [list $ndrain $pdrain] {
        lassign $drain dx1 dy1 dx2 dy2
        rect metal1 [expr {min($dx1, $x1)}] $dy1 [expr {max($dx2, $x2)}] $dy2
    }
    list $in $out
}

# Inverters beyond the switch, each one fed across the gap by the strip
# before it. Returns the last OUT strip.
proc tdlib::vdcell::outer_inverters {frame side y inverters columns from} {
    set h [dict get $frame heights]
    set pstrip [expr {$y + [dict get $h pstrip]}]
    set band [expr {$y + [dict get $h yc]}]
    foreach inverter $inverters column [lrange $columns 0 [llength $inverters]-1] {
        lassign $inverter name in out
        set x [expr {$side * [dict get $column u]}]
        set n [dict get $column n]
        set p [dict get $column p]
        set n [tdlib::place ${name}_n $n $x [expr {$y - [lindex [dict get $n drain] 3]}]]
        set p [tdlib::place ${name}_p $p $x [expr {$pstrip - [lindex [dict get $p drain] 1]}]]
        lassign [inverter $n $p $side $column] strip to

        set x1 [expr {min([lindex $from 0], [lindex $strip 0])}]
        set x2 [expr {max([lindex $from 2], [lindex $strip 2])}]
        rect metal1 $x1 [expr {$band - 0.115}] $x2 [expr {$band + 0.115}]

        lassign [contact $n $side inner] x1 y1 x2 y2
        rect metal1 $x1 [expr {$y + [dict get $h pinner_bottom]}] $x2 $y2
        lassign [contact $p $side inner] x1 y1 x2 y2
        rect metal1 $x1 $y1 $x2 [expr {$y + [dict get $h ninner_top]}]
        if {![string match *_TAP $out]} {
            name $out metal1 $to
        }
        set from $to
    }
    return $from
}

# Via1 and via2 on one spot. A stack across a horizontal rail has its
# metal1 landing long in x, one along a vertical strip long in y.
proc tdlib::vdcell::stack {x y direction} {
    if {$direction eq "across"} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.16}] [expr {$x + 0.185}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    via2 $x $y
}

# Via3 on a metal3 vertical, with its landing along the vertical.
proc tdlib::vdcell::via3 {x y} {
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.19}] [expr {$x + 0.165}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# mcons along a metal1 strap on li, 0.5 um apart and centred on the strap,
# kept 0.4 um from the stacks at the given x.
proc tdlib::vdcell::mcons {x1 x2 y stacks} {
    set count [expr {int(floor(($x2 - $x1 - 0.6) / 0.5)) + 1}]
    set start [snap [expr {($x1 + $x2) / 2.0 - ($count - 1) * 0.25}]]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$start + $i * 0.5}]
        set clear 1
        foreach stack $stacks {
            if {abs($x - $stack) < 0.4} {
                set clear 0
            }
        }
        if {$clear} {
            rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
}

# A label without a port, so the extracted netlist keeps the schematic's name.
proc tdlib::vdcell::name {net layer box} {
    lassign $box x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    box [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    magic::label $net c $layer
}
