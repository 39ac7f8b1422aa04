.subckt dcc_adj in out vp vn idac vdd vss

* both ramps start one inverter after their input edge
Nin1_p in_b in vdd vdd pmos_rvt l=20n nfin=2
Nin1_n in_b in vss vss nmos_rvt l=20n nfin=2
Nin2_p in_bb in_b vdd vdd pmos_rvt l=20n nfin=2
Nin2_n in_bb in_b vss vss nmos_rvt l=20n nfin=2
Nin3_p in_x in_bb vdd vdd pmos_rvt l=20n nfin=2 $ loads in_bb like in_b
Nin3_n in_x in_bb vss vss nmos_rvt l=20n nfin=2
xfall in_bb idac fall_trip o1 vdd vss dcc_adj_ramp $ taken once q is cleared; o1, not q_b, which is low with q while both trips are high
xrise in_b ref_level rise_trip q vdd vss dcc_adj_ramp $ taken once q is set

* start levels, each a divider of vdd, so the pulse width moves with their difference alone
* idac: rtop and rbot against the dac cells (1.43 meg unit, dcc_dac); ref_level: the same divider at code 31.5
Rtop vdd idac {9.8k*rscale} $ 6.1 k with the dac and rbot, settles in 0.7 ns
Rbot idac vss {109k*rscale} $ code 63 sits about 70 mv above the trip at tt
Ctop idac vdd {100f*cscale}
Rref_top vdd ref_level {1/(1/9.8k+31.5/1.43meg)*rscale}
Rref_bot ref_level vss {1/(1/109k+31.5/1.43meg)*rscale}
Cref ref_level vdd {100f*cscale}

* transconductor, a degenerated pair whose vp side sinks from idac, and a copy of that side at zero
* differential into ref_level, so the common mode of the pump moves neither level
Rt_hi vdd cm_ref {36.5k*rscale} $ cm_ref 0.48 vdd, the pump's common mode
Rt_mid cm_ref tail_ref {5k*rscale}
Rt_lo tail_ref vss {28.5k*rscale} $ tail_ref 0.41 vdd, 60 mv across each tail's resistor
Ccm_ref cm_ref vss {20f*cscale}
Ctail_ref tail_ref vss {20f*cscale}
Ngm_p idac vp gm_sp vss nmos_slvt l=20n nfin=32
Ngm_n gm_dummy vn gm_sn vss nmos_slvt l=20n nfin=32
Rgm_dummy vdd gm_dummy {20k*rscale} $ holds the idle side's drain near idac
Rgm gm_sp gm_sn {18k*rscale} $ +-50 ps for +-0.15 v differential
Ngm_tp gm_sp tail_ref gm_tpr vss nmos_lvt l=20n nfin=64 $ 8 ua, 3 ps of offset
Rgm_tp gm_tpr vss {7.5k*rscale}
Ngm_tn gm_sn tail_ref gm_tnr vss nmos_lvt l=20n nfin=64
Rgm_tn gm_tnr vss {7.5k*rscale}
Ncopy ref_level cm_ref copy_s vss nmos_slvt l=20n nfin=32
Ncopy_t copy_s tail_ref copy_r vss nmos_lvt l=20n nfin=64
Rcopy copy_r vss {7.5k*rscale}

* output latch, set by the rising ramp and cleared by the falling ramp
Nq1_p q_x fall_trip vdd vdd pmos_rvt l=20n nfin=2
Nq2_p q q_b q_x vdd pmos_rvt l=20n nfin=2
Nq1_n q fall_trip vss vss nmos_rvt l=20n nfin=1
Nq2_n q q_b vss vss nmos_rvt l=20n nfin=1
Nqb1_p qb_x rise_trip vdd vdd pmos_rvt l=20n nfin=2
Nqb2_p q_b q qb_x vdd pmos_rvt l=20n nfin=2
Nqb1_n q_b rise_trip vss vss nmos_rvt l=20n nfin=1
Nqb2_n q_b q vss vss nmos_rvt l=20n nfin=1
No1_p o1 q vdd vdd pmos_rvt l=20n nfin=2
No1_n o1 q vss vss nmos_rvt l=20n nfin=2
No2_p out o1 vdd vdd pmos_rvt l=20n nfin=4 $ drives obuf and the replica obuf
No2_n out o1 vss vss nmos_rvt l=20n nfin=4

Cw_in in vss {0.15f*wire}
Cw_in_b in_b vss {0.15f*wire}
Cw_in_bb in_bb vss {0.15f*wire}
Cw_in_x in_x vss {0.15f*wire}
Cw_idac idac vss {0.15f*wire}
Cw_ref_level ref_level vss {0.15f*wire}
Cw_vp vp vss {0.15f*wire}
Cw_vn vn vss {0.15f*wire}
Cw_cm_ref cm_ref vss {0.15f*wire}
Cw_tail_ref tail_ref vss {0.15f*wire}
Cw_gm_sp gm_sp vss {0.15f*wire}
Cw_gm_sn gm_sn vss {0.15f*wire}
Cw_gm_dummy gm_dummy vss {0.15f*wire}
Cw_gm_tpr gm_tpr vss {0.15f*wire}
Cw_gm_tnr gm_tnr vss {0.15f*wire}
Cw_copy_s copy_s vss {0.15f*wire}
Cw_copy_r copy_r vss {0.15f*wire}
Cw_fall_trip fall_trip vss {0.15f*wire}
Cw_rise_trip rise_trip vss {0.15f*wire}
Cw_q q vss {0.15f*wire}
Cw_q_b q_b vss {0.15f*wire}
Cw_q_x q_x vss {0.15f*wire}
Cw_qb_x qb_x vss {0.15f*wire}
Cw_o1 o1 vss {0.15f*wire}
Cw_out out vss {1f*wire} $ splits to both output buffers
.ends dcc_adj

.subckt dcc_adj_ramp start level trip taken vdd vss

* gate of the ramp current, a divider of its own so that one cell's ramp does not kick the other's
Rg_hi vdd vg {25k*rscale}
Rg_lo vg vss {40k*rscale}
Cg vg vss {50f*cscale}

* pulse on the falling edge of start
Nd1_p d1 start vdd vdd pmos_rvt l=20n nfin=1
Nd1_n d1 start vss vss nmos_rvt l=20n nfin=1
Nd2_p d2 d1 vdd vdd pmos_rvt l=20n nfin=1
Nd2_n d2 d1 vss vss nmos_rvt l=20n nfin=1
Nd3_p d3 d2 vdd vdd pmos_rvt l=20n nfin=1
Nd3_n d3 d2 vss vss nmos_rvt l=20n nfin=1
Cd1 d1 vss {1f*cscale} $ pulse of about 40 ps
Cd2 d2 vss {1f*cscale}
Ng1_p go_x start vdd vdd pmos_rvt l=20n nfin=2
Ng2_p go d3 go_x vdd pmos_rvt l=20n nfin=2
Ng1_n go start vss vss nmos_rvt l=20n nfin=1
Ng2_n go d3 vss vss nmos_rvt l=20n nfin=1

* run latch, set by the pulse and cleared by the trip once the output latch has taken it (taken high)
* the ramp keeps running after start rises, so a trip later than the next input edge still gives its edge.
* cleared by the trip alone, the trip lasted only as long as the run latch took to clear, and with threshold
* offsets it reached 0.5 v for 30 ps and the output latch missed it (seed 1 of the duty_mismatch bench)
Nr1_p r_x go vdd vdd pmos_rvt l=20n nfin=2
Nr2_p run_b run r_x vdd pmos_rvt l=20n nfin=2
Nr1_n run_b go vss vss nmos_rvt l=20n nfin=1
Nr2_n run_b run vss vss nmos_rvt l=20n nfin=1
* no pmos on taken: when the other cell trips during this cell's ramp, its edge coupled through rb_x into run
* and moved the rising edge by 3 ps at the widest codes. while trip is high and taken still low, run holds on
* its own capacitance, for the few gate delays the output latch takes to flip
Nrb1_p rb_x trip vdd vdd pmos_rvt l=20n nfin=2
Nrb2_p run run_b rb_x vdd pmos_rvt l=20n nfin=2
Nrb1_n run trip rb_n vss nmos_rvt l=20n nfin=2 $ trip and taken in series: both high clear it
Nrb3_n rb_n taken vss vss nmos_rvt l=20n nfin=2 $ taken at the foot, so its edge stops at rb_n
Nrb2_n run run_b vss vss nmos_rvt l=20n nfin=1

* ramp, held at the level while idle and pulled down by a fixed current while running
Npre_p ramp run level vdd pmos_rvt l=20n nfin=4
Npre_n ramp run_b level vss nmos_rvt l=20n nfin=4
Nsw ramp run ramp_s vss nmos_rvt l=20n nfin=4
Nsrc ramp_s vg ramp_r vss nmos_lvt l=20n nfin=64 $ 6 ua, degenerated by 0.2 v: 1.6% a sigma
Rsrc ramp_r vss {33k*rscale}
Cramp ramp vss {8.5f*cscale} $ with the trip's gates, 1.3 ps a mv

* trip, snapped low until the run latch clears, then the level brings the ramp back and ends the pulse
* the snap also carries the ramp through the charge that the trip's own miller capacitance returns
Ntrip_p trip ramp vdd vdd pmos_rvt l=20n nfin=12 $ threshold near 0.45 vdd, 4 mv a sigma
Ntrip_n trip ramp vss vss nmos_rvt l=20n nfin=32
Nsnap ramp trip snap_x vss nmos_rvt l=20n nfin=1
Nsnap_en snap_x run vss vss nmos_rvt l=20n nfin=1

Cw_start start vss {0.15f*wire}
Cw_level level vss {0.15f*wire}
Cw_vg vg vss {0.15f*wire}
Cw_d1 d1 vss {0.15f*wire}
Cw_d2 d2 vss {0.15f*wire}
Cw_d3 d3 vss {0.15f*wire}
Cw_go go vss {0.15f*wire}
Cw_go_x go_x vss {0.15f*wire}
Cw_run run vss {0.15f*wire}
Cw_run_b run_b vss {0.15f*wire}
Cw_r_x r_x vss {0.15f*wire}
Cw_rb_x rb_x vss {0.15f*wire}
Cw_rb_n rb_n vss {0.15f*wire}
Cw_taken taken vss {0.15f*wire}
Cw_ramp ramp vss {0.15f*wire}
Cw_ramp_s ramp_s vss {0.15f*wire}
Cw_ramp_r ramp_r vss {0.15f*wire}
Cw_trip trip vss {0.15f*wire}
Cw_snap_x snap_x vss {0.15f*wire}
.ends dcc_adj_ramp
