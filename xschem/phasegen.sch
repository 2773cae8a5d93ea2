v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=CLK}
C {devices/opin.sym} 0 50 0 0 {name=p2 lab=PH1}
C {devices/opin.sym} 0 100 0 0 {name=p3 lab=PH1B}
C {devices/opin.sym} 0 150 0 0 {name=p4 lab=PH1D}
C {devices/opin.sym} 0 200 0 0 {name=p5 lab=PH1DB}
C {devices/opin.sym} 0 250 0 0 {name=p6 lab=PH2}
C {devices/opin.sym} 0 300 0 0 {name=p7 lab=PH2B}
C {devices/opin.sym} 0 350 0 0 {name=p8 lab=PH2D}
C {devices/opin.sym} 0 400 0 0 {name=p9 lab=PH2DB}
C {devices/iopin.sym} 0 450 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} 0 500 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 200 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 320 230 0 1 {name=l3 lab=clk_n}
C {devices/lab_pin.sym} 320 200 0 1 {name=l4 lab=VDD}
T {min size, CLK pad load} 240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l5 lab=clk_n}
C {devices/lab_pin.sym} 580 200 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 620 230 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l8 lab=VSS}
T {min size, CLK pad load} 540 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=M3 L=0.15 W=1.68 nf=1 mult=1 ad="'1.68*0.29'" pd="'2*(1.68+0.29)'" as="'1.68*0.29'" ps="'2*(1.68+0.29)'" nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 880 200 0 0 {name=l10 lab=clk_n}
C {devices/lab_pin.sym} 920 230 0 1 {name=l11 lab=clk_a}
C {devices/lab_pin.sym} 920 200 0 1 {name=l12 lab=VDD}
T {drives two NANDs and clk_b} 840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l13 lab=clk_a}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l14 lab=clk_n}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l16 lab=VSS}
T {drives two NANDs and clk_b} 1140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=M5 L=0.15 W=1.68 nf=1 mult=1 ad="'1.68*0.29'" pd="'2*(1.68+0.29)'" as="'1.68*0.29'" ps="'2*(1.68+0.29)'" nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l18 lab=clk_a}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l19 lab=clk_b}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l20 lab=VDD}
T {drives two NANDs} 1440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l21 lab=clk_b}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l22 lab=clk_a}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l24 lab=VSS}
T {drives two NANDs} 1740 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l26 lab=clk_a}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l27 lab=n1}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l28 lab=VDD}
T {W=0.84 drives m stage} 2040 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l30 lab=fb2}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l31 lab=n1}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l32 lab=VDD}
T {W=0.84 drives m stage} 2340 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l33 lab=n1}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l34 lab=clk_a}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l35 lab=n1_stack}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l36 lab=VSS}
T {W=0.84 drives m stage} 2640 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l37 lab=n1_stack}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l38 lab=fb2}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l40 lab=VSS}
T {W=0.84 drives m stage} 2940 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 200 0 0 {name=M11 L=0.6 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 170 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 3280 200 0 0 {name=l42 lab=n1}
C {devices/lab_pin.sym} 3320 230 0 1 {name=l43 lab=e1}
C {devices/lab_pin.sym} 3320 200 0 1 {name=l44 lab=VDD}
T {L=0.6 holds PH behind PHD on the fall} 3240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=M12 L=0.6 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 170 0 1 {name=l45 lab=e1}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l46 lab=n1}
C {devices/lab_pin.sym} 3620 230 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 3620 200 0 1 {name=l48 lab=VSS}
T {L=0.6 holds PH behind PHD on the fall} 3540 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=M13 L=0.6 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 280 500 0 0 {name=l50 lab=e1}
C {devices/lab_pin.sym} 320 530 0 1 {name=l51 lab=e1b}
C {devices/lab_pin.sym} 320 500 0 1 {name=l52 lab=VDD}
T {L=0.6 holds PH behind PHD on the fall} 240 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M14 L=0.6 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l53 lab=e1b}
C {devices/lab_pin.sym} 580 500 0 0 {name=l54 lab=e1}
C {devices/lab_pin.sym} 620 530 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 620 500 0 1 {name=l56 lab=VSS}
T {L=0.6 holds PH behind PHD on the fall} 540 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 880 500 0 0 {name=l58 lab=e1b}
C {devices/lab_pin.sym} 920 530 0 1 {name=l59 lab=m1}
C {devices/lab_pin.sym} 920 500 0 1 {name=l60 lab=VDD}
T {drives output stages and delay line} 840 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l61 lab=m1}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l62 lab=e1b}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l64 lab=VSS}
T {drives output stages and delay line} 1140 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l66 lab=m1}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l67 lab=m1b}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l68 lab=VDD}
T {sets PH/PHB skew below 0.2 ns} 1440 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l69 lab=m1b}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l70 lab=m1}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l72 lab=VSS}
T {sets PH/PHB skew below 0.2 ns} 1740 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 500 0 0 {name=M19 L=0.15 W=1.68 nf=1 mult=1 ad="'1.68*0.29'" pd="'2*(1.68+0.29)'" as="'1.68*0.29'" ps="'2*(1.68+0.29)'" nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l74 lab=m1b}
C {devices/lab_pin.sym} 2120 530 0 1 {name=l75 lab=PH1}
C {devices/lab_pin.sym} 2120 500 0 1 {name=l76 lab=VDD}
T {60 fF load, 0.3 ns edge} 2040 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 500 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 470 0 1 {name=l77 lab=PH1}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l78 lab=m1b}
C {devices/lab_pin.sym} 2420 530 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2420 500 0 1 {name=l80 lab=VSS}
T {60 fF load, 0.3 ns edge} 2340 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 500 0 0 {name=M21 L=0.15 W=1.68 nf=1 mult=1 ad="'1.68*0.29'" pd="'2*(1.68+0.29)'" as="'1.68*0.29'" ps="'2*(1.68+0.29)'" nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 470 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 2680 500 0 0 {name=l82 lab=m1}
C {devices/lab_pin.sym} 2720 530 0 1 {name=l83 lab=PH1B}
C {devices/lab_pin.sym} 2720 500 0 1 {name=l84 lab=VDD}
T {60 fF load, 0.3 ns edge} 2640 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 500 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 470 0 1 {name=l85 lab=PH1B}
C {devices/lab_pin.sym} 2980 500 0 0 {name=l86 lab=m1}
C {devices/lab_pin.sym} 3020 530 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 3020 500 0 1 {name=l88 lab=VSS}
T {60 fF load, 0.3 ns edge} 2940 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 500 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 470 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 3280 500 0 0 {name=l90 lab=PH1B}
C {devices/lab_pin.sym} 3320 530 0 1 {name=l91 lab=fb1_a}
C {devices/lab_pin.sym} 3320 500 0 1 {name=l92 lab=VDD}
T {fast rise} 3240 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 500 0 0 {name=M24 L=1.5 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 470 0 1 {name=l93 lab=fb1_a}
C {devices/lab_pin.sym} 3580 500 0 0 {name=l94 lab=PH1B}
C {devices/lab_pin.sym} 3620 530 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 3620 500 0 1 {name=l96 lab=VSS}
T {L=1.5 slow fall sets t_no} 3540 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=M25 L=1.5 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 280 800 0 0 {name=l98 lab=fb1_a}
C {devices/lab_pin.sym} 320 830 0 1 {name=l99 lab=fb1}
C {devices/lab_pin.sym} 320 800 0 1 {name=l100 lab=VDD}
T {L=1.5 slow rise sets t_no} 240 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l101 lab=fb1}
C {devices/lab_pin.sym} 580 800 0 0 {name=l102 lab=fb1_a}
C {devices/lab_pin.sym} 620 830 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 620 800 0 1 {name=l104 lab=VSS}
T {fast fall} 540 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 880 800 0 0 {name=l106 lab=m1}
C {devices/lab_pin.sym} 920 830 0 1 {name=l107 lab=d1_1}
C {devices/lab_pin.sym} 920 800 0 1 {name=l108 lab=VDD}
T {fast rise} 840 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M28 L=2.45 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l109 lab=d1_1}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l110 lab=m1}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l112 lab=VSS}
T {L=2.45 slow fall sets t_d} 1140 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=M29 L=2.45 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l114 lab=d1_1}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l115 lab=d1_2}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l116 lab=VDD}
T {L=2.45 slow rise sets t_d} 1440 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l117 lab=d1_2}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l118 lab=d1_1}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l120 lab=VSS}
T {fast fall} 1740 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 800 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l122 lab=d1_2}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l123 lab=d1_3}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l124 lab=VDD}
T {fast rise} 2040 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=M32 L=2.45 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l125 lab=d1_3}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l126 lab=d1_2}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l128 lab=VSS}
T {L=2.45 slow fall sets t_d} 2340 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 800 0 0 {name=M33 L=2.45 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 770 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 2680 800 0 0 {name=l130 lab=d1_3}
C {devices/lab_pin.sym} 2720 830 0 1 {name=l131 lab=d1}
C {devices/lab_pin.sym} 2720 800 0 1 {name=l132 lab=VDD}
T {L=2.45 slow rise sets t_d} 2640 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 800 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 770 0 1 {name=l133 lab=d1}
C {devices/lab_pin.sym} 2980 800 0 0 {name=l134 lab=d1_3}
C {devices/lab_pin.sym} 3020 830 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 3020 800 0 1 {name=l136 lab=VSS}
T {fast fall} 2940 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 800 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 770 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 3280 800 0 0 {name=l138 lab=clk_a}
C {devices/lab_pin.sym} 3320 830 0 1 {name=l139 lab=k1}
C {devices/lab_pin.sym} 3320 800 0 1 {name=l140 lab=VDD}
T {W=1 drives 3 um PHD driver} 3240 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 800 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 770 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 3580 800 0 0 {name=l142 lab=d1}
C {devices/lab_pin.sym} 3620 830 0 1 {name=l143 lab=k1}
C {devices/lab_pin.sym} 3620 800 0 1 {name=l144 lab=VDD}
T {W=1 drives 3 um PHD driver} 3540 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l145 lab=k1}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l146 lab=clk_a}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l147 lab=k1_stack}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l148 lab=VSS}
T {W=1 drives 3 um PHD driver} 240 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l149 lab=k1_stack}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l150 lab=d1}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l152 lab=VSS}
T {W=1 drives 3 um PHD driver} 540 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1100 0 0 {name=M39 L=0.15 W=3 nf=1 mult=1 ad="'3*0.29'" pd="'2*(3+0.29)'" as="'3*0.29'" ps="'2*(3+0.29)'" nrd="'0.29/3'" nrs="'0.29/3'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l154 lab=k1}
C {devices/lab_pin.sym} 920 1130 0 1 {name=l155 lab=PH1D}
C {devices/lab_pin.sym} 920 1100 0 1 {name=l156 lab=VDD}
T {170 fF load, 0.4 ns edge} 840 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=M40 L=0.15 W=1.5 nf=1 mult=1 ad="'1.5*0.29'" pd="'2*(1.5+0.29)'" as="'1.5*0.29'" ps="'2*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l157 lab=PH1D}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l158 lab=k1}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=l160 lab=VSS}
T {170 fF load, 0.4 ns edge} 1140 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1100 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l162 lab=k1}
C {devices/lab_pin.sym} 1520 1130 0 1 {name=l163 lab=k1i}
C {devices/lab_pin.sym} 1520 1100 0 1 {name=l164 lab=VDD}
T {matches PHDB to PHD} 1440 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=M42 L=0.15 W=0.5 nf=1 mult=1 ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'" nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l165 lab=k1i}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l166 lab=k1}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 1820 1100 0 1 {name=l168 lab=VSS}
T {matches PHDB to PHD} 1740 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1100 0 0 {name=M43 L=0.15 W=3 nf=1 mult=1 ad="'3*0.29'" pd="'2*(3+0.29)'" as="'3*0.29'" ps="'2*(3+0.29)'" nrd="'0.29/3'" nrs="'0.29/3'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1070 0 1 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=l170 lab=k1i}
C {devices/lab_pin.sym} 2120 1130 0 1 {name=l171 lab=PH1DB}
C {devices/lab_pin.sym} 2120 1100 0 1 {name=l172 lab=VDD}
T {150 fF load, 0.4 ns edge} 2040 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1100 0 0 {name=M44 L=0.15 W=1.5 nf=1 mult=1 ad="'1.5*0.29'" pd="'2*(1.5+0.29)'" as="'1.5*0.29'" ps="'2*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1070 0 1 {name=l173 lab=PH1DB}
C {devices/lab_pin.sym} 2380 1100 0 0 {name=l174 lab=k1i}
C {devices/lab_pin.sym} 2420 1130 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 2420 1100 0 1 {name=l176 lab=VSS}
T {150 fF load, 0.4 ns edge} 2340 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1100 0 0 {name=M45 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1070 0 1 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 2680 1100 0 0 {name=l178 lab=clk_b}
C {devices/lab_pin.sym} 2720 1130 0 1 {name=l179 lab=n2}
C {devices/lab_pin.sym} 2720 1100 0 1 {name=l180 lab=VDD}
T {W=0.84 drives m stage} 2640 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1100 0 0 {name=M46 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1070 0 1 {name=l181 lab=VDD}
C {devices/lab_pin.sym} 2980 1100 0 0 {name=l182 lab=fb1}
C {devices/lab_pin.sym} 3020 1130 0 1 {name=l183 lab=n2}
C {devices/lab_pin.sym} 3020 1100 0 1 {name=l184 lab=VDD}
T {W=0.84 drives m stage} 2940 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1100 0 0 {name=M47 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 1070 0 1 {name=l185 lab=n2}
C {devices/lab_pin.sym} 3280 1100 0 0 {name=l186 lab=clk_b}
C {devices/lab_pin.sym} 3320 1130 0 1 {name=l187 lab=n2_stack}
C {devices/lab_pin.sym} 3320 1100 0 1 {name=l188 lab=VSS}
T {W=0.84 drives m stage} 3240 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1100 0 0 {name=M48 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1070 0 1 {name=l189 lab=n2_stack}
C {devices/lab_pin.sym} 3580 1100 0 0 {name=l190 lab=fb1}
C {devices/lab_pin.sym} 3620 1130 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 3620 1100 0 1 {name=l192 lab=VSS}
T {W=0.84 drives m stage} 3540 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=M49 L=0.6 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l194 lab=n2}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l195 lab=e2}
C {devices/lab_pin.sym} 320 1400 0 1 {name=l196 lab=VDD}
T {L=0.6 holds PH behind PHD on the fall} 240 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=M50 L=0.6 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 0 1 {name=l197 lab=e2}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l198 lab=n2}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 620 1400 0 1 {name=l200 lab=VSS}
T {L=0.6 holds PH behind PHD on the fall} 540 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1400 0 0 {name=M51 L=0.6 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1370 0 1 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l202 lab=e2}
C {devices/lab_pin.sym} 920 1430 0 1 {name=l203 lab=e2b}
C {devices/lab_pin.sym} 920 1400 0 1 {name=l204 lab=VDD}
T {L=0.6 holds PH behind PHD on the fall} 840 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=M52 L=0.6 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l205 lab=e2b}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l206 lab=e2}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l208 lab=VSS}
T {L=0.6 holds PH behind PHD on the fall} 1140 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1400 0 0 {name=M53 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1370 0 1 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l210 lab=e2b}
C {devices/lab_pin.sym} 1520 1430 0 1 {name=l211 lab=m2}
C {devices/lab_pin.sym} 1520 1400 0 1 {name=l212 lab=VDD}
T {drives output stages and delay line} 1440 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1370 0 1 {name=l213 lab=m2}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l214 lab=e2b}
C {devices/lab_pin.sym} 1820 1430 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 1820 1400 0 1 {name=l216 lab=VSS}
T {drives output stages and delay line} 1740 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1400 0 0 {name=M55 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1370 0 1 {name=l217 lab=VDD}
C {devices/lab_pin.sym} 2080 1400 0 0 {name=l218 lab=m2}
C {devices/lab_pin.sym} 2120 1430 0 1 {name=l219 lab=m2b}
C {devices/lab_pin.sym} 2120 1400 0 1 {name=l220 lab=VDD}
T {sets PH/PHB skew below 0.2 ns} 2040 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1400 0 0 {name=M56 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1370 0 1 {name=l221 lab=m2b}
C {devices/lab_pin.sym} 2380 1400 0 0 {name=l222 lab=m2}
C {devices/lab_pin.sym} 2420 1430 0 1 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 2420 1400 0 1 {name=l224 lab=VSS}
T {sets PH/PHB skew below 0.2 ns} 2340 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1400 0 0 {name=M57 L=0.15 W=1.68 nf=1 mult=1 ad="'1.68*0.29'" pd="'2*(1.68+0.29)'" as="'1.68*0.29'" ps="'2*(1.68+0.29)'" nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1370 0 1 {name=l225 lab=VDD}
C {devices/lab_pin.sym} 2680 1400 0 0 {name=l226 lab=m2b}
C {devices/lab_pin.sym} 2720 1430 0 1 {name=l227 lab=PH2}
C {devices/lab_pin.sym} 2720 1400 0 1 {name=l228 lab=VDD}
T {60 fF load, 0.3 ns edge} 2640 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1400 0 0 {name=M58 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1370 0 1 {name=l229 lab=PH2}
C {devices/lab_pin.sym} 2980 1400 0 0 {name=l230 lab=m2b}
C {devices/lab_pin.sym} 3020 1430 0 1 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 3020 1400 0 1 {name=l232 lab=VSS}
T {60 fF load, 0.3 ns edge} 2940 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1400 0 0 {name=M59 L=0.15 W=1.68 nf=1 mult=1 ad="'1.68*0.29'" pd="'2*(1.68+0.29)'" as="'1.68*0.29'" ps="'2*(1.68+0.29)'" nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 1370 0 1 {name=l233 lab=VDD}
C {devices/lab_pin.sym} 3280 1400 0 0 {name=l234 lab=m2}
C {devices/lab_pin.sym} 3320 1430 0 1 {name=l235 lab=PH2B}
C {devices/lab_pin.sym} 3320 1400 0 1 {name=l236 lab=VDD}
T {60 fF load, 0.3 ns edge} 3240 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1400 0 0 {name=M60 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1370 0 1 {name=l237 lab=PH2B}
C {devices/lab_pin.sym} 3580 1400 0 0 {name=l238 lab=m2}
C {devices/lab_pin.sym} 3620 1430 0 1 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 3620 1400 0 1 {name=l240 lab=VSS}
T {60 fF load, 0.3 ns edge} 3540 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1700 0 0 {name=M61 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1670 0 1 {name=l241 lab=VDD}
C {devices/lab_pin.sym} 280 1700 0 0 {name=l242 lab=PH2B}
C {devices/lab_pin.sym} 320 1730 0 1 {name=l243 lab=fb2_a}
C {devices/lab_pin.sym} 320 1700 0 1 {name=l244 lab=VDD}
T {fast rise} 240 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1700 0 0 {name=M62 L=1.5 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1670 0 1 {name=l245 lab=fb2_a}
C {devices/lab_pin.sym} 580 1700 0 0 {name=l246 lab=PH2B}
C {devices/lab_pin.sym} 620 1730 0 1 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 620 1700 0 1 {name=l248 lab=VSS}
T {L=1.5 slow fall sets t_no} 540 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1700 0 0 {name=M63 L=1.5 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1670 0 1 {name=l249 lab=VDD}
C {devices/lab_pin.sym} 880 1700 0 0 {name=l250 lab=fb2_a}
C {devices/lab_pin.sym} 920 1730 0 1 {name=l251 lab=fb2}
C {devices/lab_pin.sym} 920 1700 0 1 {name=l252 lab=VDD}
T {L=1.5 slow rise sets t_no} 840 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1700 0 0 {name=M64 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1670 0 1 {name=l253 lab=fb2}
C {devices/lab_pin.sym} 1180 1700 0 0 {name=l254 lab=fb2_a}
C {devices/lab_pin.sym} 1220 1730 0 1 {name=l255 lab=VSS}
C {devices/lab_pin.sym} 1220 1700 0 1 {name=l256 lab=VSS}
T {fast fall} 1140 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1700 0 0 {name=M65 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1670 0 1 {name=l257 lab=VDD}
C {devices/lab_pin.sym} 1480 1700 0 0 {name=l258 lab=m2}
C {devices/lab_pin.sym} 1520 1730 0 1 {name=l259 lab=d2_1}
C {devices/lab_pin.sym} 1520 1700 0 1 {name=l260 lab=VDD}
T {fast rise} 1440 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1700 0 0 {name=M66 L=2.45 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1670 0 1 {name=l261 lab=d2_1}
C {devices/lab_pin.sym} 1780 1700 0 0 {name=l262 lab=m2}
C {devices/lab_pin.sym} 1820 1730 0 1 {name=l263 lab=VSS}
C {devices/lab_pin.sym} 1820 1700 0 1 {name=l264 lab=VSS}
T {L=2.45 slow fall sets t_d} 1740 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1700 0 0 {name=M67 L=2.45 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1670 0 1 {name=l265 lab=VDD}
C {devices/lab_pin.sym} 2080 1700 0 0 {name=l266 lab=d2_1}
C {devices/lab_pin.sym} 2120 1730 0 1 {name=l267 lab=d2_2}
C {devices/lab_pin.sym} 2120 1700 0 1 {name=l268 lab=VDD}
T {L=2.45 slow rise sets t_d} 2040 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1700 0 0 {name=M68 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1670 0 1 {name=l269 lab=d2_2}
C {devices/lab_pin.sym} 2380 1700 0 0 {name=l270 lab=d2_1}
C {devices/lab_pin.sym} 2420 1730 0 1 {name=l271 lab=VSS}
C {devices/lab_pin.sym} 2420 1700 0 1 {name=l272 lab=VSS}
T {fast fall} 2340 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1700 0 0 {name=M69 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1670 0 1 {name=l273 lab=VDD}
C {devices/lab_pin.sym} 2680 1700 0 0 {name=l274 lab=d2_2}
C {devices/lab_pin.sym} 2720 1730 0 1 {name=l275 lab=d2_3}
C {devices/lab_pin.sym} 2720 1700 0 1 {name=l276 lab=VDD}
T {fast rise} 2640 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1700 0 0 {name=M70 L=2.45 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1670 0 1 {name=l277 lab=d2_3}
C {devices/lab_pin.sym} 2980 1700 0 0 {name=l278 lab=d2_2}
C {devices/lab_pin.sym} 3020 1730 0 1 {name=l279 lab=VSS}
C {devices/lab_pin.sym} 3020 1700 0 1 {name=l280 lab=VSS}
T {L=2.45 slow fall sets t_d} 2940 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1700 0 0 {name=M71 L=2.45 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 1670 0 1 {name=l281 lab=VDD}
C {devices/lab_pin.sym} 3280 1700 0 0 {name=l282 lab=d2_3}
C {devices/lab_pin.sym} 3320 1730 0 1 {name=l283 lab=d2}
C {devices/lab_pin.sym} 3320 1700 0 1 {name=l284 lab=VDD}
T {L=2.45 slow rise sets t_d} 3240 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1700 0 0 {name=M72 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1670 0 1 {name=l285 lab=d2}
C {devices/lab_pin.sym} 3580 1700 0 0 {name=l286 lab=d2_3}
C {devices/lab_pin.sym} 3620 1730 0 1 {name=l287 lab=VSS}
C {devices/lab_pin.sym} 3620 1700 0 1 {name=l288 lab=VSS}
T {fast fall} 3540 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2000 0 0 {name=M73 L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1970 0 1 {name=l289 lab=VDD}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l290 lab=clk_b}
C {devices/lab_pin.sym} 320 2030 0 1 {name=l291 lab=k2}
C {devices/lab_pin.sym} 320 2000 0 1 {name=l292 lab=VDD}
T {W=1 drives 3 um PHD driver} 240 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2000 0 0 {name=M74 L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1970 0 1 {name=l293 lab=VDD}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l294 lab=d2}
C {devices/lab_pin.sym} 620 2030 0 1 {name=l295 lab=k2}
C {devices/lab_pin.sym} 620 2000 0 1 {name=l296 lab=VDD}
T {W=1 drives 3 um PHD driver} 540 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2000 0 0 {name=M75 L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1970 0 1 {name=l297 lab=k2}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l298 lab=clk_b}
C {devices/lab_pin.sym} 920 2030 0 1 {name=l299 lab=k2_stack}
C {devices/lab_pin.sym} 920 2000 0 1 {name=l300 lab=VSS}
T {W=1 drives 3 um PHD driver} 840 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=M76 L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l301 lab=k2_stack}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l302 lab=d2}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l303 lab=VSS}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l304 lab=VSS}
T {W=1 drives 3 um PHD driver} 1140 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2000 0 0 {name=M77 L=0.15 W=3 nf=1 mult=1 ad="'3*0.29'" pd="'2*(3+0.29)'" as="'3*0.29'" ps="'2*(3+0.29)'" nrd="'0.29/3'" nrs="'0.29/3'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1970 0 1 {name=l305 lab=VDD}
C {devices/lab_pin.sym} 1480 2000 0 0 {name=l306 lab=k2}
C {devices/lab_pin.sym} 1520 2030 0 1 {name=l307 lab=PH2D}
C {devices/lab_pin.sym} 1520 2000 0 1 {name=l308 lab=VDD}
T {170 fF load, 0.4 ns edge} 1440 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2000 0 0 {name=M78 L=0.15 W=1.5 nf=1 mult=1 ad="'1.5*0.29'" pd="'2*(1.5+0.29)'" as="'1.5*0.29'" ps="'2*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1970 0 1 {name=l309 lab=PH2D}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l310 lab=k2}
C {devices/lab_pin.sym} 1820 2030 0 1 {name=l311 lab=VSS}
C {devices/lab_pin.sym} 1820 2000 0 1 {name=l312 lab=VSS}
T {170 fF load, 0.4 ns edge} 1740 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2000 0 0 {name=M79 L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1970 0 1 {name=l313 lab=VDD}
C {devices/lab_pin.sym} 2080 2000 0 0 {name=l314 lab=k2}
C {devices/lab_pin.sym} 2120 2030 0 1 {name=l315 lab=k2i}
C {devices/lab_pin.sym} 2120 2000 0 1 {name=l316 lab=VDD}
T {matches PHDB to PHD} 2040 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2000 0 0 {name=M80 L=0.15 W=0.5 nf=1 mult=1 ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'" nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1970 0 1 {name=l317 lab=k2i}
C {devices/lab_pin.sym} 2380 2000 0 0 {name=l318 lab=k2}
C {devices/lab_pin.sym} 2420 2030 0 1 {name=l319 lab=VSS}
C {devices/lab_pin.sym} 2420 2000 0 1 {name=l320 lab=VSS}
T {matches PHDB to PHD} 2340 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 2000 0 0 {name=M81 L=0.15 W=3 nf=1 mult=1 ad="'3*0.29'" pd="'2*(3+0.29)'" as="'3*0.29'" ps="'2*(3+0.29)'" nrd="'0.29/3'" nrs="'0.29/3'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1970 0 1 {name=l321 lab=VDD}
C {devices/lab_pin.sym} 2680 2000 0 0 {name=l322 lab=k2i}
C {devices/lab_pin.sym} 2720 2030 0 1 {name=l323 lab=PH2DB}
C {devices/lab_pin.sym} 2720 2000 0 1 {name=l324 lab=VDD}
T {150 fF load, 0.4 ns edge} 2640 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2000 0 0 {name=M82 L=0.15 W=1.5 nf=1 mult=1 ad="'1.5*0.29'" pd="'2*(1.5+0.29)'" as="'1.5*0.29'" ps="'2*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1970 0 1 {name=l325 lab=PH2DB}
C {devices/lab_pin.sym} 2980 2000 0 0 {name=l326 lab=k2i}
C {devices/lab_pin.sym} 3020 2030 0 1 {name=l327 lab=VSS}
C {devices/lab_pin.sym} 3020 2000 0 1 {name=l328 lab=VSS}
T {150 fF load, 0.4 ns edge} 2940 2045 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 2000 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 3300 1970 0 0 {name=l329 lab=clk_a}
C {devices/lab_pin.sym} 3300 2030 0 0 {name=l330 lab=VSS}
T {25 um local route} 3240 2045 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 2000 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 3600 1970 0 0 {name=l331 lab=clk_b}
C {devices/lab_pin.sym} 3600 2030 0 0 {name=l332 lab=VSS}
T {25 um local route} 3540 2045 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 2300 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 300 2270 0 0 {name=l333 lab=PH1}
C {devices/lab_pin.sym} 300 2330 0 0 {name=l334 lab=VSS}
T {50 um of M1/M2 in the block} 240 2345 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2300 0 0 {name=Cw4 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 600 2270 0 0 {name=l335 lab=PH1B}
C {devices/lab_pin.sym} 600 2330 0 0 {name=l336 lab=VSS}
T {50 um of M1/M2 in the block} 540 2345 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2300 0 0 {name=Cw5 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 900 2270 0 0 {name=l337 lab=PH2}
C {devices/lab_pin.sym} 900 2330 0 0 {name=l338 lab=VSS}
T {50 um of M1/M2 in the block} 840 2345 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2300 0 0 {name=Cw6 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1200 2270 0 0 {name=l339 lab=PH2B}
C {devices/lab_pin.sym} 1200 2330 0 0 {name=l340 lab=VSS}
T {50 um of M1/M2 in the block} 1140 2345 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2300 0 0 {name=Cw7 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1500 2270 0 0 {name=l341 lab=PH1D}
C {devices/lab_pin.sym} 1500 2330 0 0 {name=l342 lab=VSS}
T {50 um of M1/M2 in the block} 1440 2345 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 2300 0 0 {name=Cw8 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1800 2270 0 0 {name=l343 lab=PH1DB}
C {devices/lab_pin.sym} 1800 2330 0 0 {name=l344 lab=VSS}
T {50 um of M1/M2 in the block} 1740 2345 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 2300 0 0 {name=Cw9 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 2100 2270 0 0 {name=l345 lab=PH2D}
C {devices/lab_pin.sym} 2100 2330 0 0 {name=l346 lab=VSS}
T {50 um of M1/M2 in the block} 2040 2345 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 2300 0 0 {name=Cw10 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 2400 2270 0 0 {name=l347 lab=PH2DB}
C {devices/lab_pin.sym} 2400 2330 0 0 {name=l348 lab=VSS}
T {50 um of M1/M2 in the block} 2340 2345 0 0 0.2 0.2 {}
