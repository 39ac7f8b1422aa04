* clock through 50 ohm and an interpolator output stage
* the source is a tanh trapezoid (10 to 90% in edge) instead of a pulse, because a pulse corner
* while the comparator evaluated stalled the co-simulated run with a time step too small
.param tau={edge/2.197}
.func phase(t) {(t - tstart - edge/2)*fin - floor((t - tstart - edge/2)*fin)}
Bsrc src 0 v = {vdd/2}*(tanh(phase(time)/fin/tau) - tanh((phase(time) - duty)/fin/tau) + 1 + tanh((phase(time) - 1)/fin/tau))
Rsrc src clk 50
Ndrv1p mix clk vdd vdd pmos_rvt l=20n nfin=2
Ndrv1n mix clk vss vss nmos_rvt l=20n nfin=2
Ndrv2p line_out mix vdd vdd pmos_rvt l=20n nfin=3 $ as the interpolator's output inverter
Ndrv2n line_out mix vss vss nmos_rvt l=20n nfin=3
Cw_clk clk vss {0.15f*wire}
Cw_mix mix vss {0.15f*wire}
Cw_pi_out line_out vss {0.15f*wire}
Cw_line_out line_out vss {0.15f*wire}

xbias nbias pbias vdd vss bias

xadj line_out adj_out vp vn idac vdd vss dcc_adj
xdac dac0 dac1 dac2 dac3 dac4 dac5 idac vdd vss dcc_dac
xpump dqs pump_eq vp vn nbias pbias vdd vss dcc_pump
.include cmp.sp

xobuf adj_out dqs vdd vss obuf
Cload dqs vss 50f
xrep_obuf adj_out rep_dqs vdd vss obuf
Cdummy rep_dqs vss 50f

Cw_adj_out adj_out vss {0.15f*wire}
Cw_rep_dqs rep_dqs vss {0.15f*wire}
Cw_vp vp vss {0.15f*wire}
Cw_vn vn vss {0.15f*wire}
Cw_idac idac vss {0.15f*wire}
Cw_nbias nbias vss {1f*wire}
Cw_pbias pbias vss {1f*wire}
Cw_pump_eq pump_eq vss {1f*wire} $ logic outputs come from the control block
Cw_cmp_clk cmp_clk vss {1f*wire}
Cw_cmp_high cmp_high vss {1f*wire}
