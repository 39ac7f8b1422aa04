.subckt dcc_pump sense eq vp vn nbias pbias vdd vss

* two pairs with opposite skew, so the dead time of the inverters cancels
Nsinv1_p sense_b sense vdd vdd pmos_rvt l=20n nfin=1 $ slow rise of sense_b cancels the pulse-width error of the pairs
Nsinv1_n sense_b sense vss vss nmos_rvt l=20n nfin=2 $ small load on dqs
Nsinv2_p sense_d sense_b vdd vdd pmos_rvt l=20n nfin=2
Nsinv2_n sense_d sense_b vss vss nmos_rvt l=20n nfin=2
Nsteer_an vn sense tail_a vss nmos_slvt l=20n nfin=1
Nsteer_ap vp sense_b tail_a vss nmos_slvt l=20n nfin=1
Nsteer_bp vp sense_b tail_b vss nmos_slvt l=20n nfin=1
Nsteer_bn vn sense_d tail_b vss nmos_slvt l=20n nfin=1
* the inverter that loads sense_d like sense_b also clocks the chopper
Nsdum_p sense_dum sense_d vdd vdd pmos_rvt l=20n nfin=2
Nsdum_n sense_dum sense_d vss vss nmos_rvt l=20n nfin=2
Nsdum_g vss sense_d vss vss nmos_slvt l=20n nfin=1

* chopper clock, sense divided by two in a static master-slave flop, so that
* the operating point has no floating node
Nck_p ck_b sense_dum vdd vdd pmos_rvt l=20n nfin=1
Nck_n ck_b sense_dum vss vss nmos_rvt l=20n nfin=1
Nmt_n div_s ck_b div_m vss nmos_rvt l=20n nfin=1
Nmt_p div_s sense_dum div_m vdd pmos_rvt l=20n nfin=1
Nmi_p div_mb div_m vdd vdd pmos_rvt l=20n nfin=1
Nmi_n div_mb div_m vss vss nmos_rvt l=20n nfin=1
Nmk_p1 mk_p div_mb vdd vdd pmos_rvt l=20n nfin=1
Nmk_p2 div_m ck_b mk_p vdd pmos_rvt l=20n nfin=1
Nmk_n2 div_m sense_dum mk_n vss nmos_rvt l=20n nfin=1
Nmk_n1 mk_n div_mb vss vss nmos_rvt l=20n nfin=1
Nst_n div_mb sense_dum div_s vss nmos_rvt l=20n nfin=1
Nst_p div_mb ck_b div_s vdd pmos_rvt l=20n nfin=1
Nsi_p div_sb div_s vdd vdd pmos_rvt l=20n nfin=1
Nsi_n div_sb div_s vss vss nmos_rvt l=20n nfin=1
Nsk_p1 sk_p div_sb vdd vdd pmos_rvt l=20n nfin=1
Nsk_p2 div_s sense_dum sk_p vdd pmos_rvt l=20n nfin=1
Nsk_n2 div_s ck_b sk_n vss nmos_rvt l=20n nfin=1
Nsk_n1 sk_n div_sb vss vss nmos_rvt l=20n nfin=1

* chopper phases, all switches open while equalised
Ntp1_pa tp1_mid div_sb vdd vdd pmos_rvt l=20n nfin=1
Ntp1_pb tail_phase_1 eq tp1_mid vdd pmos_rvt l=20n nfin=1
Ntp1_na tail_phase_1 div_sb vss vss nmos_rvt l=20n nfin=1
Ntp1_nb tail_phase_1 eq vss vss nmos_rvt l=20n nfin=1
Ntp2_pa tp2_mid div_s vdd vdd pmos_rvt l=20n nfin=1
Ntp2_pb tail_phase_2 eq tp2_mid vdd pmos_rvt l=20n nfin=1
Ntp2_na tail_phase_2 div_s vss vss nmos_rvt l=20n nfin=1
Ntp2_nb tail_phase_2 eq vss vss nmos_rvt l=20n nfin=1
Nlp1_pa load_phase_1_b div_s vdd vdd pmos_rvt l=20n nfin=1
Nlp1_pb load_phase_1_b eq_b vdd vdd pmos_rvt l=20n nfin=1
Nlp1_na load_phase_1_b div_s lp1_mid vss nmos_rvt l=20n nfin=1
Nlp1_nb lp1_mid eq_b vss vss nmos_rvt l=20n nfin=1
Nlp2_pa load_phase_2_b div_sb vdd vdd pmos_rvt l=20n nfin=1
Nlp2_pb load_phase_2_b eq_b vdd vdd pmos_rvt l=20n nfin=1
Nlp2_na load_phase_2_b div_sb lp2_mid vss nmos_rvt l=20n nfin=1
Nlp2_nb lp2_mid eq_b vss vss nmos_rvt l=20n nfin=1

* tails, swapped between the pairs every cycle so that their mismatch does not
* unbalance the dead-time cancellation
Ntail_1a tail_1 nbias tail_1m vss nmos_lvt l=20n nfin=2 $ 2.3 ua, stacked to halve the mismatch of one fin
Ntail_1b tail_1m nbias vss vss nmos_lvt l=20n nfin=2
Ntail_2a tail_2 nbias tail_2m vss nmos_lvt l=20n nfin=2
Ntail_2b tail_2m nbias vss vss nmos_lvt l=20n nfin=2
Nct_1a tail_a tail_phase_1 tail_1 vss nmos_slvt l=20n nfin=4
Nct_1b tail_b tail_phase_2 tail_1 vss nmos_slvt l=20n nfin=4
Nct_2a tail_a tail_phase_2 tail_2 vss nmos_slvt l=20n nfin=4
Nct_2b tail_b tail_phase_1 tail_2 vss nmos_slvt l=20n nfin=4
* while equalised the tails and loads run into these, so the outputs carry no
* current and their drains stay near the running level
Ndump_t1 vdd eq tail_1 vss nmos_rvt l=20n nfin=1
Ndump_t2 vdd eq tail_2 vss nmos_rvt l=20n nfin=1

* loads, half the tail each, stacked for output resistance
Nload_a1 load_am cmfb vdd vdd pmos_lvt l=20n nfin=4 $ four fins for the residual after chopping
Nload_a2 load_a cmfb load_am vdd pmos_lvt l=20n nfin=4
Nload_b1 load_bm cmfb vdd vdd pmos_lvt l=20n nfin=4
Nload_b2 load_b cmfb load_bm vdd pmos_lvt l=20n nfin=4

* load chopper, each load feeds vp and vn on alternate cycles so that their
* mismatch averages out on the capacitors
Ncl_ap vp load_phase_1_b load_a vdd pmos_slvt l=20n nfin=4
Ncl_an vn load_phase_2_b load_a vdd pmos_slvt l=20n nfin=4
Ncl_bp vp load_phase_2_b load_b vdd pmos_slvt l=20n nfin=4
Ncl_bn vn load_phase_1_b load_b vdd pmos_slvt l=20n nfin=4
Ndump_la vss eq_b load_a vdd pmos_rvt l=20n nfin=1
Ndump_lb vss eq_b load_b vdd pmos_rvt l=20n nfin=1

* integrating capacitors
Cint_p vp vss {32f*cscale} $ duty loop time constant about 10 cycles
Cint_n vn vss {32f*cscale}

* common-mode reference
Rref_hi vdd vref {230k*rscale} $ below mid-supply by the offset of the unbalanced pairs
Rref_lo vref vss {170k*rscale}
Cref vref vss {20f*cscale}

* common-mode feedback, one pair for each output against vref
* the pairs carry four times the load current, so the loop can still balance
* tails and loads that mismatch pulls apart by a factor of two
Ncm_p cm_sum vp cm_tail_p vss nmos_slvt l=20n nfin=2
Ncm_rp cmfb vref cm_tail_p vss nmos_slvt l=20n nfin=2
Ncm_n cm_sum vn cm_tail_n vss nmos_slvt l=20n nfin=2
Ncm_rn cmfb vref cm_tail_n vss nmos_slvt l=20n nfin=2
Ncm_tpa cm_tail_p nbias cm_tail_pm vss nmos_lvt l=20n nfin=4 $ 4.6 ua
Ncm_tpb cm_tail_pm nbias vss vss nmos_lvt l=20n nfin=4
Ncm_tna cm_tail_n nbias cm_tail_nm vss nmos_lvt l=20n nfin=4
Ncm_tnb cm_tail_nm nbias vss vss nmos_lvt l=20n nfin=4
Ncm_d1 cm_mid cmfb vdd vdd pmos_lvt l=20n nfin=4 $ stacked diode matches the loads
Ncm_d2 cmfb cmfb cm_mid vdd pmos_lvt l=20n nfin=4
Ncm_sum cm_sum cm_sum vdd vdd pmos_lvt l=20n nfin=2

* equaliser
Neq_inv_p eq_b eq vdd vdd pmos_rvt l=20n nfin=1
Neq_inv_n eq_b eq vss vss nmos_rvt l=20n nfin=1
Neq_n vp eq vn vss nmos_rvt l=20n nfin=2
Neq_p vp eq_b vn vdd pmos_rvt l=20n nfin=2

Cw_sense sense vss {1f*wire} $ tap on the dqs wire
Cw_sense_b sense_b vss {0.15f*wire}
Cw_sense_d sense_d vss {0.15f*wire}
Cw_sense_dum sense_dum vss {0.15f*wire}
Cw_ck_b ck_b vss {0.15f*wire}
Cw_div_m div_m vss {0.15f*wire}
Cw_div_mb div_mb vss {0.15f*wire}
Cw_div_s div_s vss {0.15f*wire}
Cw_div_sb div_sb vss {0.15f*wire}
Cw_mk_p mk_p vss {0.15f*wire}
Cw_mk_n mk_n vss {0.15f*wire}
Cw_sk_p sk_p vss {0.15f*wire}
Cw_sk_n sk_n vss {0.15f*wire}
Cw_tail_phase_1 tail_phase_1 vss {0.15f*wire}
Cw_tail_phase_2 tail_phase_2 vss {0.15f*wire}
Cw_load_phase_1_b load_phase_1_b vss {0.15f*wire}
Cw_load_phase_2_b load_phase_2_b vss {0.15f*wire}
Cw_tp1_mid tp1_mid vss {0.15f*wire}
Cw_tp2_mid tp2_mid vss {0.15f*wire}
Cw_lp1_mid lp1_mid vss {0.15f*wire}
Cw_lp2_mid lp2_mid vss {0.15f*wire}
Cw_eq eq vss {0.15f*wire}
Cw_eq_b eq_b vss {0.15f*wire}
Cw_tail_a tail_a vss {0.15f*wire}
Cw_tail_b tail_b vss {0.15f*wire}
Cw_tail_1 tail_1 vss {0.15f*wire}
Cw_tail_2 tail_2 vss {0.15f*wire}
Cw_tail_1m tail_1m vss {0.15f*wire}
Cw_tail_2m tail_2m vss {0.15f*wire}
Cw_vp vp vss {0.15f*wire}
Cw_vn vn vss {0.15f*wire}
Cw_load_a load_a vss {0.15f*wire}
Cw_load_b load_b vss {0.15f*wire}
Cw_load_am load_am vss {0.15f*wire}
Cw_load_bm load_bm vss {0.15f*wire}
Cw_cmfb cmfb vss {0.15f*wire}
Cw_cm_mid cm_mid vss {0.15f*wire}
Cw_cm_sum cm_sum vss {0.15f*wire}
Cw_cm_tail_p cm_tail_p vss {0.15f*wire}
Cw_cm_tail_n cm_tail_n vss {0.15f*wire}
Cw_cm_tail_pm cm_tail_pm vss {0.15f*wire}
Cw_cm_tail_nm cm_tail_nm vss {0.15f*wire}
Cw_vref vref vss {0.15f*wire}
Cw_nbias nbias vss {0.15f*wire}
.ends dcc_pump
