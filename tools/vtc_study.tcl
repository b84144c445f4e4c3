# Runs the vtc_pair bench on schematic netlists of the generator for the cases of
# one study table and prints the table in Markdown. Cases of a table run in
# parallel, each in its own folder under build/study.
#
#     tclsh tools/vtc_study.tcl TABLE ?-jobs N?
#
# TABLE is one of the names in the STUDY TABLES section below.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tdlib]
package require tdlib
source [file join $root benches post vtc_transfer.tcl]

namespace eval study {
    variable root $::root
    variable kit_files /opt/pdk/sky130A/libs.tech/combined
    variable corners {
        tt         {process tt vdd 1.80 temp 27 rescap nom}
        ss_hot     {process ss vdd 1.71 temp 85 rescap high}
        ff_cold    {process ff vdd 1.89 temp -40 rescap low}
        ff_hot     {process ff vdd 1.89 temp 85 rescap low}
        ss_cold    {process ss vdd 1.71 temp -40 rescap high}
        ff_hot_low {process ff vdd 1.71 temp 85 rescap low}
    }
    variable locked {tt ss_hot ff_cold ff_hot}
    variable crossings {ss_cold ff_hot_low}
}

# KIT HEADER
# The same model files as the sign-off runs, with mismatch off.
proc study::header {corner} {
    variable corners
    variable kit_files
    if {[info exists ::env(PDK_ROOT)]} {
        set kit_files [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    }
    dict with corners $corner {}
    set rc [dict get {nom typical high high low low} $rescap]
    set lines {}
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    foreach file [list parameters_fet_$process parameters_res_$rescap parameters_cap_$rescap \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include $kit_files/continuous/$file.spice"
    }
    lappend lines ".include $kit_files/corners/$process.spice"
    lappend lines ".include $kit_files/corners/$process/specialized_cells.spice"
    lappend lines ".include $kit_files/rescap/res_${rc}__cap_$rc.spice"
    lappend lines ".include $kit_files/rescap/res_${rc}__cap_${rc}__lin.spice"
    lappend lines ".temp $temp" ".param vdd=$vdd"
    join $lines \n
}

# ONE CASE
# params are generator parameters, bench holds vcm, vbias, vmax and points.
proc study::deck {corner params bench} {
    variable root
    set handle [open [file join $root benches tdlib vtc_pair.sp]]
    set lines [split [read $handle] \n]
    close $handle
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[dict exists $bench vcm] && [string match ".param vcm=*" $line]} {
            set line ".param vcm=[dict get $bench vcm]"
        }
        if {[dict exists $bench vbias] && [string match "vbias bias 0 *" $line]} {
            set line "vbias bias 0 [dict get $bench vbias]"
        }
        foreach name {vmax points} {
            if {[dict exists $bench $name] && [string match "let $name = *" $line]} {
                set line "let $name = [dict get $bench $name]"
            }
        }
        lappend body $line
    }
    join [list [lindex $lines 0] [header $corner] \
        [tdlib::vtc_pair::spice vtc_pair $params] \
        [tdlib::csinv::spice csinv_both {starve both guard both}] \
        {*}$body] \n
}

proc study::start {name corner params bench} {
    variable root
    set folder [file join $root build study $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder run.sp] w]
    puts $handle [deck $corner $params $bench]
    close $handle
    set command [list sh -c "cd [list $folder] && ngspice -b run.sp > run.log 2>&1"]
    open |$command r
}

proc study::finish {name} {
    variable root
    set folder [file join $root build study $name]
    set log [file join $folder run.log]
    set handle [open $log]
    set text [read $handle]
    close $handle
    set figures [vtc::figures [vtc::read_transfer [file join $folder vtc_transfer.txt]]]
    foreach name {e_conv_pj i_idle_na} {
        if {![regexp -line "^$name = (\\S+)" $text -> value]} {
            error "study: $name is missing from $log"
        }
        dict set figures $name $value
    }
    return $figures
}

# Runs every case, jobs at a time. A case is a list: name corner params bench.
proc study::run {cases jobs} {
    set results [dict create]
    set waiting $cases
    set running {}
    while {[llength $waiting] || [llength $running]} {
        while {[llength $running] < $jobs && [llength $waiting]} {
            set waiting [lassign $waiting case]
            lassign $case name corner params bench
            lappend running [list [start $name $corner $params $bench] $name]
        }
        set pipes [lassign $running first]
        lassign $first pipe name
        fconfigure $pipe -blocking 1
        read $pipe
        if {[catch {close $pipe} message]} {
            error "study: ngspice failed in case $name: $message"
        }
        dict set results $name [finish $name]
        set running $pipes
    }
    return $results
}

proc study::table {columns rows} {
    set lines [list "| [join $columns { | }] |" "|[string repeat {---|} [llength $columns]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    join $lines \n
}

proc study::number {value digits} {
    format %.${digits}f $value
}

# STUDY TABLES
# Each returns the table text.
proc study::cases_by_corner {prefix list params bench} {
    lmap corner $list {list ${prefix}_$corner $corner $params $bench}
}

proc study::corner_table {title sets jobs} {
    variable locked
    variable crossings
    set cases {}
    foreach {label params bench} $sets {
        lappend cases {*}[cases_by_corner $label [concat $locked $crossings] $params $bench]
    }
    set results [run $cases $jobs]
    set rows {}
    foreach {label params bench} $sets {
        foreach corner [concat $locked $crossings] {
            set figures [dict get $results ${label}_$corner]
            lappend rows [list $label $corner \
                [number [dict get $figures span_ps] 1] [number [dict get $figures inl_lsb] 3] \
                [number [dict get $figures t_late_ps] 0] [number [dict get $figures e_conv_pj] 3]]
        }
    }
    return "$title\n\n[table {case corner {span (ps)} {INL (LSB)} {latest edge (ps)} {energy (pJ)}} $rows]"
}

proc study::main {argv} {
    set jobs 2
    if {[llength $argv] == 3 && [lindex $argv 1] eq "-jobs"} {
        set jobs [lindex $argv 2]
    } elseif {[llength $argv] != 1} {
        error "usage: tclsh tools/vtc_study.tcl TABLE ?-jobs N?"
    }
    set chosen [lindex $argv 0]
    set tables {
        design {
            design {} {}
        }
        size {
            in_5x1 {wn_in 5 ln_in 1} {}
            in_7x1 {} {}
            in_9x1 {wn_in 9 ln_in 1} {}
            in_4x2 {wn_in 4 ln_in 2} {}
            in_10x2 {wn_in 10 ln_in 2} {}
        }
        bias {
            bias_off {} {vbias 0}
            bias_0.42x2 {} {}
            bias_1x1 {wn_bias 1 ln_bias 1} {}
            bias_2x1 {wn_bias 2 ln_bias 1} {}
        }
        joint {
            in_5_bias_1x1 {wn_in 5 wn_bias 1 ln_bias 1} {}
            in_4_bias_1x1 {wn_in 4 wn_bias 1 ln_bias 1} {}
            in_5_bias_0.7x1 {wn_in 5 wn_bias 0.7 ln_bias 1} {}
            in_4_bias_2x1 {wn_in 4 wn_bias 2 ln_bias 1} {}
            in_7_bias_0.6x2 {wn_in 7 wn_bias 0.6 ln_bias 2} {}
            in_6.5_bias_0.6x2 {wn_in 6.5 wn_bias 0.6 ln_bias 2} {}
            in_6_bias_0.8x2 {wn_in 6 wn_bias 0.8 ln_bias 2} {}
        }
        candidate {
            k4 {wn_in 9 ln_in 1.5 wn_bias 0.6 ln_bias 2 wn_buf 2 wp_buf 4 wn_out 1 wp_out 4} {}
            k7 {wn_in 8 ln_in 1.5 wn_bias 0.6 ln_bias 2 wn_buf 2 wp_buf 4 wn_out 1 wp_out 4 wp_clk 2} {}
            k8 {wn_in 8 ln_in 1.5 wn_bias 0.6 ln_bias 2 wn_buf 2 wp_buf 4 wn_out 1 wp_out 4 wp_clk 2 wn_clk 12} {}
        }
        cm {
            cm_0.90 {} {vcm 0.90}
            cm_0.95 {} {vcm 0.95}
            cm_1.00 {} {vcm 1.00}
        }
        range {
            range_100 {} {vmax 0.1 points 11}
            range_150 {} {vmax 0.15 points 15}
            range_200 {} {vmax 0.2 points 21}
        }
    }
    if {![dict exists $tables $chosen]} {
        error "unknown table $chosen (one of [dict keys $tables])"
    }
    puts [corner_table "Table $chosen, schematic netlists, tools/vtc_study.tcl $chosen" [dict get $tables $chosen] $jobs]
}

if {[catch {study::main $argv} message]} {
    puts stderr $message
    exit 1
}
