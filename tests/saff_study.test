package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 none
source [file join $root tools saff_study.tcl]

# The runs are replaced by canned figures, so these cases need no simulator.
namespace eval saffstudytest {
    variable canned {}
}

proc saffstudytest::with_figures {figures script} {
    variable canned
    set canned $figures
    rename ::saffstudy::run ::saffstudytest::real_run
    proc ::saffstudy::run {cases jobs} {
        set results [dict create]
        foreach case $cases {
            set name [lindex $case 0]
            if {[dict exists $::saffstudytest::canned $name]} {
                dict set results $name [dict get $::saffstudytest::canned $name]
            } else {
                dict set results $name {}
            }
        }
        return $results
    }
    try {
        uplevel 1 $script
    } finally {
        rename ::saffstudy::run {}
        rename ::saffstudytest::real_run ::saffstudy::run
    }
}

# Figures of one size set: the four corners and 30 seeds with offsets 0 and 1
# in turn, whose sample sigma is 0.509.
proc saffstudytest::set_figures {label corner_values} {
    set figures [dict create]
    foreach corner {tt ss_hot ff_cold ff_hot} value $corner_values {
        if {$value ne ""} {
            dict set figures ${label}_$corner [dict create t_decide_1ps_ps $value e_flip_fj $value \
                e_hold_fj $value cin_d_ff $value hysteresis_ps $value]
        }
    }
    for {set seed 1} {$seed <= 30} {incr seed} {
        dict set figures ${label}_seed$seed [dict create offset_ps [expr {$seed % 2}]]
    }
    return $figures
}

proc saffstudytest::row_of {table} {
    lindex [split $table \n] 2
}

# NETLISTS AND DECKS
test saffstudy-1.1 {an earlier form is renamed saff} -body {
    set text [saffstudy::netlist saff_plan {}]
    list [regexp -line {^\.subckt saff D CLK Q QB VPWR VGND VPB$} $text] [regexp -line {^\.ends saff$} $text] \
        [regexp {saff_plan} $text]
} -result {1 1 0}

test saffstudy-1.2 {a form that is not in the file is refused} -body {
    saffstudy::netlist saff_nowhere {}
} -returnCodes error -result {saffstudy: no form saff_nowhere in saff_forms.spice}

test saffstudy-1.3 {an edit replaces the whole line that starts alike, and nothing else} -body {
    set text [saffstudy::deck study/saff.sp tt {} {} {{let steps =} {let steps = 13}}]
    list [regexp -line -all {^let steps = 13$} $text] [regexp -line -all {^let steps = 10$} $text] \
        [regexp -line -all {^let reach = 12.8e-12$} $text]
} -result {1 0 1}

# SIZES TABLE
test saffstudy-2.1 {the worst corner is the largest magnitude, a negative one included} -body {
    saffstudytest::with_figures [saffstudytest::set_figures design {1 -3 2 0}] {
        saffstudytest::row_of [saffstudy::sizes_table {design {}} 1]
    }
} -result {| design | defaults | 0.509 | 30 of 30 | 3.0 | 3.0 | 3.0 | 3.0 | 3.00 |}

test saffstudy-2.2 {the same values in the other order give the same row} -body {
    saffstudytest::with_figures [saffstudytest::set_figures design {0 2 -3 1}] {
        saffstudytest::row_of [saffstudy::sizes_table {design {}} 1]
    }
} -result {| design | defaults | 0.509 | 30 of 30 | 3.0 | 3.0 | 3.0 | 3.0 | 3.00 |}

test saffstudy-2.3 {a corner without figures gives none, never a number} -body {
    saffstudytest::with_figures [saffstudytest::set_figures design {1 2 {} 0}] {
        saffstudytest::row_of [saffstudy::sizes_table {design {}} 1]
    }
} -result {| design | defaults | 0.509 | 30 of 30 | none | none | none | none | none |}

# VOLTAGE OFFSET TABLE
proc saffstudytest::vos_figures {undecided} {
    set figures [dict create]
    for {set seed 1} {$seed <= 30} {incr seed} {
        dict set figures vos_saff_seed$seed [dict create toffset_ps [expr {$seed % 2}] \
            vos_mv [expr {45.0 * ($seed % 2)}] slope_mv_per_ps 45 undecided 0]
    }
    if {$undecided} {
        dict set figures vos_saff_seed7 undecided 1
    }
    return $figures
}

test saffstudy-3.1 {a voltage offset over the slope that equals the time offset reads the same sigma} -body {
    saffstudytest::with_figures [saffstudytest::vos_figures 0] {
        lrange [split [saffstudy::vos_table saff 1] \n] 2 3
    }
} -result {{| time offset, bisected in time | 0.500 | 0.509 | - |} {| voltage offset / slope | 0.500 | 0.509 | 0.000 |}}

test saffstudy-3.2 {a seed with an undecided run fails the table} -body {
    saffstudytest::with_figures [saffstudytest::vos_figures 1] {
        saffstudy::vos_table saff 1
    }
} -returnCodes error -result {saffstudy: vos_saff_seed7 has an undecided run}

test saffstudy-3.3 {a seed that printed no voltage offset fails the table} -body {
    set figures [saffstudytest::vos_figures 0]
    dict unset figures vos_saff_seed3 vos_mv
    saffstudytest::with_figures $figures {
        saffstudy::vos_table saff 1
    }
} -returnCodes error -result {saffstudy: vos_saff_seed3 printed no vos_mv}

# LEAN TABLE
test saffstudy-4.1 {the points are the earlier forms and the five size sets, each on both netlists} -body {
    set sizes {}
    foreach point [saffstudy::lean_points] {
        lassign $point label form view params
        if {$view eq "extracted"} {
            lappend sizes $label [list {*}$params]
        }
    }
    list [lmap point [lrange [saffstudy::lean_points] 0 4] {lrange $point 0 2}] [llength [saffstudy::lean_points]] $sizes
} -result [list {{present saff_present schematic} {{open x} saff_open_x schematic} {{own input} saff_own schematic} {{NAND arbiter} saff_nand schematic} {lean saff schematic}} 15 {small {wn_in 0.42 ln_in 0.15 wn_latch 0.42 wp_latch 0.42 wp_charge 0.42 wn_inv 0.42 wp_inv 0.42 lp_inv 0.15 wn_drive 0.42 wp_drive 0.42 lp_drive 0.15 wn_keep 0.42 ln_keep 0.15 wp_keep 0.42 lp_keep 0.15 wp_stack 0.42} medium {wn_in 1 wn_latch 1} default {} wide {wn_in 3 wn_latch 2 wp_latch 0.6 wp_charge 0.6} {present sizes} {wn_in 4 wn_latch 2 wp_latch 0.6 wp_charge 0.84 wn_inv 0.42 wp_inv 0.84 wn_drive 0.6 wp_drive 0.6 wn_keep 0.42 ln_keep 0.3 wp_keep 0.42 lp_keep 0.15}}]

test saffstudy-4.2 {every size set passes the generator's check} -body {
    lmap point [saffstudy::lean_points] {
        expr {[lindex $point 1] ne "saff" || ![catch {tdlib::check saff [lindex $point 3]}]}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test saffstudy-4.3 {a figure a run did not print is none, never 0} -body {
    set results [dict create]
    foreach corner {tt ss_hot ff_cold ff_hot} {
        dict set results p_$corner {undecided 0 offset_ps 0.5 hysteresis_ps 0.1 tau_ps 20 t_decide_10ps_ps 120}
    }
    dict unset results p_ff_cold offset_ps
    dict set results p_seed1 {offset_ps 0.2}
    saffstudy::lean_row p schematic p $results
} -result {p schematic none none none none none none 120 none none {0.10 (tt)} 0 none {1 of 30}}

test saffstudy-4.4 {a corner that printed no undecided count makes the count none} -body {
    set results [dict create]
    foreach corner {tt ss_hot ff_cold ff_hot} value {1 0 2 0} {
        dict set results p_$corner [dict create undecided $value]
    }
    set counted [lindex [saffstudy::lean_row p schematic p $results] 12]
    dict unset results p_ff_hot undecided
    list $counted [lindex [saffstudy::lean_row p schematic p $results] 12]
} -result {2 none}

test saffstudy-4.5 {the largest magnitude and its corner, whichever order the values come in} -body {
    list [saffstudy::largest {tt 1 ss_hot -3 ff_cold 2 ff_hot 0} 2] \
        [saffstudy::largest {tt 0 ss_hot 2 ff_cold -3 ff_hot 1} 2] \
        [saffstudy::largest {tt -1 ss_hot 0.5 ff_cold 2 ff_hot 2.5} 2] \
        [saffstudy::largest {tt 2.5 ss_hot 2 ff_cold 0.5 ff_hot -1} 2]
} -result {{-3.00 (ss_hot)} {-3.00 (ff_cold)} {2.50 (ff_hot)} {2.50 (tt)}}

test saffstudy-4.6 {a corner without the figure gives none} -body {
    saffstudy::largest {tt 1 ss_hot -3 ff_hot 0} 2
} -result none

test saffstudy-4.7 {a netlist with no extracted subcircuit fails} -body {
    study::rename_extracted "* NGSPICE file created from flat.ext\n\n.end" saff drawn/lean_default
} -returnCodes error -result {study: no extracted subcircuit in drawn/lean_default}

test saffstudy-4.8 {the extracted subcircuit takes the cell's name} -body {
    split [study::rename_extracted "* x\n.subckt flat D CLK\nX0 a D VGND VGND m w=1 l=0.15\n.ends" saff here] \n
} -result {{* x} {.subckt saff D CLK} {X0 a D VGND VGND m w=1 l=0.15} {.ends saff}}

test saffstudy-4.9 {a decision the bench read as 1 s is not decided, and its tau is none} -body {
    set results [dict create p_ss_hot {t_decide_1ps_ps 1e12 t_decide_5ps_tap_ps 300 t_decide_10ps_ps 200 tau_ps 4.3e11}]
    set row [saffstudy::lean_row p extracted p $results]
    dict set results p_ss_hot {t_decide_1ps_ps 999999999 t_decide_5ps_tap_ps 300 t_decide_10ps_ps 200 tau_ps 20}
    list [lrange $row 6 9] [lrange [saffstudy::lean_row p extracted p $results] 6 9]
} -result {{{not decided} 300 200 none} {999999999 300 200 20.0}}

# A deck that ngspice runs in a moment and that prints rerun = 1.
set saffstudytest::quick "v1 a 0 1\nr1 a 0 1\n.op\n.control\nrun\nlet rerun = 1\nprint rerun\n.endc\n.end"

test saffstudy-4.10 {with -reuse, a finished deck left as it was is read from its log, a changed or unfinished one runs again} -setup {
    set keep $saffstudy::folder
    set saffstudy::folder [makeDirectory reuse]
    study::spit [file join $saffstudy::folder same.sp] "* same\n$saffstudytest::quick"
    study::spit [file join $saffstudy::folder changed.sp] "* before\n$saffstudytest::quick"
    foreach name {same changed} {
        study::spit [file join $saffstudy::folder $name.log] "offset_ps = 0.5"
        study::spit [file join $saffstudy::folder $name.done] {}
    }
    study::spit [file join $saffstudy::folder halfway.sp] "* halfway\n$saffstudytest::quick"
    study::spit [file join $saffstudy::folder halfway.log] "offset_ps = 0.5"
    set saffstudy::reuse 1
} -body {
    saffstudy::run [list [list same "* same\n$saffstudytest::quick"] [list changed "* after\n$saffstudytest::quick"] \
        [list halfway "* halfway\n$saffstudytest::quick"]] 1
} -cleanup {
    set saffstudy::reuse 0
    removeDirectory reuse
    set saffstudy::folder $keep
} -result {same {offset_ps 0.5} changed {rerun 1.000000e+00} halfway {rerun 1.000000e+00}}

test saffstudy-4.11 {without -reuse every deck runs again} -setup {
    set keep $saffstudy::folder
    set saffstudy::folder [makeDirectory reuse]
    study::spit [file join $saffstudy::folder same.sp] "* same\n$saffstudytest::quick"
    study::spit [file join $saffstudy::folder same.log] "offset_ps = 0.5"
} -body {
    saffstudy::run [list [list same "* same\n$saffstudytest::quick"]] 1
} -cleanup {
    removeDirectory reuse
    set saffstudy::folder $keep
} -result {same {rerun 1.000000e+00}}

test saffstudy-4.12 {capacitors in either order give the same netlist, numbered again in sorted order} -body {
    set first [study::rename_extracted ".subckt flat D CLK\nX0 a D VGND VGND m w=1 l=0.15\nC0 D a 0.2f\nC1 CLK a 0.1f\n.ends" saff here]
    set second [study::rename_extracted ".subckt flat D CLK\nX0 a D VGND VGND m w=1 l=0.15\nC0 CLK a 0.1f\nC1 D a 0.2f\n.ends" saff here]
    list [expr {$first eq $second}] [split $first \n]
} -result {1 {{.subckt saff D CLK} {X0 a D VGND VGND m w=1 l=0.15} {C0 CLK a 0.1f} {C1 D a 0.2f} {.ends saff}}}

test saffstudy-4.13 {the slope from 0.1 to 1 ps is read with its sign turned, and a run without it gives none} -body {
    set figures [dict create tau_small_tt {tau_ps -20.55} tau_bench_tt {tau_ps 12.8} tau_bench_ss_hot {tau_ps 18.8}]
    saffstudytest::with_figures $figures {
        set lines [split [saffstudy::tau_table 1] \n]
    }
    list [lindex $lines 2] [lindex $lines 3]
} -result {{| tt | none | none | none | none | 12.8 | 20.6 |} {| ss_hot | none | none | none | none | 18.8 | none |}}

# SENSITIVITY TABLE
test saffstudy-5.1 {the kit's geometry factor of a 1 / 0.15 nfet is the hand value} -body {
    set factor [study::vth_factor nfet 1 0.15]
    list [expr {abs($factor / 2.363 - 1) < 0.005}] [study::vth_factor pfet 1 0.15]
} -result {1 1.0}

test saffstudy-5.2 {a gate offset of a given voltage, and 2 mV by default} -body {
    set text [saffstudy::netlist saff {}]
    list [regexp -line {^Voffset_Xninput_d offset_Xninput_d D 0.02$} [study::offset_gate $text Xninput_d 0.02]] \
        [regexp -line {^Voffset_Xninput_d offset_Xninput_d D 0.002$} [study::offset_gate $text Xninput_d]]
} -result {1 1}

proc saffstudytest::sensitivity_figures {} {
    set figures [dict create sens_base {offset_ps 0.001}]
    foreach name {Xninput_d Xnlatch_d Xplatch_d Xpcharge_d Xpstack_d Xninvert_d Xpinvert_d Xpdrive_d
            Xndrive_d Xnkeep_d Xpkeep_d Xninput_c Xnlatch_c} {
        dict set figures sens_$name {offset_ps 0.001}
    }
    dict set figures sens_Xninput_d {offset_ps 0.201}
    dict set figures sens_Xninput_c {offset_ps -0.199}
    return $figures
}

test saffstudy-5.3 {the root sum of squares counts side c as measured where it was} -body {
    saffstudytest::with_figures [saffstudytest::sensitivity_figures] {
        set lines [split [saffstudy::sensitivity_table 1] \n]
    }
    set w [dict get [tdlib::saff::defaults] wn_in]
    set l [dict get [tdlib::saff::defaults] ln_in]
    set sigma [expr {[study::avt nfet] / sqrt($w * $l) * [study::vth_factor nfet $w $l]}]
    set tail "$w / $l | %s | [study::number [expr {1000 * $sigma}] 2] | [study::number [expr {10 * $sigma}] 4] |"
    list [expr {[lindex $lines 2] eq "| ninput_d | nfet | [format $tail 10.00]"}] \
        [expr {[lindex $lines end-2] eq "| ninput_c | nfet | [format $tail -10.00]"}] \
        [expr {[lindex $lines end] eq "| both sides | - | - | - | - | [study::number [expr {10 * $sigma * sqrt(2)}] 3] |"}]
} -result {1 1 1}

test saffstudy-5.4 {a device run that printed no offset fails the table} -body {
    set figures [saffstudytest::sensitivity_figures]
    dict set figures sens_Xplatch_d {undecided 1}
    saffstudytest::with_figures $figures {
        saffstudy::sensitivity_table 1
    }
} -returnCodes error -result {saffstudy: sens_Xplatch_d printed no offset}

test saffstudy-5.5 {a garbled offset fails the table} -body {
    set figures [saffstudytest::sensitivity_figures]
    dict set figures sens_base {offset_ps nan}
    saffstudytest::with_figures $figures {
        saffstudy::sensitivity_table 1
    }
} -returnCodes error -result {saffstudy: sens_base printed the offset nan}

# ATTEMPTS AND RESET ORDER
test saffstudy-6.1 {every attempt is an extracted size set that the generator takes, the kept one last} -body {
    set points [saffstudy::attempt_points]
    list [llength $points] [lsort -unique [lmap point $points {lrange $point 1 2}]] \
        [lmap point $points {catch {tdlib::check saff [lindex $point 3]}}] [lindex $points end] \
        [llength [lsort -unique [lmap point $points {lindex $point 0}]]]
} -result {9 {{saff extracted}} {0 0 0 0 0 0 0 0 0} {default saff extracted {}} 9}

test saffstudy-6.2 {Q that keeps its decision holds, Q that took the other one flips} -body {
    list [saffstudy::reset_state {q_decided_v 1.8 q_after_v 1.8 qb_after_v 0}] \
        [saffstudy::reset_state {q_decided_v 1.8 q_after_v 0 qb_after_v 1.8}] \
        [saffstudy::reset_state {q_decided_v 1.8 q_after_v 0.9 qb_after_v 0.9}]
} -result {holds flips undecided}

test saffstudy-6.3 {just past each level the state is undecided} -body {
    list [saffstudy::reset_state {q_decided_v 1.8 q_after_v 1.21 qb_after_v 0.59}] \
        [saffstudy::reset_state {q_decided_v 1.8 q_after_v 1.19 qb_after_v 0.59}] \
        [saffstudy::reset_state {q_decided_v 1.8 q_after_v 1.21 qb_after_v 0.61}] \
        [saffstudy::reset_state {q_decided_v 1.8 q_after_v 0.59 qb_after_v 1.19}]
} -result {holds undecided undecided undecided}

test saffstudy-6.4 {a run that did not decide 1 first fails} -body {
    saffstudy::reset_state {q_decided_v 1.19 q_after_v 1.8 qb_after_v 0}
} -returnCodes error -result {saffstudy: the reset run did not decide 1 first (Q at 1.19 V)}

test saffstudy-6.5 {a missing or garbled level fails} -body {
    list [catch {saffstudy::reset_state {q_decided_v 1.8 qb_after_v 0}} a] $a \
        [catch {saffstudy::reset_state {q_decided_v 1.8 q_after_v 1.8e qb_after_v 0}} b] $b
} -result {1 {saffstudy: the reset run printed no q_after_v} 1 {saffstudy: the reset run printed q_after_v 1.8e}}

test saffstudy-6.6 {the reset table states each form, corner and lead in order} -body {
    set figures [dict create]
    foreach form {saff_own saff} {
        foreach corner {tt ss_hot ff_hot} {
            foreach lead {60 150 300} {
                dict set figures reset_${form}_${corner}_$lead \
                    {q_decided_v 1.8 q_after_v 1.8 qb_after_v 0 e_reset_fj 20}
            }
        }
    }
    dict set figures reset_saff_own_ff_hot_150 {q_decided_v 1.8 q_after_v 0 qb_after_v 1.8 e_reset_fj 70}
    saffstudytest::with_figures $figures {
        set lines [split [saffstudy::reset_table 1] \n]
    }
    list [llength $lines] [lindex $lines 2] [lindex $lines 9]
} -result {20 {| own input | tt | 60 | holds | 20.0 |} {| own input | ff_hot | 150 | flips | 70.0 |}}

test saffstudy-6.7 {a reset run that printed nothing fails the table} -body {
    saffstudytest::with_figures {} {
        saffstudy::reset_table 1
    }
} -returnCodes error -result {saffstudy: the reset run printed no q_decided_v}

# RISE TABLE
proc saffstudytest::rise_figures {name offsets seeds} {
    set figures [dict create]
    foreach corner {tt ss_hot ff_cold ff_hot} offset $offsets {
        dict set figures ${name}_$corner [dict create offset_ps $offset hysteresis_ps [expr {-$offset}] \
            e_change_fj 100 e_hold_fj 60 e_tone_fj 75.47 cin_d_ff 4.5 cin_clk_ff 4.6 td_ps 13.8 \
            t_decide_half_td_ps 225]
    }
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        dict set figures ${name}_seed$seed [dict create offset_ps [expr {$seed % 2}]]
    }
    return $figures
}

test saffstudy-5.1 {the rise table takes the largest offset by magnitude and the sigma of 30 seeds} -body {
    saffstudytest::with_figures [saffstudytest::rise_figures rise_one_schematic {0.1 -0.3 0.2 0} 30] {
        saffstudytest::row_of [saffstudy::rise_table {{one saff schematic {}}} 1]
    }
} -result {| one | schematic | 100.0 | 60.0 | 75.5 | 4.50 | 4.60 | 13.8 | 225 | -0.30 (ss_hot) | 0.30 (ss_hot) | 0.509 |}

test saffstudy-5.2 {a seed without its offset leaves no sigma, the same offset the other way round stays the largest} -body {
    saffstudytest::with_figures [saffstudytest::rise_figures rise_one_schematic {0.3 -0.1 0.2 0} 29] {
        saffstudytest::row_of [saffstudy::rise_table {{one saff schematic {}}} 1]
    }
} -result {| one | schematic | 100.0 | 60.0 | 75.5 | 4.50 | 4.60 | 13.8 | 225 | 0.30 (tt) | -0.30 (tt) | none |}

cleanupTests
