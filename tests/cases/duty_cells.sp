* two levels, a repeated instance and a continuation line
.subckt leaf a b vdd vss
Nup b a vdd vdd pmos_rvt l=20n nfin=4 $ four fins
Ndown b a vss vss
+ nmos_rvt l=20n nfin=1
Cw_b b vss {0.15f*wire}
.ends leaf

.subckt pair in out vdd vss
xfirst in mid vdd vss leaf
xsecond mid out vdd vss leaf
Nkeep mid out vss vss nmos_lvt l=20n nfin=2
.ends pair
