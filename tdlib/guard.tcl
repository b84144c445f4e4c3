namespace eval tdlib::guard {}

proc tdlib::guard::defaults {} {
    dict create type p width 0.17 inner_width 2.0 inner_height 2.0 kit sky130A
}

proc tdlib::guard::rules {} {
    dict create type {choice {p n}} width {dimension 0.17 1.0} \
        inner_width {dimension 0.6 200} inner_height {dimension 0.6 200} kit kit
}

proc tdlib::guard::supply {type} {
    expr {$type eq "p" ? "VGND" : "VPB"}
}

proc tdlib::guard::ports {{params {}}} {
    set params [dict merge [defaults] $params]
    list [supply [dict get $params type]]
}

# Paints a closed tap ring whose inner edge is the rectangle given and returns
# its outer edge. Contacts stop 0.3 um short of each corner, as the kit's own
# rings do, so the cuts of two sides never meet.
proc tdlib::guard::draw {type inner {width 0.17}} {
    lassign [expr {$type eq "p" ? {psd psc} : {nsd nsc}}] diffusion contact
    set outer [tdlib::grow $inner $width]
    lassign $inner ix1 iy1 ix2 iy2
    lassign $outer ox1 oy1 ox2 oy2
    set inset 0.3

    if {$type eq "n"} {
        tdlib::rect nwell {*}[tdlib::grow $outer 0.18]
    }
    foreach side [list \
        [list $ox1 $oy1 $ox2 $iy1 x] [list $ox1 $iy2 $ox2 $oy2 x] \
        [list $ox1 $oy1 $ix1 $oy2 y] [list $ix2 $oy1 $ox2 $oy2 y]] {
        lassign $side x1 y1 x2 y2 along
        tdlib::rect $diffusion $x1 $y1 $x2 $y2
        tdlib::rect li $x1 $y1 $x2 $y2
        if {$along eq "x"} {
            tdlib::rect $contact [expr {$x1 + $inset}] $y1 [expr {$x2 - $inset}] $y2
        } else {
            tdlib::rect $contact $x1 [expr {$y1 + $inset}] $x2 [expr {$y2 - $inset}]
        }
    }
    return $outer
}

# A metal1 pad on the ring's bottom or top side, joined to its li by one mcon,
# centred at x. Returns the pad.
proc tdlib::guard::pad {inner width side x} {
    lassign $inner ix1 iy1 ix2 iy2
    if {$side eq "bottom"} {
        set y [expr {$iy1 - $width / 2.0}]
    } else {
        set y [expr {$iy2 + $width / 2.0}]
    }
    tdlib::rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    set metal [list [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]]
    tdlib::rect metal1 {*}$metal
    return $metal
}

proc tdlib::guard::layout {cell params} {
    set params [tdlib::check guard $params]
    dict with params {}
    set inner [list 0 0 $inner_width $inner_height]
    draw $type $inner $width
    set metal [pad $inner $width bottom [expr {$inner_width / 2.0}]]
    tdlib::port [supply $type] 1 metal1 {*}$metal
}

proc tdlib::guard::spice {cell params} {
    set params [tdlib::check guard $params]
    tdlib::subckt $cell [ports $params] {}
}
