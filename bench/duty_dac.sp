duty corrector pulse width at a few dac codes, pump equalised
.include header.sp
.include cells.sp
.include duty_params.sp
.options method=trap abstol=1e-10

Vdd vdd 0 {vdd}
Vss vss 0 0

.include duty_path.sp

* logic stand-ins, with the comparator auto-zeroed against the equalised pump for the whole sweep
* so that the closed run starts with its offset stored, as after the sync step
Veq pump_eq 0 {vdd}
Vclk cmp_clk 0 0
Vaz cmp_az 0 {vdd}
.include duty_codes.sp

.save v(dqs) v(dac0) v(dac5)
.tran 1p {tstop} 0 2.5p uic
.control
.include mismatch.inc
run
set wr_singlescale
set wr_vecnames
wrdata sweep.dat v(dqs)
wrnodev sweep_end.ic
let tstop_reached = time[length(time)-1]
print tstop_reached
.endc
.end
