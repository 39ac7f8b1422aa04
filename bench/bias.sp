bias reference start-up and corner current
.include header.sp
.include cells.sp

.param fkick=1.6e9

* supply ramped from 0 in 1 ns; the second and third copies see the supply from t = 0
Vramp vramp 0 pwl(0 0 1n {vdd})
Vdd vdd 0 {vdd}

Xramp nb_ramp pb_ramp vramp 0 bias
Xzero nb_zero pb_zero vdd 0 bias
Xstuck nb_stuck pb_stuck vdd 0 bias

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

* bias runs to the other blocks
Cw_nb_ramp nb_ramp 0 {1f*wire}
Cw_pb_ramp pb_ramp 0 {1f*wire}

* twenty mirror gates on each output, drains switched to couple kicks in
Vkick kick 0 pulse(0 {vdd} 0.2n 20p 20p {0.5/fkick-20p} {1/fkick})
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

* the third copy starts in the zero-current state
.ic v(nb_stuck)=0 v(pb_stuck)={vdd} v(xstuck.ptat_n)=0 v(xstuck.ptat_p)={vdd} v(xstuck.vgs_b)=0 v(xstuck.vgs_a)=0 v(xstuck.vgs_p)={vdd}

.options method=trap
.tran 1p 25n uic

.meas tran bias_in_ua avg par('i(Vin_probe)*1e6') from=22n to=25n
.meas tran bias_ip_ua avg par('i(Vip_probe)*1e6') from=22n to=25n
.meas tran bias_in_zero_ua avg par('i(Vin_zero)*1e6') from=22n to=25n
.meas tran bias_in_stuck_ua avg par('i(Vin_stuck)*1e6') from=22n to=25n
.meas tran bias_start_ramp when par('i(Vin_probe)*1e6')=2.5 rise=1
.meas tran bias_start_stuck when par('i(Vin_stuck)*1e6')=2.5 rise=1
.meas tran nb_max max v(nb_ramp) from=22n to=25n
.meas tran nb_min min v(nb_ramp) from=22n to=25n
.meas tran pb_max max v(pb_ramp) from=22n to=25n
.meas tran pb_min min v(pb_ramp) from=22n to=25n
.meas tran nbias_v avg v(nb_ramp) from=22n to=25n
.meas tran pbias_v avg v(pb_ramp) from=22n to=25n
.meas tran bias_supply_ua avg par('-i(Vdd)*1e6/2') from=22n to=25n

.meas tran nbias_ripple_mv param='(nb_max-nb_min)*1000'
.meas tran pbias_ripple_mv param='(pb_max-pb_min)*1000'
.meas tran bias_start_ramp_ns param='bias_start_ramp*1e9'
.meas tran bias_start_stuck_ns param='bias_start_stuck*1e9'
.end
