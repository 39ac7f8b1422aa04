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
.ic v(vdd)={vdd} v(nbias)={pick(0.2952, 0.2835, 0.3056)} v(pbias)={pick(0.3860, 0.3775, 0.3983)}
+ v(xbias.ptat_n)={pick(0.2654, 0.2572, 0.2749)} v(xbias.ptat_p)={pick(0.4298, 0.4198, 0.4419)}
+ v(xbias.ptat_s)={pick(0.0526, 0.0653, 0.0437)} v(xbias.vgs_a)={pick(0.4926, 0.4553, 0.5205)}
+ v(xbias.vgs_b)={pick(0.2719, 0.2544, 0.2852)} v(xbias.vgs_p)={pick(0.4084, 0.4100, 0.4154)}
+ v(xbias.ptat_st1)={pick(0.6636, 0.6237, 0.7012)} v(xbias.ptat_st2)={pick(0.6106, 0.5641, 0.6517)}
+ v(xbias.ptat_sense)={pick(0.0188, 0.0156, 0.0245)} v(xbias.vgs_st1)={pick(0.6647, 0.6233, 0.7031)}
+ v(xbias.vgs_st2)={pick(0.6130, 0.5631, 0.6556)} v(xbias.vgs_sense)={pick(0.0148, 0.0170, 0.0149)}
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
