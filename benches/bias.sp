* G2 bias start-up from supply ramps of 1 us and 100 us
.include spice/core.spice

.param ramp_fast=1u ramp_slow=100u
.csparam t_ramp_fast={ramp_fast}
.csparam t_ramp_slow={ramp_slow}

* SUPPLIES
* Core FAST and SLOW start from 0 V on ramps. Core OP has a steady supply and gives the final
* current from a seeded operating point. The current is taken at each core's VSS, where the bias
* and G2 tail currents return, because the G2 loads charge their output capacitors from VDD for
* several microseconds after the bias has settled. The phases are held, so int1's logic is static.
VFAST vdd_fast 0 PWL(0 0 {ramp_fast} {vdd})
VSLOW vdd_slow 0 PWL(0 0 {ramp_slow} {vdd})
VOP vdd_op 0 {vdd}
VAFAST ground_fast 0 0
VASLOW ground_slow 0 0
VAOP ground_op 0 0

* INPUTS AND REFERENCES AT THE COMMON MODE
VCM cm_source 0 {vcm}
RCM cm_source cm 1k

* CORES WITH PHASES HELD
* S1, S2 and the C1 bottoms' VCM switches are closed and follow each core's own supply. The cores
* stand at the top level, where the extracted core's inner nets keep their names.
RINPF cm inp_fast 1k
RINNF cm inn_fast 1k
RREFF cm ref_fast 1k
Xfast inp_fast inn_fast ref_fast ref_fast ref_fast 0 0 vdd_fast vdd_fast 0 vdd_fast 0 vdd_fast 0
+ vdd_fast 0 outp_fast outn_fast vdd_fast ground_fast core
CFASTP outp_fast 0 8p
CFASTN outn_fast 0 8p
RINPS cm inp_slow 1k
RINNS cm inn_slow 1k
RREFS cm ref_slow 1k
Xslow inp_slow inn_slow ref_slow ref_slow ref_slow 0 0 vdd_slow vdd_slow 0 vdd_slow 0 vdd_slow 0
+ vdd_slow 0 outp_slow outn_slow vdd_slow ground_slow core
CSLOWP outp_slow 0 8p
CSLOWN outn_slow 0 8p
RINPO cm inp_op 1k
RINNO cm inn_op 1k
RREFO cm ref_op 1k
Xop inp_op inn_op ref_op ref_op ref_op 0 0 vdd_op vdd_op 0 vdd_op 0 vdd_op 0
+ vdd_op 0 outp_op outn_op vdd_op ground_op core
COPP outp_op 0 8p
COPN outn_op 0 8p

.nodeset v(xop.vbn)=0.55 v(xop.xbias.pg)=0.7

* C1 PLATES AT THE COMMON MODE
* The G2 gates reach their common mode only through R1 and C1 (14 us), which would hide the
* bias start-up, so the ramps start with the C1 plates at VCM and every other node at 0 V.
.ic v(xfast.xint1.t1p)={vcm} v(xfast.xint1.t1n)={vcm} v(xfast.xint1.b1p)={vcm} v(xfast.xint1.b1n)={vcm}
.ic v(xslow.xint1.t1p)={vcm} v(xslow.xint1.t1n)={vcm} v(xslow.xint1.b1p)={vcm} v(xslow.xint1.b1n)={vcm}

.control
set num_threads=1
save i(vafast) i(vaslow) i(vaop) i(vop) v(xop.vbn) v(xop.xbias.pg) v(vdd_op) v(vdd_fast) v(vdd_slow)
+ v(xfast.xint1.t1p) v(xslow.xint1.t1p)

* FINAL CURRENT FROM THE OPERATING POINT
op
let bias_op = i(vaop)
let power = v(vdd_op) * i(vop) * -1e6
let bias_ua = bias_op * 1e6
echo "vbn_op_v = $&v(xop.vbn)"
echo "pg_op_v = $&v(xop.xbias.pg)"
echo "core_ground_ua = $&bias_ua"
echo "power_uw = $&power"
set bias_op = $&bias_op

* RAMPS FROM ALL NODES AT 0 V
tran 10n 130u 0 20n uic
let t90_fast = 0.9 * t_ramp_fast
let t90_slow = 0.9 * t_ramp_slow

* The last sample outside the 10 % band marks the start-up. If that sample is the
* last one, the current never settled and the bias is taken as dead.
let outside_fast = abs(i(vafast) - $bias_op) gt 0.1 * $bias_op
let outside_slow = abs(i(vaslow) - $bias_op) gt 0.1 * $bias_op
let last_fast = vecmax(outside_fast * time)
let last_slow = vecmax(outside_slow * time)
let tend = time[length(time) - 1]
let final_fast = i(vafast)[length(time) - 1] * 1e6
let final_slow = i(vaslow)[length(time) - 1] * 1e6
echo "final_1us_ua = $&final_fast"
echo "final_100us_ua = $&final_slow"
if (last_fast ge tend) or (last_slow ge tend) or ($bias_op lt 0.5e-6)
  echo "Error: bias did not start (final current away from the operating point by more than 10 %)"
else
  let startup_fast = (last_fast - t90_fast) * 1e6
  let startup_slow = (last_slow - t90_slow) * 1e6
  if startup_fast lt 0
    let startup_fast = 0
  end
  if startup_slow lt 0
    let startup_slow = 0
  end
  let startup = startup_fast
  if startup_slow gt startup
    let startup = startup_slow
  end
  echo "startup_1us_us = $&startup_fast"
  echo "startup_100us_us = $&startup_slow"
end
rusage all
.endc
.end
