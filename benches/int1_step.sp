int1 step response with a fixed feedback bit

.param xin=0.3
.param tper='1/fclk' half='tper/2' tno=2n tdel=5n tedge=1n
.param pw1='half-tno-tedge' pw2='half+tno-tedge'
.csparam supply={vdd} xin={xin} tper={tper} half={half} vrp={vrefp} vrn={vrefn}

* SOURCES
Vdd vdd 0 {vdd}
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
* The run opens in PH2. D falls in the PH2 of clock 14, so clocks 0 to 14
* integrate with D = 1 and clocks 15 to 29 with D = 0.
Vph1 ph1_src 0 PULSE(0 {vdd} 11n {tedge} {tedge} {pw1} {tper})
Vph1b ph1b_src 0 PULSE({vdd} 0 11n {tedge} {tedge} {pw1} {tper})
Vph1d ph1d_src 0 PULSE(0 {vdd} '11n+tdel' {tedge} {tedge} 'pw1-tdel' {tper})
Vph1db ph1db_src 0 PULSE({vdd} 0 '11n+tdel' {tedge} {tedge} 'pw1-tdel' {tper})
Vph2 ph2_src 0 PULSE({vdd} 0 9n {tedge} {tedge} {pw2} {tper})
Vph2b ph2b_src 0 PULSE(0 {vdd} 9n {tedge} {tedge} {pw2} {tper})
Vph2d ph2d_src 0 PULSE({vdd} 0 9n {tedge} {tedge} 'pw2+tdel' {tper})
Vph2db ph2db_src 0 PULSE(0 {vdd} 9n {tedge} {tedge} 'pw2+tdel' {tper})
Vd d_src 0 PWL(0 {vdd} '14*tper+half+30n' {vdd} '14*tper+half+31n' 0)
Vdb db_src 0 PWL(0 0 '14*tper+half+30n' 0 '14*tper+half+31n' {vdd})
Rph1 ph1_src ph1 200
Rph1b ph1b_src ph1b 200
Rph1d ph1d_src ph1d 200
Rph1db ph1db_src ph1db 200
Rph2 ph2_src ph2 200
Rph2b ph2b_src ph2b 200
Rph2d ph2d_src ph2d 200
Rph2db ph2db_src ph2db 200
Rd d_src d 200
Rdb db_src db 200

* DEVICE AND G2 GATE LOAD
Xdut vinp vinn vrefp vrefn vcm tm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db d db outp outn vdd vss int1
Cgp outp 0 40f
Cgn outn 0 40f

.ic v(xdut.t1p)={vcm} v(xdut.t1n)={vcm}

.control
set num_threads=1
save v(xdut.rp) v(xdut.t1p) v(xdut.t1n) v(xdut.b1p) v(xdut.b1n) v(vrefp) v(vrefn) v(vcm) v(outp) v(outn) i(vdd)
let tstop = 31 * tper + 10e-9
tran 0.1n $&tstop

* start point check
let t1p_start_v = v(xdut.t1p)[0]
let rp_start_v = v(xdut.rp)[0]
echo "t1p_start_v = $&t1p_start_v"
echo "rp_start_v = $&rp_start_v"

* v1 at the end of each PH2, with the bottoms on VCM
let vd = v(xdut.t1p) - v(xdut.t1n)
let samples = vector(31)
let n = 0
while n < 31
  let when = 8e-9 + n * tper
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
let alpha1 = (step_a + step_b) / (30 * xin - sum_a - sum_b)
let k1 = ((step_b - step_a) / alpha1 + sum_b - sum_a) / (30 * vr)
let v1_end_mv = 1000 * samples[30]
echo "v1_end_mv = $&v1_end_mv"
echo "alpha1 = $&alpha1"
echo "k1 = $&k1"

* Bottom-plate residues in clock 29 (p side on VREFN)
let t_ph1d = 29 * tper + 16.5e-9
let t_ph1end = 29 * tper + half + 8e-9
let t_ph2d = 29 * tper + half + 16.5e-9
let t_ph2end = 30 * tper + 8e-9
meas tran b_ph1d find v(xdut.b1p) at=$&t_ph1d
meas tran b_ph1end find v(xdut.b1p) at=$&t_ph1end
meas tran b_ph2d find v(xdut.b1p) at=$&t_ph2d
meas tran b_ph2end find v(xdut.b1p) at=$&t_ph2end
meas tran bn_ph2d find v(xdut.b1n) at=$&t_ph2d
meas tran bn_ph2end find v(xdut.b1n) at=$&t_ph2end
let residue_ph1d_mv = 1000 * (b_ph1d - b_ph1end)
let residue_ph1end_mv = 1000 * (b_ph1end - vrn)
let residue_ph2d_mv = 1000 * ((b_ph2d - bn_ph2d) - (b_ph2end - bn_ph2end))
let residue_ph2end_mv = 1000 * (b_ph2end - bn_ph2end)
echo "residue_ph1d_mv = $&residue_ph1d_mv"
echo "residue_ph1end_mv = $&residue_ph1end_mv"
echo "residue_ph2d_diff_mv = $&residue_ph2d_mv"
echo "residue_ph2end_diff_mv = $&residue_ph2end_mv"

let t0 = 15 * tper + 8e-9
let t1 = 30 * tper + 8e-9
meas tran idd_avg avg i(vdd) from=$&t0 to=$&t1
let vdd_power_uw = -1e6 * idd_avg * supply
echo "vdd_power_uw = $&vdd_power_uw"
rusage
.endc
.end
