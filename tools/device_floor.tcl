# Prints the device floor of each net of a cell, in fF: the capacitance that
# the kit's devices of its SPICE view carry on their own, with their contact
# strips and gate pads, each device drawn by the kit's generator alone and
# extracted as the sign-off extraction does. Dummies, whose every terminal is
# on one supply, are left out. Run by Magic:
#   FLOOR_NETLIST=build/spice/saff.spice magic -dnull -noconsole -rcfile $MAGICRC tools/device_floor.tcl
# With FLOOR_NETS set to a list of nets, only those are printed, and a net
# that no device touches is an error.

namespace eval floor {
    variable cache [dict create]
}

proc floor::fail {message} {
    puts stderr "device_floor: $message"
    exit 1
}

# Devices of the first subcircuit: name, drain, gate, source, type, w and l.
proc floor::devices {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set devices {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s} $line]} {
            set inside 1
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            break
        }
        if {!$inside || ![regexp -nocase {^x} $line]} {
            continue
        }
        if {![regexp -nocase {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np]fet)_01v8\s+.*\mw=([0-9.]+)\s+l=([0-9.]+)\s*$} \
                $line -> name drain gate source body type w l]} {
            fail "unparsed device line: $line"
        }
        lappend devices [list $name $drain $gate $source [string tolower $type] $w $l]
    }
    if {![llength $devices]} {
        fail "no kit device in $path"
    }
    return $devices
}

# Capacitors of one kit device alone, each between two of its drain, gate,
# source and other (the substrate or its well).
proc floor::device {type w l folder} {
    variable cache
    set key [list $type $w $l]
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }
    set def [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]
    magic::load $def -silent
    magic::cellname filepath $def [file normalize $folder]
    magic::select top cell
    extract path $folder
    extract do local
    ext2spice lvs
    ext2spice cthresh 0
    extract no resistance
    extract all
    set path [file join $folder $def.spice]
    ext2spice -o $path
    set handle [open $path]
    set text [read $handle]
    close $handle

    if {![regexp -line {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__} $text -> drain gate source]} {
        fail "no device in the extraction of $def"
    }
    set roles [dict create $drain drain $gate gate $source source]
    set caps {}
    foreach {- a b value unit} [regexp -all -inline -line {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)(f?)\s*$} $text] {
        set value [expr {$unit eq "f" ? $value : $value * 1e15}]
        lappend caps [list [expr {[dict exists $roles $a] ? [dict get $roles $a] : "other"}] \
            [expr {[dict exists $roles $b] ? [dict get $roles $b] : "other"}] $value]
    }
    if {![llength $caps]} {
        fail "no capacitor in the extraction of $def"
    }
    dict set cache $key $caps
    return $caps
}

# FLOOR BY NET
if {![info exists ::env(FLOOR_NETLIST)]} {
    floor::fail "FLOOR_NETLIST is not set"
}
set folder [file join [pwd] build floor]
file mkdir $folder
crashbackups stop
drc off
set totals [dict create]
foreach device [floor::devices $::env(FLOOR_NETLIST)] {
    lassign $device name drain gate source type w l
    if {$drain eq $gate && $gate eq $source} {
        continue
    }
    set nets [dict create drain $drain gate $gate source $source other ""]
    foreach cap [floor::device $type $w $l $folder] {
        lassign $cap first second value
        set a [dict get $nets $first]
        set b [dict get $nets $second]
        if {$a eq $b} {
            continue
        }
        foreach net [list $a $b] {
            if {$net ne ""} {
                dict set totals $net [expr {([dict exists $totals $net] ? [dict get $totals $net] : 0.0) + $value}]
            }
        }
    }
}
set nets [lsort [dict keys $totals]]
if {[info exists ::env(FLOOR_NETS)]} {
    set nets $::env(FLOOR_NETS)
}
foreach net $nets {
    if {![dict exists $totals $net]} {
        floor::fail "no device touches $net"
    }
    puts [format "FLOOR %-14s %7.3f" $net [dict get $totals $net]]
}
quit -noprompt
