rc step stopped on a condition (a known answer for bench/ngrun run)
V1 in 0 pulse(0 1 0.1n 10p 10p 5n 10n)
R1 in out 1k
B1 out 0 I=v(nowhere)
C1 out 0 1p
.tran 1p 5n
.control
stop when v(out) > 0.5
run
let tstop_reached = time[length(time)-1]
print tstop_reached
.endc
.end
