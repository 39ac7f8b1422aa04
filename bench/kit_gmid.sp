* kit gm/id sweeps and diode currents, l=20n nfin=2
.include header.sp

.param vsat=0.35 vlin=0.1

* one sweep source for both types
* pmos devices sit mirrored below ground, so vsw is their vsg
vsw g 0 0
egp gp 0 g 0 -1

* each device has two drain copies 10 mV apart for gds
vnrvt_lo dnrvt_lo 0 'vsat-5m'
vnrvt_hi dnrvt_hi 0 'vsat+5m'
Nnrvt_lo dnrvt_lo g 0 0 nmos_rvt l=20n nfin=2
Nnrvt_hi dnrvt_hi g 0 0 nmos_rvt l=20n nfin=2

vnlvt_lo dnlvt_lo 0 'vsat-5m'
vnlvt_hi dnlvt_hi 0 'vsat+5m'
Nnlvt_lo dnlvt_lo g 0 0 nmos_lvt l=20n nfin=2
Nnlvt_hi dnlvt_hi g 0 0 nmos_lvt l=20n nfin=2

vnslvt_lo dnslvt_lo 0 'vsat-5m'
vnslvt_hi dnslvt_hi 0 'vsat+5m'
Nnslvt_lo dnslvt_lo g 0 0 nmos_slvt l=20n nfin=2
Nnslvt_hi dnslvt_hi g 0 0 nmos_slvt l=20n nfin=2

vnlvtlin_lo dnlvtlin_lo 0 'vlin-5m'
vnlvtlin_hi dnlvtlin_hi 0 'vlin+5m'
Nnlvtlin_lo dnlvtlin_lo g 0 0 nmos_lvt l=20n nfin=2
Nnlvtlin_hi dnlvtlin_hi g 0 0 nmos_lvt l=20n nfin=2

vprvt_lo dprvt_lo 0 '-vsat+5m'
vprvt_hi dprvt_hi 0 '-vsat-5m'
Nprvt_lo dprvt_lo gp 0 0 pmos_rvt l=20n nfin=2
Nprvt_hi dprvt_hi gp 0 0 pmos_rvt l=20n nfin=2

vplvt_lo dplvt_lo 0 '-vsat+5m'
vplvt_hi dplvt_hi 0 '-vsat-5m'
Nplvt_lo dplvt_lo gp 0 0 pmos_lvt l=20n nfin=2
Nplvt_hi dplvt_hi gp 0 0 pmos_lvt l=20n nfin=2

vpslvt_lo dpslvt_lo 0 '-vsat+5m'
vpslvt_hi dpslvt_hi 0 '-vsat-5m'
Npslvt_lo dpslvt_lo gp 0 0 pmos_slvt l=20n nfin=2
Npslvt_hi dpslvt_hi gp 0 0 pmos_slvt l=20n nfin=2

* diodes
vndio ndio g 0
Nndio ndio ndio 0 0 nmos_lvt l=20n nfin=2
vpdio pdio gp 0
Npdio pdio pdio 0 0 pmos_lvt l=20n nfin=2

.control
dc vsw 0 0.7 1m

* pmos currents come out with the opposite sign
foreach d nrvt nlvt nslvt nlvtlin prvt plvt pslvt
  let lo = abs(i(v{$d}_lo))
  let hi = abs(i(v{$d}_hi))
  let mid = (lo+hi)/2
  let gm = deriv(mid)
  let id_{$d} = mid/2
  let gm_{$d} = gm/2
  let gmid_{$d} = gm/mid
  let gain_{$d} = gm*10m/(hi-lo)
end
let dio_n = -i(vndio)
let dio_p = i(vpdio)

set wr_singlescale
set wr_vecnames
wrdata gmid.dat id_nrvt gm_nrvt gmid_nrvt gain_nrvt id_nlvt gm_nlvt gmid_nlvt gain_nlvt id_nslvt gm_nslvt gmid_nslvt gain_nslvt id_nlvtlin gm_nlvtlin gmid_nlvtlin gain_nlvtlin id_prvt gm_prvt gmid_prvt gain_prvt id_plvt gm_plvt gmid_plvt gain_plvt id_pslvt gm_pslvt gmid_pslvt gain_pslvt dio_n dio_p
.endc
.end
