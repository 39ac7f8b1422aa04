.subckt leaf a b vdd vss
Nup b a vdd vdd pmos_rvt l=20n
.ends leaf
