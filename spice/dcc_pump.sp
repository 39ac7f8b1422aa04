.subckt dcc_pump sense eq vp vn nbias pbias vdd vss

* two pairs with opposite skew, so the dead time of the inverters cancels
Nsinv1_p sense_b sense vdd vdd pmos_rvt l=20n nfin=2 $ small load on dqs
Nsinv1_n sense_b sense vss vss nmos_rvt l=20n nfin=2
Nsinv2_p sense_d sense_b vdd vdd pmos_rvt l=20n nfin=2
Nsinv2_n sense_d sense_b vss vss nmos_rvt l=20n nfin=2
Nsteer_an vn sense tail_a vss nmos_slvt l=20n nfin=1
Nsteer_ap vp sense_b tail_a vss nmos_slvt l=20n nfin=1
Nsteer_bp vp sense_b tail_b vss nmos_slvt l=20n nfin=1
Nsteer_bn vn sense_d tail_b vss nmos_slvt l=20n nfin=1
* dummy load on sense_d equal to the load on sense_b
Nsdum_p sense_dum sense_d vdd vdd pmos_rvt l=20n nfin=2
Nsdum_n sense_dum sense_d vss vss nmos_rvt l=20n nfin=2
Nsdum_g vss sense_d vss vss nmos_slvt l=20n nfin=1

Ntail_a tail_a nbias vss vss nmos_lvt l=20n nfin=1 $ 2.5 ua each
Ntail_b tail_b nbias vss vss nmos_lvt l=20n nfin=1

* loads, half the tail each, stacked for output resistance
Nload_p1 load_p cmfb vdd vdd pmos_lvt l=20n nfin=2
Nload_p2 vp cmfb load_p vdd pmos_lvt l=20n nfin=2
Nload_n1 load_n cmfb vdd vdd pmos_lvt l=20n nfin=2
Nload_n2 vn cmfb load_n vdd pmos_lvt l=20n nfin=2

* integrating capacitors
Cint_p vp vss {32f*cscale} $ duty loop time constant about 10 cycles
Cint_n vn vss {32f*cscale}

* mid-supply reference
Rref_hi vdd vref {200k*rscale}
Rref_lo vref vss {200k*rscale}
Cref vref vss {20f*cscale}

* common-mode feedback, one pair for each output against vref
Ncm_p cm_sum vp cm_tail_p vss nmos_slvt l=20n nfin=2
Ncm_rp cmfb vref cm_tail_p vss nmos_slvt l=20n nfin=2
Ncm_n cm_sum vn cm_tail_n vss nmos_slvt l=20n nfin=2
Ncm_rn cmfb vref cm_tail_n vss nmos_slvt l=20n nfin=2
Ncm_tp cm_tail_p nbias vss vss nmos_lvt l=20n nfin=1 $ 2.5 ua
Ncm_tn cm_tail_n nbias vss vss nmos_lvt l=20n nfin=1
Ncm_d1 cm_mid cmfb vdd vdd pmos_lvt l=20n nfin=2 $ stacked diode matches the loads
Ncm_d2 cmfb cmfb cm_mid vdd pmos_lvt l=20n nfin=2
Ncm_sum cm_sum cm_sum vdd vdd pmos_lvt l=20n nfin=2

* equaliser
Neq_inv_p eq_b eq vdd vdd pmos_rvt l=20n nfin=1
Neq_inv_n eq_b eq vss vss nmos_rvt l=20n nfin=1
Neq_n vp eq vn vss nmos_rvt l=20n nfin=2
Neq_p vp eq_b vn vdd pmos_rvt l=20n nfin=2

Cw_sense sense vss {1f*wire} $ tap on the dqs wire
Cw_sense_b sense_b vss {0.15f*wire}
Cw_eq eq vss {0.15f*wire}
Cw_eq_b eq_b vss {0.15f*wire}
Cw_tail_a tail_a vss {0.15f*wire}
Cw_tail_b tail_b vss {0.15f*wire}
Cw_sense_d sense_d vss {0.15f*wire}
Cw_sense_dum sense_dum vss {0.15f*wire}
Cw_vp vp vss {0.15f*wire}
Cw_vn vn vss {0.15f*wire}
Cw_load_p load_p vss {0.15f*wire}
Cw_load_n load_n vss {0.15f*wire}
Cw_cmfb cmfb vss {0.15f*wire}
Cw_cm_mid cm_mid vss {0.15f*wire}
Cw_cm_sum cm_sum vss {0.15f*wire}
Cw_cm_tail_p cm_tail_p vss {0.15f*wire}
Cw_cm_tail_n cm_tail_n vss {0.15f*wire}
Cw_vref vref vss {0.15f*wire}
Cw_nbias nbias vss {0.15f*wire}
.ends dcc_pump
