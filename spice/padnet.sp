.subckt padnet in outp outn vdd vss

* true side, in scaled into 0.375 vdd to vdd
Rin in outp {3.9k*rscale}
Rup_p vdd outp {6.5k*rscale}
Ncap_p vss outp vss vss nmos_slvt l=20n nfin=68 $ slows the buffer edge toward the pad edge
* a mos capacitor, because its gate capacitance at the crossing moves against the resistors (3.2 ff at
* ss, 3.9 at tt, 4.9 at ff), so the network's rc holds over the corners. a designed capacitor moved with
* them and spread the replica delay by 3 ps from ff to ss

* complement side held at mid-supply, the pad common mode
* the sides cross at a fifth of the in swing, earlier on a slower edge, which cancels most of the
* extra receiver delay that a slow replica buffer edge causes
Rup_n vdd outn {30k*rscale}
Rdn_n outn vss {30k*rscale}
Cdec_n outn vss {50f*cscale} $ holds outn against kickback from the pair

Cw_in in vss {0.15f*wire}
Cw_outp outp vss {0.15f*wire}
Cw_outn outn vss {0.15f*wire}
.ends
