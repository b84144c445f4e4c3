namespace eval gdswrite {}

# RECORDS
proc gdswrite::Record {type dtype {payload ""}} {
    return [binary format Sucuc [expr {[string length $payload] + 4}] $type $dtype]$payload
}

proc gdswrite::Int16 {args} {
    return [binary format S* $args]
}

proc gdswrite::Int32 {args} {
    return [binary format I* $args]
}

proc gdswrite::String {text} {
    if {[string length $text] % 2} {
        append text "\0"
    }
    return $text
}

# Excess-64 base-16 real with a 56-bit mantissa
proc gdswrite::Real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign [expr {$value < 0 ? 1 : 0}]
    set value [expr {abs(double($value))}]
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {entier(round($value * 72057594037927936.0))}]
    if {$mantissa >= 72057594037927936} {
        set mantissa [expr {$mantissa / 16}]
        incr exponent
    }
    set word [expr {($sign << 63) | ($exponent << 56) | $mantissa}]
    if {$word >= 1 << 63} {
        set word [expr {$word - (1 << 64)}]
    }
    return [binary format W $word]
}

# ELEMENTS
# Coordinates are in database units.
proc gdswrite::Boundary {layer datatype xy} {
    if {[lindex $xy 0] != [lindex $xy end-1] || [lindex $xy 1] != [lindex $xy end]} {
        lappend xy [lindex $xy 0] [lindex $xy 1]
    }
    return [Record 0x08 0][Record 0x0d 2 [Int16 $layer]][Record 0x0e 2 [Int16 $datatype]][Record 0x10 3 [Int32 {*}$xy]][Record 0x11 0]
}

proc gdswrite::Path {layer datatype width type xy} {
    return [Record 0x09 0][Record 0x0d 2 [Int16 $layer]][Record 0x0e 2 [Int16 $datatype]][Record 0x21 2 [Int16 $type]][Record 0x0f 3 [Int32 $width]][Record 0x10 3 [Int32 {*}$xy]][Record 0x11 0]
}

proc gdswrite::Text {layer texttype x y string} {
    return [Record 0x0c 0][Record 0x0d 2 [Int16 $layer]][Record 0x16 2 [Int16 $texttype]][Record 0x10 3 [Int32 $x $y]][Record 0x19 6 [String $string]][Record 0x11 0]
}

proc gdswrite::Transform {reflect angle mag} {
    set out ""
    if {$reflect || $angle != 0 || $mag != 1} {
        append out [Record 0x1a 1 [binary format S [expr {$reflect ? 0x8000 : 0}]]]
        if {$mag != 1} {
            append out [Record 0x1b 5 [Real8 $mag]]
        }
        if {$angle != 0} {
            append out [Record 0x1c 5 [Real8 $angle]]
        }
    }
    return $out
}

proc gdswrite::Sref {name x y {reflect 0} {angle 0} {mag 1}} {
    return [Record 0x0a 0][Record 0x12 6 [String $name]][Transform $reflect $angle $mag][Record 0x10 3 [Int32 $x $y]][Record 0x11 0]
}

proc gdswrite::Aref {name columns rows xy {reflect 0} {angle 0} {mag 1}} {
    return [Record 0x0b 0][Record 0x12 6 [String $name]][Transform $reflect $angle $mag][Record 0x13 2 [Int16 $columns $rows]][Record 0x10 3 [Int32 {*}$xy]][Record 0x11 0]
}

proc gdswrite::Structure {name elements} {
    set date [Int16 2000 1 1 0 0 0 2000 1 1 0 0 0]
    return [Record 0x05 2 $date][Record 0x06 6 [String $name]]$elements[Record 0x07 0]
}

proc gdswrite::Library {structures {umPerDbu 0.001}} {
    set date [Int16 2000 1 1 0 0 0 2000 1 1 0 0 0]
    set out [Record 0x00 2 [Int16 600]][Record 0x01 2 $date][Record 0x02 6 [String lib]]
    append out [Record 0x03 5 [Real8 $umPerDbu][Real8 [expr {$umPerDbu * 1e-6}]]]
    foreach structure $structures {
        append out $structure
    }
    return $out[Record 0x04 0]
}

# CASE FILES
# One shape a line, coordinates in um. Lines before the first cell line belong to the
# top structure, which takes the case name:
#   kind KIND
#   dbu UM
#   cell NAME
#   rect L/D x1 y1 x2 y2
#   poly L/D x1 y1 x2 y2 ...
#   path L/D width pathtype x1 y1 x2 y2 ...
#   text L/D x y STRING
#   sref NAME x y ?reflect? ?angle A? ?mag M?
#   aref NAME columns rows x y colx coly rowx rowy ?reflect? ?angle A? ?mag M?
# where colx coly and rowx rowy are the pitch vectors of the array.
proc gdswrite::ParseCase {text} {
    set case [dict create kind csinv dbu 0.001 cells {} order {}]
    set lineNumber 0
    set current ""
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            kind - dbu {
                dict set case [lindex $words 0] [lindex $words 1]
            }
            cell {
                set current [lindex $words 1]
                dict lappend case order $current
            }
            rect - poly - path - text - sref - aref {
                set shapes {}
                if {[dict exists $case cells $current]} {
                    set shapes [dict get $case cells $current]
                }
                lappend shapes $words
                dict set case cells $current $shapes
            }
            default {
                error "case line $lineNumber: cannot parse \"$line\""
            }
        }
    }
    return $case
}

proc gdswrite::Units {values dbu} {
    set out {}
    foreach value $values {
        lappend out [expr {entier(round($value / $dbu))}]
    }
    return $out
}

proc gdswrite::Options {words} {
    set options [dict create reflect 0 angle 0 mag 1]
    for {set i 0} {$i < [llength $words]} {incr i} {
        switch -- [lindex $words $i] {
            reflect {dict set options reflect 1}
            angle {dict set options angle [lindex $words [incr i]]}
            mag {dict set options mag [lindex $words [incr i]]}
            default {error "unknown reference option [lindex $words $i]"}
        }
    }
    return $options
}

proc gdswrite::Element {words dbu} {
    set rest [lrange $words 1 end]
    switch -- [lindex $words 0] {
        rect {
            lassign [split [lindex $rest 0] /] layer datatype
            lassign [Units [lrange $rest 1 4] $dbu] x1 y1 x2 y2
            return [Boundary $layer $datatype [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2]]
        }
        poly {
            lassign [split [lindex $rest 0] /] layer datatype
            return [Boundary $layer $datatype [Units [lrange $rest 1 end] $dbu]]
        }
        path {
            lassign [split [lindex $rest 0] /] layer datatype
            set width [Units [lindex $rest 1] $dbu]
            return [Path $layer $datatype $width [lindex $rest 2] [Units [lrange $rest 3 end] $dbu]]
        }
        text {
            lassign [split [lindex $rest 0] /] layer texttype
            lassign [Units [lrange $rest 1 2] $dbu] x y
            return [Text $layer $texttype $x $y [lindex $rest 3]]
        }
        sref {
            lassign [Units [lrange $rest 1 2] $dbu] x y
            set options [Options [lrange $rest 3 end]]
            return [Sref [lindex $rest 0] $x $y {*}[dict values $options]]
        }
        aref {
            lassign $rest name columns rows
            lassign [Units [lrange $rest 3 8] $dbu] x y colX colY rowX rowY
            set xy [list $x $y [expr {$x + $columns * $colX}] [expr {$y + $columns * $colY}] \
                [expr {$x + $rows * $rowX}] [expr {$y + $rows * $rowY}]]
            set options [Options [lrange $rest 9 end]]
            return [Aref $name $columns $rows $xy {*}[dict values $options]]
        }
    }
}

# Returns the GDS bytes of a case, the top structure named top
proc gdswrite::CaseGds {case top} {
    set dbu [dict get $case dbu]
    set structures {}
    foreach name [list "" {*}[dict get $case order]] {
        set elements ""
        if {[dict exists $case cells $name]} {
            foreach words [dict get $case cells $name] {
                append elements [Element $words $dbu]
            }
        }
        lappend structures [Structure [expr {$name eq "" ? $top : $name}] $elements]
    }
    return [Library $structures $dbu]
}

proc gdswrite::WriteFile {path bytes} {
    set chan [open $path wb]
    puts -nonewline $chan $bytes
    close $chan
}
