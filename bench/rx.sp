input receiver delay and duty from the clock pins
* default clock, overridden by a fin given to the header
.param fin=1.6e9
.include header.sp
.include cells.sp

.param period={1/fin}
.param edge=40p

Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* bias emulation
Ibias vload nbias 5u
Nbias nbias nbias 0 0 nmos_lvt l=20n nfin=2

* clock pins through 50 ohm
Vckp srcp 0 pulse(0.2 0.5 {period} {edge} {edge} {period/2-edge} {period})
Vckn srcn 0 pulse(0.5 0.2 {period} {edge} {edge} {period/2-edge} {period})
Rckp srcp ckp 50
Rckn srcn ckn 50

Xrx ckp ckn outp outn nbias vdd 0 rx

* ref: gate select input, detector data input, divider clock, wire beside the line
Nlg_p1 lg1 outp vload vload pmos_rvt l=20n nfin=3
Nlg_n1 lg1 outp 0 0 nmos_rvt l=20n nfin=3
Nlpd_p1 lpd1 outp vload vload pmos_rvt l=20n nfin=3
Nlpd_n1 lpd1 outp 0 0 nmos_rvt l=20n nfin=3
Nldv_p ldv outp vload vload pmos_rvt l=20n nfin=3
Nldv_n ldv outp 0 0 nmos_rvt l=20n nfin=4
Cl_lg1 lg1 0 0.5f
Cl_lpd1 lpd1 0 0.5f
Cl_ldv ldv 0 0.5f
Cw_outp outp 0 {1f*wire}

* refb: gate select input, detector complementary input, wire beside the line
Nlg_p2 lg2 outn vload vload pmos_rvt l=20n nfin=3
Nlg_n2 lg2 outn 0 0 nmos_rvt l=20n nfin=3
Nlpd_p2 lpd2 outn vload vload pmos_rvt l=20n nfin=3
Nlpd_n2 lpd2 outn 0 0 nmos_rvt l=20n nfin=3
Cl_lg2 lg2 0 0.5f
Cl_lpd2 lpd2 0 0.5f
Cw_outn outn 0 {1f*wire}

.options method=trap
.tran 1p {period*7}

Bdiff diff 0 v=v(ckp)-v(ckn)
.meas tran rx_delay_rise trig v(diff) val=0 rise=4 targ v(outp) val={vdd/2} rise=4
.meas tran rx_delay_fall trig v(diff) val=0 fall=4 targ v(outp) val={vdd/2} fall=4
.meas tran outn_delay_rise trig v(diff) val=0 fall=4 targ v(outn) val={vdd/2} rise=4
.meas tran outn_delay_fall trig v(diff) val=0 rise=4 targ v(outn) val={vdd/2} fall=4
.meas tran outp_high trig v(outp) val={vdd/2} rise=4 targ v(outp) val={vdd/2} fall=4
.meas tran outp_period trig v(outp) val={vdd/2} rise=4 targ v(outp) val={vdd/2} rise=5
.meas tran rx_duty_pct param='outp_high/outp_period*100'
.meas tran rx_supply_ua avg par('-i(Vdd)*1e6') from={period*3} to={period*6}
.meas tran rx_delay_skew_ps param='(rx_delay_rise-rx_delay_fall)*1e12'
.end
