* Earlier forms of the decision flip-flop, for the saff study only

* PLAN FORM
* D and its inverse on the input pair, CLK on the tail and on every
* precharge device, NAND SR latch.
.subckt saff_plan D CLK Q QB VPWR VGND VPB
xinvert_n db D VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
xinvert_p db D VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
xinput_d x_d D tail VGND sky130_fd_pr__nfet_01v8 w=4 l=0.15
xinput_b x_b db tail VGND sky130_fd_pr__nfet_01v8 w=4 l=0.15
xtail tail CLK VGND VGND sky130_fd_pr__nfet_01v8 w=3 l=0.15
xlatch_nd out_d out_b x_d VGND sky130_fd_pr__nfet_01v8 w=2 l=0.15
xlatch_nb out_b out_d x_b VGND sky130_fd_pr__nfet_01v8 w=2 l=0.15
xlatch_pd out_d out_b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
xlatch_pb out_b out_d VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
xcharge_od out_d CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xcharge_ob out_b CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xcharge_xd x_d CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xcharge_xb x_b CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xnand_q1 Q QB nq VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnand_q2 nq out_d VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnand_q3 Q out_d VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xnand_q4 Q QB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xnand_b1 QB Q nb VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnand_b2 nb out_b VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnand_b3 QB out_b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xnand_b4 QB Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends saff_plan

* CLOCKED FORM
* D and CLK on the input pair, CLK also on the one tail and on the four
* precharge devices. D drives balance devices of the same sizes, so both
* pins carry about the same capacitance. Output stage as in tdlib::saff.
.subckt saff_clocked D CLK Q QB VPWR VGND VPB
xinput_d x_d D tail VGND sky130_fd_pr__nfet_01v8 w=4 l=0.15
xinput_c x_c CLK tail VGND sky130_fd_pr__nfet_01v8 w=4 l=0.15
xtail tail CLK VGND VGND sky130_fd_pr__nfet_01v8 w=3 l=0.15
xlatch_nd out_d out_c x_d VGND sky130_fd_pr__nfet_01v8 w=2 l=0.15
xlatch_nc out_c out_d x_c VGND sky130_fd_pr__nfet_01v8 w=2 l=0.15
xlatch_pd out_d out_c VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
xlatch_pc out_c out_d VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
xcharge_d out_d CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xcharge_c out_c CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xbalance_n VGND D VGND VGND sky130_fd_pr__nfet_01v8 w=3 l=0.15
xbalance_p1 VPWR D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xbalance_p2 VPWR D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xinvert_nd won_d out_d VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xinvert_pd won_d out_d VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xinvert_nc won_c out_c VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xinvert_pc won_c out_c VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xdrive_pd Q out_d VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
xdrive_nd Q won_c VGND VGND sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
xdrive_pc QB out_c VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
xdrive_nc QB won_d VGND VGND sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
xkeep_nd Q QB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
xkeep_pd Q QB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xkeep_nc QB Q VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
xkeep_pc QB Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends saff_clocked


* OPEN X FORM
* The earlier default cell without the precharge stacks of the x nodes,
* which only the latch nfets then pull up.
.subckt saff_open_x D CLK Q QB VPWR VGND VPB
Xninput_d x_d D tail VGND sky130_fd_pr__nfet_01v8 w=4 l=0.15
Xntail_d tail D VGND VGND sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
Xnlatch_d out_d out_c x_d VGND sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xplatch_d out_d out_c VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
Xpcharge_out1_d stack_out_d D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xpcharge_out2_d out_d CLK stack_out_d VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xninput_c x_c CLK tail VGND sky130_fd_pr__nfet_01v8 w=4 l=0.15
Xntail_c tail CLK VGND VGND sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
Xnlatch_c out_c out_d x_c VGND sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xplatch_c out_c out_d VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
Xpcharge_out1_c stack_out_c CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xpcharge_out2_c out_c D stack_out_c VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xninvert_d won_d out_d VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xpinvert_d won_d out_d VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xpdrive_d Q out_d VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
Xndrive_d Q won_c VGND VGND sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
Xnkeep_d Q QB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
Xpkeep_d Q QB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xninvert_c won_c out_c VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xpinvert_c won_c out_c VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xpdrive_c QB out_c VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
Xndrive_c QB won_d VGND VGND sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
Xnkeep_c QB Q VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
Xpkeep_c QB Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xndummy_tail_left VGND VGND VGND VGND sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
Xpdummy_charge_left VPWR VPWR VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xpdummy_invert_left VPWR VPWR VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xndummy_invert_left VGND VGND VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xndummy_tail_right VGND VGND VGND VGND sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
Xpdummy_charge_right VPWR VPWR VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xpdummy_invert_right VPWR VPWR VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xndummy_invert_right VGND VGND VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends saff_open_x


* PRESENT FORM
* The earlier default cell: a tail of two devices, precharge stacks on the out
* and x nodes, 4 um input pair. Written by tdlib::saff::spice before the
* lean form replaced it.
.subckt saff_present D CLK Q QB VPWR VGND VPB
Xninput_d x_d D tail VGND sky130_fd_pr__nfet_01v8 w=4 l=0.15
Xntail_d tail D VGND VGND sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
Xnlatch_d out_d out_c x_d VGND sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xplatch_d out_d out_c VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
Xpcharge_out1_d stack_out_d D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xpcharge_out2_d out_d CLK stack_out_d VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xpcharge_x1_d stack_x_d D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xpcharge_x2_d x_d CLK stack_x_d VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xninput_c x_c CLK tail VGND sky130_fd_pr__nfet_01v8 w=4 l=0.15
Xntail_c tail CLK VGND VGND sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
Xnlatch_c out_c out_d x_c VGND sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xplatch_c out_c out_d VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
Xpcharge_out1_c stack_out_c CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xpcharge_out2_c out_c D stack_out_c VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xpcharge_x1_c stack_x_c CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xpcharge_x2_c x_c D stack_x_c VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xninvert_d won_d out_d VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xpinvert_d won_d out_d VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xpdrive_d Q out_d VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
Xndrive_d Q won_c VGND VGND sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
Xnkeep_d Q QB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
Xpkeep_d Q QB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xninvert_c won_c out_c VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xpinvert_c won_c out_c VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xpdrive_c QB out_c VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
Xndrive_c QB won_d VGND VGND sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
Xnkeep_c QB Q VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
Xpkeep_c QB Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xndummy_tail_left VGND VGND VGND VGND sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
Xpdummy_charge_left VPWR VPWR VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xpdummy_invert_left VPWR VPWR VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xndummy_invert_left VGND VGND VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xndummy_tail_right VGND VGND VGND VGND sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
Xpdummy_charge_right VPWR VPWR VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xpdummy_invert_right VPWR VPWR VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xndummy_invert_right VGND VGND VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends saff_present

* OWN-INPUT PRECHARGE
* The lean cell with each out node precharged by its own input alone, so D
* and CLK drive two devices each. When one input falls while the other is
* still high, the out node of the falling side is pulled up and the other
* side discharges, so Q can change at the end of a conversion.
.subckt saff_own D CLK Q QB VPWR VGND VPB
Xninput_d x_d D VGND VGND sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xnlatch_d out_d out_c x_d VGND sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
Xplatch_d out_d out_c VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xpcharge_d out_d D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xninput_c x_c CLK VGND VGND sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xnlatch_c out_c out_d x_c VGND sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
Xplatch_c out_c out_d VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xpcharge_c out_c CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xninvert_d won_d out_d VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xpinvert_d won_d out_d VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xpdrive_d Q out_d VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xndrive_d Q won_c VGND VGND sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
Xnkeep_d Q QB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xpkeep_d Q QB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xninvert_c won_c out_c VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xpinvert_c won_c out_c VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xpdrive_c QB out_c VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xndrive_c QB won_d VGND VGND sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
Xnkeep_c QB Q VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xpkeep_c QB Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends saff_own

* NAND ARBITER
* Reference point: two NAND2 gates cross-coupled on the rising edges and a
* NAND SR latch on their outputs.
.subckt saff_nand D CLK Q QB VPWR VGND VPB
Xna_d y_d D m_d VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xnb_d m_d y_c VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xpa_d y_d D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xpb_d y_d y_c VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xna_c y_c CLK m_c VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xnb_c m_c y_d VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xpa_c y_c CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xpb_c y_c y_d VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xsa_d Q y_d VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xsb_d Q QB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xsn_d Q y_d s_d VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsm_d s_d QB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsa_c QB y_c VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xsb_c QB Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xsn_c QB y_c s_c VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsm_c s_c Q VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends saff_nand
