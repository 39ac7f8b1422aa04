.subckt obuf in out vdd vss

* taper of about three into 50 ff
Nbuf1p mid1 in vdd vdd pmos_rvt l=20n nfin=2 $ small input load
Nbuf1n mid1 in vss vss nmos_rvt l=20n nfin=2
Nbuf2p mid2 mid1 vdd vdd pmos_rvt l=20n nfin=6
Nbuf2n mid2 mid1 vss vss nmos_rvt l=20n nfin=6
Nbuf3p mid3 mid2 vdd vdd pmos_rvt l=20n nfin=20
Nbuf3n mid3 mid2 vss vss nmos_rvt l=20n nfin=16
Nbuf4p out mid3 vdd vdd pmos_rvt l=20n nfin=60 $ p wider for equal edges, under 30 ps at ss
Nbuf4n out mid3 vss vss nmos_rvt l=20n nfin=48 $ 20 to 80% edge into 50 ff

Cw_in in vss {0.15f*wire}
Cw_mid1 mid1 vss {0.15f*wire}
Cw_mid2 mid2 vss {0.15f*wire}
Cw_mid3 mid3 vss {0.15f*wire}
Cw_out out vss {1f*wire} $ runs to the pad
.ends obuf
