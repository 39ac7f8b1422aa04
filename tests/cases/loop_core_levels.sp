* two levels above the leaf cells, with a comment card and continuations
.subckt half a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=2
Np y a vdd vdd pmos_rvt l=20n nfin=2
.ends half

.subckt core a b out ref vdd vss
xinner a mid vdd vss half $ inner net mid
xback mid
+ out vdd vss half
Cw_mid mid vss {0.15f*wire}
.ends core

.subckt top vdd vss a out
+ spare
XC a b out ref
+ vdd vss core
xload out vdd vss half
.ends top
