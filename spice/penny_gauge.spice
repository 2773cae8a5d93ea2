* Whole modulator: phase generator, core, second integrator and comparator
.subckt penny_gauge VDD VSS VINP VINN VREFP VREFN VCM CLK TM DOUT
Xphase CLK PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB VDD VSS phasegen
Xcore VINP VINN VREFP VREFN VCM TM PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB DOUT DB G2P G2N VDD VSS core
Xint2 G2P G2N VREFP VREFN VCM PH1 PH1B PH2 PH2B PH2D PH2DB DOUT DB V2P V2N VDD VSS int2
Xcomp V2P V2N PH1D PH1B DOUT DB VDD VSS comparator
.ends penny_gauge
