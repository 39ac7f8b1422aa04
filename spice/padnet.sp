.subckt padnet in outp outn vdd vss

* true side, in scaled about mid-supply
Rin in outp {3k*rscale}
Rup_p vdd outp {36k*rscale}
Rdn_p outp vss {36k*rscale}

* complement side held at mid-supply
Rup_n vdd outn {30k*rscale}
Rdn_n outn vss {30k*rscale}
Cdec_n outn vss {50f*cscale}

Cw_in in vss {1f*wire}
Cw_outp outp vss {0.15f*wire}
Cw_outn outn vss {0.15f*wire}
.ends
