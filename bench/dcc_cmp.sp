dcc_cmp offset, decision time and kickback
.include header.sp
.include cells.sp

Vdd vdd 0 {vdd}
Vss vss 0 0

* differential input, one value a decision
Vsp src_p 0 pwl(
+ 0.00n 0.45000 3.50n 0.45000 3.55n 0.25000 9.50n 0.25000 9.55n 0.34000
+ 15.50n 0.34000 15.55n 0.35050 21.50n 0.35050 21.55n 0.34950 27.50n 0.34950
+ 27.55n 0.35050 33.50n 0.35050 33.55n 0.34900 39.50n 0.34900 39.55n 0.34910
+ 45.50n 0.34910 45.55n 0.34920 51.50n 0.34920 51.55n 0.34930 57.50n 0.34930
+ 57.55n 0.34940 63.50n 0.34940 63.55n 0.34950 69.50n 0.34950 69.55n 0.34960
+ 75.50n 0.34960 75.55n 0.34970 81.50n 0.34970 81.55n 0.34980 87.50n 0.34980
+ 87.55n 0.34990 93.50n 0.34990 93.55n 0.35000 99.50n 0.35000 99.55n 0.35010
+ 105.50n 0.35010 105.55n 0.35020 111.50n 0.35020 111.55n 0.35030
+ 117.50n 0.35030 117.55n 0.35040 123.50n 0.35040 123.55n 0.35050
+ 129.50n 0.35050 129.55n 0.35060 135.50n 0.35060 135.55n 0.35070
+ 141.50n 0.35070 141.55n 0.35080 147.50n 0.35080 147.55n 0.35090
+ 153.50n 0.35090 153.55n 0.35100 159.50n 0.35100 159.55n 0.35100
+ 165.50n 0.35100 165.55n 0.35090 171.50n 0.35090 171.55n 0.35080
+ 177.50n 0.35080 177.55n 0.35070 183.50n 0.35070 183.55n 0.35060
+ 189.50n 0.35060 189.55n 0.35050 195.50n 0.35050 195.55n 0.35040
+ 201.50n 0.35040 201.55n 0.35030 207.50n 0.35030 207.55n 0.35020
+ 213.50n 0.35020 213.55n 0.35010 219.50n 0.35010 219.55n 0.35000
+ 225.50n 0.35000 225.55n 0.34990 231.50n 0.34990 231.55n 0.34980
+ 237.50n 0.34980 237.55n 0.34970 243.50n 0.34970 243.55n 0.34960
+ 249.50n 0.34960 249.55n 0.34950 255.50n 0.34950 255.55n 0.34940
+ 261.50n 0.34940 261.55n 0.34930 267.50n 0.34930 267.55n 0.34920
+ 273.50n 0.34920 273.55n 0.34910 279.50n 0.34910 279.55n 0.34900)
Vsn src_n 0 pwl(
+ 0.00n 0.25000 3.50n 0.25000 3.55n 0.45000 9.50n 0.45000 9.55n 0.36000
+ 15.50n 0.36000 15.55n 0.34950 21.50n 0.34950 21.55n 0.35050 27.50n 0.35050
+ 27.55n 0.34950 33.50n 0.34950 33.55n 0.35100 39.50n 0.35100 39.55n 0.35090
+ 45.50n 0.35090 45.55n 0.35080 51.50n 0.35080 51.55n 0.35070 57.50n 0.35070
+ 57.55n 0.35060 63.50n 0.35060 63.55n 0.35050 69.50n 0.35050 69.55n 0.35040
+ 75.50n 0.35040 75.55n 0.35030 81.50n 0.35030 81.55n 0.35020 87.50n 0.35020
+ 87.55n 0.35010 93.50n 0.35010 93.55n 0.35000 99.50n 0.35000 99.55n 0.34990
+ 105.50n 0.34990 105.55n 0.34980 111.50n 0.34980 111.55n 0.34970
+ 117.50n 0.34970 117.55n 0.34960 123.50n 0.34960 123.55n 0.34950
+ 129.50n 0.34950 129.55n 0.34940 135.50n 0.34940 135.55n 0.34930
+ 141.50n 0.34930 141.55n 0.34920 147.50n 0.34920 147.55n 0.34910
+ 153.50n 0.34910 153.55n 0.34900 159.50n 0.34900 159.55n 0.34900
+ 165.50n 0.34900 165.55n 0.34910 171.50n 0.34910 171.55n 0.34920
+ 177.50n 0.34920 177.55n 0.34930 183.50n 0.34930 183.55n 0.34940
+ 189.50n 0.34940 189.55n 0.34950 195.50n 0.34950 195.55n 0.34960
+ 201.50n 0.34960 201.55n 0.34970 207.50n 0.34970 207.55n 0.34980
+ 213.50n 0.34980 213.55n 0.34990 219.50n 0.34990 219.55n 0.35000
+ 225.50n 0.35000 225.55n 0.35010 231.50n 0.35010 231.55n 0.35020
+ 237.50n 0.35020 237.55n 0.35030 243.50n 0.35030 243.55n 0.35040
+ 249.50n 0.35040 249.55n 0.35050 255.50n 0.35050 255.55n 0.35060
+ 261.50n 0.35060 261.55n 0.35070 267.50n 0.35070 267.55n 0.35080
+ 273.50n 0.35080 273.55n 0.35090 279.50n 0.35090 279.55n 0.35100)

* integrating capacitors, with a source resistance low enough to settle each step
Rp src_p vp 5k
Rn src_n vn 5k
Cp vp vss 100f
Cn vn vss 100f

* kickback copy, fed through 1 megohm so the injected charge stays on the capacitors
Vkp src_kp 0 0.3505
Vkn src_kn 0 0.3495
Rkp src_kp vkp 1meg
Rkn src_kn vkn 1meg
Ckp vkp vss 100f
Ckn vkn vss 100f
Xkick vkp vkn clk dec_kick vdd vss dcc_cmp

* strobe from a logic gate
Vclk clk_src 0 pulse(0 {vdd} 1.0n 40p 40p 1.5n 6.0n)
Np1 clk_mid clk_src vdd vdd pmos_rvt l=20n nfin=2
Nn1 clk_mid clk_src vss vss nmos_rvt l=20n nfin=2
Np2 clk clk_mid vdd vdd pmos_rvt l=20n nfin=2
Nn2 clk clk_mid vss vss nmos_rvt l=20n nfin=2
Cw_clk_mid clk_mid vss {0.15f*wire}
Cw_clk clk vss {1f*wire}

Xdut vp vn clk dec vdd vss dcc_cmp

* counter input on dec
Np3 dec_load dec vdd vdd pmos_rvt l=20n nfin=2
Nn3 dec_load dec vss vss nmos_rvt l=20n nfin=2
Np4 dec_kick_load dec_kick vdd vdd pmos_rvt l=20n nfin=2
Nn4 dec_kick_load dec_kick vss vss nmos_rvt l=20n nfin=2

.options method=trap
.control
let decisions = 48
let period = 6.0n
let tstop = 1.0n + decisions*period
tran 1p $&tstop
let half = v(vdd)[0]/2
let diff = v(vp) - v(vn)

let k = 0
let vd = vector(decisions)
let decision = vector(decisions)
let delay = 0
while k lt decisions
  let n = k + 1
  meas tran t_clk when v(clk)=$&half rise=$&n
  let t_before = t_clk - 50p
  let t_read = t_clk + 1n
  meas tran vd_now find diff at=$&t_before
  meas tran dec_now find v(dec) at=$&t_read
  let vd[k] = vd_now*1e3
  let decision[k] = dec_now gt half
  if k gt 2
    if k lt 6
      meas tran t_dec when v(dec)=$&half cross=1 td=$&t_clk
      let delay_now = (t_dec - t_clk)*1e12
      let vd_mv = vd_now*1e3
      echo "decision at $&vd_mv mV took $&delay_now ps"
      if delay_now gt delay
        let delay = delay_now
      end
    end
  end
  let k = k + 1
end
print vd decision > cmp_decisions.txt

* kickback at the first strobe, peak and the step left on the capacitors
meas tran t_first when v(clk)=$&half rise=1
let t_before = t_first - 50p
let t_after = t_first + 300p
let kick_diff_wave = v(vkp) - v(vkn)
meas tran kp_before find v(vkp) at=$&t_before
meas tran kp_after find v(vkp) at=$&t_after
meas tran kp_min min v(vkp) from=$&t_before to=$&t_after
meas tran kd_before find kick_diff_wave at=$&t_before
meas tran kd_after find kick_diff_wave at=$&t_after
let kick = 1e3*abs(kp_after - kp_before)
let kick_peak = 1e3*(kp_before - kp_min)
let kick_diff = 1e3*(kd_after - kd_before)

* sign errors over the large steps, flips on each ramp
let wrong = 0
let k = 0
while k lt 6
  if decision[k] ne (vd[k] gt 0)
    let wrong = wrong + 1
  end
  let k = k + 1
end
let flip_up = 0
let flip_down = 0
let flips = 0
let k = 7
while k lt decisions
  if decision[k] ne decision[k-1]
    let flips = flips + 1
    if k lt 27
      let flip_up = (vd[k] + vd[k-1])/2
    else
      let flip_down = (vd[k] + vd[k-1])/2
    end
  end
  let k = k + 1
end
let offset = (flip_up + flip_down)/2
let hysteresis = flip_up - flip_down
echo "cmp_sign_wrong = $&wrong"
echo "cmp_flips = $&flips"
echo "cmp_flip_up_mv = $&flip_up"
echo "cmp_flip_down_mv = $&flip_down"
echo "cmp_offset_mv = $&offset"
echo "cmp_hysteresis_mv = $&hysteresis"
echo "cmp_delay_ps = $&delay"
echo "kickback_mv = $&kick"
echo "kickback_peak_mv = $&kick_peak"
echo "kickback_diff_mv = $&kick_diff"
.endc
.end
