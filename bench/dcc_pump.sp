dcc_pump duty offset, step per cycle, common mode and equaliser
* defaults, overridden by values given to the header
.param fin=1.6e9 seed=0 ncyc=16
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
.ic v(vdd)={vdd} v(vdd_mid)={vdd} v(nbias)={pick(0.2952, 0.2835, 0.3056)} v(pbias)={pick(0.3860, 0.3775, 0.3983)}
+ v(xbias.ptat_n)={pick(0.2654, 0.2572, 0.2749)} v(xbias.ptat_p)={pick(0.4298, 0.4198, 0.4419)}
+ v(xbias.ptat_s)={pick(0.0526, 0.0653, 0.0437)} v(xbias.vgs_a)={pick(0.4926, 0.4553, 0.5205)}
+ v(xbias.vgs_b)={pick(0.2719, 0.2544, 0.2852)} v(xbias.vgs_p)={pick(0.4084, 0.4100, 0.4154)}
+ v(vp_lo)={pick(0.337, 0.331, 0.345)} v(vn_lo)={pick(0.337, 0.331, 0.345)}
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

let tstop = t_meas + 1.2n
tran 1p $&tstop uic

let t_eq_end = t_meas + 1n
let vd_lo = v(vp_lo) - v(vn_lo)
let vd_mid = v(vp_mid) - v(vn_mid)
let vd_hi = v(vp_hi) - v(vn_hi)
let cm_mid = (v(vp_mid) + v(vn_mid))/2
let cm_hi = (v(vp_hi) + v(vn_hi))/2
let idd_mid = i(vdd_mid)
meas tran vd_hi1 find vd_hi at=$&t_meas
meas tran vd_eq find vd_hi at=$&t_eq_end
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
let pump_eq_residual_mv = vd_eq*1e3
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
echo "pump_eq_residual_mv = $&pump_eq_residual_mv"
echo "pump_idd_ua = $&pump_idd_ua"
echo "nbias_mv = $&nbias_mv"
.endc
.end
