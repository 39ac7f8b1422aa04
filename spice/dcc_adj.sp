.subckt dcc_adj in out vp vn idac nbias pbias vdd vss

* control current sum, dac and vp side of the pair sink from idac
Nsum idac idac vdd vdd pmos_lvt l=20n nfin=8 $ holds idac near 0.4 v, dac stays saturated
Nsum_dummy gm_dummy gm_dummy vdd vdd pmos_lvt l=20n nfin=8 $ equal drain bias on the vn side
Ngm_p idac vp gm_sp vss nmos_slvt l=20n nfin=4 $ low vgs leaves the tails above 0.1 v
Ngm_n gm_dummy vn gm_sn vss nmos_slvt l=20n nfin=4
Rgm gm_sp gm_sn {5k*rscale} $ degeneration for a linear +-0.15 v
Ngm_tp gm_sp nbias vss vss nmos_lvt l=20n nfin=5 $ 12.5 ua a side
Ngm_tn gm_sn nbias vss vss nmos_lvt l=20n nfin=5
Cdec_idac idac vdd {20f*cscale}

* falling-edge ramp, fixed current for the whole low phase
Nramp_src ramp_s pbias vdd vdd pmos_lvt l=20n nfin=2 $ 5 ua
Nramp_keep ramp_s mid vdd vdd pmos_rvt l=20n nfin=2 $ snaps the ramp high after the trip
Nramp_sw ramp in ramp_s vdd pmos_rvt l=20n nfin=2
Nramp_hold ramp mid vdd vdd pmos_rvt l=20n nfin=2 $ full swing before the next rise, so the rise delay is fixed

* control current adds to the ramp only inside the window, so the trip time is linear in it
Nctl_src ctl_s idac vdd vdd pmos_lvt l=20n nfin=8 $ one to one with the sum diode
Nctl_win ctl_w win ctl_s vdd pmos_rvt l=20n nfin=6 $ wide switches keep the source saturated at 30 ua
Nctl_sw ramp in ctl_w vdd pmos_rvt l=20n nfin=6

Nramp_rst ramp in vss vss nmos_rvt l=20n nfin=4 $ overrides the hold
Cramp ramp vss {4.05f*cscale}

Nmid_p mid ramp vdd vdd pmos_rvt l=20n nfin=3
Nmid_n mid ramp vss vss nmos_rvt l=20n nfin=1 $ trip raised above the window charge

* window, a short fixed ramp from the input fall
Nwin_src win_s pbias vdd vdd pmos_lvt l=20n nfin=4
Nwin_sw win_ramp in win_s vdd pmos_rvt l=20n nfin=1
Nwin_rst win_ramp in vss vss nmos_rvt l=20n nfin=1
Cwin win_ramp vss {0.4f*cscale} $ window about 45 ps
Nwin1_p win_b win_ramp vdd vdd pmos_rvt l=20n nfin=1
Nwin1_n win_b win_ramp vss vss nmos_rvt l=20n nfin=1
Nwin2_p win win_b vdd vdd pmos_rvt l=20n nfin=1
Nwin2_n win win_b vss vss nmos_rvt l=20n nfin=1

* rising-edge ramp, fixed delay matched to the falling ramp at mid range
Nrise_rst rise mid vdd vdd pmos_rvt l=20n nfin=4
Nrise_sw rise mid rise_s vss nmos_rvt l=20n nfin=2
Nrise_src rise_s nbias vss vss nmos_lvt l=20n nfin=2
Nrise_keep rise_s out_b vss vss nmos_rvt l=20n nfin=2 $ snaps the ramp low after the trip
Crise rise vss {1.47f*cscale}

* restoring inverters
Nob_p out_b rise vdd vdd pmos_rvt l=20n nfin=1
Nob_n out_b rise vss vss nmos_rvt l=20n nfin=1
Nod_p out_d out_b vdd vdd pmos_rvt l=20n nfin=2
Nod_n out_d out_b vss vss nmos_rvt l=20n nfin=2
Nout_p out out_d vdd vdd pmos_rvt l=20n nfin=4 $ drives obuf and the replica obuf
Nout_n out out_d vss vss nmos_rvt l=20n nfin=4

Cw_in in vss {0.15f*wire}
Cw_out out vss {1f*wire} $ splits to both output buffers
Cw_vp vp vss {0.15f*wire}
Cw_vn vn vss {0.15f*wire}
Cw_idac idac vss {0.15f*wire}
Cw_gm_dummy gm_dummy vss {0.15f*wire}
Cw_gm_sp gm_sp vss {0.15f*wire}
Cw_gm_sn gm_sn vss {0.15f*wire}
Cw_ramp_s ramp_s vss {0.15f*wire}
Cw_ctl_s ctl_s vss {0.15f*wire}
Cw_ctl_w ctl_w vss {0.15f*wire}
Cw_ramp ramp vss {0.15f*wire}
Cw_mid mid vss {0.15f*wire}
Cw_win_s win_s vss {0.15f*wire}
Cw_win_ramp win_ramp vss {0.15f*wire}
Cw_win_b win_b vss {0.15f*wire}
Cw_win win vss {0.15f*wire}
Cw_rise rise vss {0.15f*wire}
Cw_rise_s rise_s vss {0.15f*wire}
Cw_out_b out_b vss {0.15f*wire}
Cw_out_d out_d vss {0.15f*wire}
Cw_nbias nbias vss {0.15f*wire}
Cw_pbias pbias vss {0.15f*wire}
.ends dcc_adj
