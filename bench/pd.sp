pd aperture offset, decision time and capture window
.include header.sp
.include cells.sp

.param freq=1.6e9 duty=0.5 step=0.2p start=-4.2p
.param period={1/freq} fbperiod={1/freq+step}
Vdd vdd 0 {vdd}
Vss vss 0 0

* ref, refb and fb through receiver output stages
Vref src_ref 0 pulse(0 {vdd} 0.3n 40p 40p {duty*period-40p} {period})
Vrefb src_refb 0 pulse({vdd} 0 0.3n 40p 40p {duty*period-40p} {period})
Vfb src_fb 0 pulse(0 {vdd} {0.3n+start} 40p 40p {0.5*fbperiod-40p} {fbperiod})
Rref src_ref ref_r 50
Rrefb src_refb refb_r 50
Rfb src_fb fb_r 50
Np1 ref_d ref_r vdd vdd pmos_rvt l=20n nfin=2
Nn1 ref_d ref_r vss vss nmos_rvt l=20n nfin=2
Np2 ref ref_d vdd vdd pmos_rvt l=20n nfin=5
Nn2 ref ref_d vss vss nmos_rvt l=20n nfin=5
Np3 refb_d refb_r vdd vdd pmos_rvt l=20n nfin=2
Nn3 refb_d refb_r vss vss nmos_rvt l=20n nfin=2
Np4 refb refb_d vdd vdd pmos_rvt l=20n nfin=5
Nn4 refb refb_d vss vss nmos_rvt l=20n nfin=5
Np5 fb_d fb_r vdd vdd pmos_rvt l=20n nfin=2
Nn5 fb_d fb_r vss vss nmos_rvt l=20n nfin=2
Np6 fb fb_d vdd vdd pmos_rvt l=20n nfin=5
Nn6 fb fb_d vss vss nmos_rvt l=20n nfin=5
Cw_ref_d ref_d vss {0.15f*wire}
Cw_refb_d refb_d vss {0.15f*wire}
Cw_fb_d fb_d vss {0.15f*wire}
Cw_ref ref vss {1f*wire}
Cw_refb refb vss {1f*wire}
Cw_fb fb vss {1f*wire}

* gate block inputs on ref and refb
Np7 ref_load ref vdd vdd pmos_rvt l=20n nfin=3
Nn7 ref_load ref vss vss nmos_rvt l=20n nfin=3
Np8 refb_load refb vdd vdd pmos_rvt l=20n nfin=3
Nn8 refb_load refb vss vss nmos_rvt l=20n nfin=3

Xdiv ref lclk ld vdd vss div8
Xdut ref refb fb ld dec vdd vss pd

* logic inputs on dec and lclk
Np9 dec_load dec vdd vdd pmos_rvt l=20n nfin=2
Nn9 dec_load dec vss vss nmos_rvt l=20n nfin=2
Np10 lclk_load lclk vdd vdd pmos_rvt l=20n nfin=3
Nn10 lclk_load lclk vss vss nmos_rvt l=20n nfin=3

.options method=trap
.control
let cycles = 42
let flip_sum = 0
foreach dir 1 -1
  if $dir gt 0
    alterparam step = 0.2p
    alterparam start = -4.2p
  else
    alterparam step = -0.2p
    alterparam start = 4.2p
  end
  reset
  let period = 1/1.6e9
  let tstop = 0.3n + (cycles + 1)*period
  tran 1p $&tstop uic
  let half = v(vdd)[0]/2
  let sa_low = (v(xdut.set_n) + v(xdut.reset_n) - abs(v(xdut.set_n) - v(xdut.reset_n)))/2

* one decision a cycle
  let offset = vector(cycles)
  let decision = vector(cycles)
  let resolve = vector(cycles)
  let k = 0
  let flip = 0
  let flips = 0
  let wrong = 0
  let resolve_max = 0
  while k lt cycles
    let n = k + 1
    meas tran t_ref when v(ref)=$&half rise=$&n
    meas tran t_fb when v(fb)=$&half rise=$&n
    let t_sample = t_ref + 0.45*period
    meas tran held_now find v(xdut.held) at=$&t_sample
    meas tran t_sa when sa_low=$&half fall=1 td=$&t_fb
    let offset[k] = (t_fb - t_ref)*1e12
    let decision[k] = held_now gt half
    let resolve[k] = (t_sa - t_fb)*1e12
    if abs(offset[k]) gt 1.5
      if decision[k] ne (offset[k] gt 0)
        let wrong = wrong + 1
      end
    end
    if k gt 1
      if resolve[k] gt resolve_max
        let resolve_max = resolve[k]
      end
      if decision[k] ne decision[k-1]
        let flip = (offset[k] + offset[k-1])/2
        let flips = flips + 1
      end
    end
    let k = k + 1
  end
  print offset decision resolve > pd_sweep_{$dir}.txt

* capture window against the lclk edge
  meas tran t_dec when v(dec)=$&half cross=last
  meas tran t_lclk when v(lclk)=$&half rise=1 td=$&t_dec
  meas tran t_ref1 when v(ref)=$&half rise=1
  let t_load = t_ref1 + floor((t_dec - t_ref1)/period)*period
  let tcq = (t_dec - t_load)*1e12
  let window_open = (t_dec - t_lclk)*1e12
  let window_close = window_open + 8*period*1e12
  let load_to_lclk = floor((t_lclk - t_load)/period)
  let t_end = tstop - 2p
  meas tran dec_final find v(dec) at=$&t_end
  let dec_last = dec_final gt half

  if $dir gt 0
    echo "pd_flip_rising_ps = $&flip"
  else
    echo "pd_flip_falling_ps = $&flip"
  end
  echo "pd_flips = $&flips"
  echo "pd_wrong_outside_1p5_ps = $&wrong"
  echo "pd_resolve_max_ps = $&resolve_max"
  echo "pd_dec_final = $&dec_last"
  echo "pd_load_tcq_ps = $&tcq"
  echo "pd_load_edges_before_lclk = $&load_to_lclk"
  echo "pd_window_open_ps = $&window_open"
  echo "pd_window_close_ps = $&window_close"
  let flip_sum = flip_sum + flip
end
let pd_offset = flip_sum/2
echo "pd_offset_ps = $&pd_offset"
.endc
.end
