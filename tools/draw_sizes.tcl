# Writes COUNT instance files of one generator, with random sizes, into
# FOLDER. Every W and L is drawn log-uniformly within the kit's range and
# rounded to 0.01 um, or with "ends" put at either end of its range.
if {[llength $argv] ni {4 5} || ([llength $argv] == 5 && [lindex $argv 4] ne "ends")} {
    puts stderr "usage: tclsh tools/draw_sizes.tcl GENERATOR SEED COUNT FOLDER ?ends?"
    exit 1
}
lassign $argv generator seed count folder mode
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tdlib]
package require tdlib
expr {srand($seed)}

proc pick {low high mode} {
    if {$mode eq "ends"} {
        return [expr {rand() < 0.5 ? $low : $high}]
    }
    set value [expr {exp(log($low) + rand() * (log($high) - log($low)))}]
    format %.2f [expr {max($low, min($high, round($value * 100) / 100.0))}]
}

set defaults [tdlib::${generator}::defaults]
set limits [tdlib::kit_limits [dict get $defaults kit]]
file mkdir $folder
for {set i 1} {$i <= $count} {incr i} {
    set params {}
    dict for {key rule} [tdlib::${generator}::rules] {
        lassign $rule kind device
        if {$kind in {width length}} {
            set bound [expr {$kind eq "width" ? "w" : "l"}]
            lappend params $key [pick [dict get $limits $device ${bound}min] \
                [dict get $limits $device ${bound}max] $mode]
        }
    }
    set name [format %s_rand%02d $generator $i]
    set file [open [file join $folder $name.tcl] w]
    puts $file "tdlib::emit $name $generator {$params}"
    close $file
}
