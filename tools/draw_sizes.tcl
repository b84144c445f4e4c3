# Writes COUNT instance files of one generator, with random sizes, into
# FOLDER. Every W and L is drawn log-uniformly within the kit's range and
# rounded to 0.01 um, or with "ends" put at either end of its range. With
# "choices", every choice but guard and every count is drawn as well, after
# the sizes of the same instance, so the sizes of a seed stay as they were.
set flags [lrange $argv 4 end]
if {[llength $argv] < 4 || [llength [lsort -unique $flags]] != [llength $flags]
        || [llength [lmap flag $flags {expr {$flag in {ends choices} ? [continue] : $flag}}]]} {
    puts stderr "usage: tclsh tools/draw_sizes.tcl GENERATOR SEED COUNT FOLDER ?ends? ?choices?"
    exit 1
}
lassign $argv generator seed count folder
set mode [expr {"ends" in $flags ? "ends" : ""}]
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
    # A combination that the generator refuses is drawn again, choices only,
    # up to 100 times.
    if {"choices" in $flags} {
        set sizes $params
        for {set tries 1} {1} {incr tries} {
            set params $sizes
            dict for {key rule} [tdlib::${generator}::rules] {
                lassign $rule kind values
                if {$kind eq "choice" && $key ne "guard"} {
                    lappend params $key [lindex $values [expr {int(rand() * [llength $values])}]]
                } elseif {$kind eq "count"} {
                    lappend params $key [expr {1 + int(rand() * $values)}]
                }
            }
            if {![catch {tdlib::check $generator $params} message]} {
                break
            }
            if {$tries == 100} {
                puts stderr "draw_sizes: instance $i is refused with every choice drawn: $message"
                exit 1
            }
        }
    }
    set name [format %s_rand%02d $generator $i]
    set file [open [file join $folder $name.tcl] w]
    puts $file "tdlib::emit $name $generator {$params}"
    close $file
}
