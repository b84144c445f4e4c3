# Prints the width, height and area in um of the bounding box of the top cell
# of each GDS given.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools gds.tcl]

foreach path $argv {
    set flat [gds::flatten [gds::parse $path]]
    set unit [dict get $flat umPerDbu]
    set x1 Inf
    set y1 Inf
    set x2 -Inf
    set y2 -Inf
    dict for {layer shapes} [dict get $flat shapes] {
        foreach shape $shapes {
            foreach {x y} $shape {
                set x1 [expr {min($x1, $x)}]
                set y1 [expr {min($y1, $y)}]
                set x2 [expr {max($x2, $x)}]
                set y2 [expr {max($y2, $y)}]
            }
        }
    }
    set width [expr {($x2 - $x1) * $unit}]
    set height [expr {($y2 - $y1) * $unit}]
    puts [format "%s %.2f x %.2f um, %.1f um2" [file rootname [file tail $path]] $width $height [expr {$width * $height}]]
}
