namespace eval tdlib::csinv {}

proc tdlib::csinv::defaults {} {
    dict create \
        wn 1.0 ln 0.15 wp 2.0 lp 0.15 \
        wn_starve 1.0 ln_starve 0.5 wp_starve 2.0 lp_starve 0.5 \
        starve both guard both kit sky130A
}

proc tdlib::csinv::rules {} {
    dict create \
        wn {width nfet} ln {length nfet} wp {width pfet} lp {length pfet} \
        wn_starve {width nfet} ln_starve {length nfet} \
        wp_starve {width pfet} lp_starve {length pfet} \
        starve {choice {both n p}} guard {choice {both none}} kit kit
}

proc tdlib::csinv::ports {{params {}}} {
    set starve [dict get [dict merge [defaults] $params] starve]
    set ports {IN OUT}
    if {$starve in {both n}} {lappend ports VBN}
    if {$starve in {both p}} {lappend ports VBP}
    concat $ports {VPWR VGND VPB}
}

proc tdlib::csinv::spice {cell params} {
    set params [tdlib::check csinv $params]
    dict with params {}
    set nsource VGND
    set psource VPWR
    set lines {}
    if {$starve in {both n}} {
        set nsource ntail
        lappend lines [tdlib::mos starven ntail VBN VGND VGND nfet $wn_starve $ln_starve $kit]
    }
    if {$starve in {both p}} {
        set psource ptail
        lappend lines [tdlib::mos starvep ptail VBP VPWR VPB pfet $wp_starve $lp_starve $kit]
    }
    lappend lines [tdlib::mos switchn OUT IN $nsource VGND nfet $wn $ln $kit]
    lappend lines [tdlib::mos switchp OUT IN $psource VPB pfet $wp $lp $kit]
    tdlib::subckt $cell [ports $params] $lines
}

# Two columns, the starving devices on the left and the switches on the right,
# nfets in a p ring below and pfets in an n ring above. Nfets take their gate
# contact on top and pfets underneath, so IN and OUT run straight up the
# switch column in metal1 across both rings' li.
proc tdlib::csinv::layout {cell params} {
    set params [tdlib::check csinv $params]
    dict with params {}
    dict with tdlib::rings {}

    # DEVICES
    set nswitch [tdlib::device nfet $wn $ln topc 1 botc 0]
    set pswitch [tdlib::device pfet $wp $lp topc 0 botc 1]
    set left [dict create]
    if {$starve in {both n}} {
        dict set left n [tdlib::device nfet $wn_starve $ln_starve topc 1 botc 0]
    }
    if {$starve in {both p}} {
        dict set left p [tdlib::device pfet $wp_starve $lp_starve topc 0 botc 1]
    }
    set pitch 0
    foreach row {n p} switch [list $nswitch $pswitch] {
        if {[dict exists $left $row]} {
            set reach [expr {[lindex [dict get $left $row bbox] 2] - [lindex [dict get $switch bbox] 0] + 0.4}]
            set pitch [expr {max($pitch, $reach)}]
        }
    }
    set pitch [expr {round($pitch * 200) / 200.0}]

    # NFET ROW
    set nplaced [list [tdlib::place switchn $nswitch $pitch 0]]
    if {[dict exists $left n]} {
        lappend nplaced [tdlib::place starven [dict get $left n] 0 0]
    }
    set nbox [tdlib::bounds [lmap d $nplaced {dict get $d bbox}]]

    # PFET ROW
    set pbottom [lindex [dict get $pswitch bbox] 1]
    if {[dict exists $left p]} {
        set pbottom [expr {min($pbottom, [lindex [dict get $left p bbox] 1])}]
    }
    set pring_top [expr {[lindex $nbox 3] + $clearance + $ring}]
    set y [expr {$pring_top + $well_gap + 0.18 + $ring + $clearance - $pbottom}]
    set y [expr {round($y * 200) / 200.0}]
    set pplaced [list [tdlib::place switchp $pswitch $pitch $y]]
    if {[dict exists $left p]} {
        lappend pplaced [tdlib::place starvep [dict get $left p] 0 $y]
    }
    set pbox [tdlib::bounds [lmap d $pplaced {dict get $d bbox}]]

    # RINGS
    set x1 [expr {min([lindex $nbox 0], [lindex $pbox 0]) - $clearance}]
    set x2 [expr {max([lindex $nbox 2], [lindex $pbox 2]) + $clearance}]
    set pinner [list $x1 [expr {[lindex $nbox 1] - $clearance}] $x2 [expr {[lindex $nbox 3] + $clearance}]]
    set ninner [list $x1 [expr {[lindex $pbox 1] - $clearance}] $x2 [expr {[lindex $pbox 3] + $clearance}]]
    if {$guard eq "both"} {
        tdlib::guard::draw p $pinner $ring
        tdlib::guard::draw n $ninner $ring
    } else {
        tdlib::rect nwell {*}[tdlib::grow [tdlib::grow $ninner $ring] 0.18]
    }

    # WIRING
    set nswitch [lindex $nplaced 0]
    set pswitch [lindex $pplaced 0]
    set ngate [lindex [dict get $nswitch gates] 0]
    set pgate [lindex [dict get $pswitch gates] 0]

    # IN joins the gate pads at most 0.5 um wide, because a strip as wide as
    # the pad of a long gate becomes wide metal with 0.28 um spacing. OUT runs
    # up beside the wider pad at metal1 spacing and reaches each drain with a
    # stub, so it holds for any pair of lengths.
    set in_left [expr {max([lindex $ngate 0], [lindex $pgate 0])}]
    set in_right [expr {min([lindex $ngate 2], [lindex $pgate 2])}]
    set centre [expr {($in_left + $in_right) / 2.0}]
    set in_left [expr {max($in_left, $centre - 0.25)}]
    set in_right [expr {min($in_right, $centre + 0.25)}]
    set in [list $in_left [lindex $ngate 1] $in_right [lindex $pgate 3]]
    tdlib::rect metal1 {*}$in

    set ndrain [dict get $nswitch drain]
    set pdrain [dict get $pswitch drain]
    set out_left [expr {ceil((max([lindex $ngate 2], [lindex $pgate 2]) + 0.14) * 200 - 1e-6) / 200.0}]
    set out_right [expr {$out_left + 0.2}]
    set out [list $out_left [lindex $ndrain 1] $out_right [lindex $pdrain 3]]
    tdlib::rect metal1 {*}$out
    foreach drain [list $ndrain $pdrain] {
        lassign $drain dx1 dy1 dx2 dy2
        tdlib::rect metal1 $dx1 $dy1 [expr {max($dx2, $out_right)}] $dy2
    }

    # Tail nodes join drain to source between the columns.
    foreach placed [list $nplaced $pplaced] {
        if {[llength $placed] == 2} {
            lassign $placed switch starving
            lassign [dict get $starving drain] sx1 sy1 sx2 sy2
            lassign [dict get $switch source] tx1 ty1 tx2 ty2
            set middle [expr {round(($sy1 + $sy2) * 100) / 200.0}]
            tdlib::rect metal1 $sx1 [expr {$middle - 0.115}] $tx2 [expr {$middle + 0.115}]
        }
    }

    # Ground and supply leave the outer source of each row.
    set ground [dict get [lindex $nplaced end] source]
    set supply [dict get [lindex $pplaced end] source]
    set ground_x [expr {([lindex $ground 0] + [lindex $ground 2]) / 2.0}]
    set ground_pad [list [lindex $ground 0] [expr {[lindex $pinner 1] - $ring - 0.06}] [lindex $ground 2] [lindex $pinner 1]]
    tdlib::rect metal1 [lindex $ground 0] [lindex $ground_pad 1] [lindex $ground 2] [lindex $ground 3]
    if {$guard eq "both"} {
        tdlib::guard::pad $pinner $ring bottom $ground_x
    }
    set top [expr {[lindex $ninner 3] + $ring + 0.18}]
    set supply_pad [list [lindex $supply 0] [expr {$top - 0.3}] [lindex $supply 2] $top]
    tdlib::rect metal1 [lindex $supply 0] [lindex $supply 1] [lindex $supply 2] $top
    if {$guard eq "both"} {
        set well_pad [tdlib::guard::pad $ninner $ring top [expr {$x2 - 0.35}]]
    } else {
        set well_pad [list [expr {$x2 - 0.495}] [lindex $ninner 3] [expr {$x2 - 0.205}] [expr {[lindex $ninner 3] + 0.29}]]
        tdlib::rect metal1 {*}$well_pad
    }

    # Gate pads alone are under metal1's minimum area, so the bias ports grow
    # away from the row.
    set vbn {}
    set vbp {}
    if {[llength $nplaced] == 2} {
        lassign [lindex [dict get [lindex $nplaced end] gates] 0] bx1 by1 bx2 by2
        set vbn [list $bx1 $by1 $bx2 [expr {$by1 + 0.3}]]
    }
    if {[llength $pplaced] == 2} {
        lassign [lindex [dict get [lindex $pplaced end] gates] 0] bx1 by1 bx2 by2
        set vbp [list $bx1 [expr {$by2 - 0.3}] $bx2 $by2]
    }

    # PORTS
    set index 0
    foreach name [ports $params] {
        incr index
        switch -- $name {
            IN   {tdlib::port IN $index metal1 {*}$in}
            OUT  {tdlib::port OUT $index metal1 {*}$out}
            VBN  {tdlib::port VBN $index metal1 {*}$vbn}
            VBP  {tdlib::port VBP $index metal1 {*}$vbp}
            VPWR {tdlib::port VPWR $index metal1 {*}$supply_pad}
            VGND {tdlib::port VGND $index metal1 {*}$ground_pad}
            VPB  {tdlib::port VPB $index metal1 {*}$well_pad}
        }
    }
}
