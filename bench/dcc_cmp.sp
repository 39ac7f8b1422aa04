dcc_cmp polarity and offset after auto-zero, decision time and kickback
* defaults, overridden by values given to the header
* the search spans +-8 mV, about three sigma of the auto-zeroed offset under mismatch, and a wider
* one takes sar_step=16m nstrobe=10
* characterise=1 adds the decision-time and kickback copies, which the dcc bench does not read
.param seed=0 nstrobe=8 sar_step=4m characterise=0
.include header.sp
.include cells.sp
.param vcm=0.34 t_az=12n t_release={t_az+5n} tstrobe=5n
.param t_first={t_release+1n}

Vdd vdd 0 {vdd}
Vss vss 0 0

* auto-zero for the last 10 ns of the sync step, after a 20 mV disturbance
Vaz az_src 0 pwl(0 {vdd} {t_az} {vdd} {t_az+40p} 0)
Vdisturb disturb 0 pwl(0 20m 2n 20m 2.05n 0)
Naz1p az_mid az_src vdd vdd pmos_rvt l=20n nfin=2
Naz1n az_mid az_src vss vss nmos_rvt l=20n nfin=2
Naz2p az az_mid vdd vdd pmos_rvt l=20n nfin=2
Naz2n az az_mid vss vss nmos_rvt l=20n nfin=2
Cw_az_mid az_mid vss {0.15f*wire}
Cw_az az vss {1f*wire}

* strobe from a logic gate, the first one after the pump is released
Vclk clk_src 0 pulse(0 {vdd} {t_first} 40p 40p 1.5n {tstrobe})
Np1 clk_mid clk_src vdd vdd pmos_rvt l=20n nfin=2
Nn1 clk_mid clk_src vss vss nmos_rvt l=20n nfin=2
Np2 clk clk_mid vdd vdd pmos_rvt l=20n nfin=2
Nn2 clk clk_mid vss vss nmos_rvt l=20n nfin=2
Cw_clk_mid clk_mid vss {0.15f*wire}
Cw_clk clk vss {1f*wire}

* polarity: the first strobe sees vp 20 mV above vn, and its decision is kept on pol
* as +1 V for dec high, -1 V for dec low and 0 V for a dec that never left mid-supply
Vpol pol_in 0 pwl(0 0 {t_az+1n} 0 {t_az+2n} 20m {t_first+1.5n} 20m {t_first+2n} 0)
Vwin_pol win_pol 0 pwl(0 0 {t_first+0.5n} 0 {t_first+0.55n} 1 {t_first+1.35n} 1 {t_first+1.4n} 0)
Cpol pol 0 1p
Bpol 0 pol i=v(win_pol)*(v(dec_sar) > {0.75*vdd} ? 1 : (v(dec_sar) < {0.25*vdd} ? -1 : 0))*1p/0.9n

* offset by successive approximation from the second strobe on: after each decision the
* differential input moves against it by a step that halves every strobe, from sar_step.
* The step takes the sign of the polarity, so that a reversed comparator is searched as well
Csar vtest 0 1p
Vwin win 0 pulse(0 1 {t_first+tstrobe+0.5n} 50p 50p 0.85n {tstrobe})
Bsar 0 vtest i=v(win)*(v(dec_sar) > {vdd/2} ? -1 : 1)*(v(pol) > 0 ? 1 : -1)*1p*{sar_step}/0.9n*pow(0.5, max(0, floor((time - {t_first} - {tstrobe})/{tstrobe})))
Bsp sp 0 v={vcm} + v(disturb) + v(pol_in)/2 + v(vtest)/2
Bsn sn 0 v={vcm} - v(pol_in)/2 - v(vtest)/2
Rsp sp vp_sar 5k
Rsn sn vn_sar 5k
Cp_sar vp_sar vss {32f*cscale}
Cn_sar vn_sar vss {32f*cscale}
Xsar vp_sar vn_sar clk az dec_sar vdd vss dcc_cmp

.if (characterise == 1)
* decision time, the input alternates between -1 and +1 mV after each strobe
Vstep vstep 0 pulse(-1m 1m {t_first+1n} 50p 50p {tstrobe-0.1n} {2*tstrobe})
Bdp dp 0 v={vcm} + v(disturb) + v(vstep)/2
Bdn dn 0 v={vcm} - v(vstep)/2
Rdp dp vp_del 5k
Rdn dn vn_del 5k
Cp_del vp_del vss {32f*cscale}
Cn_del vn_del vss {32f*cscale}
Xdel vp_del vn_del clk az dec_del vdd vss dcc_cmp

* kickback, fed through 1 megohm so that the injected charge stays on the capacitors
Vkp kp 0 {vcm+0.5m}
Vkn kn 0 {vcm-0.5m}
Rkp kp vp_kick 1meg
Rkn kn vn_kick 1meg
Cp_kick vp_kick vss {32f*cscale}
Cn_kick vn_kick vss {32f*cscale}
Xkick vp_kick vn_kick clk az dec_kick vdd vss dcc_cmp
.endif

* counter input on each dec
Np3 dec_sar_load dec_sar vdd vdd pmos_rvt l=20n nfin=2
Nn3 dec_sar_load dec_sar vss vss nmos_rvt l=20n nfin=2
.if (characterise == 1)
Np4 dec_del_load dec_del vdd vdd pmos_rvt l=20n nfin=2
Nn4 dec_del_load dec_del vss vss nmos_rvt l=20n nfin=2
Np5 dec_kick_load dec_kick vdd vdd pmos_rvt l=20n nfin=2
Nn5 dec_kick_load dec_kick vss vss nmos_rvt l=20n nfin=2
.endif

.ic v(vtest)=0 v(pol)=0
.if (characterise == 1)
.ic v(vp_kick)={vcm+0.5m} v(vn_kick)={vcm-0.5m}
.endif
.options method=trap
.csparam seed={seed} t_az={t_az} t_first={t_first} tstrobe={tstrobe} nstrobe={nstrobe}
.csparam sar_step={sar_step}
.csparam cscale={cscale} characterise={characterise}

.control
* threshold mismatch, one draw a device shared by the comparators placed
set copies = xsar
if characterise > 0
  set copies = ( xsar xdel xkick )
end
if seed > 0
  setseed $&seed
  let draw = sgauss(vector(100))
  let k = 0
  foreach dev npre_p npre_n naz_p naz_n nsa1 nsa2 nsa3 nsa4 nsa5 nsa6 nsa7 nsa8 nsa9 nsa10 nsa11
+   ni1 ni2 ni3 ni4 nh1 nh2 nh3 nh4 nh5 nh6 nh7 nh8 nin_p nin_n nzero_p nzero_n naz_inv_p naz_inv_n
    foreach inst $copies
      set dev_name = n.{$inst}.{$dev}
      let fins = @{$dev_name}[nfin]
      let shift = 0.03/sqrt(fins)*draw[$&k]
      alter @{$dev_name}[delvtrand] = $&shift
    end
    let k = k + 1
  end
  echo "mismatch on $&k devices, seed $&seed"
end

* the run ends once the last step is in and the last decision has been read
let tstop = t_first + nstrobe*tstrobe + 2n
tran 1p $&tstop
let half = v(vdd)[0]/2

* threshold found by the search, and the last step as its resolution
let t_end = tstop - 0.1n
meas tran vtest_end find v(vtest) at=$&t_end
let cmp_offset_mv = vtest_end*1e3
let cmp_resolution_mv = sar_step*1e3*(0.5^(nstrobe - 1))

* every decision the same way leaves the input at the sum of the steps, and the threshold lies beyond it
let cmp_search_railed = abs(cmp_offset_mv) gt sar_step*1e3*(2 - 0.5^(nstrobe - 2))

* +1 for dec high with vp above vn, -1 for a reversed comparator, 0 where the first decision never came
let t_pol = t_first + 2n
meas tran pol_end find v(pol) at=$&t_pol
let cmp_polarity = 0
if pol_end gt 0.5
  let cmp_polarity = 1
end
if pol_end lt -0.5
  let cmp_polarity = -1
end

* residual of the 20 mV disturbance on the latch inputs when az falls
let lat_sar = v(xsar.lat_p) - v(xsar.lat_n)
meas tran lat_az find lat_sar at=$&t_az
let cmp_az_settle_mv = lat_az*1e3

echo "cmp_offset_mv = $&cmp_offset_mv"
echo "cmp_resolution_mv = $&cmp_resolution_mv"
echo "cmp_search_railed = $&cmp_search_railed"
echo "cmp_polarity = $&cmp_polarity"
echo "cmp_az_settle_mv = $&cmp_az_settle_mv"

if characterise > 0
  * preamplifier gain from the decision-time copy, on the +-1 mV steps
  let pre_del = v(xdel.pre_p) - v(xdel.pre_n)
  let vin_del = v(vp_del) - v(vn_del)
  let t_lo = t_first - 0.1n
  let t_hi = t_first + tstrobe - 0.1n
  meas tran pre_lo find pre_del at=$&t_lo
  meas tran pre_hi find pre_del at=$&t_hi
  meas tran in_lo find vin_del at=$&t_lo
  meas tran in_hi find vin_del at=$&t_hi
  let cmp_pre_gain = (pre_hi - pre_lo)/(in_hi - in_lo)

  * decision time at 1 mV, worst over the strobes after the first that
  * changed the output. with mismatch the offset can exceed 1 mV, and then
  * the wrong decisions are only counted
  let k = 1
  let expect = 1
  meas tran t_clk when v(clk)=$&half rise=1
  let t_read = t_clk + 1n
  meas tran dec_now find v(dec_del) at=$&t_read
  let before = dec_now gt half
  let delay = 0
  let wrong = 0
  while k lt nstrobe
    let n = k + 1
    meas tran t_clk when v(clk)=$&half rise=$&n
    let t_read = t_clk + 1n
    meas tran dec_now find v(dec_del) at=$&t_read
    let got = dec_now gt half
    if got ne expect
      let wrong = wrong + 1
    else
      if got ne before
        meas tran t_dec when v(dec_del)=$&half cross=1 td=$&t_clk
        let delay_now = (t_dec - t_clk)*1e12
        if delay_now gt delay
          let delay = delay_now
        end
      end
    end
    let before = got
    let expect = 1 - expect
    let k = k + 1
  end
  let cmp_delay_ps = delay
  let cmp_delay_wrong = wrong

  * kickback on the 32 fF inputs: at the first strobe, peak and the step left
  * behind, and the step left by the fall of az
  meas tran t_strobe when v(clk)=$&half rise=1
  let t_before = t_strobe - 50p
  let t_after = t_strobe + 1n
  let kick_diff = v(vp_kick) - v(vn_kick)
  meas tran kp_before find v(vp_kick) at=$&t_before
  meas tran kp_after find v(vp_kick) at=$&t_after
  meas tran kp_min min v(vp_kick) from=$&t_before to=$&t_after
  meas tran kp_max max v(vp_kick) from=$&t_before to=$&t_after
  meas tran kd_before find kick_diff at=$&t_before
  meas tran kd_after find kick_diff at=$&t_after
  let t_az_before = t_az - 50p
  let t_az_after = t_az + 1n
  meas tran kaz_before find kick_diff at=$&t_az_before
  meas tran kaz_after find kick_diff at=$&t_az_after
  let cmp_kick_mv = (kp_after - kp_before)*1e3
  let cmp_kick_peak_mv = max(abs(kp_max - kp_before), abs(kp_min - kp_before))*1e3
  let cmp_kick_diff_mv = (kd_after - kd_before)*1e3
  let cmp_kick_az_diff_mv = (kaz_after - kaz_before)*1e3

  echo "cmp_pre_gain = $&cmp_pre_gain"
  echo "cmp_delay_ps = $&cmp_delay_ps"
  echo "cmp_delay_wrong = $&cmp_delay_wrong"
  echo "cmp_kick_mv = $&cmp_kick_mv"
  echo "cmp_kick_peak_mv = $&cmp_kick_peak_mv"
  echo "cmp_kick_diff_mv = $&cmp_kick_diff_mv"
  echo "cmp_kick_az_diff_mv = $&cmp_kick_az_diff_mv"
end
.endc
.end
