dcc_pump duty offset, step per cycle, common mode and equaliser
* defaults, overridden by values given to the header
.param fin=1.6e9 seed=0 ncyc=16 characterise=0
.include header.sp
.include cells.sp
.param per={1/fin} edge=20p
.param t_eq_off=2.5n
.param t_start={t_eq_off+2*per} t_meas={t_start+ncyc*per}

Vdd vdd 0 {vdd}
Vdd_mid vdd_mid 0 {vdd}

xbias nbias pbias vdd 0 bias
Cw_nbias nbias 0 {1f*wire}
Cw_pbias pbias 0 {1f*wire}

* equalised until t_eq_off, released, measured over ncyc cycles from t_start, then equalised again
Veq eq 0 pwl(0 {vdd} {t_eq_off} {vdd} {t_eq_off+20p} 0 {t_meas} 0 {t_meas+20p} {vdd})

* one pump for each duty, each sensing its own obuf into 50 ff
.subckt pump_lane eq vp vn nbias pbias vdd vdd_pump params: duty=0.5
Vclk src 0 pulse(0 {vdd} 100p {edge} {edge} {duty*per-edge} {per})
Rsrc src clk 50
Ndrv1p clkb clk vdd vdd pmos_rvt l=20n nfin=2
Ndrv1n clkb clk 0 0 nmos_rvt l=20n nfin=2
Ndrv2p in clkb vdd vdd pmos_rvt l=20n nfin=4
Ndrv2n in clkb 0 0 nmos_rvt l=20n nfin=4
xobuf in dqs vdd 0 obuf
Cload dqs 0 50f
xpump dqs eq vp vn nbias pbias vdd_pump 0 dcc_pump
.ends pump_lane

xlo eq vp_lo vn_lo nbias pbias vdd vdd pump_lane duty=0.45
xmid eq vp_mid vn_mid nbias pbias vdd vdd_mid pump_lane duty=0.5
xhi eq vp_hi vn_hi nbias pbias vdd vdd pump_lane duty=0.55

* start from the settled bias and common mode of the corner instead of an
* operating point, which does not converge reliably with the chopper flops.
* the supplies are named too, since uic would otherwise step them from 0 V
.func pick(typical, slow, fast) {vdd > 0.72 ? fast : (vdd < 0.68 ? slow : typical)}
.ic v(vdd)={vdd} v(vdd_mid)={vdd}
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
.ic v(vp_lo)={pick(0.337, 0.331, 0.345)} v(vn_lo)={pick(0.337, 0.331, 0.345)}
+ v(xlo.xpump.cmfb)={pick(0.387, 0.380, 0.399)} v(xlo.xpump.cm_sum)={pick(0.373, 0.360, 0.389)}
+ v(xlo.xpump.cm_mid)={pick(0.659, 0.616, 0.700)} v(xlo.xpump.load_am)={pick(0.659, 0.616, 0.700)}
+ v(xlo.xpump.load_bm)={pick(0.659, 0.616, 0.700)} v(xlo.xpump.vref)={0.425*vdd}
+ v(vp_mid)={pick(0.337, 0.331, 0.345)} v(vn_mid)={pick(0.337, 0.331, 0.345)}
+ v(xmid.xpump.cmfb)={pick(0.387, 0.380, 0.399)} v(xmid.xpump.cm_sum)={pick(0.373, 0.360, 0.389)}
+ v(xmid.xpump.cm_mid)={pick(0.659, 0.616, 0.700)} v(xmid.xpump.load_am)={pick(0.659, 0.616, 0.700)}
+ v(xmid.xpump.load_bm)={pick(0.659, 0.616, 0.700)} v(xmid.xpump.vref)={0.425*vdd}
+ v(vp_hi)={pick(0.337, 0.331, 0.345)} v(vn_hi)={pick(0.337, 0.331, 0.345)}
+ v(xhi.xpump.cmfb)={pick(0.387, 0.380, 0.399)} v(xhi.xpump.cm_sum)={pick(0.373, 0.360, 0.389)}
+ v(xhi.xpump.cm_mid)={pick(0.659, 0.616, 0.700)} v(xhi.xpump.load_am)={pick(0.659, 0.616, 0.700)}
+ v(xhi.xpump.load_bm)={pick(0.659, 0.616, 0.700)} v(xhi.xpump.vref)={0.425*vdd}

.options method=trap
.csparam seed={seed} per={per} ncyc={ncyc} t_eq_off={t_eq_off} t_start={t_start} t_meas={t_meas}
.csparam characterise={characterise}

.control
* threshold mismatch, one draw a device shared by the three lanes, so that
* the lanes stay one pump at three duties
if seed > 0
  setseed $&seed
  let draw = sgauss(vector(100))
  let k = 0
  foreach dev nsinv1_p nsinv1_n nsinv2_p nsinv2_n nsteer_an nsteer_ap nsteer_bp nsteer_bn
+     nsdum_p nsdum_n nsdum_g nck_p nck_n nmt_n nmt_p nmi_p nmi_n nmk_p1 nmk_p2 nmk_n2 nmk_n1
+     nst_n nst_p nsi_p nsi_n nsk_p1 nsk_p2 nsk_n2 nsk_n1 ntp1_pa ntp1_pb ntp1_na ntp1_nb
+     ntp2_pa ntp2_pb ntp2_na ntp2_nb nlp1_pa nlp1_pb nlp1_na nlp1_nb nlp2_pa nlp2_pb nlp2_na
+     nlp2_nb ntail_1a ntail_1b ntail_2a ntail_2b nct_1a nct_1b nct_2a nct_2b ndump_t1 ndump_t2
+     nload_a1 nload_a2 nload_b1 nload_b2 ncl_ap ncl_an ncl_bp ncl_bn ndump_la ndump_lb ncm_p
+     ncm_rp ncm_n ncm_rn ncm_tpa ncm_tpb ncm_tna ncm_tnb ncm_d1 ncm_d2 ncm_sum neq_inv_p
+     neq_inv_n neq_n neq_p
    foreach lane xlo xmid xhi
      set inst = n.{$lane}.xpump.{$dev}
      let fins = @{$inst}[nfin]
      let shift = 0.03/sqrt(fins)*draw[$&k]
      alter @{$inst}[delvtrand] = $&shift
    end
    let k = k + 1
  end
  echo "mismatch on $&k devices, seed $&seed"
end

* the equaliser's residual needs 1.2 ns past the window, which only characterise=1 runs
let tstop = t_meas + 50p
if characterise > 0
  let tstop = t_meas + 1.2n
end
tran 1p $&tstop uic

let vd_lo = v(vp_lo) - v(vn_lo)
let vd_mid = v(vp_mid) - v(vn_mid)
let vd_hi = v(vp_hi) - v(vn_hi)
let cm_mid = (v(vp_mid) + v(vn_mid))/2
let cm_hi = (v(vp_hi) + v(vn_hi))/2
let idd_mid = i(vdd_mid)
meas tran vd_hi1 find vd_hi at=$&t_meas
meas tran vcm avg cm_mid from=$&t_start to=$&t_meas
meas tran vcm_hi_end find cm_hi at=$&t_meas
meas tran dqs_avg avg v(xmid.dqs) from=$&t_start to=$&t_meas
meas tran idd avg idd_mid from=$&t_start to=$&t_meas
meas tran nbias_v avg v(nbias) from=$&t_start to=$&t_meas

* mean of each lane over every chopper period, so that the chopped load
* mismatch drops out, and the step per cycle against that mean
let nwin = ncyc/2
let step_lo = vector(nwin - 1)
let step_mid = vector(nwin - 1)
let step_hi = vector(nwin - 1)
let level_lo = vector(nwin - 1)
let level_mid = vector(nwin - 1)
let level_hi = vector(nwin - 1)
foreach lane lo mid hi
  let j = 0
  let previous = 0
  while j lt nwin
    let t_a = t_start + 2*j*per
    let t_b = t_a + 2*per
    meas tran window avg vd_{$lane} from=$&t_a to=$&t_b
    if j gt 0
      let step_{$lane}[j-1] = (window - previous)/2
      let level_{$lane}[j-1] = (window + previous)/2
    end
    let previous = window
    let j = j + 1
  end
end

* the outputs leak back towards each other, so the step is taken at zero mean
* differential: leak fitted on the outer lanes, where the mean moves most
let leak_lo = mean((level_lo - mean(level_lo))*(step_lo - mean(step_lo)))/mean((level_lo - mean(level_lo))^2)
let leak_hi = mean((level_hi - mean(level_hi))*(step_hi - mean(step_hi)))/mean((level_hi - mean(level_hi))^2)
let leak = (leak_lo + leak_hi)/2
let pump_slope_lo_mv = (mean(step_lo) - leak*mean(level_lo))*1e3
let pump_slope_mid_mv = (mean(step_mid) - leak*mean(level_mid))*1e3
let pump_slope_hi_mv = (mean(step_hi) - leak*mean(level_hi))*1e3
let pump_gain_mv_per_pct = (pump_slope_hi_mv - pump_slope_lo_mv)/10
let pump_step_v = pump_gain_mv_per_pct*1e-3
let pump_leak_cycles = -1/leak
let dqs_duty_mid_pct = dqs_avg/v(vdd)[0]*100
let pump_offset_pct = dqs_duty_mid_pct - 50 - pump_slope_mid_mv/pump_gain_mv_per_pct
let pump_cm_mv = vcm*1e3
let pump_cm_hi_mv = vcm_hi_end*1e3
let pump_vdiff_hi_mv = vd_hi1*1e3
let pump_idd_ua = -idd*1e6
let nbias_mv = nbias_v*1e3

echo "pump_slope_lo_mv = $&pump_slope_lo_mv"
echo "pump_slope_mid_mv = $&pump_slope_mid_mv"
echo "pump_slope_hi_mv = $&pump_slope_hi_mv"
echo "pump_gain_mv_per_pct = $&pump_gain_mv_per_pct"
echo "pump_step_v = $&pump_step_v"
echo "pump_leak_cycles = $&pump_leak_cycles"
echo "dqs_duty_mid_pct = $&dqs_duty_mid_pct"
echo "pump_offset_pct = $&pump_offset_pct"
echo "pump_cm_mv = $&pump_cm_mv"
echo "pump_cm_hi_mv = $&pump_cm_hi_mv"
echo "pump_vdiff_hi_mv = $&pump_vdiff_hi_mv"
echo "pump_idd_ua = $&pump_idd_ua"
echo "nbias_mv = $&nbias_mv"

if characterise > 0
  let t_eq_end = t_meas + 1n
  meas tran vd_eq find vd_hi at=$&t_eq_end
  let pump_eq_residual_mv = vd_eq*1e3
  echo "pump_eq_residual_mv = $&pump_eq_residual_mv"
end
.endc
.end
