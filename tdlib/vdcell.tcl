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
# kind offset is the first cell of the line: seven stop elements on START and
# seven start elements on STOP, so that it moves STOP back by 7 td at every
# trim code.
proc tdlib::vdcell::defaults {} {
    dict create \
        kind unit stages 2 bits 3 base 5 ballast 16 \
        wn 2 ln 0.15 wp 4 lp 0.15 \
        wn_unit 0.42 ln_unit 0.4 wp_unit 0.84 lp_unit 0.4 \
        wn_buf 0.42 wp_buf 0.84 wn_drive 0.84 wp_drive 1.68 \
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
    foreach path {start stop} role {stop start} {
        set upper [string toupper $path]
        for {set k 1} {$k <= 7} {incr k} {
            set in [expr {$k == 1 ? "${upper}_IN" : "${path}_[expr {$k - 1}]"}]
            set out [expr {$k == 7 ? "${upper}_OUT" : "${path}_$k"}]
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

proc tdlib::vdcell::layout {cell params} {
    fail vdcell "the layout is not drawn yet"
}
