set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tdlib]
package require tdlib
source [file join $root benches post vtc_transfer.tcl]

namespace eval study {
    variable root $::root
    variable corners {
        tt         {process tt vdd 1.80 temp 27 rescap nom}
        ss_hot     {process ss vdd 1.71 temp 85 rescap high}
        ff_cold    {process ff vdd 1.89 temp -40 rescap low}
        ff_hot     {process ff vdd 1.89 temp 85 rescap low}
        ss_cold    {process ss vdd 1.71 temp -40 rescap high}
        ff_hot_low {process ff vdd 1.71 temp 85 rescap low}
    }
    variable all_corners {tt ss_hot ff_cold ff_hot ss_cold ff_hot_low}
    variable extracted 0
}

# KIT HEADER
# The model files of the sign-off runs. Mismatch is on when seed is given.
proc study::header {corner {seed {}}} {
    variable corners
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    dict with corners $corner {}
    set rc [dict get {nom typical high high low low} $rescap]
    set lines [list ".param MC_MM_SWITCH=[expr {$seed eq {} ? 0 : 1}]" ".param MC_PR_SWITCH=0"]
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    foreach file [list parameters_fet_$process parameters_res_$rescap parameters_cap_$rescap \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include $kit/continuous/$file.spice"
    }
    lappend lines ".include $kit/corners/$process.spice"
    lappend lines ".include $kit/corners/$process/specialized_cells.spice"
    lappend lines ".include $kit/rescap/res_${rc}__cap_$rc.spice"
    lappend lines ".include $kit/rescap/res_${rc}__cap_${rc}__lin.spice"
    if {$seed ne ""} {
        lappend lines ".option seed=$seed"
    }
    lappend lines ".temp $temp" ".param vdd=$vdd"
    join $lines \n
}

proc study::slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc study::spit {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# NETLISTS
# With -extracted a parameter set is drawn by the generator and extracted with
# the commands of the sign-off extraction, once for all its corners. The
# mismatch table always extracts, and the ramp table never does, because it
# probes inner nodes by their schematic names.
proc study::netlist {folder params} {
    variable extracted
    if {!$extracted} {
        return [tdlib::vtc_pair::spice vtc_pair $params]
    }
    extract $folder vtc_pair $params
}

# Draws a parameter set as a cell named after its generator and extracts it
# flat in folder. A folder that already holds the extracted netlist is reused.
proc study::extract {folder generator params} {
    variable root
    set path [file join $folder ${generator}_extracted.spice]
    if {[file exists $path]} {
        return [slurp $path]
    }
    file mkdir $folder
    spit [file join $folder cell.tcl] [list tdlib::emit $generator $generator $params]
    spit [file join $folder extract.tcl] [join [list \
        "crashbackups stop" "drc off" "gds read build/gds/$generator.gds" "load $generator" \
        "select top cell" "flatten flat" "load flat" "select top cell" "extract do local" \
        "ext2spice lvs" "ext2spice hierarchy off" "ext2spice subcircuit top on" \
        "ext2spice cthresh 0" "extract no resistance" "extract do aliases" "extract all" \
        "ext2spice -o flat.spice" "quit -noprompt" \
    ] \n]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set magic [list magic -dnull -noconsole -rcfile $rc]
    exec sh -c "cd [list $folder] && TDLIB_INSTANCE=cell.tcl [join $magic] [list [file join $root tools emit.tcl]] > emit.log 2>&1"
    exec sh -c "cd [list $folder] && [join $magic] extract.tcl > extract.log 2>&1"
    set text [rename_extracted [slurp [file join $folder flat.spice]] $generator $folder]
    spit $path $text
    return $text
}

# Magic names the flattened cell flat. It writes the capacitors in an order
# that changes from run to run, so they are sorted by nodes and value and
# numbered again, and one layout always gives the same netlist.
proc study::rename_extracted {text cell folder} {
    if {![regsub -line {^\.subckt flat } $text ".subckt $cell " text]} {
        error "study: no extracted subcircuit in $folder"
    }
    regsub -line {^\.ends.*$} $text ".ends $cell" text
    set lines {}
    set capacitors {}
    foreach line [split $text \n] {
        if {[regexp {^C\S*\s+(.*)$} $line -> rest]} {
            if {![llength $capacitors]} {
                lappend lines @capacitors
            }
            lappend capacitors $rest
        } else {
            lappend lines $line
        }
    }
    set numbered {}
    foreach rest [lsort $capacitors] {
        lappend numbered "C[llength $numbered] $rest"
    }
    set at [lsearch -exact $lines @capacitors]
    if {$at >= 0} {
        set lines [lreplace $lines $at $at {*}$numbered]
    }
    join $lines \n
}

# Multiplies every extracted capacitor, which the RC setting of a corner leaves
# alone.
proc study::scale_wiring {netlist factor} {
    set lines {}
    foreach line [split $netlist \n] {
        if {[regexp {^(C\S*\s+\S+\s+\S+\s+)([0-9.eE+-]+)([a-zA-Z]*)(.*)$} $line -> head value unit tail]} {
            set line "$head[expr {$value * $factor}]$unit$tail"
        }
        lappend lines $line
    }
    join $lines \n
}

# Puts a source in series with the gate of one device, 2 mV unless given.
proc study::offset_gate {netlist device {volts 0.002}} {
    set lines {}
    set done 0
    foreach line [split $netlist \n] {
        if {[regexp "^$device\\s" $line]} {
            set fields [split [regsub -all {\s+} $line " "] " "]
            set gate [lindex $fields 2]
            lset fields 2 offset_$device
            set line "[join $fields]\nVoffset_$device offset_$device $gate $volts"
            set done 1
        }
        lappend lines $line
    }
    if {!$done} {
        error "study: no device $device to offset"
    }
    join $lines \n
}

# ONE CASE
# params are generator parameters, bench holds vcm, vbias, en, vmax, points,
# wiring, offset and ramp.
proc study::deck {corner netlist bench seed} {
    variable root
    if {[dict exists $bench wiring]} {
        set netlist [scale_wiring $netlist [dict get $bench wiring]]
    }
    if {[dict exists $bench offset]} {
        set netlist [offset_gate $netlist [dict get $bench offset]]
    }
    set lines [split [slurp [file join $root benches tdlib vtc_pair.sp]] \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[dict exists $bench vcm] && [string match ".param vcm=*" $line]} {
            set line ".param vcm=[dict get $bench vcm]"
        }
        if {[dict exists $bench vbias] && [string match "vbias bias 0 *" $line]} {
            set line "vbias bias 0 [dict get $bench vbias]"
        }
        if {[dict exists $bench en] && [string match "ven en 0 *" $line]} {
            set line "ven en 0 [dict get $bench en]"
        }
        foreach name {vmax points} {
            if {[dict exists $bench $name] && [string match "let $name = *" $line]} {
                set line "let $name = [dict get $bench $name]"
            }
        }
        lappend body $line

        # The ramp probe needs the schematic's node names.
        if {[dict exists $bench ramp] && [string match "*meas tran t_stop *" $line]} {
            set level [dict get $bench ramp]
            foreach half {p n} {
                lappend body "  meas tran ramp_$half trig v(clk) val=\$&half rise=2 targ v(xdut.ramp_$half) val=$level fall=2"
            }
            lappend body {  echo "$&vdiff $&ramp_p $&ramp_n" >> vtc_ramp.txt}
        }
    }
    join [list [lindex $lines 0] [header $corner $seed] $netlist \
        [tdlib::csinv::spice csinv_both {starve both guard both}] {*}$body] \n
}

proc study::start {name corner params bench seed} {
    variable root
    set folder [file join $root build study $name]
    set shared [file join $root build study netlists [expr {[dict size $params] ? [join $params _] : "defaults"}]]
    set netlist [netlist $shared $params]
    file delete -force $folder
    file mkdir $folder
    spit [file join $folder run.sp] [deck $corner $netlist $bench $seed]
    open |[list sh -c "cd [list $folder] && ngspice -b run.sp > run.log 2>&1"] r
}

proc study::finish {name} {
    variable root
    set folder [file join $root build study $name]
    set log [file join $folder run.log]
    set text [slurp $log]
    set figures [vtc::figures [vtc::read_transfer [file join $folder vtc_transfer.txt]]]
    foreach name {e_conv_pj i_idle_na} {
        if {![regexp -line "^$name = (\\S+)" $text -> value]} {
            error "study: $name is missing from $log"
        }
        dict set figures $name $value
    }
    set ramp [file join $folder vtc_ramp.txt]
    if {[file exists $ramp]} {
        set rows [lsort -real -index 0 [split [string trim [slurp $ramp]] \n]]
        lassign [lindex $rows 0] -> low_p low_n
        lassign [lindex $rows end] -> high_p high_n
        dict set figures ramp_span_ps [expr {1e12 * (($high_n - $high_p) - ($low_n - $low_p))}]
    }
    return $figures
}

# Runs every case, jobs at a time. A case is a list: name corner params bench
# seed.
proc study::run {cases jobs} {
    set results [dict create]
    set waiting $cases
    set running {}
    while {[llength $waiting] || [llength $running]} {
        while {[llength $running] < $jobs && [llength $waiting]} {
            set waiting [lassign $waiting case]
            lassign $case name corner params bench seed
            lappend running [list [start $name $corner $params $bench $seed] $name]
        }
        set running [lassign $running first]
        lassign $first pipe name
        fconfigure $pipe -blocking 1
        read $pipe
        if {[catch {close $pipe} message]} {
            error "study: ngspice failed in case $name: $message"
        }
        # A case without both edges is a result of the study, not an error of it.
        if {[catch {finish $name} figures]} {
            set figures [dict create failed $figures]
        }
        dict set results $name $figures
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

# TABLE KINDS
proc study::corner_table {sets jobs} {
    variable all_corners
    set cases {}
    foreach {label params bench} $sets {
        foreach corner $all_corners {
            lappend cases [list ${label}_$corner $corner $params $bench {}]
        }
    }
    set results [run $cases $jobs]
    set rows {}
    foreach {label params bench} $sets {
        foreach corner $all_corners {
            set figures [dict get $results ${label}_$corner]
            if {[dict exists $figures failed]} {
                lappend rows [list $label $corner "no edge" - - - - -]
                continue
            }
            lappend rows [list $label $corner \
                [number [dict get $figures span_ps] 1] [number [dict get $figures inl_lsb] 3] \
                [number [dict get $figures skew_lsb] 3] [number [dict get $figures t_late_ps] 0] \
                [number [dict get $figures e_conv_pj] 3] [number [dict get $figures i_idle_na] 1]]
        }
    }
    table {case corner {span (ps)} {INL (LSB)} {skew (LSB)} {latest edge (ps)} {energy (pJ)} {idle (nA)}} $rows
}

# Output span against the span of the ramps alone, crossing the level given.
proc study::ramp_table {sets jobs} {
    set cases {}
    foreach {label params bench} $sets {
        lappend cases [list ${label}_tt tt $params $bench {}]
    }
    set results [run $cases $jobs]
    set rows {}
    foreach {label params bench} $sets {
        set figures [dict get $results ${label}_tt]
        lappend rows [list $label [dict get $bench ramp] [number [dict get $figures span_ps] 1] \
            [number [dict get $figures ramp_span_ps] 1]]
    }
    table {case {ramp level (V)} {output span (ps)} {ramp span (ps)}} $rows
}

# SENSITIVITY
# Names the role of each device of an extracted netlist from its connections:
# the clock devices take CLK, the sharpening inverter the clock pfet's drain,
# the buffer the sharpening output and the output inverter the buffer output.
proc study::roles {netlist} {
    set devices {}
    foreach line [split $netlist \n] {
        if {![regexp {^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+).*\sw=([0-9.]+)\s+l=([0-9.]+)} $line -> name drain gate source body model w l]} {
            continue
        }
        set type [expr {[string match *pfet* $model] ? "pfet" : "nfet"}]
        dict set devices $name [dict create drain $drain gate $gate source $source type $type w $w l $l]
    }
    set rails {VGND VPWR VPB}
    set roles {}
    set next {}
    dict for {name device} $devices {
        dict with device {}
        if {$drain in $rails && $gate in $rails && $source in $rails} {
            continue
        }
        set role [dict get {
            CLK clock VINP input VINN input VBIAS bias EN enable
        } [expr {$gate in {CLK VINP VINN VBIAS EN} ? $gate : "CLK"}]]
        if {$gate ni {CLK VINP VINN VBIAS EN}} {
            set role ""
        }
        if {$role eq "clock" && $type eq "pfet"} {
            lappend next [expr {$drain eq "VPWR" ? $source : $drain}] sharpening
        }
        dict set roles $name $role
    }
    foreach stage {sharpening buffer output} following {buffer output {}} {
        set found {}
        foreach {net role} $next {
            if {$role ne $stage} {
                continue
            }
            dict for {name device} $devices {
                if {[dict get $device gate] eq $net} {
                    dict set roles $name $stage
                    set out [dict get $device drain]
                    if {$out in $rails} {
                        set out [dict get $device source]
                    }
                    if {$following ne ""} {
                        lappend found $out $following
                    }
                }
            }
        }
        set next $found
    }
    dict for {name role} $roles {
        if {$role eq ""} {
            error "study: device $name has no role"
        }
    }
    list $devices $roles
}

# The kit's per-device threshold mismatch coefficient, in V um.
proc study::avt {type} {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]
    if {![regexp "sw_mm_vth0_sky130_fd_pr__${type}_01v8 = (\\S+)" [slurp $path] -> value]} {
        error "study: no threshold mismatch of $type in $path"
    }
    return $value
}

# The factor by which the kit scales the nfet's threshold mismatch for its
# geometry, read from the model. The kit adds the pfet's mismatch outside its
# own geometry factor, so a pfet gets 1.
proc study::vth_factor {type w l} {
    if {$type eq "pfet"} {
        return 1.0
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice]
    set inside 0
    foreach line [split [slurp $path] \n] {
        if {[regexp "^\\.subckt\\s+sky130_fd_pr__${type}_01v8\\s" $line]} {
            set inside 1
        } elseif {$inside && [string match .ends* $line]} {
            break
        } elseif {$inside && [regexp {^\+\s*delvto\s*=\s*\{swx_vth\*([-+*/().0-9lw]+)\}\s*$} $line -> factor]} {
            return [expr [string map [list l "($l)" w "($w)"] $factor]]
        }
    }
    error "study: no geometry factor of the threshold of $type in $path"
}

# Skew against a 2 mV gate offset on each device in turn, times the device's
# threshold sigma. The kit also varies voff and the oxide, which this leaves
# out, so the sum is a guide to the shares and falls short of the Monte Carlo.
proc study::sensitivity_table {sets jobs} {
    variable extracted
    set rows {}
    foreach {label params bench} $sets {
        set shared [file join $::study::root build study netlists [expr {[dict size $params] ? [join $params _] : "defaults"}]]
        set netlist [netlist $shared $params]
        lassign [roles $netlist] devices roles
        dict set bench vmax 0.1
        dict set bench points 3
        set cases [list [list ${label}_base tt $params $bench {}]]
        dict for {name role} $roles {
            lappend cases [list ${label}_$name tt $params [dict merge $bench [dict create offset $name]] {}]
        }
        set results [run $cases $jobs]
        set base [dict get $results ${label}_base skew_lsb]
        set shares {}
        set total 0
        dict for {name role} $roles {
            set device [dict get $devices $name]
            set type [dict get $device type]
            set sigma [expr {[avt $type] / sqrt([dict get $device w] * [dict get $device l])}]
            set slope [expr {([dict get $results ${label}_$name skew_lsb] - $base) / 0.002}]
            set part [expr {$slope * $sigma}]
            dict set shares "$role $type" [expr {([dict exists $shares "$role $type"] ? [dict get $shares "$role $type"] : 0) + $part ** 2}]
            set total [expr {$total + $part ** 2}]
        }
        foreach {key variance} [lsort -stride 2 -index 1 -real -decreasing $shares] {
            lappend rows [list $label $key [number [expr {sqrt($variance)}] 3] [number [expr {100 * $variance / $total}] 0]]
        }
        lappend rows [list $label "all devices" [number [expr {sqrt($total)}] 3] 100]
    }
    table {case {devices (both halves)} {sigma of skew (LSB)} {share of variance (%)}} $rows
}

# Mean and sample standard deviation.
proc study::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "study: a spread needs two values or more (got $count)"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($sum / ($count - 1))}]
}

# Zero-input skew over seeds 1 to samples at tt, from three conversions a seed.
proc study::mismatch_table {sets jobs samples} {
    set cases {}
    foreach {label params bench} $sets {
        set first [expr {[dict exists $bench first_seed] ? [dict get $bench first_seed] : 1}]
        set bench [dict remove $bench first_seed]
        dict set bench vmax 0.1
        dict set bench points 3
        for {set seed $first} {$seed < $first + $samples} {incr seed} {
            lappend cases [list ${label}_seed[expr {$seed - $first + 1}] tt $params $bench $seed]
        }
    }
    set results [run $cases $jobs]
    set rows {}
    foreach {label params bench} $sets {
        set skews {}
        set spans {}
        for {set seed 1} {$seed <= $samples} {incr seed} {
            lappend skews [dict get $results ${label}_seed$seed skew_lsb]
            lappend spans [dict get $results ${label}_seed$seed span_ps]
        }
        lassign [spread $skews] mean sigma
        set span [expr {[tcl::mathop::+ {*}$spans] / $samples}]
        lappend rows [list $label [number $span 1] [number $mean 3] [number $sigma 3] \
            [number [expr {3 * $sigma}] 3] [number [expr {$sigma * $span / 16}] 2]]
    }
    table [list case {mean span (ps)} {mean skew (LSB)} {sigma (LSB)} {3 sigma (LSB)} {sigma (ps)}] $rows
}

# STUDY TABLES
# name: kind and cases, a case being a label, generator parameters and bench
# settings.
# Parameters not given are the generator's defaults.
namespace eval study {
    variable tables {
        design {corner {
            design {} {}
        }}
        size {corner {
            in_4.5x1.5 {wn_in 4.5} {}
            in_5.5x1.5 {} {}
            in_6.5x1.5 {wn_in 6.5} {}
            in_3.7x1 {wn_in 3.7 ln_in 1} {}
            in_7.3x2 {wn_in 7.3 ln_in 2} {}
        }}
        bias {corner {
            bias_off {} {vbias 0}
            enable_low {} {en 0}
            bias_0.6x2 {} {}
            bias_1x2 {wn_bias 1} {}
            bias_1x1 {wn_bias 1 ln_bias 1} {}
        }}
        cm {corner {
            cm_0.90 {} {vcm 0.90}
            cm_0.95 {} {vcm 0.95}
            cm_1.00 {} {vcm 1.00}
        }}
        range {corner {
            range_100 {} {vmax 0.1 points 11}
            range_150 {} {vmax 0.15 points 15}
            range_200 {} {vmax 0.2 points 21}
        }}
        attempts {corner {
            first {wp_clk 2 wn_clk 16 wn_in 7.6 wn_sharp 0.5 ln_sharp 1 wp_sharp 10 lp_sharp 0.8 wn_buf 2 wp_buf 4} {}
            large_sharpening {wp_clk 4 wn_clk 16 wn_in 7.6 wp_sharp 10 lp_sharp 0.8 wn_buf 2 wp_buf 4} {}
            vcm_0.90 {wn_in 8 wp_sharp 6} {vcm 0.90}
        }}
        wiring {corner {
            wiring_0.8 {} {wiring 0.8}
            wiring_1.0 {} {}
            wiring_1.2 {} {wiring 1.2}
        }}
        ramp {ramp {
            design {} {ramp 0.796}
        }}
        sensitivity {sensitivity {
            design {} {}
        }}
        seeds {mismatch {
            seeds_1_to_30 {} {first_seed 1}
            seeds_31_to_60 {} {first_seed 31}
            seeds_61_to_90 {} {first_seed 61}
        }}
        mismatch {mismatch {
            first {wp_clk 2 wn_clk 16 wn_in 7.6 wn_sharp 0.5 ln_sharp 1 wp_sharp 10 lp_sharp 0.8 wn_buf 2 wp_buf 4} {}
            large_sharpening {wp_clk 4 wn_clk 16 wn_in 7.6 wp_sharp 10 lp_sharp 0.8 wn_buf 2 wp_buf 4} {}
            design {} {}
            vcm_0.90 {wn_in 8 wp_sharp 6} {vcm 0.90}
        }}
    }
}

proc study::main {argv} {
    variable tables
    variable extracted
    set jobs 2
    set chosen ""
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -jobs {set argv [lassign $argv jobs]}
            -extracted {set extracted 1}
            default {
                if {$chosen ne ""} {
                    error "usage: tclsh tools/vtc_study.tcl TABLE ?-jobs N? ?-extracted?"
                }
                set chosen $word
            }
        }
    }
    if {![dict exists $tables $chosen]} {
        error "unknown table \"$chosen\" (one of [dict keys $tables])"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    lassign [dict get $tables $chosen] kind sets
    if {$kind eq "sensitivity"} {
        set extracted 1
        set body [sensitivity_table $sets $jobs]
        set what "2 mV gate offsets at tt, extracted netlist"
    } elseif {$kind eq "ramp"} {
        set extracted 0
        set body [ramp_table $sets $jobs]
        set what "tt, schematic netlist"
    } elseif {$kind eq "mismatch"} {
        set extracted 1
        set body [mismatch_table $sets $jobs 30]
        set what "30 mismatch seeds at tt, extracted netlists"
    } else {
        set body [corner_table $sets $jobs]
        set what [expr {$extracted ? "extracted netlists" : "schematic netlists"}]
    }
    puts "Table $chosen, $what, tools/vtc_study.tcl [join [lrange $::argv 0 end]]\n\n$body"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
