inversion select and standby gate, enable and inversion toggled at awkward times
* default clock, overridden by a fin given to the header
.param fin=1.6e9
.include header.sp
.include cells.sp

.param period={1/fin}
.param edge=40p

Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* bias emulation
Ibias vload nbias 5u
Nbias nbias nbias 0 0 nmos_lvt l=20n nfin=2

* clock pins through 50 ohm into the receiver
Vckp srcp 0 pulse(0.2 0.5 {period} {edge} {edge} {period/2-edge} {period})
Vckn srcn 0 pulse(0.5 0.2 {period} {edge} {edge} {period/2-edge} {period})
Rckp srcp ckp 50
Rckn srcn ckn 50
Xrx ckp ckn clkp clkn nbias vload 0 rx

* the other loads on the receiver outputs: detector inputs, divider clock, wires beside the line
Nlpd_p1 lpd1 clkp vload vload pmos_rvt l=20n nfin=3
Nlpd_n1 lpd1 clkp 0 0 nmos_rvt l=20n nfin=3
Nldv_p ldv clkp vload vload pmos_rvt l=20n nfin=3
Nldv_n ldv clkp 0 0 nmos_rvt l=20n nfin=4
Nlpd_p2 lpd2 clkn vload vload pmos_rvt l=20n nfin=3
Nlpd_n2 lpd2 clkn 0 0 nmos_rvt l=20n nfin=3
Cl_lpd1 lpd1 0 0.5f
Cl_ldv ldv 0 0.5f
Cl_lpd2 lpd2 0 0.5f
Cw_clkp clkp 0 {1f*wire}
Cw_clkn clkn 0 {1f*wire}

* control levels through logic-sized inverters
* en rises mid-high of clkp, falls early in a high phase, rises mid-high of clkn,
* falls 7 ps before a clkn rising edge and rises 5 ps before a clkp rising edge
Ven_src en_src 0 pwl(0 {vdd}
+ {3*period+200p} {vdd} {3*period+220p} 0
+ {7*period+100p} 0 {7*period+120p} {vdd}
+ {11*period+500p} {vdd} {11*period+520p} 0
+ {14*period+318p} 0 {14*period+338p} {vdd}
+ {17*period+15p} {vdd} {17*period+35p} 0)
Vinv_src inv_src 0 pwl(0 {vdd}
+ {9*period+200p} {vdd} {9*period+220p} 0
+ {16*period+200p} 0 {16*period+220p} {vdd})
Nen_p en en_src vload vload pmos_rvt l=20n nfin=1
Nen_n en en_src 0 0 nmos_rvt l=20n nfin=1
Ninv_p inv inv_src vload vload pmos_rvt l=20n nfin=1
Ninv_n inv inv_src 0 0 nmos_rvt l=20n nfin=1

Xgate clkp clkn inv en t0 vdd 0 gate

* t0: first coarse cell and even selector nand2 inputs
Nlc_p lc t0 vload vload pmos_rvt l=20n nfin=3
Nlc_n lc t0 0 0 nmos_rvt l=20n nfin=3
Nls_p ls t0 vload vload pmos_rvt l=20n nfin=3
Nls_n ls t0 0 0 nmos_rvt l=20n nfin=3
Cl_lc lc 0 0.5f
Cl_ls ls 0 0.5f

.options method=trap rshunt=1e10
* the stack nodes of the off nand and tri-state devices float at the operating point, and at -40 c their
* leakage is too small for the solver; the shunt keeps the matrix regular and adds 0.07 na a node

* the latches power up in either state; start them flushed, as after the disabled cycles ahead of any enable
.ic v(xgate.master_b)={vdd} v(xgate.en_l)=0

.csparam tstop={19*period}
.csparam tperiod={period}
.csparam t5={5*period}
.csparam t13={13*period}

.control
tran 1p $&tstop
let vth = v(vdd)[0]/2

meas tran gate_delay_rise trig v(clkp) val=$&vth rise=1 td=$&t5 targ v(t0) val=$&vth rise=1 td=$&t5
meas tran gate_delay_fall trig v(clkp) val=$&vth fall=1 td=$&t5 targ v(t0) val=$&vth fall=1 td=$&t5
meas tran gate_delay_inv_rise trig v(clkn) val=$&vth rise=1 td=$&t13 targ v(t0) val=$&vth rise=1 td=$&t13
meas tran gate_delay_inv_fall trig v(clkn) val=$&vth fall=1 td=$&t13 targ v(t0) val=$&vth fall=1 td=$&t13
let gate_skew_ps = (gate_delay_rise - gate_delay_fall)*1e12
let gate_inv_skew_ps = (gate_delay_inv_rise - gate_delay_inv_fall)*1e12
meas tran gate_supply avg i(Vdd) from=$&t5 to=$&t13
let gate_supply_ua = -gate_supply*1e6
print gate_skew_ps gate_inv_skew_ps gate_supply_ua

* shortest complete pulse at t0 while enabled; a low longer than 1.5 periods is a disabled gap
let y = v(t0)
let t = time
let n = length(t)
let i = 1
let last = 0
let lastdir = 0
let minwidth = 1
let pulses = 0
while i < n
  if y[i-1] < vth
    if y[i] >= vth
      let tc = t[i-1] + (vth - y[i-1])*(t[i]-t[i-1])/(y[i]-y[i-1])
      if lastdir < 0
        if tc - last < 1.5*tperiod
          if tc - last < minwidth
            let minwidth = tc - last
          end
        end
      end
      let last = tc
      let lastdir = 1
    end
  else
    if y[i] < vth
      let tc = t[i-1] + (vth - y[i-1])*(t[i]-t[i-1])/(y[i]-y[i-1])
      if lastdir > 0
        let pulses = pulses + 1
        if tc - last < minwidth
          let minwidth = tc - last
        end
      end
      let last = tc
      let lastdir = -1
    end
  end
  let i = i + 1
end
let min_pulse_pct = minwidth/tperiod*100
if pulses = 0
  let min_pulse_pct = 0
end
print min_pulse_pct pulses
.endc
.end
