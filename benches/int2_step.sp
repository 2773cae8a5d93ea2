int2 step response with a G2 stand-in and a fixed feedback bit

.param xin=0.1 g2drop=0.5
.param tper='1/fclk' half='tper/2' tno=2n tdel=5n tedge=1n
.param pw1='half-tno-tedge' pw2='half+tno-tedge'
.csparam supply={vdd} xin={xin} tper={tper} half={half} vrp={vrefp} vrn={vrefn}

* SOURCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefp refp_src 0 {vrefp}
Vrefn refn_src 0 {vrefn}
Vcm cm_src 0 {vcm}
Rrefp refp_src vrefp 1k
Rrefn refn_src vrefn 1k
Rcm cm_src vcm 1k

* G2 STAND-IN
* Thevenin model of the G2 drains (R2 and its output common mode). The
* difference steps to xin after the first PH2D, so the run opens at v2 = -k2 V_R.
Vg2p g2p 0 PWL(0 {vdd-g2drop} 10n {vdd-g2drop} 11n {vdd-g2drop+xin/2})
Vg2n g2n 0 PWL(0 {vdd-g2drop} 10n {vdd-g2drop} 11n {vdd-g2drop-xin/2})
Rg2p g2p inp 1meg
Rg2n g2n inn 1meg

* PHASES
* The run opens in PH2. D falls in the PH1 of clock 15, so clocks 0 to 14
* integrate with D = 1 and clocks 15 to 29 with D = 0.
Vph1 ph1_src 0 PULSE(0 {vdd} 11n {tedge} {tedge} {pw1} {tper})
Vph1b ph1b_src 0 PULSE({vdd} 0 11n {tedge} {tedge} {pw1} {tper})
Vph2 ph2_src 0 PULSE({vdd} 0 9n {tedge} {tedge} {pw2} {tper})
Vph2b ph2b_src 0 PULSE(0 {vdd} 9n {tedge} {tedge} {pw2} {tper})
Vph2d ph2d_src 0 PULSE({vdd} 0 9n {tedge} {tedge} 'pw2+tdel' {tper})
Vph2db ph2db_src 0 PULSE(0 {vdd} 9n {tedge} {tedge} 'pw2+tdel' {tper})
Vd d_src 0 PWL(0 {vdd} '15*tper+50n' {vdd} '15*tper+51n' 0)
Vdb db_src 0 PWL(0 0 '15*tper+50n' 0 '15*tper+51n' {vdd})
Rph1 ph1_src ph1 200
Rph1b ph1b_src ph1b 200
Rph2 ph2_src ph2 200
Rph2b ph2b_src ph2b 200
Rph2d ph2d_src ph2d 200
Rph2db ph2db_src ph2db 200
Rd d_src d 200
Rdb db_src db 200

* DEVICE AND COMPARATOR INPUT LOAD
Xdut inp inn vrefp vrefn vcm ph1 ph1b ph2 ph2b ph2d ph2db d db outp outn vdd vss int2
Ccp outp 0 15f
Ccn outn 0 15f

.control
set num_threads=1
save v(outp) v(outn) v(xdut.b2p) v(xdut.b2n) i(vdd)
let tstop = 31 * tper + 10e-9
tran 0.1n $&tstop

* start point check
let outp_start_v = v(outp)[0]
echo "outp_start_v = $&outp_start_v"

* v2 late in each PH1, where the comparator reads it
let vd = v(outp) - v(outn)
let samples = vector(31)
let n = 0
while n < 31
  let when = n * tper + half + 7e-9
  let sample = 1e9
  meas tran sample find vd at=$&when
  if sample > 1e8
    echo "sample $&n failed"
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
let alpha2 = (step_a + step_b) / (30 * xin - sum_a - sum_b)
let k2 = ((step_b - step_a) / alpha2 + sum_b - sum_a) / (30 * vr)
let v2_start_mv = 1000 * samples[0]
let v2_end_mv = 1000 * samples[30]
echo "v2_start_mv = $&v2_start_mv"
echo "v2_end_mv = $&v2_end_mv"
echo "alpha2 = $&alpha2"
echo "k2 = $&k2"

* Top-plate residue at PH1D from the C2b bottoms returning to VCM (clock 30)
let t_ph1d = 30 * tper + 16.5e-9
let t_late = 30 * tper + half + 7e-9
meas tran top_ph1d find vd at=$&t_ph1d
meas tran top_late find vd at=$&t_late
meas tran bot_ph1d find v(xdut.b2p) at=$&t_ph1d
meas tran bot_late find v(xdut.b2p) at=$&t_late
let residue_top_mv = 1000 * (top_ph1d - top_late)
let residue_bottom_mv = 1000 * (bot_ph1d - bot_late)
echo "residue_top_ph1d_mv = $&residue_top_mv"
echo "residue_bottom_ph1d_mv = $&residue_bottom_mv"

let t0 = 15 * tper + 8e-9
let t1 = 30 * tper + 8e-9
meas tran idd_avg avg i(vdd) from=$&t0 to=$&t1
let vdd_power_uw = -1e6 * idd_avg * supply
echo "vdd_power_uw = $&vdd_power_uw"
rusage
.endc
.end
