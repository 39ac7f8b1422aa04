.subckt dll_core ckp ckn dqs ref ld line_in line_out inv gate_en pump_eq
+ dac0 dac1 dac2 dac3 dac4 dac5 cmp_clk cmp_az gate_stby frozen pd_late cmp_high vdd vss
xbias nbias pbias vdd vss bias

* receiver and line input
xrx ckp ckn ref refb nbias vdd vss rx
xgate ref refb inv gate_en line_in vdd vss gate

* duty corrector
xadj line_out adj_out vp vn idac vdd vss dcc_adj
xdac dac0 dac1 dac2 dac3 dac4 dac5 idac vdd vss dcc_dac
xpump dqs pump_eq vp vn nbias pbias vdd vss dcc_pump
xcmp vp vn cmp_clk cmp_az cmp_high vdd vss dcc_cmp

* output and replica, the replica's gate always open
xogate adj_out obuf_in gate_stby frozen vdd vss ogate
xobuf obuf_in dqs vdd vss obuf
Cload dqs vss 50f
xrep_gate adj_out rep_in vss vss vdd vss ogate
xrep_obuf rep_in rep_dqs vdd vss obuf
Cdummy rep_dqs vss 50f
xrep_sense rep_dqs vdd vss dcc_pump_sense
xpad rep_dqs padp padn vdd vss padnet
xrep_rx padp padn fb fbb nbias vdd vss rx
xpd ref refb fb ld pd_late vdd vss pd

* fb and fbb carry copies of the loads on ref and refb, the divider's first stage standing for the
* divider in dll_top. the detector copy takes fb on its ref inputs, so ref carries a copy of the fb input
xfb_gate fb fbb inv vdd vss gate_load
xfb_pd fb fbb ref vss fb_dec vdd vss pd
xfb_div fb fb_div vdd vss div8_tspc

* ref and refb run beside the line to the detector and divider, fb and fbb beside them
Cw_ref ref vss {1f*wire}
Cw_refb refb vss {1f*wire}
Cw_fb fb vss {1f*wire}
Cw_fbb fbb vss {1f*wire}
Cw_fb_div fb_div vss {0.15f*wire}
Cw_adj_out adj_out vss {0.15f*wire}
Cw_rep_dqs rep_dqs vss {0.15f*wire}
Cw_padp padp vss {0.15f*wire}
Cw_padn padn vss {0.15f*wire}
Cw_vp vp vss {0.15f*wire}
Cw_vn vn vss {0.15f*wire}
Cw_idac idac vss {0.15f*wire}
Cw_nbias nbias vss {1f*wire}
Cw_pbias pbias vss {1f*wire}
.ends dll_core
