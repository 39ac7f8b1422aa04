standby gate and its always-on twin, stby dropped at ten phases of the input clock
* defaults, overridden by fin or seed given to the header
.param fin=1.6e9 seed=0
.include header.sp
.include cells.sp

.param period={1/fin}
.param edge=25p
.param lead=100p

Vdd vdd 0 {vdd}

* in from the adjuster output stage, which feeds both gates
Vclock clock_src 0 pulse(0 {vdd} {lead} {edge} {edge} {period/2-edge} {period})
Rclock clock_src clock_pin 50
Nclock1_p clock_mid clock_pin vdd vdd pmos_rvt l=20n nfin=2
Nclock1_n clock_mid clock_pin 0 0 nmos_rvt l=20n nfin=2
Nclock2_p in clock_mid vdd vdd pmos_rvt l=20n nfin=4 $ dcc_adj output stage
Nclock2_n in clock_mid 0 0 nmos_rvt l=20n nfin=4
Cw_clock_mid clock_mid 0 {0.15f*wire}
Cw_in in 0 {1f*wire} $ splits to both gates

* stby from the port through 50 ohm, frozen from the logic
* even blocks raise stby a cycle before frozen and keep frozen high through the exit,
* odd blocks raise stby last and drop frozen a cycle after stby
Vstby stby_src 0 pwl(0 0
+ {lead+7.3*period} 0 {lead+7.3*period+edge} {vdd}
+ {lead+12*period} {vdd} {lead+12*period+edge} 0
+ {lead+16.8*period} 0 {lead+16.8*period+edge} {vdd}
+ {lead+20.125*period} {vdd} {lead+20.125*period+edge} 0
+ {lead+23.55*period} 0 {lead+23.55*period+edge} {vdd}
+ {lead+28.25*period} {vdd} {lead+28.25*period+edge} 0
+ {lead+32.05*period} 0 {lead+32.05*period+edge} {vdd}
+ {lead+36.375*period} {vdd} {lead+36.375*period+edge} 0
+ {lead+39.65*period} 0 {lead+39.65*period+edge} {vdd}
+ {lead+44.4375*period} {vdd} {lead+44.4375*period+edge} 0
+ {lead+48.2*period} 0 {lead+48.2*period+edge} {vdd}
+ {lead+52.5*period} {vdd} {lead+52.5*period+edge} 0
+ {lead+55.9*period} 0 {lead+55.9*period+edge} {vdd}
+ {lead+60.5625*period} {vdd} {lead+60.5625*period+edge} 0
+ {lead+64.45*period} 0 {lead+64.45*period+edge} {vdd}
+ {lead+68.625*period} {vdd} {lead+68.625*period+edge} 0
+ {lead+71.1*period} 0 {lead+71.1*period+edge} {vdd}
+ {lead+76.75*period} {vdd} {lead+76.75*period+edge} 0
+ {lead+80.7*period} 0 {lead+80.7*period+edge} {vdd}
+ {lead+84.875*period} {vdd} {lead+84.875*period+edge} 0)
Rstby stby_src stby_pin 50
Nstby1_p stby_mid stby_pin vdd vdd pmos_rvt l=20n nfin=1
Nstby1_n stby_mid stby_pin 0 0 nmos_rvt l=20n nfin=1
Nstby2_p stby stby_mid vdd vdd pmos_rvt l=20n nfin=1
Nstby2_n stby stby_mid 0 0 nmos_rvt l=20n nfin=1
Cw_stby_mid stby_mid 0 {0.15f*wire}

Vfrozen frozen_src 0 pwl(0 0
+ {lead+8.3*period} 0 {lead+8.3*period+edge} {vdd}
+ {lead+21.125*period} {vdd} {lead+21.125*period+edge} 0
+ {lead+24.55*period} 0 {lead+24.55*period+edge} {vdd}
+ {lead+37.375*period} {vdd} {lead+37.375*period+edge} 0
+ {lead+40.65*period} 0 {lead+40.65*period+edge} {vdd}
+ {lead+53.5*period} {vdd} {lead+53.5*period+edge} 0
+ {lead+56.9*period} 0 {lead+56.9*period+edge} {vdd}
+ {lead+69.625*period} {vdd} {lead+69.625*period+edge} 0
+ {lead+72.1*period} 0 {lead+72.1*period+edge} {vdd}
+ {lead+85.875*period} {vdd} {lead+85.875*period+edge} 0)
Nfrozen1_p frozen_mid frozen_src vdd vdd pmos_rvt l=20n nfin=1
Nfrozen1_n frozen_mid frozen_src 0 0 nmos_rvt l=20n nfin=1
Nfrozen2_p frozen frozen_mid vdd vdd pmos_rvt l=20n nfin=1
Nfrozen2_n frozen frozen_mid 0 0 nmos_rvt l=20n nfin=1
Cw_frozen_mid frozen_mid 0 {0.15f*wire}

* gate before obuf, twin before the replica obuf
Xstandby in out stby frozen vdd 0 ogate
Xtwin in twin_out 0 0 vdd 0 ogate
Xobuf out dqs vdd 0 obuf
Cload dqs 0 50f
Xrep_obuf twin_out rep_dqs vdd 0 obuf
Cdummy rep_dqs 0 50f

.options method=trap rshunt=1e10

* start state: gate open, both flops holding request_b high, in low, stby and frozen low
* the operating point of the flop loops fails at ff, so the run starts from these levels
.ic v(clock_mid)={vdd} v(in)=0 v(stby_mid)={vdd} v(stby)=0 v(frozen_mid)={vdd} v(frozen)=0
.ic v(xstandby.request_b)={vdd} v(xstandby.clock_b)={vdd} v(xstandby.clock)=0
+ v(xstandby.xsync1.m)={vdd} v(xstandby.xsync1.mb)=0 v(xstandby.xsync1.s)=0 v(xstandby.sync)={vdd}
+ v(xstandby.xsync1.mkeep_p)={vdd} v(xstandby.xsync1.skeep_p)={vdd}
+ v(xstandby.xsync2.m)={vdd} v(xstandby.xsync2.mb)=0 v(xstandby.xsync2.s)=0 v(xstandby.en)={vdd}
+ v(xstandby.xsync2.mkeep_p)={vdd} v(xstandby.xsync2.skeep_p)={vdd}
+ v(xstandby.out_b)={vdd} v(out)=0 v(xobuf.mid1)={vdd} v(xobuf.mid3)={vdd}
.ic v(xtwin.request_b)={vdd} v(xtwin.clock_b)={vdd} v(xtwin.clock)=0
+ v(xtwin.xsync1.m)={vdd} v(xtwin.xsync1.mb)=0 v(xtwin.xsync1.s)=0 v(xtwin.sync)={vdd}
+ v(xtwin.xsync1.mkeep_p)={vdd} v(xtwin.xsync1.skeep_p)={vdd}
+ v(xtwin.xsync2.m)={vdd} v(xtwin.xsync2.mb)=0 v(xtwin.xsync2.s)=0 v(xtwin.en)={vdd}
+ v(xtwin.xsync2.mkeep_p)={vdd} v(xtwin.xsync2.skeep_p)={vdd}
+ v(xtwin.out_b)={vdd} v(twin_out)=0 v(xrep_obuf.mid1)={vdd} v(xrep_obuf.mid3)={vdd}

.csparam tstop={lead+91*period}
.csparam tperiod={period}
.csparam tlead={lead}
.csparam seed={seed}

.control
* threshold mismatch on both gates, one draw a device
if seed > 0
  setseed $&seed
  let draw = sgauss(vector(92))
  let k = 0
  foreach gate xstandby xtwin
    foreach dev nreq_pa nreq_pb nreq_na nreq_nb nck_pb nck_nb nck_p nck_n
+       nnand_pa nnand_pb nnand_na nnand_nb nout_p nout_n
+       xsync1.nm1 xsync1.nm2 xsync1.nm3 xsync1.nm4 xsync1.nm5 xsync1.nm6 xsync1.nm7 xsync1.nm8
+       xsync1.ns1 xsync1.ns2 xsync1.ns3 xsync1.ns4 xsync1.ns5 xsync1.ns6 xsync1.ns7 xsync1.ns8
+       xsync2.nm1 xsync2.nm2 xsync2.nm3 xsync2.nm4 xsync2.nm5 xsync2.nm6 xsync2.nm7 xsync2.nm8
+       xsync2.ns1 xsync2.ns2 xsync2.ns3 xsync2.ns4 xsync2.ns5 xsync2.ns6 xsync2.ns7 xsync2.ns8
      set inst = n.{$gate}.{$dev}
      let fins = @{$inst}[nfin]
      let shift = 0.03/sqrt(fins)*draw[$&k]
      alter @{$inst}[delvtrand] = $&shift
      let k = k + 1
    end
  end
  echo "mismatch on $&k devices, seed $&seed"
end

tran 1p $&tstop uic
let vth = v(vdd)[0]/2
let tp = tperiod

* delays in the third cycle, gate open
let from = tlead + 2.5*tp
meas tran delay_rise trig v(in) val=$&vth rise=1 td=$&from targ v(out) val=$&vth rise=1 td=$&from
meas tran delay_fall trig v(in) val=$&vth fall=1 td=$&from targ v(out) val=$&vth fall=1 td=$&from
meas tran twin_rise trig v(in) val=$&vth rise=1 td=$&from targ v(twin_out) val=$&vth rise=1 td=$&from
meas tran twin_fall trig v(in) val=$&vth fall=1 td=$&from targ v(twin_out) val=$&vth fall=1 td=$&from
meas tran in_rise when v(in)=$&vth rise=1 td=$&from
meas tran in_fall when v(in)=$&vth fall=1 td=$&in_rise
let delay_rise_ps = delay_rise*1e12
let delay_fall_ps = delay_fall*1e12
let skew_ps = delay_rise_ps - delay_fall_ps
let twin_rise_ps = (twin_rise - delay_rise)*1e12
let twin_fall_ps = (twin_fall - delay_fall)*1e12
meas tran in_next_rise when v(in)=$&vth rise=1 td=$&in_fall
let in_high_pct = (in_fall - in_rise)/tp*100
let in_low_pct = (in_next_rise - in_fall)/tp*100
let in_min_pulse_pct = in_high_pct
if in_low_pct < in_high_pct
  let in_min_pulse_pct = in_low_pct
end

* twin again after the last exit
let from = tlead + 88.5*tp
meas tran late_rise trig v(in) val=$&vth rise=1 td=$&from targ v(out) val=$&vth rise=1 td=$&from
meas tran late_fall trig v(in) val=$&vth fall=1 td=$&from targ v(out) val=$&vth fall=1 td=$&from
meas tran late_twin_rise trig v(in) val=$&vth rise=1 td=$&from targ v(twin_out) val=$&vth rise=1 td=$&from
meas tran late_twin_fall trig v(in) val=$&vth fall=1 td=$&from targ v(twin_out) val=$&vth fall=1 td=$&from
let twin_all = vector(4)*0
let twin_all[0] = twin_rise_ps
let twin_all[1] = twin_fall_ps
let twin_all[2] = (late_twin_rise - late_rise)*1e12
let twin_all[3] = (late_twin_fall - late_fall)*1e12
let twin_ps = 0
let k = 0
while k < 4
  if abs(twin_all[k]) > abs(twin_ps)
    let twin_ps = twin_all[k]
  end
  let k = k + 1
end

* output crossings
let y = v(out)
let t = time
let n = length(t)
let rises = vector(400)*0
let edges = vector(800)*0
let edge_up = vector(800)*0
let nrise = 0
let nedge = 0
let i = 1
while i < n
  if y[i-1] < vth
    if y[i] >= vth
      let edges[nedge] = t[i-1] + (vth - y[i-1])*(t[i] - t[i-1])/(y[i] - y[i-1])
      let edge_up[nedge] = 1
      let rises[nrise] = edges[nedge]
      let nrise = nrise + 1
      let nedge = nedge + 1
    end
  else
    if y[i] < vth
      let edges[nedge] = t[i-1] + (vth - y[i-1])*(t[i] - t[i-1])/(y[i] - y[i-1])
      let nedge = nedge + 1
    end
  end
  let i = i + 1
end

* shortest pulse after the start, lows over 1.5 periods are the closed gate
let shortest = tp
let k = 1
while k < nedge
  let width = edges[k] - edges[k-1]
  if edges[k-1] > tlead + 2*tp
    if edge_up[k-1] = 1
      if width < shortest
        let shortest = width
      end
    else
      if width < 1.5*tp
        if width < shortest
          let shortest = width
        end
      end
    end
  end
  let k = k + 1
end
let min_pulse_pct = shortest/tp*100

* entry and exit of every block
* a measure that fails leaves its vector undefined, which stops the run with an error
compose start values 8 16 24 32 40 48 56 64 72 80
let exit_worst = 0
let entry_worst = 0
let entry_least = 99
let closed_max = 0
let b = 0
while b < 10
  unlet request release in_next out_next closed_high
  let from = tlead + (start[b] - 0.5)*tp
  if b % 2 = 0
    meas tran request when v(frozen)=$&vth rise=1 td=$&from
  else
    meas tran request when v(stby)=$&vth rise=1 td=$&from
  end
  let from = tlead + (start[b] + 3.5)*tp
  meas tran release when v(stby)=$&vth fall=1 td=$&from
  meas tran in_next when v(in)=$&vth rise=1 td=$&release
  meas tran out_next when v(out)=$&vth rise=1 td=$&release
  let from = tlead + (start[b] + 3)*tp
  meas tran closed_high max v(out) from=$&from to=$&release

  let exit_count = floor((out_next - in_next)/tp) + 1
  if out_next < in_next
    let exit_count = 99
  end
  let entry_count = 0
  let k = 0
  while k < nrise
    if rises[k] > request
      if rises[k] < release
        let entry_count = entry_count + 1
      end
    end
    let k = k + 1
  end
  echo "block $&b: entry $&entry_count exit $&exit_count"
  if exit_count > exit_worst
    let exit_worst = exit_count
  end
  if entry_count > entry_worst
    let entry_worst = entry_count
  end
  if entry_count < entry_least
    let entry_least = entry_count
  end
  if closed_high > closed_max
    let closed_max = closed_high
  end
  let b = b + 1
end
let closed_max_mv = closed_max*1e3

listing e > expanded.txt
echo "ogate_devices =" `grep -c -F n.xstandby. expanded.txt`
echo "ogate_delay_rise_ps = $&delay_rise_ps"
echo "ogate_delay_fall_ps = $&delay_fall_ps"
echo "ogate_rise_minus_fall_ps = $&skew_ps"
echo "ogate_twin_mismatch_ps = $&twin_ps"
echo "ogate_exit_cycles = $&exit_worst"
echo "ogate_entry_cycles = $&entry_worst"
echo "ogate_entry_cycles_min = $&entry_least"
echo "ogate_closed_max_mv = $&closed_max_mv"
echo "ogate_min_pulse_pct = $&min_pulse_pct"
echo "ogate_in_min_pulse_pct = $&in_min_pulse_pct"
.endc
.end
