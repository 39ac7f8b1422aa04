.subckt dcc_dac d0 d1 d2 d3 d4 d5 iout nbias vdd vss

* unit current, an eighth of a bias fin
Nref1 pref nbias vss vss nmos_lvt l=20n nfin=1 $ 2.5 ua
Nref2 pref pref vdd vdd pmos_lvt l=20n nfin=8 $ eight to one down
Nref3 nref pref vdd vdd pmos_lvt l=20n nfin=1
Nref4 nref nref vss vss nmos_lvt l=20n nfin=1 $ unit cells mirror this diode

* bit 0
xu1 iout d0 nref vss dcc_dac_unit

* bit 1
xu2 iout d1 nref vss dcc_dac_unit
xu3 iout d1 nref vss dcc_dac_unit

* bit 2
xu4 iout d2 nref vss dcc_dac_unit
xu5 iout d2 nref vss dcc_dac_unit
xu6 iout d2 nref vss dcc_dac_unit
xu7 iout d2 nref vss dcc_dac_unit

* bit 3
xu8 iout d3 nref vss dcc_dac_unit
xu9 iout d3 nref vss dcc_dac_unit
xu10 iout d3 nref vss dcc_dac_unit
xu11 iout d3 nref vss dcc_dac_unit
xu12 iout d3 nref vss dcc_dac_unit
xu13 iout d3 nref vss dcc_dac_unit
xu14 iout d3 nref vss dcc_dac_unit
xu15 iout d3 nref vss dcc_dac_unit

* bit 4
xu16 iout d4 nref vss dcc_dac_unit
xu17 iout d4 nref vss dcc_dac_unit
xu18 iout d4 nref vss dcc_dac_unit
xu19 iout d4 nref vss dcc_dac_unit
xu20 iout d4 nref vss dcc_dac_unit
xu21 iout d4 nref vss dcc_dac_unit
xu22 iout d4 nref vss dcc_dac_unit
xu23 iout d4 nref vss dcc_dac_unit
xu24 iout d4 nref vss dcc_dac_unit
xu25 iout d4 nref vss dcc_dac_unit
xu26 iout d4 nref vss dcc_dac_unit
xu27 iout d4 nref vss dcc_dac_unit
xu28 iout d4 nref vss dcc_dac_unit
xu29 iout d4 nref vss dcc_dac_unit
xu30 iout d4 nref vss dcc_dac_unit
xu31 iout d4 nref vss dcc_dac_unit

* bit 5
xu32 iout d5 nref vss dcc_dac_unit
xu33 iout d5 nref vss dcc_dac_unit
xu34 iout d5 nref vss dcc_dac_unit
xu35 iout d5 nref vss dcc_dac_unit
xu36 iout d5 nref vss dcc_dac_unit
xu37 iout d5 nref vss dcc_dac_unit
xu38 iout d5 nref vss dcc_dac_unit
xu39 iout d5 nref vss dcc_dac_unit
xu40 iout d5 nref vss dcc_dac_unit
xu41 iout d5 nref vss dcc_dac_unit
xu42 iout d5 nref vss dcc_dac_unit
xu43 iout d5 nref vss dcc_dac_unit
xu44 iout d5 nref vss dcc_dac_unit
xu45 iout d5 nref vss dcc_dac_unit
xu46 iout d5 nref vss dcc_dac_unit
xu47 iout d5 nref vss dcc_dac_unit
xu48 iout d5 nref vss dcc_dac_unit
xu49 iout d5 nref vss dcc_dac_unit
xu50 iout d5 nref vss dcc_dac_unit
xu51 iout d5 nref vss dcc_dac_unit
xu52 iout d5 nref vss dcc_dac_unit
xu53 iout d5 nref vss dcc_dac_unit
xu54 iout d5 nref vss dcc_dac_unit
xu55 iout d5 nref vss dcc_dac_unit
xu56 iout d5 nref vss dcc_dac_unit
xu57 iout d5 nref vss dcc_dac_unit
xu58 iout d5 nref vss dcc_dac_unit
xu59 iout d5 nref vss dcc_dac_unit
xu60 iout d5 nref vss dcc_dac_unit
xu61 iout d5 nref vss dcc_dac_unit
xu62 iout d5 nref vss dcc_dac_unit
xu63 iout d5 nref vss dcc_dac_unit

Cw_pref pref vss {0.15f*wire}
Cw_nref nref vss {1f*wire} $ runs along all 63 units
Cw_iout iout vss {1f*wire} $ runs along all 63 units
Cw_d0 d0 vss {0.15f*wire}
Cw_d1 d1 vss {0.15f*wire}
Cw_d2 d2 vss {0.15f*wire}
Cw_d3 d3 vss {0.15f*wire}
Cw_d4 d4 vss {0.15f*wire}
Cw_d5 d5 vss {0.15f*wire}
.ends dcc_dac

.subckt dcc_dac_unit iout d nref vss
Nsw iout d mid vss nmos_rvt l=20n nfin=1
Ncs mid nref vss vss nmos_lvt l=20n nfin=1
Cw_mid mid vss {0.15f*wire}
.ends dcc_dac_unit
