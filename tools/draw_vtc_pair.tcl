# Writes COUNT vtc_pair instance files of random sizes into FOLDER. Every W
# and L is drawn log-uniformly within its range and rounded to 0.01 um, or
# with "ends" put at either end of its range.
if {[llength $argv] ni {3 4} || ([llength $argv] == 4 && [lindex $argv 3] ne "ends")} {
    puts stderr "usage: tclsh tools/draw_vtc_pair.tcl SEED COUNT FOLDER ?ends?"
    exit 1
}
lassign $argv seed count folder mode
expr {srand($seed)}

proc pick {low high mode} {
    if {$mode eq "ends"} {
        return [expr {rand() < 0.5 ? $low : $high}]
    }
    set value [expr {exp(log($low) + rand() * (log($high) - log($low)))}]
    format %.2f [expr {max($low, min($high, round($value * 100) / 100.0))}]
}

set widths {wp_clk wn_clk wn_in wn_bias wn_en wn_sharp wp_sharp wn_buf wp_buf wn_out wp_out wn_load}
set lengths {lp_clk ln_clk ln_in ln_bias ln_en ln_sharp lp_sharp ln_load}
file mkdir $folder
for {set i 1} {$i <= $count} {incr i} {
    set params {}
    foreach key $widths {
        lappend params $key [pick 0.42 20 $mode]
    }
    foreach key $lengths {
        lappend params $key [pick 0.15 5 $mode]
    }
    set name [format vtc_rand%02d $i]
    set file [open [file join $folder $name.tcl] w]
    puts $file "tdlib::emit $name vtc_pair {$params}"
    close $file
}
