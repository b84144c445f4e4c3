set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools vtc_study.tcl]

namespace eval saffstudy {
    variable root $::root
    variable corners {tt ss_hot ff_cold ff_hot}
    variable folder [file join $::root build study saff]
    variable reuse 0
}

# NETLISTS
# The generator's schematic, or an earlier form from the study's own file,
# renamed saff so that every deck instantiates it alike.
proc saffstudy::netlist {form params} {
    variable root
    if {$form eq "saff"} {
        return [tdlib::saff::spice saff $params]
    }
    set text [study::slurp [file join $root benches tdlib study saff_forms.spice]]
    if {![regexp "(?w)^\\.subckt $form .*?^\\.ends $form\$" $text body]} {
        error "saffstudy: no form $form in saff_forms.spice"
    }
    regsub -line "^\\.subckt $form " $body {.subckt saff } body
    regsub -line "^\\.ends $form\$" $body {.ends saff} body
    return $body
}

# DECKS
# A deck is the title line of its bench, the kit header, the netlist and the
# bench's body, where edits replace whole lines that start alike.
proc saffstudy::deck {bench corner netlist seed edits} {
    variable root
    set lines [split [study::slurp [file join $root benches tdlib $bench]] \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        foreach {start replacement} $edits {
            if {[string match "$start*" $line]} {
                set line $replacement
            }
        }
        lappend body $line
    }
    join [list [lindex $lines 0] [study::header $corner $seed] $netlist {*}$body] \n
}

# RUNS
# Each case is {name deck}. At most jobs decks run at once, one ngspice thread
# each, in the study's folder, where ngspice leaves its own files, and every
# printed "name = number" line becomes a figure. ngspice writes its log to a
# file and not to the pipe, because a run whose pipe is not being read stalls
# once the pipe is full. The pipe only signals the end of a run.
# With -reuse, a case whose deck is the same text as the one in the folder and
# whose run finished (its .done mark) is read from its log and not run again.
# The mark is written only after ngspice exits cleanly, so the log of a run
# that was stopped half-way is never taken.
proc saffstudy::run {cases jobs} {
    variable folder
    variable finished
    variable reuse
    file mkdir $folder
    set results [dict create]
    set waiting {}
    foreach case $cases {
        lassign $case name text
        set deck [file join $folder $name.sp]
        set log [file join $folder $name.log]
        if {$reuse && [file exists $deck] && [file exists $log] && [file exists [file join $folder $name.done]]
                && [study::slurp $deck] eq "$text\n"} {
            dict set results $name [figures [study::slurp $log]]
        } else {
            lappend waiting $case
        }
    }
    set running 0
    set finished {}
    while {[llength $waiting] || $running} {
        while {$running < $jobs && [llength $waiting]} {
            set waiting [lassign $waiting case]
            lassign $case name text
            file delete [file join $folder $name.log] [file join $folder $name.done]
            study::spit [file join $folder $name.sp] $text
            set pipe [open "|sh -c [list "cd [list $folder] && exec ngspice -b [list $name.sp] > [list $name.log] 2>&1"]"]
            fileevent $pipe readable [list saffstudy::mark_finished $pipe $name]
            incr running
        }
        if {![llength $finished]} {
            vwait ::saffstudy::finished
        }
        set done $finished
        set finished {}
        foreach {pipe name} $done {
            incr running -1
            fconfigure $pipe -blocking 1
            read $pipe
            if {[catch {close $pipe} message]} {
                error "saffstudy: ngspice failed in case $name: $message"
            }
            study::spit [file join $folder $name.done] {}
            dict set results $name [figures [study::slurp [file join $folder $name.log]]]
        }
    }
    return $results
}

proc saffstudy::figures {log} {
    set figures [dict create]
    foreach {line key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        dict set figures $key $value
    }
    return $figures
}

proc saffstudy::mark_finished {pipe name} {
    variable finished
    fileevent $pipe readable {}
    lappend finished $pipe $name
}

proc saffstudy::value {results name key digits} {
    if {![dict exists $results $name $key]} {
        return "none"
    }
    study::number [dict get $results $name $key] $digits
}

# FORMS
# The plan's form needs a wider bracket, because its offset can be tens of
# ps. Its late decisions can leave Q off the rails, which the bench counts as
# undecided and answers by printing no offset, so here the offset is printed
# all the same and the count stands beside it.
proc saffstudy::forms_table {jobs} {
    variable corners
    set forms {saff_plan plan saff_clocked clocked saff_present present saff_open_x "open x" saff lean}
    set edits {{let reach =} {let reach = 102.4e-12} {let steps =} {let steps = 13}
        {if const.undecided eq 0} {if 1}}
    set cases {}
    foreach {form label} $forms {
        foreach corner $corners {
            lappend cases [list [string map {{ } _} $label]_$corner [deck study/saff.sp $corner [netlist $form {}] {} $edits]]
        }
    }
    set results [run $cases $jobs]
    set rows {}
    foreach {form label} $forms {
        foreach corner $corners {
            set name [string map {{ } _} $label]_$corner
            lappend rows [list $label $corner [value $results $name offset_ps 2] \
                [value $results $name hysteresis_ps 2] [value $results $name undecided 0] \
                [value $results $name t_decide_1ps_ps 0] [value $results $name t_decide_10ps_ps 0]]
        }
    }
    study::table {form corner "offset (ps)" "hysteresis (ps)" "undecided runs" \
        "decision at 1 ps (ps)" "decision at 10 ps (ps)"} $rows
}

# SIZES
# Figures of each size set at the four corners, the largest magnitude of
# each, and the spread of the offset over seeds 1 to 30 at tt.
proc saffstudy::sizes_table {sets jobs} {
    variable corners
    set cases {}
    foreach {label params} $sets {
        set netlist [netlist saff $params]
        foreach corner $corners {
            lappend cases [list ${label}_$corner [deck study/saff.sp $corner $netlist {} {}]]
        }
        for {set seed 1} {$seed <= 30} {incr seed} {
            lappend cases [list ${label}_seed$seed [deck study/saff.sp tt $netlist $seed {}]]
        }
    }
    set results [run $cases $jobs]
    set rows {}
    foreach {label params} $sets {
        set offsets {}
        for {set seed 1} {$seed <= 30} {incr seed} {
            if {[dict exists $results ${label}_seed$seed offset_ps]} {
                lappend offsets [dict get $results ${label}_seed$seed offset_ps]
            }
        }
        set sigma none
        if {[llength $offsets] > 1} {
            set sigma [study::number [lindex [study::spread $offsets] 1] 3]
        }
        set worst {}
        foreach key {t_decide_1ps_ps e_flip_fj e_hold_fj cin_d_ff hysteresis_ps} digits {1 1 1 1 2} {
            set values {}
            foreach corner $corners {
                if {[dict exists $results ${label}_$corner $key]} {
                    lappend values [expr {abs([dict get $results ${label}_$corner $key])}]
                }
            }
            if {[llength $values] == 4} {
                lappend worst [study::number [tcl::mathfunc::max {*}$values] $digits]
            } else {
                lappend worst none
            }
        }
        lassign $worst decision flip hold cin hysteresis
        lappend rows [list $label [expr {[llength $params] ? $params : "defaults"}] $sigma \
            "[llength $offsets] of 30" $decision $flip $hold $cin $hysteresis]
    }
    study::table {set parameters "offset sigma (ps)" "seeds decided" "decision at 1 ps (ps)" \
        "energy, Q changes (fJ)" "energy, Q holds (fJ)" "D pin (fF)" "hysteresis (ps)"} $rows
}

# TIME CONSTANT
# The hand value C / gm of the out node at the balance point against the
# value from the bench's decision times at 1 and 10 ps, and from a copy of the
# bench whose 10 ps runs are made at 0.1 ps, where the slope is read from 0.1
# to 1 ps and comes out negative.
proc saffstudy::tau_table {jobs} {
    set netlist [netlist saff {}]
    set small [list {let cases\[2\] =} {let cases[2] = 0.1e-12} {let cases\[3\] =} {let cases[3] = -0.1e-12}]
    set cases {}
    foreach corner {tt ss_hot} {
        lappend cases [list tau_hand_$corner [deck study/saff_tau.sp $corner $netlist {} {}]]
        lappend cases [list tau_bench_$corner [deck study/saff.sp $corner $netlist {} {}]]
        lappend cases [list tau_small_$corner [deck study/saff.sp $corner $netlist {} $small]]
    }
    set results [run $cases $jobs]
    set rows {}
    foreach corner {tt ss_hot} {
        set below none
        if {[dict exists $results tau_small_$corner tau_ps]} {
            set below [study::number [expr {-[dict get $results tau_small_$corner tau_ps]}] 1]
        }
        lappend rows [list $corner [value $results tau_hand_$corner v_balance 3] \
            [value $results tau_hand_$corner c_out_ff 2] [value $results tau_hand_$corner gm_us 0] \
            [value $results tau_hand_$corner tau_hand_ps 1] [value $results tau_bench_$corner tau_ps 1] $below]
    }
    study::table {corner "balance point (V)" "out node, devices (fF)" "gm n + p (uS)" \
        "C / gm (ps)" "from decisions at 1 and 10 ps (ps)" "from decisions at 0.1 and 1 ps (ps)"} $rows
}

# VOLTAGE OFFSET
# Per seed, the time offset with ideal ramps against the voltage offset that
# flips the decision with the ramps together, divided by the ramp's slope.
proc saffstudy::vos_table {form jobs} {
    set netlist [netlist $form {}]
    set cases {}
    for {set seed 1} {$seed <= 30} {incr seed} {
        lappend cases [list vos_${form}_seed$seed [deck study/saff_vos.sp tt $netlist $seed {}]]
    }
    set results [run $cases $jobs]
    set times {}
    set ratios {}
    set worst 0
    foreach name [dict keys $results] {
        foreach key {toffset_ps vos_mv slope_mv_per_ps undecided} {
            if {![dict exists $results $name $key]} {
                error "saffstudy: $name printed no $key"
            }
        }
        if {[dict get $results $name undecided] != 0} {
            error "saffstudy: $name has an undecided run"
        }
        set time [dict get $results $name toffset_ps]
        set ratio [expr {[dict get $results $name vos_mv] / [dict get $results $name slope_mv_per_ps]}]
        lappend times $time
        lappend ratios $ratio
        set worst [expr {max($worst, abs($time - $ratio))}]
    }
    lassign [study::spread $times] time_mean time_sigma
    lassign [study::spread $ratios] ratio_mean ratio_sigma
    study::table {method "mean (ps)" "sigma (ps)" "largest difference of a seed (ps)"} [list \
        [list "time offset, bisected in time" [study::number $time_mean 3] [study::number $time_sigma 3] -] \
        [list "voltage offset / slope" [study::number $ratio_mean 3] [study::number $ratio_sigma 3] \
            [study::number $worst 3]]]
}

# COUPLING TO THE X NODES
# Q and QB switch after every decision. A capacitance from them to the x
# nodes, which only the latch nfets pull up, leaves a memory of the last
# decision unless the x nodes have precharge stacks of their own.
proc saffstudy::coupling_table {jobs} {
    set forms {saff_present present saff_open_x "open x" saff lean}
    set cases {}
    foreach {form label} $forms {
        foreach coupling {0 0.1 0.7} {
            set netlist [netlist $form {}]
            regsub -line {^\.ends saff$} $netlist "ccouple_d Q x_d ${coupling}f\nccouple_c QB x_c ${coupling}f\n.ends saff" netlist
            lappend cases [list couple_${form}_$coupling [deck study/saff.sp tt $netlist {} {}]]
        }
    }
    set results [run $cases $jobs]
    set rows {}
    foreach {form label} $forms {
        foreach coupling {0 0.1 0.7} {
            set name couple_${form}_$coupling
            lappend rows [list $label $coupling [value $results $name hysteresis_ps 3] \
                [value $results $name t_decide_1ps_ps 0]]
        }
    }
    study::table {form "Q to x_d, QB to x_c (fF)" "hysteresis (ps)" "decision at 1 ps (ps)"} $rows
}

# TIME STEP
# The bench at tt under the mismatch of seed 3, so the offset is not zero by
# symmetry, with the time step of the bench and a four times finer one.
proc saffstudy::step_table {jobs} {
    set netlist [netlist saff {}]
    set cases {}
    foreach {label step} {coarse 2p fine 0.5p} {
        set edits [list {    tran 1p 3.25n 0 2p} "    tran 0.1p 3.25n 0 $step" \
            {  tran 1p 4.4n 0 2p} "  tran 0.1p 4.4n 0 $step"]
        lappend cases [list step_$label [deck study/saff.sp tt $netlist 3 $edits]]
    }
    set results [run $cases $jobs]
    set rows {}
    foreach key {offset_ps hysteresis_ps t_decide_1ps_ps e_flip_fj cin_d_ff} {
        lappend rows [list $key [value $results step_coarse $key 3] [value $results step_fine $key 3]]
    }
    study::table {figure "tmax 2 ps" "tmax 0.5 ps"} $rows
}

# LEAN FORM
# The earlier forms, then the generator's form at five sizes, each on the
# schematic and extracted. small has every width and length at the kit's least.
proc saffstudy::lean_points {} {
    set small {}
    dict for {key rule} [tdlib::saff::rules] {
        switch -- [lindex $rule 0] {
            width {dict set small $key 0.42}
            length {dict set small $key 0.15}
        }
    }
    set sizes [list \
        small $small \
        medium {wn_in 1 wn_latch 1} \
        default {} \
        wide {wn_in 3 wn_latch 2 wp_latch 0.6 wp_charge 0.6} \
        "present sizes" {wn_in 4 wn_latch 2 wp_latch 0.6 wp_charge 0.84 wn_inv 0.42 wp_inv 0.84
            wn_drive 0.6 wp_drive 0.6 wn_keep 0.42 ln_keep 0.3 wp_keep 0.42 lp_keep 0.15}]
    set points {
        {present saff_present schematic {}}
        {"open x" saff_open_x schematic {}}
        {"own input" saff_own schematic {}}
        {"NAND arbiter" saff_nand schematic {}}
        {lean saff schematic {}}
    }
    foreach {label params} $sizes {
        foreach view {schematic extracted} {
            lappend points [list $label saff $view $params]
        }
    }
    return $points
}

# The bench wires the cell by position, so the extracted ports must come in
# the schematic's order, and a device lost by the extraction must not pass.
proc saffstudy::extracted {folder params} {
    set text [study::extract $folder saff $params]
    regexp -line {^\.subckt saff (.*)$} $text -> ports
    if {$ports ne [join [tdlib::saff::ports]]} {
        error "saffstudy: the extracted cell in $folder has the ports $ports"
    }
    set found [regexp -all -line {^X} $text]
    set wanted [regexp -all -line {^X} [tdlib::saff::spice saff $params]]
    if {$found != $wanted} {
        error "saffstudy: the extracted cell in $folder has $found devices, the schematic $wanted"
    }
    return $text
}

# The signed value of largest magnitude over the corners, with its corner,
# or none when a corner lacks it.
proc saffstudy::largest {values digits} {
    variable corners
    set best {}
    foreach corner $corners {
        if {![dict exists $values $corner]} {
            return none
        }
        set value [dict get $values $corner]
        if {$best eq "" || abs($value) > abs([lindex $best 0])} {
            set best [list $value $corner]
        }
    }
    lassign $best value corner
    return "[study::number $value $digits] ($corner)"
}

proc saffstudy::lean_row {label view run results} {
    variable corners
    set offsets {}
    set hysteresis {}
    set undecided 0
    foreach corner $corners {
        set figures [expr {[dict exists $results ${run}_$corner] ? [dict get $results ${run}_$corner] : {}}]
        foreach key {offset_ps hysteresis_ps} name {offsets hysteresis} {
            if {[dict exists $figures $key]} {
                dict set $name $corner [dict get $figures $key]
            }
        }
        if {![dict exists $figures undecided]} {
            set undecided none
        } elseif {$undecided ne "none" && [dict get $figures undecided] > 0} {
            incr undecided
        }
    }

    set seeds {}
    for {set seed 1} {$seed <= 30} {incr seed} {
        if {[dict exists $results ${run}_seed$seed offset_ps]} {
            lappend seeds [dict get $results ${run}_seed$seed offset_ps]
        }
    }
    set sigma none
    if {[llength $seeds] > 1} {
        set sigma [study::number [lindex [study::spread $seeds] 1] 3]
    }

    list $label $view \
        [value $results ${run}_ff_hot e_flip_fj 1] [value $results ${run}_ff_hot e_hold_fj 1] \
        [value $results ${run}_ff_hot cin_d_ff 2] [value $results ${run}_ff_hot cin_clk_ff 2] \
        [decision $results ${run}_ss_hot t_decide_1ps_ps] [decision $results ${run}_ss_hot t_decide_5ps_tap_ps] \
        [decision $results ${run}_ss_hot t_decide_10ps_ps] [tau $results ${run}_ss_hot] \
        [largest $offsets 2] [largest $hysteresis 2] $undecided $sigma "[llength $seeds] of 30"
}

# The bench reads 1 s for a decision that never reached the rails, and its
# tau is then no figure at all.
proc saffstudy::decision {results name key} {
    set text [value $results $name $key 0]
    if {$text ne "none" && $text >= 1e9} {
        return "not decided"
    }
    return $text
}

proc saffstudy::tau {results name} {
    foreach key {t_decide_1ps_ps t_decide_10ps_ps} {
        if {[decision $results $name $key] in {none "not decided"}} {
            return none
        }
    }
    value $results $name tau_ps 1
}

proc saffstudy::lean_table {jobs} {
    points_table lean [lean_points] $jobs
}

# Points with the same netlist share their runs. Drawings of an earlier run
# of the table are deleted first, so the extracted netlists always follow the
# layout generator as it stands.
proc saffstudy::points_table {table points jobs} {
    variable corners
    variable folder
    set drawings [file join $folder drawn_$table]
    file delete -force $drawings

    # CASES
    # Every point gets the edge the bench's tap buffers give at its own pin load.
    set shared [dict create]
    set runs {}
    set cases {}
    foreach point $points {
        lassign $point label form view params
        set name ${table}_[string map {{ } _} $label]
        if {$view eq "extracted"} {
            append name _extracted
            set netlist [extracted [file join $drawings $name] $params]
        } else {
            set netlist [netlist $form $params]
        }
        if {![dict exists $shared $netlist]} {
            dict set shared $netlist $name
            foreach corner $corners {
                lappend cases [list ${name}_$corner [deck study/saff.sp $corner $netlist {} {}]]
            }
            for {set seed 1} {$seed <= 30} {incr seed} {
                lappend cases [list ${name}_seed$seed [deck study/saff.sp tt $netlist $seed {}]]
            }
        }
        lappend runs [dict get $shared $netlist]
    }

    # ROWS
    set results [run $cases $jobs]
    set rows {}
    foreach point $points run $runs {
        lassign $point label form view
        lappend rows [lean_row $label $view $run $results]
    }
    study::table {point netlist "energy, Q changes (fJ)" "energy, Q holds (fJ)" "D pin (fF)" \
        "CLK pin (fF)" "decision at 1 ps (ps)" "decision at 5 ps from tap (ps)" "decision at 10 ps (ps)" "tau (ps)" \
        "offset, largest (ps)" "hysteresis, largest (ps)" "undecided corners" \
        "offset sigma (ps)" "seeds decided"} $rows
}

# ATTEMPTS
# The size sets that the design attempts on the open rows tried, each on the
# extracted cell as the generator draws it now. first is the lean form's first
# sizes; the others change the precharge, the latch and the input pair from
# there, and default is the instance that was kept.
proc saffstudy::attempt_points {} {
    set first {wn_in 2 wn_latch 1.5 wp_latch 0.42 wp_charge 0.42 wn_inv 0.42 wp_inv 0.42
        wn_drive 0.6 wp_drive 0.42}
    set sets [list \
        first $first \
        "first, precharge 0.84" [dict replace $first wp_charge 0.84] \
        "input 2, latch 1.5, drive 1.2" {wn_in 2 wn_latch 1.5 wp_latch 0.42 wn_inv 0.6 wp_inv 1.2
            wn_drive 1.2 wp_drive 1.2} \
        "the same, latch pfet 0.84" {wn_in 2 wn_latch 1.5 wp_latch 0.84 wn_inv 0.6 wp_inv 1.2
            wn_drive 1.2 wp_drive 1.2} \
        "inverter and drivers 0.42 to 0.84" {wn_inv 0.42 wp_inv 0.84 wn_drive 0.84 wp_drive 0.84} \
        "default, precharge 0.6" {wp_charge 0.6} \
        "latch 3, latch pfet 0.84" {wn_latch 3 wp_latch 0.84} \
        "default, keepers 1 um long" {ln_keep 1 lp_keep 1} \
        default {}]
    set points {}
    foreach {label params} $sets {
        lappend points [list $label saff extracted $params]
    }
    return $points
}

# RISING TAPS
# The flip-flop of the line's rising taps, on line nodes as adc4 puts it: the
# bench saff_rise.sp at the corners, with the VTC pair's schematic for td, and
# the offset deck under seeds 1 to 30 at tt. A point is drawn and extracted
# with the sign-off commands when its view is extracted.
proc saffstudy::rise_points {} {
    set base {wn_in 2 wn_latch 1.5 wp_latch 0.42 wp_charge 0.42 wn_inv 0.42 wp_inv 0.84
        wn_drive 0.84 wp_drive 0.84}
    set points [list {lean saff schematic {}}]
    foreach {label changes} {
        "input 2" {}
        "input 1.5" {wn_in 1.5 wn_latch 1}
        "input 2, small latch" {wn_latch 1 wp_inv 0.42 wn_drive 0.42 wp_drive 0.42}
        "input 2.5" {wn_in 2.5}
        "input 2, latch 2.5" {wn_latch 2.5}
        "input 2, latch 3.5" {wn_latch 3.5}
        "input 2.25, latch 3" {wn_in 2.25 wn_latch 3}
        "input 2.5, latch 3" {wn_in 2.5 wn_latch 3}
    } {
        lappend points [list $label saff schematic [dict merge $base $changes]]
    }
    return $points
}

proc saffstudy::rise_netlist {view folder params} {
    if {$view eq "extracted"} {
        set text [extracted $folder $params]
        regsub -line {^\.subckt saff } $text {.subckt saff_rise } text
        regsub -line {^\.ends saff$} $text {.ends saff_rise} text
        return $text
    }
    tdlib::saff::spice saff_rise $params
}

proc saffstudy::rise_table {points jobs} {
    variable corners
    variable folder
    set drawings [file join $folder drawn_rise]
    file delete -force $drawings
    set vtc [join [list [tdlib::vtc_pair::spice vtc_pair {}] \
        [tdlib::csinv::spice csinv_both {starve both guard both}]] \n]
    set cases {}
    foreach point $points {
        lassign $point label form view params
        set name rise_[string map {{ } _ , {}} $label]_$view
        set netlist [rise_netlist $view [file join $drawings $name] $params]
        foreach corner $corners {
            lappend cases [list ${name}_$corner [deck saff_rise.sp $corner "$netlist\n$vtc" {} {}]]
        }
        for {set seed 1} {$seed <= 30} {incr seed} {
            lappend cases [list ${name}_seed$seed [deck saff_rise_offset.sp tt $netlist $seed {}]]
        }
    }
    set results [run $cases $jobs]
    set rows {}
    foreach point $points {
        lassign $point label form view
        set name rise_[string map {{ } _ , {}} $label]_$view
        set seeds {}
        for {set seed 1} {$seed <= 30} {incr seed} {
            if {[dict exists $results ${name}_seed$seed offset_ps]} {
                lappend seeds [dict get $results ${name}_seed$seed offset_ps]
            }
        }
        set sigma none
        if {[llength $seeds] == 30} {
            set sigma [study::number [lindex [study::spread $seeds] 1] 3]
        }
        set offsets {}
        set hysteresis {}
        foreach corner $corners {
            foreach key {offset_ps hysteresis_ps} table {offsets hysteresis} {
                if {[dict exists $results ${name}_$corner $key]} {
                    dict set $table $corner [dict get $results ${name}_$corner $key]
                }
            }
        }
        lappend rows [list $label $view \
            [value $results ${name}_ff_hot e_change_fj 1] [value $results ${name}_ff_hot e_hold_fj 1] \
            [value $results ${name}_ff_hot e_tone_fj 1] \
            [value $results ${name}_ff_hot cin_d_ff 2] [value $results ${name}_ff_hot cin_clk_ff 2] \
            [value $results ${name}_ss_hot td_ps 1] [decision $results ${name}_ss_hot t_decide_half_td_ps] \
            [largest $offsets 2] [largest $hysteresis 2] $sigma]
    }
    study::table {point netlist "energy, change (fJ)" "energy, hold (fJ)" "energy under the tone (fJ)" \
        "D pin (fF)" "CLK pin (fF)" "td at ss_hot (ps)" "decision at td/2 at ss_hot (ps)" \
        "offset, largest (ps)" "hysteresis, largest (ps)" "offset sigma (ps)"} $rows
}

# RESET ORDER
# At the end of a conversion the START line may reset before STOP, so D falls
# while CLK is still high. The study deck decides 1 (D first), then lets D fall
# tlead before CLK, and reads whether Q still holds the decision once both are
# low. A form whose input pair sees D alone at the out node may decide again.
proc saffstudy::reset_state {figures} {
    foreach key {q_decided_v q_after_v qb_after_v} {
        if {![dict exists $figures $key]} {
            error "saffstudy: the reset run printed no $key"
        }
        set value [dict get $figures $key]
        if {![string is double -strict $value]} {
            error "saffstudy: the reset run printed $key $value"
        }
    }
    dict with figures {}
    if {$q_decided_v < 1.2} {
        error "saffstudy: the reset run did not decide 1 first (Q at $q_decided_v V)"
    }
    if {$q_after_v > 1.2 && $qb_after_v < 0.6} {
        return holds
    }
    if {$q_after_v < 0.6 && $qb_after_v > 1.2} {
        return flips
    }
    return undecided
}

proc saffstudy::reset_table {jobs} {
    set forms {saff_own "own input" saff "lean (default)"}
    set cases {}
    foreach {form label} $forms {
        set netlist [netlist $form {}]
        foreach corner {tt ss_hot ff_hot} {
            foreach lead {60 150 300} {
                set edits [list {.param tlead=} ".param tlead=${lead}p"]
                lappend cases [list reset_${form}_${corner}_$lead \
                    [deck study/saff_reset.sp $corner $netlist {} $edits]]
            }
        }
    }
    set results [run $cases $jobs]
    set rows {}
    foreach {form label} $forms {
        foreach corner {tt ss_hot ff_hot} {
            foreach lead {60 150 300} {
                set name reset_${form}_${corner}_$lead
                set figures [dict get $results $name]
                lappend rows [list $label $corner $lead [reset_state $figures] \
                    [value $results $name e_reset_fj 1]]
            }
        }
    }
    study::table {form corner "D falls before CLK (ps)" "Q after both fall" \
        "energy of the falling edges (fJ)"} $rows
}

# OFFSET SENSITIVITY
# The generator's schematic at its defaults and tt, with 20 mV in series with
# the gate of one device at a time. The bisection takes four more steps than
# the bench, to 1.6 fs, because a small device moves the offset by less than
# the bench's 25 fs bracket.
proc saffstudy::sensitivity_table {jobs} {
    set volts 0.02
    set netlist [netlist saff {}]
    set edits {{let steps =} {let steps = 14}}

    # DEVICES
    set rails {VPWR VGND VPB}
    set devices [dict create]
    foreach line [split $netlist \n] {
        if {![regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+__(\w)fet_\S+\s+w=(\S+)\s+l=(\S+)} $line \
                -> name drain gate source kind w l]} {
            continue
        }
        if {$drain in $rails && $gate in $rails && $source in $rails} {
            continue
        }
        dict set devices $name [dict create type ${kind}fet w $w l $l]
    }
    set chosen {}
    foreach name [dict keys $devices] {
        if {[string match *_d $name]} {
            lappend chosen $name
        }
    }
    lappend chosen Xninput_c Xnlatch_c

    set cases [list [list sens_base [deck study/saff.sp tt $netlist {} $edits]]]
    foreach name $chosen {
        lappend cases [list sens_$name [deck study/saff.sp tt [study::offset_gate $netlist $name $volts] {} $edits]]
    }
    set results [run $cases $jobs]
    sensitivity_rows $devices $chosen $results $volts
}

proc saffstudy::offset_of {results name} {
    if {![dict exists $results $name offset_ps]} {
        error "saffstudy: $name printed no offset"
    }
    set value [dict get $results $name offset_ps]
    if {![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]} {
        error "saffstudy: $name printed the offset $value"
    }
    return $value
}

# Side c counts as measured where it was, and as the mirror of side d
# elsewhere.
proc saffstudy::sensitivity_rows {devices chosen results volts} {
    set base [offset_of $results sens_base]
    set parts [dict create]
    set rows {}
    foreach name $chosen {
        dict with devices $name {}
        set slope [expr {([offset_of $results sens_$name] - $base) / $volts}]
        set sigma [expr {[study::avt $type] / sqrt($w * $l) * [study::vth_factor $type $w $l]}]
        set part [expr {abs($slope * $sigma)}]
        dict set parts $name $part
        lappend rows [list [string range $name 1 end] $type "$w / $l" [study::number $slope 2] \
            [study::number [expr {1000 * $sigma}] 2] [study::number $part 4]]
    }
    set variance 0
    foreach name $chosen {
        if {[string match *_d $name]} {
            set mirror [tdlib::saff::mirror $name]
            set other [expr {[dict exists $parts $mirror] ? [dict get $parts $mirror] : [dict get $parts $name]}]
            set variance [expr {$variance + [dict get $parts $name] ** 2 + $other ** 2}]
        }
    }
    lappend rows [list "both sides" - - - - [study::number [expr {sqrt($variance)}] 3]]
    study::table {device type "W / L (um)" "offset per volt (ps/V)" "threshold sigma (mV)" \
        "offset sigma (ps)"} $rows
}

proc saffstudy::main {argv} {
    set jobs 2
    set chosen {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -jobs {set argv [lassign $argv jobs]}
            -reuse {set saffstudy::reuse 1}
            default {lappend chosen $word}
        }
    }
    set sizes {
        design {}
        small {wn_in 3 wn_latch 1.5}
        large {wn_in 6 wn_latch 3 wp_latch 1}
    }
    foreach table $chosen {
        switch -- $table {
            forms {puts [forms_table $jobs]}
            sizes {puts [sizes_table $sizes $jobs]}
            tau {puts [tau_table $jobs]}
            vos {
                puts [vos_table saff $jobs]
                puts ""
                puts [vos_table saff_open_x $jobs]
            }
            coupling {puts [coupling_table $jobs]}
            step {puts [step_table $jobs]}
            lean {puts [lean_table $jobs]}
            sensitivity {puts [sensitivity_table $jobs]}
            attempts {puts [points_table attempt [attempt_points] $jobs]}
            reset {puts [reset_table $jobs]}
            rise {puts [rise_table [rise_points] $jobs]}
            default {error "saffstudy: no table $table (forms, sizes, tau, vos, coupling, step, lean, sensitivity, attempts, reset, rise)"}
        }
        puts ""
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {saffstudy::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
