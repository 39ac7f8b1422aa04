dcc analog duty loop closed around obuf, static dac code
* defaults, overridden by values given to the header
.param fin=1.6e9 code=32 ncyc=50 duty1=0.4 duty2=0.6
.include header.sp
.include cells.sp
.param per={1/fin} edge=40p t_switch={ncyc*per} t_stop={2*ncyc*per}

Vdd vdd 0 {vdd}

* transistor bias block
xbias nbias pbias vdd 0 bias

* duty1 for ncyc cycles, then the second source fills the gap up to duty2 (duty2 not below duty1)
* both start high, because the operating point at ff fails with the input low
Vclk1 src src_mid pulse({vdd} 0 0 {edge} {edge} {(1-duty1)*per-edge} {per})
Vclk2 src_mid 0 pulse(0 {duty2 > duty1 ? vdd : 0} {t_switch} {edge} {edge} {max((duty2-duty1)*per-edge, 1p)} {per})
Rsrc src clk 50

* interpolator output stage as the driver
Ndrv1p clkb clk vdd vdd pmos_rvt l=20n nfin=2
Ndrv1n clkb clk 0 0 nmos_rvt l=20n nfin=2
Ndrv2p in clkb vdd vdd pmos_rvt l=20n nfin=4
Ndrv2n in clkb 0 0 nmos_rvt l=20n nfin=4

* dac code held by ideal sources, which stand for the logic's flops
Vd0 d0 0 {floor(code/1) - 2*floor(code/2) > 0.5 ? vdd : 0}
Vd1 d1 0 {floor(code/2) - 2*floor(code/4) > 0.5 ? vdd : 0}
Vd2 d2 0 {floor(code/4) - 2*floor(code/8) > 0.5 ? vdd : 0}
Vd3 d3 0 {floor(code/8) - 2*floor(code/16) > 0.5 ? vdd : 0}
Vd4 d4 0 {floor(code/16) - 2*floor(code/32) > 0.5 ? vdd : 0}
Vd5 d5 0 {floor(code/32) - 2*floor(code/64) > 0.5 ? vdd : 0}

xadj in adj_out vp vn idac vdd 0 dcc_adj
xdac d0 d1 d2 d3 d4 d5 idac vdd 0 dcc_dac
xobuf adj_out dqs vdd 0 obuf
Cload dqs 0 50f
xrep adj_out rep_dqs vdd 0 obuf
Crep rep_dqs 0 50f
xrep_sense rep_dqs vdd 0 dcc_pump_sense
Veq eq 0 pwl(0 {vdd} {2*per} {vdd} {2*per+20p} 0)
xpump dqs eq vp vn nbias pbias vdd 0 dcc_pump

.options method=trap
* the chopped pump and the adjuster have no operating point together, so the run starts from the
* pump's tt bias and settles from there
.ic v(vdd)={vdd} v(vp)=0.337 v(vn)=0.337
.ic v(nbias)=0.2953 v(pbias)=0.3852 v(xbias.core_vgs)=0.4137 v(xbias.vgs_1)=0.6851 v(xbias.vgs_2)=0.6659
+ v(xbias.vgs_3)=0.6357 v(xbias.core_drive)=0.2839 v(xbias.follower)=0.2047 v(xbias.diode_1)=0.0362
+ v(xbias.follower_s)=0.0269 v(xbias.diode_2)=0.0489 v(xbias.diode_3)=0.0695 v(xbias.feed_s)=0.0889
+ v(xbias.ncopy_1)=0.0851 v(xbias.ncopy_s)=0.0771 v(xbias.ncopy_2)=0.0964 v(xbias.ncopy_3)=0.1159
+ v(xbias.nturn)=0.2626 v(xbias.nturn_s)=0.4694 v(xbias.nturn_1)=0.4472 v(xbias.nsource_s)=0.4698
+ v(xbias.nsource_1)=0.4481 v(xbias.nbias_1)=0.0029 v(xbias.nbias_2)=0.0059 v(xbias.nbias_3)=0.0091
+ v(xbias.nbias_4)=0.0124 v(xbias.nbias_5)=0.0159 v(xbias.nbias_6)=0.0196 v(xbias.nbias_7)=0.0235
+ v(xbias.nbias_8)=0.0278 v(xbias.nbias_9)=0.0324 v(xbias.nbias_10)=0.0375 v(xbias.nbias_11)=0.0431
+ v(xbias.nbias_12)=0.0496 v(xbias.nbias_13)=0.0572 v(xbias.nbias_14)=0.0667 v(xbias.nbias_15)=0.0795
+ v(xbias.nbias_16)=0.1009 v(xbias.pcopy_1)=0.0858 v(xbias.pcopy_s)=0.0775 v(xbias.pcopy_2)=0.0976
+ v(xbias.pcopy_3)=0.1185 v(xbias.pbias_1)=0.6957 v(xbias.pbias_2)=0.6913 v(xbias.pbias_3)=0.6866
+ v(xbias.pbias_4)=0.6817 v(xbias.pbias_5)=0.6764 v(xbias.pbias_6)=0.6709 v(xbias.pbias_7)=0.6649
+ v(xbias.pbias_8)=0.6583 v(xbias.pbias_9)=0.6511 v(xbias.pbias_10)=0.6430 v(xbias.pbias_11)=0.6336
+ v(xbias.pbias_12)=0.6223 v(xbias.pbias_13)=0.6074 v(xbias.pbias_14)=0.5836 v(xbias.start_1)=0.6686
+ v(xbias.start_2)=0.6214 v(xbias.start_sense)=0.0037
.ic v(xpump.cmfb)=0.387 v(xpump.cm_sum)=0.373 v(xpump.cm_mid)=0.659 v(xpump.load_am)=0.659
+ v(xpump.load_bm)=0.659 v(xpump.vref)=0.2975
.tran 1p {t_stop} uic
.csparam per={per} ncyc={ncyc} t_switch={t_switch}

.control
run
let vdiff = v(vp) - v(vn)
let dqs_rel = v(dqs)/v(vdd)
let nall = 2*ncyc
let vd_cyc = vector(nall)
let du_cyc = vector(nall)
let k = 0
while k < nall
  let t0 = k*per
  let t1 = (k+1)*per
  set t0 = "$&t0"
  set t1 = "$&t1"
  meas tran vd_k avg vdiff from=$t0 to=$t1
  meas tran du_k avg dqs_rel from=$t0 to=$t1
  let vd_cyc[k] = vd_k
  let du_cyc[k] = du_k
  let k = k + 1
end

* settled values, mean of the last four cycles of each half
let n1 = ncyc - 4
let n2 = nall - 4
let vd1 = mean(vd_cyc[n1,ncyc-1])
let du1 = mean(du_cyc[n1,ncyc-1])
let vd2 = mean(vd_cyc[n2,nall-1])
let du2 = mean(du_cyc[n2,nall-1])

* time constant, first cycle after the switch within 1/e of the step in vdiff
let target = vd2 + (vd1 - vd2)/exp(1)
let k = ncyc
let tau = 0
while k < nall
  if tau eq 0
    if abs(vd_cyc[k] - vd2) le abs(target - vd2)
      let tau = k - ncyc + 1
    end
  end
  let k = k + 1
end

let duty1_pct = du1*100
let vdiff1_mv = vd1*1e3
let duty_pct = du2*100
let vdiff_mv = vd2*1e3
let tau_cycles = tau
print vd_cyc du_cyc
echo "duty1_pct = $&duty1_pct"
echo "vdiff1_mv = $&vdiff1_mv"
echo "duty_pct = $&duty_pct"
echo "vdiff_mv = $&vdiff_mv"
echo "tau_cycles = $&tau_cycles"
.endc
.end
