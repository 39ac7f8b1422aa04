dcc_adj pulse width over the dac range and the analog range
* defaults, overridden by values given to the header
.param fin=1.6e9 duty=0.5 characterise=0
.include header.sp
.include cells.sp
.param per={1/fin} edge=20p t_first=200p
.param ramp_from={characterise > 0 ? 1 : 56}
.param ncyc={characterise > 0 ? 104 : 100 - ramp_from}

Vdd vdd 0 {vdd}
Vdd_adj vdd_adj 0 {vdd}


* clock through 50 ohm and two inverters
Vclk src 0 pulse({vdd} 0 {t_first} {edge} {edge} {(1-duty)*per-edge} {per})
Rsrc src clk 50
Ndrv1p clkb clk vdd vdd pmos_rvt l=20n nfin=2
Ndrv1n clkb clk 0 0 nmos_rvt l=20n nfin=2
Ndrv2p in clkb vdd vdd pmos_rvt l=20n nfin=4
Ndrv2n in clkb 0 0 nmos_rvt l=20n nfin=4
Cw_clkb clkb 0 {0.15f*wire}

* pump outputs and dac code, rewritten cycle by cycle below
Vvp vp 0 pwl(0 {0.48*vdd})
Vvn vn 0 pwl(0 {0.48*vdd})
Vd0 d0 0 pwl(0 0)
Vd1 d1 0 pwl(0 0)
Vd2 d2 0 pwl(0 0)
Vd3 d3 0 pwl(0 0)
Vd4 d4 0 pwl(0 0)
Vd5 d5 0 pwl(0 0)

xdut in out vp vn idac vdd_adj 0 dcc_adj
xdac d0 d1 d2 d3 d4 d5 idac vdd 0 dcc_dac

* both output buffers, as in the core
xobuf out dqs vdd 0 obuf
Cload dqs 0 50f
xrep out rep_dqs vdd 0 obuf
Cdummy rep_dqs 0 50f
Cw_out out 0 {0.15f*wire}

* vdd is named, so that uic does not step it and kick the adjuster's references through their decoupling
.ic v(vdd)={vdd} v(vdd_adj)={vdd} v(xdut.xfall.vg)={vdd*40/65} v(xdut.xrise.vg)={vdd*40/65}
+ v(idac)={0.79*vdd} v(xdut.ref_level)={0.66*vdd} v(xdut.cm_ref)={0.48*vdd} v(xdut.tail_ref)={0.41*vdd}

.options method=trap
.csparam per={per} t_first={t_first} ncyc={ncyc} vsup={vdd} ramp_from={ramp_from}
.csparam characterise={characterise}

.control
let half = vsup/2
let vcm = 0.48*vsup
set half = "$&half"

* cycle plan: twelve cycles at code 0, the start from uic included, one more before a jump to ramp_from,
* one code a cycle up to 63, three more at 63, four at 32, the analog points at code 32 three cycles each,
* with characterise=1 both corners of the range three cycles each, one to close
* the levels settle with a time constant under one cycle, so a code is read where it follows a jump by
* three cycles or more, and the one-cycle steps of the sweep lag the code by under one step
* the readings at 63 and after it still carry the ramp's lag, so the last codes keep one cycle each.
* characterise=1 ramps every code from 1 and adds the step, dnl, settled code and supply figures
let nc = ncyc
let gap = 1
if characterise > 0
  let gap = 0
end
let shift = ramp_from - 1 - gap
let code = vector(nc)*0 + 32
let vdiff = vector(nc)*0
let j = 12 + gap
while j < 75 - shift
  let code[j] = j - 11 + shift
  let j = j + 1
end
let j = 0
while j < 12 + gap
  let code[j] = 0
  let j = j + 1
end
let code[75-shift] = 63
let code[76-shift] = 63
let code[77-shift] = 63
let j = 0
while j < 15
  let vdiff[82-shift+j] = 0.075*floor(j/3) - 0.15
  let j = j + 1
end
if characterise > 0
  let j = 97 - shift
  while j < 100 - shift
    let code[j] = 0
    let vdiff[j] = -0.15
    let code[j+3] = 63
    let vdiff[j+3] = 0.15
    let j = j + 1
  end
end

* sources change 0.3 periods after the previous input fall, when the window has closed
let np = 1 + 2*(nc - 1)
let w0 = vector(2*np)
let w1 = vector(2*np)
let w2 = vector(2*np)
let w3 = vector(2*np)
let w4 = vector(2*np)
let w5 = vector(2*np)
let wp = vector(2*np)
let wn = vector(2*np)
let p = 0
let j = 0
while j < nc
  let c = code[j]
  let b0 = c - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b4 = floor(c/16) - 2*floor(c/32)
  let b5 = floor(c/32) - 2*floor(c/64)
  let t_new = 0
  if j > 0
    let t_new = t_first + (j - 0.7)*per + 20e-12
    let t_old = t_new - 20e-12
    let c = code[j-1]
    let w0[2*p] = t_old
    let w0[2*p+1] = (c - 2*floor(c/2))*vsup
    let w1[2*p+1] = (floor(c/2) - 2*floor(c/4))*vsup
    let w2[2*p+1] = (floor(c/4) - 2*floor(c/8))*vsup
    let w3[2*p+1] = (floor(c/8) - 2*floor(c/16))*vsup
    let w4[2*p+1] = (floor(c/16) - 2*floor(c/32))*vsup
    let w5[2*p+1] = (floor(c/32) - 2*floor(c/64))*vsup
    let wp[2*p+1] = vcm + vdiff[j-1]/2
    let wn[2*p+1] = vcm - vdiff[j-1]/2
    let p = p + 1
  end
  let w0[2*p] = t_new
  let w0[2*p+1] = b0*vsup
  let w1[2*p+1] = b1*vsup
  let w2[2*p+1] = b2*vsup
  let w3[2*p+1] = b3*vsup
  let w4[2*p+1] = b4*vsup
  let w5[2*p+1] = b5*vsup
  let wp[2*p+1] = vcm + vdiff[j]/2
  let wn[2*p+1] = vcm - vdiff[j]/2
  let p = p + 1
  let j = j + 1
end
let k = 0
while k < np
  let w1[2*k] = w0[2*k]
  let w2[2*k] = w0[2*k]
  let w3[2*k] = w0[2*k]
  let w4[2*k] = w0[2*k]
  let w5[2*k] = w0[2*k]
  let wp[2*k] = w0[2*k]
  let wn[2*k] = w0[2*k]
  let k = k + 1
end
alter @vd0[pwl] = w0
alter @vd1[pwl] = w1
alter @vd2[pwl] = w2
alter @vd3[pwl] = w3
alter @vd4[pwl] = w4
alter @vd5[pwl] = w5
alter @vvp[pwl] = wp
alter @vvn[pwl] = wn

let t_stop = t_first + (nc - 0.4)*per
set t_stop = "$&t_stop"
tran 1p $t_stop 0 1p uic

* edges of every cycle, each searched from the input edge that starts it
* a failed measure keeps its old value, so each starts at -1 and is counted
let t_inf = vector(nc)
let t_inr = vector(nc)
let t_outf = vector(nc)
let t_outr = vector(nc)
let t_dqsf = vector(nc)
let t_dqsr = vector(nc)
let t_fall_trip = vector(nc)
let t_rise_trip = vector(nc)
* the uic start brings the input up from 0 v, so edges are counted from half the first high time
let t_skip = t_first/2
set t_skip = "$&t_skip"
let failed = 0
let corner_failed = 0
let j = 1
while j < nc - 1
  let n = j + 1
  set n = "$&n"
  let m_inf = -1
  let m_inr = -1
  meas tran m_inf when v(in)=$half fall=$n td=$t_skip
  meas tran m_inr when v(in)=$half rise=$n td=$t_skip
  set tf = "$&m_inf"
  set tr = "$&m_inr"
  let m_outf = -1
  let m_outr = -1
  let m_dqsf = -1
  let m_dqsr = -1
  let m_ftrip = -1
  let m_rtrip = -1
  meas tran m_outf when v(out)=$half fall=1 td=$tf
  meas tran m_outr when v(out)=$half rise=1 td=$tr
  meas tran m_dqsf when v(dqs)=$half fall=1 td=$tf
  meas tran m_dqsr when v(dqs)=$half rise=1 td=$tr
  meas tran m_ftrip when v(xdut.fall_trip)=$half rise=1 td=$tf
  meas tran m_rtrip when v(xdut.rise_trip)=$half rise=1 td=$tr
  let t_inf[j] = m_inf
  let t_inr[j] = m_inr
  let t_outf[j] = m_outf
  let t_outr[j] = m_outr
  let t_dqsf[j] = m_dqsf
  let t_dqsr[j] = m_dqsr
  let t_fall_trip[j] = m_ftrip
  let t_rise_trip[j] = m_rtrip
  if m_inf < 0 | m_inr < 0 | m_outf < 0 | m_outr < 0 | m_dqsf < 0 | m_dqsr < 0 | m_ftrip < 0 | m_rtrip < 0
    if j < 97 - shift
      let failed = failed + 1
    else
      let corner_failed = corner_failed + 1
    end
  end
  let j = j + 1
end

* per-cycle figures for cycles 2 to 72, in ps
let nm = nc - 3
let width = vector(nm)
let width_dqs = vector(nm)
let rise_delay = vector(nm)
let fall_margin = vector(nm)
let rise_margin = vector(nm)
let past_in_rise = vector(nm)
let in_width = vector(nm)
let i = 0
while i < nm
  let j = i + 2
  let width[i] = (t_outf[j] - t_outr[j-1])*1e12
  let width_dqs[i] = (t_dqsf[j] - t_dqsr[j-1])*1e12
  let rise_delay[i] = (t_outr[j] - t_inr[j])*1e12
  let fall_margin[i] = (t_rise_trip[j] - t_fall_trip[j])*1e12
  let rise_margin[i] = (t_fall_trip[j] - t_rise_trip[j-1])*1e12
  let past_in_rise[i] = (t_fall_trip[j] - t_inr[j])*1e12
  let in_width[i] = (t_inf[j] - t_inr[j-1])*1e12
  let i = i + 1
end

* code 0 read in its twelfth cycle, code 63 in its fourth, code 32 in its fourth cycle back from 63
let i_63 = 75 - shift
let i_32 = 79 - shift
let w_code_0 = width[9]
let w_code_63 = width[i_63]
let w_code_32 = width[i_32]
let adj_dac_up_ps = w_code_0 - w_code_32
let adj_dac_down_ps = w_code_63 - w_code_32
let adj_dac_asym_ps = adj_dac_up_ps + adj_dac_down_ps
let in_last = 63
if nm - 1 lt 63
  let in_last = nm - 1
end
let adj_mid_error_ps = w_code_32 - mean(in_width[0,in_last])
let adj_in_duty_pct = mean(in_width[0,in_last])/(per*1e12)*100

* analog range at code 32, vp - vn from -0.15 to +0.15 v, each point read in its third cycle
let w_analog = vector(5)
let j = 0
while j < 5
  let w_analog[j] = width[82-shift+3*j]
  let j = j + 1
end
let adj_analog_span_ps = w_analog[0] - w_analog[4]
let adj_analog_half_ps = adj_analog_span_ps/2

* every swept code at vp = vn and the analog sweep at code 32
* the jump's dac sources switch 0.2 periods before the rising input edge of the code 0 cycle ahead of it
* and move that edge by up to 0.1 ps, so that cycle takes the reading of the code 0 cycle before it
if gap > 0
  let rise_delay[10] = rise_delay[9]
  let fall_margin[10] = fall_margin[9]
  let rise_margin[10] = rise_margin[9]
  let past_in_rise[10] = past_in_rise[9]
end
let i_last = 94 - shift
let rise_range = rise_delay[9,i_last]
let adj_rise_shift_ps = vecmax(rise_range) - vecmin(rise_range)
let adj_rise_delay_ps = mean(rise_range)
let adj_ramp_margin_ps = vecmin(fall_margin[9,i_last])
let adj_rise_ramp_margin_ps = vecmin(rise_margin[9,i_last])
let adj_past_in_rise_ps = vecmax(past_in_rise[9,i_last])
let adj_meas_failed = failed

print code vdiff width width_dqs rise_delay fall_margin rise_margin
echo "adj_in_duty_pct = $&adj_in_duty_pct"
echo "adj_dac_up_ps = $&adj_dac_up_ps"
echo "adj_dac_down_ps = $&adj_dac_down_ps"
echo "adj_dac_asym_ps = $&adj_dac_asym_ps"
echo "adj_mid_error_ps = $&adj_mid_error_ps"
echo "adj_analog_span_ps = $&adj_analog_span_ps"
echo "adj_analog_half_ps = $&adj_analog_half_ps"
echo "adj_rise_delay_ps = $&adj_rise_delay_ps"
echo "adj_rise_shift_ps = $&adj_rise_shift_ps"
echo "adj_ramp_margin_ps = $&adj_ramp_margin_ps"
echo "adj_rise_ramp_margin_ps = $&adj_rise_ramp_margin_ps"
echo "adj_past_in_rise_ps = $&adj_past_in_rise_ps"
echo "adj_meas_failed = $&adj_meas_failed"

* every code one cycle each, for the dac curve: steps, dnl, settled code and supply current over the ramp,
* and both ends of the range at once, code 0 with the widest and code 63 with the narrowest analog setting
if characterise > 0
  let w_code = vector(64)
  let d_code = vector(64)
  let i = 0
  while i < 64
    let w_code[i] = width[i+9]
    let d_code[i] = width_dqs[i+9]/(per*1e12)
    let i = i + 1
  end
  let w_code[63] = w_code_63
  let d_code[63] = width_dqs[i_63]/(per*1e12)
  let w_code[32] = w_code_32
  let d_code[32] = width_dqs[i_32]/(per*1e12)
  let adj_lsb_ps = (width[9] - width[72])/63
  let steps = vector(63)
  let i = 0
  while i < 63
    let steps[i] = width[i+9] - width[i+10]
    let i = i + 1
  end
  let adj_step_min_ps = vecmin(steps)
  let adj_step_max_ps = vecmax(steps)
  let adj_dnl_lsb = vecmax(abs(steps/adj_lsb_ps - 1))

  * settled code, where the dqs duty crosses 50% with vp = vn
  let adj_settled_code = -1
  let slope = (d_code[0] - d_code[63])/63
  if d_code[0] < 0.5
    let adj_settled_code = (d_code[0] - 0.5)/slope
  end
  if d_code[63] > 0.5
    let adj_settled_code = 63 + (d_code[63] - 0.5)/slope
  end
  let i = 0
  while i < 63
    if d_code[i] >= 0.5 & d_code[i+1] < 0.5
      let adj_settled_code = i + (d_code[i] - 0.5)/(d_code[i] - d_code[i+1])
    end
    let i = i + 1
  end

  let t_from = t_inf[11]
  let t_to = t_inf[74]
  set t_from = "$&t_from"
  set t_to = "$&t_to"
  meas tran i_adj avg i(vdd_adj) from=$t_from to=$t_to
  let adj_idd_ua = -i_adj*1e6

  echo "adj_lsb_ps = $&adj_lsb_ps"
  echo "adj_step_min_ps = $&adj_step_min_ps"
  echo "adj_step_max_ps = $&adj_step_max_ps"
  echo "adj_dnl_lsb = $&adj_dnl_lsb"
  echo "adj_settled_code = $&adj_settled_code"
  echo "adj_idd_ua = $&adj_idd_ua"

  let adj_corner_ramp_margin_ps = fall_margin[97]
  let adj_corner_rise_ramp_margin_ps = rise_margin[100]
  let adj_corner_failed = corner_failed
  echo "adj_corner_ramp_margin_ps = $&adj_corner_ramp_margin_ps"
  echo "adj_corner_rise_ramp_margin_ps = $&adj_corner_rise_ramp_margin_ps"
  echo "adj_corner_failed = $&adj_corner_failed"
end
.endc
.end
