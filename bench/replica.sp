replica path against the real receiver path
* default clock, overridden by a fin given to the header
.param fin=1.6e9
.include header.sp
.include cells.sp

.param period={1/fin}
.param edge=40p

Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vpad vpad 0 {vdd}

* bias emulation
Ibias vload nbias 5u
Nbias nbias nbias 0 0 nmos_lvt l=20n nfin=2

* logic levels, inversion off and the line gate open
Vinv inv 0 0
Vgate_en gate_en 0 {vdd}

* real path from the clock pins through 50 ohm
Vckp srcp 0 pulse(0.2 0.5 {period} {edge} {edge} {period/2-edge} {period})
Vckn srcn 0 pulse(0.5 0.2 {period} {edge} {edge} {period/2-edge} {period})
Rckp srcp ckp 50
Rckn srcn ckn 50
Xrx ckp ckn ref refb nbias vdd 0 rx

* ref and refb loads as in dll_core and dll_top, the line's input stage behind the gate
xgate ref refb inv gate_en line_in vdd 0 gate
xload_cell1 line_in load_t1 vdd vdd 0 dcell
xload_cell2 load_t1 load_t2 vdd vdd 0 dcell
xload_leaf line_in 0 load_leaf vdd 0 tapsel_leaf
xdiv ref lclk ld vdd 0 div8
xpd ref refb fb ld dec vdd 0 pd
xfb_pd fb fbb ref 0 fb_dec vdd 0 pd
Cw_ref ref 0 {1f*wire}
Cw_refb refb 0 {1f*wire}

* output buffer and replica buffer from one driver, each with a copy of the pump's sense input
Vdrive drive 0 pulse({vdd} 0 {period} 20p 20p {period/2-20p} {period})
Nadj_p adj drive vdd vdd pmos_rvt l=20n nfin=2
Nadj_n adj drive 0 0 nmos_rvt l=20n nfin=2
Cw_adj adj 0 {0.15f*wire}
Xobuf adj dqs vdd 0 obuf
Cload dqs 0 50f
Xsense dqs vdd 0 dcc_pump_sense
Xrep_obuf adj rep_dqs vdd 0 obuf
Cdummy rep_dqs 0 50f
Xrep_sense rep_dqs vdd 0 dcc_pump_sense
Cw_rep_dqs rep_dqs 0 {0.15f*wire}

* replica path, fb and fbb loaded like ref and refb
Xpad rep_dqs padp padn vpad 0 padnet
Cw_padp padp 0 {0.15f*wire}
Cw_padn padn 0 {0.15f*wire}
Xrep padp padn fb fbb nbias vdd 0 rx
xfb_gate fb fbb inv vdd 0 gate_load
xfb_div fb fb_div vdd 0 div8_tspc
Cw_fb_div fb_div 0 {0.15f*wire}
Cw_fb fb 0 {1f*wire}
Cw_fbb fbb 0 {1f*wire}

* the dividers and flops have no operating point, so the run starts from rest with the supplies and
* the pad network's common mode named; outn would otherwise take several cycles to charge
.ic v(vdd)={vdd} v(vload)={vdd} v(vpad)={vdd} v(nbias)=0.3 v(padn)={vdd/2}
.options method=trap
.tran 1p {period*7.5} uic

Bdiff diff 0 v=v(ckp)-v(ckn)
Bdiff_rep diff_rep 0 v=v(padp)-v(padn)
.meas tran ref_period trig v(ref) val={vdd/2} rise=6 targ v(ref) val={vdd/2} rise=7
.meas tran real_rise trig v(diff) val=0 rise=6 targ v(ref) val={vdd/2} rise=6
.meas tran real_fall trig v(diff) val=0 fall=6 targ v(ref) val={vdd/2} fall=6
.meas tran obuf_rise trig v(dqs) val={vdd/2} rise=6 targ v(rep_dqs) val={vdd/2} rise=6
.meas tran obuf_fall trig v(dqs) val={vdd/2} fall=6 targ v(rep_dqs) val={vdd/2} fall=6
.meas tran rep_rise trig v(rep_dqs) val={vdd/2} rise=6 targ v(fb) val={vdd/2} rise=6
.meas tran rep_fall trig v(rep_dqs) val={vdd/2} fall=6 targ v(fb) val={vdd/2} fall=6
.meas tran pad_rise trig v(rep_dqs) val={vdd/2} rise=6 targ v(diff_rep) val=0 rise=6
.meas tran in_edge_rise trig v(rep_dqs) val={0.1*vdd} rise=6 targ v(rep_dqs) val={0.9*vdd} rise=6
.meas tran in_edge_fall trig v(rep_dqs) val={0.9*vdd} fall=6 targ v(rep_dqs) val={0.1*vdd} fall=6
.meas tran rep_p_max max v(padp) from={period*5} to={period*7}
.meas tran rep_p_min min v(padp) from={period*5} to={period*7}
.meas tran rep_n_max max v(padn) from={period*5} to={period*7}
.meas tran rep_n_min min v(padn) from={period*5} to={period*7}
.meas tran padnet_ua avg par('-i(Vpad)*1e6') from={period*5} to={period*7}
.meas tran obuf_pair_ps param='obuf_rise*1e12'
.meas tran replica_path_ps param='(rep_rise-real_rise)*1e12'
.meas tran replica_mismatch_ps param='(obuf_rise+rep_rise-real_rise)*1e12'
.meas tran replica_fall_ps param='(obuf_fall+rep_fall-real_fall)*1e12'
.end
