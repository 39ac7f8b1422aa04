obuf edges and delay into 50 ff
* default clock, overridden by a fin given to the header
.param fin=1.6e9
.include header.sp
.include cells.sp
.param per={1/fin}

Vdd vdd 0 {vdd}

* clock through 50 ohm and two inverters of the adjuster output size
Vclk src 0 pulse(0 {vdd} 100p 40p 40p {per/2-40p} {per})
Rsrc src clk 50
Ndrv1p clkb clk vdd vdd pmos_rvt l=20n nfin=3
Ndrv1n clkb clk 0 0 nmos_rvt l=20n nfin=3
Ndrv2p in clkb vdd vdd pmos_rvt l=20n nfin=3
Ndrv2n in clkb 0 0 nmos_rvt l=20n nfin=3

xdut in out vdd 0 obuf
Cload out 0 50f

* sense input of the pump as the second load
Nsns out 0 0 0 nmos_slvt l=20n nfin=2

.options method=trap
.tran 1p {100p+8*per}

.meas tran rise_s trig v(out) val={0.2*vdd} rise=5 targ v(out) val={0.8*vdd} rise=5
.meas tran fall_s trig v(out) val={0.8*vdd} fall=5 targ v(out) val={0.2*vdd} fall=5
.meas tran tpd_rise_s trig v(in) val={0.5*vdd} rise=5 targ v(out) val={0.5*vdd} rise=5
.meas tran tpd_fall_s trig v(in) val={0.5*vdd} fall=5 targ v(out) val={0.5*vdd} fall=5
.meas tran obuf_rise_ps param='rise_s*1e12'
.meas tran obuf_fall_ps param='fall_s*1e12'
.meas tran obuf_tpd_rise_ps param='tpd_rise_s*1e12'
.meas tran obuf_tpd_fall_ps param='tpd_fall_s*1e12'
.meas tran obuf_width_shift_ps param='(tpd_fall_s-tpd_rise_s)*1e12'
.meas tran obuf_idd_ua avg par('-i(Vdd)*1e6') from={100p+4*per} to={100p+8*per}

.end
