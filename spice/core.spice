* First integrator, G2 and its bias: the part of the modulator that is drawn
.subckt core VINP VINN VREFP VREFN VCM TM PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB D DB OUTP OUTN VDD VSS
Xint1 VINP VINN VREFP VREFN VCM TM PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB D DB GATEP GATEN VDD VSS int1
Xg2 GATEP GATEN OUTP OUTN VBN VDD VSS g2
Xbias VBN VDD VSS g2bias
.ends core
