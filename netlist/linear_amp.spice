* linear_amp, written by tritile from its description
.subckt linear_amp VDD VSS VIN VOUT VFB ISNS ISNS_RTN SNS_DRV SNS_GATE
Xb_n1 bias_n bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 m=4 mult=4
Xb_n2 bias_p bias_n bias_r VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 m=16 mult=16
Xb_p1 bias_n bias_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1 m=1 mult=1
Xb_p2 bias_p bias_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1 m=1 mult=1
Xb_r bias_r VSS VSS sky130_fd_pr__res_high_po w=1.41 l=24.55 m=1 mult=1
Xst_pu bias_st VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 nf=1 m=1 mult=1
Xst_sense bias_st bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 m=4 mult=4
Xst_kick bias_p bias_st VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 nf=1 m=1 mult=1
Xota_tail ota_tail bias_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1 m=10 mult=10
Xota_in_p ota_dp VIN ota_tail VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 m=28 mult=28
Xota_in_n ota_dn fb ota_tail VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 m=28 mult=28
Xota_ld_p ota_dp ota_cm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 nf=1 m=4 mult=4
Xota_ld_n ota_dn ota_cm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 nf=1 m=4 mult=4
Xota_rcm_p ota_dp ota_cm VSS sky130_fd_pr__res_high_po w=1.41 l=41.7 m=1 mult=1
Xota_rcm_n ota_dn ota_cm VSS sky130_fd_pr__res_high_po w=1.41 l=41.7 m=1 mult=1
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
Xse_in_a se_da VIN se_tail VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 m=4 mult=4
Xse_in_b se_db fb se_tail VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 m=4 mult=4
Xse_sink_a se_da ota_refn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 m=36 mult=36
Xse_sink_b se_db ota_refn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 m=36 mult=36
Xse_diode_a se_da se_da VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 m=1 mult=1
Xse_diode_b se_db se_db VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 m=1 mult=1
Xse_rise ota_kn se_db VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 m=9 mult=9
Xse_fold se_fold se_da VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 m=2 mult=2
Xse_fold_d se_fold se_fold VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1 m=1 mult=1
Xse_fall ota_kp se_fold VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1 m=21 mult=21
Xab_fp gn ab_p gp VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1 m=6 mult=6
Xab_fn gp ab_n gn VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 m=3 mult=3
Xab_sp1 ab_p1 ab_p1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1 m=12 mult=12
Xab_sp2 ab_p ab_p ab_p1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1 m=1 mult=1
Xab_sp_sink ab_p bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 m=4 mult=4
Xab_sn_src ab_n bias_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1 m=1 mult=1
Xab_sn2 ab_n ab_n ab_n1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=4.5 L=0.5 nf=1 m=1 mult=1
Xab_sn1 ab_n1 ab_n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=13.5 L=2 nf=1 m=1 mult=1
Xout_p_main VOUT gp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=49 L=0.5 nf=1 m=72 mult=72
Xout_p_replica sns_x gp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=49 L=0.5 nf=1 m=18 mult=18
Xout_p_dummy VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=49 L=0.5 nf=1 m=2 mult=2
Xout_n_main VOUT gn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 nf=1 m=40 mult=40
Xout_n_replica sns_x gn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 nf=1 m=10 mult=10
Xout_n_dummy VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 nf=1 m=2 mult=2
Xcc_p ota_kp VOUT sky130_fd_pr__cap_mim_m3_1 w=58 l=58 m=1 mult=1
Xcc_n ota_kn VOUT sky130_fd_pr__cap_mim_m3_1 w=58 l=58 m=1 mult=1
Xsns_pass sns_x SNS_GATE ISNS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=1 m=26 mult=26
Xsns_r ISNS ISNS_RTN VSS sky130_fd_pr__res_high_po w=5.73 l=23.4 m=14 mult=14
Xsns_cm sns_cz sns_x sky130_fd_pr__cap_mim_m3_1 w=44 l=44 m=1 mult=1
Xsns_rz sns_cz SNS_GATE VSS sky130_fd_pr__res_high_po w=1.41 l=10.7 m=1 mult=1
Xsns_rd sns_x VOUT VSS sky130_fd_pr__res_high_po w=0.69 l=4.2 m=1 mult=1
Xsa_tail_p sa_tp bias_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1 m=2 mult=2
Xsa_in_pa sa_ba sns_x sa_tp VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=2 nf=1 m=10 mult=10
Xsa_in_pb sa_bb VOUT sa_tp VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=2 nf=1 m=10 mult=10
Xsa_tail_n sa_tn bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 m=8 mult=8
Xsa_in_na sa_ta sns_x sa_tn VSS sky130_fd_pr__nfet_g5v0d10v5 W=15 L=2 nf=1 m=10 mult=10
Xsa_in_nb sa_tb VOUT sa_tn VSS sky130_fd_pr__nfet_g5v0d10v5 W=15 L=2 nf=1 m=10 mult=10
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
Xfb_r0 VFB fb_t1 VSS sky130_fd_pr__res_high_po w=2.85 l=20.65 m=1 mult=1
Xfb_r1 fb_t1 fb_t2 VSS sky130_fd_pr__res_high_po w=2.85 l=20.65 m=1 mult=1
Xfb_r2 fb_t2 fb_t3 VSS sky130_fd_pr__res_high_po w=2.85 l=20.65 m=1 mult=1
Xfb_r3 fb_t3 fb VSS sky130_fd_pr__res_high_po w=2.85 l=20.65 m=1 mult=1
Xfb_r4 fb fb_b1 VSS sky130_fd_pr__res_high_po w=2.85 l=20.65 m=1 mult=1
Xfb_r5 fb_b1 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=20.65 m=1 mult=1
.ends linear_amp
