div8 count, ld window and lclk delay
.include header.sp
.include cells.sp

.param freq=1.0e9
Vdd vdd 0 {vdd}
Vss vss 0 0

* ref through the receiver output stage
Vsrc src 0 pulse(0 {vdd} 0.2n 40p 40p {0.5/freq-40p} {1/freq})
Rsrc src src_r 50
Np1 refd src_r vdd vdd pmos_rvt l=20n nfin=2
Nn1 refd src_r vss vss nmos_rvt l=20n nfin=2
Np2 ref refd vdd vdd pmos_rvt l=20n nfin=5
Nn2 ref refd vss vss nmos_rvt l=20n nfin=5
Cw_refd refd vss {0.15f*wire}
Cw_ref ref vss {1f*wire}

* pd and gate inputs on ref
Np3 refload ref vdd vdd pmos_rvt l=20n nfin=6
Nn3 refload ref vss vss nmos_rvt l=20n nfin=6

Xdut ref lclk ld vdd vss div8

* logic clock input and pd load mux
Np4 lclkload lclk vdd vdd pmos_rvt l=20n nfin=3
Nn4 lclkload lclk vss vss nmos_rvt l=20n nfin=3
Np5 ldload ld vdd vdd pmos_rvt l=20n nfin=2
Nn5 ldload ld vss vss nmos_rvt l=20n nfin=2

.options method=trap
.control
foreach f 1.0e9 1.8e9
  alterparam freq = $f
  reset
  let period = 1/$f
  let tstop = 22*period
  tran 1p $&tstop uic
  let half = v(vdd)[0]/2
  meas tran t_ref1 when v(ref)=$&half rise=2

* a stage can start at mid-rail after power-up, so skip the first cycles
  let settle = 5*period
  meas tran t_wrap_first when v(lclk)=$&half rise=1 td=$&settle
  meas tran t_wrap_next when v(lclk)=$&half rise=2 td=$&settle
  meas tran t_ldr when v(ld)=$&half rise=1 td=$&t_wrap_first
  meas tran t_ldf when v(ld)=$&half fall=1 td=$&t_ldr
  meas tran t_load when v(ref)=$&half rise=1 td=$&t_ldr

* ripple states pass through count 4 just after the edges that start counts 6 and 0
  let glitch_from = t_load + 0.5*period
  let glitch_to = t_load + 1.5*period
  meas tran glitch_six max v(ld) from=$&glitch_from to=$&glitch_to
  let glitch_from = t_load + 2.5*period
  let glitch_to = t_load + 3.5*period
  meas tran glitch_zero max v(ld) from=$&glitch_from to=$&glitch_to
  let ld_glitch = glitch_six
  if glitch_zero gt ld_glitch
    let ld_glitch = glitch_zero
  end
  let ratio = (t_wrap_next - t_wrap_first)/period
  let edges = floor((t_wrap_first - t_ref1)/period)
  let lclk_delay = (t_wrap_first - t_ref1 - edges*period)*1e12
  let wrap = t_wrap_first - lclk_delay*1e-12
  let load_edge = floor((t_load - wrap)/period + 0.5)
  let setup = (t_load - t_ldr)*1e12
  let hold = (t_ldf - t_load)*1e12
  let ghz = $f/1e9
  echo "freq_ghz = $&ghz"
  echo "div8_ratio = $&ratio"
  echo "lclk_delay_ps = $&lclk_delay"
  echo "ld_load_edge = $&load_edge"
  echo "ld_setup_ps = $&setup"
  echo "ld_hold_ps = $&hold"
  let glitch_mv = ld_glitch*1e3
  echo "ld_glitch_mv = $&glitch_mv"
end
.endc
.end
