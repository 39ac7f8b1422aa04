dcc_dac output current for every code, into the adjuster
.include header.sp
.include cells.sp

Vdd vdd 0 {vdd}
Vdd_dac vdd_dac 0 {vdd}

* the adjuster's level divider, and the transconductor's share at vp = vn as a fixed sink
Rtop vdd idac {9.8k*rscale}
Rbot idac 0 {109k*rscale}
Ipair idac 0 8u
Vmeas idac iout 0

Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
xdut d0 d1 d2 d3 d4 d5 iout vdd_dac 0 dcc_dac

* the default tolerances left a few codes' operating points off by several steps after gmin stepping
.options reltol=1e-6 abstol=1e-14 vntol=1e-9
.csparam vsup={vdd}

.control
let iout_code = vector(64)
let v_idac = vector(64)
let k = 0
while k < 64
  let c = k
  alter vd0 dc = (c - 2*floor(c/2))*vsup
  alter vd1 dc = (floor(c/2) - 2*floor(c/4))*vsup
  alter vd2 dc = (floor(c/4) - 2*floor(c/8))*vsup
  alter vd3 dc = (floor(c/8) - 2*floor(c/16))*vsup
  alter vd4 dc = (floor(c/16) - 2*floor(c/32))*vsup
  alter vd5 dc = (floor(c/32) - 2*floor(c/64))*vsup
  op
  let i = i(vmeas)
  let v = v(idac)
  let isup = -i(vdd_dac)
  set i = "$&i"
  set v = "$&v"
  set isup = "$&isup"
  destroy all
  setplot const
  let iout_code[k] = $i
  let v_idac[k] = $v
  if k eq 32
    let dac_idd_ua = $isup*1e6
  end
  let k = k + 1
end

let steps = vector(63)
let k = 0
while k < 63
  let steps[k] = iout_code[k+1] - iout_code[k]
  let k = k + 1
end
let lsb = (iout_code[63] - iout_code[0])/63
let dac_lsb_na = lsb*1e9
let dac_full_ua = iout_code[63]*1e6
let dac_zero_na = iout_code[0]*1e9
let dac_mid_ua = iout_code[32]*1e6
let dac_min_step_lsb = vecmin(steps)/lsb
let dac_max_step_lsb = vecmax(steps)/lsb
let dac_inl_lsb = 0
let k = 0
while k < 64
  let err = abs((iout_code[k] - iout_code[0])/lsb - k)
  if err > dac_inl_lsb
    let dac_inl_lsb = err
  end
  let k = k + 1
end
let dac_idac_min_v = vecmin(v_idac)
let dac_monotonic = 1
if vecmin(steps) le 0
  let dac_monotonic = 0
end
echo "dac_lsb_na = $&dac_lsb_na"
echo "dac_full_ua = $&dac_full_ua"
echo "dac_mid_ua = $&dac_mid_ua"
echo "dac_zero_na = $&dac_zero_na"
echo "dac_min_step_lsb = $&dac_min_step_lsb"
echo "dac_max_step_lsb = $&dac_max_step_lsb"
echo "dac_inl_lsb = $&dac_inl_lsb"
echo "dac_monotonic = $&dac_monotonic"
echo "dac_idac_min_v = $&dac_idac_min_v"
echo "dac_idd_ua = $&dac_idd_ua"
.endc
.end
