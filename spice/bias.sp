.subckt bias nbias pbias vdd vss

* vsg over r core
* the resistor carries the vsg of a four-device stack at low density, so an offset moves the
* current by dvt/vsg and the stack averages the offsets of its devices
Rcore vdd core_vgs {13.3k*rscale}
Nvgs_1 vgs_1 core_vgs vdd vdd pmos_lvt l=20n nfin=16
Nvgs_2 vgs_2 core_vgs vgs_1 vdd pmos_lvt l=20n nfin=16
Nvgs_3 vgs_3 core_vgs vgs_2 vdd pmos_lvt l=20n nfin=16
Nvgs_4 core_drive core_vgs vgs_3 vdd pmos_lvt l=20n nfin=16
Nfollow follower core_drive core_vgs vdd pmos_slvt l=20n nfin=180

* follower on a diode of its own
* slvt at low vgs, so that the follower keeps 100 mv of drain at ss, -40 c, 0.665 v. the diode and
* its copies have source resistors, so an offset reaches a copy as dvt/(i*r + n*ut) and not as gm/id*dvt
Ndiode_1 diode_1 follower follower_s vss nmos_slvt l=20n nfin=160
Ndiode_2 diode_2 follower diode_1 vss nmos_slvt l=20n nfin=160
Ndiode_3 diode_3 follower diode_2 vss nmos_slvt l=20n nfin=160
Ndiode_4 follower follower diode_3 vss nmos_slvt l=20n nfin=160
Rfollow follower_s vss {1.25k*rscale}
Nfeed core_drive follower feed_s vss nmos_slvt l=20n nfin=80
Rfeed feed_s vss {15.7k*rscale}

* nbias
* the copies run at about a fifth of the diode's density, and the n*ut*ln(5) this adds to their
* resistors cancels the fall of vsg with temperature and holds nbias at 0.295 / 0.284 / 0.305 v
* at tt / ss / ff. the output diode's offset reaches every nbias mirror in full, so it is a stack
* of 17 at low current
Nncopy_1 ncopy_1 follower ncopy_s vss nmos_slvt l=20n nfin=360
Nncopy_2 ncopy_2 follower ncopy_1 vss nmos_slvt l=20n nfin=360
Nncopy_3 ncopy_3 follower ncopy_2 vss nmos_slvt l=20n nfin=360
Nncopy_4 nturn follower ncopy_3 vss nmos_slvt l=20n nfin=360
Rncopy ncopy_s vss {8.62k*rscale}
Rnturn vdd nturn_s {25.8k*rscale}
Nnturn_1 nturn_1 nturn nturn_s vdd pmos_lvt l=20n nfin=96
Nnturn_2 nturn nturn nturn_1 vdd pmos_lvt l=20n nfin=96
Rnsource vdd nsource_s {19.1k*rscale}
Nnsource_1 nsource_1 nturn nsource_s vdd pmos_lvt l=20n nfin=130
Nnsource_2 nbias nturn nsource_1 vdd pmos_lvt l=20n nfin=130
Nnbias_1 nbias_1 nbias vss vss nmos_lvt l=20n nfin=94
Nnbias_2 nbias_2 nbias nbias_1 vss nmos_lvt l=20n nfin=94
Nnbias_3 nbias_3 nbias nbias_2 vss nmos_lvt l=20n nfin=94
Nnbias_4 nbias_4 nbias nbias_3 vss nmos_lvt l=20n nfin=94
Nnbias_5 nbias_5 nbias nbias_4 vss nmos_lvt l=20n nfin=94
Nnbias_6 nbias_6 nbias nbias_5 vss nmos_lvt l=20n nfin=94
Nnbias_7 nbias_7 nbias nbias_6 vss nmos_lvt l=20n nfin=94
Nnbias_8 nbias_8 nbias nbias_7 vss nmos_lvt l=20n nfin=94
Nnbias_9 nbias_9 nbias nbias_8 vss nmos_lvt l=20n nfin=94
Nnbias_10 nbias_10 nbias nbias_9 vss nmos_lvt l=20n nfin=94
Nnbias_11 nbias_11 nbias nbias_10 vss nmos_lvt l=20n nfin=94
Nnbias_12 nbias_12 nbias nbias_11 vss nmos_lvt l=20n nfin=94
Nnbias_13 nbias_13 nbias nbias_12 vss nmos_lvt l=20n nfin=94
Nnbias_14 nbias_14 nbias nbias_13 vss nmos_lvt l=20n nfin=94
Nnbias_15 nbias_15 nbias nbias_14 vss nmos_lvt l=20n nfin=94
Nnbias_16 nbias_16 nbias nbias_15 vss nmos_lvt l=20n nfin=94
Nnbias_17 nbias nbias nbias_16 vss nmos_lvt l=20n nfin=94

* pbias
Npcopy_1 pcopy_1 follower pcopy_s vss nmos_slvt l=20n nfin=360
Npcopy_2 pcopy_2 follower pcopy_1 vss nmos_slvt l=20n nfin=360
Npcopy_3 pcopy_3 follower pcopy_2 vss nmos_slvt l=20n nfin=360
Npcopy_4 pbias follower pcopy_3 vss nmos_slvt l=20n nfin=360
Rpcopy pcopy_s vss {8.62k*rscale}
Npbias_1 pbias_1 pbias vdd vdd pmos_lvt l=20n nfin=60
Npbias_2 pbias_2 pbias pbias_1 vdd pmos_lvt l=20n nfin=60
Npbias_3 pbias_3 pbias pbias_2 vdd pmos_lvt l=20n nfin=60
Npbias_4 pbias_4 pbias pbias_3 vdd pmos_lvt l=20n nfin=60
Npbias_5 pbias_5 pbias pbias_4 vdd pmos_lvt l=20n nfin=60
Npbias_6 pbias_6 pbias pbias_5 vdd pmos_lvt l=20n nfin=60
Npbias_7 pbias_7 pbias pbias_6 vdd pmos_lvt l=20n nfin=60
Npbias_8 pbias_8 pbias pbias_7 vdd pmos_lvt l=20n nfin=60
Npbias_9 pbias_9 pbias pbias_8 vdd pmos_lvt l=20n nfin=60
Npbias_10 pbias_10 pbias pbias_9 vdd pmos_lvt l=20n nfin=60
Npbias_11 pbias_11 pbias pbias_10 vdd pmos_lvt l=20n nfin=60
Npbias_12 pbias_12 pbias pbias_11 vdd pmos_lvt l=20n nfin=60
Npbias_13 pbias_13 pbias pbias_12 vdd pmos_lvt l=20n nfin=60
Npbias_14 pbias_14 pbias pbias_13 vdd pmos_lvt l=20n nfin=60
Npbias_15 pbias pbias pbias_14 vdd pmos_lvt l=20n nfin=60

* start-up
* the kick sits beside the follower, so it only adds current to the resistor. the sense watches
* nbias, so the kick holds until the output is up and not only the core
Nstart1 start_1 nbias vdd vdd pmos_rvt l=20n nfin=1
Nstart2 start_2 nbias start_1 vdd pmos_rvt l=20n nfin=1
Nstart3 start_sense nbias start_2 vdd pmos_rvt l=20n nfin=1
Nstart4 start_sense nbias vss vss nmos_slvt l=20n nfin=4
Nkick core_vgs start_sense follower vss nmos_lvt l=20n nfin=2

* decoupling against kicks from about 20 mirror gates
Cn nbias vss {100f*cscale}
Cp pbias vdd {100f*cscale}

Cw_nbias nbias vss {0.15f*wire}
Cw_pbias pbias vss {0.15f*wire}
Cw_core_vgs core_vgs vss {0.15f*wire}
Cw_core_drive core_drive vss {0.15f*wire}
Cw_follower follower vss {0.15f*wire}
Cw_follower_s follower_s vss {0.15f*wire}
Cw_feed_s feed_s vss {0.15f*wire}
Cw_ncopy_s ncopy_s vss {0.15f*wire}
Cw_nturn nturn vss {0.15f*wire}
Cw_nturn_s nturn_s vss {0.15f*wire}
Cw_nsource_s nsource_s vss {0.15f*wire}
Cw_pcopy_s pcopy_s vss {0.15f*wire}
Cw_start_1 start_1 vss {0.15f*wire}
Cw_start_2 start_2 vss {0.15f*wire}
Cw_start_sense start_sense vss {0.15f*wire}
Cw_vgs_1 vgs_1 vss {0.15f*wire}
Cw_vgs_2 vgs_2 vss {0.15f*wire}
Cw_vgs_3 vgs_3 vss {0.15f*wire}
Cw_diode_1 diode_1 vss {0.15f*wire}
Cw_diode_2 diode_2 vss {0.15f*wire}
Cw_diode_3 diode_3 vss {0.15f*wire}
Cw_ncopy_1 ncopy_1 vss {0.15f*wire}
Cw_ncopy_2 ncopy_2 vss {0.15f*wire}
Cw_ncopy_3 ncopy_3 vss {0.15f*wire}
Cw_nturn_1 nturn_1 vss {0.15f*wire}
Cw_nsource_1 nsource_1 vss {0.15f*wire}
Cw_nbias_1 nbias_1 vss {0.15f*wire}
Cw_nbias_2 nbias_2 vss {0.15f*wire}
Cw_nbias_3 nbias_3 vss {0.15f*wire}
Cw_nbias_4 nbias_4 vss {0.15f*wire}
Cw_nbias_5 nbias_5 vss {0.15f*wire}
Cw_nbias_6 nbias_6 vss {0.15f*wire}
Cw_nbias_7 nbias_7 vss {0.15f*wire}
Cw_nbias_8 nbias_8 vss {0.15f*wire}
Cw_nbias_9 nbias_9 vss {0.15f*wire}
Cw_nbias_10 nbias_10 vss {0.15f*wire}
Cw_nbias_11 nbias_11 vss {0.15f*wire}
Cw_nbias_12 nbias_12 vss {0.15f*wire}
Cw_nbias_13 nbias_13 vss {0.15f*wire}
Cw_nbias_14 nbias_14 vss {0.15f*wire}
Cw_nbias_15 nbias_15 vss {0.15f*wire}
Cw_nbias_16 nbias_16 vss {0.15f*wire}
Cw_pcopy_1 pcopy_1 vss {0.15f*wire}
Cw_pcopy_2 pcopy_2 vss {0.15f*wire}
Cw_pcopy_3 pcopy_3 vss {0.15f*wire}
Cw_pbias_1 pbias_1 vss {0.15f*wire}
Cw_pbias_2 pbias_2 vss {0.15f*wire}
Cw_pbias_3 pbias_3 vss {0.15f*wire}
Cw_pbias_4 pbias_4 vss {0.15f*wire}
Cw_pbias_5 pbias_5 vss {0.15f*wire}
Cw_pbias_6 pbias_6 vss {0.15f*wire}
Cw_pbias_7 pbias_7 vss {0.15f*wire}
Cw_pbias_8 pbias_8 vss {0.15f*wire}
Cw_pbias_9 pbias_9 vss {0.15f*wire}
Cw_pbias_10 pbias_10 vss {0.15f*wire}
Cw_pbias_11 pbias_11 vss {0.15f*wire}
Cw_pbias_12 pbias_12 vss {0.15f*wire}
Cw_pbias_13 pbias_13 vss {0.15f*wire}
Cw_pbias_14 pbias_14 vss {0.15f*wire}
.ends
