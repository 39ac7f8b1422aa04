.subckt pd_dff d ck ckb q vdd vss

* master, open while ck is low
Nm1 d ckb m vss nmos_rvt l=20n nfin=1 $ minimum, half a cycle to settle
Nm2 d ck m vdd pmos_rvt l=20n nfin=1
Nm3 mb m vdd vdd pmos_rvt l=20n nfin=1
Nm4 mb m vss vss nmos_rvt l=20n nfin=1
Nm5 mkeep_p mb vdd vdd pmos_rvt l=20n nfin=1
Nm6 m ckb mkeep_p vdd pmos_rvt l=20n nfin=1
Nm7 m ck mkeep_n vss nmos_rvt l=20n nfin=1
Nm8 mkeep_n mb vss vss nmos_rvt l=20n nfin=1

* slave, open while ck is high
Ns1 mb ck s vss nmos_rvt l=20n nfin=1
Ns2 mb ckb s vdd pmos_rvt l=20n nfin=1
Ns3 q s vdd vdd pmos_rvt l=20n nfin=2 $ output wire and mux
Ns4 q s vss vss nmos_rvt l=20n nfin=2
Ns5 skeep_p q vdd vdd pmos_rvt l=20n nfin=1
Ns6 s ck skeep_p vdd pmos_rvt l=20n nfin=1
Ns7 s ckb skeep_n vss nmos_rvt l=20n nfin=1
Ns8 skeep_n q vss vss nmos_rvt l=20n nfin=1

Cw_m m vss {0.15f*wire}
Cw_mb mb vss {0.15f*wire}
Cw_mkeep_p mkeep_p vss {0.15f*wire}
Cw_mkeep_n mkeep_n vss {0.15f*wire}
Cw_s s vss {0.15f*wire}
Cw_skeep_p skeep_p vss {0.15f*wire}
Cw_skeep_n skeep_n vss {0.15f*wire}
.ends

.subckt pd ref refb fb ld dec vdd vss

* data delay, cancels the sampling lag after the fb edge
* one lvt fin in the pull-ups, because fb rises as slowly as ref, and the sense amplifier samples about
* 1.7 ps later after that edge. three rvt fins left the threshold 2.6 ps early at tt
Nb1 ref_mid ref vdd vdd pmos_lvt l=20n nfin=1 $ first stage sets most of the delay
Nb2 ref_mid ref vss vss nmos_rvt l=20n nfin=3
Nb3 ref_late ref_mid vdd vdd pmos_rvt l=20n nfin=1 $ small, light load on ref_mid
Nb4 ref_late ref_mid vss vss nmos_rvt l=20n nfin=1
Nb5 refb_mid refb vdd vdd pmos_lvt l=20n nfin=1
Nb6 refb_mid refb vss vss nmos_rvt l=20n nfin=3
Nb7 ref_early refb_mid vdd vdd pmos_rvt l=20n nfin=1
Nb8 ref_early refb_mid vss vss nmos_rvt l=20n nfin=1

* sense amplifier, evaluates while fb is high
Nsa1 tail fb vss vss nmos_rvt l=20n nfin=4 $ short sampling window
Nsa2 diff_late ref_late tail vss nmos_rvt l=20n nfin=3
Nsa3 diff_early ref_early tail vss nmos_rvt l=20n nfin=3
Nsa4 set_n reset_n diff_late vss nmos_rvt l=20n nfin=2
Nsa5 reset_n set_n diff_early vss nmos_rvt l=20n nfin=2
Nsa6 set_n reset_n vdd vdd pmos_rvt l=20n nfin=2
Nsa7 reset_n set_n vdd vdd pmos_rvt l=20n nfin=2

* precharge, internal nodes too so no decision is remembered
Nsa8 set_n fb vdd vdd pmos_rvt l=20n nfin=1
Nsa9 reset_n fb vdd vdd pmos_rvt l=20n nfin=1
Nsa10 diff_late fb vdd vdd pmos_rvt l=20n nfin=1
Nsa11 diff_early fb vdd vdd pmos_rvt l=20n nfin=1

* buffers keep the latch state off the sense nodes
Ni1 set set_n vdd vdd pmos_rvt l=20n nfin=1
Ni2 set set_n vss vss nmos_rvt l=20n nfin=1
Ni3 reset reset_n vdd vdd pmos_rvt l=20n nfin=1
Ni4 reset reset_n vss vss nmos_rvt l=20n nfin=1

* hold latch
Nh1 hmid reset vdd vdd pmos_rvt l=20n nfin=2 $ series pmos
Nh2 held held_n hmid vdd pmos_rvt l=20n nfin=2
Nh3 held reset vss vss nmos_rvt l=20n nfin=1
Nh4 held held_n vss vss nmos_rvt l=20n nfin=1
Nh5 hmid_n set vdd vdd pmos_rvt l=20n nfin=2
Nh6 held_n held hmid_n vdd pmos_rvt l=20n nfin=2
Nh7 held_n set vss vss nmos_rvt l=20n nfin=1
Nh8 held_n held vss vss nmos_rvt l=20n nfin=1

* retime on the falling edge of ref
Xretime held refb ref retimed vdd vss pd_dff

* load while ld is high, else hold dec
Nl1 ld_n ld vdd vdd pmos_rvt l=20n nfin=1 $ minimum, ld settles a cycle ahead
Nl2 ld_n ld vss vss nmos_rvt l=20n nfin=1
Nl3 retimed ld next vss nmos_rvt l=20n nfin=1
Nl4 retimed ld_n next vdd pmos_rvt l=20n nfin=1
Nl5 dec ld_n next vss nmos_rvt l=20n nfin=1
Nl6 dec ld next vdd pmos_rvt l=20n nfin=1
Xload next ref refb dec vdd vss pd_dff

Cw_ref_mid ref_mid vss {0.15f*wire}
Cw_refb_mid refb_mid vss {0.15f*wire}
Cw_ref_late ref_late vss {0.15f*wire}
Cw_ref_early ref_early vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
Cw_diff_late diff_late vss {0.15f*wire}
Cw_diff_early diff_early vss {0.15f*wire}
Cw_set_n set_n vss {0.15f*wire}
Cw_reset_n reset_n vss {0.15f*wire}
Cw_set set vss {0.15f*wire}
Cw_reset reset vss {0.15f*wire}
Cw_held held vss {0.15f*wire}
Cw_held_n held_n vss {0.15f*wire}
Cw_hmid hmid vss {0.15f*wire}
Cw_hmid_n hmid_n vss {0.15f*wire}
Cw_retimed retimed vss {0.15f*wire}
Cw_ld_n ld_n vss {0.15f*wire}
Cw_next next vss {0.15f*wire}
Cw_dec dec vss {0.15f*wire}
.ends
