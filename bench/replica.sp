replica path against the real receiver path
* default clock, overridden by a fin given to the header
.param fin=1.6e9
.include header.sp
.include cells.sp

.param period={1/fin}
.param edge=40p

Vdd vdd 0 {vdd}

* bias emulation
Ibias vdd nbias 5u
Nbias nbias nbias 0 0 nmos_lvt l=20n nfin=2

* real path from the clock pins through 50 ohm
Vckp srcp 0 pulse(0.2 0.5 {period} {edge} {edge} {period/2-edge} {period})
Vckn srcn 0 pulse(0.5 0.2 {period} {edge} {edge} {period/2-edge} {period})
Rckp srcp ckp 50
Rckn srcn ckn 50
Xrx ckp ckn ref refn nbias vdd 0 rx

* ref: gate select input, detector data input, divider clock
Nlg_p1 lg1 ref vdd vdd pmos_rvt l=20n nfin=3
Nlg_n1 lg1 ref 0 0 nmos_rvt l=20n nfin=3
Nlpd_1 lpd1 ref tail1 0 nmos_rvt l=20n nfin=4
Nldv_p ldv ref vdd vdd pmos_rvt l=20n nfin=3
Nldv_n ldv ref 0 0 nmos_rvt l=20n nfin=3
Cl_lg1 lg1 0 0.5f
Cl_ldv ldv 0 0.5f
Rlpd1 vdd lpd1 10k
Rltail1 tail1 0 10k

* refn: gate select input, detector complementary input
Nlg_p2 lg2 refn vdd vdd pmos_rvt l=20n nfin=3
Nlg_n2 lg2 refn 0 0 nmos_rvt l=20n nfin=3
Nlpd_2 lpd2 refn tail2 0 nmos_rvt l=20n nfin=4
Cl_lg2 lg2 0 0.5f
Rlpd2 vdd lpd2 10k
Rltail2 tail2 0 10k

* replica output buffer stand-in, 4, 16 and 64 fins into 50 fF
Vdrive drive 0 pulse(0 {vdd} {period} 20p 20p {period/2-20p} {period})
Nch0_p ch0 drive vdd vdd pmos_rvt l=20n nfin=1
Nch0_n ch0 drive 0 0 nmos_rvt l=20n nfin=1
Nch1_p ch1 ch0 vdd vdd pmos_lvt l=20n nfin=4
Nch1_n ch1 ch0 0 0 nmos_lvt l=20n nfin=4
Nch2_p ch2 ch1 vdd vdd pmos_lvt l=20n nfin=16
Nch2_n ch2 ch1 0 0 nmos_lvt l=20n nfin=16
Nch3_p rep_in ch2 vdd vdd pmos_lvt l=20n nfin=64
Nch3_n rep_in ch2 0 0 nmos_lvt l=20n nfin=64
Cdummy rep_in 0 50f

Xpad rep_in rep_p rep_n vdd 0 padnet
Xrep rep_p rep_n fb fbn nbias vdd 0 rx

* fb: detector clock input and a dummy that brings it to the load on ref
Nlpc_p lpc fb vdd vdd pmos_rvt l=20n nfin=4
Nlpc_n lpc fb 0 0 nmos_rvt l=20n nfin=4
Cl_lpc lpc 0 0.5f
Nldm_p ldm fb vdd vdd pmos_rvt l=20n nfin=4
Nldm_n ldm fb 0 0 nmos_rvt l=20n nfin=4
Cl_ldm ldm 0 0.5f

* fbn: dummy equal to the load on refn
Nldn_p ldn fbn vdd vdd pmos_rvt l=20n nfin=3
Nldn_n ldn fbn 0 0 nmos_rvt l=20n nfin=3
Nldn_pd ldnpd fbn tail3 0 nmos_rvt l=20n nfin=4
Cl_ldn ldn 0 0.5f
Rldnpd vdd ldnpd 10k
Rltail3 tail3 0 10k

.options method=trap
.tran 1p {period*7}

Bdiff diff 0 v=v(ckp)-v(ckn)
Bdiff_rep diff_rep 0 v=v(rep_p)-v(rep_n)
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
.meas tran padnet_ua avg par('(v(vdd)-v(rep_p))/(36k*rscale)+(v(vdd)-v(rep_n))/(30k*rscale)') from={period*3} to={period*5}
.meas tran replica_mismatch_ps param='(rep_rise-real_rise)*1e12'
.meas tran replica_mismatch_fall_ps param='(rep_fall-real_fall)*1e12'
.end
