* PER-CLOCK SAMPLES
* Row k holds v1 over the last 20 ns before CLK rise k, v2 just before the PH1D edge that follows
* it, and DOUT at the rise. v2 is taken there because the C2b bottoms are back at VCM and the
* comparator has not fired yet, which is the v2 of the model.
let threshold = supply/2
meas tran ph1d_rise when v(PH1D)=$&threshold rise=1
meas tran ph1d_fall when v(PH1D)=$&threshold fall=1
meas tran ph2d_fall when v(PH2D)=$&threshold fall=2
meas tran ph2d_rise when v(PH2D)=$&threshold rise=1
let edge = ph1d_rise - clk_start
let ph1d_width_ns = 1e9*(ph1d_fall - ph1d_rise)
let ph2d_width_ns = 1e9*(ph2d_fall - ph2d_rise)
echo "ph1d_width_ns = $&ph1d_width_ns"
echo "ph2d_width_ns = $&ph2d_width_ns"
let v1_diff = v(xcore.xint1.T1P) - v(xcore.xint1.T1N)
let v2_diff = v(V2P) - v(V2N)
shell rm -f samples.txt
let k = 0
while k <= clocks
  let rise = clk_start + period*k
  let from = rise - 21e-9
  let to = rise - 1e-9
  meas tran v1_avg avg v1_diff from=$&from to=$&to
  let from = rise + edge - 1e-9
  let to = rise + edge - 0.1e-9
  meas tran v2_avg avg v2_diff from=$&from to=$&to
  meas tran level find v(DOUT) at=$&rise
  let bit = level gt threshold
  echo "$&k $&v1_avg $&v2_avg $&bit" >> samples.txt
  let k = k + 1
end
