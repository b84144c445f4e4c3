Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the
requirements and the plan. Each fault below comes with a case worked through with numbers. R1 to R8
are the first round. R9 and R10 come from a second reading of the plan and specification, in which
nothing was simulated. R11 comes from working the chain latency through the plan with one ngspice
run of a line element at four corners, and R12 from twelve csinv parameter sets drawn at random
(seed 20261221) and run through DRC and LVS. R13 to R19, the review of the changed plan and its
reference runs, are added with the vdcell work and name the runs of its benches. R20 to R22 come
from the VTC study, and R23 and R24 from the saff bench and study, with the runs they name. R25 and
R26 come from reading the extracted vtc_pair and saff figures against the budgets, and R27 and R28
from a reading of the recounted plan with ngspice runs of a tap buffer into the flip-flop's pins.
R34, R38 and R39 come from the review of the re-planned line and are covered by the saff of both
forms drawn from device rows. No limit was eased for any of them.

A fault whose part is not built yet names the step of the plan that builds it, and its case stays on
signoff/pending until that step lands.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 6 30 16

   * - id
     - fault
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - enable time over 5 ns
     - With 1 ns of wake-up and a latency of two periods, D is valid 5.0 ns after EN before any wait
       for the next edge. EN just after an edge gives about 6.1 ns, or 7.0 ns while the bias is still
       settling. An AND gate on CLK gives a runt edge when EN rises with CLK high.
     - high
     - The code is registered on the first CLK edge after its sampling edge and the whole chain fits
       in one period at ss_hot. Wake-up gets 0.7 ns. CLK is gated by a latch. The enable row steps EN
       over 8 CLK phases from the settled power-down state.
     - enable bench at 3 corners and the slow, cold crossing (steps 5 and 6, not built yet)
   * - R2
     - delay line one cell too long, offset not trimmed
     - A -7 td stage ahead of 15 unit cells puts the thresholds at -6 to +8 td. An ideal quantizer with
       that shift reaches ENOB 3.52 to 3.71, and half an LSB more offset brings it to 3.07 to 3.20,
       under the 3.3 row.
     - high
     - 15 cells in all, the offset cell first with its own tap, built from the same trimmed elements
       with start and stop exchanged. 0.5 LSB of systematic offset is allotted and printed by a
       stretch row.
     - dnl bench offset_lsb and the enob bench (step 5, not built yet)
   * - R3
     - short DNL bench passes a false DNL and range
     - At 8 conversions an LSB, a code 1.60 LSB wide reads 0.500 in 20 % of ramp phases, and a range
       of 198.3 mVppd can read 200.
     - high
     - Every transition is located to 1/32 LSB or finer, by a coarse ramp and a bisection or by a
       servo, in no more periods than the ramp.
     - tcltest case of a 1.55 LSB code at every ramp phase and one comparison with a fine ramp (step
       5, not built yet)
   * - R4
     - CI time over budget
     - 32 adc4 runs with their trim searches came to about 98 minutes on 2 cores at the plan's unit
       cost, because stretch rows are still simulated and the dnl fault runs 3 corners again.
     - high
     - Stretch rows run at tt only, the trim search is capped at 30 periods, the guard fault lives in
       tdlib.toml and `make` never simulates. The plan's run table totals about 45 minutes.
     - the CI time table in doc/ci_time.md, first lines measured on csinv; adc4 lines at step 5
   * - R5
     - a footer joins the virtual ground to the substrate and leaks while it floats
     - Rings and taps of gated cells tie VSSV to the substrate, so LVS joins VSS and VSSV. A footer
       design also reads 1.65 uA from 21 to 41 ns after EN falls at ff_hot.
     - high
     - A pfet header (L of 0.35 um or more) with an nfet clamp on the virtual supply. Every n-well on
       the true supply. VPWR, VGND and VPB are separate ports of every generator.
     - LVS of csinv_both and csinv_n with VPWR and VPB as separate ports (tdlib.toml); the powerdown
       bench at 4 corners and LVS of adc4 (steps 4 to 6, not built yet)
   * - R6
     - the guard check can be fooled
     - A patch that sets guard none removes a ring and its declaration together, so a check of
       declared rings passes. DRC and LVS pass as well, since taps are wires. A ring with its strap cut
       is still present and closed.
     - high
     - The check keeps its own table of required rings per cell kind and searches the GDS for a closed
       tap ring of the right type around every device, with its li strap unbroken and tied to the
       right supply label.
     - tests/guardcheck.test (gap, cut strap, wrong label, wrong type, missing table entry, missing and
       garbled GDS) and the guard_ring_removed fault of tdlib.toml
   * - R7
     - crossing corners missing
     - The ss model carries 9.5 times less current at -40 C than at 85 C at 0.6 V of gate drive (nfet
       1/0.5 um), so a VTC bias near threshold stretches span, line and wake-up at ss, -40 C, 1.71 V
       beyond a trim sized at the locked corners.
     - medium
     - Trim range, wake-up and line timing are sized against ss, -40 C, 1.71 V from step 2. Each
       block's shortest bench runs once at the crossings.
     - the crossing runs, once, outside CI (brief:crossings on signoff/pending)
   * - R8
     - active power over 3 mW at ff_cold
     - Line elements sized for mismatch (2/4 um, 59 fJ each) cost 1.9 pJ and 19 flip-flops about
       0.9 pJ. CV² at 1.89 V adds 10 %, which gives about 3.2 mW before the clock tree.
     - medium
     - Energy is budgeted at 1.89 V with a line for the clock tree. td and the unit size are chosen
       together in the mismatch study, re-clocking is one rank and the bias is cut between
       conversions.
     - enob bench p_active_mw at 4 corners and the energy column of the mismatch study (steps 3 and
       5, not built yet)
   * - R9
     - the enable bench can step over the worst EN phase
     - With 0.7 ns of wake-up, 0.3 ns is left for clock-to-output at ss_hot. At 0.45 ns, EN rising
       0.69 ns before an edge just misses it and D is valid after 5.14 ns. Phases 250 ps apart can
       fall at 0.50 ns (4.95 ns, a pass) and 0.75 ns (3.20 ns), so the row passes a circuit that
       misses 5 ns.
     - high
     - The enable bench first bisects for the EN phase at which the first valid conversion slips by a
       period, then places its eight phases 250 ps apart so that one lies within 10 ps after that
       phase.
     - the enable bench at 3 corners (step 5, not built yet)
   * - R10
     - a clock gate on the true supply draws over 1 uA in power-down while CLK runs
     - At 500 MHz, 1 uA is 2 fC a cycle, about 1.1 fF switched at 1.89 V. An ordinary latch clock
       gate toggles its own clock inverter with EN low, and a few fF on that node cost several uA
       (5 fF gives 4.7 uA). Moving the gate to the virtual supply loses the latch state, and EN rising
       with CLK high can then open it and send a runt edge.
     - high
     - Every CLK-driven gate, the latch included, is placed on the virtual supply. The latch is held
       closed by a reset until that supply is up, so it can open only in a later CLK low phase.
     - the powerdown bench with CLK running at 4 corners and the enable bench (steps 4 and 5, not
       built yet)
   * - R11
     - the conversion chain does not fit one period at ss_hot
     - An offset cell that tracks the trim is seven exchanged element pairs, so STOP passes about 21
       elements before the last tap. A two-inverter element of 2/4 um with FO1 and 3 fF takes 70 ps
       at ss_hot and at ss, -40 C, 1.71 V, which gives 1.47 ns for the line and about 2.2 ns with
       the VTC, the flip-flop and the encoder, more than the 2 ns period.
     - high
     - The line uses single-inverter elements with the edge polarity alternating and tap buffers
       restoring it (2/4 um, 38 ps at ss_hot, 0.8 ns for 21). The chain from the CLK pin to D has a
       latency budget of 2.3 ns at ss_hot and at the slow, cold crossing, with 0.95 ns for the line.
     - line latency of the td study at ss_hot and the slow, cold crossing, and the adc4 enable bench
       (steps 3 and 5, not built yet)
   * - R12
     - generators are clean only at their defaults
     - 1 of 12 random csinv sets passed DRC and LVS. Sizes on 5 nm but not on 0.01 um are drawn
       rounded by the kit's generator (W 3.555 drawn 3.56), so LVS fails on size. The OUT strip
       touches the pfet gate pad when lp is above ln (IN shorted to OUT) and misses the pfet drain
       when lp is below ln. NaN and Inf end in raw Tcl errors and a key given twice passes silently.
     - high
     - Device W and L sit on the 0.01 um grid. OUT is placed from the read-back gate pads and drains
       of both rows. The parameter check refuses values that are not plain decimals, keys given
       twice and sizes over a stated maximum. Every generator has a fixed sweep of instances that
       DRC, LVS and extraction judge in CI.
     - the csinv sweep in signoff/tdlib.toml, tests/params.test, and a new random draw at each review
   * - R13
     - two-inverter elements cannot meet the line's latency within the energy budget
     - Two-inverter elements level off near 60 ps at ss_hot (1/2 um 76 ps, 2/4 um 68, 4/8 um 62.5,
       8/16 um 60), so 21 of them take 1.27 ns or more. A single fallback offset cell of 4/8 um
       fits only with td of 3 to 4 ps and 3.4 pJ for the line.
     - high
     - Single-inverter elements with the edge polarity alternating from tap to tap and tap buffers of
       two or three inverters restoring the rising edge, and an offset cell of exchanged element
       pairs. The rise and fall difference is trimmed by separate nfet and pfet codes.
     - vdline_latency (open, 1.05 to 1.64 ns after extraction) and vdline_dnl with its odd and even
       figure, td study, Line
   * - R14
     - 0.3 ns for re-clocking, encoder and set-up is too small
     - Four NAND2 levels take 0.365 ns at ss_hot and 0.37 ns at the slow, cold crossing before the
       re-clocking clock, its clock-to-output and set-up, and the chain came to 2.12 ns against the
       2.0 ns period.
     - high
     - No output register on the next CLK edge. Re-clocking is clocked from the last STOP tap through
       a delay that covers the last decision, and D follows the encoder a fixed latency after CLK.
     - chain latency in the adc4 enable bench and the encoder bench (steps 4 and 5, not built yet)
   * - R15
     - the enable row had 0.3 ns that no budget allotted
     - 0.7 + 2 + 2 = 4.7 ns left 0.3 ns for the clock gate, the clock buffer and clock-to-output,
       which come to 0.25 to 0.35 ns by stage count.
     - medium
     - Wake-up, one period and the chain latency are budgeted together. The trim is digital, so the
       wake-up is the EN buffer and the header.
     - adc4 enable bench at 3 corners and the wake-up bench (steps 4 and 5, not built yet)
   * - R16
     - a single offset cell must track the trim within 5 to 7 %
     - 0.5 LSB is 1.4 to 2 ps at the td that the fallback forces, against a trimmed part seven times
       as large, 19 to 28 ps, before any other offset.
     - low
     - The offset cell is built from the trimmed elements of the unit cells. It is eight exchanged
       pairs and one pair in line order, so that the first tap's buffers see the edges of every other
       tap, with a load on every other inner node to match the line's node loads.
     - vdcell_offset on the line's thresholds at 4 corners, and the offset cell at every trim code in
       the vdcell bench
   * - R17
     - the line energy was counted low
     - A 2/4 um single-inverter element with FO1 and 3 fF takes 46 fJ a rise and fall at ff_cold, not
       28 fJ, so 42 elements take 1.9 pJ before 30 tap buffers. The line came to 2.5 pJ against 1.9.
     - medium
     - The energy budget is recounted with the line at 2.5 pJ, and the element size is chosen against
       energy as well as mismatch.
     - vdline_energy (open, 511 to 651 fJ a tap after extraction), td study, Line; the adc4 enob
       bench p_active_mw (step 5)
   * - R18
     - the flip-flop's time offset is several LSB
     - A StrongARM with D and its inverse on the input pair and CLK on the tail has a systematic time
       offset of tens of ps at tt, common to all taps, against a 0.5 LSB allotment.
     - high
     - The flip-flop is symmetric in time (saff datasheet).
     - saff_offset at 4 corners (0.01 to 0.03 ps); the line bench leaves this common offset out of its
       thresholds, and the adc4 dnl bench offset_lsb (step 5) holds it
   * - R19
     - a late boundary decision was unspecified
     - At 1 ps of input difference the reference comparator took 285 ps with D early and did not
       resolve within 630 ps with D late, longer than the 0.2 ns re-clocking delay.
     - medium
     - A late decision is always the boundary bit, so either value gives n or n+1 where the
       re-clocking flip-flop resolves a mid-level input cleanly and the encoder reads the boundary.
       Both decision orders must resolve.
     - saff_decision in both orders (open, 320 ps at ss_hot), the encoder bench with a mid-level
       boundary bit (step 4, not built yet)
   * - R20
     - the VTC takes more than its 0.45 ns of the chain latency
     - The latest VTC edge comes 601 ps after CLK at ss_hot and 705 ps at ss, -40 C, 1.71 V
       (vtc_pair datasheet, Results and Crossings). A span of 160 to 240 ps at every corner needs
       about 0.45 ns of ramp before the edge, and no size, bias or common mode of the study keeps
       the span window and stays under 0.45 ns at ss_hot.
     - medium
     - None in the VTC. The chain takes about 2.45 ns instead of 2.3 ns, and the enable time about
       0.4 + 2.0 + 2.45 = 4.85 ns of its 5 ns, so the other chain budgets must hold and the
       slow, cold crossing of the enable bench is the case to watch.
     - the adc4 enable bench at 3 corners and its slow, cold crossing (step 5, not built yet)
   * - R21
     - the VTC's random skew has no budget and is large
     - With the kit's mismatch model the zero-input skew spreads by 3.4 to 4.6 ps (0.24 to 0.34
       LSB), and 57 % of its variance comes from the sharpening pfets (VTC study, Mismatch). Three
       sigma is 0.7 to 1.0 LSB, so a die can lose a whole LSB of offset before any systematic part.
     - medium
     - The row holds three sigma to 0.5 LSB and is open in signoff/pending. Larger sharpening and
       ramp devices reach 0.53 LSB at 1.05 pJ and spans up to 314 ps, over their own rows.
     - vtc_pair_skew_mismatch in signoff/tdlib.toml, the adc4 dnl bench offset under mismatch
       (step 5)
   * - R22
     - the common-centroid input row skewed the pair
     - The first layout put the P and N tail tracks on two metal2 levels with different
       neighbours, 2 fF more on tail_p, which gave 0.26 LSB of skew at tt and 0.43 LSB at ff_hot
       after extraction against the 0.1 LSB row.
     - high
     - The tail and input tracks swap levels at the centre line, so both halves see the same
       wiring (vtc_pair datasheet, Input row). The skew is now within 0.013 LSB at every corner.
     - vtc_pair_skew in signoff/tdlib.toml at 4 corners, and tools/pair_symmetry.tcl run on the
       extracted sweep
   * - R23
     - the flip-flop takes three times its energy line and twice its latency line
     - After extraction a decision that changes Q takes 168 to 205 fJ against the 60 fJ that 0.9 pJ
       gives each of 15 flip-flops, and the decision at 1 ps takes 441 ps at ss_hot against the
       0.2 ns re-clocking delay (saff datasheet, Results). The schematic takes 80 fJ and 190 ps, and
       the wiring of the out and x nodes doubles their capacitance. Fifteen flip-flops at ff_hot
       draw about 3.1 pJ a conversion, half of the 6 pJ budget.
     - high
     - The flip-flop is redrawn in a lean form with no tail, a precharge stack on each out node
       and a latch sized for the extracted loads (saff datasheet, Attempts). The sign-off run gives
       140 to 181 fJ and 172 to 320 ps, so both rows stay open, and the td study splits the tap
       with these figures (R25).
     - saff_energy and saff_decision in signoff/tdlib.toml (open), the line bench of the td study
       (step 3) and the adc4 enob bench p_active_mw (step 5)
   * - R24
     - the flip-flop's threshold depends on its last decision
     - After extraction the offsets after Q = 1 and after Q = 0 lie 2.3 ps apart at ss_hot and 0.5 ps
       apart at tt (saff datasheet, Results), while the schematic keeps them within 0.1 ps. A
       coupling of Q to the x nodes of up to 0.7 fF, added to the schematic, does not reproduce it
       (saff datasheet, Study), and about half goes when the capacitors on Q, QB and won are taken
       out of the extracted netlist.
     - medium
     - The lean form has no tail and no x stacks, and its precharge stacks finish within the low
       phase at ss_hot. The sign-off run gives 0.18 to 0.46 ps of hysteresis, within the 1 ps row at
       every corner, and what remains comes from the x nodes, which the latch nfets pull up only to a
       threshold below the supply (saff datasheet, Results). The line bench must still find the
       thresholds with the last decision of each tap both ways.
     - saff_hysteresis in signoff/tdlib.toml (met), the line bench of the td study (step 3)
   * - R25
     - the flip-flop and its pins take more than the whole tap
     - At ff_hot the extracted flip-flop took 205 fJ a decision that changes Q, and the tap buffers
       charge its two 16 fF pins every conversion (another 115 fJ): 320 fJ a tap and 4.8 pJ for 15
       taps, against 6 pJ for the whole converter. A first recount gave the taps 3.45 pJ and the
       budget then summed to 6.05 pJ.
     - high
     - The taps get 3.4 pJ, 227 fJ a tap. Three 2/4 um elements take about 135 fJ, which leaves a
       flip-flop near 40 fJ with pins near 5 fF. The flip-flop is redrawn lean and its forms and
       sizes are tabled (saff datasheet, Study). The lean cell takes 140 to 181 fJ with 7.4 to
       8.0 fF pins in the sign-off run, so the row stays open and the td study must split the tap
       from these figures.
     - saff_energy (open) and the form and size table of the saff datasheet, the line bench energy
       (step 3), the adc4 enob bench p_active_mw (step 5)
   * - R26
     - the enable time has no room for the measured VTC and flip-flop
     - The VTC's latest edge comes 0.601 ns after CLK at ss_hot against 0.45 ns, and the extracted
       flip-flop decided 10 ps in 339 ps against the 0.2 ns re-clocking delay. The chain came to
       about 2.6 ns and the enable time to 5.0 ns.
     - high
     - The chain is recounted at 2.47 ns with the measured VTC and encoder, and the wake-up is cut to
       0.3 ns at ss_hot. The flip-flop's share is the decision at 5 ps from the tap node (R28),
       277 ps at ss_hot in the sign-off run against 250.
     - saff_decision_tap (open), the line bench latency (step 3), the adc4 enable bench (step 5)
   * - R27
     - the DNL share counted only the line element
     - Each threshold also carries the flip-flop's 0.92 ps and about 1.1 ps of START to STOP buffer
       skew, and td = VTC span / 16 is 10.3 ps at ff_hot, so sigma(DNL) is 0.21 LSB there and about
       one die in five fails over 14 codes.
     - high
     - The share is stated in ps at ff_hot: 1.3 ps a code width, about 0.7 ps each for the elements,
       the flip-flop pair and the buffer pair. The tap buffers are 1.26/2.52 um in both stages, which
       took the buffer skew spread from 13.3 ps to 2.5 ps after extraction.
     - vdcell_td_mismatch (0.67 ps), vdcell_skew_mismatch (open, 2.5 ps), saff_offset_mismatch
       (open), vdline_dnl_mismatch on 3 seeds (0.19 to 0.34 LSB)
   * - R28
     - the re-clocking delay left out the tap buffer and a second undecided tap
     - A 1/2 um buffer into 16 fF takes 71 ps at ss_hot. At the centre of a code two taps lie td/2
       from their thresholds, so a delay that covers only a decision at 1 ps or at one td lets both
       be undecided, and two wrong decisions make a bubble that a boundary-reading encoder turns into
       a large error.
     - high
     - The re-clocking delay runs from the last STOP tap node and covers the tap buffer, the decision
       at 5 ps (the smallest td/2) and the set-up, 0.28 ns. The saff bench times the decision at
       5 ps from the STOP tap node ahead of its CLK buffer, against 0.25 ns at ss_hot.
     - saff_decision_tap in signoff/tdlib.toml (open), the encoder bench with a mid-level boundary
       bit (step 4)
   * - R34
     - the tap buffers carry the largest spread term
     - The buffer's own delay on the slow START edge spreads by 2.5 ps after extraction, against
       0.67 ps for td and 0.77 ps for the flip-flop, so a code width spreads by 3.8 ps (0.25 LSB) at
       tt. Without buffers the falling taps need a flip-flop that decides on falling edges.
     - high
     - The flip-flops sit on the line nodes, with the nfet-input form on rising taps and a
       pfet-input mirror on falling taps. The rising form, saff_rise, is drawn from device rows with
       pins of 4.65 to 5.05 fF and its bench drives both pins from a line element. Its kickback on a
       node that still drives the next element is left to the line bench with every flip-flop in
       place.
     - saff_rise rows in signoff/tdlib.toml, on the saff_rise bench on line nodes (offset spread
       0.945 ps against 1.0, pins open at 5.01 and 5.05 fF against 5); the pfet-input form and the
       lean line bench are not built yet
   * - R38
     - no measured flip-flop meets the pin, energy and spread allotments together
     - The extracted lean saff takes 121 fJ to hold and 181 fJ to change Q with 8 fF pins, which
       makes 297 fJ a tap, 6.6 pJ a conversion and 3.3 mW, and its pins add 19 ps to each element.
       Its kit devices each carry their own diffusion and gate pads, so the wiring doubles the
       schematic's energy.
     - high
     - Cells whose energy or speed matters are drawn from device rows that tdlib paints, with shared
       diffusion and contacts only where a net leaves the row. saff_rise averages 93.4 fJ under the
       enob tone at ff_hot against 95, 1.91 times its schematic against the 1.4 expected, because
       Q, QB and the out nodes keep 3.6 fF of wiring each. The same sizes drawn from the kit's
       devices take 119 fJ.
     - saff_rise_energy, saff_rise_pin_d and saff_rise_pin_clk in signoff/tdlib.toml, on the
       extracted cell; the comparison of rows, devices and schematic in the saff datasheet
   * - R39
     - the last tap was a falling tap with the slower pfet form
     - With 15 inverting stages after the VTC, tap 15 falls, and it clocks the re-clocking rank. At
       td/2 a pfet-input mirror of the lean saff decided in 146 ps at ss_hot and 181 ps at the slow,
       cold crossing against 94 and 96 ps for the nfet form, about 330 ps once scaled to the extracted
       cell, over the 0.28 ns re-clocking delay, so the previous sample's bit would be captured for
       inputs within 0.9 td of tap 15's threshold.
     - high
     - The untapped offset stage adds an inversion, so the odd taps rise and tap 15 has the nfet form.
       Each falling tap starts one element before the rising tap after it, and each form has a row for
       its decision at td/2, the falling form's less one line element. Drawn from rows at the nfet
       form's sizes, saff_fall decides td/2 in 347 ps at ss_hot from its CLK line node, 300 ps less the
       46 ps element, against 250, while saff_rise decides in 225 ps.
     - saff_rise_decision (met) and saff_fall_decision (open) in signoff/tdlib.toml on the saff_rise
       and saff_fall benches at 4 corners; the line bench with both forms is not built yet
   * - R40
     - sharp swung past both rails
     - CLK-edge ramp steps put 2.41 to 2.53 V across buffer gates.
     - high
     - Load nfet carries the ramp capacitance, short sharpening nfet, slower precharge.
     - vtc_pair_device_voltage, open at ff corners
   * - R41
     - pfet mirror with cascode self could not carry its reference
     - Two pfet diodes need more than 1.71 V; 1 uA read 0.8 to 64.7 %.
     - medium
     - The generator refuses that combination before drawing.
     - mirror_pfet_reference, mirror_cascode_reference
