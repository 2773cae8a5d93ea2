penny-gauge G2 input-referred offset through the core, one mismatch sample
.include spice/core.spice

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

* PHASES HELD
* S1, S2 and S3 stay closed so the input reaches the G2 gates with no DC drop. Phase 2 holds the
* C1 bottoms at VCM, and phase 1 stays low so that no two references are shorted.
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

.control
set num_threads=1
save V2P V2N
dc Vdiff -2e-3 2e-3 2e-3
let out = v(V2P) - v(V2N)
if length(out) ne 3
  echo "Error: the input sweep gave $&length(out) points, not 3"
end

* OFFSET REFERRED TO THE G2 INPUT
* The offset is the voltage that adds to the input, as o_G2 does in the model, so the output at
* zero input is gain times offset.
let gain = (out[2] - out[0])/4e-3
let offset_mv = 1e3*out[1]/gain
let out_zero_mv = 1e3*out[1]
echo "gain = $&gain"
echo "out_zero_mv = $&out_zero_mv"
echo "offset_mv = $&offset_mv"
rusage all
.endc
.end
