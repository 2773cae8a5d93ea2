int1 with phasegen and the comparator's DFF, decisions forced by a bit pattern
.param tclk={1/fclk}
.param xa=0 xb=0.24 ; differential input in the alternating and the random part
.param vstep=10m
* G2 output common mode: a line through its values at the three corners (1.315, 1.395 and 1.473 V)
.param v2cm={vdd-0.405-0.561*(vdd-1.8)}
.param dstart=1
.csparam clocks=96
.csparam switch_clock=33
.csparam period={1/fclk}
.csparam supply={vdd}
.csparam xa={xa}
.csparam xb={xb}
.csparam vr={vrefp-vrefn}
.option method=gear

* SUPPLY, REFERENCES AND INPUT
Vdd vdd 0 {vdd}
Vrefp refp_src 0 {vrefp}
Vrefn refn_src 0 {vrefn}
Vcm cm_src 0 {vcm}
Rrefp refp_src vrefp 1k
Rrefn refn_src vrefn 1k
Rcm cm_src vcm 1k
Vinp inp_src 0 pwl(0 {vcm+xa/2} {33.05*tclk} {vcm+xa/2} {33.05*tclk+1n} {vcm+xb/2})
Vinn inn_src 0 pwl(0 {vcm-xa/2} {33.05*tclk} {vcm-xa/2} {33.05*tclk+1n} {vcm-xb/2})
Rinp inp_src vinp 1k
Rinn inn_src vinn 1k
Vtm tm 0 0

* CLOCK
Vclk clk_src 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Rclk clk_src clk 200
Xphase clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd 0 phasegen

* INT2 GATES ON THE PHASES
Cph1 ph1 0 30f
Cph1b ph1b 0 30f
Cph2 ph2 0 30f
Cph2b ph2b 0 30f
Cph2d ph2d 0 30f
Cph2db ph2db 0 30f

* DECISION PATTERN
* The comparator inputs carry +-vstep about G2's output common mode, set in the middle of each PH2.
* Bit n is decided in clock n and feeds int1 in clock n+1. Clocks 0 to 31 alternate, and clocks 32
* to 95 are a fixed draw (numpy default_rng(3), probability 0.7 of a one) that keeps v1 near zero
* at xb.
Vbits bits 0 pwl(0 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 0 {3.25*tclk} 0
+ {3.25*tclk+1n} 1 {4.25*tclk} 1 {4.25*tclk+1n} 0 {5.25*tclk} 0 {5.25*tclk+1n} 1 {6.25*tclk} 1 {6.25*tclk+1n} 0
+ {7.25*tclk} 0 {7.25*tclk+1n} 1 {8.25*tclk} 1 {8.25*tclk+1n} 0 {9.25*tclk} 0 {9.25*tclk+1n} 1 {10.25*tclk} 1
+ {10.25*tclk+1n} 0 {11.25*tclk} 0 {11.25*tclk+1n} 1 {12.25*tclk} 1 {12.25*tclk+1n} 0 {13.25*tclk} 0
+ {13.25*tclk+1n} 1 {14.25*tclk} 1 {14.25*tclk+1n} 0 {15.25*tclk} 0 {15.25*tclk+1n} 1 {16.25*tclk} 1
+ {16.25*tclk+1n} 0 {17.25*tclk} 0 {17.25*tclk+1n} 1 {18.25*tclk} 1 {18.25*tclk+1n} 0 {19.25*tclk} 0
+ {19.25*tclk+1n} 1 {20.25*tclk} 1 {20.25*tclk+1n} 0 {21.25*tclk} 0 {21.25*tclk+1n} 1 {22.25*tclk} 1
+ {22.25*tclk+1n} 0 {23.25*tclk} 0 {23.25*tclk+1n} 1 {24.25*tclk} 1 {24.25*tclk+1n} 0 {25.25*tclk} 0
+ {25.25*tclk+1n} 1 {26.25*tclk} 1 {26.25*tclk+1n} 0 {27.25*tclk} 0 {27.25*tclk+1n} 1 {28.25*tclk} 1
+ {28.25*tclk+1n} 0 {29.25*tclk} 0 {29.25*tclk+1n} 1 {30.25*tclk} 1 {30.25*tclk+1n} 0 {31.25*tclk} 0
+ {31.25*tclk+1n} 1 {34.25*tclk} 1 {34.25*tclk+1n} 0 {35.25*tclk} 0 {35.25*tclk+1n} 1 {40.25*tclk} 1
+ {40.25*tclk+1n} 0 {41.25*tclk} 0 {41.25*tclk+1n} 1 {46.25*tclk} 1 {46.25*tclk+1n} 0 {48.25*tclk} 0
+ {48.25*tclk+1n} 1 {53.25*tclk} 1 {53.25*tclk+1n} 0 {54.25*tclk} 0 {54.25*tclk+1n} 1 {56.25*tclk} 1
+ {56.25*tclk+1n} 0 {57.25*tclk} 0 {57.25*tclk+1n} 1 {59.25*tclk} 1 {59.25*tclk+1n} 0 {60.25*tclk} 0
+ {60.25*tclk+1n} 1 {61.25*tclk} 1 {61.25*tclk+1n} 0 {62.25*tclk} 0 {62.25*tclk+1n} 1 {65.25*tclk} 1
+ {65.25*tclk+1n} 0 {66.25*tclk} 0 {66.25*tclk+1n} 1 {69.25*tclk} 1 {69.25*tclk+1n} 0 {71.25*tclk} 0
+ {71.25*tclk+1n} 1 {72.25*tclk} 1 {72.25*tclk+1n} 0 {73.25*tclk} 0 {73.25*tclk+1n} 1 {75.25*tclk} 1
+ {75.25*tclk+1n} 0 {76.25*tclk} 0 {76.25*tclk+1n} 1 {77.25*tclk} 1 {77.25*tclk+1n} 0 {79.25*tclk} 0
+ {79.25*tclk+1n} 1 {80.25*tclk} 1 {80.25*tclk+1n} 0 {81.25*tclk} 0 {81.25*tclk+1n} 1 {86.25*tclk} 1
+ {86.25*tclk+1n} 0 {87.25*tclk} 0 {87.25*tclk+1n} 1 {93.25*tclk} 1 {93.25*tclk+1n} 0 {95.25*tclk} 0
+ {95.25*tclk+1n} 1)
Rbits bits 0 1k
Bcp cp_src 0 V={v2cm+vstep*(v(bits)-0.5)}
Bcn cn_src 0 V={v2cm-vstep*(v(bits)-0.5)}
Rcp cp_src cp 1k
Rcn cn_src cn 1k
Ccp cp 0 8p
Ccn cn 0 8p

* TIMESTEP OVER THE DECISION AND THE END OF PH1
* This source drives nothing. Its corners put a timepoint every 0.1 ns from 4 to 14 ns after each
* CLK rise, where the StrongARM regenerates, and from 1 ns before to 4 ns after each CLK fall, where
* S1 opens and the DFF changes D. Longer steps there hold the StrongARM at its metastable point.
Vmark mark 0 pwl(0 0 0.1n 0 0.2n 1m 0.3n 0 0.4n 1m 0.5n 0 0.6n 1m 0.7n 0 0.8n 1m 0.9n 0 1.0n 1m 1.1n 0
+ 1.2n 1m 1.3n 0 1.4n 1m 1.5n 0 1.6n 1m 1.7n 0 1.8n 1m 1.9n 0 2.0n 1m 2.1n 0 2.2n 1m 2.3n 0 2.4n 1m 2.5n 0
+ 2.6n 1m 2.7n 0 2.8n 1m 2.9n 0 3.0n 1m 3.1n 0 3.2n 1m 3.3n 0 3.4n 1m 3.5n 0 3.6n 1m 3.7n 0 3.8n 1m 3.9n 0
+ 4.0n 1m {tclk/2+4.0n} 0 {tclk/2+4.1n} 1m {tclk/2+4.2n} 0 {tclk/2+4.3n} 1m {tclk/2+4.4n} 0
+ {tclk/2+4.5n} 1m {tclk/2+4.6n} 0 {tclk/2+4.7n} 1m {tclk/2+4.8n} 0 {tclk/2+4.9n} 1m {tclk/2+5.0n} 0
+ {tclk/2+5.1n} 1m {tclk/2+5.2n} 0 {tclk/2+5.3n} 1m {tclk/2+5.4n} 0 {tclk/2+5.5n} 1m {tclk/2+5.6n} 0
+ {tclk/2+5.7n} 1m {tclk/2+5.8n} 0 {tclk/2+5.9n} 1m {tclk/2+6.0n} 0 {tclk/2+6.1n} 1m {tclk/2+6.2n} 0
+ {tclk/2+6.3n} 1m {tclk/2+6.4n} 0 {tclk/2+6.5n} 1m {tclk/2+6.6n} 0 {tclk/2+6.7n} 1m {tclk/2+6.8n} 0
+ {tclk/2+6.9n} 1m {tclk/2+7.0n} 0 {tclk/2+7.1n} 1m {tclk/2+7.2n} 0 {tclk/2+7.3n} 1m {tclk/2+7.4n} 0
+ {tclk/2+7.5n} 1m {tclk/2+7.6n} 0 {tclk/2+7.7n} 1m {tclk/2+7.8n} 0 {tclk/2+7.9n} 1m {tclk/2+8.0n} 0
+ {tclk/2+8.1n} 1m {tclk/2+8.2n} 0 {tclk/2+8.3n} 1m {tclk/2+8.4n} 0 {tclk/2+8.5n} 1m {tclk/2+8.6n} 0
+ {tclk/2+8.7n} 1m {tclk/2+8.8n} 0 {tclk/2+8.9n} 1m {tclk/2+9.0n} 0 {tclk/2+9.1n} 1m {tclk/2+9.2n} 0
+ {tclk/2+9.3n} 1m {tclk/2+9.4n} 0 {tclk/2+9.5n} 1m {tclk/2+9.6n} 0 {tclk/2+9.7n} 1m {tclk/2+9.8n} 0
+ {tclk/2+9.9n} 1m {tclk/2+10.0n} 0 {tclk/2+10.1n} 1m {tclk/2+10.2n} 0 {tclk/2+10.3n} 1m {tclk/2+10.4n} 0
+ {tclk/2+10.5n} 1m {tclk/2+10.6n} 0 {tclk/2+10.7n} 1m {tclk/2+10.8n} 0 {tclk/2+10.9n} 1m {tclk/2+11.0n} 0
+ {tclk/2+11.1n} 1m {tclk/2+11.2n} 0 {tclk/2+11.3n} 1m {tclk/2+11.4n} 0 {tclk/2+11.5n} 1m {tclk/2+11.6n} 0
+ {tclk/2+11.7n} 1m {tclk/2+11.8n} 0 {tclk/2+11.9n} 1m {tclk/2+12.0n} 0 {tclk/2+12.1n} 1m {tclk/2+12.2n} 0
+ {tclk/2+12.3n} 1m {tclk/2+12.4n} 0 {tclk/2+12.5n} 1m {tclk/2+12.6n} 0 {tclk/2+12.7n} 1m {tclk/2+12.8n} 0
+ {tclk/2+12.9n} 1m {tclk/2+13.0n} 0 {tclk/2+13.1n} 1m {tclk/2+13.2n} 0 {tclk/2+13.3n} 1m {tclk/2+13.4n} 0
+ {tclk/2+13.5n} 1m {tclk/2+13.6n} 0 {tclk/2+13.7n} 1m {tclk/2+13.8n} 0 {tclk/2+13.9n} 1m {tclk/2+14.0n} 0
+ {tclk-1.0n} 1m {tclk-0.9n} 0 {tclk-0.8n} 1m {tclk-0.7n} 0 {tclk-0.6n} 1m {tclk-0.5n} 0 {tclk-0.4n} 1m
+ {tclk-0.3n} 0 {tclk-0.2n} 1m {tclk-0.1n} 0 {tclk} 0
+ ) r=0
Rmark mark 0 1k

* DEVICES
Xint1 vinp vinn vrefp vrefn vcm tm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db d db outp outn vdd 0 int1
Cgp outp 0 40f
Cgn outn 0 40f
Xcomp cp cn ph1d ph1b d db vdd 0 comparator
* DOUT pad and int2's AND gates
Cd d 0 60f
Cdb db 0 10f

* START STATE
* v1 = 0 in PH2, with the SR latch and the DFF holding dstart
.ic v(xint1.t1p)={vcm} v(xint1.t1n)={vcm}
.ic v(xcomp.outp_n)={vdd} v(xcomp.outn_n)={vdd}
.ic v(xcomp.decision)={dstart*vdd} v(xcomp.decision_n)={(1-dstart)*vdd}
.ic v(xcomp.master)={dstart*vdd} v(xcomp.master_n)={(1-dstart)*vdd}
.ic v(xcomp.slave)={(1-dstart)*vdd} v(xcomp.slave_n)={dstart*vdd}

.control
set num_threads=1
save d bits v(xint1.t1p) v(xint1.t1n) v(xint1.rp) v(xint1.b1p) i(vdd)
let tstop = period*(clocks+1.5) + 5e-9
tran 0.1n $&tstop 0 1n

* NODE CHECK
let found = 0
let found = length(v(xint1.t1p)) * length(v(xint1.t1n)) * length(v(xint1.rp)) * length(v(xint1.b1p)) gt 0
if found = 0
  echo "Error: an int1 node that this bench sets or probes is missing"
  quit 1
end
let t1p_start_v = v(xint1.t1p)[0]
echo "t1p_start_v = $&t1p_start_v"

* V1 AND D OF EVERY CLOCK
* v1 is averaged over the last 20 ns of PH2, with the bottom plates on VCM.
let v1_diff = v(xint1.t1p) - v(xint1.t1n)
shell rm -f v1d.txt
echo "vr = $&vr" > v1d.txt
let mismatches = 0
let k = 0
while k <= clocks + 1
  let rise = period*(k + 0.5)
  let from = rise - 21e-9
  let to = rise - 1e-9
  let v1_avg = 1e9
  let d_level = 1e9
  meas tran v1_avg avg v1_diff from=$&from to=$&to
  meas tran d_level find v(d) at=$&rise
  if v1_avg > 1e8 or d_level > 1e8
    echo "Error: sample of clock $&k failed"
    quit 1
  end
  let bit = d_level gt supply/2
  let x = xa
  if k ge switch_clock
    let x = xb
  end
  echo "$&k $&x $&v1_avg $&bit" >> v1d.txt
  if k ge 1
    let decided = period*(k - 0.5) + 50e-9
    meas tran bit_level find v(bits) at=$&decided
    let expected = bit_level gt 0.5
    if expected ne bit
      let mismatches = mismatches + 1
    end
  end
  let k = k + 1
end
echo "decision_mismatches = $&mismatches"

* phasegen, comparator and int1 together
let start = period*0.5
let stop = period*(clocks+0.5)
meas tran idd avg i(vdd) from=$&start to=$&stop
let vdd_power_uw = -1e6*idd*supply
echo "vdd_power_uw = $&vdd_power_uw"
rusage all
.endc
.end
