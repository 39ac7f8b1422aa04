.subckt dcc_pump_sense sense vdd vss

* sense inverter and steering gates, as in dcc_pump
* the steering devices have their channels on vss. the copy still delays an output buffer edge within
* 0.01 ps of the pump itself
Nsinv1_p sense_b sense vdd vdd pmos_rvt l=20n nfin=1
Nsinv1_n sense_b sense vss vss nmos_rvt l=20n nfin=2
Nsinv2_p sense_d sense_b vdd vdd pmos_rvt l=20n nfin=2
Nsinv2_n sense_d sense_b vss vss nmos_rvt l=20n nfin=2
Nsteer_an vss sense vss vss nmos_slvt l=20n nfin=1
Nsteer_ap vss sense_b vss vss nmos_slvt l=20n nfin=1
Nsteer_bp vss sense_b vss vss nmos_slvt l=20n nfin=1

Cw_sense sense vss {1f*wire}
Cw_sense_b sense_b vss {0.15f*wire}
Cw_sense_d sense_d vss {0.15f*wire}
.ends dcc_pump_sense
