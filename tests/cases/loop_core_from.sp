settling deck with the core alone
.include loop_core_levels.sp
Vdd vdd 0 0.7
Vpin pin_src 0 pulse(0.2 0.5 20p 40p 40p 272p 625p)
Rpin pin_src pin 50
xcore pin nb dq rf vdd 0 core
.control
run
.endc
.end
