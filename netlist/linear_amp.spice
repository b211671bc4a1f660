* linear_amp, written by tritile from its description

.subckt bias_resistor P N B
X0 P N B sky130_fd_pr__res_high_po_1p41 L=24.55 mult=1 m=1
.ends bias_resistor

.subckt ppair_w10_l1_f28 D1 D2 G1 G2 S B
X0 D1 S S B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 m=2 mult=2
X1 D1 G1 S B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 m=28 mult=28
X2 D2 G2 S B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 m=28 mult=28
X3 D2 S S B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 m=2 mult=2
.ends ppair_w10_l1_f28

.subckt cm_resistor P CM N B
X0 P CM B sky130_fd_pr__res_high_po_1p41 L=40.5 mult=1 m=1
X1 N CM B sky130_fd_pr__res_high_po_1p41 L=40.5 mult=1 m=1
.ends cm_resistor

.subckt ppair_w10_l1_f4 D1 D2 G1 G2 S B
X0 D1 S S B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 m=2 mult=2
X1 D1 G1 S B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 m=4 mult=4
X2 D2 G2 S B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 m=4 mult=4
X3 D2 S S B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 m=2 mult=2
.ends ppair_w10_l1_f4

.subckt out_pmos D DS G S SUB
X0 S S S S sky130_fd_pr__pfet_g5v0d10v5 W=98 L=0.5 nf=1 m=2 mult=2
X1 D G S S sky130_fd_pr__pfet_g5v0d10v5 W=98 L=0.5 nf=1 m=72 mult=72
X2 DS G S S sky130_fd_pr__pfet_g5v0d10v5 W=98 L=0.5 nf=1 m=18 mult=18
.ends out_pmos

.subckt out_nmos D DS G S B
X0 S S S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 nf=1 m=2 mult=2
X1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 nf=1 m=80 mult=80
X2 DS G S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 nf=1 m=20 mult=20
.ends out_nmos

.subckt cc_mim TOP BOT
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=28 L=28 MF=1 m=1
X1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=28 L=28 MF=1 m=1
X2 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=28 L=28 MF=1 m=1
X3 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=28 L=28 MF=1 m=1
.ends cc_mim

.subckt sense_resistor ISNS ISNS_RTN B
X0 ISNS ISNS_RTN B sky130_fd_pr__res_high_po_5p73 L=23.4 mult=1 m=1
X1 ISNS ISNS_RTN B sky130_fd_pr__res_high_po_5p73 L=23.4 mult=1 m=1
X2 ISNS ISNS_RTN B sky130_fd_pr__res_high_po_5p73 L=23.4 mult=1 m=1
X3 ISNS ISNS_RTN B sky130_fd_pr__res_high_po_5p73 L=23.4 mult=1 m=1
X4 ISNS ISNS_RTN B sky130_fd_pr__res_high_po_5p73 L=23.4 mult=1 m=1
X5 ISNS ISNS_RTN B sky130_fd_pr__res_high_po_5p73 L=23.4 mult=1 m=1
X6 ISNS ISNS_RTN B sky130_fd_pr__res_high_po_5p73 L=23.4 mult=1 m=1
X7 ISNS ISNS_RTN B sky130_fd_pr__res_high_po_5p73 L=23.4 mult=1 m=1
X8 ISNS ISNS_RTN B sky130_fd_pr__res_high_po_5p73 L=23.4 mult=1 m=1
X9 ISNS ISNS_RTN B sky130_fd_pr__res_high_po_5p73 L=23.4 mult=1 m=1
X10 ISNS ISNS_RTN B sky130_fd_pr__res_high_po_5p73 L=23.4 mult=1 m=1
X11 ISNS ISNS_RTN B sky130_fd_pr__res_high_po_5p73 L=23.4 mult=1 m=1
X12 ISNS ISNS_RTN B sky130_fd_pr__res_high_po_5p73 L=23.4 mult=1 m=1
X13 ISNS ISNS_RTN B sky130_fd_pr__res_high_po_5p73 L=23.4 mult=1 m=1
.ends sense_resistor

.subckt sense_mim TOP BOT
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
X1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
X2 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
X3 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
.ends sense_mim

.subckt nulling_resistor P N B
X0 P N B sky130_fd_pr__res_high_po_1p41 L=10.7 mult=1 m=1
.ends nulling_resistor

.subckt damping_resistor P N B
X0 P N B sky130_fd_pr__res_high_po_0p69 L=4.2 mult=1 m=1
.ends damping_resistor

.subckt ppair_w15_l2_f10 D1 D2 G1 G2 S B
X0 D1 S S B sky130_fd_pr__pfet_g5v0d10v5 W=15 L=2 nf=1 m=2 mult=2
X1 D1 G1 S B sky130_fd_pr__pfet_g5v0d10v5 W=15 L=2 nf=1 m=10 mult=10
X2 D2 G2 S B sky130_fd_pr__pfet_g5v0d10v5 W=15 L=2 nf=1 m=10 mult=10
X3 D2 S S B sky130_fd_pr__pfet_g5v0d10v5 W=15 L=2 nf=1 m=2 mult=2
.ends ppair_w15_l2_f10

.subckt npair_w15_l2_f10 D1 D2 G1 G2 S B
X0 D1 S S B sky130_fd_pr__nfet_g5v0d10v5 W=15 L=2 nf=1 m=2 mult=2
X1 D1 G1 S B sky130_fd_pr__nfet_g5v0d10v5 W=15 L=2 nf=1 m=10 mult=10
X2 D2 G2 S B sky130_fd_pr__nfet_g5v0d10v5 W=15 L=2 nf=1 m=10 mult=10
X3 D2 S S B sky130_fd_pr__nfet_g5v0d10v5 W=15 L=2 nf=1 m=2 mult=2
.ends npair_w15_l2_f10

.subckt fb_divider VFB FB VSS B
X0 VFB A_1 B sky130_fd_pr__res_high_po_2p85 L=20.65 mult=1 m=1
X1 A_2 A_1 B sky130_fd_pr__res_high_po_2p85 L=20.65 mult=1 m=1
X2 FB B_1 B sky130_fd_pr__res_high_po_2p85 L=20.65 mult=1 m=1
X3 VSS B_1 B sky130_fd_pr__res_high_po_2p85 L=20.65 mult=1 m=1
X4 A_2 A_3 B sky130_fd_pr__res_high_po_2p85 L=20.65 mult=1 m=1
X5 FB A_3 B sky130_fd_pr__res_high_po_2p85 L=20.65 mult=1 m=1
.ends fb_divider

.subckt linear_amp VDD VSS VIN VOUT VFB ISNS ISNS_RTN SNS_DRV SNS_GATE
Xb_n1 bias_n bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 m=4 mult=4
Xb_n2 bias_p bias_n bias_r VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 m=16 mult=16
Xb_p1 bias_n bias_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1 m=1 mult=1
Xb_p2 bias_p bias_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1 m=1 mult=1
Xb_r bias_r VSS VSS bias_resistor
Xst_pu bias_st VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 nf=1 m=1 mult=1
Xst_sense bias_st bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 m=4 mult=4
Xst_kick bias_p bias_st VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 nf=1 m=1 mult=1
Xota_tail ota_tail bias_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1 m=10 mult=10
Xota_in ota_dp ota_dn VIN fb ota_tail VDD ppair_w10_l1_f28
Xota_ld_p ota_dp ota_cm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 nf=1 m=4 mult=4
Xota_ld_n ota_dn ota_cm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 nf=1 m=4 mult=4
Xota_rcm ota_dp ota_cm ota_dn VSS cm_resistor
Xota_mo_p ota_fold ota_dp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 nf=1 m=4 mult=4
Xota_mo_n ota_kn ota_dn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 nf=1 m=4 mult=4
Xota_fold_d ota_fold ota_fold VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 m=4 mult=4
Xota_fold_o ota_kp ota_fold VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 m=4 mult=4
Xota_cas_n gn ota_vcn ota_kn VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 m=9 mult=9
Xota_cas_p gp ota_vcp ota_kp VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1 m=9 mult=9
Xota_stand_n ota_kn ota_refn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 m=32 mult=32
Xota_stand_p ota_kp ota_refp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1 m=8 mult=8
Xota_refn_src ota_refn bias_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1 m=1 mult=1
Xota_refn_cas ota_refn ota_vcn ota_refn_k VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 m=1 mult=1
Xota_refn_d ota_refn_k ota_refn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 m=4 mult=4
Xota_refp_sink ota_refp_x ota_refn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 m=4 mult=4
Xota_refp_ncas ota_refp ota_vcn ota_refp_x VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 m=1 mult=1
Xota_refp_cas ota_refp ota_vcp ota_refp_k VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1 m=1 mult=1
Xota_refp_d ota_refp_k ota_refp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1 m=1 mult=1
Xota_vcn_src ota_vcn bias_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1 m=1 mult=1
Xota_vcn_d ota_vcn ota_vcn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 nf=1 m=1 mult=1
Xota_vcp_src ota_vcp bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 m=4 mult=4
Xota_vcp_d ota_vcp ota_vcp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1 m=1 mult=1
Xse_tail se_tail bias_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1 m=15 mult=15
Xse_in se_da se_db VIN fb se_tail VDD ppair_w10_l1_f4
Xse_sink_a se_da ota_refn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 m=36 mult=36
Xse_sink_b se_db ota_refn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 m=36 mult=36
Xse_diode_a se_da se_da VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 m=1 mult=1
Xse_diode_b se_db se_db VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 m=1 mult=1
Xse_rise ota_kn se_db VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 m=10 mult=10
Xse_fold se_fold se_da VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 m=2 mult=2
Xse_fold_d se_fold se_fold VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1 m=1 mult=1
Xse_fall ota_kp se_fold VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1 m=23 mult=23
Xab_fp gn ab_p gp VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1 m=6 mult=6
Xab_fn gp ab_n gn VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 m=3 mult=3
Xab_sp1 ab_p1 ab_p1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1 m=21 mult=21
Xab_sp2 ab_p ab_p ab_p1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=5.5 L=0.5 nf=1 m=1 mult=1
Xab_sp_sink ab_p bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 m=4 mult=4
Xab_sn_src ab_n bias_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1 m=1 mult=1
Xab_sn2 ab_n ab_n ab_n1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=15.5 L=0.5 nf=1 m=1 mult=1
Xab_sn1 ab_n1 ab_n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=11.5 L=1 nf=1 m=1 mult=1
Xout_p VOUT sns_x gp VDD VSS out_pmos
Xout_n VOUT sns_x gn VSS VSS out_nmos
Xcc_p ota_kp VOUT cc_mim
Xcc_n ota_kn VOUT cc_mim
Xsns_pass sns_x SNS_GATE ISNS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=1 m=26 mult=26
Xsns_r ISNS ISNS_RTN VSS sense_resistor
Xsns_cm sns_cz sns_x sense_mim
Xsns_rz sns_cz SNS_GATE VSS nulling_resistor
Xsns_rd sns_x VOUT VSS damping_resistor
Xsa_tail_p sa_tp bias_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1 m=2 mult=2
Xsa_in_p sa_ba sa_bb sns_x VOUT sa_tp VDD ppair_w15_l2_f10
Xsa_tail_n sa_tn bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 m=8 mult=8
Xsa_in_n sa_ta sa_tb sns_x VOUT sa_tn VSS npair_w15_l2_f10
Xsa_top_a sa_ta bias_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=8 nf=1 m=8 mult=8
Xsa_top_b sa_tb bias_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=8 nf=1 m=8 mult=8
Xsa_cp_a sa_oa sa_vcp sa_ta VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 m=3 mult=3
Xsa_cp_b SNS_DRV sa_vcp sa_tb VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 m=3 mult=3
Xsa_cn_a sa_oa sa_vcn sa_ba VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 m=2 mult=2
Xsa_cn_b SNS_DRV sa_vcn sa_bb VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 m=2 mult=2
Xsa_bot_a sa_ba sa_oa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 nf=1 m=4 mult=4
Xsa_bot_b sa_bb sa_oa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 nf=1 m=4 mult=4
Xsa_vcp_src sa_vcp bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 m=4 mult=4
Xsa_vcp_d sa_vcp sa_vcp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1 m=1 mult=1
Xsa_vcn_src sa_vcn bias_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1 m=1 mult=1
Xsa_vcn_d sa_vcn sa_vcn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 m=1 mult=1
Xfb_r VFB fb VSS VSS fb_divider
.ends linear_amp
