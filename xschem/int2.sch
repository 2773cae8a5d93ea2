v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=VREFP}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=VREFN}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=VCM}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=PH1}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=PH1B}
C {devices/ipin.sym} 0 280 0 0 {name=p8 lab=PH2}
C {devices/ipin.sym} 0 320 0 0 {name=p9 lab=PH2B}
C {devices/ipin.sym} 0 360 0 0 {name=p10 lab=PH2D}
C {devices/ipin.sym} 0 400 0 0 {name=p11 lab=PH2DB}
C {devices/ipin.sym} 0 440 0 0 {name=p12 lab=D}
C {devices/ipin.sym} 0 480 0 0 {name=p13 lab=DB}
C {devices/opin.sym} 200 0 0 0 {name=p14 lab=OUTP}
C {devices/opin.sym} 200 40 0 0 {name=p15 lab=OUTN}
C {devices/iopin.sym} 200 120 0 0 {name=p16 lab=VDD}
C {devices/iopin.sym} 200 160 0 0 {name=p17 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MS3PN L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l1 lab=INP}
C {devices/lab_pin.sym} 420 230 0 1 {name=l2 lab=OUTP}
C {devices/lab_pin.sym} 380 200 0 0 {name=l3 lab=PH2D}
C {devices/lab_pin.sym} 420 200 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 200 0 0 {name=MS3PP L=0.35 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 570 170 0 1 {name=l5 lab=OUTP}
C {devices/lab_pin.sym} 570 230 0 1 {name=l6 lab=INP}
C {devices/lab_pin.sym} 530 200 0 0 {name=l7 lab=PH2DB}
C {devices/lab_pin.sym} 570 200 0 1 {name=l8 lab=VDD}
T {in series with R2, PMOS carries near 1.3 V} 380 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=C2AP model=cap_mim_m3_1 W=30 L=28 MF=5 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 0 {name=l9 lab=OUTP}
C {devices/lab_pin.sym} 800 230 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=C2BP model=cap_mim_m3_1 W=25.5 L=25.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l11 lab=OUTP}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l12 lab=B2P}
T {C2a + C2b near 9.8p for a2 near 0.01, k2 = C2b/C2 near 0.13} 760 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MSR1PN L=0.15 W=4 nf=1 mult=1 ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l13 lab=B2P}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l14 lab=VREFP}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l15 lab=SEL1}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1350 200 0 0 {name=MSR1PP L=0.15 W=8 nf=1 mult=1 ad="'8*0.29'" pd="'2*(8+0.29)'" as="'8*0.29'" ps="'2*(8+0.29)'" nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 170 0 1 {name=l17 lab=VREFP}
C {devices/lab_pin.sym} 1370 230 0 1 {name=l18 lab=B2P}
C {devices/lab_pin.sym} 1330 200 0 0 {name=l19 lab=SEL1B}
C {devices/lab_pin.sym} 1370 200 0 1 {name=l20 lab=VDD}
T {settles C2b through the 1k reference source} 1180 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MSR0PN L=0.15 W=4 nf=1 mult=1 ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l21 lab=B2P}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l22 lab=VREFN}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l23 lab=SEL0}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1750 200 0 0 {name=MSR0PP L=0.15 W=8 nf=1 mult=1 ad="'8*0.29'" pd="'2*(8+0.29)'" as="'8*0.29'" ps="'2*(8+0.29)'" nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 170 0 1 {name=l25 lab=VREFN}
C {devices/lab_pin.sym} 1770 230 0 1 {name=l26 lab=B2P}
C {devices/lab_pin.sym} 1730 200 0 0 {name=l27 lab=SEL0B}
C {devices/lab_pin.sym} 1770 200 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 200 0 0 {name=MSCMPN L=0.15 W=40 nf=1 mult=1 ad="'40*0.29'" pd="'2*(40+0.29)'" as="'40*0.29'" ps="'2*(40+0.29)'" nrd="'0.29/40'" nrs="'0.29/40'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l29 lab=B2P}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l30 lab=VCM}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l31 lab=SELCM}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2150 200 0 0 {name=MSCMPP L=0.35 W=40 nf=1 mult=1 ad="'40*0.29'" pd="'2*(40+0.29)'" as="'40*0.29'" ps="'2*(40+0.29)'" nrd="'0.29/40'" nrs="'0.29/40'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2170 170 0 1 {name=l33 lab=VCM}
C {devices/lab_pin.sym} 2170 230 0 1 {name=l34 lab=B2P}
C {devices/lab_pin.sym} 2130 200 0 0 {name=l35 lab=SELCMB}
C {devices/lab_pin.sym} 2170 200 0 1 {name=l36 lab=VDD}
T {lvt, top residue under 0.1 mV at PH1D at ss} 1980 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MS3NN L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l37 lab=INN}
C {devices/lab_pin.sym} 420 430 0 1 {name=l38 lab=OUTN}
C {devices/lab_pin.sym} 380 400 0 0 {name=l39 lab=PH2D}
C {devices/lab_pin.sym} 420 400 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 400 0 0 {name=MS3NP L=0.35 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 570 370 0 1 {name=l41 lab=OUTN}
C {devices/lab_pin.sym} 570 430 0 1 {name=l42 lab=INN}
C {devices/lab_pin.sym} 530 400 0 0 {name=l43 lab=PH2DB}
C {devices/lab_pin.sym} 570 400 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=C2AN model=cap_mim_m3_1 W=30 L=28 MF=5 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 0 {name=l45 lab=OUTN}
C {devices/lab_pin.sym} 800 430 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=C2BN model=cap_mim_m3_1 W=25.5 L=25.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l47 lab=OUTN}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l48 lab=B2N}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MSR1NN L=0.15 W=4 nf=1 mult=1 ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l49 lab=B2N}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l50 lab=VREFN}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l51 lab=SEL1}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1350 400 0 0 {name=MSR1NP L=0.15 W=8 nf=1 mult=1 ad="'8*0.29'" pd="'2*(8+0.29)'" as="'8*0.29'" ps="'2*(8+0.29)'" nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 370 0 1 {name=l53 lab=VREFN}
C {devices/lab_pin.sym} 1370 430 0 1 {name=l54 lab=B2N}
C {devices/lab_pin.sym} 1330 400 0 0 {name=l55 lab=SEL1B}
C {devices/lab_pin.sym} 1370 400 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MSR0NN L=0.15 W=4 nf=1 mult=1 ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l57 lab=B2N}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l58 lab=VREFP}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l59 lab=SEL0}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1750 400 0 0 {name=MSR0NP L=0.15 W=8 nf=1 mult=1 ad="'8*0.29'" pd="'2*(8+0.29)'" as="'8*0.29'" ps="'2*(8+0.29)'" nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 370 0 1 {name=l61 lab=VREFP}
C {devices/lab_pin.sym} 1770 430 0 1 {name=l62 lab=B2N}
C {devices/lab_pin.sym} 1730 400 0 0 {name=l63 lab=SEL0B}
C {devices/lab_pin.sym} 1770 400 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 400 0 0 {name=MSCMNN L=0.15 W=40 nf=1 mult=1 ad="'40*0.29'" pd="'2*(40+0.29)'" as="'40*0.29'" ps="'2*(40+0.29)'" nrd="'0.29/40'" nrs="'0.29/40'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l65 lab=B2N}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l66 lab=VCM}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l67 lab=SELCM}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2150 400 0 0 {name=MSCMNP L=0.35 W=40 nf=1 mult=1 ad="'40*0.29'" pd="'2*(40+0.29)'" as="'40*0.29'" ps="'2*(40+0.29)'" nrd="'0.29/40'" nrs="'0.29/40'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2170 370 0 1 {name=l69 lab=VCM}
C {devices/lab_pin.sym} 2170 430 0 1 {name=l70 lab=B2N}
C {devices/lab_pin.sym} 2130 400 0 0 {name=l71 lab=SELCMB}
C {devices/lab_pin.sym} 2170 400 0 1 {name=l72 lab=VDD}
T {BOTTOM PLATE SWITCH DRIVE} 400 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MA1NA L=0.15 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l73 lab=SEL1B}
C {devices/lab_pin.sym} 420 630 0 1 {name=l74 lab=STACK1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l75 lab=PH2}
C {devices/lab_pin.sym} 420 600 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 550 600 0 0 {name=MA1NB L=0.15 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 570 0 1 {name=l77 lab=STACK1}
C {devices/lab_pin.sym} 570 630 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 530 600 0 0 {name=l79 lab=D}
C {devices/lab_pin.sym} 570 600 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=MA1PA L=0.15 W=4 nf=1 mult=1 ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 720 630 0 1 {name=l82 lab=SEL1B}
C {devices/lab_pin.sym} 680 600 0 0 {name=l83 lab=PH2}
C {devices/lab_pin.sym} 720 600 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 850 600 0 0 {name=MA1PB L=0.15 W=4 nf=1 mult=1 ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 570 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 870 630 0 1 {name=l86 lab=SEL1B}
C {devices/lab_pin.sym} 830 600 0 0 {name=l87 lab=D}
C {devices/lab_pin.sym} 870 600 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MB1N L=0.15 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l89 lab=SEL1}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l91 lab=SEL1B}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1350 600 0 0 {name=MB1P L=0.15 W=8 nf=1 mult=1 ad="'8*0.29'" pd="'2*(8+0.29)'" as="'8*0.29'" ps="'2*(8+0.29)'" nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 570 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1370 630 0 1 {name=l94 lab=SEL1}
C {devices/lab_pin.sym} 1330 600 0 0 {name=l95 lab=SEL1B}
C {devices/lab_pin.sym} 1370 600 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MA0NA L=0.15 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l97 lab=SEL0B}
C {devices/lab_pin.sym} 420 830 0 1 {name=l98 lab=STACK0}
C {devices/lab_pin.sym} 380 800 0 0 {name=l99 lab=PH2}
C {devices/lab_pin.sym} 420 800 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 550 800 0 0 {name=MA0NB L=0.15 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 770 0 1 {name=l101 lab=STACK0}
C {devices/lab_pin.sym} 570 830 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 530 800 0 0 {name=l103 lab=DB}
C {devices/lab_pin.sym} 570 800 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 800 0 0 {name=MA0PA L=0.15 W=4 nf=1 mult=1 ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 720 830 0 1 {name=l106 lab=SEL0B}
C {devices/lab_pin.sym} 680 800 0 0 {name=l107 lab=PH2}
C {devices/lab_pin.sym} 720 800 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 850 800 0 0 {name=MA0PB L=0.15 W=4 nf=1 mult=1 ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 770 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 870 830 0 1 {name=l110 lab=SEL0B}
C {devices/lab_pin.sym} 830 800 0 0 {name=l111 lab=DB}
C {devices/lab_pin.sym} 870 800 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MB0N L=0.15 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l113 lab=SEL0}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l115 lab=SEL0B}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1350 800 0 0 {name=MB0P L=0.15 W=8 nf=1 mult=1 ad="'8*0.29'" pd="'2*(8+0.29)'" as="'8*0.29'" ps="'2*(8+0.29)'" nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 770 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 1370 830 0 1 {name=l118 lab=SEL0}
C {devices/lab_pin.sym} 1330 800 0 0 {name=l119 lab=SEL0B}
C {devices/lab_pin.sym} 1370 800 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MCMN L=0.15 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l121 lab=SELCM}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l123 lab=PH1B}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1750 600 0 0 {name=MCMP L=0.15 W=8 nf=1 mult=1 ad="'8*0.29'" pd="'2*(8+0.29)'" as="'8*0.29'" ps="'2*(8+0.29)'" nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 570 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 1770 630 0 1 {name=l126 lab=SELCM}
C {devices/lab_pin.sym} 1730 600 0 0 {name=l127 lab=PH1B}
C {devices/lab_pin.sym} 1770 600 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MCMBN L=0.15 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l129 lab=SELCMB}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l131 lab=PH1}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1750 800 0 0 {name=MCMBP L=0.15 W=8 nf=1 mult=1 ad="'8*0.29'" pd="'2*(8+0.29)'" as="'8*0.29'" ps="'2*(8+0.29)'" nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 770 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 1770 830 0 1 {name=l134 lab=SELCMB}
C {devices/lab_pin.sym} 1730 800 0 0 {name=l135 lab=PH1}
C {devices/lab_pin.sym} 1770 800 0 1 {name=l136 lab=VDD}
T {WIRE LOADS} 400 1000 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1100 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 400 1070 0 0 {name=l137 lab=PH2D}
C {devices/lab_pin.sym} 400 1130 0 0 {name=l138 lab=VSS}
C {devices/capa.sym} 500 1100 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 500 1070 0 0 {name=l139 lab=PH2DB}
C {devices/lab_pin.sym} 500 1130 0 0 {name=l140 lab=VSS}
C {devices/capa.sym} 600 1100 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l141 lab=SEL1}
C {devices/lab_pin.sym} 600 1130 0 0 {name=l142 lab=VSS}
C {devices/capa.sym} 700 1100 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 700 1070 0 0 {name=l143 lab=SEL1B}
C {devices/lab_pin.sym} 700 1130 0 0 {name=l144 lab=VSS}
C {devices/capa.sym} 800 1100 0 0 {name=Cw5 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l145 lab=SEL0}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l146 lab=VSS}
C {devices/capa.sym} 900 1100 0 0 {name=Cw6 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l147 lab=SEL0B}
C {devices/lab_pin.sym} 900 1130 0 0 {name=l148 lab=VSS}
C {devices/capa.sym} 1000 1100 0 0 {name=Cw7 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l149 lab=SELCM}
C {devices/lab_pin.sym} 1000 1130 0 0 {name=l150 lab=VSS}
C {devices/capa.sym} 1100 1100 0 0 {name=Cw8 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1100 1070 0 0 {name=l151 lab=SELCMB}
C {devices/lab_pin.sym} 1100 1130 0 0 {name=l152 lab=VSS}
C {devices/capa.sym} 1200 1100 0 0 {name=Cw9 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l153 lab=INP}
C {devices/lab_pin.sym} 1200 1130 0 0 {name=l154 lab=VSS}
C {devices/capa.sym} 1300 1100 0 0 {name=Cw10 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1300 1070 0 0 {name=l155 lab=INN}
C {devices/lab_pin.sym} 1300 1130 0 0 {name=l156 lab=VSS}
C {devices/capa.sym} 1400 1100 0 0 {name=Cw11 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1400 1070 0 0 {name=l157 lab=B2P}
C {devices/lab_pin.sym} 1400 1130 0 0 {name=l158 lab=VSS}
C {devices/capa.sym} 1500 1100 0 0 {name=Cw12 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1500 1070 0 0 {name=l159 lab=B2N}
C {devices/lab_pin.sym} 1500 1130 0 0 {name=l160 lab=VSS}
C {devices/capa.sym} 1600 1100 0 0 {name=Cw13 m=1 value=20f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1600 1070 0 0 {name=l161 lab=OUTP}
C {devices/lab_pin.sym} 1600 1130 0 0 {name=l162 lab=VSS}
C {devices/capa.sym} 1700 1100 0 0 {name=Cw14 m=1 value=20f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1700 1070 0 0 {name=l163 lab=OUTN}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l164 lab=VSS}
T {about 0.1 fF/um of route, outputs run to the comparator} 400 1170 0 0 0.2 0.2 {}
