penny-gauge modulator, 256 clocks at a DC input
.include spice/core.spice
.include build/schematic/penny_gauge_top.spice
.include benches/loop.spice
.param xin=0
.csparam clocks=256
.csparam period={1/fclk}
.csparam supply={vdd}
.csparam refp={vrefp}
.csparam refn={vrefn}
.csparam cm={vcm}
.csparam clk_start={clk_delay}

Vinp inp_source 0 {vcm+xin*(vrefp-vrefn)/2}
Vinn inn_source 0 {vcm-xin*(vrefp-vrefn)/2}

.control
set num_threads=1
save DOUT CLK i(Vdd) i(Vrefp) i(Vrefn) i(Vcm)
save v(xcore.xint1.T1P) v(xcore.xint1.T1N) v(V2P) v(V2N)
let tstop = clk_start + period*(clocks+0.25)

* At tt and ff the poly body model's first Newton step on the drawn core's floating R1 joints can
* overflow, so there the operating point starts from gmin stepping. At ss that start stalled the
* loop, so it is kept off the low supply.
if supply gt 1.7
  option noopiter
end
* 5 ns maximum step; benches/loop.spice puts a timepoint every 0.1 ns over each decision
tran 0.5n $&tstop 0 5n

* START STATE
* Reading the nodes that .ic sets makes a run fail when one of them is missing.
let v1_start_mv = 1000*(v(xcore.xint1.T1P)[0] - v(xcore.xint1.T1N)[0])
let v2_start_mv = 1000*(v(V2P)[0] - v(V2N)[0])
echo "v1_start_mv = $&v1_start_mv"
echo "v2_start_mv = $&v2_start_mv"

* BITSTREAM
shell rm -f bitstream.txt
let k = 1
while k <= clocks
  let sample = clk_start + period*k
  meas tran level find v(DOUT) at=$&sample
  let bit = level gt supply/2
  echo $&bit >> bitstream.txt
  let k = k + 1
end

* DOUT CHANGE AFTER THE CLK RISE
* pg_digital's input delay on BIT_IN is taken from these two figures. Each crossing of half supply
* is interpolated between its two timepoints, and the first clock is left out. No vector here
* takes a node's name, because a vector named dout would replace v(DOUT) for the lines after it.
let dout_level = v(DOUT) - supply/2
let dout_points = length(time)
let dout_t0 = time[0,dout_points-2]
let dout_t1 = time[1,dout_points-1]
let dout_d0 = dout_level[0,dout_points-2]
let dout_d1 = dout_level[1,dout_points-1]
let dout_crossing = ((dout_d0*dout_d1) lt 0)*(dout_t0 gt (clk_start + period))
let dout_slope = (dout_d0 - dout_d1)*dout_crossing + 1 - dout_crossing
let dout_time = dout_t0 + (dout_t1 - dout_t0)*dout_crossing*dout_d0/dout_slope
let dout_delay = dout_time - clk_start - period*floor((dout_time - clk_start)/period)
let dout_changes = nint(mean(dout_crossing)*length(dout_crossing))
if dout_changes eq 0
  echo "Error: DOUT never changed after the first clock"
  quit 1
end
let dout_delay_max_ns = 1e9*vecmax(dout_crossing*dout_delay)
let dout_delay_min_ns = 1e9*vecmin(dout_crossing*dout_delay + (1 - dout_crossing)*period)
echo "dout_changes = $&dout_changes"
echo "dout_delay_min_ns = $&dout_delay_min_ns"
echo "dout_delay_max_ns = $&dout_delay_max_ns"

* POWER OVER WHOLE CLOCKS
let start = clk_start
let stop = clk_start + period*clocks
meas tran idd avg i(Vdd) from=$&start to=$&stop
meas tran irefp avg i(Vrefp) from=$&start to=$&stop
meas tran irefn avg i(Vrefn) from=$&start to=$&stop
meas tran icm avg i(Vcm) from=$&start to=$&stop
let power = -(supply*idd + refp*irefp + refn*irefn + cm*icm)*1e6
echo "power_uw = $&power"
rusage all
.endc
.include benches/late_decisions.spice
.end
