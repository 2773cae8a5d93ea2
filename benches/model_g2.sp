penny-gauge G2 transfer through the core for the model: wide DC sweep, noise of the R1 branch and of G2
.include spice/core.spice
.param r1_length=64.4 r2_length=67.5
* G2 output common mode: a line through its values at the three corners (1.315, 1.395 and 1.473 V)
.param v2cm={vdd-0.405-0.561*(vdd-1.8)}
* ngspice runs no .noise under KLU, so the sparse solver is selected.
.option sparse

* SOURCES
* S1, S2 and S3 are held closed, so the input reaches the G2 gates through R1 with no DC drop.
* Phase 2 holds the C1 bottoms at VCM, and phase 1 stays low so that no two references are shorted.
Vdd VDD 0 {vdd}
Vrefp refp_source 0 {vrefp}
Rrefp refp_source VREFP 1k
Vrefn refn_source 0 {vrefn}
Rrefn refn_source VREFN 1k
Vcm cm_source 0 {vcm}
Rcm cm_source VCM 1k
Vcmp inp_common 0 {vcm}
Vdiff inp_source inp_common 0 ac 1
Rinp inp_source VINP 1k
Vinn inn_source 0 {vcm}
Rinn inn_source VINN 1k
Vph1 PH1 0 0
Vph1b PH1B 0 {vdd}
Vph1d PH1D 0 {vdd}
Vph1db PH1DB 0 0
Vph2 PH2 0 {vdd}
Vph2b PH2B 0 0
Vph2d PH2D 0 {vdd}
Vph2db PH2DB 0 0
Vd D 0 {vdd}
Vdb DB 0 0
Vtm TM 0 0

Xcore VINP VINN VREFP VREFN VCM TM PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB D DB G2P G2N VDD 0 core
Xint2 G2P G2N VREFP VREFN VCM PH1 PH1B PH2 PH2B PH2D PH2DB D DB V2P V2N VDD 0 int2

* BARE POLY RESISTORS
* R1 and R2 as drawn (64.4 um and 67.5 um of res_xhigh_po_0p35 a side), each at its own bias point. The ac
* current sources give the small-signal resistance, which sets the thermal noise that the model adds.
Xr1 cm_source r1_far 0 sky130_fd_pr__res_xhigh_po_0p35 l={r1_length}
Ir1 0 r1_far dc 0 ac 1
Xr2 VDD r2_far 0 sky130_fd_pr__res_xhigh_po_0p35 l={r2_length}
Ir2 r2_far 0 dc {0.42/0.5e6} ac 1

* TEMPERATURE PROBE
Btemp celsius 0 v={temper}

.control
set num_threads=1

* WIDE SWEEP
dc Vdiff -0.3 0.3 5e-3
let out = v(G2P) - v(G2N)
shell rm -f g2_sweep.txt
wrdata g2_sweep.txt out

* RESISTANCES AND TEMPERATURE
op
let kelvin = v(celsius) + 273.15
echo "kelvin = $&kelvin"
ac dec 1 10 100
let r1_ohm = mag(v(r1_far))[0]
let r2_ohm = mag(v(r2_far))[0]
echo "r1_ohm = $&r1_ohm"
echo "r2_ohm = $&r2_ohm"

* NOISE DENSITIES FROM 500 HZ TO 2 KHZ
* The R1 branch at the C1 top plates, where C1 is open this far below the R1-C1 pole, and G2
* referred to its input. Both miss the poly bodies, which ngspice leaves noiseless.
noise v(xcore.xint1.T1P, xcore.xint1.T1N) Vdiff dec 20 500 2e3
let r1_branch_psd = onoise_total^2/1500
echo "r1_branch_psd = $&r1_branch_psd"
noise v(G2P, G2N) Vdiff dec 20 500 2e3
let g2_input_psd = inoise_total^2/1500
echo "g2_input_psd = $&g2_input_psd"
rusage all
.endc
.end
