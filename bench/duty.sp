duty corrector, counter and dac from a preset code
.include header.sp
.include cells.sp
.include duty_params.sp
.options method=trap abstol=1e-10

Vdd vdd 0 {vdd}
Vss vss 0 0

.include duty_path.sp

* counter and divider in the logic, co-simulated
aread [clk cmp_high] [d_clk d_cmp_high] to_logic
actl [d_clk d_cmp_high] [d_pump_eq d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_cmp_clk d_cmp_az] ctl
adrive [d_pump_eq d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_cmp_clk d_cmp_az]
+ [pump_eq dac5 dac4 dac3 dac2 dac1 dac0 cmp_clk cmp_az] from_logic
* the logic answers 3 ps after its inputs, more than the largest time step, because with 1 ps an output
* fell inside a step already taken and the Icarus shim reported a time reversal
.model ctl d_cosim simulation="ivlng" sim_args=["ctl"] delay=3e-12
.include bridges.sp
Cw_cmp_az cmp_az vss {1f*wire}

.save v(dqs) v(vp) v(vn) v(cmp_clk) v(dac5) v(dac0)
.tran 1p {tstop} 0 2.5p uic
.control
.include mismatch.inc
run
set wr_singlescale
set wr_vecnames
wrdata duty.dat v(dqs) v(vp) v(vn)
let tstop_reached = time[length(time)-1]
print tstop_reached
.endc
.end
