.subckt dcc_cmp vp vn clk dec vdd vss

* strongarm latch, evaluates while clk is high
Nsa1 tail clk vss vss nmos_rvt l=20n nfin=4 $ resolves 1 mv in under 100 ps
Nsa2 diff_p vp tail vss nmos_lvt l=20n nfin=4 $ lvt for the 0.35 v common mode
Nsa3 diff_n vn tail vss nmos_lvt l=20n nfin=4
Nsa4 out_p_n out_n_n diff_p vss nmos_rvt l=20n nfin=2
Nsa5 out_n_n out_p_n diff_n vss nmos_rvt l=20n nfin=2
Nsa6 out_p_n out_n_n vdd vdd pmos_rvt l=20n nfin=2
Nsa7 out_n_n out_p_n vdd vdd pmos_rvt l=20n nfin=2

* precharge
Nsa8 out_p_n clk vdd vdd pmos_rvt l=20n nfin=1
Nsa9 out_n_n clk vdd vdd pmos_rvt l=20n nfin=1
Nsa10 diff_p clk vdd vdd pmos_rvt l=20n nfin=1
Nsa11 diff_n clk vdd vdd pmos_rvt l=20n nfin=1

* buffers keep the latch state off the sense nodes
Ni1 set out_p_n vdd vdd pmos_rvt l=20n nfin=1
Ni2 set out_p_n vss vss nmos_rvt l=20n nfin=1
Ni3 reset out_n_n vdd vdd pmos_rvt l=20n nfin=1
Ni4 reset out_n_n vss vss nmos_rvt l=20n nfin=1

* hold latch, dec high for vp above vn
Nh1 hmid reset vdd vdd pmos_rvt l=20n nfin=2 $ series pmos
Nh2 dec dec_n hmid vdd pmos_rvt l=20n nfin=2
Nh3 dec reset vss vss nmos_rvt l=20n nfin=1
Nh4 dec dec_n vss vss nmos_rvt l=20n nfin=1
Nh5 hmid_n set vdd vdd pmos_rvt l=20n nfin=2
Nh6 dec_n dec hmid_n vdd pmos_rvt l=20n nfin=2
Nh7 dec_n set vss vss nmos_rvt l=20n nfin=1
Nh8 dec_n dec vss vss nmos_rvt l=20n nfin=1

Cw_tail tail vss {0.15f*wire}
Cw_diff_p diff_p vss {0.15f*wire}
Cw_diff_n diff_n vss {0.15f*wire}
Cw_out_p_n out_p_n vss {0.15f*wire}
Cw_out_n_n out_n_n vss {0.15f*wire}
Cw_set set vss {0.15f*wire}
Cw_reset reset vss {0.15f*wire}
Cw_hmid hmid vss {0.15f*wire}
Cw_hmid_n hmid_n vss {0.15f*wire}
Cw_dec_n dec_n vss {0.15f*wire}
Cw_dec dec vss {0.15f*wire}
.ends
