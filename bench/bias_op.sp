bias operating point
.include header.sp
.include cells.sp
Vdd vdd 0 {vdd}
Vss vss 0 0
xbias nbias pbias vdd vss bias
.control
op
let nbias_v = v(nbias)
print nbias_v
let pbias_v = v(pbias)
print pbias_v
wrnodev bias.ic
.endc
.end
