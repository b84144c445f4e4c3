namespace eval pairsym {
    variable relative 0.02
    variable floor 0.05   ;# fF

    # PAIR TABLES
    # Each cell names the suffixes of its two halves, its ports, the port
    # pairs (first half first) and the nets that must be there.
    variable tables {
        vtc_pair {
            suffixes {_p _n}
            ports {VINP VINN VBIAS CLK EN START STOP VPWR VGND VPB}
            fixed {START STOP VINP VINN}
            required {tail_p ramp_p foot_p sharp_p mid_p START VINP}
        }
        saff {
            suffixes {_d _c}
            ports {D CLK Q QB VPWR VGND VPB}
            fixed {D CLK Q QB}
            required {out_d x_d won_d stack_d D Q}
        }
    }
    variable table [dict get $tables vtc_pair]
}

# NETLIST READER
# Returns the capacitance between every two nets in fF, keyed by the two
# names in sorted order, for one subcircuit or for the top level.
proc pairsym::read_netlist {path {cell ""}} {
    if {![file readable $path]} {
        error "pair_symmetry: no netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # Continuation lines are joined first, so line numbers refer to the card.
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "pair_symmetry: $path line $number: continuation with nothing to continue"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        lappend cards [list $number $line]
    }

    set groups [dict create]
    set current ""
    foreach card $cards {
        lassign $card number line
        set where "$path line $number"
        if {[catch {llength $line} count]} {
            error "pair_symmetry: $where: cannot read \"$line\""
        }
        set first [string tolower [string index $line 0]]
        switch -- $first {
            . {
                set keyword [string tolower [lindex $line 0]]
                if {$keyword eq ".subckt"} {
                    if {$current ne "" || $count < 2} {
                        error "pair_symmetry: $where: cannot read \"$line\""
                    }
                    set current [lindex $line 1]
                    dict set groups $current {}
                } elseif {$keyword eq ".ends"} {
                    if {$current eq ""} {
                        error "pair_symmetry: $where: .ends without .subckt"
                    }
                    set current ""
                }
            }
            c {
                if {$count != 4} {
                    error "pair_symmetry: $where: cannot read \"$line\""
                }
                lassign $line name a b value
                set a [canonical $a]
                set b [canonical $b]
                set farad [value $value]
                if {$farad eq ""} {
                    error "pair_symmetry: $where: \"$value\" is not a capacitance"
                }
                if {$a eq $b} {
                    continue
                }
                set key [lsort [list $a $b]]
                if {![dict exists $groups $current]} {
                    dict set groups $current {}
                }
                set caps [dict get $groups $current]
                dict set caps $key [expr {([dict exists $caps $key] ? [dict get $caps $key] : 0) + 1e15 * $farad}]
                dict set groups $current $caps
            }
            x - m - d {}
            r {
                error "pair_symmetry: $where: a resistor splits its net, extract without wire resistance"
            }
            default {
                error "pair_symmetry: $where: cannot read \"$line\""
            }
        }
    }
    if {$current ne ""} {
        error "pair_symmetry: $path: .subckt $current has no .ends"
    }

    if {$cell ne ""} {
        if {![dict exists $groups $cell]} {
            error "pair_symmetry: $path has no subcircuit $cell"
        }
        return [dict get $groups $cell]
    }
    set holding [dict filter $groups script {name caps} {expr {[dict size $caps] > 0}}]
    if {[dict size $holding] == 0} {
        error "pair_symmetry: $path holds no capacitors"
    }
    if {[dict size $holding] > 1} {
        error "pair_symmetry: $path holds capacitors in [dict size $holding] subcircuits, name one with -cell"
    }
    lindex [dict values $holding] 0
}

# SPICE ignores case, so a port name is compared in capitals and every other
# net in small letters, as the generator writes them.
proc pairsym::canonical {net} {
    variable table
    set upper [string toupper $net]
    if {$upper in [dict get $table ports]} {
        return $upper
    }
    string tolower $net
}

# SPICE numbers with an optional scale and unit (1.2e-15, 1.2f, 1.2fF)
proc pairsym::value {text} {
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?f?$}
    if {![regexp -nocase $pattern $text -> number scale]} {
        return ""
    }
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set factor [expr {$scale eq "" ? 1.0 : [dict get $scales [string tolower $scale]]}]
    expr {$number * $factor}
}

# PAIRS
# The second half has the names of the first, with its own suffix and the
# other port of each port pair (for vtc_pair _n for _p, STOP for START and
# VINN for VINP). Any other net stands for itself on both sides.
proc pairsym::partner {net} {
    variable table
    set fixed [dict get $table fixed]
    set fixed [concat $fixed [lreverse $fixed]]
    if {[dict exists $fixed $net]} {
        return [dict get $fixed $net]
    }
    lassign [dict get $table suffixes] first second
    foreach {from to} [list $first $second $second $first] {
        if {[string match *$from $net]} {
            return [string range $net 0 end-[string length $from]]$to
        }
    }
    return $net
}

# Every net with a partner needs it, and the required nets must all be
# there. Returns the pairs found, P first, and the nets missing.
proc pairsym::pairs {caps} {
    variable table
    set nets [lsort -unique [concat {*}[dict keys $caps]]]
    set candidates [dict get $table required]
    set first [lindex [dict get $table suffixes] 0]
    set leaders [dict keys [dict get $table fixed]]
    foreach net $nets {
        if {[string match *$first $net] || $net in $leaders} {
            lappend candidates $net
        } elseif {[partner $net] ne $net} {
            lappend candidates [partner $net]
        }
    }
    set found {}
    set missing {}
    foreach p [lsort -unique $candidates] {
        set n [partner $p]
        foreach net [list $p $n] {
            if {$net ni $nets} {
                lappend missing $net
            }
        }
        if {$p in $nets && $n in $nets} {
            lappend found $p $n
        }
    }
    list $found $missing
}

proc pairsym::coupling {caps a b} {
    set key [lsort [list $a $b]]
    expr {[dict exists $caps $key] ? [dict get $caps $key] : 0.0}
}

# COMPARISON
# Each net of a pair is compared with its partner against the same third net.
# A third net that belongs to a pair stands for its own partner on the other
# side, so tail_p to ramp_n is compared with tail_n to ramp_p. The totals of
# the two nets are compared as well, in a row with an empty third net, so
# that many differences under the limit cannot add up unseen. Rows are
# {net partner third across value partner_value limit}.
proc pairsym::compare {caps pairs} {
    variable relative
    variable floor
    set rows {}
    foreach {p n} $pairs {
        set thirds {}
        foreach key [dict keys $caps] {
            lassign $key a b
            foreach {net other} [list $a $b $b $a] {
                if {$net eq $p} {
                    lappend thirds $other
                } elseif {$net eq $n} {
                    lappend thirds [partner $other]
                }
            }
        }
        foreach third [lsort -unique $thirds] {
            if {$third eq $p || $third eq $n} {
                continue
            }
            set across [partner $third]
            set left [coupling $caps $p $third]
            set right [coupling $caps $n $across]
            set limit [expr {max($floor, $relative * max(abs($left), abs($right)))}]
            lappend rows [list $p $n $third $across $left $right $limit]
        }

        set left 0.0
        set right 0.0
        dict for {key value} $caps {
            if {$p in $key} {set left [expr {$left + $value}]}
            if {$n in $key} {set right [expr {$right + $value}]}
        }
        set limit [expr {max($floor, $relative * max(abs($left), abs($right)))}]
        lappend rows [list $p $n "" "" $left $right $limit]
    }
    return $rows
}

# The small margin keeps a difference of exactly the limit inside it after
# the sums in floating point.
proc pairsym::outside {row} {
    lassign $row p n third across left right limit
    expr {abs($left - $right) > $limit + 1e-9}
}

proc pairsym::describe {row} {
    lassign $row p n third across left right limit
    if {$third eq ""} {
        set what "$p and $n in total"
    } elseif {$third eq $across} {
        set what "$p and $n to $third"
    } else {
        set what "$p to $third and $n to $across"
    }
    format "%s: %.4f and %.4f fF, %.4f apart, limit %.4f" $what $left $right [expr {abs($left - $right)}] $limit
}

# MAIN
proc pairsym::main {arguments} {
    variable tables
    variable table
    set usage "usage: tclsh tools/pair_symmetry.tcl ?-cell NAME? ?-pairs [join [dict keys $tables] |]? ?-table? NETLIST"
    set cell ""
    set listing 0
    set path ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -cell {
                if {![llength $arguments]} {
                    puts stderr $usage
                    return 2
                }
                set arguments [lassign $arguments cell]
            }
            -pairs {
                set arguments [lassign $arguments kind]
                if {![dict exists $tables $kind]} {
                    puts stderr $usage
                    return 2
                }
                set table [dict get $tables $kind]
            }
            -table {set listing 1}
            default {
                if {$path ne "" || [string index $word 0] eq "-"} {
                    puts stderr $usage
                    return 2
                }
                set path $word
            }
        }
    }
    if {$path eq ""} {
        puts stderr $usage
        return 2
    }

    if {[catch {read_netlist $path $cell} caps]} {
        puts "FAIL $caps"
        return 2
    }
    lassign [pairs $caps] found missing
    set rows [compare $caps $found]
    set failed 0
    foreach row $rows {
        if {[outside $row]} {
            puts "FAIL [describe $row]"
            incr failed
        } elseif {$listing} {
            puts "pass [describe $row]"
        }
    }
    foreach net $missing {
        puts "FAIL $net is missing"
    }
    variable relative
    variable floor
    set count [llength $missing]
    puts [format "pair_symmetry: %d pairs, %d comparisons, %d outside %g %% or %g fF, %d %s missing" \
        [expr {[llength $found] / 2}] [llength $rows] $failed [expr {100 * $relative}] $floor \
        $count [expr {$count == 1 ? "net" : "nets"}]]
    expr {$failed || [llength $missing] ? 1 : 0}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [pairsym::main $::argv]
}
