bias reference start-up and corner current
.include header.sp
.include cells.sp

.param fkick=1.6e9 tstep=2n tkick=14n

* four copies: supply ramped from 0 in 1 ns, supply present at t = 0 with every node at 0 V, the same
* from the zero-current state, and supply stepped from 0 in 10 ps at tstep
Vramp vramp 0 pwl(0 0 1n {vdd})
Vzero vzero 0 {vdd}
Vstuck vstuck 0 {vdd}
Vstep vstep 0 pwl(0 0 {tstep} 0 {tstep+10p} {vdd})

Xramp nb_ramp pb_ramp vramp 0 bias
Xzero nb_zero pb_zero vzero 0 bias
Xstuck nb_stuck pb_stuck vstuck 0 bias
Xstep nb_step pb_step vstep 0 bias

* a fifth copy starts with uic from the operating point that the other testbenches preset, which
* holds only at tt, ss and ff
Vpreset vpreset 0 {vdd}
Xpreset nb_preset pb_preset vpreset 0 bias

* mirror probes with vds equal to vgs
En_probe dn_probe 0 nb_ramp 0 1
Vin_probe dn_probe dn_mirror 0
Nprobe_n dn_mirror nb_ramp 0 0 nmos_lvt l=20n nfin=2
Ep_probe dp_probe 0 pb_ramp 0 1
Vip_probe dp_mirror dp_probe 0
Nprobe_p dp_mirror pb_ramp vramp vramp pmos_lvt l=20n nfin=2

En_zero dn_zero 0 nb_zero 0 1
Vin_zero dn_zero dnz_mirror 0
Nprobe_nz dnz_mirror nb_zero 0 0 nmos_lvt l=20n nfin=2
En_stuck dn_stuck 0 nb_stuck 0 1
Vin_stuck dn_stuck dns_mirror 0
Nprobe_ns dns_mirror nb_stuck 0 0 nmos_lvt l=20n nfin=2
En_step dn_step 0 nb_step 0 1
Vin_step dn_step dnt_mirror 0
Nprobe_nt dnt_mirror nb_step 0 0 nmos_lvt l=20n nfin=2

* bias runs to the other blocks
Cw_nb_ramp nb_ramp 0 {1f*wire}
Cw_pb_ramp pb_ramp 0 {1f*wire}
Cw_nb_zero nb_zero 0 {1f*wire}
Cw_pb_zero pb_zero 0 {1f*wire}
Cw_nb_stuck nb_stuck 0 {1f*wire}
Cw_pb_stuck pb_stuck 0 {1f*wire}
Cw_nb_step nb_step 0 {1f*wire}
Cw_pb_step pb_step 0 {1f*wire}
Cw_nb_preset nb_preset 0 {1f*wire}
Cw_pb_preset pb_preset 0 {1f*wire}

* twenty mirror gates on each output of the first copy, drains switched to couple kicks in from tkick
Vkick kick 0 pulse(0 {vdd} {tkick} 20p 20p {0.5/fkick-20p} {1/fkick})
Nload_n1 kick nb_ramp 0 0 nmos_lvt l=20n nfin=2
Nload_n2 kick nb_ramp 0 0 nmos_lvt l=20n nfin=2
Nload_n3 kick nb_ramp 0 0 nmos_lvt l=20n nfin=2
Nload_n4 kick nb_ramp 0 0 nmos_lvt l=20n nfin=2
Nload_n5 kick nb_ramp 0 0 nmos_lvt l=20n nfin=2
Nload_n6 kick nb_ramp 0 0 nmos_lvt l=20n nfin=2
Nload_n7 kick nb_ramp 0 0 nmos_lvt l=20n nfin=2
Nload_n8 kick nb_ramp 0 0 nmos_lvt l=20n nfin=2
Nload_n9 kick nb_ramp 0 0 nmos_lvt l=20n nfin=2
Nload_n10 kick nb_ramp 0 0 nmos_lvt l=20n nfin=2
Nload_n11 kick nb_ramp 0 0 nmos_lvt l=20n nfin=2
Nload_n12 kick nb_ramp 0 0 nmos_lvt l=20n nfin=2
Nload_n13 kick nb_ramp 0 0 nmos_lvt l=20n nfin=2
Nload_n14 kick nb_ramp 0 0 nmos_lvt l=20n nfin=2
Nload_n15 kick nb_ramp 0 0 nmos_lvt l=20n nfin=2
Nload_n16 kick nb_ramp 0 0 nmos_lvt l=20n nfin=2
Nload_n17 kick nb_ramp 0 0 nmos_lvt l=20n nfin=2
Nload_n18 kick nb_ramp 0 0 nmos_lvt l=20n nfin=2
Nload_n19 kick nb_ramp 0 0 nmos_lvt l=20n nfin=2
Nload_n20 kick nb_ramp 0 0 nmos_lvt l=20n nfin=2
Nload_p1 kick pb_ramp vramp vramp pmos_lvt l=20n nfin=2
Nload_p2 kick pb_ramp vramp vramp pmos_lvt l=20n nfin=2
Nload_p3 kick pb_ramp vramp vramp pmos_lvt l=20n nfin=2
Nload_p4 kick pb_ramp vramp vramp pmos_lvt l=20n nfin=2
Nload_p5 kick pb_ramp vramp vramp pmos_lvt l=20n nfin=2
Nload_p6 kick pb_ramp vramp vramp pmos_lvt l=20n nfin=2
Nload_p7 kick pb_ramp vramp vramp pmos_lvt l=20n nfin=2
Nload_p8 kick pb_ramp vramp vramp pmos_lvt l=20n nfin=2
Nload_p9 kick pb_ramp vramp vramp pmos_lvt l=20n nfin=2
Nload_p10 kick pb_ramp vramp vramp pmos_lvt l=20n nfin=2
Nload_p11 kick pb_ramp vramp vramp pmos_lvt l=20n nfin=2
Nload_p12 kick pb_ramp vramp vramp pmos_lvt l=20n nfin=2
Nload_p13 kick pb_ramp vramp vramp pmos_lvt l=20n nfin=2
Nload_p14 kick pb_ramp vramp vramp pmos_lvt l=20n nfin=2
Nload_p15 kick pb_ramp vramp vramp pmos_lvt l=20n nfin=2
Nload_p16 kick pb_ramp vramp vramp pmos_lvt l=20n nfin=2
Nload_p17 kick pb_ramp vramp vramp pmos_lvt l=20n nfin=2
Nload_p18 kick pb_ramp vramp vramp pmos_lvt l=20n nfin=2
Nload_p19 kick pb_ramp vramp vramp pmos_lvt l=20n nfin=2
Nload_p20 kick pb_ramp vramp vramp pmos_lvt l=20n nfin=2

* zero-current state of the third copy, the core and the pmos side at the supply and every other node
* at 0 V
.ic v(xstuck.core_drive)={vdd} v(xstuck.core_vgs)={vdd} v(xstuck.nsource_1)={vdd} v(xstuck.nsource_s)={vdd}
+ v(xstuck.nturn)={vdd} v(xstuck.nturn_1)={vdd} v(xstuck.nturn_s)={vdd} v(pb_stuck)={vdd}
+ v(xstuck.pbias_1)={vdd} v(xstuck.pbias_2)={vdd} v(xstuck.pbias_3)={vdd} v(xstuck.pbias_4)={vdd}
+ v(xstuck.pbias_5)={vdd} v(xstuck.pbias_6)={vdd} v(xstuck.pbias_7)={vdd} v(xstuck.pbias_8)={vdd}
+ v(xstuck.pbias_9)={vdd} v(xstuck.pbias_10)={vdd} v(xstuck.pbias_11)={vdd} v(xstuck.pbias_12)={vdd}
+ v(xstuck.pbias_13)={vdd} v(xstuck.pbias_14)={vdd} v(xstuck.start_1)={vdd} v(xstuck.start_2)={vdd}
+ v(xstuck.vgs_1)={vdd} v(xstuck.vgs_2)={vdd} v(xstuck.vgs_3)={vdd}

.func pick(typical, slow, fast) {vdd > 0.72 ? fast : (vdd < 0.68 ? slow : typical)}
.ic v(vpreset)={vdd} v(nb_preset)={pick(0.2953, 0.2837, 0.3046)} v(pb_preset)={pick(0.3852, 0.3777, 0.3981)}
+ v(xpreset.core_vgs)={pick(0.4137, 0.4102, 0.4235)} v(xpreset.vgs_1)={pick(0.6851, 0.6467, 0.7226)}
+ v(xpreset.vgs_2)={pick(0.6659, 0.6235, 0.7064)} v(xpreset.vgs_3)={pick(0.6357, 0.5883, 0.6795)}
+ v(xpreset.core_drive)={pick(0.2839, 0.3451, 0.2446)} v(xpreset.follower)={pick(0.2047, 0.1726, 0.2291)}
+ v(xpreset.diode_1)={pick(0.0362, 0.0349, 0.0372)} v(xpreset.follower_s)={pick(0.0269, 0.0239, 0.0293)}
+ v(xpreset.diode_2)={pick(0.0489, 0.0497, 0.0479)} v(xpreset.diode_3)={pick(0.0695, 0.0737, 0.0654)}
+ v(xpreset.feed_s)={pick(0.0889, 0.0950, 0.0829)} v(xpreset.ncopy_1)={pick(0.0851, 0.0905, 0.0797)}
+ v(xpreset.ncopy_s)={pick(0.0771, 0.0805, 0.0732)} v(xpreset.ncopy_2)={pick(0.0964, 0.1046, 0.0888)}
+ v(xpreset.ncopy_3)={pick(0.1159, 0.1285, 0.1047)} v(xpreset.nturn)={pick(0.2626, 0.2702, 0.2673)}
+ v(xpreset.nturn_s)={pick(0.4694, 0.4240, 0.5159)} v(xpreset.nturn_1)={pick(0.4472, 0.3979, 0.4968)}
+ v(xpreset.nsource_s)={pick(0.4698, 0.4243, 0.5163)} v(xpreset.nsource_1)={pick(0.4481, 0.3985, 0.4979)}
+ v(xpreset.nbias_1)={pick(0.0029, 0.0034, 0.0025)} v(xpreset.nbias_2)={pick(0.0059, 0.0070, 0.0051)}
+ v(xpreset.nbias_3)={pick(0.0091, 0.0108, 0.0078)} v(xpreset.nbias_4)={pick(0.0124, 0.0147, 0.0106)}
+ v(xpreset.nbias_5)={pick(0.0159, 0.0188, 0.0136)} v(xpreset.nbias_6)={pick(0.0196, 0.0233, 0.0167)}
+ v(xpreset.nbias_7)={pick(0.0235, 0.0280, 0.0201)} v(xpreset.nbias_8)={pick(0.0278, 0.0330, 0.0237)}
+ v(xpreset.nbias_9)={pick(0.0324, 0.0386, 0.0276)} v(xpreset.nbias_10)={pick(0.0375, 0.0447, 0.0318)}
+ v(xpreset.nbias_11)={pick(0.0431, 0.0515, 0.0366)} v(xpreset.nbias_12)={pick(0.0496, 0.0593, 0.0419)}
+ v(xpreset.nbias_13)={pick(0.0572, 0.0685, 0.0483)} v(xpreset.nbias_14)={pick(0.0667, 0.0799, 0.0561)}
+ v(xpreset.nbias_15)={pick(0.0795, 0.0955, 0.0667)} v(xpreset.nbias_16)={pick(0.1009, 0.1211, 0.0845)}
+ v(xpreset.pcopy_1)={pick(0.0858, 0.0913, 0.0803)} v(xpreset.pcopy_s)={pick(0.0775, 0.0810, 0.0737)}
+ v(xpreset.pcopy_2)={pick(0.0976, 0.1058, 0.0898)} v(xpreset.pcopy_3)={pick(0.1185, 0.1313, 0.1071)}
+ v(xpreset.pbias_1)={pick(0.6957, 0.6597, 0.7315)} v(xpreset.pbias_2)={pick(0.6913, 0.6542, 0.7278)}
+ v(xpreset.pbias_3)={pick(0.6866, 0.6484, 0.7240)} v(xpreset.pbias_4)={pick(0.6817, 0.6423, 0.7199)}
+ v(xpreset.pbias_5)={pick(0.6764, 0.6359, 0.7157)} v(xpreset.pbias_6)={pick(0.6709, 0.6290, 0.7111)}
+ v(xpreset.pbias_7)={pick(0.6649, 0.6216, 0.7062)} v(xpreset.pbias_8)={pick(0.6583, 0.6135, 0.7008)}
+ v(xpreset.pbias_9)={pick(0.6511, 0.6046, 0.6949)} v(xpreset.pbias_10)={pick(0.6430, 0.5946, 0.6883)}
+ v(xpreset.pbias_11)={pick(0.6336, 0.5830, 0.6806)} v(xpreset.pbias_12)={pick(0.6223, 0.5691, 0.6713)}
+ v(xpreset.pbias_13)={pick(0.6074, 0.5510, 0.6589)} v(xpreset.pbias_14)={pick(0.5836, 0.5228, 0.6386)}
+ v(xpreset.start_1)={pick(0.6686, 0.6279, 0.7064)} v(xpreset.start_2)={pick(0.6214, 0.5734, 0.6628)}
+ v(xpreset.start_sense)={pick(0.0037, 0.0042, 0.0037)}

.options method=trap
.csparam tstep={tstep}
.tran 1p 25n uic

.control
run

* settled current and the last time each copy was more than 2% from it, the first copy before its kicks
let in_ramp = i(vin_probe)
let in_zero = i(vin_zero)
let in_stuck = i(vin_stuck)
let in_step = i(vin_step)
meas tran in_ramp_end avg in_ramp from=22n to=25n
meas tran in_ramp_calm avg in_ramp from=11n to=14n
meas tran in_zero_end avg in_zero from=22n to=25n
meas tran in_stuck_end avg in_stuck from=22n to=25n
meas tran in_step_end avg in_step from=22n to=25n
meas tran ip_ramp_end avg i(vip_probe) from=22n to=25n
let off_ramp = abs(in_ramp / in_ramp_calm - 1) * (time lt 14e-9)
let off_zero = abs(in_zero / in_zero_end - 1)
let off_stuck = abs(in_stuck / in_stuck_end - 1)
let off_step = abs(in_step / in_step_end - 1)
meas tran settle_ramp when off_ramp=0.02 cross=last
meas tran settle_zero when off_zero=0.02 cross=last
meas tran settle_stuck when off_stuck=0.02 cross=last
meas tran settle_step when off_step=0.02 cross=last

* the preset copy against its own settled nbias, from 0.2 ns on, and the last time it was 2 mV away
meas tran nb_preset_end avg v(nb_preset) from=22n to=25n
let off_preset = abs(v(nb_preset) - nb_preset_end)
meas tran preset_dev max off_preset from=0.2n to=25n
meas tran settle_preset when off_preset=2m cross=last

meas tran nb_max max v(nb_ramp) from=22n to=25n
meas tran nb_min min v(nb_ramp) from=22n to=25n
meas tran pb_max max v(pb_ramp) from=22n to=25n
meas tran pb_min min v(pb_ramp) from=22n to=25n
meas tran nb_avg avg v(nb_ramp) from=22n to=25n
meas tran pb_avg avg v(pb_ramp) from=22n to=25n
meas tran supply avg i(vzero) from=22n to=25n

let bias_in_ua = in_ramp_end * 1e6
let bias_ip_ua = ip_ramp_end * 1e6
let bias_in_zero_ua = in_zero_end * 1e6
let bias_in_stuck_ua = in_stuck_end * 1e6
let bias_in_step_ua = in_step_end * 1e6
let bias_settle_ramp_ns = settle_ramp * 1e9
let bias_settle_zero_ns = settle_zero * 1e9
let bias_settle_stuck_ns = settle_stuck * 1e9
let bias_settle_step_ns = (settle_step - tstep) * 1e9
let bias_preset_dev_mv = preset_dev * 1000
let bias_settle_preset_ns = settle_preset * 1e9
let nbias_v = nb_avg
let pbias_v = pb_avg
let nbias_ripple_mv = (nb_max - nb_min) * 1000
let pbias_ripple_mv = (pb_max - pb_min) * 1000
let bias_supply_ua = -supply * 1e6
let tstop_reached = time[length(time)-1]
echo "bias_in_ua = $&bias_in_ua"
echo "bias_ip_ua = $&bias_ip_ua"
echo "bias_in_zero_ua = $&bias_in_zero_ua"
echo "bias_in_stuck_ua = $&bias_in_stuck_ua"
echo "bias_in_step_ua = $&bias_in_step_ua"
echo "bias_settle_ramp_ns = $&bias_settle_ramp_ns"
echo "bias_settle_zero_ns = $&bias_settle_zero_ns"
echo "bias_settle_stuck_ns = $&bias_settle_stuck_ns"
echo "bias_settle_step_ns = $&bias_settle_step_ns"
echo "bias_preset_dev_mv = $&bias_preset_dev_mv"
echo "bias_settle_preset_ns = $&bias_settle_preset_ns"
echo "nbias_v = $&nbias_v"
echo "pbias_v = $&pbias_v"
echo "nbias_ripple_mv = $&nbias_ripple_mv"
echo "pbias_ripple_mv = $&pbias_ripple_mv"
echo "bias_supply_ua = $&bias_supply_ua"
echo "tstop_reached = $&tstop_reached"
.endc
.end
