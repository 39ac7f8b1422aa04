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
.ic v(vdd)={vdd} v(nbias)=0.2952 v(pbias)=0.3860 v(vp)=0.337 v(vn)=0.337
+ v(xpump.cmfb)=0.387 v(xpump.cm_sum)=0.373 v(xpump.cm_mid)=0.659 v(xpump.load_am)=0.659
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
