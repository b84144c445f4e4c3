namespace eval gds {
    # RECORD TYPES
    # Each known record type maps to its name and the data type it must carry.
    variable records {
        0x00 {HEADER 2}       0x01 {BGNLIB 2}       0x02 {LIBNAME 6}
        0x03 {UNITS 5}        0x04 {ENDLIB 0}       0x05 {BGNSTR 2}
        0x06 {STRNAME 6}      0x07 {ENDSTR 0}       0x08 {BOUNDARY 0}
        0x09 {PATH 0}         0x0a {SREF 0}         0x0b {AREF 0}
        0x0c {TEXT 0}         0x0d {LAYER 2}        0x0e {DATATYPE 2}
        0x0f {WIDTH 3}        0x10 {XY 3}           0x11 {ENDEL 0}
        0x12 {SNAME 6}        0x13 {COLROW 2}       0x15 {NODE 0}
        0x16 {TEXTTYPE 2}     0x17 {PRESENTATION 1} 0x19 {STRING 6}
        0x1a {STRANS 1}       0x1b {MAG 5}          0x1c {ANGLE 5}
        0x1f {REFLIBS 6}      0x20 {FONTS 6}        0x21 {PATHTYPE 2}
        0x22 {GENERATIONS 2}  0x23 {ATTRTABLE 6}    0x26 {ELFLAGS 1}
        0x2a {NODETYPE 2}     0x2b {PROPATTR 2}     0x2c {PROPVALUE 6}
        0x2d {BOX 0}          0x2e {BOXTYPE 2}      0x2f {PLEX 3}
        0x30 {BGNEXTN 3}      0x31 {ENDEXTN 3}      0x32 {TAPENUM 2}
        0x33 {TAPECODE 2}     0x34 {STRCLASS 1}     0x36 {FORMAT 2}
        0x37 {MASK 6}         0x38 {ENDMASKS 0}     0x39 {LIBDIRSIZE 2}
        0x3a {SRFNAME 6}      0x3b {LIBSECUR 2}
    }
    variable recordInfo
    foreach {code info} $records {
        set recordInfo([expr {$code}]) $info
    }
    unset code info
}

proc gds::Fail {path message} {
    return -code error -errorcode {GDS FORMAT} "$path: $message"
}

# REAL NUMBERS
# GDSII reals are excess-64 base-16 with a 56-bit mantissa, not IEEE.
proc gds::Real8 {data offset} {
    binary scan $data @${offset}Wu word
    set negative [expr {$word >> 63}]
    set exponent [expr {(($word >> 56) & 0x7f) - 64}]
    set mantissa [expr {$word & 0x00ffffffffffffff}]
    set value [expr {double($mantissa) / 72057594037927936.0 * pow(16.0, $exponent)}]
    if {$negative} {
        set value [expr {-$value}]
    }
    return $value
}

# STREAM PARSER
proc gds::parse {path} {
    variable recordInfo

    if {![file exists $path]} {
        Fail $path "no such file"
    }
    if {![file isfile $path]} {
        Fail $path "not a regular file"
    }
    set chan [open $path rb]
    set data [::read $chan]
    close $chan
    set end [string length $data]
    if {$end == 0} {
        Fail $path "file is empty"
    }

    set units {}
    set structures [dict create]
    set order {}
    set structure ""
    set element ""
    set state header
    set pos 0

    while {1} {
        if {$pos + 4 > $end} {
            Fail $path "truncated: file ends at byte $end without ENDLIB"
        }
        binary scan $data @${pos}Sucucu length type dtype
        if {$length < 4 || $length % 2} {
            Fail $path "garbled: record length $length at byte $pos"
        }
        if {$pos + $length > $end} {
            Fail $path "truncated: record at byte $pos needs $length bytes, file ends at byte $end"
        }
        if {![info exists recordInfo($type)]} {
            Fail $path [format "garbled: unknown record type 0x%02x at byte %d" $type $pos]
        }
        lassign $recordInfo($type) name wantType
        if {$dtype != $wantType} {
            Fail $path "garbled: $name record at byte $pos has data type $dtype, expected $wantType"
        }

        # Decode payload
        set count [expr {$length - 4}]
        set start [expr {$pos + 4}]
        switch -- $dtype {
            0 {
                if {$count != 0} {
                    Fail $path "garbled: $name record at byte $pos carries data"
                }
                set value {}
            }
            1 - 2 {
                if {$count % 2} {
                    Fail $path "garbled: odd length in $name record at byte $pos"
                }
                binary scan $data @${start}S[expr {$count / 2}] value
                if {$dtype == 1} {
                    set value [expr {[lindex $value 0] & 0xffff}]
                }
            }
            3 {
                if {$count % 4} {
                    Fail $path "garbled: length of $name record at byte $pos is no multiple of 4"
                }
                binary scan $data @${start}I[expr {$count / 4}] value
            }
            5 {
                if {$count % 8} {
                    Fail $path "garbled: length of $name record at byte $pos is no multiple of 8"
                }
                set value {}
                for {set offset $start} {$offset < $start + $count} {incr offset 8} {
                    lappend value [Real8 $data $offset]
                }
            }
            6 {
                binary scan $data @${start}a$count value
                set value [string trimright $value "\0"]
            }
        }
        if {$dtype != 0 && $count == 0} {
            Fail $path "garbled: empty $name record at byte $pos"
        }
        set at $pos
        incr pos $length

        # Library level
        switch -- $state {
            header {
                if {$name ne "HEADER"} {
                    Fail $path "not a GDSII stream: first record is $name, not HEADER"
                }
                set state library
                continue
            }
            library {
                switch -- $name {
                    BGNLIB - LIBNAME - REFLIBS - FONTS - ATTRTABLE - GENERATIONS -
                    FORMAT - MASK - ENDMASKS - LIBDIRSIZE - SRFNAME - LIBSECUR {
                        continue
                    }
                    UNITS {
                        if {[llength $value] != 2} {
                            Fail $path "garbled: UNITS record at byte $at"
                        }
                        set units $value
                        continue
                    }
                    BGNSTR {
                        if {$units eq ""} {
                            Fail $path "structure before UNITS record at byte $at"
                        }
                        set state strname
                        continue
                    }
                    ENDLIB {
                        if {$units eq ""} {
                            Fail $path "library has no UNITS record"
                        }
                        set tail [string range $data $pos end]
                        if {[string trimright $tail "\0"] ne ""} {
                            Fail $path "garbled: data after ENDLIB at byte $pos"
                        }
                        break
                    }
                }
                Fail $path "garbled: unexpected $name record at byte $at"
            }
            strname {
                if {$name ne "STRNAME" || $value eq ""} {
                    Fail $path "garbled: BGNSTR at byte $at is not followed by STRNAME"
                }
                if {[dict exists $structures $value]} {
                    Fail $path "structure $value is defined twice"
                }
                set structure $value
                set shapes {}
                set texts {}
                set refs {}
                set state structure
                continue
            }
            structure {
                switch -- $name {
                    STRCLASS {
                        continue
                    }
                    ENDSTR {
                        dict set structures $structure [dict create \
                            shapes $shapes texts $texts refs $refs]
                        lappend order $structure
                        set state library
                        continue
                    }
                    BOUNDARY - PATH - SREF - AREF - TEXT - NODE - BOX {
                        set element [dict create kind $name at $at]
                        set state element
                        continue
                    }
                }
                Fail $path "garbled: unexpected $name record at byte $at in structure $structure"
            }
            element {
                switch -- $name {
                    ENDEL {
                        Element $path $structure $element shapes texts refs
                        set state structure
                        continue
                    }
                    LAYER - DATATYPE - TEXTTYPE - XY - WIDTH - PATHTYPE - BGNEXTN -
                    ENDEXTN - SNAME - COLROW - STRANS - MAG - ANGLE - STRING -
                    PRESENTATION - ELFLAGS - PLEX - PROPATTR - PROPVALUE - NODETYPE -
                    BOXTYPE {
                        if {[dict exists $element $name] && $name ni {PROPATTR PROPVALUE}} {
                            Fail $path "garbled: second $name record at byte $at"
                        }
                        dict set element $name $value
                        continue
                    }
                }
                Fail $path "garbled: unexpected $name record at byte $at in an element of $structure"
            }
        }
    }

    lassign $units userPerDbu metersPerDbu
    if {!($metersPerDbu > 0) || !($userPerDbu > 0)} {
        Fail $path "UNITS record holds a non-positive value"
    }
    return [dict create path $path structures $structures order $order \
        umPerDbu [expr {$metersPerDbu * 1e6}]]
}

# ELEMENTS
proc gds::Element {path structure element shapesVar textsVar refsVar} {
    upvar 1 $shapesVar shapes $textsVar texts $refsVar refs
    set kind [dict get $element kind]
    set where "$kind at byte [dict get $element at] in structure $structure"
    foreach {field kinds} {
        LAYER {BOUNDARY PATH TEXT} DATATYPE {BOUNDARY PATH} TEXTTYPE TEXT
        XY {BOUNDARY PATH SREF AREF TEXT} SNAME {SREF AREF} COLROW AREF STRING TEXT
    } {
        if {$kind in $kinds && ![dict exists $element $field]} {
            Fail $path "garbled: $where has no $field record"
        }
    }
    if {$kind in {NODE BOX}} {
        return
    }
    set xy [dict get $element XY]
    if {[llength $xy] % 2} {
        Fail $path "garbled: $where has an odd number of coordinates"
    }
    set points [expr {[llength $xy] / 2}]

    switch -- $kind {
        BOUNDARY {
            if {$points < 4} {
                Fail $path "garbled: $where has $points points"
            }
            lappend shapes [list [dict get $element LAYER]/[dict get $element DATATYPE] $xy]
        }
        PATH {
            set layer [dict get $element LAYER]/[dict get $element DATATYPE]
            foreach rectangle [PathRectangles $path $where $element] {
                lappend shapes [list $layer $rectangle]
            }
        }
        TEXT {
            if {$points != 1} {
                Fail $path "garbled: $where has $points points"
            }
            lappend texts [list [dict get $element LAYER]/[dict get $element TEXTTYPE] \
                {*}$xy [dict get $element STRING]]
        }
        SREF - AREF {
            set want [expr {$kind eq "SREF" ? 1 : 3}]
            if {$points != $want} {
                Fail $path "garbled: $where has $points points"
            }
            set strans [expr {[dict exists $element STRANS] ? [dict get $element STRANS] : 0}]
            if {$strans & 0x0006} {
                Fail $path "$where uses absolute angle or magnification, which is not supported"
            }
            set angle 0.0
            if {[dict exists $element ANGLE]} {
                set angle [lindex [dict get $element ANGLE] 0]
            }
            set quarter [expr {$angle / 90.0}]
            if {abs($quarter - round($quarter)) > 1e-9} {
                Fail $path "$where to [dict get $element SNAME] has ANGLE $angle, only multiples of 90 are supported"
            }
            if {[dict exists $element MAG]} {
                set mag [lindex [dict get $element MAG] 0]
                if {abs($mag - 1.0) > 1e-9} {
                    Fail $path "$where to [dict get $element SNAME] has MAG $mag, only 1 is supported"
                }
            }
            set ref [dict create name [dict get $element SNAME] \
                reflect [expr {($strans & 0x8000) != 0}] \
                quarter [expr {entier(round($quarter)) % 4}] xy $xy columns 1 rows 1]
            if {$kind eq "AREF"} {
                lassign [dict get $element COLROW] columns rows
                if {$columns < 1 || $rows < 1} {
                    Fail $path "garbled: $where has COLROW $columns $rows"
                }
                dict set ref columns $columns
                dict set ref rows $rows
            }
            lappend refs $ref
        }
    }
}

# Expand a path into one rectangle per segment. Inner joints are extended by half the
# width so that corners are filled.
proc gds::PathRectangles {path where element} {
    if {![dict exists $element WIDTH] || [dict get $element WIDTH] == 0} {
        return {}
    }
    set width [expr {abs([dict get $element WIDTH])}]
    set type [expr {[dict exists $element PATHTYPE] ? [dict get $element PATHTYPE] : 0}]
    set half [expr {$width % 2 ? $width / 2.0 : $width / 2}]
    switch -- $type {
        0 {set first 0; set last 0}
        2 {set first $half; set last $half}
        4 {
            set first [expr {[dict exists $element BGNEXTN] ? [dict get $element BGNEXTN] : 0}]
            set last [expr {[dict exists $element ENDEXTN] ? [dict get $element ENDEXTN] : 0}]
        }
        default {
            Fail $path "$where has PATHTYPE $type, only 0, 2 and 4 are supported"
        }
    }
    set xy [dict get $element XY]
    set count [expr {[llength $xy] / 2}]
    if {$count < 2} {
        Fail $path "garbled: $where has $count points"
    }
    set rectangles {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $xy [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        if {$x1 == $x2 && $y1 == $y2} {
            continue
        }
        if {$x1 != $x2 && $y1 != $y2} {
            Fail $path "$where has a non-Manhattan segment, which is not supported"
        }
        set head [expr {$i == 0 ? $first : $half}]
        set tail [expr {$i == $count - 2 ? $last : $half}]
        if {$x1 == $x2} {
            set sign [expr {$y2 > $y1 ? 1 : -1}]
            set ya [expr {$y1 - $sign * $head}]
            set yb [expr {$y2 + $sign * $tail}]
            set box [list [expr {$x1 - $half}] [expr {min($ya, $yb)}] \
                [expr {$x1 + $half}] [expr {max($ya, $yb)}]]
        } else {
            set sign [expr {$x2 > $x1 ? 1 : -1}]
            set xa [expr {$x1 - $sign * $head}]
            set xb [expr {$x2 + $sign * $tail}]
            set box [list [expr {min($xa, $xb)}] [expr {$y1 - $half}] \
                [expr {max($xa, $xb)}] [expr {$y1 + $half}]]
        }
        lassign $box left bottom right top
        if {$left < $right && $bottom < $top} {
            lappend rectangles [list $left $bottom $right $bottom $right $top $left $top $left $bottom]
        }
    }
    return $rectangles
}

# HIERARCHY
proc gds::top {library} {
    set structures [dict get $library structures]
    set path [dict get $library path]
    if {[dict size $structures] == 0} {
        Fail $path "library holds no structure"
    }
    set referenced [dict create]
    dict for {name structure} $structures {
        foreach ref [dict get $structure refs] {
            set child [dict get $ref name]
            if {![dict exists $structures $child]} {
                Fail $path "structure $name references $child, which is not defined"
            }
            dict set referenced $child 1
        }
    }
    set tops {}
    foreach name [dict get $library order] {
        if {![dict exists $referenced $name]} {
            lappend tops $name
        }
    }
    if {[llength $tops] == 0} {
        Fail $path "no top structure, every structure is referenced (reference cycle)"
    }
    if {[llength $tops] > 1} {
        Fail $path "more than one top structure: [join $tops {, }]"
    }
    return [lindex $tops 0]
}

# Returns a dict with the top name, umPerDbu, shapes (layer/datatype -> list of flat
# point lists) and texts (list of {layer/texttype x y string}), all in database units
# of the top structure.
proc gds::flatten {library} {
    set top [top $library]
    set memo [dict create]
    lassign [Flatten $library $top memo {}] shapes texts
    return [dict create top $top umPerDbu [dict get $library umPerDbu] \
        shapes $shapes texts $texts]
}

proc gds::Flatten {library name memoVar stack} {
    upvar 1 $memoVar memo
    if {[dict exists $memo $name]} {
        return [dict get $memo $name]
    }
    if {$name in $stack} {
        Fail [dict get $library path] "reference cycle through $name"
    }
    lappend stack $name
    set structure [dict get $library structures $name]

    set shapes [dict create]
    foreach shape [dict get $structure shapes] {
        lassign $shape layer xy
        dict lappend shapes $layer $xy
    }
    set texts [dict get $structure texts]

    foreach ref [dict get $structure refs] {
        lassign [Flatten $library [dict get $ref name] memo $stack] childShapes childTexts
        set matrix [Matrix [dict get $ref reflect] [dict get $ref quarter]]
        lassign [dict get $ref xy] x0 y0 xc yc xr yr
        set columns [dict get $ref columns]
        set rows [dict get $ref rows]
        if {$columns > 1 || $rows > 1} {
            set colX [Step [expr {$xc - $x0}] $columns]
            set colY [Step [expr {$yc - $y0}] $columns]
            set rowX [Step [expr {$xr - $x0}] $rows]
            set rowY [Step [expr {$yr - $y0}] $rows]
        } else {
            lassign {0 0 0 0} colX colY rowX rowY
        }
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                set dx [expr {$x0 + $column * $colX + $row * $rowX}]
                set dy [expr {$y0 + $column * $colY + $row * $rowY}]
                dict for {layer polygons} $childShapes {
                    set moved {}
                    foreach xy $polygons {
                        lappend moved [Transform $xy $matrix $dx $dy]
                    }
                    dict lappend shapes $layer {*}$moved
                }
                foreach text $childTexts {
                    lassign $text layer x y string
                    lappend texts [list $layer {*}[Transform [list $x $y] $matrix $dx $dy] $string]
                }
            }
        }
    }
    set result [list $shapes $texts]
    dict set memo $name $result
    return $result
}

proc gds::Step {distance count} {
    if {$distance % $count == 0} {
        return [expr {$distance / $count}]
    }
    return [expr {double($distance) / $count}]
}

# Reflection about the x axis comes before the counterclockwise rotation.
proc gds::Matrix {reflect quarter} {
    set flip [expr {$reflect ? -1 : 1}]
    switch -- $quarter {
        0 {return [list 1 0 0 $flip]}
        1 {return [list 0 [expr {-$flip}] 1 0]}
        2 {return [list -1 0 0 [expr {-$flip}]]}
        3 {return [list 0 $flip -1 0]}
    }
}

proc gds::Transform {xy matrix dx dy} {
    lassign $matrix a b c d
    set out {}
    foreach {x y} $xy {
        lappend out [expr {$a * $x + $b * $y + $dx}] [expr {$c * $x + $d * $y + $dy}]
    }
    return $out
}
