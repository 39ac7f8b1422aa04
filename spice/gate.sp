.subckt gate inp inn inv en out vdd vss

* inversion select
Ninvb_p invb inv vdd vdd pmos_rvt l=20n nfin=1
Ninvb_n invb inv vss vss nmos_rvt l=20n nfin=1
Npick_pp pick_p inp vdd vdd pmos_rvt l=20n nfin=3 $ kit nand2 size, the receiver load
Npick_pq pick_p invb vdd vdd pmos_rvt l=20n nfin=3
Npick_pn pick_p inp pick_p_s vss nmos_rvt l=20n nfin=3
Npick_pm pick_p_s invb vss vss nmos_rvt l=20n nfin=3
Npick_np pick_n inn vdd vdd pmos_rvt l=20n nfin=3
Npick_nq pick_n inv vdd vdd pmos_rvt l=20n nfin=3
Npick_nn pick_n inn pick_n_s vss nmos_rvt l=20n nfin=3
Npick_nm pick_n_s inv vss vss nmos_rvt l=20n nfin=3
Nsel_pp sel pick_p vdd vdd pmos_rvt l=20n nfin=3
Nsel_pq sel pick_n vdd vdd pmos_rvt l=20n nfin=3
Nsel_pn sel pick_p sel_s vss nmos_rvt l=20n nfin=3
Nsel_pm sel_s pick_n vss vss nmos_rvt l=20n nfin=3

* latch clocks
* the master runs on a copy of sel two and three inverters late, so the slave has closed
* before the master opens on a rising sel and a late enable never reaches the and gate
Nselb_p selb sel vdd vdd pmos_rvt l=20n nfin=1
Nselb_n selb sel vss vss nmos_rvt l=20n nfin=1
Nseld_p seld selb vdd vdd pmos_rvt l=20n nfin=1
Nseld_n seld selb vss vss nmos_rvt l=20n nfin=1
Nseldb_p seldb seld vdd vdd pmos_rvt l=20n nfin=1
Nseldb_n seldb seld vss vss nmos_rvt l=20n nfin=1

* master, transparent while sel is high
Nm_p1 m_pu en vdd vdd pmos_rvt l=20n nfin=1
Nm_p2 master_b seldb m_pu vdd pmos_rvt l=20n nfin=1
Nm_n2 master_b seld m_pd vss nmos_rvt l=20n nfin=1
Nm_n1 m_pd en vss vss nmos_rvt l=20n nfin=1
Nmk_p master master_b vdd vdd pmos_rvt l=20n nfin=1
Nmk_n master master_b vss vss nmos_rvt l=20n nfin=1
Nmf_p1 mf_pu master vdd vdd pmos_rvt l=20n nfin=1
Nmf_p2 master_b seld mf_pu vdd pmos_rvt l=20n nfin=1
Nmf_n2 master_b seldb mf_pd vss nmos_rvt l=20n nfin=1
Nmf_n1 mf_pd master vss vss nmos_rvt l=20n nfin=1

* slave, transparent while sel is low
Ns_p1 s_pu master_b vdd vdd pmos_rvt l=20n nfin=1
Ns_p2 en_l sel s_pu vdd pmos_rvt l=20n nfin=1
Ns_n2 en_l selb s_pd vss nmos_rvt l=20n nfin=1
Ns_n1 s_pd master_b vss vss nmos_rvt l=20n nfin=1
Nsk_p en_lb en_l vdd vdd pmos_rvt l=20n nfin=1
Nsk_n en_lb en_l vss vss nmos_rvt l=20n nfin=1
Nsf_p1 sf_pu en_lb vdd vdd pmos_rvt l=20n nfin=1
Nsf_p2 en_l selb sf_pu vdd pmos_rvt l=20n nfin=1
Nsf_n2 en_l sel sf_pd vss nmos_rvt l=20n nfin=1
Nsf_n1 sf_pd en_lb vss vss nmos_rvt l=20n nfin=1

* and gate
Nand_pp out_b sel vdd vdd pmos_rvt l=20n nfin=3
Nand_pq out_b en_l vdd vdd pmos_rvt l=20n nfin=3
Nand_pn out_b sel out_s vss nmos_rvt l=20n nfin=3
Nand_pm out_s en_l vss vss nmos_rvt l=20n nfin=3
Nout_p out out_b vdd vdd pmos_rvt l=20n nfin=7 $ two nand2 inputs and the tap wire, p wide for equal edges
Nout_n out out_b vss vss nmos_rvt l=20n nfin=4

Cw_invb invb vss {0.15f*wire}
Cw_pick_p pick_p vss {0.15f*wire}
Cw_pick_p_s pick_p_s vss {0.15f*wire}
Cw_pick_n pick_n vss {0.15f*wire}
Cw_pick_n_s pick_n_s vss {0.15f*wire}
Cw_sel sel vss {0.15f*wire}
Cw_sel_s sel_s vss {0.15f*wire}
Cw_selb selb vss {0.15f*wire}
Cw_seld seld vss {0.15f*wire}
Cw_seldb seldb vss {0.15f*wire}
Cw_m_pu m_pu vss {0.15f*wire}
Cw_m_pd m_pd vss {0.15f*wire}
Cw_master_b master_b vss {0.15f*wire}
Cw_master master vss {0.15f*wire}
Cw_mf_pu mf_pu vss {0.15f*wire}
Cw_mf_pd mf_pd vss {0.15f*wire}
Cw_s_pu s_pu vss {0.15f*wire}
Cw_s_pd s_pd vss {0.15f*wire}
Cw_en_l en_l vss {0.15f*wire}
Cw_en_lb en_lb vss {0.15f*wire}
Cw_sf_pu sf_pu vss {0.15f*wire}
Cw_sf_pd sf_pd vss {0.15f*wire}
Cw_out out vss {1f*wire} $ tap wire of t0
Cw_out_b out_b vss {0.15f*wire}
Cw_out_s out_s vss {0.15f*wire}
Cw_inp inp vss {0.15f*wire}
Cw_inn inn vss {0.15f*wire}
Cw_inv inv vss {0.15f*wire}
Cw_en en vss {0.15f*wire}
.ends
