.subckt dcc_adj in out vp vn idac nbias pbias vdd vss

* control current sum, dac and vp side of the pair sink from idac
Nsum idac idac vdd vdd pmos_lvt l=20n nfin=12 $ holds idac near 0.35 v at full scale, dac stays saturated
Nsum_dummy gm_dummy gm_dummy vdd vdd pmos_lvt l=20n nfin=12 $ equal drain bias on the vn side
Ngm_p idac vp gm_sp vss nmos_slvt l=20n nfin=4 $ low vgs leaves the tails above 0.1 v
Ngm_n gm_dummy vn gm_sn vss nmos_slvt l=20n nfin=4
Rgm gm_sp gm_sn {5k*rscale} $ degeneration for a linear +-0.15 v
Ngm_tp gm_sp nbias vss vss nmos_lvt l=20n nfin=5 $ 12.5 ua a side
Ngm_tn gm_sn nbias vss vss nmos_lvt l=20n nfin=5
Cdec_idac idac vdd {20f*cscale}

* mid-scale control current for the rising edge, one pair tail plus 32 dac units
Nmid_sum ctl_mid ctl_mid vdd vdd pmos_lvt l=20n nfin=12
Nmid_src ctl_mid nbias vss vss nmos_lvt l=20n nfin=10
Nmid_trim1 ctl_mid nbias mid_trim vss nmos_lvt l=20n nfin=1 $ stacked pair, about half a fin
Nmid_trim2 mid_trim nbias vss vss nmos_lvt l=20n nfin=1
Cdec_mid ctl_mid vdd {20f*cscale}

* one ramp for each input edge
Nin_p in_b in vdd vdd pmos_rvt l=20n nfin=1
Nin_n in_b in vss vss nmos_rvt l=20n nfin=1
xfall in in_b idac pbias fall_trip vdd vss dcc_adj_ramp
xrise in_b in ctl_mid pbias rise_trip vdd vss dcc_adj_ramp

* a short low pulse on each trip, so the later trip wins when the two overlap
* with level inputs the falling trip, still high during its reset, held the rising edge back by 22 ps (ss)
Nfd1_p fall_d1 fall_trip vdd vdd pmos_rvt l=20n nfin=1
Nfd1_n fall_d1 fall_trip vss vss nmos_rvt l=20n nfin=1
Nfd2_p fall_d2 fall_d1 vdd vdd pmos_rvt l=20n nfin=1
Nfd2_n fall_d2 fall_d1 vss vss nmos_rvt l=20n nfin=1
Nfd3_p fall_d3 fall_d2 vdd vdd pmos_rvt l=20n nfin=1
Nfd3_n fall_d3 fall_d2 vss vss nmos_rvt l=20n nfin=1
Nfp_p1 clr_b fall_trip vdd vdd pmos_rvt l=20n nfin=1
Nfp_p2 clr_b fall_d3 vdd vdd pmos_rvt l=20n nfin=1
Nfp_n1 clr_b fall_trip fp_x vss nmos_rvt l=20n nfin=2
Nfp_n2 fp_x fall_d3 vss vss nmos_rvt l=20n nfin=2
Nrd1_p rise_d1 rise_trip vdd vdd pmos_rvt l=20n nfin=1
Nrd1_n rise_d1 rise_trip vss vss nmos_rvt l=20n nfin=1
Nrd2_p rise_d2 rise_d1 vdd vdd pmos_rvt l=20n nfin=1
Nrd2_n rise_d2 rise_d1 vss vss nmos_rvt l=20n nfin=1
Nrd3_p rise_d3 rise_d2 vdd vdd pmos_rvt l=20n nfin=1
Nrd3_n rise_d3 rise_d2 vss vss nmos_rvt l=20n nfin=1
Nrp_p1 set_b rise_trip vdd vdd pmos_rvt l=20n nfin=1
Nrp_p2 set_b rise_d3 vdd vdd pmos_rvt l=20n nfin=1
Nrp_n1 set_b rise_trip rp_x vss nmos_rvt l=20n nfin=2
Nrp_n2 rp_x rise_d3 vss vss nmos_rvt l=20n nfin=2

* output latch, set by the rising ramp and cleared by the falling ramp
Nq_p1 q set_b vdd vdd pmos_rvt l=20n nfin=1
Nq_p2 q q_b vdd vdd pmos_rvt l=20n nfin=1
Nq_n1 q set_b q_x vss nmos_rvt l=20n nfin=2
Nq_n2 q_x q_b vss vss nmos_rvt l=20n nfin=2
Nqb_p1 q_b clr_b vdd vdd pmos_rvt l=20n nfin=1
Nqb_p2 q_b q vdd vdd pmos_rvt l=20n nfin=1
Nqb_n1 q_b clr_b qb_x vss nmos_rvt l=20n nfin=2
Nqb_n2 qb_x q vss vss nmos_rvt l=20n nfin=2

* output inverters, driven from q_b so that the falling edge passes one latch gate and the rising edge two,
* which balances the extra inverter in front of the falling ramp
Nob_p out_b q_b vdd vdd pmos_rvt l=20n nfin=1
Nob_n out_b q_b vss vss nmos_rvt l=20n nfin=1
Nod_p out_d out_b vdd vdd pmos_rvt l=20n nfin=2
Nod_n out_d out_b vss vss nmos_rvt l=20n nfin=2
Nout_p out out_d vdd vdd pmos_rvt l=20n nfin=4 $ drives obuf and the replica obuf
Nout_n out out_d vss vss nmos_rvt l=20n nfin=4

Cw_in in vss {0.15f*wire}
Cw_in_b in_b vss {0.15f*wire}
Cw_out out vss {1f*wire} $ splits to both output buffers
Cw_vp vp vss {0.15f*wire}
Cw_vn vn vss {0.15f*wire}
Cw_idac idac vss {0.15f*wire}
Cw_ctl_mid ctl_mid vss {0.15f*wire}
Cw_mid_trim mid_trim vss {0.15f*wire}
Cw_gm_dummy gm_dummy vss {0.15f*wire}
Cw_gm_sp gm_sp vss {0.15f*wire}
Cw_gm_sn gm_sn vss {0.15f*wire}
Cw_fall_trip fall_trip vss {0.15f*wire}
Cw_rise_trip rise_trip vss {0.15f*wire}
Cw_q q vss {0.15f*wire}
Cw_q_b q_b vss {0.15f*wire}
Cw_q_x q_x vss {0.15f*wire}
Cw_fall_d1 fall_d1 vss {0.15f*wire}
Cw_fall_d2 fall_d2 vss {0.15f*wire}
Cw_fall_d3 fall_d3 vss {0.15f*wire}
Cw_clr_b clr_b vss {0.15f*wire}
Cw_fp_x fp_x vss {0.15f*wire}
Cw_rise_d1 rise_d1 vss {0.15f*wire}
Cw_rise_d2 rise_d2 vss {0.15f*wire}
Cw_rise_d3 rise_d3 vss {0.15f*wire}
Cw_set_b set_b vss {0.15f*wire}
Cw_rp_x rp_x vss {0.15f*wire}
Cw_qb_x qb_x vss {0.15f*wire}
Cw_out_b out_b vss {0.15f*wire}
Cw_out_d out_d vss {0.15f*wire}
Cw_nbias nbias vss {0.15f*wire}
Cw_pbias pbias vss {0.15f*wire}
.ends dcc_adj

.subckt dcc_adj_ramp start start_b ctl pbias trip vdd vss

* run latch, set while start is low and the ramp has not tripped, cleared by the trip
* the ramp keeps running after start rises, so a late trip still gives its edge
Nset_p1 set_x start vdd vdd pmos_rvt l=20n nfin=1
Nset_p2 set trip set_x vdd pmos_rvt l=20n nfin=1
Nset_n1 set start vss vss nmos_rvt l=20n nfin=1
Nset_n2 set trip vss vss nmos_rvt l=20n nfin=1
Nrun_p1 run_x trip vdd vdd pmos_rvt l=20n nfin=1
Nrun_p2 run run_b run_x vdd pmos_rvt l=20n nfin=1
Nrun_n1 run trip vss vss nmos_rvt l=20n nfin=1
Nrun_n2 run run_b vss vss nmos_rvt l=20n nfin=1
Nrunb_p1 runb_x set vdd vdd pmos_rvt l=20n nfin=1
Nrunb_p2 run_b run runb_x vdd pmos_rvt l=20n nfin=1
Nrunb_n1 run_b set vss vss nmos_rvt l=20n nfin=1
Nrunb_n2 run_b run vss vss nmos_rvt l=20n nfin=1

* reset while start is high and the latch is clear
Nrst_p1 rst_x start_b vdd vdd pmos_rvt l=20n nfin=4 $ drives about 20 fins of switch gates
Nrst_p2 rst run rst_x vdd pmos_rvt l=20n nfin=4
Nrst_n1 rst start_b vss vss nmos_rvt l=20n nfin=2
Nrst_n2 rst run vss vss nmos_rvt l=20n nfin=2

* fixed ramp current for the whole run
Nramp_src ramp_s pbias vdd vdd pmos_lvt l=20n nfin=2 $ 5 ua
Nramp_keep ramp_s mid vdd vdd pmos_rvt l=20n nfin=2 $ snaps the ramp high after the trip
Nramp_sw ramp rst ramp_s vdd pmos_rvt l=20n nfin=2
Nramp_hold ramp mid vdd vdd pmos_rvt l=20n nfin=2

* control current adds to the ramp only inside the window, so the trip time is linear in it
Nctl_src ctl_s ctl vdd vdd pmos_lvt l=20n nfin=12 $ one to one with the sum diode
Nctl_win ctl_w win ctl_s vdd pmos_lvt l=20n nfin=8 $ low-drop switches keep the source saturated at 50 ua
Nctl_sw ramp rst ctl_w vdd pmos_lvt l=20n nfin=8

Nramp_rst ramp rst vss vss nmos_rvt l=20n nfin=8 $ overrides the hold and clears the ramp before the next fall at ss
Cramp ramp vss {5.6f*cscale}

Nmid_p mid ramp vdd vdd pmos_rvt l=20n nfin=3
Nmid_n mid ramp vss vss nmos_rvt l=20n nfin=1 $ trip raised above the window charge
Ntrip_p trip mid vdd vdd pmos_rvt l=20n nfin=1
Ntrip_n trip mid vss vss nmos_rvt l=20n nfin=1

* window, a short fixed ramp from the start of the run
Nwin_src win_s pbias vdd vdd pmos_lvt l=20n nfin=4
Nwin_sw win_ramp rst win_s vdd pmos_rvt l=20n nfin=1
Nwin_rst win_ramp rst vss vss nmos_rvt l=20n nfin=2
Cwin win_ramp vss {0.3f*cscale} $ window about 50 ps at tt
Nwin1_p win_b win_ramp vdd vdd pmos_rvt l=20n nfin=1
Nwin1_n win_b win_ramp vss vss nmos_rvt l=20n nfin=1
Nwin2_p win win_b vdd vdd pmos_rvt l=20n nfin=1
Nwin2_n win win_b vss vss nmos_rvt l=20n nfin=1

* about a thirtieth of the control current slows the window ramp, so the window widens with the code
* this returns part of the control charge lost at high codes, where the ramp rises further inside the window
Nwfb_p1 wfb_1 ctl vdd vdd pmos_lvt l=20n nfin=1
Nwfb_p2 wfb_2 ctl wfb_1 vdd pmos_lvt l=20n nfin=1
Nwfb_p3 wfb ctl wfb_2 vdd pmos_lvt l=20n nfin=1
Nwfb_d wfb wfb vss vss nmos_lvt l=20n nfin=1
Nwfb_m win_ramp wfb vss vss nmos_lvt l=20n nfin=1

Cw_start start vss {0.15f*wire}
Cw_start_b start_b vss {0.15f*wire}
Cw_set set vss {0.15f*wire}
Cw_set_x set_x vss {0.15f*wire}
Cw_run run vss {0.15f*wire}
Cw_run_x run_x vss {0.15f*wire}
Cw_run_b run_b vss {0.15f*wire}
Cw_runb_x runb_x vss {0.15f*wire}
Cw_rst rst vss {0.15f*wire}
Cw_rst_x rst_x vss {0.15f*wire}
Cw_ramp_s ramp_s vss {0.15f*wire}
Cw_ctl_s ctl_s vss {0.15f*wire}
Cw_ctl_w ctl_w vss {0.15f*wire}
Cw_ramp ramp vss {0.15f*wire}
Cw_mid mid vss {0.15f*wire}
Cw_trip trip vss {0.15f*wire}
Cw_win_s win_s vss {0.15f*wire}
Cw_win_ramp win_ramp vss {0.15f*wire}
Cw_wfb wfb vss {0.15f*wire}
Cw_wfb_1 wfb_1 vss {0.15f*wire}
Cw_wfb_2 wfb_2 vss {0.15f*wire}
Cw_win_b win_b vss {0.15f*wire}
Cw_win win vss {0.15f*wire}
.ends dcc_adj_ramp
