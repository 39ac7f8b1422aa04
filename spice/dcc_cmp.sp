.subckt dcc_cmp vp vn clk az dec vdd vss

* input switches: while az is high the preamplifier inputs leave the pump and sit together on lat_ref,
* so the zero is stored at zero input before every strobe and the pump keeps its charge
Nin_p pin_p az_n vp vss nmos_slvt l=20n nfin=1 $ about 1 fF of gate behind it, settled in 0.1 ns
Nin_n pin_n az_n vn vss nmos_slvt l=20n nfin=1 $ the same on the other side, so their charge is common mode
Nzero_p pin_p az lat_ref vss nmos_slvt l=20n nfin=1 $ both inputs on one node: no difference to store
Nzero_n pin_n az lat_ref vss nmos_slvt l=20n nfin=1
Naz_inv_p az_n az vdd vdd pmos_rvt l=20n nfin=1 $ local inverter, so both switch pairs move within 10 ps
Naz_inv_n az_n az vss vss nmos_rvt l=20n nfin=1

* preamplifier, gain 5 to 8
Npre_p pre_n pin_p pre_tail vss nmos_slvt l=20n nfin=8 $ 3 sigma offset times the gain stays in the linear range
Npre_n pre_p pin_n pre_tail vss nmos_slvt l=20n nfin=8
Rpre_tail pre_tail vss {100k*rscale}
Rpre_p vdd pre_p {200k*rscale}
Rpre_n vdd pre_n {200k*rscale}
* the strobe samples the pump ripple at a fixed phase, so a small cap slows the
* preamplifier to about 0.7 ns. more would not let it settle within the 10 ns
* of auto-zero, during which it also charges the storage caps
Cpre_p pre_p vss {2f*cscale}
Cpre_n pre_n vss {2f*cscale}

* output offset storage, the latch inputs are reset to lat_ref while az is high. Leakage at the latch
* inputs forgets the stored zero within milliseconds, so dll_ctrl stores it again before every strobe
Cstore_p pre_p lat_p {10f*cscale}
Cstore_n pre_n lat_n {10f*cscale}
Naz_p lat_p az lat_ref vss nmos_slvt l=20n nfin=1
Naz_n lat_n az lat_ref vss nmos_slvt l=20n nfin=1
Rref_hi vdd lat_ref {400k*rscale}
Rref_lo lat_ref vss {400k*rscale}
Cref lat_ref vss {20f*cscale}

* strongarm latch, evaluates while clk is high
Nsa1 tail clk vss vss nmos_rvt l=20n nfin=4
Nsa2 diff_p lat_p tail vss nmos_lvt l=20n nfin=8 $ its offset is divided by the preamplifier gain
Nsa3 diff_n lat_n tail vss nmos_lvt l=20n nfin=8
Nsa4 out_p_n out_n_n diff_p vss nmos_rvt l=20n nfin=4
Nsa5 out_n_n out_p_n diff_n vss nmos_rvt l=20n nfin=4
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

Cw_vp vp vss {0.15f*wire}
Cw_vn vn vss {0.15f*wire}
Cw_pin_p pin_p vss {0.15f*wire}
Cw_pin_n pin_n vss {0.15f*wire}
Cw_az_n az_n vss {0.15f*wire}
Cw_az az vss {0.15f*wire}
Cw_pre_tail pre_tail vss {0.15f*wire}
Cw_pre_p pre_p vss {0.15f*wire}
Cw_pre_n pre_n vss {0.15f*wire}
Cw_lat_p lat_p vss {0.15f*wire}
Cw_lat_n lat_n vss {0.15f*wire}
Cw_lat_ref lat_ref vss {0.15f*wire}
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
