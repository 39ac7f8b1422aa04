* stand-in for dcc_cmp in the test of its testbench: it decides on the rising clk edge, with dec high for
* sign * (vp - vn - offset) above 0, and holds dec at vdd/2 for sign 0. lat_p, lat_n, pre_p and pre_n are
* read by the testbench and are only loads here
.subckt dcc_cmp vp vn clk az dec vdd vss params: offset=0 sign=1
Rdelay clk clk_late 1k
Cdelay clk_late vss 20f
Bsample sample vss v=(v(clk) > v(vdd)/2 && v(clk_late) < v(vdd)/2) ? 1 : 0
Bnext next vss v=(sign == 0) ? v(vdd)/2 : ((sign*(v(vp) - v(vn) - offset) > 0) ? v(vdd) : 0)
Ssample next held sample vss sample_switch
.model sample_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e12)
Chold held vss 100f
Bdec dec vss v=v(held)
Rpre_p pre_p vss 1meg
Rpre_n pre_n vss 1meg
Rlat_p lat_p vss 1meg
Rlat_n lat_n vss 1meg
.ends
