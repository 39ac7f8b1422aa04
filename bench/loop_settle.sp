loop settling run, behavioural line and divider
.include header.sp
.include cells.sp
.include levels.sp
.include loop_params.sp
.options method=trap abstol=1e-10

Vdd vdd 0 {vdd}

* pins, 50 ohm source, 40 ps edges
Vckp ckp_src 0 pulse({vcm-vsw/2} {vcm+vsw/2} {tstart} 40p 40p {0.5/fin-40p} {1/fin})
Vckn ckn_src 0 pulse({vcm+vsw/2} {vcm-vsw/2} {tstart} 40p 40p {0.5/fin-40p} {1/fin})
Rckp ckp_src ckp 50
Rckn ckn_src ckn 50

xcore ckp ckn dqs ref ld line_in line_out inv gate_en pump_eq
+ dac0 dac1 dac2 dac3 dac4 dac5 cmp_clk cmp_az gate_stby frozen pd_late cmp_high vdd vss dll_core
Vss vss 0 0

* the line's input stage as the gate's load, as in the IP: the first coarse cell with the next one behind
* it, and the even selector's leaf of tap 0, not selected
xload_cell1 line_in load_t1 vdd vdd vss dcell
xload_cell2 load_t1 load_t2 vdd vdd vss dcell
xload_leaf line_in vss load_leaf vdd vss tapsel_leaf

* the divider's first stage as ref's load, as in the IP: without it ref rose 0.84 ps faster (20 to 80%)
* and ref to dqs ran 0.4 to 0.5 ps faster than in the whole IP at tt, 1.6 GHz. It divides by two on its own
xload_div ref load_s0 vdd vss div8_tspc

* line and divider stand-ins and the logic, co-simulated
aread [ref line_in pd_late cmp_high] [d_ref d_line_in d_pd_late d_cmp_high] to_logic
actl [d_ref d_line_in d_pd_late d_cmp_high]
+ [d_line_out d_ld d_inv d_gate_en d_pump_eq d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_cmp_clk
+ d_cmp_az d_gate_stby d_frozen d_done] ctl
aline [d_line_out] [line_out] from_line
adrive [d_ld d_inv d_gate_en d_pump_eq d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_cmp_clk d_cmp_az
+ d_gate_stby d_frozen] [ld inv gate_en pump_eq dac5 dac4 dac3 dac2 dac1 dac0 cmp_clk cmp_az gate_stby
+ frozen] from_logic
.model ctl d_cosim simulation="ivlng" sim_args=["ctl"] delay=1e-12
.include bridges.sp

* end of the settling run: done from the logic, and a grid whose 1 ps ramps end exactly on every eighth
* input period, where the divider is at count 7. A bridge ramp sets no breakpoint at its end, so done alone
* stopped the run up to one time step late. Neither drives anything
astop [d_done] [done] to_stop
.model to_stop dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
Vgrid grid 0 pulse(0 1 {8/fin-1p} 1p 1p {4/fin} {8/fin})
Rgrid grid 0 1k

.save v(ckp) v(ckn) v(dqs) v(ref) v(line_in) v(xcore.fb) v(xcore.vp) v(xcore.vn) v(line_out) v(pd_late) v(cmp_clk) v(done) v(grid)
.tran 1p {tstop} uic
.control
stop when v(done) > 0.99 when v(grid) > 0.99
run
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(ckp) v(ckn) v(dqs) v(ref) v(line_in) v(xcore.fb) v(xcore.vp) v(xcore.vn) v(line_out) v(pd_late)
let tstop_reached = time[length(time)-1]
print tstop_reached
wrnodev settle_end.ic
.endc
.end
