.subckt dcc_dac d0 d1 d2 d3 d4 d5 iout nbias vdd vss

* unit current, 2/13 of a bias fin
Nref1 pref nbias vss vss nmos_lvt l=20n nfin=2
Nref2 pref pref vdd vdd pmos_lvt l=20n nfin=13 $ sets the unit for a 4.2 ps step
Nref3 nref pref vdd vdd pmos_lvt l=20n nfin=4
Nref4 nref nref vss vss nmos_lvt l=20n nfin=4 $ four units wide, to lower the impedance of nref

* one switch and one source a bit, 2^k fins
* a device of 2^k fins has the threshold spread of 2^k unit devices
Nsw0 iout d0 mid0 vss nmos_rvt l=20n nfin=1
Ncs0 mid0 nref vss vss nmos_lvt l=20n nfin=1
Nsw1 iout d1 mid1 vss nmos_rvt l=20n nfin=2
Ncs1 mid1 nref vss vss nmos_lvt l=20n nfin=2
Nsw2 iout d2 mid2 vss nmos_rvt l=20n nfin=4
Ncs2 mid2 nref vss vss nmos_lvt l=20n nfin=4
Nsw3 iout d3 mid3 vss nmos_rvt l=20n nfin=8
Ncs3 mid3 nref vss vss nmos_lvt l=20n nfin=8
Nsw4 iout d4 mid4 vss nmos_rvt l=20n nfin=16
Ncs4 mid4 nref vss vss nmos_lvt l=20n nfin=16
Nsw5 iout d5 mid5 vss nmos_rvt l=20n nfin=32
Ncs5 mid5 nref vss vss nmos_lvt l=20n nfin=32

Cw_pref pref vss {0.15f*wire}
Cw_nref nref vss {1f*wire} $ runs along all six bits
Cw_iout iout vss {1f*wire} $ runs along all six bits
Cw_mid0 mid0 vss {0.15f*wire}
Cw_mid1 mid1 vss {0.15f*wire}
Cw_mid2 mid2 vss {0.15f*wire}
Cw_mid3 mid3 vss {0.15f*wire}
Cw_mid4 mid4 vss {0.15f*wire}
Cw_mid5 mid5 vss {0.15f*wire}
Cw_d0 d0 vss {0.15f*wire}
Cw_d1 d1 vss {0.15f*wire}
Cw_d2 d2 vss {0.15f*wire}
Cw_d3 d3 vss {0.15f*wire}
Cw_d4 d4 vss {0.15f*wire}
Cw_d5 d5 vss {0.15f*wire}
.ends dcc_dac
