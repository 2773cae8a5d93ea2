* Bench around the whole modulator: ideal sources outside the IP, through their source impedances
.param tclk={1/fclk}
* G2 output common mode: a line through its values at the three corners (1.315, 1.395 and 1.473 V)
.param v2cm={vdd-0.405-0.561*(vdd-1.8)}
.param k2nom=0.133
.param dstart=1
.param clk_high=0
.param clk_delay={tclk/2*(1-clk_high)} $ first CLK rise, modulo tclk

* KLU solves the loop in 10 to 15 % less CPU than Sparse 1.3. A 256-clock run at tt and x = 0.4 gave
* 178 ones with either solver, while single bits differed from clock 32 on, where round-off moves a
* decision on an input of microvolts.
.option klu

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
* These sources drive nothing in the IP. Their corners put a timepoint every 0.1 ns from 0.6 ns before
* PH1D rises to 3.4 ns after, because with longer steps the implicit integration holds the StrongARM at
* its metastable point and the decision no longer follows v2. At a corner's own supply and temperature
* the window sits on that corner's edge. The deck composer sets corner_conditions = 0 for any other
* supply, temperature or passive level, and the window then spans the edges of every process and
* temperature at the run's supply, up to 8 ns in all.
.param corner_conditions=1
* PH1D edge after the CLK rise in the loop at 1.62, 1.8 and 1.98 V
.param edge_corner={vdd < 1.8 ? 8.09n+(1.8-vdd)/0.18*(11.39n-8.09n) : 8.09n-(vdd-1.8)/0.18*(8.09n-6.52n)} $ ss -40 C, tt 27 C, ff 85 C
.param edge_earliest={vdd < 1.8 ? 6.61n+(1.8-vdd)/0.18*(8.61n-6.61n) : 6.61n-(vdd-1.8)/0.18*(6.61n-5.25n)} $ ff -40 C
.param edge_latest={vdd < 1.8 ? 9.95n+(1.8-vdd)/0.18*(12.39n-9.95n) : 9.95n-(vdd-1.8)/0.18*(9.95n-8.33n)} $ ss 85 C
.param mark_start={corner_conditions ? edge_corner-0.6n : edge_earliest-0.6n}
.param mark_late={corner_conditions ? edge_corner-0.6n : edge_latest-0.6n}
Vmark_edge step_edge 0 pwl(
+ 0 0 {clk_delay+mark_start+0.0n} 0 {clk_delay+mark_start+0.1n} 1m {clk_delay+mark_start+0.2n} 0
+ {clk_delay+mark_start+0.3n} 1m {clk_delay+mark_start+0.4n} 0 {clk_delay+mark_start+0.5n} 1m
+ {clk_delay+mark_start+0.6n} 0 {clk_delay+mark_start+0.7n} 1m {clk_delay+mark_start+0.8n} 0
+ {clk_delay+mark_start+0.9n} 1m {clk_delay+mark_start+1.0n} 0 {clk_delay+mark_start+1.1n} 1m
+ {clk_delay+mark_start+1.2n} 0 {clk_delay+mark_start+1.3n} 1m {clk_delay+mark_start+1.4n} 0
+ {clk_delay+mark_start+1.5n} 1m {clk_delay+mark_start+1.6n} 0 {clk_delay+mark_start+1.7n} 1m
+ {clk_delay+mark_start+1.8n} 0 {clk_delay+mark_start+1.9n} 1m {clk_delay+mark_start+2.0n} 0
+ {clk_delay+mark_start+2.1n} 1m {clk_delay+mark_start+2.2n} 0 {clk_delay+mark_start+2.3n} 1m
+ {clk_delay+mark_start+2.4n} 0 {clk_delay+mark_start+2.5n} 1m {clk_delay+mark_start+2.6n} 0
+ {clk_delay+mark_start+2.7n} 1m {clk_delay+mark_start+2.8n} 0 {clk_delay+mark_start+2.9n} 1m
+ {clk_delay+mark_start+3.0n} 0 {clk_delay+mark_start+3.1n} 1m {clk_delay+mark_start+3.2n} 0
+ {clk_delay+mark_start+3.3n} 1m {clk_delay+mark_start+3.4n} 0 {clk_delay+mark_start+3.5n} 1m
+ {clk_delay+mark_start+3.6n} 0 {clk_delay+mark_start+3.7n} 1m {clk_delay+mark_start+3.8n} 0
+ {clk_delay+mark_start+3.9n} 1m {clk_delay+mark_start+4.0n} 0 {tclk} 0
+ ) r=0
Rmark_edge step_edge 0 1k
Vmark_late step_late 0 pwl(
+ 0 0 {clk_delay+mark_late+0.0n} 0 {clk_delay+mark_late+0.1n} 1m {clk_delay+mark_late+0.2n} 0
+ {clk_delay+mark_late+0.3n} 1m {clk_delay+mark_late+0.4n} 0 {clk_delay+mark_late+0.5n} 1m
+ {clk_delay+mark_late+0.6n} 0 {clk_delay+mark_late+0.7n} 1m {clk_delay+mark_late+0.8n} 0
+ {clk_delay+mark_late+0.9n} 1m {clk_delay+mark_late+1.0n} 0 {clk_delay+mark_late+1.1n} 1m
+ {clk_delay+mark_late+1.2n} 0 {clk_delay+mark_late+1.3n} 1m {clk_delay+mark_late+1.4n} 0
+ {clk_delay+mark_late+1.5n} 1m {clk_delay+mark_late+1.6n} 0 {clk_delay+mark_late+1.7n} 1m
+ {clk_delay+mark_late+1.8n} 0 {clk_delay+mark_late+1.9n} 1m {clk_delay+mark_late+2.0n} 0
+ {clk_delay+mark_late+2.1n} 1m {clk_delay+mark_late+2.2n} 0 {clk_delay+mark_late+2.3n} 1m
+ {clk_delay+mark_late+2.4n} 0 {clk_delay+mark_late+2.5n} 1m {clk_delay+mark_late+2.6n} 0
+ {clk_delay+mark_late+2.7n} 1m {clk_delay+mark_late+2.8n} 0 {clk_delay+mark_late+2.9n} 1m
+ {clk_delay+mark_late+3.0n} 0 {clk_delay+mark_late+3.1n} 1m {clk_delay+mark_late+3.2n} 0
+ {clk_delay+mark_late+3.3n} 1m {clk_delay+mark_late+3.4n} 0 {clk_delay+mark_late+3.5n} 1m
+ {clk_delay+mark_late+3.6n} 0 {clk_delay+mark_late+3.7n} 1m {clk_delay+mark_late+3.8n} 0
+ {clk_delay+mark_late+3.9n} 1m {clk_delay+mark_late+4.0n} 0 {tclk} 0
+ ) r=0
Rmark_late step_late 0 1k

* WHOLE MODULATOR
* The decks include the instances of spice/penny_gauge.spice at their own top level (the Makefile
* writes them without the subcircuit lines), so that probes and .ic reach the extracted core's nets.
Vss VSS 0 0

* DEFINED START
* The state is v1 = 0, v2 = 0 and the stored bit at dstart. A run normally starts in phase 2
* (clk_high = 0). There the C2b bottoms sit at the references, so the C2 tops start k2*V_R*d apart,
* which makes v2 = 0 once the bottoms return to VCM. A run started in phase 1 (clk_high = 1) holds
* the C1 bottoms at the references instead, so the C1 tops take the offset and the StrongARM
* starts resolved. Only the differential part matters; the common modes settle through R1 and R2.
.param sign_d={2*dstart-1}
.param c1_step={clk_high*sign_d*(vrefp-vrefn)/2}
.param c2_step={(1-clk_high)*k2nom*sign_d*(vrefp-vrefn)/2}
* The R1-to-S1 nodes float at the operating point, because S1 is open in phase 2. They start at
* VCM to keep the poly body model's first Newton step in range. At ff that is not always enough,
* so the decks also start from gmin stepping there.
.nodeset v(xcore.xint1.RP)={vcm} v(xcore.xint1.RN)={vcm}
.ic v(xcore.xint1.T1P)={vcm+c1_step} v(xcore.xint1.T1N)={vcm-c1_step}
.ic v(V2P)={v2cm+c2_step} v(V2N)={v2cm-c2_step}
* PH2D holds S3 closed at the start, so G2's outputs start on the C2 tops. Left free, one operating
* point at ss put G2N at 3.1 V, above the supply, and the loop then never took DOUT high.
.ic v(G2P)={v2cm+c2_step} v(G2N)={v2cm-c2_step}
.ic v(xcomp.outp_n)={vdd*(1-clk_high*dstart)} v(xcomp.outn_n)={vdd*(1-clk_high*(1-dstart))}
.ic v(xcomp.decision)={dstart*vdd} v(xcomp.decision_n)={(1-dstart)*vdd}
.ic v(xcomp.master)={dstart*vdd} v(xcomp.master_n)={(1-dstart)*vdd}
.ic v(xcomp.slave)={(1-dstart)*vdd} v(xcomp.slave_n)={dstart*vdd}
