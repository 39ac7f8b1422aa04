dcc_pump integration slope, common mode and equaliser
* default clock, overridden by a fin given to the header
.param fin=1.6e9
.include header.sp
.include cells.sp
.param per={1/fin} edge=20p
.param t_eq_off=1.5n ncyc=16
.param t_meas={t_eq_off+ncyc*per}

Vdd vdd 0 {vdd}
Vdd_mid vdd_mid 0 {vdd}

* bias emulation, 5 ua into each diode
Ibn vdd nbias 5u
Nbn nbias nbias 0 0 nmos_lvt l=20n nfin=2
Ibp pbias 0 5u
Nbp pbias pbias vdd vdd pmos_lvt l=20n nfin=2

* equalised until t_eq_off, released for ncyc cycles, then equalised again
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

.options method=trap
.tran 1p {t_meas+1.2n}

.meas tran vd_lo0 find par('v(vp_lo)-v(vn_lo)') at={t_eq_off}
.meas tran vd_lo1 find par('v(vp_lo)-v(vn_lo)') at={t_meas}
.meas tran vd_mid0 find par('v(vp_mid)-v(vn_mid)') at={t_eq_off}
.meas tran vd_mid1 find par('v(vp_mid)-v(vn_mid)') at={t_meas}
.meas tran vd_hi0 find par('v(vp_hi)-v(vn_hi)') at={t_eq_off}
.meas tran vd_hi1 find par('v(vp_hi)-v(vn_hi)') at={t_meas}
.meas tran vd_eq find par('v(vp_hi)-v(vn_hi)') at={t_meas+1n}
.meas tran vcm avg par('(v(vp_mid)+v(vn_mid))/2') from={t_eq_off} to={t_meas}
.meas tran vcm_hi_end find par('(v(vp_hi)+v(vn_hi))/2') at={t_meas}
.meas tran dqs_avg avg v(xmid.dqs) from={t_eq_off} to={t_eq_off+ncyc*per}
.meas tran idd avg i(Vdd_mid) from={t_eq_off} to={t_meas}

.meas tran pump_slope_lo_mv param='(vd_lo1-vd_lo0)/ncyc*1e3'
.meas tran pump_slope_mid_mv param='(vd_mid1-vd_mid0)/ncyc*1e3'
.meas tran pump_slope_hi_mv param='(vd_hi1-vd_hi0)/ncyc*1e3'
.meas tran pump_gain_mv_per_pct param='(pump_slope_hi_mv-pump_slope_lo_mv)/10'
.meas tran dqs_duty_mid_pct param='dqs_avg/vdd*100'
.meas tran pump_offset_pct param='dqs_duty_mid_pct-50-pump_slope_mid_mv/pump_gain_mv_per_pct'
.meas tran pump_cm_mv param='vcm*1e3'
.meas tran pump_cm_hi_mv param='vcm_hi_end*1e3'
.meas tran pump_vdiff_hi_mv param='vd_hi1*1e3'
.meas tran pump_eq_residual_mv param='vd_eq*1e3'
.meas tran pump_idd_ua param='-idd*1e6'

.end
