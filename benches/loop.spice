* Bench around the whole modulator: ideal sources outside the IP, through their source impedances
.param tclk={1/fclk}
* G2 output common mode: a line through its values at the three corners (1.305, 1.38 and 1.45 V)
.param v2cm={vdd-0.42-0.59*(vdd-1.8)}
.param k2nom=0.133
.param dstart=1
.param clk_high=0
.param clk_delay={tclk/2*(1-clk_high)} $ first CLK rise, modulo tclk

Vdd VDD 0 {vdd}
Vrefp refp_source 0 {vrefp}
Rrefp refp_source VREFP 1k
Vrefn refn_source 0 {vrefn}
Rrefn refn_source VREFN 1k
Vcm cm_source 0 {vcm}
Rcm cm_source VCM 1k
Rinp inp_source VINP 1k
Rinn inn_source VINN 1k
Vclk clk_source 0 pulse({clk_high*vdd} {(1-clk_high)*vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Rclk clk_source CLK 200
Vtm TM 0 0
Cdout DOUT 0 50f

* TIMESTEP OVER EACH COMPARATOR DECISION
* This source drives nothing in the IP. Its corners put a timepoint every 0.1 ns from 4 to 14 ns
* after each CLK rise, because with longer steps the implicit integration holds the StrongARM at its
* metastable point and the decision no longer follows v2.
Vstep step_mark 0 pwl(
+ 0 0 {clk_delay+4.0n} 0m {clk_delay+4.1n} 1m {clk_delay+4.2n} 0m {clk_delay+4.3n} 1m {clk_delay+4.4n} 0m {clk_delay+4.5n} 1m {clk_delay+4.6n} 0m
+ {clk_delay+4.7n} 1m {clk_delay+4.8n} 0m {clk_delay+4.9n} 1m {clk_delay+5.0n} 0m {clk_delay+5.1n} 1m {clk_delay+5.2n} 0m {clk_delay+5.3n} 1m {clk_delay+5.4n} 0m
+ {clk_delay+5.5n} 1m {clk_delay+5.6n} 0m {clk_delay+5.7n} 1m {clk_delay+5.8n} 0m {clk_delay+5.9n} 1m {clk_delay+6.0n} 0m {clk_delay+6.1n} 1m {clk_delay+6.2n} 0m
+ {clk_delay+6.3n} 1m {clk_delay+6.4n} 0m {clk_delay+6.5n} 1m {clk_delay+6.6n} 0m {clk_delay+6.7n} 1m {clk_delay+6.8n} 0m {clk_delay+6.9n} 1m {clk_delay+7.0n} 0m
+ {clk_delay+7.1n} 1m {clk_delay+7.2n} 0m {clk_delay+7.3n} 1m {clk_delay+7.4n} 0m {clk_delay+7.5n} 1m {clk_delay+7.6n} 0m {clk_delay+7.7n} 1m {clk_delay+7.8n} 0m
+ {clk_delay+7.9n} 1m {clk_delay+8.0n} 0m {clk_delay+8.1n} 1m {clk_delay+8.2n} 0m {clk_delay+8.3n} 1m {clk_delay+8.4n} 0m {clk_delay+8.5n} 1m {clk_delay+8.6n} 0m
+ {clk_delay+8.7n} 1m {clk_delay+8.8n} 0m {clk_delay+8.9n} 1m {clk_delay+9.0n} 0m {clk_delay+9.1n} 1m {clk_delay+9.2n} 0m {clk_delay+9.3n} 1m {clk_delay+9.4n} 0m
+ {clk_delay+9.5n} 1m {clk_delay+9.6n} 0m {clk_delay+9.7n} 1m {clk_delay+9.8n} 0m {clk_delay+9.9n} 1m {clk_delay+10.0n} 0m {clk_delay+10.1n} 1m {clk_delay+10.2n} 0m
+ {clk_delay+10.3n} 1m {clk_delay+10.4n} 0m {clk_delay+10.5n} 1m {clk_delay+10.6n} 0m {clk_delay+10.7n} 1m {clk_delay+10.8n} 0m {clk_delay+10.9n} 1m {clk_delay+11.0n} 0m
+ {clk_delay+11.1n} 1m {clk_delay+11.2n} 0m {clk_delay+11.3n} 1m {clk_delay+11.4n} 0m {clk_delay+11.5n} 1m {clk_delay+11.6n} 0m {clk_delay+11.7n} 1m {clk_delay+11.8n} 0m
+ {clk_delay+11.9n} 1m {clk_delay+12.0n} 0m {clk_delay+12.1n} 1m {clk_delay+12.2n} 0m {clk_delay+12.3n} 1m {clk_delay+12.4n} 0m {clk_delay+12.5n} 1m {clk_delay+12.6n} 0m
+ {clk_delay+12.7n} 1m {clk_delay+12.8n} 0m {clk_delay+12.9n} 1m {clk_delay+13.0n} 0m {clk_delay+13.1n} 1m {clk_delay+13.2n} 0m {clk_delay+13.3n} 1m {clk_delay+13.4n} 0m
+ {clk_delay+13.5n} 1m {clk_delay+13.6n} 0m {clk_delay+13.7n} 1m {clk_delay+13.8n} 0m {clk_delay+13.9n} 1m {clk_delay+14.0n} 0m {tclk} 0
+ ) r=0
Rstep step_mark 0 1k

Xdut VDD 0 VINP VINN VREFP VREFN VCM CLK TM DOUT penny_gauge

* DEFINED START
* The state is v1 = 0, v2 = 0 and the stored bit at dstart. A run normally starts in phase 2
* (clk_high = 0). There the C2b bottoms sit at the references, so the C2 tops start k2*V_R*d apart,
* which makes v2 = 0 once the bottoms return to VCM. A run started in phase 1 (clk_high = 1) holds
* the C1 bottoms at the references instead, so the C1 tops take the offset and the StrongARM
* starts resolved. Only the differential part matters; the common modes settle through R1 and R2.
.param sign_d={2*dstart-1}
.param c1_step={clk_high*sign_d*(vrefp-vrefn)/2}
.param c2_step={(1-clk_high)*k2nom*sign_d*(vrefp-vrefn)/2}
.ic v(xdut.xcore.xint1.T1P)={vcm+c1_step} v(xdut.xcore.xint1.T1N)={vcm-c1_step}
.ic v(xdut.V2P)={v2cm+c2_step} v(xdut.V2N)={v2cm-c2_step}
.ic v(xdut.xcomp.outp_n)={vdd*(1-clk_high*dstart)} v(xdut.xcomp.outn_n)={vdd*(1-clk_high*(1-dstart))}
.ic v(xdut.xcomp.decision)={dstart*vdd} v(xdut.xcomp.decision_n)={(1-dstart)*vdd}
.ic v(xdut.xcomp.master)={dstart*vdd} v(xdut.xcomp.master_n)={(1-dstart)*vdd}
.ic v(xdut.xcomp.slave)={(1-dstart)*vdd} v(xdut.xcomp.slave_n)={dstart*vdd}
