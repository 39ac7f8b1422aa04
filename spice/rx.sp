.subckt rx inp inn outp outn nbias vdd vss

* true pair, output follows inp
Ntail_t tail_t nbias vss vss nmos_lvt l=20n nfin=16 $ eight bias units
Nin_t1 mirror_t inp tail_t vss nmos_slvt l=20n nfin=8 $ slvt leaves the tail headroom at 0.35 v common mode
Nin_t2 amp_t inn tail_t vss nmos_slvt l=20n nfin=8
Nld_t1 mirror_t mirror_t vdd vdd pmos_slvt l=20n nfin=6 $ low vsg leaves the pair in saturation
Nld_t2 amp_t mirror_t vdd vdd pmos_slvt l=20n nfin=6

* complement pair, output follows inn
Ntail_c tail_c nbias vss vss nmos_lvt l=20n nfin=16 $ eight bias units
Nin_c1 mirror_c inn tail_c vss nmos_slvt l=20n nfin=8
Nin_c2 amp_c inp tail_c vss nmos_slvt l=20n nfin=8
Nld_c1 mirror_c mirror_c vdd vdd pmos_slvt l=20n nfin=6
Nld_c2 amp_c mirror_c vdd vdd pmos_slvt l=20n nfin=6

* first inverters
Nbuf_tp mid_t amp_t vdd vdd pmos_rvt l=20n nfin=4 $ p and n ratios trimmed for equal rise and fall
Nbuf_tn mid_t amp_t vss vss nmos_rvt l=20n nfin=2
Nbuf_cp mid_c amp_c vdd vdd pmos_rvt l=20n nfin=4
Nbuf_cn mid_c amp_c vss vss nmos_rvt l=20n nfin=2

* cross-coupled pair pulls the two crossings together
Nx_tp mid_c mid_t vdd vdd pmos_rvt l=20n nfin=1 $ weak, a quarter of the first inverters
Nx_tn mid_c mid_t vss vss nmos_rvt l=20n nfin=1
Nx_cp mid_t mid_c vdd vdd pmos_rvt l=20n nfin=1
Nx_cn mid_t mid_c vss vss nmos_rvt l=20n nfin=1

* output inverters
Nout_tp outp mid_t vdd vdd pmos_rvt l=20n nfin=6 $ about 20 fins and 1 ff of wire
Nout_tn outp mid_t vss vss nmos_rvt l=20n nfin=5
Nout_cp outn mid_c vdd vdd pmos_rvt l=20n nfin=6
Nout_cn outn mid_c vss vss nmos_rvt l=20n nfin=5

Cw_inp inp vss {0.15f*wire}
Cw_inn inn vss {0.15f*wire}
Cw_nbias nbias vss {0.15f*wire}
Cw_tail_t tail_t vss {0.15f*wire}
Cw_tail_c tail_c vss {0.15f*wire}
Cw_mirror_t mirror_t vss {0.15f*wire}
Cw_mirror_c mirror_c vss {0.15f*wire}
Cw_amp_t amp_t vss {0.15f*wire}
Cw_amp_c amp_c vss {0.15f*wire}
Cw_mid_t mid_t vss {0.15f*wire}
Cw_mid_c mid_c vss {0.15f*wire}
Cw_outp outp vss {0.15f*wire}
Cw_outn outn vss {0.15f*wire}
.ends
