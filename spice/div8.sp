.subckt div8_tspc clk q vdd vss

* input stage, follows q while clk is low
Nx1 pull q vdd vdd pmos_rvt l=20n nfin=2 $ two pmos in series
Nx2 x clk pull vdd pmos_rvt l=20n nfin=2
Nx3 x q vss vss nmos_rvt l=20n nfin=1

* precharged stage
Ny1 y clk vdd vdd pmos_rvt l=20n nfin=1 $ precharge only
Ny2 y x foot vss nmos_rvt l=20n nfin=2
Ny3 foot clk vss vss nmos_rvt l=20n nfin=2

* output stage
Nq1 q y vdd vdd pmos_rvt l=20n nfin=2 $ drives next clock and decode
Nq2 q clk qfoot vss nmos_rvt l=20n nfin=2
Nq3 qfoot y vss vss nmos_rvt l=20n nfin=2

Cw_pull pull vss {0.15f*wire}
Cw_x x vss {0.15f*wire}
Cw_y y vss {0.15f*wire}
Cw_foot foot vss {0.15f*wire}
Cw_qfoot qfoot vss {0.15f*wire}
.ends

.subckt div8 clk lclk ld vdd vss

* ripple count, bit k is the complement of stage k
Xs0 clk s0 vdd vss div8_tspc
Xs1 s0 s1 vdd vss div8_tspc
Xs2 s1 s2 vdd vss div8_tspc

* count 4 is s0 s1 high and s2 low
Ns2b1 s2b s2 vdd vdd pmos_rvt l=20n nfin=1
Ns2b2 s2b s2 vss vss nmos_rvt l=20n nfin=1
Nd1 ldb s0 vdd vdd pmos_rvt l=20n nfin=1
Nd2 ldb s1 vdd vdd pmos_rvt l=20n nfin=1
Nd3 ldb s2b vdd vdd pmos_rvt l=20n nfin=1
Nd4 ldb s2b dmid vss nmos_rvt l=20n nfin=3 $ stack of three
Nd5 dmid s1 dlow vss nmos_rvt l=20n nfin=3
Nd6 dlow s0 vss vss nmos_rvt l=20n nfin=3
Nld1 ld ldb vdd vdd pmos_rvt l=20n nfin=2 $ mux select in pd
Nld2 ld ldb vss vss nmos_rvt l=20n nfin=2

* lclk rises as s2 rises, at the wrap from 7 to 0
Nlc1 lclkb s2 vdd vdd pmos_rvt l=20n nfin=1
Nlc2 lclkb s2 vss vss nmos_rvt l=20n nfin=1
Nlc3 lclk lclkb vdd vdd pmos_rvt l=20n nfin=4 $ logic clock tree input
Nlc4 lclk lclkb vss vss nmos_rvt l=20n nfin=4

Cw_s0 s0 vss {0.15f*wire}
Cw_s1 s1 vss {0.15f*wire}
Cw_s2 s2 vss {0.15f*wire}
Cw_s2b s2b vss {0.15f*wire}
Cw_ldb ldb vss {0.15f*wire}
Cw_dmid dmid vss {0.15f*wire}
Cw_dlow dlow vss {0.15f*wire}
Cw_lclkb lclkb vss {0.15f*wire}
Cw_ld ld vss {0.15f*wire}
Cw_lclk lclk vss {1f*wire} $ route to the logic
.ends
