dcc_cmp zero after a long hold in tracking
* two copies, one at +vp - vn and one at -(vp - vn), in three parts, each printing the latch inputs at its
* end, and each after the first starting from those of the one before (given as lat_*):
*   part=0  auto-zero at vp = vn for t_az, then vp - vn at vhold for 10 ns
*   part=1  vhold for t_hold more, with neither auto-zero nor strobe
*   part=2  vhold for one lclk, then one update with vp - vn at vread on the same side, cmp_az and
*           cmp_clk as dll_ctrl drives them in tracking at lclk = 5 ns (1.6 GHz)
* Each decision must give the sign of vp - vn against zero.
* Three parts, because the edges do not converge in steps longer than about 1 ps, and a 1 ps step would
* take 5e9 points over the hold; the hold alone runs in 200 ns steps
.param seed=0 part=0 t_hold=5m vhold=10m vread=5m
.param lat_pos_p=0 lat_pos_n=0 lat_neg_p=0 lat_neg_n=0
.include header.sp
.include cells.sp
.param vcm={0.48*vdd} tl=5n t_az=12n
.param t_read={part == 2 ? tl : 0}
.param t_end={part == 0 ? t_az + 10n : (part == 1 ? t_hold : t_read + 6*tl + 2n)}

Vdd vdd 0 {vdd}
Vss vss 0 0

* input difference: 0 while auto-zeroed, vhold for the hold, vread from one lclk before the first update
Vsn sn 0 {vcm}
.if (part == 0)
Vd_pos sp_pos sn pwl(0 0 {t_az+1n} 0 {t_az+2n} {vhold})
Vd_neg sp_neg sn pwl(0 0 {t_az+1n} 0 {t_az+2n} {-vhold})
.elseif (part == 1)
Vd_pos sp_pos sn {vhold}
Vd_neg sp_neg sn {-vhold}
.else
Vd_pos sp_pos sn pwl(0 {vhold} {t_read-tl} {vhold} {t_read-tl+1n} {vread})
Vd_neg sp_neg sn pwl(0 {-vhold} {t_read-tl} {-vhold} {t_read-tl+1n} {-vread})
.endif
* pump outputs: 5 kohm and 32 fF, as bench/dcc_cmp.sp
Rsp_pos sp_pos vp_pos 5k
Rsn_pos sn vn_pos 5k
Rsp_neg sp_neg vp_neg 5k
Rsn_neg sn vn_neg 5k
Cp_pos vp_pos vss {32f*cscale}
Cn_pos vn_pos vss {32f*cscale}
Cp_neg vp_neg vss {32f*cscale}
Cn_neg vn_neg vss {32f*cscale}

* cmp_az: the sync auto-zero, then in the updates high in their second and third lclk
* cmp_clk: high in the sixth lclk of each update
.if (part == 0)
Vaz az_src 0 pwl(0 {vdd} {t_az} {vdd} {t_az+40p} 0)
Vclk clk_src 0 0
.elseif (part == 1)
Vaz az_src 0 0
Vclk clk_src 0 0
.ic v(xpos.lat_p)={lat_pos_p} v(xpos.lat_n)={lat_pos_n} v(xneg.lat_p)={lat_neg_p} v(xneg.lat_n)={lat_neg_n}
.else
Vaz az_src 0 pulse(0 {vdd} {t_read+tl} 40p 40p {2*tl-40p} {6*tl})
Vclk clk_src 0 pulse(0 {vdd} {t_read+5*tl} 40p 40p {tl-40p} {6*tl})
.ic v(xpos.lat_p)={lat_pos_p} v(xpos.lat_n)={lat_pos_n} v(xneg.lat_p)={lat_neg_p} v(xneg.lat_n)={lat_neg_n}
.endif

* both from logic gates, with the wire of dll_core
Naz1p az_mid az_src vdd vdd pmos_rvt l=20n nfin=2
Naz1n az_mid az_src vss vss nmos_rvt l=20n nfin=2
Naz2p az az_mid vdd vdd pmos_rvt l=20n nfin=2
Naz2n az az_mid vss vss nmos_rvt l=20n nfin=2
Np1 clk_mid clk_src vdd vdd pmos_rvt l=20n nfin=2
Nn1 clk_mid clk_src vss vss nmos_rvt l=20n nfin=2
Np2 clk clk_mid vdd vdd pmos_rvt l=20n nfin=2
Nn2 clk clk_mid vss vss nmos_rvt l=20n nfin=2
Cw_az_mid az_mid vss {0.15f*wire}
Cw_az az vss {1f*wire}
Cw_clk_mid clk_mid vss {0.15f*wire}
Cw_clk clk vss {1f*wire}

Xpos vp_pos vn_pos clk az dec_pos vdd vss dcc_cmp
Xneg vp_neg vn_neg clk az dec_neg vdd vss dcc_cmp

* counter input on each dec
Np3 dec_pos_load dec_pos vdd vdd pmos_rvt l=20n nfin=2
Nn3 dec_pos_load dec_pos vss vss nmos_rvt l=20n nfin=2
Np4 dec_neg_load dec_neg vdd vdd pmos_rvt l=20n nfin=2
Nn4 dec_neg_load dec_neg vss vss nmos_rvt l=20n nfin=2

.options method=trap
.csparam seed={seed} part={part} t_az={t_az} t_read={t_read} t_end={t_end} tl={tl}

.control
* threshold mismatch, one draw a device shared by the two copies, the same in both parts
if seed > 0
  setseed $&seed
  let draw = sgauss(vector(100))
  let k = 0
  foreach dev npre_p npre_n naz_p naz_n nsa1 nsa2 nsa3 nsa4 nsa5 nsa6 nsa7 nsa8 nsa9 nsa10 nsa11
+   ni1 ni2 ni3 ni4 nh1 nh2 nh3 nh4 nh5 nh6 nh7 nh8 nin_p nin_n nzero_p nzero_n naz_inv_p naz_inv_n
    foreach inst xpos xneg
      set dev_name = n.{$inst}.{$dev}
      let fins = @{$dev_name}[nfin]
      let shift = 0.03/sqrt(fins)*draw[$&k]
      alter @{$dev_name}[delvtrand] = $&shift
    end
    let k = k + 1
  end
  echo "mismatch on $&k devices, seed $&seed"
end

if part < 2
  if part = 0
    tran 1p $&t_end
  else
    * nothing switches in the hold, so gear takes 200 ns steps over it
    option method=gear
    tran 1p $&t_end 0 200n
  end
  let k = length(time) - 1
  let lat_pos_p = v(xpos.lat_p)[k]
  let lat_pos_n = v(xpos.lat_n)[k]
  let lat_neg_p = v(xneg.lat_p)[k]
  let lat_neg_n = v(xneg.lat_n)[k]
  * what is left of the stored zero on the positive copy: latch-input difference at the end
  let lat_mv = (lat_pos_p - lat_pos_n)*1e3
  echo "lat_pos_p = $&lat_pos_p"
  echo "lat_pos_n = $&lat_pos_n"
  echo "lat_neg_p = $&lat_neg_p"
  echo "lat_neg_n = $&lat_neg_n"
  if part = 0
    echo "cmp_hold_lat_early_mv = $&lat_mv"
  else
    echo "cmp_hold_lat_late_mv = $&lat_mv"
  end
  quit
end

tran 1p $&t_end
let hi = 0.75*v(vdd)[0]
let lo = 0.25*v(vdd)[0]

* each decision read 1.5 ns into its strobe: dec_pos must be high and dec_neg low, and a dec between
* a quarter and three quarters of vdd is wrong as well
let wrong = 0
let k = 0
while k lt 1
  let t_dec = t_read + (5 + 6*k)*tl + 1.5n
  meas tran d_pos find v(dec_pos) at=$&t_dec
  meas tran d_neg find v(dec_neg) at=$&t_dec
  if d_pos le hi
    let wrong = wrong + 1
  end
  if d_neg ge lo
    let wrong = wrong + 1
  end
  let k = k + 1
end
let cmp_hold_wrong = wrong
echo "cmp_hold_wrong = $&cmp_hold_wrong"
.endc
.end
