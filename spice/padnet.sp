.subckt padnet in outp outn vdd vss

* true side, in scaled into 0.375 vdd to vdd
Rin in outp {7.8k*rscale}
Rup_p vdd outp {13k*rscale}
Cedge_p outp vss {1.45f*cscale} $ slows the buffer edge toward the pad edge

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
