whole deck with the core below the top cell
.include loop_core_levels.sp
Vdd vdd 0 0.7
Vpin pin_src 0 pulse(0.2 0.5 20p 40p 40p 272p 625p)
Rpin pin_src pin_w 50
xtop vdd 0 pin_w q spare_w top
.end
