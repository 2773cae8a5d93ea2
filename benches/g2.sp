penny-gauge G2 DC gain through the core, loaded by the second integrator
.include spice/core.spice
.include benches/g2.spice
Xint2 G2P G2N VREFP VREFN VCM PH1 PH1B PH2 PH2B PH2D PH2DB D DB V2P V2N VDD 0 int2
.end
