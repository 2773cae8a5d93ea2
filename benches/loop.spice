* Bench around the whole modulator: ideal sources outside the IP, through their source impedances
.param tclk={1/fclk}
.param v2cm={vdd-0.5}
.param k2nom=0.13
.param dstart=1

Vdd VDD 0 {vdd}
Vrefp refp_source 0 {vrefp}
Rrefp refp_source VREFP 1k
Vrefn refn_source 0 {vrefn}
Rrefn refn_source VREFN 1k
Vcm cm_source 0 {vcm}
Rcm cm_source VCM 1k
Rinp inp_source VINP 1k
Rinn inn_source VINN 1k
Vclk clk_source 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Rclk clk_source CLK 200
Vtm TM 0 0
Cdout DOUT 0 50f

Xdut VDD 0 VINP VINN VREFP VREFN VCM CLK TM DOUT penny_gauge

* DEFINED START
* The run starts in phase 2 with v1 = 0 and the stored bit at dstart. The C2b bottoms then sit
* at the references, so the C2 tops start k2*V_R*d apart, which makes v2 = 0 once they return to VCM.
* Only the differential part matters; the common mode settles through R2.
.ic v(xdut.xcore.xint1.T1P)={vcm} v(xdut.xcore.xint1.T1N)={vcm}
.ic v(xdut.V2P)={v2cm+k2nom*(vrefp-vrefn)*(2*dstart-1)/2} v(xdut.V2N)={v2cm-k2nom*(vrefp-vrefn)*(2*dstart-1)/2}
.ic v(xdut.xcomp.decision)={dstart*vdd} v(xdut.xcomp.decision_n)={(1-dstart)*vdd}
.ic v(xdut.xcomp.master)={dstart*vdd} v(xdut.xcomp.master_n)={(1-dstart)*vdd}
.ic v(xdut.xcomp.slave)={(1-dstart)*vdd} v(xdut.xcomp.slave_n)={dstart*vdd}
