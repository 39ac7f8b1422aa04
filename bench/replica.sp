replica path against the real receiver path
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

* real path from the clock pins through 50 ohm
Vckp srcp 0 pulse(0.2 0.5 {period} {edge} {edge} {period/2-edge} {period})
Vckn srcn 0 pulse(0.5 0.2 {period} {edge} {edge} {period/2-edge} {period})
Rckp srcp ckp 50
Rckn srcn ckn 50
Xrx ckp ckn ref refn nbias vdd 0 rx

* ref: gate select input, detector data input, divider clock, wire beside the line
Nlg_p1 lg1 ref vload vload pmos_rvt l=20n nfin=3
Nlg_n1 lg1 ref 0 0 nmos_rvt l=20n nfin=3
Nlpd_p1 lpd1 ref vload vload pmos_rvt l=20n nfin=3
Nlpd_n1 lpd1 ref 0 0 nmos_rvt l=20n nfin=3
Nldv_p ldv ref vload vload pmos_rvt l=20n nfin=3
Nldv_n ldv ref 0 0 nmos_rvt l=20n nfin=4
Cl_lg1 lg1 0 0.5f
Cl_lpd1 lpd1 0 0.5f
Cl_ldv ldv 0 0.5f
Cw_ref ref 0 {1f*wire}

* refb: gate select input, detector complementary input, wire beside the line
Nlg_p2 lg2 refn vload vload pmos_rvt l=20n nfin=3
Nlg_n2 lg2 refn 0 0 nmos_rvt l=20n nfin=3
Nlpd_p2 lpd2 refn vload vload pmos_rvt l=20n nfin=3
Nlpd_n2 lpd2 refn 0 0 nmos_rvt l=20n nfin=3
Cl_lg2 lg2 0 0.5f
Cl_lpd2 lpd2 0 0.5f
Cw_refn refn 0 {1f*wire}

* replica output buffer, driven like the duty adjuster output
Vdrive drive 0 pulse({vdd} 0 {period} 20p 20p {period/2-20p} {period})
Nadj_p adj drive vdd vdd pmos_rvt l=20n nfin=2
Nadj_n adj drive 0 0 nmos_rvt l=20n nfin=2
Xrep_obuf adj rep_in vdd 0 obuf
Cdummy rep_in 0 50f
Cw_rep_in rep_in 0 {0.15f*wire}

Xpad rep_in rep_p rep_n vdd 0 padnet
Cw_rep_p rep_p 0 {0.15f*wire}
Cw_rep_n rep_n 0 {0.15f*wire}
Xrep rep_p rep_n fb fbn nbias vdd 0 rx

* fb: detector clock input and its wire; fbn: wire only
Nlpc_p lpc fb vload vload pmos_rvt l=20n nfin=4
Nlpc_n lpc fb 0 0 nmos_rvt l=20n nfin=4
Cl_lpc lpc 0 0.5f
Cw_fb fb 0 {1f*wire}
Cw_fbn fbn 0 {0.15f*wire}

.options method=trap
.tran 1p {period*7}

Bdiff diff 0 v=v(ckp)-v(ckn)
Bdiff_rep diff_rep 0 v=v(rep_p)-v(rep_n)
.meas tran ref_period trig v(ref) val={vdd/2} rise=4 targ v(ref) val={vdd/2} rise=5
.meas tran real_rise trig v(diff) val=0 rise=4 targ v(ref) val={vdd/2} rise=4
.meas tran real_fall trig v(diff) val=0 fall=4 targ v(ref) val={vdd/2} fall=4
.meas tran rep_rise trig v(rep_in) val={vdd/2} rise=4 targ v(fb) val={vdd/2} rise=4
.meas tran rep_fall trig v(rep_in) val={vdd/2} fall=4 targ v(fb) val={vdd/2} fall=4
.meas tran pad_rise trig v(rep_in) val={vdd/2} rise=4 targ v(diff_rep) val=0 rise=4
.meas tran in_edge_rise trig v(rep_in) val={0.1*vdd} rise=4 targ v(rep_in) val={0.9*vdd} rise=4
.meas tran in_edge_fall trig v(rep_in) val={0.9*vdd} fall=4 targ v(rep_in) val={0.1*vdd} fall=4
.meas tran rep_p_max max v(rep_p) from={period*3} to={period*6}
.meas tran rep_p_min min v(rep_p) from={period*3} to={period*6}
.meas tran rep_n_max max v(rep_n) from={period*3} to={period*6}
.meas tran rep_n_min min v(rep_n) from={period*3} to={period*6}
.meas tran padnet_ua avg par('(v(vdd)-v(rep_p))/(13k*rscale)+v(vdd)/(60k*rscale)') from={period*3} to={period*5}
.meas tran replica_mismatch_ps param='(rep_rise-real_rise)*1e12'
.meas tran replica_fall_ps param='(rep_fall-real_fall)*1e12'
.end
