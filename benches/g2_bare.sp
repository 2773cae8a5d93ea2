* G2 with its bias, DC transfer around VCM

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VAB vdd vdd_bias 0
VAG vdd vdd_g2 0
VCM cm_source 0 {vcm}
RCM cm_source cm 1k

* DIFFERENTIAL INPUT
VIN inp_source cm 0
EIN inn_source cm inp_source cm -1
RINP inp_source inp 1k
RINN inn_source inn 1k

* DEVICE UNDER TEST
XBIAS vbn vdd_bias 0 g2bias
XG2 inp inn outp outn vbn vdd_g2 0 g2
CLP outp 0 8p
CLN outn 0 8p

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(vbn) v(xg2.tail) i(vab) i(vag)

op
let vbn_op = v(vbn)
let out_cm = (v(outp) + v(outn)) / 2
let tail = i(vag) * 1e6
let bias = i(vab) * 1e6
echo "vbn_v = $&vbn_op"
echo "tail_node_v = $&v(xg2.tail)"
echo "out_cm_v = $&out_cm"
echo "tail_ua = $&tail"
echo "bias_ua = $&bias"

* vin is half the differential input
dc VIN -2.5m 2.5m 0.5m
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let gain = (vod[6] - vod[4]) / (vid[6] - vid[4])
let gain_wide = (vod[10] - vod[0]) / (vid[10] - vid[0])
echo "gain = $&gain"
echo "gain_5mv = $&gain_wide"
rusage all
.endc
.end
