* G2 driven through the core at DC. S1, S2 and S3 stay closed so the input reaches the G2 gates
* with no DC drop. Phase 2 holds the C1 bottoms at VCM, and phase 1 stays low so that no two
* references are shorted.
Vdd VDD 0 {vdd}
Vrefp refp_source 0 {vrefp}
Rrefp refp_source VREFP 1k
Vrefn refn_source 0 {vrefn}
Rrefn refn_source VREFN 1k
Vcm cm_source 0 {vcm}
Rcm cm_source VCM 1k
Vcmp inp_common 0 {vcm}
Vdiff inp_source inp_common 0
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

.control
set num_threads=1
dc Vdiff -2e-3 2e-3 4e-3
let out = v(G2P) - v(G2N)
let gain = (out[1] - out[0])/4e-3
let common = (v(G2P)[0] + v(G2N)[0] + v(G2P)[1] + v(G2N)[1])/4
echo "gain = $&gain"
echo "out_cm_v = $&common"
rusage all
.endc
