duty path of the core from a static line output, delay to dqs in every cycle
.include header.sp
.include cells.sp
.param fin=1.6e9 duty=0.5 edge=20p t_first=20n ncyc=40
.param per={1/fin}

Vdd vdd 0 {vdd}
Vss vss 0 0

* line output, high until its last falling edge at 1 ns, then low until t_first and toggling from there
Vlast src src_pulse pwl(0 {vdd} 1n {vdd} {1n+edge} 0)
Vsrc src_pulse 0 pulse(0 {vdd} {t_first} {edge} {edge} {duty*per-edge} {per})
Rsrc src clk 50
Ndrv1p mix clk vdd vdd pmos_rvt l=20n nfin=2
Ndrv1n mix clk vss vss nmos_rvt l=20n nfin=2
Ndrv2p line_out mix vdd vdd pmos_rvt l=20n nfin=3 $ as the interpolator's output inverter
Ndrv2n line_out mix vss vss nmos_rvt l=20n nfin=3
Cw_clk clk vss {0.15f*wire}
Cw_mix mix vss {0.15f*wire}
Cw_line_out line_out vss {0.15f*wire}

* code 32, pump equalised, gate open
Vdac0 dac0 0 0
Vdac1 dac1 0 0
Vdac2 dac2 0 0
Vdac3 dac3 0 0
Vdac4 dac4 0 0
Vdac5 dac5 0 {vdd}
Vpump_eq pump_eq 0 {vdd}
Vstby gate_stby 0 0
Vfrozen frozen 0 0

* duty corrector and output, connected as in dll_core
xbias nbias pbias vdd vss bias
xadj line_out adj_out vp vn idac vdd vss dcc_adj
xdac dac0 dac1 dac2 dac3 dac4 dac5 idac vdd vss dcc_dac
xpump dqs pump_eq vp vn nbias pbias vdd vss dcc_pump
xogate adj_out obuf_in gate_stby frozen vdd vss ogate
xobuf obuf_in dqs vdd vss obuf
Cload dqs vss 50f
xrep_gate adj_out rep_in vss vss vdd vss ogate
xrep_obuf rep_in rep_dqs vdd vss obuf
Cdummy rep_dqs vss 50f
xrep_sense rep_dqs vdd vss dcc_pump_sense
xpad rep_dqs padp padn vdd vss padnet

Cw_adj_out adj_out vss {0.15f*wire}
Cw_rep_dqs rep_dqs vss {0.15f*wire}
Cw_padp padp vss {0.15f*wire}
Cw_padn padn vss {0.15f*wire}
Cw_vp vp vss {0.15f*wire}
Cw_vn vn vss {0.15f*wire}
Cw_idac idac vss {0.15f*wire}
Cw_nbias nbias vss {1f*wire}
Cw_pbias pbias vss {1f*wire}
Cw_pump_eq pump_eq vss {1f*wire}

* uic start, since the operating point of the corrector does not converge with the input static
* vdd is named, because uic would otherwise step it from 0 v and kick pbias through its decoupling
.func pick(typical, slow, fast) {vdd > 0.72 ? fast : (vdd < 0.68 ? slow : typical)}
.ic v(vdd)={vdd}
.ic v(nbias)={pick(0.2953, 0.2837, 0.3046)} v(pbias)={pick(0.3852, 0.3777, 0.3981)}
+ v(xbias.core_vgs)={pick(0.4137, 0.4102, 0.4235)} v(xbias.vgs_1)={pick(0.6851, 0.6467, 0.7226)}
+ v(xbias.vgs_2)={pick(0.6659, 0.6235, 0.7064)} v(xbias.vgs_3)={pick(0.6357, 0.5883, 0.6795)}
+ v(xbias.core_drive)={pick(0.2839, 0.3451, 0.2446)} v(xbias.follower)={pick(0.2047, 0.1726, 0.2291)}
+ v(xbias.diode_1)={pick(0.0362, 0.0349, 0.0372)} v(xbias.follower_s)={pick(0.0269, 0.0239, 0.0293)}
+ v(xbias.diode_2)={pick(0.0489, 0.0497, 0.0479)} v(xbias.diode_3)={pick(0.0695, 0.0737, 0.0654)}
+ v(xbias.feed_s)={pick(0.0889, 0.0950, 0.0829)} v(xbias.ncopy_1)={pick(0.0851, 0.0905, 0.0797)}
+ v(xbias.ncopy_s)={pick(0.0771, 0.0805, 0.0732)} v(xbias.ncopy_2)={pick(0.0964, 0.1046, 0.0888)}
+ v(xbias.ncopy_3)={pick(0.1159, 0.1285, 0.1047)} v(xbias.nturn)={pick(0.2626, 0.2702, 0.2673)}
+ v(xbias.nturn_s)={pick(0.4694, 0.4240, 0.5159)} v(xbias.nturn_1)={pick(0.4472, 0.3979, 0.4968)}
+ v(xbias.nsource_s)={pick(0.4698, 0.4243, 0.5163)} v(xbias.nsource_1)={pick(0.4481, 0.3985, 0.4979)}
+ v(xbias.nbias_1)={pick(0.0029, 0.0034, 0.0025)} v(xbias.nbias_2)={pick(0.0059, 0.0070, 0.0051)}
+ v(xbias.nbias_3)={pick(0.0091, 0.0108, 0.0078)} v(xbias.nbias_4)={pick(0.0124, 0.0147, 0.0106)}
+ v(xbias.nbias_5)={pick(0.0159, 0.0188, 0.0136)} v(xbias.nbias_6)={pick(0.0196, 0.0233, 0.0167)}
+ v(xbias.nbias_7)={pick(0.0235, 0.0280, 0.0201)} v(xbias.nbias_8)={pick(0.0278, 0.0330, 0.0237)}
+ v(xbias.nbias_9)={pick(0.0324, 0.0386, 0.0276)} v(xbias.nbias_10)={pick(0.0375, 0.0447, 0.0318)}
+ v(xbias.nbias_11)={pick(0.0431, 0.0515, 0.0366)} v(xbias.nbias_12)={pick(0.0496, 0.0593, 0.0419)}
+ v(xbias.nbias_13)={pick(0.0572, 0.0685, 0.0483)} v(xbias.nbias_14)={pick(0.0667, 0.0799, 0.0561)}
+ v(xbias.nbias_15)={pick(0.0795, 0.0955, 0.0667)} v(xbias.nbias_16)={pick(0.1009, 0.1211, 0.0845)}
+ v(xbias.pcopy_1)={pick(0.0858, 0.0913, 0.0803)} v(xbias.pcopy_s)={pick(0.0775, 0.0810, 0.0737)}
+ v(xbias.pcopy_2)={pick(0.0976, 0.1058, 0.0898)} v(xbias.pcopy_3)={pick(0.1185, 0.1313, 0.1071)}
+ v(xbias.pbias_1)={pick(0.6957, 0.6597, 0.7315)} v(xbias.pbias_2)={pick(0.6913, 0.6542, 0.7278)}
+ v(xbias.pbias_3)={pick(0.6866, 0.6484, 0.7240)} v(xbias.pbias_4)={pick(0.6817, 0.6423, 0.7199)}
+ v(xbias.pbias_5)={pick(0.6764, 0.6359, 0.7157)} v(xbias.pbias_6)={pick(0.6709, 0.6290, 0.7111)}
+ v(xbias.pbias_7)={pick(0.6649, 0.6216, 0.7062)} v(xbias.pbias_8)={pick(0.6583, 0.6135, 0.7008)}
+ v(xbias.pbias_9)={pick(0.6511, 0.6046, 0.6949)} v(xbias.pbias_10)={pick(0.6430, 0.5946, 0.6883)}
+ v(xbias.pbias_11)={pick(0.6336, 0.5830, 0.6806)} v(xbias.pbias_12)={pick(0.6223, 0.5691, 0.6713)}
+ v(xbias.pbias_13)={pick(0.6074, 0.5510, 0.6589)} v(xbias.pbias_14)={pick(0.5836, 0.5228, 0.6386)}
+ v(xbias.start_1)={pick(0.6686, 0.6279, 0.7064)} v(xbias.start_2)={pick(0.6214, 0.5734, 0.6628)}
+ v(xbias.start_sense)={pick(0.0037, 0.0042, 0.0037)}
.ic v(pump_eq)={vdd} v(dac5)={vdd} v(vp)={vdd/2} v(vn)={vdd/2}

* both gates open, as after the first two falling edges in the IP
.ic v(xogate.request_b)={vdd} v(xogate.sync)={vdd} v(xogate.en)={vdd}
.ic v(xrep_gate.request_b)={vdd} v(xrep_gate.sync)={vdd} v(xrep_gate.en)={vdd}
.ic v(xogate.xsync1.m)={vdd} v(xogate.xsync1.mb)=0 v(xogate.xsync1.s)=0
.ic v(xogate.xsync2.m)={vdd} v(xogate.xsync2.mb)=0 v(xogate.xsync2.s)=0
.ic v(xrep_gate.xsync1.m)={vdd} v(xrep_gate.xsync1.mb)=0 v(xrep_gate.xsync1.s)=0
.ic v(xrep_gate.xsync2.m)={vdd} v(xrep_gate.xsync2.mb)=0 v(xrep_gate.xsync2.s)=0

.options method=trap
.csparam per={per} t_first={t_first} ncyc={ncyc} vsup={vdd}
.save v(line_out) v(dqs)

.control
let half = vsup/2
set half = "$&half"
let t_skip = t_first - per/4
set t_skip = "$&t_skip"
let t_stop = t_first + (ncyc + 0.5)*per
set t_stop = "$&t_stop"
tran 1p $t_stop 0 1p uic

* edges of every cycle, each output edge searched from the line edge that starts it
* line edges are counted from just before t_first, which leaves out the uic start and the last falling edge
let nc = ncyc
let rise_ps = vector(nc)
let fall_ps = vector(nc)
echo "cycle  line_rise_ns  rise_ps  fall_ps"
let j = 0
while j < nc
  let n = j + 1
  set n = "$&n"
  let m_lr = -1
  let m_lf = -1
  let m_dr = -1
  let m_df = -1
  meas tran m_lr when v(line_out)=$half rise=$n td=$t_skip
  meas tran m_lf when v(line_out)=$half fall=$n td=$t_skip
  set tr = "$&m_lr"
  set tf = "$&m_lf"
  meas tran m_dr when v(dqs)=$half rise=1 td=$tr
  meas tran m_df when v(dqs)=$half fall=1 td=$tf
  let rise_ps[j] = (m_dr - m_lr)*1e12
  let fall_ps[j] = (m_df - m_lf)*1e12
  let t_ns = m_lr*1e9
  let r = rise_ps[j]
  let f = fall_ps[j]
  echo "$n $&t_ns $&r $&f"
  let j = j + 1
end

* spread from the second cycle on, against the last
let rise_final = rise_ps[nc-1]
let fall_final = fall_ps[nc-1]
let rise_dev_ps = vecmax(abs(rise_ps[1,nc-1] - rise_final))
let fall_dev_ps = vecmax(abs(fall_ps[1,nc-1] - fall_final))
echo "start_rise_final_ps = $&rise_final"
echo "start_fall_final_ps = $&fall_final"
echo "start_rise_dev_ps = $&rise_dev_ps"
echo "start_fall_dev_ps = $&fall_dev_ps"
.endc
.end
