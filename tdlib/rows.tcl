namespace eval tdlib::rows {
    # PERIPHERY RULES
    # sky130 rules that set a row's geometry, in um. The rule names are those
    # of the kit's DRC decks.
    variable rules {
        gate_space      0.21
        contact         0.17
        contact_gate    0.055
        contact_end     0.04
        contact_side    0.06
        li_over         0.08
        li_space        0.17
        poly_diff       0.075
        diff_ext        0.25
        endcap          0.13
        pad_poly        0.05
        pad_poly_long   0.08
        pad_li          0.33
        pad_pitch       0.5
        pad_diff        {nfet 0.19 pfet 0.235}
        npc_over        0.1
        npc_space       0.27
    }
    # gate_space is poly.2, contact licon.1, contact_gate licon.11,
    # contact_end licon.5a, contact_side licon.5c, li_over li.5, li_space
    # li.3, poly_diff poly.4, diff_ext poly.7, endcap poly.8, pad_poly
    # licon.8 and pad_poly_long licon.8a. A gate contact's li takes its
    # li.5 along the row, so it is pad_li wide, and two contacts on one side
    # stand pad_pitch apart at least, li.3 between their li. pad_diff is
    # licon.14, and licon.9 with psdm.5a for a pfet; it also keeps the
    # contact's li li.3 clear of the li of a diffusion contact beside it.
    # Magic draws the nitride cut npc_over around each gate contact, and
    # npc_space is npc.2.
    variable layers {
        nfet {diffusion ndiffusion contact ndc}
        pfet {diffusion pdiffusion contact pdc}
    }
}

proc tdlib::rows::rule {key} {
    variable rules
    dict get $rules $key
}

proc tdlib::rows::grid {value} {
    expr {round($value * 200) / 200.0}
}

# PLANNING
# A row is one diffusion strip of one device type. ITEMS alternates node
# nets and gates from left to right, NET GATE NET ... NET, and each gate is
# {NAME GATE_NET W L SIDE ?key value ...?}, SIDE being where its contact
# goes, top or bottom. Keys: drain (the gate's drain, its right node unless
# named), shift (the contact's offset along the row from the gate's centre)
# and gap (the least length of the node on the gate's left). Options: -body
# NET, -align bottom or top (the edge that all devices share), -open NETS
# (nodes that only join two gates in series and get no contact) and -kit
# KIT. Coordinates are um, x from the left diffusion edge and y from the
# shared edge.
proc tdlib::rows::plan {name type items args} {
    if {$type ni {nfet pfet}} {
        tdlib::fail $name "row type $type is not nfet or pfet"
    }
    set options [dict create -body [expr {$type eq "nfet" ? "VGND" : "VPB"}] \
        -align bottom -open {} -kit sky130A]
    if {[llength $args] % 2} {
        tdlib::fail $name "row options are not option value pairs"
    }
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            tdlib::fail $name "unknown row option $key"
        }
        dict set options $key $value
    }
    dict with options {}
    if {![dict exists $tdlib::kits ${-kit}]} {
        tdlib::fail $name "unknown kit ${-kit}"
    }
    if {${-align} ni {bottom top}} {
        tdlib::fail $name "row alignment ${-align} is not bottom or top"
    }
    set gates [read_items $name $type $items ${-open} ${-kit}]
    set nodes [dict get $gates nodes]
    set gates [dict get $gates gates]
    set flip [expr {${-align} eq "top"}]
    set gates [lmap gate $gates {
        dict set gate far [expr {([dict get $gate side] eq "top") != $flip}]
    }]

    set x [place_gates $gates $nodes]
    set geometry [draw $type $gates $nodes $x]
    dict with geometry {}

    # The planning frame has the shared edge at y = 0 and the row above it.
    set row [dict create name $name type $type body ${-body} align ${-align} \
        length $length devices {} diffusion {} nodes {} gates {}]
    foreach r $diffusion {
        dict lappend row diffusion [turn $r $flip]
    }
    foreach node $nodes_out {
        foreach key {contact li} {
            if {[dict get $node $key] ne ""} {
                dict set node $key [turn [dict get $node $key] $flip]
            }
        }
        dict lappend row nodes $node
    }
    foreach gate $gates_out {
        foreach key {channel poly pc pad li} {
            dict set gate $key [turn [dict get $gate $key] $flip]
        }
        dict unset gate far
        dict lappend row gates $gate
        dict lappend row devices [list [dict get $gate name] [dict get $gate drain] \
            [dict get $gate net] [dict get $gate source] ${-body} $type \
            [dict get $gate w] [dict get $gate l]]
    }
    return $row
}

# Checks the items and returns the gates, each with its neighbours, and the
# nodes, each with its net and whether it is contacted.
proc tdlib::rows::read_items {name type items open kit} {
    if {[catch {llength $items} count] || $count < 3 || $count % 2 == 0} {
        tdlib::fail $name "a row is NET GATE NET ... NET with one gate at least"
    }
    set limits [dict get [tdlib::kit_limits $kit] $type]
    set grid [dict get [tdlib::kit_limits $kit] device_grid]
    set nodes {}
    set gates {}
    set names [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        if {$i % 2 == 0} {
            if {[llength $item] != 1 || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $item]} {
                tdlib::fail $name "row item [expr {$i + 1}] must be a net name, not {$item}"
            }
            lappend nodes [dict create net $item contacted 1]
            continue
        }
        if {[llength $item] < 5 || [llength $item] % 2 == 0} {
            tdlib::fail $name "row item [expr {$i + 1}] must be {NAME GATE_NET W L SIDE ?key value ...?}, not {$item}"
        }
        lassign $item device net w l side
        set extra [dict create drain "" shift 0 gap 0]
        foreach {key value} [lrange $item 5 end] {
            if {![dict exists $extra $key]} {
                tdlib::fail $name "$device has an unknown key $key"
            }
            if {$key in {shift gap} && (![string is double -strict $value] || ![tdlib::on_grid [expr {abs($value)}] 0.005])} {
                tdlib::fail $name "$device $key $value is not a number on the 0.005 um grid"
            }
            dict set extra $key $value
        }
        if {[dict exists $names $device]} {
            tdlib::fail $name "device $device is in the row twice"
        }
        dict set names $device 1
        foreach value [list $w $l] what {width length} bound {w l} {
            if {![regexp {^(0|[1-9][0-9]*)(\.[0-9]+)?$} $value]} {
                tdlib::fail $name "$device $what $value is not a plain decimal number of um"
            }
            set least [dict get $limits ${bound}min]
            set most [dict get $limits ${bound}max]
            if {$value < $least - 1e-9} {
                tdlib::fail $name "$device $what $value is under the $type minimum of $least um"
            }
            if {$value > $most + 1e-9} {
                tdlib::fail $name "$device $what $value is over the $type maximum of $most um"
            }
            if {![tdlib::on_grid $value $grid]} {
                tdlib::fail $name "$device $what $value is off the $grid um grid of device sizes"
            }
        }
        if {$side ni {top bottom}} {
            tdlib::fail $name "$device has its gate contact on $side, not top or bottom"
        }
        lappend gates [dict merge [dict create name $device net $net w $w l $l side $side] $extra]
    }

    # Drains, sources and fingers
    set index 0
    foreach gate $gates {
        set left [dict get [lindex $nodes $index] net]
        set right [dict get [lindex $nodes $index+1] net]
        set drain [dict get $gate drain]
        if {$drain eq ""} {
            set drain $right
        }
        if {$drain eq $left} {
            set source $right
        } elseif {$drain eq $right} {
            set source $left
        } else {
            tdlib::fail $name "[dict get $gate name] has drain $drain, which is neither of its nodes $left and $right"
        }
        dict set gate drain $drain
        dict set gate source $source
        lset gates $index $gate
        incr index
    }
    set fingers [dict create]
    foreach gate $gates {
        if {[regexp {^(.+)_f[1-9][0-9]*$} [dict get $gate name] -> base]} {
            set terminals [list [dict get $gate net] [dict get $gate w] [dict get $gate l] \
                [lsort [list [dict get $gate drain] [dict get $gate source]]]]
            if {[dict exists $fingers $base] && [dict get $fingers $base] ne $terminals} {
                tdlib::fail $name "fingers of $base differ in gate, size or nodes"
            }
            dict set fingers $base $terminals
        }
    }

    # Open nodes
    foreach net $open {
        set found {}
        set index 0
        foreach node $nodes {
            if {[dict get $node net] eq $net} {
                lappend found $index
            }
            incr index
        }
        if {[llength $found] != 1} {
            tdlib::fail $name "open node $net must be in the row exactly once"
        }
        set index [lindex $found 0]
        if {$index == 0 || $index == [llength $nodes] - 1} {
            tdlib::fail $name "open node $net is at an end of the row"
        }
        lset nodes $index [dict create net $net contacted 0]
    }
    dict create gates $gates nodes $nodes
}

# Left edges of the gates. A contacted node keeps licon.11 to both gates.
# Where the widths differ, the diffusion steps down poly.4 from the
# narrower gate, so the wider one keeps poly.7 past its edge, and a contact
# stands clear of the step. Two gates with their contacts on one
# side keep the pitch of their pads.
proc tdlib::rows::place_gates {gates nodes} {
    set space [rule gate_space]
    set contact [rule contact]
    set to_gate [rule contact_gate]
    set end [rule contact_end]
    set step [rule poly_diff]
    set xs {}
    set count [llength $gates]
    for {set i 0} {$i < $count} {incr i} {
        set gate [lindex $gates $i]
        set l [dict get $gate l]
        if {$i == 0} {
            lappend xs [grid [expr {$end + $contact + $to_gate}]]
            continue
        }
        set before [lindex $gates $i-1]
        set node [lindex $nodes $i]
        set edge [expr {[lindex $xs end] + [dict get $before l]}]
        if {![dict get $node contacted] && [dict get $before w] == [dict get $gate w]} {
            set gap $space
        } elseif {![dict get $node contacted]} {
            set gap [expr {max($space, $step + [rule diff_ext])}]
        } elseif {[dict get $before w] == [dict get $gate w]} {
            set gap [expr {2 * $to_gate + $contact}]
        } else {
            set gap [expr {$step + $end + $contact + $to_gate}]
        }
        set x [expr {$edge + max($gap, [dict get $gate gap])}]
        if {[dict get $before side] eq [dict get $gate side]} {
            lassign [pad_span $before [lindex $xs end]] - right
            set centre [expr {[lindex $xs end] + [dict get $before l] / 2.0 + [dict get $before shift]}]
            set x [expr {max($x, $centre + [rule pad_pitch] - $l / 2.0 - [dict get $gate shift])}]
            lassign [pad_span $gate 0] left
            set x [expr {max($x, $right + $space - $left)}]

            # Magic merges the nitride cuts of two contacts less than 0.26 um
            # apart, and npc.2 asks 0.27 um of the ones it leaves apart.
            set apart [expr {$x + $l / 2.0 + [dict get $gate shift] - $centre}]
            set merged [expr {2 * [rule npc_over] + [rule contact] + 0.26}]
            set clear [expr {2 * [rule npc_over] + [rule contact] + [rule npc_space]}]
            if {$apart > $merged - 1e-9 && $apart < $clear - 1e-9} {
                set x [expr {$x + $clear - $apart}]
            }
        }
        lappend xs [grid $x]
    }
    return $xs
}

# Poly of a gate contact along the row, for a gate whose left edge is at x.
# A shifted contact's poly reaches back over the gate.
proc tdlib::rows::pad_span {gate x} {
    set l [dict get $gate l]
    set centre [expr {$x + $l / 2.0 + [dict get $gate shift]}]
    set half [expr {[rule contact] / 2.0 + [rule pad_poly]}]
    list [expr {min($centre - $half, $x)}] [expr {max($centre + $half, $x + $l)}]
}

# Geometry in the planning frame: the shared edge at y = 0, the row above.
proc tdlib::rows::draw {type gates nodes xs} {
    set contact [rule contact]
    set to_gate [rule contact_gate]
    set end [rule contact_end]
    set side_over [rule contact_side]
    set li_over [rule li_over]
    set step [rule poly_diff]
    set count [llength $gates]

    # DIFFUSION AND CONTACTS
    set diffusion {}
    set nodes_out {}
    for {set i 0} {$i <= $count} {incr i} {
        set node [lindex $nodes $i]
        set left ""
        set right ""
        if {$i > 0} {
            set left [lindex $gates $i-1]
        }
        if {$i < $count} {
            set right [lindex $gates $i]
        }
        if {$left eq ""} {
            set x1 0.0
            set x2 [lindex $xs 0]
            set pieces [list [list $x1 0 $x2 [dict get $right w]]]
            set cx1 $end
        } elseif {$right eq ""} {
            set x1 [expr {[lindex $xs end] + [dict get $left l]}]
            set x2 [grid [expr {$x1 + $to_gate + $contact + $end}]]
            set pieces [list [list $x1 0 $x2 [dict get $left w]]]
            set cx1 [expr {$x1 + $to_gate}]
        } else {
            set x1 [expr {[lindex $xs $i-1] + [dict get $left l]}]
            set x2 [lindex $xs $i]
            set wl [dict get $left w]
            set wr [dict get $right w]
            set cx1 [expr {($x1 + $x2 - $contact) / 2.0}]
            if {$wl == $wr} {
                set pieces [list [list $x1 0 $x2 $wl]]
            } elseif {$wl < $wr} {
                set pieces [list [list $x1 0 [expr {$x1 + $step}] $wl] \
                    [list [expr {$x1 + $step}] 0 $x2 $wr]]
                set cx1 [expr {max($cx1, $x1 + $step + $end)}]
            } else {
                set pieces [list [list $x1 0 [expr {$x2 - $step}] $wl] \
                    [list [expr {$x2 - $step}] 0 $x2 $wr]]
                set cx1 [expr {min($cx1, $x2 - $step - $end - $contact)}]
            }
        }
        set cx1 [grid $cx1]
        set height [tcl::mathfunc::max {*}[lmap r $pieces {lindex $r 3}]]
        lappend diffusion {*}[lmap r $pieces {lmap v $r {grid $v}}]
        dict set node x1 [grid $x1]
        dict set node x2 [grid $x2]
        dict set node contact ""
        dict set node li ""
        if {[dict get $node contacted]} {
            set cx2 [grid [expr {$cx1 + $contact}]]
            dict set node contact [list $cx1 $side_over $cx2 [grid [expr {$height - $side_over}]]]
            dict set node li [list $cx1 [grid [expr {$side_over - $li_over}]] $cx2 \
                [grid [expr {$height - $side_over + $li_over}]]]
        }
        lappend nodes_out $node
    }

    # GATES
    set gates_out {}
    for {set i 0} {$i < $count} {incr i} {
        set gate [lindex $gates $i]
        set x1 [lindex $xs $i]
        set x2 [grid [expr {$x1 + [dict get $gate l]}]]
        dict set gate x1 $x1
        dict set gate x2 $x2
        dict set gate centre [grid [expr {($x1 + $x2) / 2.0}]]
        dict set gate channel [list $x1 0.0 $x2 [grid [dict get $gate w]]]
        lappend diffusion [dict get $gate channel]
        lappend gates_out $gate
    }
    set gates_out [pads $type $gates_out $diffusion $nodes_out]
    set length [dict get [lindex $nodes_out end] x2]
    dict create diffusion $diffusion nodes_out $nodes_out gates_out $gates_out length $length
}

# Gate contacts. On the far side a contact clears the diffusion within reach
# of it and the li of the diffusion contacts beside it, and a contact's poly
# clears the endcap of a gate beside it whose own contact is on the other
# side, lifting the contact where it must.
proc tdlib::rows::pads {type gates diffusion nodes} {
    set contact [rule contact]
    set reach [dict get [rule pad_diff] $type]
    set endcap [rule endcap]
    set space [rule gate_space]
    set long [rule pad_poly_long]
    set out {}
    foreach gate $gates {
        set centre [grid [expr {[dict get $gate centre] + [dict get $gate shift]}]]
        lassign [pad_span $gate [dict get $gate x1]] p1 p2
        set far [dict get $gate far]

        # Height of the contact's near edge above its side of the row
        set low 0.0
        if {$far} {
            foreach r $diffusion {
                lassign $r x1 - x2 y2
                if {$x1 < $centre + $contact / 2.0 + $reach - 1e-9 && $x2 > $centre - $contact / 2.0 - $reach + 1e-9} {
                    set low [expr {max($low, $y2)}]
                }
            }
        }
        set base [expr {$low + $reach}]
        if {$far} {
            set l1 [expr {$centre - [rule pad_li] / 2.0 - [rule li_space]}]
            set l2 [expr {$centre + [rule pad_li] / 2.0 + [rule li_space]}]
            foreach node $nodes {
                if {[dict get $node li] eq ""} {
                    continue
                }
                lassign [dict get $node li] x1 - x2 y2
                if {$x1 < $l2 - 1e-9 && $x2 > $l1 + 1e-9} {
                    set base [expr {max($base, $y2 + [rule li_space])}]
                }
            }
        }
        foreach other $gates {
            if {[dict get $other name] eq [dict get $gate name] || [dict get $other side] eq [dict get $gate side]} {
                continue
            }
            set apart [expr {max([dict get $other x1] - $p2, $p1 - [dict get $other x2], 0.0)}]
            if {$apart < $space - 1e-9} {
                set tip [expr {$far ? [dict get $other w] + $endcap : $endcap}]
                set base [expr {max($base, $tip + $space + $long)}]
            }
        }
        dict set gate base $base
        dict set gate pad_centre $centre
        dict set gate pad_span [list $p1 $p2]
        lappend out $gate
    }

    # Contacts on one side closer than npc.2 allows between their nitride
    # cuts stand at one height, where Magic merges the cuts.
    set count [llength $out]
    set moved 1
    while {$moved} {
        set moved 0
        for {set i 0} {$i < $count} {incr i} {
            for {set j 0} {$j < $count} {incr j} {
                set a [lindex $out $i]
                set b [lindex $out $j]
                if {$i == $j || [dict get $a side] ne [dict get $b side]} {
                    continue
                }
                if {abs([dict get $a pad_centre] - [dict get $b pad_centre]) < $contact + 2 * [rule npc_over] + [rule npc_space] - 1e-9
                        && [dict get $a base] < [dict get $b base] - 1e-9} {
                    lset out $i [dict replace $a base [dict get $b base]]
                    set moved 1
                }
            }
        }
    }

    set gates $out
    set out {}
    foreach gate $gates {
        set far [dict get $gate far]
        set centre [dict get $gate pad_centre]
        lassign [dict get $gate pad_span] p1 p2
        set base [grid [dict get $gate base]]
        foreach key {base pad_centre pad_span} {
            dict unset gate $key
        }
        set top [grid [expr {$base + $contact}]]
        set w [dict get $gate w]
        set x1 [dict get $gate x1]
        set x2 [dict get $gate x2]
        set c1 [grid [expr {$centre - $contact / 2.0}]]
        set c2 [grid [expr {$centre + $contact / 2.0}]]
        set p1 [grid $p1]
        set p2 [grid $p2]
        set l1 [grid [expr {$centre - [rule pad_li] / 2.0}]]
        set l2 [grid [expr {$centre + [rule pad_li] / 2.0}]]
        if {$far} {
            set pc [list $c1 $base $c2 $top]
            set pad [list $p1 [grid [expr {$base - $long}]] $p2 [grid [expr {$top + $long}]]]
            set poly [list $x1 [expr {-$endcap}] $x2 [lindex $pad 1]]
        } else {
            set pc [list $c1 [expr {-$top}] $c2 [expr {-$base}]]
            set pad [list $p1 [grid [expr {-$top - $long}]] $p2 [grid [expr {-$base + $long}]]]
            set poly [list $x1 [lindex $pad 3] $x2 [grid [expr {$w + $endcap}]]]
        }
        dict set gate pc $pc
        dict set gate pad $pad
        dict set gate poly $poly
        dict set gate li [list $l1 [lindex $pc 1] $l2 [lindex $pc 3]]
        lappend out $gate
    }
    return $out
}

# Planning frame to the row's frame
proc tdlib::rows::turn {rectangle flip} {
    if {!$flip} {
        return $rectangle
    }
    lassign $rectangle x1 y1 x2 y2
    list $x1 [expr {0.0 - $y2}] $x2 [expr {0.0 - $y1}]
}

# QUERIES
proc tdlib::rows::gate {row name} {
    foreach gate [dict get $row gates] {
        if {[dict get $gate name] eq $name} {
            return $gate
        }
    }
    error "row [dict get $row name] has no gate $name"
}

# Contacted nodes of a net, left to right
proc tdlib::rows::contacts {row net} {
    set found {}
    foreach node [dict get $row nodes] {
        if {[dict get $node net] eq $net && [dict get $node contact] ne ""} {
            lappend found $node
        }
    }
    return $found
}

# Bounding boxes of the drawn layers: core (diffusion), poly and li
proc tdlib::rows::extent {row {what all}} {
    set rectangles {}
    if {$what in {all core}} {
        lappend rectangles {*}[dict get $row diffusion]
    }
    foreach gate [dict get $row gates] {
        if {$what in {all poly}} {
            lappend rectangles [dict get $gate poly] [dict get $gate pad]
        }
        if {$what in {all li}} {
            lappend rectangles [dict get $gate li]
        }
    }
    if {$what in {all li}} {
        foreach node [dict get $row nodes] {
            if {[dict get $node li] ne ""} {
                lappend rectangles [dict get $node li]
            }
        }
    }
    tdlib::bounds $rectangles
}

# Moves a row so that its left diffusion edge and shared edge sit at x y.
# With mirror it is reflected about that point, so that it runs leftwards.
proc tdlib::rows::place {row x y {mirror 0}} {
    set move [list apply {{x y mirror r} {
        lassign $r x1 y1 x2 y2
        if {$mirror} {
            list [tdlib::rows::grid [expr {$x - $x2}]] [tdlib::rows::grid [expr {$y + $y1}]] \
                [tdlib::rows::grid [expr {$x - $x1}]] [tdlib::rows::grid [expr {$y + $y2}]]
        } else {
            list [tdlib::rows::grid [expr {$x + $x1}]] [tdlib::rows::grid [expr {$y + $y1}]] \
                [tdlib::rows::grid [expr {$x + $x2}]] [tdlib::rows::grid [expr {$y + $y2}]]
        }
    }} $x $y $mirror]
    dict set row diffusion [lmap r [dict get $row diffusion] {{*}$move $r}]
    set nodes {}
    foreach node [dict get $row nodes] {
        foreach key {contact li} {
            if {[dict get $node $key] ne ""} {
                dict set node $key [{*}$move [dict get $node $key]]
            }
        }
        set moved [{*}$move [list [dict get $node x1] 0 [dict get $node x2] 0]]
        dict set node x1 [lindex $moved 0]
        dict set node x2 [lindex $moved 2]
        lappend nodes $node
    }
    dict set row nodes $nodes
    set gates {}
    foreach gate [dict get $row gates] {
        foreach key {channel poly pc pad li} {
            dict set gate $key [{*}$move [dict get $gate $key]]
        }
        set shifted [{*}$move [list [dict get $gate x1] 0 [dict get $gate x2] 0]]
        dict set gate x1 [lindex $shifted 0]
        dict set gate x2 [lindex $shifted 2]
        dict set gate centre [grid [expr {([lindex $shifted 0] + [lindex $shifted 2]) / 2.0}]]
        lappend gates $gate
    }
    dict set row gates $gates
    return $row
}

# SPICE
proc tdlib::rows::lines {rows kit} {
    set lines {}
    foreach row $rows {
        foreach device [dict get $row devices] {
            lassign $device name drain gate source body type w l
            lappend lines [tdlib::mos $name $drain $gate $source $body $type $w $l $kit]
        }
    }
    return $lines
}

# PAINTING
# Magic draws a transistor wherever poly crosses the diffusion and makes the
# implants and the nitride cut in its GDS output.
proc tdlib::rows::paint {row} {
    variable layers
    set type [dict get $row type]
    set diffusion [dict get $layers $type diffusion]
    set cut [dict get $layers $type contact]
    foreach r [dict get $row diffusion] {
        tdlib::rect $diffusion {*}$r
    }
    foreach gate [dict get $row gates] {
        tdlib::rect poly {*}[dict get $gate poly]
        tdlib::rect poly {*}[dict get $gate pad]
        tdlib::rect li {*}[dict get $gate li]
        tdlib::rect pc {*}[dict get $gate pc]
    }
    foreach node [dict get $row nodes] {
        if {[dict get $node contact] ne ""} {
            tdlib::rect li {*}[dict get $node li]
            tdlib::rect $cut {*}[dict get $node contact]
        }
    }
}

# Internal units for painting in um, as the kit's generators leave them.
proc tdlib::rows::units {} {
    magic::units internal
    magic::snap internal
}
