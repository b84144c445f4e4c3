# Writes benches/tdlib/vdline.sp, the line bench, whose netlist and
# measurements repeat once per tap and per conversion:
#   tclsh tools/vdline_deck.tcl > benches/tdlib/vdline.sp

namespace eval vdline {
    variable taps 15
    variable bits 4
    # Conversion times difference dT in ps, in order. The first settles the
    # flip-flops, the second and third alternate at full scale (the energy
    # near the Nyquist frequency), the fifth repeats the fourth (the energy at
    # a DC input) and the rest place each tap between two dT values.
    variable differences {-200 200 -200 0 0 100 -100}
    variable first 0.3
    variable period 2.0
}

proc vdline::cell {k} {
    if {$k == 1} {
        return vdcell_offset
    }
    # Cell k holds tap k, reached through 8 + k elements; an odd count makes
    # a falling tap edge and needs the three-stage buffer.
    expr {(8 + $k) % 2 ? "vdcell_odd" : "vdcell"}
}

# The trim sources set to the nfet code in vector n and the pfet code in
# vector p, bit by bit.
proc vdline::trim_levels {n p indent} {
    variable bits
    set lines {}
    for {set b 0} {$b < $bits} {incr b} {
        set weight [expr {1 << $b}]
        lappend lines \
            "${indent}let bit_n = floor($n / $weight) - 2 * floor($n / [expr {2 * $weight}])" \
            "${indent}let bit_p = floor($p / $weight) - 2 * floor($p / [expr {2 * $weight}])" \
            "${indent}let level_n = bit_n * vsupply" "${indent}let level_p = (1 - bit_p) * vsupply" \
            "${indent}alter vtn$b dc = \$&level_n" "${indent}alter vtp$b dc = \$&level_p"
    }
    return $lines
}

# Sums of the tap-to-tap skew steps of one conversion, the rising cells in
# rise_sum and the falling ones in fall_sum. Cell k (k > 1) rises on its
# output where 8 + k is even.
proc vdline::skew_sums {conversion indent} {
    variable taps
    set lines {}
    for {set k 1} {$k < $taps} {incr k} {
        set next [expr {$k + 1}]
        lappend lines \
            "${indent}meas tran skew_a trig v(d$k) val=\$&half rise=$conversion targ v(c$k) val=\$&half rise=$conversion" \
            "${indent}meas tran skew_b trig v(d$next) val=\$&half rise=$conversion targ v(c$next) val=\$&half rise=$conversion"
        set sum [expr {(8 + $next) % 2 == 0 ? "rise_sum" : "fall_sum"}]
        lappend lines "${indent}let const.$sum = const.$sum + skew_a - skew_b"
    }
    return $lines
}

proc vdline::deck {} {
    variable taps
    variable bits
    variable differences
    variable first
    variable period
    set count [llength $differences]
    set trim {}
    set trimb {}
    for {set b 0} {$b < $bits} {incr b} {
        lappend trim trim$b
        lappend trimb trimb$b
    }
    set trim [join $trim]
    set trimb [join $trimb]
    set lines {}
    lappend lines "* vdcell line of 15 taps with its flip-flops: transitions, DNL, latency and energy" ""
    lappend lines "* This deck is written by tools/vdline_deck.tcl." ""

    lappend lines "* SUPPLIES" "vdd vdd 0 {vdd}" "vline line 0 {vdd}" ""
    lappend lines "* TRIM" "* The search below sets the nfet code (TRIM) and the pfet code (TRIMB) apart."
    for {set b 0} {$b < $bits} {incr b} {
        lappend lines "vtn$b trim$b 0 0" "vtp$b trimb$b 0 {vdd}"
    }
    lappend lines ""

    lappend lines "* EDGES" \
        "* Each conversion has a pulse source of its own on START and on STOP, in" \
        "* series, so that the control script can move every STOP edge. They start" \
        "* far out and are moved in by alter. Two inverters give each line input the" \
        "* slope of the VTC's output buffer."
    foreach path {start stop} {
        set previous 0
        for {set k 1} {$k <= $count} {incr k} {
            set node [expr {$k == $count ? "${path}_src" : "${path}_src$k"}]
            lappend lines "v${path}$k $node $previous pulse(0 {vdd} 1u 30p 30p 970p 2u)"
            set previous $node
        }
        lappend lines \
            "x${path}_drv1n ${path}_b ${path}_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15" \
            "x${path}_drv1p ${path}_b ${path}_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15" \
            "x${path}_drv2n ${path}_0 ${path}_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15" \
            "x${path}_drv2p ${path}_0 ${path}_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15"
    }
    lappend lines ""

    lappend lines "* LINE" \
        "* Line, tap buffers and flip-flops run from vline, which the energy reads." \
        "* Each Q drives an inverter of 0.5/1 um, the input of the re-clocking rank."
    for {set k 1} {$k <= $taps} {incr k} {
        set j [expr {$k - 1}]
        lappend lines "xcell$k start_$j stop_$j start_$k stop_$k d$k c$k $trim $trimb line 0 vdd [cell $k]"
    }
    set k [expr {$taps + 1}]
    lappend lines \
        "* The last cell drives one more cell, as every other cell does. Its taps" \
        "* are left open." \
        "xcell$k start_$taps stop_$taps start_end stop_end d_end c_end $trim $trimb line 0 vdd [cell $k]"
    for {set k 1} {$k <= $taps} {incr k} {
        lappend lines "xq$k d$k c$k q$k qb$k line 0 vdd saff" \
            "xq${k}n qi$k q$k 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15" \
            "xq${k}p qi$k q$k line vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15"
    }
    lappend lines ""

    lappend lines "* VTC FOR THE TARGET" \
        "* The pair and its loads as in its own testbench; its span over 16 is the td" \
        "* that the trim search aims at." \
        ".param vcm=0.95" "vinp inp 0 {vcm}" "vinn inn 0 {vcm}" \
        "vclk clk_src 0 pulse(0 {vdd} 0.5n 40p 40p 960p 2n)" \
        "xclk1n clk_b clk_src 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15" \
        "xclk1p clk_b clk_src vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15" \
        "xclk2n clk clk_b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15" \
        "xclk2p clk clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15" \
        "xvtc inp inn vdd clk vdd vtc_start vtc_stop vdd 0 vdd vtc_pair" \
        "xload_start1 vtc_start vtc_start_1 vdd 0 vdd 0 vdd csinv_both" \
        "xload_start2 vtc_start vtc_start_2 vdd 0 vdd 0 vdd csinv_both" \
        "xload_stop1 vtc_stop vtc_stop_1 vdd 0 vdd 0 vdd csinv_both" \
        "xload_stop2 vtc_stop vtc_stop_2 vdd 0 vdd 0 vdd csinv_both" ""

    # CONTROL
    lappend lines ".control" "* One simulator thread a run; ngspice starts two by default." "set num_threads=1"
    lappend lines "op" "let supply = v(vdd)" "setplot const" "let vsupply = op1.supply" "let half = vsupply / 2"
    lappend lines "* Vectors that outlive a run are made in the const plot first."
    foreach name {skew_h skew_l edge_s edge_p t_in t_out charge_nyquist charge_dc q_last} {
        lappend lines "let $name = 0"
    }
    lappend lines ""

    lappend lines "* TARGET FROM THE VTC" \
        "alter vinp dc = 1.0" "alter vinn dc = 0.9" "tran 2p 4.5n 0 10p" \
        "meas tran skew_high trig v(vtc_start) val=\$&half rise=2 targ v(vtc_stop) val=\$&half rise=2" \
        "let const.skew_h = skew_high" \
        "alter vinp dc = 0.9" "alter vinn dc = 1.0" "tran 2p 4.5n 0 10p" \
        "meas tran skew_low trig v(vtc_start) val=\$&half rise=2 targ v(vtc_stop) val=\$&half rise=2" \
        "let const.skew_l = skew_low" "setplot const" \
        "let span_ps = 1e12 * abs(skew_h - skew_l)" "let td_target_ps = span_ps / 16" ""

    # Trim search: one conversion at dT = 0, bit by bit from the top. Cell k
    # (k > 1) rises on its output where 8 + k is even, so its td is the pfet
    # code's; the others are the nfet code's.
    set start_s [format %.4g [expr {$first * 1e-9}]]
    lappend lines "* TRIM SEARCH" \
        "* One conversion at dT = 0 per step. The tap skews give the td of every unit" \
        "* cell, the rising ones on the pfet code and the falling ones on the nfet code." \
        "* Each code keeps the smallest td that is not under the target." \
        "alter @vstart1\[pulse\] = \[ 0 \$&vsupply $start_s 30e-12 30e-12 970e-12 2e-6 \]" \
        "alter @vstop1\[pulse\] = \[ 0 \$&vsupply $start_s 30e-12 30e-12 970e-12 2e-6 \]" \
        "let code_n = 0" "let code_p = 0" "let step = [expr {1 << ($bits - 1)}]" \
        "let rise_sum = 0" "let fall_sum = 0" \
        "while step ge 1" \
        "  let try_n = code_n + step" "  let try_p = code_p + step"
    lappend lines {*}[trim_levels try_n try_p "  "]
    lappend lines "  let rise_sum = 0" "  let fall_sum = 0" "  tran 1p 3.5n 0 10p"
    lappend lines {*}[skew_sums 1 "  "]
    lappend lines "  setplot const" \
        "  let td_rise = 1e12 * rise_sum / 7" "  let td_fall = 1e12 * fall_sum / 7" \
        "  echo \"search codes \$&try_n \$&try_p: td falling \$&td_fall ps, rising \$&td_rise ps\"" \
        "  if td_fall ge td_target_ps" "    let code_n = try_n" "  end" \
        "  if td_rise ge td_target_ps" "    let code_p = try_p" "  end" \
        "  let step = step / 2" "end"

    lappend lines "* FINAL CODES" {*}[trim_levels code_n code_p ""]
    lappend lines ""

    # Main run.
    lappend lines "* CONVERSIONS"
    set k 0
    foreach difference $differences {
        incr k
        set edge [expr {$first + ($k - 1) * $period}]
        set stop [format %.6g [expr {($edge + $difference * 1e-3) * 1e-9}]]
        lappend lines \
            "alter @vstart$k\[pulse\] = \[ 0 \$&vsupply [format %.6g [expr {$edge * 1e-9}]] 30e-12 30e-12 970e-12 2e-6 \]" \
            "alter @vstop$k\[pulse\] = \[ 0 \$&vsupply $stop 30e-12 30e-12 970e-12 2e-6 \]"
    }
    set end [expr {$first + $count * $period}]
    lappend lines "tran 1p ${end}n 0 10p"
    lappend lines "echo \"conversion dt_ps tap t_start_s t_stop_s\" > vdline_edges.txt"
    set k 0
    foreach difference $differences {
        incr k
        for {set tap 1} {$tap <= $taps} {incr tap} {
            lappend lines \
                "meas tran edge_d when v(d$tap)=\$&half rise=$k" \
                "meas tran edge_c when v(c$tap)=\$&half rise=$k" \
                "echo \"$k $difference $tap \$&edge_d \$&edge_c\" >> vdline_edges.txt"
        }
    }

    # td at the final codes, from conversion 4 at dT = 0.
    lappend lines "let const.rise_sum = 0" "let const.fall_sum = 0"
    lappend lines {*}[skew_sums 4 ""]

    # Latency of conversion 2, STOP in to the last STOP tap node, plus the 8 td
    # by which STOP enters late at full scale. Energy of conversions 2 and 3,
    # and of conversion 5 that repeats conversion 4.
    set last_stop stop_$taps
    set t2 [expr {$first + $period}]
    lappend lines \
        "meas tran stop_in when v(stop_0)=\$&half rise=2" \
        "meas tran stop_out when v($last_stop)=\$&half fall=2" \
        "meas tran q_nyquist integ i(vline) from=[expr {$t2 - 0.1}]n to=[expr {$t2 + 2 * $period - 0.1}]n" \
        "meas tran q_dc integ i(vline) from=[expr {$first + 4 * $period - 0.1}]n to=[expr {$first + 5 * $period - 0.1}]n" \
        "let const.t_in = stop_in" "let const.t_out = stop_out" \
        "let const.charge_nyquist = q_nyquist" "let const.charge_dc = q_dc" \
        "setplot const" \
        "let td_rise_ps = 1e12 * rise_sum / 7" "let td_fall_ps = 1e12 * fall_sum / 7" \
        "let td_line_ps = 0.5 * (td_rise_ps + td_fall_ps)" \
        "let latency_ps = 1e12 * (t_out - t_in) + 8 * td_line_ps" \
        "let e_nyquist_fj = -1e15 * charge_nyquist * vsupply / 2" \
        "let e_dc_fj = -1e15 * charge_dc * vsupply" \
        "let e_tap_fj = e_nyquist_fj / $taps" \
        "let e_tap_dc_fj = e_dc_fj / $taps" \
        "print span_ps td_target_ps code_n code_p td_rise_ps td_fall_ps latency_ps" \
        "print e_nyquist_fj e_dc_fj e_tap_fj e_tap_dc_fj" \
        ".endc" ".end"
    join $lines \n
}

# Direct bisection of one tap's threshold after the same trim search, with
# the flip-flop's last decision set both ways by a conversion at the end of
# the full scale. Written to benches/tdlib/study/vdline_bisect.sp:
#   tclsh tools/vdline_deck.tcl bisect 8 > benches/tdlib/study/vdline_bisect.sp
proc vdline::bisect {tap} {
    variable first
    variable period
    set deck [deck]
    set cut [string first "* CONVERSIONS" $deck]
    set lines [split [string range $deck 0 $cut-1] \n]
    lset lines 0 "* vdcell line: direct bisection of the threshold of tap $tap, both ways"
    set second [expr {$first + $period}]
    set sample [format %.4g [expr {($first + 2 * $period - 0.05) * 1e-9}]]
    lappend lines "* BISECTION" \
        "* Conversion 1 at the end of the full scale sets the flip-flop, conversion 2" \
        "* at the trial dT is the one that is read, just before the next conversion." \
        "alter @vstart2\[pulse\] = \[ 0 \$&vsupply [format %.6g [expr {$second * 1e-9}]] 30e-12 30e-12 970e-12 2e-6 \]"
    foreach way {0 1} condition {-200 200} {
        set stop1 [format %.6g [expr {($first + $condition * 1e-3) * 1e-9}]]
        lappend lines \
            "alter @vstop1\[pulse\] = \[ 0 \$&vsupply $stop1 30e-12 30e-12 970e-12 2e-6 \]" \
            "let low = -40" "let high = 40" "let steps = 0" \
            "while steps lt 8" \
            "  let trial = (low + high) / 2" \
            "  let edge = [format %.6g [expr {$second * 1e-9}]] + trial * 1e-12" \
            "  alter @vstop2\[pulse\] = \[ 0 \$&vsupply \$&edge 30e-12 30e-12 970e-12 2e-6 \]" \
            "  tran 1p [format %.4g [expr {$first + 2 * $period}]]n 0 10p" \
            "  meas tran q_end find v(q$tap) at=$sample" \
            "  let const.q_last = q_end" \
            "  setplot const" \
            "  if q_last gt half" "    let high = trial" "  else" "    let low = trial" "  end" \
            "  echo \"after Q = $way: dT \$&trial ps gives Q = \$&q_last\"" \
            "  let steps = steps + 1" \
            "end" \
            "let theta_after_$way = (low + high) / 2"
    }
    lappend lines "print code_n code_p theta_after_0 theta_after_1" ".endc" ".end"
    join $lines \n
}

if {[lindex $argv 0] eq "bisect"} {
    puts [vdline::bisect [lindex $argv 1]]
} else {
    puts [vdline::deck]
}
