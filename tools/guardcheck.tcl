source [file join [file dirname [file normalize [info script]]] gds.tcl]

namespace eval guardcheck {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # SKY130 LAYERS
    variable layers {
        diff 65/20  tap 65/44  nwell 64/20  poly 66/20  licon 66/44
        li1 67/20   mcon 67/44 met1 68/20   via1 68/44  met2 69/20
        psdm 94/20  nsdm 93/44
    }
    variable labelLayers {
        67/5 li1  67/16 li1  68/5 met1  68/16 met1  69/5 met2  69/16 met2
    }
    variable ringImplant {p psdm n nsdm}

    variable table [dict create]
    variable reportLimit 10
}

# TABLE
# The table is evaluated in a safe interpreter whose only added command is kind.
proc guardcheck::LoadTable {path} {
    variable table
    set table [dict create]
    set chan [open $path r]
    set script [read $chan]
    close $chan
    set interp [interp create -safe]
    interp alias $interp kind {} ::guardcheck::TableKind
    try {
        interp eval $interp $script
    } finally {
        interp delete $interp
    }
    if {[dict size $table] == 0} {
        error "no kind defined"
    }
}

proc guardcheck::TableKind {name rows} {
    variable table
    if {[dict exists $table $name]} {
        error "kind $name is defined twice"
    }
    if {[llength $rows] % 3} {
        error "kind $name: rows must be device, ring and supply triples"
    }
    set entry [dict create]
    foreach {device ring supply} $rows {
        if {$device ni {nfet pfet}} {
            error "kind $name: unknown device type $device (nfet or pfet)"
        }
        if {$ring ni {p n}} {
            error "kind $name: unknown ring type $ring (p or n)"
        }
        if {[dict exists $entry $device]} {
            error "kind $name: $device is listed twice"
        }
        dict set entry $device [list $ring $supply]
    }
    dict set table $name $entry
    return
}

# POLYGONS TO RECTANGLES
# Returns {inner outer}. For Manhattan polygons both are the exact decomposition. Other
# polygons are cut into slices no taller than step, and each slice gives the largest
# rectangle inside it (inner) and the smallest one around it (outer).
proc guardcheck::Decompose {xy step} {
    set count [llength $xy]
    if {$count >= 4 && [lindex $xy 0] == [lindex $xy end-1] && [lindex $xy 1] == [lindex $xy end]} {
        set xy [lrange $xy 0 end-2]
        incr count -2
    }
    if {$count == 8} {
        lassign $xy x0 y0 x1 y1 x2 y2 x3 y3
        if {($x0 == $x1 && $y1 == $y2 && $x2 == $x3 && $y3 == $y0)
                || ($y0 == $y1 && $x1 == $x2 && $y2 == $y3 && $x3 == $x0)} {
            set box [list [expr {min($x0, $x2)}] [expr {min($y0, $y2)}] \
                [expr {max($x0, $x2)}] [expr {max($y0, $y2)}]]
            if {[lindex $box 0] < [lindex $box 2] && [lindex $box 1] < [lindex $box 3]} {
                return [list [list $box] [list $box]]
            }
            return {{} {}}
        }
    }

    # Edges
    set edges {}
    set ys {}
    set manhattan 1
    set last [expr {$count - 2}]
    for {set i 0} {$i < $count} {incr i 2} {
        set j [expr {$i == $last ? 0 : $i + 2}]
        lassign [lrange $xy $i $i+1] xa ya
        lassign [lrange $xy $j $j+1] xb yb
        lappend ys $ya
        if {$ya == $yb} {
            continue
        }
        if {$xa != $xb} {
            set manhattan 0
        }
        if {$ya < $yb} {
            lappend edges [list $ya $yb $xa $xb]
        } else {
            lappend edges [list $yb $ya $xb $xa]
        }
    }
    set ys [lsort -real -unique $ys]

    set inner {}
    set outer {}
    set open [dict create]
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set bottom [lindex $ys $k]
        set top [lindex $ys $k+1]
        set spanning {}
        foreach edge $edges {
            lassign $edge low high
            if {$low <= $bottom && $high >= $top} {
                lappend spanning $edge
            }
        }

        if {$manhattan} {
            set xs {}
            foreach edge $spanning {
                lappend xs [lindex $edge 2]
            }
            set spans {}
            foreach {left right} [lsort -real $xs] {
                if {$left < $right} {
                    lappend spans $left $right
                }
            }
            Stack $spans $bottom $top open inner
            continue
        }

        set slices [expr {max(1, int(ceil(($top - $bottom) / double($step))))}]
        for {set s 0} {$s < $slices} {incr s} {
            set sa [expr {$bottom + ($top - $bottom) * $s / double($slices)}]
            set sb [expr {$s == $slices - 1 ? $top : $bottom + ($top - $bottom) * ($s + 1) / double($slices)}]
            set crossings {}
            foreach edge $spanning {
                lassign $edge low high xlow xhigh
                set slope [expr {double($xhigh - $xlow) / ($high - $low)}]
                set xa [expr {$xlow + $slope * ($sa - $low)}]
                set xb [expr {$xlow + $slope * ($sb - $low)}]
                lappend crossings [list [expr {($xa + $xb) / 2.0}] [expr {min($xa, $xb)}] [expr {max($xa, $xb)}]]
            }
            foreach {left right} [lsort -real -index 0 $crossings] {
                set innerLeft [lindex $left 2]
                set innerRight [lindex $right 1]
                if {$innerLeft < $innerRight} {
                    lappend inner [list $innerLeft $sa $innerRight $sb]
                }
                lappend outer [list [lindex $left 1] $sa [lindex $right 2] $sb]
            }
        }
    }
    if {$manhattan} {
        return [list $inner $inner]
    }
    return [list $inner $outer]
}

# Returns a dict with inner, outer and owner (polygon index of each inner rectangle).
proc guardcheck::LayerRects {flat layer step} {
    set inner {}
    set outer {}
    set owner {}
    if {[dict exists $flat shapes $layer]} {
        set index 0
        foreach xy [dict get $flat shapes $layer] {
            lassign [Decompose $xy $step] in out
            foreach box $in {
                lappend inner $box
                lappend owner $index
            }
            lappend outer {*}$out
            incr index
        }
    }
    return [dict create inner $inner outer $outer owner $owner]
}

# SPATIAL JOIN
# Modes: area needs a positive overlap, touch also takes a shared edge of positive length,
# closed also takes a shared corner. A pair is reported only from the bin that holds the
# lower left corner of its intersection, so no pair comes twice.
proc guardcheck::BinSize {args} {
    set sizes {}
    foreach rects $args {
        foreach box $rects {
            lassign $box x1 y1 x2 y2
            lappend sizes [expr {max($x2 - $x1, $y2 - $y1)}]
        }
    }
    if {[llength $sizes] == 0} {
        return 1.0
    }
    set sizes [lsort -real $sizes]
    return [expr {max(1.0, 2.0 * [lindex $sizes [expr {[llength $sizes] / 2}]])}]
}

# Returns {edge corner}: whether a shared edge and a shared corner count as a hit
proc guardcheck::Mode {mode} {
    switch -- $mode {
        area {return {0 0}}
        touch {return {1 0}}
        closed {return {1 1}}
    }
    error "unknown join mode $mode"
}

# Index of each box under every square bin of the given size that it covers
proc guardcheck::Bin {boxes size} {
    set bins [dict create]
    set index 0
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set bx2 [expr {int(floor($x2 / $size))}]
        set by1 [expr {int(floor($y1 / $size))}]
        set by2 [expr {int(floor($y2 / $size))}]
        for {set bx [expr {int(floor($x1 / $size))}]} {$bx <= $bx2} {incr bx} {
            for {set by $by1} {$by <= $by2} {incr by} {
                dict lappend bins $bx,$by $index
            }
        }
        incr index
    }
    return $bins
}

# Two boxes meet under the join mode. A pair that shares several bins is
# counted only in the bin holding the lower-left corner of their overlap.
proc guardcheck::Meets {a b edge corner size bx by} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set dy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    if {$dx < 0 || $dy < 0 || (($dx == 0 || $dy == 0)
            && (!$edge || ($dx == 0 && $dy == 0 && !$corner)))} {
        return 0
    }
    expr {int(floor(max($ax1, $bx1) / $size)) == $bx
        && int(floor(max($ay1, $by1) / $size)) == $by}
}

proc guardcheck::Pairs {rectsA rectsB mode} {
    lassign [Mode $mode] edge corner
    if {[llength $rectsA] == 0 || [llength $rectsB] == 0} {
        return {}
    }
    set size [BinSize $rectsA $rectsB]
    set binsA [Bin $rectsA $size]
    set binsB [Bin $rectsB $size]
    set pairs {}
    dict for {key members} $binsA {
        if {![dict exists $binsB $key]} {
            continue
        }
        lassign [split $key ,] bx by
        foreach i $members {
            set a [lindex $rectsA $i]
            foreach j [dict get $binsB $key] {
                if {[Meets $a [lindex $rectsB $j] $edge $corner $size $bx $by]} {
                    lappend pairs $i $j
                }
            }
        }
    }
    return $pairs
}

proc guardcheck::SelfPairs {rects mode} {
    lassign [Mode $mode] edge corner
    if {[llength $rects] < 2} {
        return {}
    }
    set size [BinSize $rects]
    set pairs {}
    dict for {key members} [Bin $rects $size] {
        set count [llength $members]
        if {$count < 2} {
            continue
        }
        lassign [split $key ,] bx by
        for {set m 0} {$m < $count - 1} {incr m} {
            set i [lindex $members $m]
            set a [lindex $rects $i]
            for {set n [expr {$m + 1}]} {$n < $count} {incr n} {
                set j [lindex $members $n]
                if {[Meets $a [lindex $rects $j] $edge $corner $size $bx $by]} {
                    lappend pairs $i $j
                }
            }
        }
    }
    return $pairs
}

# Adds one band of x spans to a list of rectangles. A span that repeats one of
# the band below grows that rectangle upward instead of starting a new one.
proc guardcheck::Stack {spans bottom top openVar outVar} {
    upvar 1 $openVar open $outVar out
    set next [dict create]
    foreach {x1 x2} $spans {
        if {[dict exists $open "$x1 $x2"]} {
            set index [dict get $open "$x1 $x2"]
            lset out $index 3 $top
        } else {
            set index [llength $out]
            lappend out [list $x1 $bottom $x2 $top]
        }
        dict set next "$x1 $x2" $index
    }
    set open $next
}

# Steps a sweep line up to bottom over boxes sorted by their lower edge. Boxes
# that start at or below it join the active set, boxes that end there leave
# it, and the x spans of those still active are returned.
proc guardcheck::Advance {sorted nextVar activeVar bottom} {
    upvar 1 $nextVar next $activeVar active
    set total [llength $sorted]
    while {$next < $total && [lindex $sorted $next 1] <= $bottom} {
        lappend active [lindex $sorted $next]
        incr next
    }
    set kept {}
    set spans {}
    foreach box $active {
        if {[lindex $box 3] > $bottom} {
            lappend kept $box
            lappend spans [list [lindex $box 0] [lindex $box 2]]
        }
    }
    set active $kept
    return $spans
}

# Bins of boxes for point look-ups, as {size bins}
proc guardcheck::BoxIndex {boxes} {
    set size [BinSize $boxes]
    list $size [Bin $boxes $size]
}

proc guardcheck::BoxLookup {boxIndex x y} {
    lassign $boxIndex size bins
    set key [expr {int(floor($x / $size))}],[expr {int(floor($y / $size))}]
    if {[dict exists $bins $key]} {
        return [dict get $bins $key]
    }
    return {}
}

proc guardcheck::Intersections {rectsA rectsB} {
    set out {}
    foreach {i j} [Pairs $rectsA $rectsB area] {
        lassign [lindex $rectsA $i] ax1 ay1 ax2 ay2
        lassign [lindex $rectsB $j] bx1 by1 bx2 by2
        lappend out [list [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}] \
            [expr {min($ax2, $bx2)}] [expr {min($ay2, $by2)}]]
    }
    return $out
}

proc guardcheck::Cut {box cutter} {
    lassign $box x1 y1 x2 y2
    lassign $cutter cx1 cy1 cx2 cy2
    if {min($x2, $cx2) <= max($x1, $cx1) || min($y2, $cy2) <= max($y1, $cy1)} {
        return [list $box]
    }
    set pieces {}
    if {$cy1 > $y1} {
        lappend pieces [list $x1 $y1 $x2 $cy1]
    }
    if {$cy2 < $y2} {
        lappend pieces [list $x1 $cy2 $x2 $y2]
    }
    set low [expr {max($y1, $cy1)}]
    set high [expr {min($y2, $cy2)}]
    if {$cx1 > $x1} {
        lappend pieces [list $x1 $low $cx1 $high]
    }
    if {$cx2 < $x2} {
        lappend pieces [list $cx2 $low $x2 $high]
    }
    return $pieces
}

# Returns the remainder of each rectangle, in input order
proc guardcheck::SubtractEach {rects cutters} {
    set hits [dict create]
    foreach {i j} [Pairs $rects $cutters area] {
        dict lappend hits $i $j
    }
    set out {}
    set i 0
    foreach box $rects {
        set pieces [list $box]
        if {[dict exists $hits $i]} {
            foreach j [dict get $hits $i] {
                set cutter [lindex $cutters $j]
                set next {}
                foreach piece $pieces {
                    lappend next {*}[Cut $piece $cutter]
                }
                set pieces $next
            }
        }
        lappend out $pieces
        incr i
    }
    return $out
}

proc guardcheck::Subtract {rects cutters} {
    return [concat {*}[SubtractEach $rects $cutters]]
}

# Union of rectangles as disjoint rectangles. Inputs to the boolean steps are merged
# first, so that stacked copies of a shape do not multiply through the intersections.
proc guardcheck::Merge {rects} {
    if {[llength $rects] < 2} {
        return $rects
    }
    set ys {}
    foreach box $rects {
        lappend ys [lindex $box 1] [lindex $box 3]
    }
    set ys [lsort -real -unique $ys]
    set sorted [lsort -real -index 1 $rects]
    set next 0
    set active {}
    set out {}
    set open [dict create]
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set bottom [lindex $ys $k]
        set top [lindex $ys $k+1]
        set spans [Advance $sorted next active $bottom]
        set merged {}
        foreach span [lsort -real -index 0 $spans] {
            lassign $span x1 x2
            if {[llength $merged] && $x1 <= [lindex $merged end]} {
                lset merged end [expr {max([lindex $merged end], $x2)}]
            } else {
                lappend merged $x1 $x2
            }
        }
        Stack $merged $bottom $top open out
    }
    return $out
}

# UNION FIND
proc guardcheck::Find {parentVar x} {
    upvar 1 $parentVar parent
    set root $x
    while {[lindex $parent $root] != $root} {
        set root [lindex $parent $root]
    }
    while {[lindex $parent $x] != $root} {
        set next [lindex $parent $x]
        lset parent $x $root
        set x $next
    }
    return $root
}

proc guardcheck::Union {parentVar a b} {
    upvar 1 $parentVar parent
    set ra [Find parent $a]
    set rb [Find parent $b]
    if {$ra != $rb} {
        lset parent [expr {max($ra, $rb)}] [expr {min($ra, $rb)}]
    }
}

proc guardcheck::Groups {count pairs} {
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    foreach {i j} $pairs {
        Union parent $i $j
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [Find parent $i] $i
    }
    return [dict values $groups]
}

# NETS
# Returns, for each li1 rectangle, the labels of its net. li1, met1 and met2 are joined
# where shapes overlap or share an edge, and through mcon and via1 overlapping both sides.
proc guardcheck::LabelNets {flat rects} {
    variable labelLayers
    set conductors {li1 met1 met2}
    set offsets [dict create]
    set total 0
    foreach layer $conductors {
        dict set offsets $layer $total
        incr total [llength [dict get $rects $layer inner]]
    }
    set parent {}
    for {set i 0} {$i < $total} {incr i} {
        lappend parent $i
    }

    # Same polygon and touching shapes
    foreach layer $conductors {
        set base [dict get $offsets $layer]
        set previous -1
        set index $base
        foreach owner [dict get $rects $layer owner] {
            if {$owner == $previous} {
                Union parent [expr {$index - 1}] $index
            }
            set previous $owner
            incr index
        }
        foreach {i j} [SelfPairs [dict get $rects $layer inner] touch] {
            Union parent [expr {$base + $i}] [expr {$base + $j}]
        }
    }

    # Vias
    foreach {via lower upper} {mcon li1 met1 via1 met1 met2} {
        set cuts [dict get $rects $via inner]
        set members [dict create]
        foreach layer [list $lower $upper] {
            set base [dict get $offsets $layer]
            foreach {i j} [Pairs $cuts [dict get $rects $layer inner] area] {
                dict lappend members $i [expr {$base + $j}]
            }
        }
        dict for {cut nodes} $members {
            set first [lindex $nodes 0]
            foreach node [lrange $nodes 1 end] {
                Union parent $first $node
            }
        }
    }

    # Labels
    set labels [dict create]
    dict for {layer conductor} $labelLayers {
        set points {}
        set strings {}
        foreach text [dict get $flat texts] {
            lassign $text textLayer x y string
            if {$textLayer eq $layer} {
                lappend points [list $x $y $x $y]
                lappend strings $string
            }
        }
        set base [dict get $offsets $conductor]
        foreach {i j} [Pairs $points [dict get $rects $conductor inner] closed] {
            dict lappend labels [Find parent [expr {$base + $j}]] [lindex $strings $i]
        }
    }

    set result {}
    set count [llength [dict get $rects li1 inner]]
    for {set i 0} {$i < $count} {incr i} {
        set root [Find parent $i]
        if {[dict exists $labels $root]} {
            lappend result [lsort -unique [dict get $labels $root]]
        } else {
            lappend result {}
        }
    }
    return $result
}

# DEVICES
# A device is a connected piece of diff under poly. Its type follows from nwell: a gate
# wholly inside nwell is a pfet, one wholly outside is an nfet, anything else straddles.
proc guardcheck::Devices {rects} {
    set gates [Intersections [dict get $rects diff inner] [dict get $rects poly inner]]
    set inside [dict create]
    foreach {i j} [Pairs $gates [dict get $rects nwell outer] area] {
        dict set inside $i 1
    }
    set remains [dict create]
    set i 0
    foreach pieces [SubtractEach $gates [dict get $rects nwell inner]] {
        if {[llength $pieces]} {
            dict set remains $i 1
        }
        incr i
    }

    set devices {}
    foreach group [Groups [llength $gates] [SelfPairs $gates touch]] {
        set touches 0
        set outside 0
        set box {}
        foreach i $group {
            lassign [lindex $gates $i] x1 y1 x2 y2
            if {$box eq ""} {
                set box [list $x1 $y1 $x2 $y2]
            } else {
                lassign $box bx1 by1 bx2 by2
                set box [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
                    [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
            }
            if {[dict exists $inside $i]} {
                set touches 1
            }
            if {[dict exists $remains $i]} {
                set outside 1
            }
        }
        if {!$touches} {
            set type nfet
        } elseif {!$outside} {
            set type pfet
        } else {
            set type straddle
        }
        lappend devices [list $type $box]
    }
    return [lsort -real -index {1 0} [lsort -real -index {1 1} $devices]]
}

# RINGS
# The barrier of a ring type and supply is tap AND implant AND li1 of a net labelled with
# the supply, AND NOT nwell for p rings, AND nwell for n rings. Each connected piece of
# barrier (corners count) is a component that may enclose devices.
proc guardcheck::Barrier {rects netLabels ring supply} {
    variable ringImplant
    set pieces [Intersections [dict get $rects tap inner] \
        [dict get $rects [dict get $ringImplant $ring] inner]]
    if {$ring eq "p"} {
        set pieces [Subtract $pieces [dict get $rects nwell outer]]
    } else {
        set pieces [Intersections $pieces [dict get $rects nwell inner]]
    }
    set strap {}
    foreach box [dict get $rects li1 inner] labels $netLabels {
        if {$supply in $labels} {
            lappend strap $box
        }
    }
    set barrier {}
    foreach box [Intersections $pieces [Merge $strap]] {
        lassign $box x1 y1 x2 y2
        if {$x1 < $x2 && $y1 < $y2} {
            lappend barrier $box
        }
    }

    set components {}
    set componentOf [dict create]
    foreach group [Groups [llength $barrier] [SelfPairs $barrier closed]] {
        set members {}
        foreach i $group {
            lappend members [lindex $barrier $i]
            dict set componentOf $i [llength $components]
        }
        lappend components [dict create rects $members box [BoundingBox $members] licons {}]
    }

    # Licon centres of each component, once per licon
    set licons [dict get $rects licon inner]
    set seen [dict create]
    foreach {i j} [Pairs $licons $barrier area] {
        set component [dict get $componentOf $j]
        if {[dict exists $seen $component,$i]} {
            continue
        }
        dict set seen $component,$i 1
        lassign [lindex $licons $i] x1 y1 x2 y2
        set centres [dict get [lindex $components $component] licons]
        lappend centres [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
        lset components $component [dict replace [lindex $components $component] licons $centres]
    }
    return $components
}

proc guardcheck::BoundingBox {rects} {
    lassign [lindex $rects 0] xmin ymin xmax ymax
    foreach box $rects {
        lassign $box x1 y1 x2 y2
        set xmin [expr {min($xmin, $x1)}]
        set ymin [expr {min($ymin, $y1)}]
        set xmax [expr {max($xmax, $x2)}]
        set ymax [expr {max($ymax, $y2)}]
    }
    return [list $xmin $ymin $xmax $ymax]
}

# Scan one component in horizontal bands. The free spans of each band are the gaps
# between barrier spans, and free spans of neighbouring bands join where they overlap
# by a positive length, which is a 4-connected walk. Spans joined to the padded border
# are reachable from outside.
proc guardcheck::Sweep {rects} {
    lassign [BoundingBox $rects] xmin ymin xmax ymax
    set xlow [expr {$xmin - 1}]
    set xhigh [expr {$xmax + 1}]
    set ys [list [expr {$ymin - 1}] [expr {$ymax + 1}]]
    foreach box $rects {
        lappend ys [lindex $box 1] [lindex $box 3]
    }
    set ys [lsort -real -unique $ys]
    set sorted [lsort -real -index 1 $rects]
    set bandCount [expr {[llength $ys] - 1}]

    set parent {0}
    set bands {}
    set previous {}
    set next 0
    set active {}
    for {set k 0} {$k < $bandCount} {incr k} {
        set bottom [lindex $ys $k]
        set spans [Advance $sorted next active $bottom]

        # Free spans of this band
        set free {}
        set cursor $xlow
        foreach span [lsort -real -index 0 $spans] {
            lassign $span x1 x2
            if {$x1 > $cursor} {
                set id [llength $parent]
                lappend parent $id
                lappend free $cursor $x1 $id
            }
            set cursor [expr {max($cursor, $x2)}]
        }
        if {$cursor < $xhigh} {
            set id [llength $parent]
            lappend parent $id
            lappend free $cursor $xhigh $id
        }

        # Border and neighbour joins
        foreach {x1 x2 id} $free {
            if {$x1 == $xlow || $x2 == $xhigh || $k == 0 || $k == $bandCount - 1} {
                Union parent 0 $id
            }
        }
        set a 0
        set b 0
        while {$a < [llength $previous] && $b < [llength $free]} {
            lassign [lrange $previous $a $a+2] pa1 pa2 pid
            lassign [lrange $free $b $b+2] fb1 fb2 fid
            if {min($pa2, $fb2) > max($pa1, $fb1)} {
                Union parent $pid $fid
            }
            if {$pa2 < $fb2} {
                incr a 3
            } else {
                incr b 3
            }
        }
        set previous $free
        lappend bands $free
    }

    set outside [Find parent 0]
    set reach {}
    for {set id 0} {$id < [llength $parent]} {incr id} {
        lappend reach [expr {[Find parent $id] == $outside}]
    }
    return [list $ys $bands $reach]
}

proc guardcheck::Enclosed {sweep box} {
    lassign $sweep ys bands reach
    lassign $box gx1 gy1 gx2 gy2
    set k [lsearch -bisect -real $ys $gy1]
    if {$k < 0} {
        return 0
    }
    set any 0
    for {} {$k < [llength $bands] && [lindex $ys $k] < $gy2} {incr k} {
        if {[lindex $ys $k+1] <= $gy1} {
            continue
        }
        foreach {x1 x2 id} [lindex $bands $k] {
            if {$x1 < $gx2 && $x2 > $gx1} {
                if {[lindex $reach $id]} {
                    return 0
                }
                set any 1
            }
        }
    }
    return $any
}

# Sides of the device that no licon of the component faces. A licon faces the side
# whose distance to it is greatest, and a centre on the diagonal of a corner faces
# neither side, so that the corner cuts of one side cannot stand in for the next.
proc guardcheck::MissingSides {component box} {
    lassign $box gx1 gy1 gx2 gy2
    set found [dict create]
    foreach {x y} [dict get $component licons] {
        set left [expr {$gx1 - $x}]
        set right [expr {$x - $gx2}]
        set below [expr {$gy1 - $y}]
        set above [expr {$y - $gy2}]
        if {$left > 0 && $left > max($below, $above)} {
            dict set found left 1
        } elseif {$right > 0 && $right > max($below, $above)} {
            dict set found right 1
        } elseif {$below > 0 && $below > max($left, $right)} {
            dict set found bottom 1
        } elseif {$above > 0 && $above > max($left, $right)} {
            dict set found top 1
        } else {
            continue
        }
        if {[dict size $found] == 4} {
            return {}
        }
    }
    set missing {}
    foreach side {left right bottom top} {
        if {![dict exists $found $side]} {
            lappend missing $side
        }
    }
    return $missing
}

proc guardcheck::Sides {sides} {
    if {[llength $sides] == 1} {
        return [lindex $sides 0]
    }
    return "[join [lrange $sides 0 end-1] {, }] or [lindex $sides end]"
}

# CELL CHECK
proc guardcheck::Where {box scale} {
    lassign $box x1 y1 x2 y2
    format "(%.3f, %.3f) um" [expr {($x1 + $x2) / 2.0 * $scale}] [expr {($y1 + $y2) / 2.0 * $scale}]
}

# Returns the list of reasons the cell fails, empty when it passes.
proc guardcheck::CheckCell {gdsPath entry} {
    variable layers
    variable reportLimit

    set flat [gds::flatten [gds::parse $gdsPath]]
    set scale [dict get $flat umPerDbu]
    set step [expr {max(1.0, 0.02 / $scale)}]
    set rects [dict create]
    dict for {name layer} $layers {
        set layerRects [LayerRects $flat $layer $step]
        if {$name in {diff tap nwell poly psdm nsdm}} {
            dict set layerRects inner [Merge [dict get $layerRects inner]]
            dict set layerRects outer [Merge [dict get $layerRects outer]]
        }
        dict set rects $name $layerRects
    }

    set wanted [dict keys $entry]
    if {[llength $wanted] == 0} {
        return {}
    }
    set devices [Devices $rects]
    set netLabels [LabelNets $flat $rects]
    set known [dict create]
    foreach labels $netLabels {
        foreach label $labels {
            dict set known $label 1
        }
    }

    set reasons {}
    set checked 0
    set barriers [dict create]
    set bins [dict create]
    foreach device $devices {
        lassign $device type box
        set where [Where $box $scale]
        if {$type eq "straddle"} {
            lappend reasons "gate at $where straddles the nwell edge"
            continue
        }
        if {$type ni $wanted} {
            continue
        }
        incr checked
        lassign [dict get $entry $type] ring supply
        set key "$ring $supply"
        if {![dict exists $barriers $key]} {
            set components [Barrier $rects $netLabels $ring $supply]
            dict set barriers $key $components
            set boxes {}
            foreach component $components {
                lappend boxes [dict get $component box]
            }
            dict set bins $key [BoxIndex $boxes]
        }
        set components [dict get $barriers $key]

        # Enclosing components, innermost first
        set candidates {}
        lassign $box gx1 gy1 gx2 gy2
        foreach index [BoxLookup [dict get $bins $key] \
                [expr {($gx1 + $gx2) / 2.0}] [expr {($gy1 + $gy2) / 2.0}]] {
            lassign [dict get [lindex $components $index] box] cx1 cy1 cx2 cy2
            if {$cx1 < $gx1 && $cy1 < $gy1 && $cx2 > $gx2 && $cy2 > $gy2} {
                lappend candidates [list [expr {($cx2 - $cx1) * ($cy2 - $cy1)}] $index]
            }
        }
        set fault "is not enclosed by a closed $ring ring strapped to $supply"
        if {![dict exists $known $supply]} {
            append fault " (no li1 net reaches a $supply label)"
        }
        foreach candidate [lsort -real -index 0 $candidates] {
            set index [lindex $candidate 1]
            set component [lindex $components $index]
            if {![dict exists $component sweep]} {
                dict set component sweep [Sweep [dict get $component rects]]
                lset components $index $component
                dict set barriers $key $components
            }
            if {![Enclosed [dict get $component sweep] $box]} {
                continue
            }
            set missing [MissingSides $component $box]
            if {[llength $missing] == 0} {
                set fault ""
                break
            }
            set fault "has no licon on its $ring ring on $supply at the [Sides $missing] side"
        }
        if {$fault ne ""} {
            lappend reasons "$type at $where $fault"
        }
    }
    if {$checked == 0 && [llength $reasons] == 0} {
        lappend reasons "no [join $wanted { or }] found in the layout"
    }
    if {[llength $reasons] > $reportLimit} {
        set extra [expr {[llength $reasons] - $reportLimit}]
        set reasons [lrange $reasons 0 [expr {$reportLimit - 1}]]
        lappend reasons "$extra more faults"
    }
    return $reasons
}

# INSTANCE FILES
proc guardcheck::ParseInstance {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set pattern [string map [list WORD {[^\s{}\[\]$;"\\]+}] \
        {^\s*tdlib::emit\s+(WORD)\s+(WORD)(?:\s|$)}]
    set matches [regexp -all -inline -line $pattern $text]
    if {[llength $matches] == 0} {
        error "no tdlib::emit line in $path"
    }
    if {[llength $matches] > 3} {
        error "more than one tdlib::emit line in $path"
    }
    lassign $matches line name kind
    if {$name ne [file rootname [file tail $path]]} {
        error "$path emits $name, expected [file rootname [file tail $path]]"
    }
    return [list $name $kind]
}

# MAIN
proc guardcheck::Usage {} {
    puts stderr "usage: tclsh tools/guardcheck.tcl ?-cells DIR? ?-gds DIR? ?-table FILE?"
    return 1
}

proc guardcheck::main {arguments} {
    variable root
    variable table
    set options [dict create \
        -cells [file join $root cells] \
        -gds [file join $root build gds] \
        -table [file join $root tools guard_rings.tcl]]
    if {[llength $arguments] % 2} {
        return [Usage]
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            return [Usage]
        }
        dict set options $option $value
    }
    set cells [dict get $options -cells]
    set gdsDir [dict get $options -gds]
    set tablePath [dict get $options -table]

    if {[catch {LoadTable $tablePath} message]} {
        puts "FAIL: table $tablePath: $message"
        return 1
    }
    if {![file isdirectory $cells]} {
        puts "FAIL: no cells folder $cells"
        return 1
    }
    set files [lsort [glob -nocomplain -types f -directory $cells *.tcl]]
    if {[llength $files] == 0} {
        puts "FAIL: no instance files in $cells"
        puts "guardcheck: 0 cells checked"
        return 1
    }

    set passed 0
    set failed 0
    foreach file $files {
        set name [file rootname [file tail $file]]
        set reasons {}
        if {[catch {ParseInstance $file} parsed]} {
            set reasons [list $parsed]
        } else {
            lassign $parsed name kind
            set gdsPath [file join $gdsDir $name.gds]
            if {![dict exists $table $kind]} {
                set reasons [list "no table entry for kind $kind"]
            } elseif {![file exists $gdsPath]} {
                set reasons [list "no GDS file $gdsPath"]
            } elseif {[catch {CheckCell $gdsPath [dict get $table $kind]} result options]} {
                if {[lindex [dict get $options -errorcode] 0] ne "GDS"} {
                    set result "check error: $result"
                }
                set reasons [list $result]
            } else {
                set reasons $result
            }
        }
        if {[llength $reasons] == 0} {
            puts "pass $name"
            incr passed
        } else {
            puts "FAIL $name: [join $reasons {; }]"
            incr failed
        }
    }
    set count [expr {$passed + $failed}]
    puts "guardcheck: $count [expr {$count == 1 ? "cell" : "cells"}] checked, $passed clean, $failed failed"
    return [expr {$failed > 0 || $passed == 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [guardcheck::main $::argv]
}
