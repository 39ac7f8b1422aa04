.subckt pi_leg ev od th mix vdd vss
* select complement, static
Np1 thb th vdd vdd pmos_rvt l=20n nfin=1
Nn1 thb th vss vss nmos_rvt l=20n nfin=1
Cw_thb thb vss {0.15f*wire}

* even branch, on while th is low
* one fin a device, sixteen legs share the mixing node
Np2 evp ev vdd vdd pmos_rvt l=20n nfin=1
Np3 mix th evp vdd pmos_rvt l=20n nfin=1
Nn2 mix thb evn vss nmos_rvt l=20n nfin=1
Nn3 evn ev vss vss nmos_rvt l=20n nfin=1
Cw_evp evp vss {0.15f*wire}
Cw_evn evn vss {0.15f*wire}

* odd branch, on while th is high
Np4 odp od vdd vdd pmos_rvt l=20n nfin=1
Np5 mix thb odp vdd pmos_rvt l=20n nfin=1
Nn4 mix th odn vss nmos_rvt l=20n nfin=1
Nn5 odn od vss vss nmos_rvt l=20n nfin=1
Cw_odp odp vss {0.15f*wire}
Cw_odn odn vss {0.15f*wire}
.ends

.subckt pi ev od th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11
+ th12 th13 th14 th15 out vdd vss

* sixteen legs on the mixing node
Xleg0 ev od th0 mix vdd vss pi_leg
Xleg1 ev od th1 mix vdd vss pi_leg
Xleg2 ev od th2 mix vdd vss pi_leg
Xleg3 ev od th3 mix vdd vss pi_leg
Xleg4 ev od th4 mix vdd vss pi_leg
Xleg5 ev od th5 mix vdd vss pi_leg
Xleg6 ev od th6 mix vdd vss pi_leg
Xleg7 ev od th7 mix vdd vss pi_leg
Xleg8 ev od th8 mix vdd vss pi_leg
Xleg9 ev od th9 mix vdd vss pi_leg
Xleg10 ev od th10 mix vdd vss pi_leg
Xleg11 ev od th11 mix vdd vss pi_leg
Xleg12 ev od th12 mix vdd vss pi_leg
Xleg13 ev od th13 mix vdd vss pi_leg
Xleg14 ev od th14 mix vdd vss pi_leg
Xleg15 ev od th15 mix vdd vss pi_leg
Cw_mix mix vss {0.15f*wire}

* output inverter
Np1 out mix vdd vdd pmos_rvt l=20n nfin=3 $ duty adjuster input, 4 fins
Nn1 out mix vss vss nmos_rvt l=20n nfin=3 $ equal edges with np1
Cw_out out vss {0.15f*wire}
.ends
