.subckt dcc_dac d0 d1 d2 d3 d4 d5 iout vdd vss

* each cell a resistor of 2^k unit conductances between iout and an inverter on its bit, so the
* conductance on iout is the same at every code and the current it sinks moves by whole units
Ni0_p b0 d0 vdd vdd pmos_rvt l=20n nfin=1
Ni0_n b0 d0 vss vss nmos_rvt l=20n nfin=1
Ni1_p b1 d1 vdd vdd pmos_rvt l=20n nfin=1
Ni1_n b1 d1 vss vss nmos_rvt l=20n nfin=1
Ni2_p b2 d2 vdd vdd pmos_rvt l=20n nfin=1
Ni2_n b2 d2 vss vss nmos_rvt l=20n nfin=1
Ni3_p b3 d3 vdd vdd pmos_rvt l=20n nfin=2
Ni3_n b3 d3 vss vss nmos_rvt l=20n nfin=2
Ni4_p b4 d4 vdd vdd pmos_rvt l=20n nfin=4
Ni4_n b4 d4 vss vss nmos_rvt l=20n nfin=4
Ni5_p b5 d5 vdd vdd pmos_rvt l=20n nfin=8 $ on-resistance about 3% of its cell, as for bits 3 and 4
Ni5_n b5 d5 vss vss nmos_rvt l=20n nfin=8
R0 b0 iout {1.43meg*rscale} $ 4.1 ps of pulse width with rtop in dcc_adj
R1 b1 iout {1.43meg/2*rscale}
R2 b2 iout {1.43meg/4*rscale}
R3 b3 iout {1.43meg/8*rscale}
R4 b4 iout {1.43meg/16*rscale}
R5 b5 iout {1.43meg/32*rscale}

Cw_iout iout vss {1f*wire} $ runs along all six cells
Cw_d0 d0 vss {0.15f*wire}
Cw_d1 d1 vss {0.15f*wire}
Cw_d2 d2 vss {0.15f*wire}
Cw_d3 d3 vss {0.15f*wire}
Cw_d4 d4 vss {0.15f*wire}
Cw_d5 d5 vss {0.15f*wire}
Cw_b0 b0 vss {0.15f*wire}
Cw_b1 b1 vss {0.15f*wire}
Cw_b2 b2 vss {0.15f*wire}
Cw_b3 b3 vss {0.15f*wire}
Cw_b4 b4 vss {0.15f*wire}
Cw_b5 b5 vss {0.15f*wire}
.ends dcc_dac
