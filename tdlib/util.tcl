namespace eval tdlib {
    # KIT LIMITS
    # The kit's generator draws W and L on 0.01 um, so device sizes keep that
    # grid and every other dimension the 5 nm manufacturing grid.
    variable kits {
        sky130A {
            grid 0.005
            device_grid 0.01
            nfet {wmin 0.42 wmax 20 lmin 0.15 lmax 5 model sky130_fd_pr__nfet_01v8}
            pfet {wmin 0.42 wmax 20 lmin 0.15 lmax 5 model sky130_fd_pr__pfet_01v8}
        }
    }
    # RING CLEARANCES
    # Device to ring inner edge, ring width, and n-well to the p ring below it.
    variable rings {clearance 0.3 ring 0.17 well_gap 0.5}
    variable build build
    variable magdir build/mag
    variable per_um 200
}

proc tdlib::fail {name reason} {
    return -code error -errorcode [list TDLIB $name] "tdlib: $name: $reason"
}

# Exact for plain decimals, so a size a fraction of a nanometre off the grid
# is refused rather than rounded by a tolerance.
proc tdlib::on_grid {value grid} {
    set picometres {}
    foreach number [list $value $grid] {
        regexp {^([0-9]+)(?:\.([0-9]*))?$} $number -> whole fraction
        set fraction [string trimright $fraction 0]
        if {[string length $fraction] > 6} {
            return 0
        }
        lappend picometres [expr {[scan $whole %d] * 1000000 + [scan [string range ${fraction}000000 0 5] %d]}]
    }
    lassign $picometres value grid
    expr {$value % $grid == 0}
}

proc tdlib::kit_limits {kit} {
    variable kits
    dict get $kits $kit
}

# PARAMETER CHECK
# Each generator gives a rule a parameter: width DEVICE, length DEVICE,
# dimension MIN MAX, choice {VALUES}, count MAX, pair MAX or kit. A width
# rule of width DEVICE same also takes the word same, which the generator
# reads as another width of its own. A default without a rule is an error of
# ours. A generator may also have a refuse proc, which sees the merged
# parameters and fails on a combination it cannot build.
proc tdlib::check {name params} {
    variable kits
    if {[namespace which -command ${name}::defaults] eq ""} {
        fail $name "no such generator"
    }
    if {[catch {llength $params} length] || $length % 2} {
        fail $name "parameters are not a list of key value pairs"
    }
    set defaults [${name}::defaults]
    set rules [${name}::rules]
    set given [dict create]
    foreach {key value} $params {
        if {![dict exists $defaults $key]} {
            fail $name "unknown parameter $key"
        }
        if {[dict exists $given $key]} {
            fail $name "parameter $key is given twice"
        }
        dict set given $key $value
    }
    set merged [dict merge $defaults $given]

    set kit [dict get $merged kit]
    if {![dict exists $kits $kit]} {
        fail $name "unknown kit $kit"
    }
    set limits [dict get $kits $kit]

    dict for {key value} $merged {
        if {![dict exists $rules $key]} {
            fail $name "parameter $key has no rule"
        }
        lassign [dict get $rules $key] kind argument maximum
        if {$kind eq "width" && $maximum eq "same" && $value eq "same"} {
            continue
        }
        switch -- $kind {
            width - length - dimension {
                if {![regexp {^(0|[1-9][0-9]*)(\.[0-9]+)?$} $value]} {
                    fail $name "$key $value is not a plain decimal number of um"
                }
                if {$kind eq "dimension"} {
                    set minimum $argument
                    set what "the least of $minimum um"
                    set top "the most of $maximum um"
                    set grid [dict get $limits grid]
                    set which "the $grid um grid"
                } else {
                    set bound [expr {$kind eq "width" ? "w" : "l"}]
                    set minimum [dict get $limits $argument ${bound}min]
                    set maximum [dict get $limits $argument ${bound}max]
                    set what "the $argument minimum of $minimum um"
                    set top "the $argument maximum of $maximum um"
                    set grid [dict get $limits device_grid]
                    set which "the $grid um grid of device sizes"
                }
                if {$value < $minimum - 1e-9} {
                    fail $name "$key $value is under $what"
                }
                if {$value > $maximum + 1e-9} {
                    fail $name "$key $value is over $top"
                }
                if {![on_grid $value $grid]} {
                    fail $name "$key $value is off $which"
                }
            }
            choice {
                if {$value ni $argument} {
                    fail $name "$key must be one of [join $argument {, }], not $value"
                }
            }
            count - pair {
                if {![regexp {^[1-9][0-9]*$} $value]} {
                    fail $name "$key $value is not a positive whole number"
                }
                if {$value > $argument} {
                    fail $name "$key $value is over the most of $argument"
                }
                if {$kind eq "pair" && $value % 2} {
                    fail $name "$key $value is odd where a pair is needed"
                }
            }
            kit {}
            default {
                fail $name "parameter $key has an unknown rule $kind"
            }
        }
    }
    if {[namespace which -command ${name}::refuse] ne ""} {
        ${name}::refuse $merged
    }
    return $merged
}

# SPICE HELPERS
proc tdlib::mos {name drain gate source body type w l kit} {
    set model [dict get [kit_limits $kit] $type model]
    format "X%s %s %s %s %s %s w=%g l=%g" $name $drain $gate $source $body $model $w $l
}

proc tdlib::subckt {cell ports lines} {
    join [list ".subckt $cell [join $ports]" {*}$lines ".ends $cell"] \n
}

# MAGIC HELPERS
# Coordinates are um; Magic works in internal units of 5 nm after the kit's scalegrid.
proc tdlib::internal {um} {
    variable per_um
    expr {int(round($um * $per_um))}
}

proc tdlib::box {x1 y1 x2 y2} {
    magic::box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
}

proc tdlib::rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    magic::paint $layer
}

proc tdlib::port {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    magic::label $name c $layer
    magic::port make $index
}

proc tdlib::grow {rectangle dx {dy {}}} {
    if {$dy eq ""} {set dy $dx}
    lassign $rectangle x1 y1 x2 y2
    list [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}

proc tdlib::shift {rectangle dx dy} {
    lassign $rectangle x1 y1 x2 y2
    list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}

proc tdlib::bounds {rectangles} {
    set x1 Inf; set y1 Inf; set x2 -Inf; set y2 -Inf
    foreach r $rectangles {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    list $x1 $y1 $x2 $y2
}

proc tdlib::touches {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}
}

# Rectangles of a .mag file by layer, in um.
proc tdlib::read_mag {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set unit 0.01
    set layer ""
    set shapes [dict create]
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    return $shapes
}

# KIT DEVICES
# The kit's generator draws the device as a subcell about its own origin. Its
# contacts are read back from the saved cell, so the wiring follows whatever
# the generator drew: source is the left diffusion contact, drain the right one.
# The core box leaves out the device's own n-well, which pfets in one well share.
proc tdlib::device {type w l args} {
    variable magdir
    set def [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $w l $l nf 1 m 1 guard 0 {*}$args]
    set folder $magdir
    file mkdir $folder
    magic::cellname filepath $def [file normalize $folder]
    magic::writeall force $def
    set shapes [read_mag [file join $folder $def.mag]]

    set everything {}
    set core {}
    dict for {layer rectangles} $shapes {
        if {$layer ni {checkpaint properties labels end}} {
            lappend everything {*}$rectangles
            if {$layer ne "nwell"} {
                lappend core {*}$rectangles
            }
        }
    }
    set metal [dict get $shapes metal1]
    set diffc [lsort -real -index 0 [dict get $shapes [string index $type 0]diffc]]
    set gates {}
    foreach contact [dict get $shapes polycont] {
        lappend gates [metal_over $contact $metal]
    }
    dict create def $def type $type w $w l $l bbox [bounds $everything] core [bounds $core] \
        source [metal_over [lindex $diffc 0] $metal] \
        drain [metal_over [lindex $diffc end] $metal] \
        gates $gates
}

proc tdlib::metal_over {contact metal} {
    set pieces [list $contact]
    foreach r $metal {
        if {[touches $r $contact]} {lappend pieces $r}
    }
    bounds $pieces
}

# Places a device made by tdlib::device with its origin at x y and returns its
# geometry moved there.
proc tdlib::place {instance device x y} {
    box 0 0 0 0
    magic::getcell [dict get $device def] child 0 0 parent [internal $x]i [internal $y]i
    magic::identify $instance
    magic::select clear
    set placed $device
    foreach key {bbox core source drain} {
        dict set placed $key [shift [dict get $device $key] $x $y]
    }
    set gates {}
    foreach gate [dict get $device gates] {
        lappend gates [shift $gate $x $y]
    }
    dict set placed gates $gates
    return $placed
}

# EMIT
proc tdlib::emit {cell generator params} {
    variable build
    variable magdir
    set params [check $generator $params]
    set kit [dict get $params kit]
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) $kit]]} {
        fail $generator "kit $kit is not installed under PDK_ROOT"
    }

    file mkdir [file join $build spice]
    set file [open [file join $build spice $cell.spice] w]
    puts $file "* $cell, written by tdlib::${generator}::spice"
    puts $file [${generator}::spice $cell $params]
    close $file

    if {[info commands ::magic::gencell_makecell] eq ""} {
        return
    }
    # Each cell keeps its own copies of the kit's devices, so parallel builds
    # never read a device file that another one is writing.
    set magdir [file join $build mag $cell]
    file mkdir $magdir [file join $build gds]
    magic::cellname create $cell
    magic::load $cell -silent
    ${generator}::layout $cell $params
    magic::select clear
    magic::cellname filepath $cell [file normalize $magdir]
    magic::writeall force
    magic::gds write [file join $build gds $cell.gds]
}

# LAYOUT HELPERS
proc tdlib::snap {value} {
    expr {round($value * 200) / 200.0}
}

proc tdlib::up {value} {
    expr {ceil($value * 200 - 1e-6) / 200.0}
}

proc tdlib::down {value} {
    expr {floor($value * 200 + 1e-6) / 200.0}
}

proc tdlib::half {device} {
    lassign [dict get $device core] x1 y1 x2 y2
    expr {($x2 - $x1) / 2.0}
}

proc tdlib::gate_half {device} {
    lassign [lindex [dict get $device gates] 0] x1 y1 x2 y2
    expr {($x2 - $x1) / 2.0}
}

proc tdlib::centre {rectangle} {
    lassign $rectangle x1 y1 x2 y2
    snap [expr {($x1 + $x2) / 2.0}]
}

# The inner contact of a placed device faces the centre line. Devices are
# symmetric about their gate, so the left half uses them unmirrored.
proc tdlib::contact {placed side facing} {
    if {($side < 0) == ($facing eq "inner")} {
        dict get $placed drain
    } else {
        dict get $placed source
    }
}

# Metal1 over the gate pad and the bottom or top of both contacts, which ties
# a dummy's gate to its source and drain.
proc tdlib::tie {placed} {
    lassign [lindex [dict get $placed gates] 0] gx1 gy1 gx2 gy2
    lassign [dict get $placed source] sx1 sy1 sx2 sy2
    lassign [dict get $placed drain] dx1 dy1 dx2 dy2
    if {$gy2 < $sy1} {
        tdlib::rect metal1 $sx1 $gy1 $dx2 [expr {$sy1 + 0.1}]
    } else {
        tdlib::rect metal1 $sx1 [expr {$sy2 - 0.1}] $dx2 $gy2
    }
}

# Via1 with its landings. Each landing is 0.32 um long in one direction,
# because the kit asks 0.085 um of metal on one pair of opposite sides.
proc tdlib::via {x y} {
    tdlib::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    tdlib::rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    tdlib::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Via2 with its landings, the metal2 one reaching 0.085 um past the cut at
# the two ends of a track.
proc tdlib::via2 {x y} {
    tdlib::rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    tdlib::rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    tdlib::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Two metal2 tracks that swap levels at the centre line. The first net runs
# on the upper track left of the line and on the lower one right of it, and
# the second net the other way round, so each net has half its length on
# either level. The upper track reaches upper_reach from the line and the
# lower one lower_reach. Returns the via2 centres.
#
# The first net steps down in metal2 on the line and the second passes over
# it in metal3. The step is 0.32 um wide rather than minimum width, because
# its extra edge about matches what the metal3 adds to the second net
# against VGND. The metal3 crosses at the middle of the two levels, or along
# the lower or upper one where another twist stands close to it.
proc tdlib::twist {levels upper_reach {lower_reach {}} {bar middle}} {
    if {$lower_reach eq ""} {
        set lower_reach $upper_reach
    }
    lassign $levels upper lower
    set middle [snap [expr {($upper + $lower) / 2.0}]]

    # FIRST NET
    tdlib::rect metal2 [expr {-$upper_reach - 0.13}] [expr {$upper - 0.13}] 0.16 [expr {$upper + 0.13}]
    tdlib::rect metal2 -0.16 [expr {$lower - 0.13}] 0.16 [expr {$upper + 0.13}]
    tdlib::rect metal2 -0.16 [expr {$lower - 0.13}] [expr {$lower_reach + 0.13}] [expr {$lower + 0.13}]

    # SECOND NET
    tdlib::rect metal2 [expr {-$lower_reach - 0.13}] [expr {$lower - 0.13}] -0.3 [expr {$lower + 0.13}]
    tdlib::rect metal2 0.3 [expr {$upper - 0.13}] [expr {$upper_reach + 0.13}] [expr {$upper + 0.13}]
    switch -- $bar {
        middle {
            tdlib::rect metal3 -0.65 [expr {$lower - 0.165}] -0.32 [expr {$middle + 0.15}]
            tdlib::rect metal3 -0.65 [expr {$middle - 0.15}] 0.65 [expr {$middle + 0.15}]
            tdlib::rect metal3 0.32 [expr {$middle - 0.15}] 0.65 [expr {$upper + 0.165}]
        }
        lower {
            tdlib::rect metal3 -0.65 [expr {$lower - 0.165}] 0.65 [expr {$lower + 0.165}]
            tdlib::rect metal3 0.32 [expr {$lower - 0.165}] 0.65 [expr {$upper + 0.165}]
        }
        upper {
            tdlib::rect metal3 -0.65 [expr {$lower - 0.165}] -0.32 [expr {$upper + 0.165}]
            tdlib::rect metal3 -0.65 [expr {$upper - 0.165}] 0.65 [expr {$upper + 0.165}]
        }
    }
    list -0.485 $lower 0.485 $upper
}
