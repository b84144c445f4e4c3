package require tcltest
namespace import tcltest::*
testConstraint largeBlock 1

namespace eval guardcheckTest {
    namespace import ::tcltest::*

    variable testDir [file dirname [file normalize [info script]]]
    variable rootDir [file dirname $testDir]
    variable checkScript [file join $rootDir tools guardcheck.tcl]
    source [file join $rootDir tools gds.tcl]
    source [file join $testDir lib gdswrite.tcl]

    # SCRATCH FOLDER
    variable scratch
    close [file tempfile scratch guardcheck]
    file delete $scratch
    file mkdir $scratch
}

# HELPERS
proc guardcheckTest::readCase {name} {
    variable testDir
    set chan [open [file join $testDir cases $name.txt] r]
    set text [read $chan]
    close $chan
    return [gdswrite::ParseCase $text]
}

# Lays out one case in its own folder: cells/NAME.tcl and gds/NAME.gds
proc guardcheckTest::buildCase {name {folder ""}} {
    variable scratch
    if {$folder eq ""} {
        set folder [file join $scratch $name]
    }
    file mkdir [file join $folder cells] [file join $folder gds]
    set case [readCase $name]
    gdswrite::WriteFile [file join $folder gds $name.gds] [gdswrite::CaseGds $case $name]
    writeInstance $folder $name [dict get $case kind]
    return $folder
}

proc guardcheckTest::writeInstance {folder name kind} {
    set chan [open [file join $folder cells $name.tcl] w]
    puts $chan "tdlib::emit $name $kind {}"
    close $chan
}

proc guardcheckTest::writeText {path text} {
    set chan [open $path w]
    puts $chan $text
    close $chan
}

proc guardcheckTest::readBytes {path} {
    set chan [open $path rb]
    set bytes [read $chan]
    close $chan
    return $bytes
}

# Returns {status output}, with the scratch folder written as TMP
proc guardcheckTest::runCheck {args} {
    variable checkScript
    variable scratch
    set status 0
    if {[catch {exec [info nameofexecutable] $checkScript {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [string map [list $scratch TMP] $output]]
}

proc guardcheckTest::checkFolder {folder args} {
    return [runCheck -cells [file join $folder cells] -gds [file join $folder gds] {*}$args]
}

# Exit status and the first line of the check on one case
proc guardcheckTest::caseResult {name} {
    lassign [checkFolder [buildCase $name]] status output
    return [list $status [lindex [split $output \n] 0]]
}

proc guardcheckTest::bbox {xy} {
    set xs {}
    set ys {}
    foreach {x y} $xy {
        lappend xs $x
        lappend ys $y
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# A flat block of 32 x 32 clean tiles with extra li1, mcon and met1 between them
# (2,048 devices, about 50,000 shapes)
proc guardcheckTest::largeBlock {folder side} {
    set case [readCase guard_clean]
    set dbu [dict get $case dbu]
    set tile [dict get $case cells ""]
    lappend tile {rect 67/20 14.6 0 15.4 6} {rect 67/20 14.6 6.4 15.4 7.4} \
        {rect 67/20 0 6.4 14 6.8} {rect 67/20 0 7 14 7.4} \
        {rect 67/44 14.915 0.5 15.085 0.67} {rect 67/44 14.915 6.9 15.085 7.07} \
        {rect 68/20 14.5 0 15.5 7.6} {rect 68/20 0 6.5 14 7.3}
    set elements ""
    for {set row 0} {$row < $side} {incr row} {
        for {set column 0} {$column < $side} {incr column} {
            set dx [expr {$column * 16.0}]
            set dy [expr {$row * 8.0}]
            foreach words $tile {
                lassign $words shape layer x1 y1 x2 y2
                if {$shape eq "rect"} {
                    set moved [list rect $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
                        [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
                } else {
                    set moved [list text $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] $x2]
                }
                append elements [gdswrite::Element $moved $dbu]
            }
        }
    }
    file mkdir [file join $folder cells] [file join $folder gds]
    gdswrite::WriteFile [file join $folder gds block.gds] \
        [gdswrite::Library [list [gdswrite::Structure block $elements]] $dbu]
    writeInstance $folder block csinv
    return [expr {[llength $tile] * $side * $side}]
}

namespace eval guardcheckTest {

# REQUIRED CASES
test guardcheck-1.1 {clean cell passes} -body {
    checkFolder [buildCase guard_clean]
} -result {0 {pass guard_clean
guardcheck: 1 cell checked, 1 clean, 0 failed}}

test guardcheck-1.2 {gap in the tap fails} -body {
    caseResult guard_tap_gap
} -result {1 {FAIL guard_tap_gap: nfet at (2.925, 2.750) um is not enclosed by a closed p ring strapped to VGND}}

test guardcheck-1.3 {li1 strap cut across a closed tap fails} -body {
    caseResult guard_strap_cut
} -result {1 {FAIL guard_strap_cut: nfet at (2.925, 2.750) um is not enclosed by a closed p ring strapped to VGND}}

test guardcheck-1.4 {ring labelled VPWR instead of VGND fails} -body {
    caseResult guard_wrong_supply
} -result {1 {FAIL guard_wrong_supply: nfet at (2.925, 2.750) um is not enclosed by a closed p ring strapped to VGND (no li1 net reaches a VGND label)}}

test guardcheck-1.5 {n ring around an nfet fails} -body {
    caseResult guard_wrong_type
} -result {1 {FAIL guard_wrong_type: nfet at (2.925, 2.750) um is not enclosed by a closed p ring strapped to VGND}}

test guardcheck-1.6 {kind missing from the table fails} -body {
    caseResult guard_kind_missing
} -result {1 {FAIL guard_kind_missing: no table entry for kind nosuchkind}}

test guardcheck-1.7 {missing GDS file fails} -body {
    set folder [buildCase guard_clean [file join $scratch missing]]
    file delete [file join $folder gds guard_clean.gds]
    checkFolder $folder
} -result {1 {FAIL guard_clean: no GDS file TMP/missing/gds/guard_clean.gds
guardcheck: 1 cell checked, 0 clean, 1 failed}}

test guardcheck-1.8 {random bytes fail} -body {
    set folder [buildCase guard_clean [file join $scratch garbled]]
    expr {srand(7)}
    set bytes ""
    for {set i 0} {$i < 4096} {incr i} {
        append bytes [binary format cu [expr {int(rand() * 256)}]]
    }
    gdswrite::WriteFile [file join $folder gds guard_clean.gds] $bytes
    lassign [checkFolder $folder] status output
    list $status [regexp {^FAIL guard_clean: TMP/garbled/gds/guard_clean.gds: (not a GDSII stream|garbled|truncated)} $output]
} -result {1 1}

test guardcheck-1.9 {valid file cut in half fails} -body {
    set folder [buildCase guard_clean [file join $scratch half]]
    set path [file join $folder gds guard_clean.gds]
    set bytes [readBytes $path]
    gdswrite::WriteFile $path [string range $bytes 0 [expr {[string length $bytes] / 2}]]
    lassign [checkFolder $folder] status output
    list $status [regexp {^FAIL guard_clean: \S+: truncated: } $output]
} -result {1 1}

test guardcheck-1.10 {valid file without its ENDLIB record fails} -body {
    set folder [buildCase guard_clean [file join $scratch noendlib]]
    set path [file join $folder gds guard_clean.gds]
    set bytes [readBytes $path]
    gdswrite::WriteFile $path [string range $bytes 0 end-4]
    lindex [checkFolder $folder] 1
} -match glob -result {FAIL guard_clean: TMP/noendlib/gds/guard_clean.gds: truncated: file ends at byte * without ENDLIB*}

test guardcheck-1.11 {device outside every ring fails and is named} -body {
    caseResult guard_outside
} -result {1 {FAIL guard_outside: nfet at (17.925, 2.750) um is not enclosed by a closed p ring strapped to VGND}}

test guardcheck-1.12 {reader places rotated, reflected and arrayed references} -body {
    set folder [buildCase guard_reader]
    set flat [gds::flatten [gds::parse [file join $folder gds guard_reader.gds]]]
    set boxes {}
    foreach xy [dict get $flat shapes 66/20] {
        lappend boxes [bbox $xy]
    }
    set texts {}
    foreach text [dict get $flat texts] {
        lappend texts [lrange $text 1 2]
    }
    list [dict get $flat top] [dict get $flat umPerDbu] \
        [lsort -dictionary $boxes] [lsort -dictionary $texts]
} -result [list guard_reader 0.001 [lsort -dictionary {
    {8000 0 10000 1000}
    {20000 -2000 21000 0}
    {30000 0 32000 1000}
    {40000 0 41000 2000} {45000 0 46000 2000} {40000 5000 41000 7000} {45000 5000 46000 7000}
    {51000 -1000 53000 0}
    {59000 -2000 60000 0}
    {70000 -1000 72000 0}
    {78000 0 80000 1000} {78000 3000 80000 4000}
}] [lsort -dictionary {
    {9000 500} {20500 -1000} {31000 500}
    {40500 1000} {45500 1000} {40500 6000} {45500 6000}
    {52000 -500} {59500 -1000} {71000 -500} {79000 500} {79000 3500}
}]]

test guardcheck-1.13 {no instance files fails} -body {
    file mkdir [file join $scratch empty cells] [file join $scratch empty gds]
    checkFolder [file join $scratch empty]
} -result {1 {FAIL: no instance files in TMP/empty/cells
guardcheck: 0 cells checked}}

test guardcheck-1.14 {missing cells folder fails} -body {
    checkFolder [file join $scratch nowhere]
} -result {1 {FAIL: no cells folder TMP/nowhere/cells}}

# LIMITS
test guardcheck-2.1 {tap gap of one grid unit fails} -body {
    caseResult guard_tap_gap_grid
} -result {1 {FAIL guard_tap_gap_grid: nfet at (2.925, 2.750) um is not enclosed by a closed p ring strapped to VGND}}

test guardcheck-2.2 {strap cut of one grid unit fails} -body {
    caseResult guard_strap_cut_grid
} -result {1 {FAIL guard_strap_cut_grid: nfet at (2.925, 2.750) um is not enclosed by a closed p ring strapped to VGND}}

test guardcheck-2.3 {psdm gap of one grid unit over the tap fails} -body {
    caseResult guard_implant_gap
} -result {1 {FAIL guard_implant_gap: nfet at (2.925, 2.750) um is not enclosed by a closed p ring strapped to VGND}}

test guardcheck-2.4 {label point on the edge of its li1 counts} -body {
    caseResult guard_label_edge
} -result {0 {pass guard_label_edge}}

test guardcheck-2.5 {label point one grid unit off its li1 fails} -body {
    caseResult guard_label_off
} -result {1 {FAIL guard_label_off: nfet at (2.925, 2.750) um is not enclosed by a closed p ring strapped to VGND (no li1 net reaches a VGND label)}}

test guardcheck-2.6 {nwell over the whole strap of a p ring side fails} -body {
    caseResult guard_nwell_over
} -result {1 {FAIL guard_nwell_over: nfet at (2.925, 2.750) um is not enclosed by a closed p ring strapped to VGND}}

test guardcheck-2.7 {nwell overlapping the p ring tap but not the strap passes} -body {
    caseResult guard_nwell_near
} -result {0 {pass guard_nwell_near}}

test guardcheck-2.8 {ring without licon on one side fails} -body {
    caseResult guard_licon_side
} -result {1 {FAIL guard_licon_side: nfet at (2.925, 2.750) um has no licon on its p ring on VGND at the left side}}

test guardcheck-2.9 {ring without any licon fails} -body {
    caseResult guard_licon_none
} -result {1 {FAIL guard_licon_none: nfet at (2.925, 2.750) um has no licon on its p ring on VGND at the left, right, bottom or top side}}

test guardcheck-2.10 {strap pieces meeting at a corner are separate nets} -body {
    caseResult guard_corner_strap
} -result {1 {FAIL guard_corner_strap: nfet at (2.925, 2.750) um is not enclosed by a closed p ring strapped to VGND}}

test guardcheck-2.11 {strap pieces meeting at a corner close the ring when both are labelled} -body {
    caseResult guard_corner_strap_labelled
} -result {0 {pass guard_corner_strap_labelled}}

test guardcheck-2.12 {gate across the nwell edge fails} -body {
    caseResult guard_straddle
} -result {1 {FAIL guard_straddle: gate at (19.000, 2.750) um straddles the nwell edge}}

test guardcheck-2.13 {cell without devices fails} -body {
    caseResult guard_no_devices
} -result {1 {FAIL guard_no_devices: no nfet or pfet found in the layout}}

# LICON SIDES
test guardcheck-2.14 {kit ring with contacts on every side passes} -body {
    caseResult guard_kit_ring
} -result {0 {pass guard_kit_ring}}

test guardcheck-2.15 {kit ring without left contacts fails although its top and bottom cuts reach past the gate} -body {
    caseResult guard_kit_ring_glc0
} -result {1 {FAIL guard_kit_ring_glc0: nfet at (0.000, 0.000) um has no licon on its p ring on VGND at the left side}}

test guardcheck-2.16 {kit ring without top and bottom contacts fails although its columns reach past the gate} -body {
    caseResult guard_kit_ring_gtc0_gbc0
} -result {1 {FAIL guard_kit_ring_gtc0_gbc0: nfet at (0.000, 0.000) um has no licon on its p ring on VGND at the bottom or top side}}

test guardcheck-2.17 {narrow turned gate between the cuts of each side column passes} -body {
    caseResult guard_licon_between
} -result {0 {pass guard_licon_between}}

test guardcheck-2.18 {licon on the diagonal of a corner counts for neither side} -body {
    caseResult guard_licon_diagonal
} -result {1 {FAIL guard_licon_diagonal: nfet at (2.925, 2.750) um has no licon on its p ring on VGND at the left side}}

test guardcheck-2.19 {corner licon one grid unit nearer the left side counts for it} -body {
    caseResult guard_licon_diagonal_left
} -result {0 {pass guard_licon_diagonal_left}}

test guardcheck-2.20 {corner licon one grid unit nearer the top side counts for the top} -body {
    caseResult guard_licon_diagonal_top
} -result {1 {FAIL guard_licon_diagonal_top: nfet at (2.925, 2.750) um has no licon on its p ring on VGND at the left side}}

test guardcheck-2.21 {far top licon of a wide ring does not stand in for a bare left side} -body {
    caseResult guard_licon_wide_ring
} -result {1 {FAIL guard_licon_wide_ring: nfet at (16.925, 2.750) um has no licon on its p ring on VGND at the left side}}

# SHAPES AND HIERARCHY
test guardcheck-3.1 {octagonal and L-shaped keyhole rings pass} -body {
    caseResult guard_shapes
} -result {0 {pass guard_shapes}}

test guardcheck-3.2 {rings built from rotated, reflected and arrayed subcells pass} -body {
    caseResult guard_hier
} -result {0 {pass guard_hier}}

test guardcheck-3.3 {rings drawn as paths pass} -body {
    caseResult guard_path
} -result {0 {pass guard_path}}

test guardcheck-3.4 {round-ended paths fail} -body {
    caseResult guard_path_round
} -match glob -result {1 {FAIL guard_path_round: *: PATH at byte * has PATHTYPE 1, only 0, 2 and 4 are supported}}

test guardcheck-3.5 {reference at 45 degrees fails} -body {
    caseResult guard_angle45
} -match glob -result {1 {FAIL guard_angle45: *: SREF at byte * to unit has ANGLE 45.0, only multiples of 90 are supported}}

test guardcheck-3.6 {reference with magnification 2 fails} -body {
    caseResult guard_mag2
} -match glob -result {1 {FAIL guard_mag2: *: SREF at byte * to unit has MAG 2.0, only 1 is supported}}

test guardcheck-3.7 {two top structures fail} -body {
    caseResult guard_two_tops
} -match glob -result {1 {FAIL guard_two_tops: *: more than one top structure: guard_two_tops, spare}}

test guardcheck-3.8 {reference cycle fails} -body {
    caseResult guard_cycle
} -match glob -result {1 {FAIL guard_cycle: *: reference cycle through first}}

test guardcheck-3.9 {reference to an undefined structure fails} -body {
    caseResult guard_undefined
} -match glob -result {1 {FAIL guard_undefined: *: structure guard_undefined references absent, which is not defined}}

# STREAM FORMAT
test guardcheck-4.1 {empty GDS file fails} -body {
    set folder [buildCase guard_clean [file join $scratch emptygds]]
    gdswrite::WriteFile [file join $folder gds guard_clean.gds] ""
    lindex [checkFolder $folder] 1
} -match glob -result {FAIL guard_clean: TMP/emptygds/gds/guard_clean.gds: file is empty*}

test guardcheck-4.2 {zero padding after ENDLIB is accepted} -body {
    set folder [buildCase guard_clean [file join $scratch padded]]
    set path [file join $folder gds guard_clean.gds]
    set bytes [readBytes $path]
    gdswrite::WriteFile $path $bytes[string repeat "\0" [expr {2048 - [string length $bytes] % 2048}]]
    lindex [checkFolder $folder] 0
} -result 0

test guardcheck-4.3 {data after ENDLIB fails} -body {
    set folder [buildCase guard_clean [file join $scratch trailing]]
    set path [file join $folder gds guard_clean.gds]
    gdswrite::WriteFile $path [readBytes $path]\0\0\1\2
    lindex [checkFolder $folder] 1
} -match glob -result {FAIL guard_clean: *: garbled: data after ENDLIB at byte *}

test guardcheck-4.4 {file cut one byte short fails} -body {
    set folder [buildCase guard_clean [file join $scratch short]]
    set path [file join $folder gds guard_clean.gds]
    set bytes [readBytes $path]
    gdswrite::WriteFile $path [string range $bytes 0 end-1]
    lindex [checkFolder $folder] 1
} -match glob -result {FAIL guard_clean: *: truncated: file ends at byte * without ENDLIB*}

test guardcheck-4.5 {reals round-trip through the writer} -body {
    set path [file join $scratch reals.gds]
    gdswrite::WriteFile $path [gdswrite::Library {} 0.005]
    expr {abs([dict get [gds::parse $path] umPerDbu] - 0.005) < 1e-15}
} -result 1

# INSTANCE FILES AND TABLE
test guardcheck-5.1 {instance file without an emit line fails} -body {
    set folder [buildCase guard_clean [file join $scratch noemit]]
    writeText [file join $folder cells guard_clean.tcl] "# tdlib::emit guard_clean csinv {} is not called here"
    checkFolder $folder
} -result {1 {FAIL guard_clean: no tdlib::emit line in TMP/noemit/cells/guard_clean.tcl
guardcheck: 1 cell checked, 0 clean, 1 failed}}

test guardcheck-5.2 {instance file emitting another name fails} -body {
    set folder [buildCase guard_clean [file join $scratch othername]]
    writeInstance $folder other csinv
    file rename -force [file join $folder cells other.tcl] [file join $folder cells guard_clean.tcl]
    lindex [checkFolder $folder] 1
} -match glob -result {FAIL guard_clean: TMP/othername/cells/guard_clean.tcl emits other, expected guard_clean*}

test guardcheck-5.3 {one clean and one faulty cell} -body {
    set folder [buildCase guard_clean [file join $scratch mixed]]
    buildCase guard_outside $folder
    checkFolder $folder
} -result {1 {pass guard_clean
FAIL guard_outside: nfet at (17.925, 2.750) um is not enclosed by a closed p ring strapped to VGND
guardcheck: 2 cells checked, 1 clean, 1 failed}}

test guardcheck-5.4 {table with an unknown device type fails} -body {
    set folder [buildCase guard_clean [file join $scratch badtable]]
    set table [file join $folder table.tcl]
    writeText $table "kind csinv {\n    nfet p VGND\n    resistor n VPB\n}"
    checkFolder $folder -table $table
} -result {1 {FAIL: table TMP/badtable/table.tcl: kind csinv: unknown device type resistor (nfet or pfet)}}

test guardcheck-5.5 {missing table fails} -body {
    set folder [buildCase guard_clean [file join $scratch notable]]
    lindex [checkFolder $folder -table [file join $folder absent.tcl]] 0
} -result 1

test guardcheck-5.6 {kind without rows passes any layout} -body {
    set folder [buildCase guard_outside [file join $scratch norows]]
    set table [file join $folder table.tcl]
    writeText $table "kind csinv {}"
    checkFolder $folder -table $table
} -result {0 {pass guard_outside
guardcheck: 1 cell checked, 1 clean, 0 failed}}

test guardcheck-5.7 {unknown option fails} -body {
    lindex [runCheck -cell x] 0
} -result 1

test guardcheck-5.8 {instance file with two emit lines fails} -body {
    set folder [buildCase guard_clean [file join $scratch twoemit]]
    writeText [file join $folder cells guard_clean.tcl] \
        "tdlib::emit guard_clean csinv {}\ntdlib::emit guard_clean csinv {w 2}"
    lindex [checkFolder $folder] 1
} -match glob -result {FAIL guard_clean: more than one tdlib::emit line in TMP/twoemit/cells/guard_clean.tcl*}

test guardcheck-5.9 {instance file whose name is computed fails} -body {
    set folder [buildCase guard_clean [file join $scratch computed]]
    writeText [file join $folder cells guard_clean.tcl] {tdlib::emit $name csinv {}}
    lindex [checkFolder $folder] 1
} -match glob -result {FAIL guard_clean: no tdlib::emit line in TMP/computed/cells/guard_clean.tcl*}

test guardcheck-5.10 {table defining a kind twice fails} -body {
    set folder [buildCase guard_clean [file join $scratch twice]]
    set table [file join $folder table.tcl]
    writeText $table "kind csinv {nfet p VGND}\nkind csinv {pfet n VPB}"
    checkFolder $folder -table $table
} -result {1 {FAIL: table TMP/twice/table.tcl: kind csinv is defined twice}}

test guardcheck-5.11 {table cannot open files} -body {
    set folder [buildCase guard_clean [file join $scratch unsafe]]
    set table [file join $folder table.tcl]
    writeText $table "kind csinv {nfet p VGND}\nclose \[open [file join $folder touched] w\]"
    list [lindex [checkFolder $folder -table $table] 0] [file exists [file join $folder touched]]
} -result {1 0}

test guardcheck-5.12 {locations are in um with a 0.005 um database unit} -body {
    caseResult guard_outside_dbu5
} -result {1 {FAIL guard_outside_dbu5: nfet at (17.925, 2.750) um is not enclosed by a closed p ring strapped to VGND}}

# KNOWN MISSES
# A strap that also carries another supply label is a short, but the check only asks
# for the right label on the ring net and passes it. The test is listed in tests/misses.
test guardcheck-7.1 {strap labelled with a second supply fails} -body {
    caseResult guard_strap_shorted
} -result {1 {FAIL guard_strap_shorted: p ring strap net also carries VPWR}}

# LARGE BLOCK
# The time is printed for the CI time table and is not part of the result.
test guardcheck-6.1 {large flat block passes} -constraints largeBlock -body {
    set folder [file join $scratch large]
    set shapes [largeBlock $folder 32]
    set start [clock milliseconds]
    lassign [checkFolder $folder] status output
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "    large block: $shapes shapes and texts, checked in $seconds s"
    list $status [lindex [split $output \n] 0]
} -result {0 {pass block}}

}

# CLEANUP
file delete -force $guardcheckTest::scratch
cleanupTests
