pd aperture offset, decision time and capture window
.include header.sp
.include cells.sp

.param freq=1.6e9 duty=0.5 step=0.2p start=-1.8p
.param period={1/freq} fbperiod={1/freq+step}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vload vload 0 {vdd}

* bias emulation
Ibias vload nbias 5u
Nbias nbias nbias vss vss nmos_lvt l=20n nfin=2

* logic levels, inversion off and the line gate open
Vinv inv 0 0
Vgate_en gate_en 0 {vdd}

* ref and refb from the pins, fb and fbb from a second receiver whose pins run a little slower
Vckp srcp 0 pulse(0.2 0.5 0.3n 40p 40p {duty*period-40p} {period})
Vckn srcn 0 pulse(0.5 0.2 0.3n 40p 40p {duty*period-40p} {period})
Vfbp srcfp 0 pulse(0.2 0.5 {0.3n+start} 40p 40p {0.5*fbperiod-40p} {fbperiod})
Vfbn srcfn 0 pulse(0.5 0.2 {0.3n+start} 40p 40p {0.5*fbperiod-40p} {fbperiod})
Rckp srcp ckp 50
Rckn srcn ckn 50
Rfbp srcfp fbp 50
Rfbn srcfn fbn 50
Xrx ckp ckn ref refb nbias vdd vss rx
Xrep fbp fbn fb fbb nbias vdd vss rx

* loads as in dll_core and dll_top, the line's input stage behind the gate
xgate ref refb inv gate_en line_in vdd vss gate
xload_cell1 line_in load_t1 vdd vdd vss dcell
xload_cell2 load_t1 load_t2 vdd vdd vss dcell
xload_leaf line_in vss load_leaf vdd vss tapsel_leaf
xfb_gate fb fbb inv vdd vss gate_load
xfb_pd fb fbb ref vss fb_dec vdd vss pd
xfb_div fb fb_div vdd vss div8_tspc
Cw_fb_div fb_div vss {0.15f*wire}
Cw_ref ref vss {1f*wire}
Cw_refb refb vss {1f*wire}
Cw_fb fb vss {1f*wire}
Cw_fbb fbb vss {1f*wire}

Xdiv ref lclk ld vdd vss div8
Xdut ref refb fb ld dec vdd vss pd

* logic inputs on dec and lclk
Np9 dec_load dec vdd vdd pmos_rvt l=20n nfin=2
Nn9 dec_load dec vss vss nmos_rvt l=20n nfin=2
Np10 lclk_load lclk vdd vdd pmos_rvt l=20n nfin=3
Nn10 lclk_load lclk vss vss nmos_rvt l=20n nfin=3

.options method=trap
* Each direction keeps the 0.2 ps grid of the former -4.2 to +4.2 ps sweep but skips an even number of its
* first cycles (12 rising, 10 falling), so that every offset still meets the same edge of the dividers' first
* stages, which move ref by about 0.3 ps between even and odd cycles. The flips of the clean-clone CI run of
* c0346ae lie 6 to 16 cycles into these sweeps at every corner and wire factor. A flip in the first 4 or the
* last 2 cycles fails the deck.
.control
let cycles = 21
let flip_sum = 0
foreach dir 1 -1
  if $dir gt 0
    alterparam step = 0.2p
    alterparam start = -1.8p
  else
    alterparam step = -0.2p
    alterparam start = 2.2p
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
  let flip_at = 0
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
        let flip_at = k
        let flips = flips + 1
      end
    end
    let k = k + 1
  end
  print offset decision resolve > pd_sweep_{$dir}.txt

  if flips eq 0
    echo "pd error: no flip in the sweep"
  end
  if flip_at lt 4
    echo "pd error: the flip at cycle $&flip_at lies too near the start of the sweep"
  end
  if flip_at gt cycles - 3
    echo "pd error: the flip at cycle $&flip_at lies too near the end of the sweep"
  end

* capture window, from the rising sweep
* dec comes up high from the uic start and falls at the first ref edge that loads, because every decision
* there is early, and that change gives the clock to dec time. The dividers can pulse at the wrong times in
* their first cycles, so the load edge counted to lclk is the last one ahead of the last lclk edge.
  if $dir gt 0
    meas tran t_ref1 when v(ref)=$&half rise=1
    meas tran t_dec when v(dec)=$&half cross=1 td=$&t_ref1
    let t_dec_load = t_ref1 + floor((t_dec - t_ref1)/period)*period
    let tcq = (t_dec - t_dec_load)*1e12
    meas tran t_lclk when v(lclk)=$&half rise=last
    let t_from = t_lclk - 8*period
    meas tran t_ld when v(ld)=$&half rise=1 td=$&t_from
    if t_ld lt t_ref1 + 4*period
      echo "pd error: the last lclk edge follows a load from the dividers' start-up cycles"
    end
    let t_load = t_ref1 + ceil((t_ld - t_ref1)/period)*period
    let window_open = (t_load - t_lclk)*1e12 + tcq
    let window_close = window_open + 8*period*1e12
    let load_to_lclk = floor((t_lclk - t_load)/period)
    echo "pd_load_tcq_ps = $&tcq"
    echo "pd_load_edges_before_lclk = $&load_to_lclk"
    echo "pd_window_open_ps = $&window_open"
    echo "pd_window_close_ps = $&window_close"
  end

  if $dir gt 0
    echo "pd_flip_rising_ps = $&flip"
  else
    echo "pd_flip_falling_ps = $&flip"
  end
  echo "pd_flips = $&flips"
  echo "pd_wrong_outside_1p5_ps = $&wrong"
  echo "pd_resolve_max_ps = $&resolve_max"
  let flip_sum = flip_sum + flip
end
let pd_offset = flip_sum/2
echo "pd_offset_ps = $&pd_offset"
.endc
.end
