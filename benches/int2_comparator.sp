int2 and comparator decisions at v2 = +-0.3 mV after either previous bit
.param g2drop=0.42
.param rref=1k ; reference source impedance
.param v2cm={vdd-g2drop}
.param tclk={1/fclk}
.param tstart=10n
.param dstart=0
.param g2start=0
.param g2hold=0
.csparam period={1/fclk}
.csparam supply={vdd}
.csparam vr={vrefp-vrefn}
.csparam first_edge={tstart}
.option method=gear

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vrefp refp_src 0 {vrefp}
Vrefn refn_src 0 {vrefn}
Vcm cm_src 0 {vcm}
Rrefp refp_src vrefp {rref}
Rrefn refn_src vrefn {rref}
Rcm cm_src vcm 1k

* CLOCK
Vclk clk_src 0 pulse(0 {vdd} {tstart} 1n 1n {tclk/2-1n} {tclk})
Rclk clk_src clk 200
Xphase clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd 0 phasegen

* INT1 GATES AND ROUTING
Cph1 ph1 0 30f
Cph1b ph1b 0 30f
Cph2 ph2 0 30f
Cph2b ph2b 0 30f
Cph1d ph1d 0 30f
Cph1db ph1db 0 30f
Cph2d ph2d 0 30f
Cph2db ph2db 0 30f

* G2 STAND-IN
* Thevenin pair at the G2 output common mode. The difference is g2start in the first clock and
* steps to g2hold in the PH1 of that clock, while S3 is open.
Vg2p g2p_src 0 pwl(0 {v2cm+g2start/2} {tstart+tclk/4} {v2cm+g2start/2} {tstart+tclk/4+1n} {v2cm+g2hold/2})
Vg2n g2n_src 0 pwl(0 {v2cm-g2start/2} {tstart+tclk/4} {v2cm-g2start/2} {tstart+tclk/4+1n} {v2cm-g2hold/2})
Rg2p g2p_src g2p 500k
Rg2n g2n_src g2n 500k

* DEVICES
Xint2 g2p g2n vrefp vrefn vcm ph1 ph1b ph2 ph2b ph2d ph2db d db v2p v2n vdd 0 int2
Xcomp v2p v2n ph1d ph1b d db vdd 0 comparator
Cdout d 0 50f

* DEFINED START
* The run opens in PH2 with S3 closed, so the C2 tops sit at the G2 stand-in and the C2b
* bottoms at the references selected by the stored bit dstart.
.ic v(v2p)={v2cm+g2start/2} v(v2n)={v2cm-g2start/2}
.ic v(xcomp.decision)={dstart*vdd} v(xcomp.decision_n)={(1-dstart)*vdd}
.ic v(xcomp.master)={dstart*vdd} v(xcomp.master_n)={(1-dstart)*vdd}
.ic v(xcomp.slave)={(1-dstart)*vdd} v(xcomp.slave_n)={dstart*vdd}

.control
set num_threads=1
save v(v2p) v(v2n) v(xint2.b2p) v(xint2.b2n) v(ph1d) v(ph2) v(ph2d) v(d)
let wrong = 0
let worst_ph1d = 0
let worst_ph1d_bottom = 0
let worst_ph2d = 0
let missing = 0

* CASES
* Case 0 starts from bit 0 at v2 = +0.3 mV, case 1 from bit 1 at -0.3 mV. Each holds v2 for
* a second decision, so the four pairs of sign and previous bit are covered. Every tran opens
* a new plot, so totals are kept in the const plot and carried across in shell variables.
let case = 0
while case < 2
  let prev = case
  let sign_prev = 2*prev - 1
  let target = 0.3e-3*(1 - 2*case)
  let sign_next = 1 - 2*case
  let start = target + 0.13*vr*sign_prev
  let hold = target + 0.13*vr*sign_next
  set case_now = "$&case"
  set prev_now = "$&prev"
  set target_now = "$&target"

  * pilot to the first decision
  * The C2b step k2*V_R is near 80 mV, so the start difference is trimmed by a short pilot
  * run to put the first v2 on target.
  alterparam dstart = $&prev
  alterparam g2start = $&start
  alterparam g2hold = $&hold
  reset
  let t_pilot = first_edge + 40e-9
  tran 0.05n $&t_pilot 0 0.05n
  let vh = supply/2
  let edge = -1
  meas tran edge when v(ph1d)=$&vh rise=1
  let vd = v(v2p) - v(v2n)
  let v2_pilot = 1
  meas tran v2_pilot find vd at=$&edge
  let k_step = (start - v2_pilot)*sign_prev
  let k2_eff = k_step/vr
  let start = start + target - v2_pilot
  let hold = target + k_step*sign_next
  set k2_now = "$&k2_eff"

  * two decisions
  * The step is held at 0.05 ns over the whole run, because with steps above about 0.1 ns the
  * implicit integration holds the StrongARM at its metastable point.
  alterparam g2start = $&start
  alterparam g2hold = $&hold
  reset
  let t_stop = first_edge + 1.5*period + 30e-9
  tran 0.05n $&t_stop 0 0.05n
  let vh = supply/2
  let case = $case_now
  let k2_eff = $k2_now
  let vd = v(v2p) - v(v2n)
  let bd = v(xint2.b2p) - v(xint2.b2n)
  let wrong_case = 0
  let missing_case = 0
  let worst_residue = 0
  let worst_bottom = 0
  let bit_before = $prev_now
  let n = 1
  while n <= 2
    let edge = -1
    meas tran edge when v(ph1d)=$&vh rise=$&n
    if edge < 0
      let missing_case = missing_case + 1
    end
    let before = edge - 1e-9
    let v2 = 1
    let v2_before = 1
    let bottom = 1
    meas tran v2 find vd at=$&edge
    meas tran v2_before find vd at=$&before
    meas tran bottom find bd at=$&edge
    let sample = first_edge + (n - 0.5)*period + 25e-9
    let level = -1
    meas tran level find v(d) at=$&sample
    let bit = level gt vh
    let expected = v2 gt 0
    let number = 2*case + n
    let v2_mv = 1e3*v2
    let residue = 1e3*(v2 - v2_before)
    let residue_bottom = 1e3*k2_eff*bottom*(2*bit_before - 1)
    if bit eq expected
      set verdict = "follows"
    else
      set verdict = "wrong"
      let wrong_case = wrong_case + 1
    end
    if abs(residue) > abs(worst_residue)
      let worst_residue = residue
    end
    if abs(residue_bottom) > abs(worst_bottom)
      let worst_bottom = residue_bottom
    end
    echo "decision $&number: prev = $&bit_before, v2_mv = $&v2_mv, d = $&bit, residue_ph1d_mv = $&residue, residue_ph1d_bottom_mv = $&residue_bottom, $verdict"
    let bit_before = bit
    let n = n + 1
  end

  * C2b step at PH2D, second clock
  * The settled bottom difference is taken 1 ns before PH2 falls, after about 90 ns on the references.
  let t_ph2d = -1
  let t_ph2_fall = -1
  meas tran t_ph2d when v(ph2d)=$&vh rise=1
  meas tran t_ph2_fall when v(ph2)=$&vh fall=2
  if t_ph2d < 0
    let missing_case = missing_case + 1
  end
  let late = t_ph2_fall - 1e-9
  let bottom_edge = 1
  let bottom_late = 1
  meas tran bottom_edge find bd at=$&t_ph2d
  meas tran bottom_late find bd at=$&late
  let step_sign = 2*bit_before - 1
  let residue_ph2d = 1e3*k2_eff*(bottom_late - bottom_edge)*step_sign
  let start_mv = 1e3*start
  echo "case $&case: k2 = $&k2_eff, g2start_mv = $&start_mv, residue_ph2d_mv = $&residue_ph2d, step to bit $&bit_before"
  set wrong_now = "$&wrong_case"
  set missing_now = "$&missing_case"
  set residue_now = "$&worst_residue"
  set bottom_now = "$&worst_bottom"
  set ph2d_now = "$&residue_ph2d"

  * totals
  setplot const
  let wrong = wrong + $wrong_now
  let missing = missing + $missing_now
  if abs($residue_now) > abs(worst_ph1d)
    let worst_ph1d = $residue_now
  end
  if abs($bottom_now) > abs(worst_ph1d_bottom)
    let worst_ph1d_bottom = $bottom_now
  end
  if abs($ph2d_now) > abs(worst_ph2d)
    let worst_ph2d = $ph2d_now
  end
  let case = case + 1
end

if missing > 0
  echo "Error: $&missing PH1D or PH2D edges not found"
end
echo "r2_wrong = $&wrong"
echo "residue_ph1d_mv = $&worst_ph1d"
echo "residue_ph1d_bottom_mv = $&worst_ph1d_bottom"
echo "residue_ph2d_mv = $&worst_ph2d"
rusage all
.endc
.end
