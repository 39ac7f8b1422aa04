.subckt ogate_flop d q clock clock_b vdd vss

* master, open while clock is high
Nm1 d clock m vss nmos_rvt l=20n nfin=1
Nm2 d clock_b m vdd pmos_rvt l=20n nfin=1
Nm3 mb m vdd vdd pmos_rvt l=20n nfin=1
Nm4 mb m vss vss nmos_rvt l=20n nfin=1
Nm5 mkeep_p mb vdd vdd pmos_rvt l=20n nfin=1
Nm6 m clock mkeep_p vdd pmos_rvt l=20n nfin=1
Nm7 m clock_b mkeep_n vss nmos_rvt l=20n nfin=1
Nm8 mkeep_n mb vss vss nmos_rvt l=20n nfin=1

* slave, open while clock is low
Ns1 mb clock_b s vss nmos_rvt l=20n nfin=1
Ns2 mb clock s vdd pmos_rvt l=20n nfin=1
Ns3 q s vdd vdd pmos_rvt l=20n nfin=1
Ns4 q s vss vss nmos_rvt l=20n nfin=1
Ns5 skeep_p q vdd vdd pmos_rvt l=20n nfin=1
Ns6 s clock_b skeep_p vdd pmos_rvt l=20n nfin=1
Ns7 s clock skeep_n vss nmos_rvt l=20n nfin=1
Ns8 skeep_n q vss vss nmos_rvt l=20n nfin=1

Cw_m m vss {0.15f*wire}
Cw_mb mb vss {0.15f*wire}
Cw_mkeep_p mkeep_p vss {0.15f*wire}
Cw_mkeep_n mkeep_n vss {0.15f*wire}
Cw_s s vss {0.15f*wire}
Cw_skeep_p skeep_p vss {0.15f*wire}
Cw_skeep_n skeep_n vss {0.15f*wire}
.ends ogate_flop

.subckt ogate in out stby frozen vdd vss

* close request, low when stby and frozen are both high
Nreq_pa request_b stby vdd vdd pmos_rvt l=20n nfin=1
Nreq_pb request_b frozen vdd vdd pmos_rvt l=20n nfin=1
Nreq_na request_b stby request_s vss nmos_rvt l=20n nfin=1
Nreq_nb request_s frozen vss vss nmos_rvt l=20n nfin=1

* flop clocks from the gated signal
Nck_pb clock_b in vdd vdd pmos_rvt l=20n nfin=1 $ only load on in besides the nand
Nck_nb clock_b in vss vss nmos_rvt l=20n nfin=1
Nck_p clock clock_b vdd vdd pmos_rvt l=20n nfin=1
Nck_n clock clock_b vss vss nmos_rvt l=20n nfin=1

* two-flop synchroniser, both flops take the falling edge of in
* so en moves only during the low phase and the nand output is already high
Xsync1 request_b sync clock clock_b vdd vss ogate_flop
Xsync2 sync en clock clock_b vdd vss ogate_flop

* through path
* in sits at the top of the nand stack, so the node below it is already discharged by en
Nnand_pa out_b in vdd vdd pmos_rvt l=20n nfin=4 $ kit nand2xp5 at twice its fins
Nnand_pb out_b en vdd vdd pmos_rvt l=20n nfin=4
Nnand_na out_b in nand_s vss nmos_rvt l=20n nfin=6
Nnand_nb nand_s en vss vss nmos_rvt l=20n nfin=6
Nout_p out out_b vdd vdd pmos_rvt l=20n nfin=6 $ p6 n5 balances rise and fall over the corners
Nout_n out out_b vss vss nmos_rvt l=20n nfin=5

Cw_in in vss {0.15f*wire}
Cw_out out vss {0.15f*wire}
Cw_out_b out_b vss {0.15f*wire}
Cw_nand_s nand_s vss {0.15f*wire}
Cw_en en vss {0.15f*wire}
Cw_sync sync vss {0.15f*wire}
Cw_clock clock vss {0.15f*wire}
Cw_clock_b clock_b vss {0.15f*wire}
Cw_request_b request_b vss {0.15f*wire}
Cw_request_s request_s vss {0.15f*wire}
Cw_stby stby vss {1f*wire} $ routed from the port
Cw_frozen frozen vss {1f*wire} $ routed from the logic
.ends ogate
