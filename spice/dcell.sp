.subckt dcell in out en vdd vss
* first nand, in and en
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2 $ drives one gate and a local net
Np2 mid en vdd vdd pmos_lvt l=20n nfin=2 $ matches np1
Nn1 mid in stack1 vss nmos_lvt l=20n nfin=3 $ series pair, sets cell rise
Nn2 stack1 en vss vss nmos_lvt l=20n nfin=3 $ matches nn1
Cw_mid mid vss {0.15f*wire}
Cw_stack1 stack1 vss {0.15f*wire}

* second nand into the tap wire, spare input on en
Np3 out mid vdd vdd pmos_lvt l=20n nfin=5 $ tap wire, next cell and selector
Np4 out en vdd vdd pmos_lvt l=20n nfin=5 $ matches np3
Nn3 out mid stack2 vss nmos_lvt l=20n nfin=7 $ series pair, rise and fall matched
Nn4 stack2 en vss vss nmos_lvt l=20n nfin=7 $ matches nn3
Cw_out out vss {1f*wire}
Cw_stack2 stack2 vss {0.15f*wire}
.ends
