v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 0 50 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} 0 100 0 0 {name=p3 lab=PH1D}
C {devices/ipin.sym} 0 150 0 0 {name=p4 lab=PH1B}
C {devices/opin.sym} 0 200 0 0 {name=p5 lab=D}
C {devices/opin.sym} 0 250 0 0 {name=p6 lab=DB}
C {devices/iopin.sym} 0 300 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 0 350 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} 280 200 0 0 {name=l2 lab=PH1D}
C {devices/lab_pin.sym} 320 230 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 320 200 0 1 {name=l4 lab=VSS}
T {W=1 tail, slow integration for low noise} 240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1 ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l5 lab=xp}
C {devices/lab_pin.sym} 580 200 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 620 230 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 620 200 0 1 {name=l8 lab=VSS}
T {W=4 L=0.5 for offset sigma near 4 mV} 540 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1 ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=l9 lab=xn}
C {devices/lab_pin.sym} 880 200 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 920 230 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 920 200 0 1 {name=l12 lab=VSS}
T {W=4 L=0.5 for offset sigma near 4 mV} 840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l13 lab=outp_n}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l14 lab=outn_n}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l15 lab=xp}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l16 lab=VSS}
T {W=1 latch gain at ss} 1140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l17 lab=outn_n}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l18 lab=outp_n}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l19 lab=xn}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l20 lab=VSS}
T {W=1 latch gain at ss} 1440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l22 lab=outn_n}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l23 lab=outp_n}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l24 lab=VDD}
T {W=1 latch gain at ss} 1740 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l26 lab=outp_n}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l27 lab=outn_n}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l28 lab=VDD}
T {W=1 latch gain at ss} 2040 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l30 lab=PH1D}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l31 lab=outp_n}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l32 lab=VDD}
T {min size, resets in under 5 ns} 2340 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 200 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l34 lab=PH1D}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l35 lab=outn_n}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l36 lab=VDD}
T {min size, resets in under 5 ns} 2640 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l38 lab=PH1D}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l39 lab=xp}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l40 lab=VDD}
T {min size, resets in under 5 ns} 2940 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 200 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 170 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 3280 200 0 0 {name=l42 lab=PH1D}
C {devices/lab_pin.sym} 3320 230 0 1 {name=l43 lab=xn}
C {devices/lab_pin.sym} 3320 200 0 1 {name=l44 lab=VDD}
T {min size, resets in under 5 ns} 3240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 200 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 170 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l46 lab=outp_n}
C {devices/lab_pin.sym} 3620 230 0 1 {name=l47 lab=set}
C {devices/lab_pin.sym} 3620 200 0 1 {name=l48 lab=VDD}
T {min size, the latch sees the same load every cycle} 3540 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l49 lab=set}
C {devices/lab_pin.sym} 280 500 0 0 {name=l50 lab=outp_n}
C {devices/lab_pin.sym} 320 530 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 320 500 0 1 {name=l52 lab=VSS}
T {min size, the latch sees the same load every cycle} 240 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 580 500 0 0 {name=l54 lab=outn_n}
C {devices/lab_pin.sym} 620 530 0 1 {name=l55 lab=reset}
C {devices/lab_pin.sym} 620 500 0 1 {name=l56 lab=VDD}
T {min size, the latch sees the same load every cycle} 540 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l57 lab=reset}
C {devices/lab_pin.sym} 880 500 0 0 {name=l58 lab=outn_n}
C {devices/lab_pin.sym} 920 530 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 920 500 0 1 {name=l60 lab=VSS}
T {min size, the latch sees the same load every cycle} 840 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=M16 L=0.15 W=1.68 nf=1 mult=1 ad="'1.68*0.29'" pd="'2*(1.68+0.29)'" as="'1.68*0.29'" ps="'2*(1.68+0.29)'" nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l62 lab=reset}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l63 lab=decision_stack}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l64 lab=VDD}
T {Wp=1.68 for the series pull-up} 1140 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=M17 L=0.15 W=1.68 nf=1 mult=1 ad="'1.68*0.29'" pd="'2*(1.68+0.29)'" as="'1.68*0.29'" ps="'2*(1.68+0.29)'" nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l65 lab=decision_stack}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l66 lab=decision_n}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l67 lab=decision}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l68 lab=VDD}
T {Wp=1.68 for the series pull-up} 1440 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l69 lab=decision}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l70 lab=reset}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l72 lab=VSS}
T {Wp=1.68 for the series pull-up} 1740 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l73 lab=decision}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l74 lab=decision_n}
C {devices/lab_pin.sym} 2120 530 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 2120 500 0 1 {name=l76 lab=VSS}
T {Wp=1.68 for the series pull-up} 2040 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 500 0 0 {name=M20 L=0.15 W=1.68 nf=1 mult=1 ad="'1.68*0.29'" pd="'2*(1.68+0.29)'" as="'1.68*0.29'" ps="'2*(1.68+0.29)'" nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 470 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l78 lab=set}
C {devices/lab_pin.sym} 2420 530 0 1 {name=l79 lab=decision_n_stack}
C {devices/lab_pin.sym} 2420 500 0 1 {name=l80 lab=VDD}
T {Wp=1.68 for the series pull-up} 2340 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 500 0 0 {name=M21 L=0.15 W=1.68 nf=1 mult=1 ad="'1.68*0.29'" pd="'2*(1.68+0.29)'" as="'1.68*0.29'" ps="'2*(1.68+0.29)'" nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 470 0 1 {name=l81 lab=decision_n_stack}
C {devices/lab_pin.sym} 2680 500 0 0 {name=l82 lab=decision}
C {devices/lab_pin.sym} 2720 530 0 1 {name=l83 lab=decision_n}
C {devices/lab_pin.sym} 2720 500 0 1 {name=l84 lab=VDD}
T {Wp=1.68 for the series pull-up} 2640 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 500 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 470 0 1 {name=l85 lab=decision_n}
C {devices/lab_pin.sym} 2980 500 0 0 {name=l86 lab=set}
C {devices/lab_pin.sym} 3020 530 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 3020 500 0 1 {name=l88 lab=VSS}
T {Wp=1.68 for the series pull-up} 2940 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 500 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 470 0 1 {name=l89 lab=decision_n}
C {devices/lab_pin.sym} 3280 500 0 0 {name=l90 lab=decision}
C {devices/lab_pin.sym} 3320 530 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 3320 500 0 1 {name=l92 lab=VSS}
T {Wp=1.68 for the series pull-up} 3240 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 500 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 470 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 3580 500 0 0 {name=l94 lab=PH1B}
C {devices/lab_pin.sym} 3620 530 0 1 {name=l95 lab=clk_n}
C {devices/lab_pin.sym} 3620 500 0 1 {name=l96 lab=VDD}
T {local clock, min size} 3540 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 1 {name=l97 lab=clk_n}
C {devices/lab_pin.sym} 280 800 0 0 {name=l98 lab=PH1B}
C {devices/lab_pin.sym} 320 830 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 320 800 0 1 {name=l100 lab=VSS}
T {local clock, min size} 240 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 580 800 0 0 {name=l102 lab=clk_n}
C {devices/lab_pin.sym} 620 830 0 1 {name=l103 lab=clk_p}
C {devices/lab_pin.sym} 620 800 0 1 {name=l104 lab=VDD}
T {local clock, min size} 540 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 1 {name=l105 lab=clk_p}
C {devices/lab_pin.sym} 880 800 0 0 {name=l106 lab=clk_n}
C {devices/lab_pin.sym} 920 830 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 920 800 0 1 {name=l108 lab=VSS}
T {local clock, min size} 840 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l109 lab=master}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l110 lab=clk_n}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l111 lab=decision}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l112 lab=VSS}
T {min size, open during PH1} 1140 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l113 lab=decision}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l114 lab=clk_p}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l115 lab=master}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l116 lab=VDD}
T {min size, open during PH1} 1440 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l118 lab=master}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l119 lab=master_n}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l120 lab=VDD}
T {min size} 1740 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l121 lab=master_n}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l122 lab=master}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l124 lab=VSS}
T {min size} 2040 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=M32 L=0.3 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l126 lab=master_n}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l127 lab=master_hold}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l128 lab=VDD}
T {L=0.3 weak keeper} 2340 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 800 0 0 {name=M33 L=0.3 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 770 0 1 {name=l129 lab=master_hold}
C {devices/lab_pin.sym} 2680 800 0 0 {name=l130 lab=master_n}
C {devices/lab_pin.sym} 2720 830 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 2720 800 0 1 {name=l132 lab=VSS}
T {L=0.3 weak keeper} 2640 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 800 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 770 0 1 {name=l133 lab=master}
C {devices/lab_pin.sym} 2980 800 0 0 {name=l134 lab=clk_p}
C {devices/lab_pin.sym} 3020 830 0 1 {name=l135 lab=master_hold}
C {devices/lab_pin.sym} 3020 800 0 1 {name=l136 lab=VSS}
T {min size keeper switch} 2940 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 800 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 770 0 1 {name=l137 lab=master_hold}
C {devices/lab_pin.sym} 3280 800 0 0 {name=l138 lab=clk_n}
C {devices/lab_pin.sym} 3320 830 0 1 {name=l139 lab=master}
C {devices/lab_pin.sym} 3320 800 0 1 {name=l140 lab=VDD}
T {min size keeper switch} 3240 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 800 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 770 0 1 {name=l141 lab=slave}
C {devices/lab_pin.sym} 3580 800 0 0 {name=l142 lab=clk_p}
C {devices/lab_pin.sym} 3620 830 0 1 {name=l143 lab=master_n}
C {devices/lab_pin.sym} 3620 800 0 1 {name=l144 lab=VSS}
T {min size, open during PH2} 3540 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1100 0 0 {name=M37 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l145 lab=master_n}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l146 lab=clk_n}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l147 lab=slave}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l148 lab=VDD}
T {min size, open during PH2} 240 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=M38 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l150 lab=slave}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l151 lab=slave_n}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l152 lab=VDD}
T {min size} 540 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1100 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l153 lab=slave_n}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l154 lab=slave}
C {devices/lab_pin.sym} 920 1130 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 920 1100 0 1 {name=l156 lab=VSS}
T {min size} 840 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=M40 L=0.3 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l158 lab=slave_n}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l159 lab=slave_hold}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=l160 lab=VDD}
T {L=0.3 weak keeper} 1140 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=M41 L=0.3 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l161 lab=slave_hold}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l162 lab=slave_n}
C {devices/lab_pin.sym} 1520 1130 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 1520 1100 0 1 {name=l164 lab=VSS}
T {L=0.3 weak keeper} 1440 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l165 lab=slave}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l166 lab=clk_n}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=l167 lab=slave_hold}
C {devices/lab_pin.sym} 1820 1100 0 1 {name=l168 lab=VSS}
T {min size keeper switch} 1740 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1100 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1070 0 1 {name=l169 lab=slave_hold}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=l170 lab=clk_p}
C {devices/lab_pin.sym} 2120 1130 0 1 {name=l171 lab=slave}
C {devices/lab_pin.sym} 2120 1100 0 1 {name=l172 lab=VDD}
T {min size keeper switch} 2040 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1100 0 0 {name=M44 L=0.15 W=1.68 nf=1 mult=1 ad="'1.68*0.29'" pd="'2*(1.68+0.29)'" as="'1.68*0.29'" ps="'2*(1.68+0.29)'" nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1070 0 1 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 2380 1100 0 0 {name=l174 lab=slave}
C {devices/lab_pin.sym} 2420 1130 0 1 {name=l175 lab=D}
C {devices/lab_pin.sym} 2420 1100 0 1 {name=l176 lab=VDD}
T {50 fF load in 0.3 ns} 2340 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1100 0 0 {name=M45 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1070 0 1 {name=l177 lab=D}
C {devices/lab_pin.sym} 2680 1100 0 0 {name=l178 lab=slave}
C {devices/lab_pin.sym} 2720 1130 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 2720 1100 0 1 {name=l180 lab=VSS}
T {50 fF load in 0.3 ns} 2640 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1100 0 0 {name=M46 L=0.15 W=1.68 nf=1 mult=1 ad="'1.68*0.29'" pd="'2*(1.68+0.29)'" as="'1.68*0.29'" ps="'2*(1.68+0.29)'" nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1070 0 1 {name=l181 lab=VDD}
C {devices/lab_pin.sym} 2980 1100 0 0 {name=l182 lab=slave_n}
C {devices/lab_pin.sym} 3020 1130 0 1 {name=l183 lab=DB}
C {devices/lab_pin.sym} 3020 1100 0 1 {name=l184 lab=VDD}
T {50 fF load in 0.3 ns} 2940 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1100 0 0 {name=M47 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 1070 0 1 {name=l185 lab=DB}
C {devices/lab_pin.sym} 3280 1100 0 0 {name=l186 lab=slave_n}
C {devices/lab_pin.sym} 3320 1130 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 3320 1100 0 1 {name=l188 lab=VSS}
T {50 fF load in 0.3 ns} 3240 1145 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 1100 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 3600 1070 0 0 {name=l189 lab=PH1D}
C {devices/lab_pin.sym} 3600 1130 0 0 {name=l190 lab=VSS}
T {25 um clock route in the block} 3540 1145 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1400 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 300 1370 0 0 {name=l191 lab=PH1B}
C {devices/lab_pin.sym} 300 1430 0 0 {name=l192 lab=VSS}
T {25 um clock route in the block} 240 1445 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1400 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 600 1370 0 0 {name=l193 lab=outp_n}
C {devices/lab_pin.sym} 600 1430 0 0 {name=l194 lab=VSS}
T {short route to the SR latch} 540 1445 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1400 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 900 1370 0 0 {name=l195 lab=outn_n}
C {devices/lab_pin.sym} 900 1430 0 0 {name=l196 lab=VSS}
T {short route to the SR latch} 840 1445 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1400 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1200 1370 0 0 {name=l197 lab=decision}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=l198 lab=VSS}
T {route to the DFF} 1140 1445 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1400 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1500 1370 0 0 {name=l199 lab=decision_n}
C {devices/lab_pin.sym} 1500 1430 0 0 {name=l200 lab=VSS}
T {balances decision} 1440 1445 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1400 0 0 {name=Cw7 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1800 1370 0 0 {name=l201 lab=D}
C {devices/lab_pin.sym} 1800 1430 0 0 {name=l202 lab=VSS}
T {output route in the block} 1740 1445 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 1400 0 0 {name=Cw8 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 2100 1370 0 0 {name=l203 lab=DB}
C {devices/lab_pin.sym} 2100 1430 0 0 {name=l204 lab=VSS}
T {output route in the block} 2040 1445 0 0 0.2 0.2 {}
