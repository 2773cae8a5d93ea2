* G2 bias start-up from supply ramps of 1 us and 100 us

.param ramp_fast=1u ramp_slow=100u
.csparam t_ramp_fast={ramp_fast}
.csparam t_ramp_slow={ramp_slow}

* SUPPLIES
* Instance FAST and SLOW start from 0 V on ramps. Instance OP has a steady supply
* and gives the final bias current from a seeded operating point.
VFAST vdd_fast 0 PWL(0 0 {ramp_fast} {vdd})
VSLOW vdd_slow 0 PWL(0 0 {ramp_slow} {vdd})
VOP vdd_op 0 {vdd}
VAFAST vdd_fast bias_fast 0
VASLOW vdd_slow bias_slow 0
VAOP vdd_op bias_op 0
VAG vdd_op g2_op 0

* INPUT COMMON MODE
VCM cm_source 0 {vcm}
RCM cm_source cm 1k
RFASTP cm inp_fast 1k
RFASTN cm inn_fast 1k
RSLOWP cm inp_slow 1k
RSLOWN cm inn_slow 1k
ROPP cm inp_op 1k
ROPN cm inn_op 1k

* BIAS WITH G2 LOAD
XBFAST vbn_fast bias_fast 0 g2bias
XGFAST inp_fast inn_fast outp_fast outn_fast vbn_fast vdd_fast 0 g2
XBSLOW vbn_slow bias_slow 0 g2bias
XGSLOW inp_slow inn_slow outp_slow outn_slow vbn_slow vdd_slow 0 g2
XBOP vbn_op bias_op 0 g2bias
XGOP inp_op inn_op outp_op outn_op vbn_op g2_op 0 g2
CFASTP outp_fast 0 8p
CFASTN outn_fast 0 8p
CSLOWP outp_slow 0 8p
CSLOWN outn_slow 0 8p
COPP outp_op 0 8p
COPN outn_op 0 8p

.nodeset v(vbn_op)=0.55 v(xbop.pg)=0.7

.control
set num_threads=1
save i(vafast) i(vaslow) i(vaop) i(vag) v(vbn_op) v(vdd_op) v(vdd_fast) v(vdd_slow)

* FINAL CURRENT FROM THE OPERATING POINT
op
let bias_op = i(vaop)
let power = v(vdd_op) * (i(vaop) + i(vag)) * 1e6
let bias_ua = bias_op * 1e6
echo "vbn_op_v = $&v(vbn_op)"
echo "bias_ua = $&bias_ua"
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
rusage
.endc
.end
