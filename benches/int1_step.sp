int1 step response with a fixed feedback bit

.param xin=0.3
* Upper ends of G2's gain row and of alpha2 over the corners, to refer a v1 error to the comparator
.param g2gain=7 alpha2=0.012
.param tper={1/fclk}
.csparam supply={vdd} xin={xin} tper={tper} vrp={vrefp} vrn={vrefn}
.csparam to_comparator={g2gain*alpha2}
.option method=gear

* SOURCES
Vdd vdd 0 {vdd}
Vddphase vddphase 0 {vdd}
Vss vss 0 0
Vinp inp_src 0 {vcm+xin/2}
Vinn inn_src 0 {vcm-xin/2}
Rinp inp_src vinp 1k
Rinn inn_src vinn 1k
Vrefp refp_src 0 {vrefp}
Vrefn refn_src 0 {vrefn}
Vcm cm_src 0 {vcm}
Rrefp refp_src vrefp 1k
Rrefn refn_src vrefn 1k
Rcm cm_src vcm 1k
Vtm tm 0 0

* PHASES
* phasegen's own edges. CLK first rises at half a period, so clock n starts at (n + 0.5) tper.
* D falls in the middle of the PH2 before clock 15, so clocks 0 to 14 integrate with D = 1 and
* clocks 15 to 29 with D = 0.
Vclk clk_src 0 pulse(0 {vdd} {tper/2} 1n 1n {tper/2-1n} {tper})
Rclk clk_src clk 200
Xphase clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vddphase vss phasegen
Vd d_src 0 pwl(0 {vdd} {15.2*tper} {vdd} {15.2*tper+1n} 0)
Vdb db_src 0 pwl(0 0 {15.2*tper} 0 {15.2*tper+1n} {vdd})
Rd d_src d 200
Rdb db_src db 200

* LOADS: int2 and comparator gates on the phases, G2 gates on the outputs
Cph1 ph1 0 30f
Cph1b ph1b 0 40f
Cph1d ph1d 0 10f
Cph2 ph2 0 30f
Cph2b ph2b 0 30f
Cph2d ph2d 0 30f
Cph2db ph2db 0 30f
Cgp outp 0 40f
Cgn outn 0 40f

Xdut vinp vinn vrefp vrefn vcm tm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db d db outp outn vdd vss int1

.ic v(xdut.t1p)={vcm} v(xdut.t1n)={vcm}

.control
set num_threads=1
save v(xdut.rp) v(xdut.t1p) v(xdut.t1n) v(xdut.b1p) v(xdut.b1n) v(ph1d) v(ph2d) v(outp) v(outn) i(vdd)
let tstop = 30.5 * tper + 15e-9
tran 0.05n $&tstop 0 0.1n

* NODE CHECK
* An .ic or a probe on a node that the netlist lacks must stop the bench, not leave a sentinel.
let found = 0
let found = length(v(xdut.t1p)) * length(v(xdut.t1n)) * length(v(xdut.b1p)) * length(v(xdut.b1n)) * length(v(xdut.rp)) gt 0
if found = 0
  echo "Error: an int1 node that this bench sets or probes is missing"
  quit 1
end
let t1p_start_v = v(xdut.t1p)[0]
let rp_start_v = v(xdut.rp)[0]
echo "t1p_start_v = $&t1p_start_v"
echo "rp_start_v = $&rp_start_v"

* V1 BEFORE EACH CLOCK
* Averaged over the last 20 ns of PH2, with the bottoms on VCM
let vd = v(xdut.t1p) - v(xdut.t1n)
let samples = vector(31)
let n = 0
while n < 31
  let from = (n + 0.5) * tper - 21e-9
  let to = (n + 0.5) * tper - 1e-9
  let sample = 1e9
  meas tran sample avg vd from=$&from to=$&to
  if sample > 1e8
    echo "Error: v1 sample $&n failed"
    quit 1
  end
  let samples[n] = sample
  let n = n + 1
end

* Exact sums of v[n] - v[n-1] = alpha (x - k V_R d - v[n-1]) over each half
let sum_a = 0
let sum_b = 0
let n = 0
while n < 15
  let sum_a = sum_a + samples[n]
  let sum_b = sum_b + samples[n + 15]
  let n = n + 1
end
let step_a = samples[15] - samples[0]
let step_b = samples[30] - samples[15]
let vr = vrp - vrn
let alpha1 = (step_a + step_b) / (30 * xin - sum_a - sum_b)
let k1 = ((step_b - step_a) / alpha1 + sum_b - sum_a) / (30 * vr)
let v1_end_mv = 1000 * samples[30]
echo "v1_end_mv = $&v1_end_mv"
echo "alpha1 = $&alpha1"
echo "k1 = $&k1"

* BOTTOM-PLATE RESIDUES
* Taken in clock 13 (d1) and clock 29 (d0) on the differential bottom-plate voltage, and referred
* to the comparator input as g2gain*alpha2 times a v1 error, the share of it that G2 and int2 pass
* to v2 in the next PH2D.
*   s1_open: change over the last 20 ns before S1 opens, the part still settling
*   s2_open: distance from VCM on both plates when S2 opens
*   ph1d_edge: distance from the reference difference when PH1D rises and the comparator fires
* Each is taken 0.3 ns before its edge leaves the rail (2 % of the supply), before the switch's
* own charge moves the plates: that charge is part of alpha1 and k1, not a residue.
let bd = v(xdut.b1p) - v(xdut.b1n)
let v_low = 0.02 * supply
let v_high = 0.98 * supply
let worst = 0
foreach clock 13 29
  let start = ($clock + 0.5) * tper
  let stop = start + tper
  let sense = 1
  set dname = d1
  if $clock ge 15
    let sense = -1
    set dname = d0
  end
  let t_rise = -1
  let t_open = -1
  let t_s2 = -1
  meas tran t_rise when v(ph1d)=$&v_low rise=1 from=$&start to=$&stop
  meas tran t_open when v(ph1d)=$&v_high fall=1 from=$&start to=$&stop
  let s2_from = t_open + 20e-9
  let s2_to = stop + 10e-9
  meas tran t_s2 when v(ph2d)=$&v_high fall=1 from=$&s2_from to=$&s2_to
  if t_rise < 0 or t_open < 0 or t_s2 < 0
    echo "Error: phase edges of clock $clock not found"
    quit 1
  end
  let t_rise = t_rise - 0.3e-9
  let t_open = t_open - 0.3e-9
  let t_s2 = t_s2 - 0.3e-9
  let t_before = t_open - 20e-9
  meas tran b_rise find bd at=$&t_rise
  meas tran b_open find bd at=$&t_open
  meas tran b_before find bd at=$&t_before
  meas tran b_s2 find bd at=$&t_s2
  let r_edge = 1e6 * to_comparator * (b_rise - sense * vr)
  let r_open = 1e6 * to_comparator * (b_open - b_before)
  let r_s2 = 1e6 * to_comparator * b_s2
  echo "residue_ph1d_edge_{$dname}_uv = $&r_edge"
  echo "residue_s1_open_{$dname}_uv = $&r_open"
  echo "residue_s2_open_{$dname}_uv = $&r_s2"
  let worst = max(worst, max(abs(r_edge), max(abs(r_open), abs(r_s2))))
end
echo "residue_worst_uv = $&worst"

let t0 = 15.5 * tper
let t1 = 30.5 * tper
meas tran idd_avg avg i(vdd) from=$&t0 to=$&t1
let vdd_power_uw = -1e6 * idd_avg * supply
echo "vdd_power_uw = $&vdd_power_uw"
rusage all
.endc
.end
