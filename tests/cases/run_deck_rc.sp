run_deck test: an RC step whose 50% time is ln(2) R C
.include header.sp
.include cells.sp
.include levels.sp
Vin in 0 pulse(0 {vdd} 10p 1p 1p 1n 2n)
xrc in out rc_cell
.tran 1p 500p
.meas tran t_half when v(out)={vdd/2} rise=1
.end
