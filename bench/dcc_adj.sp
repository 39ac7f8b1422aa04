dcc_adj pulse width against pump voltage and dac code
* defaults, overridden by values given to the header
.param fin=1.6e9 duty=0.5
.include header.sp
.include cells.sp
.param per={1/fin} edge=20p

Vdd vdd 0 {vdd}
Vdd_adj vdd_adj 0 {vdd}

* bias emulation, 5 ua into each diode
Ibn vdd nbias 5u
Nbn nbias nbias 0 0 nmos_lvt l=20n nfin=2
Ibp pbias 0 5u
Nbp pbias pbias vdd vdd pmos_lvt l=20n nfin=2

* clock through 50 ohm and the interpolator output inverter
* starts high, because the operating point at ff fails with the input low
Vclk src 0 pulse({vdd} 0 100p {edge} {edge} {(1-duty)*per-edge} {per})
Rsrc src clk 50
Ndrv1p clkb clk vdd vdd pmos_rvt l=20n nfin=2
Ndrv1n clkb clk 0 0 nmos_rvt l=20n nfin=2
Ndrv2p in clkb vdd vdd pmos_rvt l=20n nfin=4
Ndrv2n in clkb 0 0 nmos_rvt l=20n nfin=4

* pump voltages and dac code
Vvp vp 0 0.35
Vvn vn 0 0.35
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 {vdd}

xdut in out vp vn idac nbias pbias vdd_adj 0 dcc_adj
xdac d0 d1 d2 d3 d4 d5 idac nbias vdd 0 dcc_dac
xobuf out dqs vdd 0 obuf
Cload dqs 0 50f

.options method=trap

.control
op
set half = "$&v(vdd)"
destroy all
setplot const
let half = $half/2
set half = "$&half"

* analog sweep at mid code
let vdiff = vector(7)*0.05 - 0.15
let width_a = vector(7)
let rise_a = vector(7)
let k = 0
while k < 7
  alter vvp dc = 0.35 + vdiff[k]/2
  alter vvn dc = 0.35 - vdiff[k]/2
  tran 1p 3.2n
  meas tran t_r when v(out)=$half rise=3
  meas tran t_f when v(out)=$half fall=4
  meas tran t_in when v(in)=$half rise=3
  meas tran i_adj avg i(vdd_adj) from=1.25n to=3.125n
  let w = (t_f - t_r)*1e12
  let r = (t_r - t_in)*1e12
  let ia = -i_adj*1e6
  set w = "$&w"
  set r = "$&r"
  set ia = "$&ia"
  destroy all
  setplot const
  if k eq 3
    let adj_idd_ua = $ia
  end
  let width_a[k] = $w
  let rise_a[k] = $r
  let k = k + 1
end
alter vvp dc = 0.35
alter vvn dc = 0.35

* dac sweep at vp = vn
let codes = vector(9)*8
let codes[8] = 63
let width_d = vector(9)
let rise_d = vector(9)
let k = 0
while k < 9
  let c = codes[k]
  let b = 0
  while b < 6
    let lsb = c - floor(c/2)*2
    let c = floor(c/2)
    let level = lsb*$half*2
    set level = "$&level"
    if b eq 0
      alter vd0 dc = $level
    end
    if b eq 1
      alter vd1 dc = $level
    end
    if b eq 2
      alter vd2 dc = $level
    end
    if b eq 3
      alter vd3 dc = $level
    end
    if b eq 4
      alter vd4 dc = $level
    end
    if b eq 5
      alter vd5 dc = $level
    end
    let b = b + 1
  end
  tran 1p 3.2n
  meas tran t_r when v(out)=$half rise=3
  meas tran t_f when v(out)=$half fall=4
  meas tran t_in when v(in)=$half rise=3
  meas tran t_inf when v(in)=$half fall=4
  let w = (t_f - t_r)*1e12
  let r = (t_r - t_in)*1e12
  let wi = (t_inf - t_in)*1e12
  set w = "$&w"
  set r = "$&r"
  set wi = "$&wi"
  destroy all
  setplot const
  let width_d[k] = $w
  let rise_d[k] = $r
  let width_in = $wi
  let k = k + 1
end

print vdiff width_a rise_a
print codes width_d rise_d
let adj_range_analog_ps = (width_a[0] - width_a[6])/2
let adj_dac_range_ps = (width_d[0] - width_d[8])/2
let adj_lsb_ps = (width_d[0] - width_d[8])/63
let adj_mid_error_ps = width_a[3] - width_in
let adj_rise_shift_ps = vecmax(rise_a) - vecmin(rise_a)
let shift_d = vecmax(rise_d) - vecmin(rise_d)
if shift_d > adj_rise_shift_ps
  let adj_rise_shift_ps = shift_d
end
echo "adj_range_analog_ps = $&adj_range_analog_ps"
echo "adj_dac_range_ps = $&adj_dac_range_ps"
echo "adj_lsb_ps = $&adj_lsb_ps"
echo "adj_mid_error_ps = $&adj_mid_error_ps"
echo "adj_rise_shift_ps = $&adj_rise_shift_ps"
echo "adj_idd_ua = $&adj_idd_ua"
.endc
.end
