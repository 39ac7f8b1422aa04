pi_steps: interpolator weight 0 to 16 between two taps one cell apart
.param fin=1.2e9
.include header.sp
.include cells.sp
.csparam vhalf={vdd/2}
.csparam period={1/fin}

Vdd vdd 0 {vdd}

* clock source and two-inverter driver
Vclk clk 0 pulse(0 {vdd} 100p 40p 40p {0.5/fin-40p} {1/fin})
Rclk clk clk_in 50
Np1 drive clk_in vdd vdd pmos_rvt l=20n nfin=3
Nn1 drive clk_in 0 0 nmos_rvt l=20n nfin=3
Np2 c0 drive vdd vdd pmos_rvt l=20n nfin=3
Nn2 c0 drive 0 0 nmos_rvt l=20n nfin=3
Cw_drive drive 0 {0.15f*wire}
Cw_c0 c0 0 {1f*wire}

* four cells, each tap loaded by a selector leaf
Xcell1 c0 c1 vdd vdd 0 dcell
Xcell2 c1 c2 vdd vdd 0 dcell
Xcell3 c2 c3 vdd vdd 0 dcell
Xcell4 c3 c4 vdd vdd 0 dcell
Xleaf1 c1 0 idle1 vdd 0 tapsel_leaf
Xleaf2 c2 vdd even_sel vdd 0 tapsel_leaf
Xleaf3 c3 vdd odd_sel vdd 0 tapsel_leaf
Xleaf4 c4 0 idle4 vdd 0 tapsel_leaf
Cw_idle1 idle1 0 {0.15f*wire}
Cw_idle4 idle4 0 {0.15f*wire}
Cw_even_sel even_sel 0 {0.15f*wire}
Cw_odd_sel odd_sel 0 {0.15f*wire}

* selector output stages
Xeven_out even_sel ev vdd 0 tapsel_inv
Xodd_out odd_sel od vdd 0 tapsel_inv
Cw_ev ev 0 {0.15f*wire}
Cw_od od 0 {0.15f*wire}

Xpi ev od th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 out vdd 0 pi

* duty adjuster input as the load
Np3 load out vdd vdd pmos_rvt l=20n nfin=4
Nn3 load out 0 0 nmos_rvt l=20n nfin=4
Cload out 0 0.15f

* Weight W holds for clock period W. Each thermometer bit rises at the
* middle of the low phase before its period, well clear of every edge.
Vth0 th0 0 pwl(0 0 {100p+(0+0.75)/fin} 0 {100p+(0+0.75)/fin+40p} {vdd})
Vth1 th1 0 pwl(0 0 {100p+(1+0.75)/fin} 0 {100p+(1+0.75)/fin+40p} {vdd})
Vth2 th2 0 pwl(0 0 {100p+(2+0.75)/fin} 0 {100p+(2+0.75)/fin+40p} {vdd})
Vth3 th3 0 pwl(0 0 {100p+(3+0.75)/fin} 0 {100p+(3+0.75)/fin+40p} {vdd})
Vth4 th4 0 pwl(0 0 {100p+(4+0.75)/fin} 0 {100p+(4+0.75)/fin+40p} {vdd})
Vth5 th5 0 pwl(0 0 {100p+(5+0.75)/fin} 0 {100p+(5+0.75)/fin+40p} {vdd})
Vth6 th6 0 pwl(0 0 {100p+(6+0.75)/fin} 0 {100p+(6+0.75)/fin+40p} {vdd})
Vth7 th7 0 pwl(0 0 {100p+(7+0.75)/fin} 0 {100p+(7+0.75)/fin+40p} {vdd})
Vth8 th8 0 pwl(0 0 {100p+(8+0.75)/fin} 0 {100p+(8+0.75)/fin+40p} {vdd})
Vth9 th9 0 pwl(0 0 {100p+(9+0.75)/fin} 0 {100p+(9+0.75)/fin+40p} {vdd})
Vth10 th10 0 pwl(0 0 {100p+(10+0.75)/fin} 0 {100p+(10+0.75)/fin+40p} {vdd})
Vth11 th11 0 pwl(0 0 {100p+(11+0.75)/fin} 0 {100p+(11+0.75)/fin+40p} {vdd})
Vth12 th12 0 pwl(0 0 {100p+(12+0.75)/fin} 0 {100p+(12+0.75)/fin+40p} {vdd})
Vth13 th13 0 pwl(0 0 {100p+(13+0.75)/fin} 0 {100p+(13+0.75)/fin+40p} {vdd})
Vth14 th14 0 pwl(0 0 {100p+(14+0.75)/fin} 0 {100p+(14+0.75)/fin+40p} {vdd})
Vth15 th15 0 pwl(0 0 {100p+(15+0.75)/fin} 0 {100p+(15+0.75)/fin+40p} {vdd})

.options method=trap abstol=1e-10
.tran 1p {100p+17/fin+150p} uic

.control
run
let lowest = 1
let highest = -1
let cell_sum_rise = 0
let cell_sum_fall = 0
let w = 0
while w < 17
  let n = w + 1
  meas tran ev_edge when v(ev)=$&vhalf rise=$&n from=60p > /dev/null
  meas tran od_edge when v(od)=$&vhalf rise=$&n from=60p > /dev/null
  meas tran out_edge when v(out)=$&vhalf rise=$&n from=60p > /dev/null
  let pi_rise = out_edge - ev_edge
  let cell_sum_rise = cell_sum_rise + od_edge - ev_edge
  echo "pi_rise_$&w = $&pi_rise"
  meas tran ev_edge when v(ev)=$&vhalf fall=$&n from=60p > /dev/null
  meas tran od_edge when v(od)=$&vhalf fall=$&n from=60p > /dev/null
  meas tran out_edge when v(out)=$&vhalf fall=$&n from=60p > /dev/null
  let pi_fall = out_edge - ev_edge
  let cell_sum_fall = cell_sum_fall + od_edge - ev_edge
  echo "pi_fall_$&w = $&pi_fall"
  if w > 0
    let step = pi_rise - last_rise
    if step < lowest
      let lowest = step
    end
    if step > highest
      let highest = step
    end
    let step = pi_fall - last_fall
    if step < lowest
      let lowest = step
    end
    if step > highest
      let highest = step
    end
  end
  let last_rise = pi_rise
  let last_fall = pi_fall
  let w = w + 1
end
let cell_rise = cell_sum_rise/17
let cell_fall = cell_sum_fall/17
let pi_step_min = lowest
let pi_step_max = highest
print cell_rise cell_fall pi_step_min pi_step_max
.endc
.end
