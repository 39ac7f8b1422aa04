run_deck test: the RC step of run_deck_rc.sp whose transient a stop ends at 100 ps of its 500 ps
.include header.sp
.include cells.sp
.include levels.sp
Vin in 0 pulse(0 {vdd} 10p 1p 1p 1n 2n)
xrc in out rc_cell
.control
stop when time > 100p
tran 1p 500p
.endc
.end
