.subckt bias nbias pbias vdd vss

* ptat core, beta multiplier in weak inversion
Np1 ptat_n ptat_p vdd vdd pmos_lvt l=20n nfin=2
Nn1 ptat_n ptat_n vss vss nmos_lvt l=20n nfin=2
Np2 ptat_p ptat_p vdd vdd pmos_lvt l=20n nfin=2
Nn2 ptat_p ptat_n ptat_s vss nmos_lvt l=20n nfin=8 $ four times nn1
Rptat ptat_s vss {24k*rscale} $ 2.5u at tt

* ptat start-up
Nps1 ptat_st1 ptat_n vdd vdd pmos_rvt l=20n nfin=1 $ three in series keep the sense branch near 1u
Nps2 ptat_st2 ptat_n ptat_st1 vdd pmos_rvt l=20n nfin=1
Nps3 ptat_sense ptat_n ptat_st2 vdd pmos_rvt l=20n nfin=1
Nps4 ptat_sense ptat_n vss vss nmos_lvt l=20n nfin=4
Npk ptat_p ptat_sense vss vss nmos_rvt l=20n nfin=1

* vgs over r core, falls with temperature
Nq1 vgs_a vgs_b vss vss nmos_lvt l=20n nfin=2
Nq2 vgs_p vgs_a vgs_b vss nmos_slvt l=20n nfin=2 $ slvt follower leaves headroom for nq3 at 0.665 v
Rvgs vgs_b vss {80k*rscale} $ 3.6u at tt
Nq3 vgs_a vgs_p vdd vdd pmos_lvt l=20n nfin=2
Nq4 vgs_p vgs_p vdd vdd pmos_lvt l=20n nfin=2

* vgs start-up
* the kick sits beside the follower nq2, so it cannot hold vgs_p low against the loop, and a kick left
* partly on only shares the follower current
Nqs1 vgs_st1 vgs_b vdd vdd pmos_rvt l=20n nfin=1
Nqs2 vgs_st2 vgs_b vgs_st1 vdd pmos_rvt l=20n nfin=1
Nqs3 vgs_sense vgs_b vgs_st2 vdd pmos_rvt l=20n nfin=1
Nqs4 vgs_sense vgs_b vss vss nmos_lvt l=20n nfin=4
Nqk vgs_p vgs_sense vgs_b vss nmos_rvt l=20n nfin=1

* sum, a quarter ptat, into the output diodes
* the two currents are both set by a resistor, so the sum still moves with rscale
Nsum_ptat nbias ptat_p vdd vdd pmos_lvt l=20n nfin=1
Nsum_vgs nbias vgs_p vdd vdd pmos_lvt l=20n nfin=2
Nout_n nbias nbias vss vss nmos_lvt l=20n nfin=2
Nout_m pbias nbias vss vss nmos_lvt l=20n nfin=2
Nout_p pbias pbias vdd vdd pmos_lvt l=20n nfin=2

* decoupling against kicks from about 20 mirror gates
Cn nbias vss {100f*cscale}
Cp pbias vdd {100f*cscale}

Cw_nbias nbias vss {0.15f*wire}
Cw_pbias pbias vss {0.15f*wire}
Cw_ptat_n ptat_n vss {0.15f*wire}
Cw_ptat_p ptat_p vss {0.15f*wire}
Cw_ptat_s ptat_s vss {0.15f*wire}
Cw_ptat_st1 ptat_st1 vss {0.15f*wire}
Cw_ptat_st2 ptat_st2 vss {0.15f*wire}
Cw_ptat_sense ptat_sense vss {0.15f*wire}
Cw_vgs_a vgs_a vss {0.15f*wire}
Cw_vgs_b vgs_b vss {0.15f*wire}
Cw_vgs_p vgs_p vss {0.15f*wire}
Cw_vgs_st1 vgs_st1 vss {0.15f*wire}
Cw_vgs_st2 vgs_st2 vss {0.15f*wire}
Cw_vgs_sense vgs_sense vss {0.15f*wire}
.ends
