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

* delay s0 into the decode until s1 and s2 have rippled. the ripple passes
* through the count 4 pattern on its way to counts 6 and 0, and ld pulsed there.
Ns0d1 s0_slow_n s0 vdd vdd pmos_rvt l=20n nfin=1
Ns0d2 s0_slow_n s0 vss vss nmos_rvt l=20n nfin=1
Cs0 s0_slow_n vss {4f*cscale} $ delay above two stage delays
Ns0d3 s0_late s0_slow_n vdd vdd pmos_rvt l=20n nfin=1
Ns0d4 s0_late s0_slow_n vss vss nmos_rvt l=20n nfin=1

* count 4 is s0 s1 high and s2 low
Ns2b1 s2_n s2 vdd vdd pmos_rvt l=20n nfin=1
Ns2b2 s2_n s2 vss vss nmos_rvt l=20n nfin=1
Nd1 ld_n s0_late vdd vdd pmos_rvt l=20n nfin=1
Nd2 ld_n s1 vdd vdd pmos_rvt l=20n nfin=1
Nd3 ld_n s2_n vdd vdd pmos_rvt l=20n nfin=1
Nd4 ld_n s2_n dmid vss nmos_rvt l=20n nfin=3 $ stack of three
Nd5 dmid s1 dlow vss nmos_rvt l=20n nfin=3
Nd6 dlow s0_late vss vss nmos_rvt l=20n nfin=3
Nld1 ld ld_n vdd vdd pmos_rvt l=20n nfin=2 $ mux select in pd
Nld2 ld ld_n vss vss nmos_rvt l=20n nfin=2

* lclk rises as s2 rises, at the wrap from 7 to 0
Nlc1 lclk_n s2 vdd vdd pmos_rvt l=20n nfin=1
Nlc2 lclk_n s2 vss vss nmos_rvt l=20n nfin=1
Nlc3 lclk lclk_n vdd vdd pmos_rvt l=20n nfin=4 $ logic clock tree input
Nlc4 lclk lclk_n vss vss nmos_rvt l=20n nfin=4

Cw_s0 s0 vss {0.15f*wire}
Cw_s1 s1 vss {0.15f*wire}
Cw_s2 s2 vss {0.15f*wire}
Cw_s0_slow_n s0_slow_n vss {0.15f*wire}
Cw_s0_late s0_late vss {0.15f*wire}
Cw_s2_n s2_n vss {0.15f*wire}
Cw_ld_n ld_n vss {0.15f*wire}
Cw_dmid dmid vss {0.15f*wire}
Cw_dlow dlow vss {0.15f*wire}
Cw_lclk_n lclk_n vss {0.15f*wire}
Cw_ld ld vss {0.15f*wire}
Cw_lclk lclk vss {1f*wire} $ route to the logic
.ends
