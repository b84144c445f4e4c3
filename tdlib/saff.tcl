namespace eval tdlib::saff {}

# Sense-amplifier decision flip-flop, symmetric in time. D and CLK each drive
# one device of the input pair, one of the two tail devices and one device of
# every precharge stack, so the circuit is the same seen from either input and
# the earlier rising edge wins. Q goes high when D rose first.
proc tdlib::saff::defaults {} {
    dict create \
        wn_in 2 ln_in 0.15 wn_tail 2 ln_tail 0.15 \
        wn_latch 1 wp_latch 1 wp_charge 0.84 \
        wn_inv 0.42 wp_inv 0.84 lp_inv 0.25 \
        wn_drive 0.84 wp_drive 1.5 lp_drive 0.25 \
        wn_keep 0.42 ln_keep 0.5 wp_keep 0.42 lp_keep 0.5 \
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
    # mirror images with D and CLK exchanged.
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
    tdlib::subckt $cell [ports $params] $lines
}
