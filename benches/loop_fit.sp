penny-gauge modulator, v1 and d of every clock for the in-loop fit of int1
.include spice/core.spice
.include build/schematic/penny_gauge_top.spice
.include benches/loop.spice
.param xin=0.4
.csparam clocks=128
.csparam period={1/fclk}
.csparam supply={vdd}
.csparam clk_start={clk_delay}
.csparam xdiff={xin*(vrefp-vrefn)}
.csparam vr={vrefp-vrefn}

Vinp inp_source 0 {vcm+xin*(vrefp-vrefn)/2}
Vinn inn_source 0 {vcm-xin*(vrefp-vrefn)/2}

.control
set num_threads=1
save DOUT CLK v(xcore.xint1.T1P) v(xcore.xint1.T1N)
let tstop = clk_start + period*(clocks+0.25)

* At tt and ff the poly body model's first Newton step on the drawn core's floating R1 joints can
* overflow, so there the operating point starts from gmin stepping. At ss that start stalled the
* loop, so it is kept off the low supply.
if supply gt 1.7
  option noopiter
end
* 5 ns maximum step; benches/loop.spice puts a timepoint every 0.1 ns over each decision
tran 0.5n $&tstop 0 5n

* v1 averaged over the last 20 ns of each PH2, because the trapezoidal rule rings there
let v1_diff = v(xcore.xint1.T1P) - v(xcore.xint1.T1N)
shell rm -f v1d.txt
echo "vr = $&vr" > v1d.txt
let k = 0
while k <= clocks
  let rise = clk_start + period*k
  let from = rise - 21e-9
  let to = rise - 1e-9
  if k = 0
    meas tran v1_avg find v1_diff at=0
  else
    meas tran v1_avg avg v1_diff from=$&from to=$&to
  end
  meas tran level find v(DOUT) at=$&rise
  let bit = level gt supply/2
  echo "$&k $&xdiff $&v1_avg $&bit" >> v1d.txt
  let k = k + 1
end
rusage all
.endc
.include benches/late_decisions.spice
.end
