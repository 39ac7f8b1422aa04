yosys -import

# stock asap7 libraries of the flow, rvt, typical corner
set lib_dir $::env(FLOW_HOME)/platforms/asap7/lib/NLDM
set seq_lib $lib_dir/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib
set libs [list \
    $lib_dir/asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz \
    $lib_dir/asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz \
    $lib_dir/asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz \
    $lib_dir/asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz \
    $seq_lib]

# the flow's dont_use list
set dont_use {}
foreach pattern {*x1p*_ASAP7* *xp*_ASAP7* SDF* ICG*} {
    lappend dont_use -dont_use $pattern
}

foreach lib $libs {
    read_liberty -lib $lib
}
read_slang $::env(POWER_RTL) --top dll_ctrl
hierarchy -check -top dll_ctrl
synth -top dll_ctrl -flatten

dfflibmap -liberty $seq_lib {*}$dont_use
set liberty_args {}
foreach lib $libs {
    lappend liberty_args -liberty $lib
}
abc {*}$liberty_args {*}$dont_use
opt_clean -purge

# a buffer on each clock input stands in for the clock tree. without it the clock pins hang on a
# port, whose net OpenSTA leaves out of the switching power. the liberty flops carry no
# clkbuf_sink on their clock pins, so it is set here
setattr -set clkbuf_sink 1 =DFF*_ASAP7_75t_R/w:CLK
clkbufmap -inpad BUFx12f_ASAP7_75t_R Y:A
hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L
setundef -zero
opt_clean -purge
check -assert
stat {*}$liberty_args
write_verilog -noattr -noexpr -nodec $::env(POWER_NETLIST)
