dcc analog duty loop closed around obuf, static dac code
* defaults, overridden by values given to the header
.param fin=1.6e9 code=32 ncyc=50 duty1=0.4 duty2=0.6
.include header.sp
.include cells.sp
.param per={1/fin} edge=40p t_switch={ncyc*per} t_stop={2*ncyc*per}

Vdd vdd 0 {vdd}

* bias emulation, 5 ua into each diode
Ibn vdd nbias 5u
Nbn nbias nbias 0 0 nmos_lvt l=20n nfin=2
Ibp pbias 0 5u
Nbp pbias pbias vdd vdd pmos_lvt l=20n nfin=2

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

* static dac, code unit cells in parallel fins, same reference chain as dcc_dac
.subckt dac_static iout nbias vdd params: ncode=32
Nref1 pref nbias 0 0 nmos_lvt l=20n nfin=1
Nref2 pref pref vdd vdd pmos_lvt l=20n nfin=8
Nref3 nref pref vdd vdd pmos_lvt l=20n nfin=1
Nref4 nref nref 0 0 nmos_lvt l=20n nfin=1
Vsw dgate 0 {ncode > 0 ? vdd : 0}
Nsw iout dgate mid 0 nmos_rvt l=20n nfin={max(ncode,1)}
Ncs mid nref 0 0 nmos_lvt l=20n nfin={max(ncode,1)}
Cw_mid mid 0 {max(ncode,1)*0.15f*wire}
Cw_nref nref 0 {1f*wire}
Cw_iout iout 0 {1f*wire}
.ends dac_static

xadj in adj_out vp vn idac nbias pbias vdd 0 dcc_adj
xdac idac nbias vdd dac_static ncode={code}
xobuf adj_out dqs vdd 0 obuf
Cload dqs 0 50f
xrep adj_out rep_dqs vdd 0 obuf
Crep rep_dqs 0 50f
Veq eq 0 pwl(0 {vdd} {2*per} {vdd} {2*per+20p} 0)
xpump dqs eq vp vn nbias pbias vdd 0 dcc_pump

.options method=trap
.ic v(vp)=0.35 v(vn)=0.35
.tran 1p {t_stop}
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
