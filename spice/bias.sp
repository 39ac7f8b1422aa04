.subckt bias nbias pbias vdd vss

* core
Np1 nbias pbias vdd vdd pmos_lvt l=20n nfin=2
Nn1 nbias nbias vss vss nmos_lvt l=20n nfin=2
Np2 pbias pbias vdd vdd pmos_lvt l=20n nfin=2
Nn2 pbias nbias source vss nmos_lvt l=20n nfin=8
Rs source vss {12k*rscale}

* start-up
Nsp1 sense_top nbias vdd vdd pmos_rvt l=20n nfin=1
Nsp2 sense_mid nbias sense_top vdd pmos_rvt l=20n nfin=1
Nsp3 sense nbias sense_mid vdd pmos_rvt l=20n nfin=1
Nsn sense nbias vss vss nmos_lvt l=20n nfin=4
Nkick pbias sense vss vss nmos_rvt l=20n nfin=1

* decoupling
Cn nbias vss {100f*cscale}
Cp pbias vdd {100f*cscale}

Cw_nbias nbias vss {1f*wire}
Cw_pbias pbias vss {1f*wire}
Cw_source source vss {0.15f*wire}
Cw_sense sense vss {0.15f*wire}
Cw_sense_mid sense_mid vss {0.15f*wire}
Cw_sense_top sense_top vss {0.15f*wire}
.ends
