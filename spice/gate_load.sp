.subckt gate_load inp inn inv vdd vss

* inversion select and sel nand, as in gate
Ninvb_p invb inv vdd vdd pmos_rvt l=20n nfin=1
Ninvb_n invb inv vss vss nmos_rvt l=20n nfin=1
Npick_pp pick_p inp vdd vdd pmos_rvt l=20n nfin=3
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

Cw_invb invb vss {0.15f*wire}
Cw_pick_p pick_p vss {0.15f*wire}
Cw_pick_p_s pick_p_s vss {0.15f*wire}
Cw_pick_n pick_n vss {0.15f*wire}
Cw_pick_n_s pick_n_s vss {0.15f*wire}
Cw_sel sel vss {0.15f*wire}
Cw_sel_s sel_s vss {0.15f*wire}
Cw_inp inp vss {0.15f*wire}
Cw_inn inn vss {0.15f*wire}
Cw_inv inv vss {0.15f*wire}
.ends gate_load
