res_xhigh_po thermal noise against 4kT*R, one bare R1-sized resistor
.param length=64.4
* ngspice runs no .noise under KLU, so the sparse solver is selected.
.option sparse

* BIAS
* The resistor hangs from VCM with its far end loaded only by a zero current source, so the far
* end sits at VCM and sees the open-circuit noise of the whole resistor.
Vcm cm 0 {vcm}
Iprobe 0 far dc 0 ac 1

* DEVICE UNDER TEST
Xres cm far 0 sky130_fd_pr__res_xhigh_po_0p35 l={length}

* IDEAL REFERENCE
Iideal 0 far_ideal dc 0 ac 1
Rideal cm far_ideal 1meg

* TEMPERATURE PROBE
Btemp celsius 0 v={temper}

.control
set num_threads=1
op
let kelvin = v(celsius) + 273.15
set kelvin_keep = "$&kelvin"

* resistance at the bias point
ac dec 1 10 100
let r_sim = mag(v(far))[0]
set r_keep = "$&r_sim"

* noise over a band far below the parasitic pole
noise v(far) Iprobe dec 10 10 100k
let onoise_dut = onoise_total
set dut_keep = "$&onoise_dut"
noise v(far_ideal) Iideal dec 10 10 100k
let onoise_ideal = onoise_total
set ideal_keep = "$&onoise_ideal"

* ratios to 4kT*R
let boltzmann = 1.380649e-23
let bandwidth = 100e3 - 10
let kelvin = $kelvin_keep
let r_sim = $r_keep
let r_mohm = 1e-6*r_sim
let four_ktr = 4*boltzmann*kelvin*r_sim
let density = $dut_keep^2/bandwidth
let noise_ratio = density/four_ktr
let ideal_ratio = ($ideal_keep^2/bandwidth)/(4*boltzmann*kelvin*1e6)

echo "r_sim_mohm = $&r_mohm"
echo "four_ktr = $&four_ktr"
echo "onoise_density = $&density"
echo "ideal_ratio = $&ideal_ratio"
echo "noise_ratio = $&noise_ratio"
rusage all
.endc
.end
