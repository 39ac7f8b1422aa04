dcc_dac output current for every code
.include header.sp
.include cells.sp

Vdd vdd 0 {vdd}

* bias emulation, 5 ua into the diode
Vdd_bias vdd_bias 0 {vdd}
Ibn vdd_bias nbias 5u
Nbn nbias nbias 0 0 nmos_lvt l=20n nfin=2

* iout held where the sum diode of dcc_adj holds it
Vout iout 0 0.38
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
xdut d0 d1 d2 d3 d4 d5 iout nbias vdd 0 dcc_dac

.control
op
let level = v(vdd)
set level = "$&level"
destroy all
setplot const
let iout_code = vector(64)
let k = 0
while k < 64
  let c = k
  let b = 0
  while b < 6
    let lsb = c - floor(c/2)*2
    let c = floor(c/2)
    if lsb eq 1
      set bitlevel = $level
    else
      set bitlevel = 0
    end
    if b eq 0
      alter vd0 dc = $bitlevel
    end
    if b eq 1
      alter vd1 dc = $bitlevel
    end
    if b eq 2
      alter vd2 dc = $bitlevel
    end
    if b eq 3
      alter vd3 dc = $bitlevel
    end
    if b eq 4
      alter vd4 dc = $bitlevel
    end
    if b eq 5
      alter vd5 dc = $bitlevel
    end
    let b = b + 1
  end
  op
  let i = -i(vout)
  let isup = -i(vdd)
  set i = "$&i"
  set isup = "$&isup"
  destroy all
  setplot const
  let iout_code[k] = $i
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
let dac_lsb_na = (iout_code[63] - iout_code[0])/63*1e9
let dac_full_ua = iout_code[63]*1e6
let dac_zero_na = iout_code[0]*1e9
let dac_min_step_lsb = vecmin(steps)/(dac_lsb_na*1e-9)
let dac_max_step_lsb = vecmax(steps)/(dac_lsb_na*1e-9)
let dac_monotonic = 1
if vecmin(steps) le 0
  let dac_monotonic = 0
end
print iout_code
echo "dac_lsb_na = $&dac_lsb_na"
echo "dac_full_ua = $&dac_full_ua"
echo "dac_zero_na = $&dac_zero_na"
echo "dac_min_step_lsb = $&dac_min_step_lsb"
echo "dac_max_step_lsb = $&dac_max_step_lsb"
echo "dac_monotonic = $&dac_monotonic"
echo "dac_idd_ua = $&dac_idd_ua"
.endc
.end
