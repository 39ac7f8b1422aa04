* kit gate delays and gate charge, rvt, l=20n
.include header.sp

.subckt inv a y vdd fins=3
Nn y a 0 0 nmos_rvt l=20n nfin=fins
Np y a vdd vdd pmos_rvt l=20n nfin=fins
.ends

* a drives the nmos next to the output, b the one at ground
.subckt nand2 a b y vdd fins=3
Npa y a vdd vdd pmos_rvt l=20n nfin=fins
Npb y b vdd vdd pmos_rvt l=20n nfin=fins
Nna y a mid 0 nmos_rvt l=20n nfin=fins
Nnb mid b 0 0 nmos_rvt l=20n nfin=fins
.ends

.subckt pair a y vdd
Xfirst a vdd mid vdd nand2
Xsecond mid vdd y vdd nand2
.ends

.subckt invfo1 src in out vdd fins=3
Xs1 src s1 vdd inv fins=fins
Xs2 s1 in vdd inv fins=fins
Xdut in out vdd inv fins=fins
Xload out l1 vdd inv fins=fins
.ends

* the second driver also carries 3 inputs of dummy load so the edge is an fo4 edge
.subckt invfo4 src in out vdd fins=3
Xs1 src s1 vdd inv fins=fins
Xs2 s1 in vdd inv fins=fins
Xdummy in d1 vdd inv fins='3*fins'
Xdut in out vdd inv fins=fins
Xload out l1 vdd inv fins='4*fins'
.ends

vsupply vdd 0 'vdd'
vsrc src 0 pulse(0 'vdd' 20p 10p 10p 190p 400p)

* inverters
Xinv1fo1 src inv1fo1_in inv1fo1_out vdd invfo1 fins=1
Xinv2fo1 src inv2fo1_in inv2fo1_out vdd invfo1 fins=2
Xinv3fo1 src inv3fo1_in inv3fo1_out vdd invfo1 fins=3
Xinv4fo1 src inv4fo1_in inv4fo1_out vdd invfo1 fins=4
Xinv1fo4 src inv1fo4_in inv1fo4_out vdd invfo4 fins=1
Xinv2fo4 src inv2fo4_in inv2fo4_out vdd invfo4 fins=2
Xinv3fo4 src inv3fo4_in inv3fo4_out vdd invfo4 fins=3
Xinv4fo4 src inv4fo4_in inv4fo4_out vdd invfo4 fins=4

* inverters with 1 fF
Xinv1wire src inv1wire_in inv1wire_out vdd invfo1 fins=1
Xinv2wire src inv2wire_in inv2wire_out vdd invfo1 fins=2
Xinv3wire src inv3wire_in inv3wire_out vdd invfo1 fins=3
Xinv4wire src inv4wire_in inv4wire_out vdd invfo1 fins=4
cinv1wire inv1wire_out 0 '1f*cscale'
cinv2wire inv2wire_out 0 '1f*cscale'
cinv3wire inv3wire_out 0 '1f*cscale'
cinv4wire inv4wire_out 0 '1f*cscale'

* nand2 driving one nand2 input plus extra wire
.subckt nandcase src in out vdd extra=0
Xs1 src s1 vdd inv
Xs2 s1 in vdd inv
Xdut in vdd out vdd nand2
Xload out vdd l1 vdd nand2
cwire out 0 'extra*cscale'
.ends

Xnand0f src nand0f_in nand0f_out vdd nandcase extra=0
Xnand1f src nand1f_in nand1f_out vdd nandcase extra=1f
Xnand2f src nand2f_in nand2f_out vdd nandcase extra=2f

* coarse delay cell, loaded by the next cell, one nand2 input and 1 fF
Xcs1 src cs1 vdd inv
Xcs2 cs1 cell_in vdd inv
Xcell cell_in cell_out vdd pair
Xnext cell_out next_out vdd pair
Xtap cell_out vdd tap_out vdd nand2
ccell cell_out 0 '1f*cscale'

* gate charge, 4+4 fin inverter with one inverter of load, and a bare nmos
vqinv qinv 0 pwl(0 0 20p 0 40p 'vdd')
Xqinv qinv qout vdd inv fins=4
Xqload qout ql vdd inv fins=4
vqn qn 0 pwl(0 0 20p 0 40p 'vdd')
Nqn 0 qn 0 0 nmos_rvt l=20n nfin=4

.tran 0.5p 400p

.meas tran cell_rise trig v(cell_in) val='vdd/2' rise=1 targ v(cell_out) val='vdd/2' rise=1
.meas tran cell_fall trig v(cell_in) val='vdd/2' fall=1 targ v(cell_out) val='vdd/2' fall=1
.meas tran inv1fo1_fall trig v(inv1fo1_in) val='vdd/2' rise=1 targ v(inv1fo1_out) val='vdd/2' fall=1
.meas tran inv1fo1_rise trig v(inv1fo1_in) val='vdd/2' fall=1 targ v(inv1fo1_out) val='vdd/2' rise=1
.meas tran inv2fo1_fall trig v(inv2fo1_in) val='vdd/2' rise=1 targ v(inv2fo1_out) val='vdd/2' fall=1
.meas tran inv2fo1_rise trig v(inv2fo1_in) val='vdd/2' fall=1 targ v(inv2fo1_out) val='vdd/2' rise=1
.meas tran inv3fo1_fall trig v(inv3fo1_in) val='vdd/2' rise=1 targ v(inv3fo1_out) val='vdd/2' fall=1
.meas tran inv3fo1_rise trig v(inv3fo1_in) val='vdd/2' fall=1 targ v(inv3fo1_out) val='vdd/2' rise=1
.meas tran inv4fo1_fall trig v(inv4fo1_in) val='vdd/2' rise=1 targ v(inv4fo1_out) val='vdd/2' fall=1
.meas tran inv4fo1_rise trig v(inv4fo1_in) val='vdd/2' fall=1 targ v(inv4fo1_out) val='vdd/2' rise=1
.meas tran inv1fo4_fall trig v(inv1fo4_in) val='vdd/2' rise=1 targ v(inv1fo4_out) val='vdd/2' fall=1
.meas tran inv1fo4_rise trig v(inv1fo4_in) val='vdd/2' fall=1 targ v(inv1fo4_out) val='vdd/2' rise=1
.meas tran inv2fo4_fall trig v(inv2fo4_in) val='vdd/2' rise=1 targ v(inv2fo4_out) val='vdd/2' fall=1
.meas tran inv2fo4_rise trig v(inv2fo4_in) val='vdd/2' fall=1 targ v(inv2fo4_out) val='vdd/2' rise=1
.meas tran inv3fo4_fall trig v(inv3fo4_in) val='vdd/2' rise=1 targ v(inv3fo4_out) val='vdd/2' fall=1
.meas tran inv3fo4_rise trig v(inv3fo4_in) val='vdd/2' fall=1 targ v(inv3fo4_out) val='vdd/2' rise=1
.meas tran inv4fo4_fall trig v(inv4fo4_in) val='vdd/2' rise=1 targ v(inv4fo4_out) val='vdd/2' fall=1
.meas tran inv4fo4_rise trig v(inv4fo4_in) val='vdd/2' fall=1 targ v(inv4fo4_out) val='vdd/2' rise=1
.meas tran nand0f_fall trig v(nand0f_in) val='vdd/2' rise=1 targ v(nand0f_out) val='vdd/2' fall=1
.meas tran nand0f_rise trig v(nand0f_in) val='vdd/2' fall=1 targ v(nand0f_out) val='vdd/2' rise=1
.meas tran nand1f_fall trig v(nand1f_in) val='vdd/2' rise=1 targ v(nand1f_out) val='vdd/2' fall=1
.meas tran nand1f_rise trig v(nand1f_in) val='vdd/2' fall=1 targ v(nand1f_out) val='vdd/2' rise=1
.meas tran nand2f_fall trig v(nand2f_in) val='vdd/2' rise=1 targ v(nand2f_out) val='vdd/2' fall=1
.meas tran nand2f_rise trig v(nand2f_in) val='vdd/2' fall=1 targ v(nand2f_out) val='vdd/2' rise=1
.meas tran inv1wire_fall trig v(inv1wire_in) val='vdd/2' rise=1 targ v(inv1wire_out) val='vdd/2' fall=1
.meas tran inv1wire_rise trig v(inv1wire_in) val='vdd/2' fall=1 targ v(inv1wire_out) val='vdd/2' rise=1
.meas tran inv2wire_fall trig v(inv2wire_in) val='vdd/2' rise=1 targ v(inv2wire_out) val='vdd/2' fall=1
.meas tran inv2wire_rise trig v(inv2wire_in) val='vdd/2' fall=1 targ v(inv2wire_out) val='vdd/2' rise=1
.meas tran inv3wire_fall trig v(inv3wire_in) val='vdd/2' rise=1 targ v(inv3wire_out) val='vdd/2' fall=1
.meas tran inv3wire_rise trig v(inv3wire_in) val='vdd/2' fall=1 targ v(inv3wire_out) val='vdd/2' rise=1
.meas tran inv4wire_fall trig v(inv4wire_in) val='vdd/2' rise=1 targ v(inv4wire_out) val='vdd/2' fall=1
.meas tran inv4wire_rise trig v(inv4wire_in) val='vdd/2' fall=1 targ v(inv4wire_out) val='vdd/2' rise=1

.meas tran qinv_charge integ i(vqinv) from=0 to=150p
.meas tran qn_charge integ i(vqn) from=0 to=150p
.meas tran cg_inv param='-qinv_charge/vdd/8'
.meas tran cg_nmos param='-qn_charge/vdd/4'

.end
