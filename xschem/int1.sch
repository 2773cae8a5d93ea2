v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=VINP}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=VINN}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=VREFP}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=VREFN}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=VCM}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=TM}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=PH1}
C {devices/ipin.sym} 0 280 0 0 {name=p8 lab=PH1B}
C {devices/ipin.sym} 0 320 0 0 {name=p9 lab=PH1D}
C {devices/ipin.sym} 0 360 0 0 {name=p10 lab=PH1DB}
C {devices/ipin.sym} 0 400 0 0 {name=p11 lab=PH2}
C {devices/ipin.sym} 0 440 0 0 {name=p12 lab=PH2B}
C {devices/ipin.sym} 0 480 0 0 {name=p13 lab=PH2D}
C {devices/ipin.sym} 0 520 0 0 {name=p14 lab=PH2DB}
C {devices/ipin.sym} 0 560 0 0 {name=p15 lab=D}
C {devices/ipin.sym} 0 600 0 0 {name=p16 lab=DB}
C {devices/opin.sym} 200 0 0 0 {name=p17 lab=OUTP}
C {devices/opin.sym} 200 40 0 0 {name=p18 lab=OUTN}
C {devices/iopin.sym} 200 120 0 0 {name=p19 lab=VDD}
C {devices/iopin.sym} 200 160 0 0 {name=p20 lab=VSS}
T {TEST MODE MUX} 400 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MTMN L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l1 lab=TMB}
C {devices/lab_pin.sym} 420 30 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l3 lab=TM}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 550 0 0 0 {name=MTMP L=0.15 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 570 30 0 1 {name=l6 lab=TMB}
C {devices/lab_pin.sym} 530 0 0 0 {name=l7 lab=TM}
C {devices/lab_pin.sym} 570 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MMXPN L=0.15 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l9 lab=VINP}
C {devices/lab_pin.sym} 420 230 0 1 {name=l10 lab=XP}
C {devices/lab_pin.sym} 380 200 0 0 {name=l11 lab=TMB}
C {devices/lab_pin.sym} 420 200 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 200 0 0 {name=MMXPP L=0.35 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 570 170 0 1 {name=l13 lab=XP}
C {devices/lab_pin.sym} 570 230 0 1 {name=l14 lab=VINP}
C {devices/lab_pin.sym} 530 200 0 0 {name=l15 lab=TM}
C {devices/lab_pin.sym} 570 200 0 1 {name=l16 lab=VDD}
T {lvt, R_on far below R1 and flat over 0.6 to 1.2 V at ss} 380 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MMCPN L=0.15 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l17 lab=VCM}
C {devices/lab_pin.sym} 820 230 0 1 {name=l18 lab=XP}
C {devices/lab_pin.sym} 780 200 0 0 {name=l19 lab=TM}
C {devices/lab_pin.sym} 820 200 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 200 0 0 {name=MMCPP L=0.35 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 970 170 0 1 {name=l21 lab=XP}
C {devices/lab_pin.sym} 970 230 0 1 {name=l22 lab=VCM}
C {devices/lab_pin.sym} 930 200 0 0 {name=l23 lab=TMB}
C {devices/lab_pin.sym} 970 200 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 200 0 0 {name=R1P L=135 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l25 lab=XP}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l26 lab=RP}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l27 lab=VSS}
T {L=135 for R1 near 1M} 1160 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=MS1PN L=0.15 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l28 lab=RP}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l29 lab=T1P}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l30 lab=PH1D}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 200 0 0 {name=MS1PP L=0.35 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1570 170 0 1 {name=l32 lab=T1P}
C {devices/lab_pin.sym} 1570 230 0 1 {name=l33 lab=RP}
C {devices/lab_pin.sym} 1530 200 0 0 {name=l34 lab=PH1DB}
C {devices/lab_pin.sym} 1570 200 0 1 {name=l35 lab=VDD}
T {lvt, R_on far below R1 across 0.45 to 1.35 V at ss} 1380 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 200 0 0 {name=C1P model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l36 lab=T1P}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l37 lab=B1P}
T {C1 near 14p, a1 = T_int/(R1 C1)} 1760 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 200 0 0 {name=MS2PN L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l38 lab=T1P}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l39 lab=OUTP}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l40 lab=PH2D}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l41 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2150 200 0 0 {name=MS2PP L=0.35 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2170 170 0 1 {name=l42 lab=OUTP}
C {devices/lab_pin.sym} 2170 230 0 1 {name=l43 lab=T1P}
C {devices/lab_pin.sym} 2130 200 0 0 {name=l44 lab=PH2DB}
C {devices/lab_pin.sym} 2170 200 0 1 {name=l45 lab=VDD}
T {drives only the G2 gate, small for low injection} 1980 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MSR1PN L=0.15 W=10 nf=1 mult=1 ad="'10*0.29'" pd="'2*(10+0.29)'" as="'10*0.29'" ps="'2*(10+0.29)'" nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l46 lab=B1P}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l47 lab=VREFP}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l48 lab=SEL1}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l49 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2550 200 0 0 {name=MSR1PP L=0.15 W=20 nf=1 mult=1 ad="'20*0.29'" pd="'2*(20+0.29)'" as="'20*0.29'" ps="'2*(20+0.29)'" nrd="'0.29/20'" nrs="'0.29/20'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2570 170 0 1 {name=l50 lab=VREFP}
C {devices/lab_pin.sym} 2570 230 0 1 {name=l51 lab=B1P}
C {devices/lab_pin.sym} 2530 200 0 0 {name=l52 lab=SEL1B}
C {devices/lab_pin.sym} 2570 200 0 1 {name=l53 lab=VDD}
T {R_on small next to the 1k reference source} 2380 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=MSR0PN L=0.15 W=10 nf=1 mult=1 ad="'10*0.29'" pd="'2*(10+0.29)'" as="'10*0.29'" ps="'2*(10+0.29)'" nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l54 lab=B1P}
C {devices/lab_pin.sym} 2820 230 0 1 {name=l55 lab=VREFN}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l56 lab=SEL0}
C {devices/lab_pin.sym} 2820 200 0 1 {name=l57 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2950 200 0 0 {name=MSR0PP L=0.15 W=20 nf=1 mult=1 ad="'20*0.29'" pd="'2*(20+0.29)'" as="'20*0.29'" ps="'2*(20+0.29)'" nrd="'0.29/20'" nrs="'0.29/20'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2970 170 0 1 {name=l58 lab=VREFN}
C {devices/lab_pin.sym} 2970 230 0 1 {name=l59 lab=B1P}
C {devices/lab_pin.sym} 2930 200 0 0 {name=l60 lab=SEL0B}
C {devices/lab_pin.sym} 2970 200 0 1 {name=l61 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 200 0 0 {name=MSCMPN L=0.15 W=10 nf=1 mult=1 ad="'10*0.29'" pd="'2*(10+0.29)'" as="'10*0.29'" ps="'2*(10+0.29)'" nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 170 0 1 {name=l62 lab=B1P}
C {devices/lab_pin.sym} 3220 230 0 1 {name=l63 lab=VCM}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l64 lab=SELCM}
C {devices/lab_pin.sym} 3220 200 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3350 200 0 0 {name=MSCMPP L=0.35 W=10 nf=1 mult=1 ad="'10*0.29'" pd="'2*(10+0.29)'" as="'10*0.29'" ps="'2*(10+0.29)'" nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3370 170 0 1 {name=l66 lab=VCM}
C {devices/lab_pin.sym} 3370 230 0 1 {name=l67 lab=B1P}
C {devices/lab_pin.sym} 3330 200 0 0 {name=l68 lab=SELCMB}
C {devices/lab_pin.sym} 3370 200 0 1 {name=l69 lab=VDD}
T {lvt, passes VCM at ss, both bottoms swap charge here} 3180 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MMXNN L=0.15 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l70 lab=VINN}
C {devices/lab_pin.sym} 420 430 0 1 {name=l71 lab=XN}
C {devices/lab_pin.sym} 380 400 0 0 {name=l72 lab=TMB}
C {devices/lab_pin.sym} 420 400 0 1 {name=l73 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 400 0 0 {name=MMXNP L=0.35 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 570 370 0 1 {name=l74 lab=XN}
C {devices/lab_pin.sym} 570 430 0 1 {name=l75 lab=VINN}
C {devices/lab_pin.sym} 530 400 0 0 {name=l76 lab=TM}
C {devices/lab_pin.sym} 570 400 0 1 {name=l77 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=MMCNN L=0.15 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l78 lab=VCM}
C {devices/lab_pin.sym} 820 430 0 1 {name=l79 lab=XN}
C {devices/lab_pin.sym} 780 400 0 0 {name=l80 lab=TM}
C {devices/lab_pin.sym} 820 400 0 1 {name=l81 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 400 0 0 {name=MMCNP L=0.35 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 970 370 0 1 {name=l82 lab=XN}
C {devices/lab_pin.sym} 970 430 0 1 {name=l83 lab=VCM}
C {devices/lab_pin.sym} 930 400 0 0 {name=l84 lab=TMB}
C {devices/lab_pin.sym} 970 400 0 1 {name=l85 lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 400 0 0 {name=R1N L=135 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l86 lab=XN}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l87 lab=RN}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 400 0 0 {name=MS1NN L=0.15 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l89 lab=RN}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l90 lab=T1N}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l91 lab=PH1D}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 400 0 0 {name=MS1NP L=0.35 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1570 370 0 1 {name=l93 lab=T1N}
C {devices/lab_pin.sym} 1570 430 0 1 {name=l94 lab=RN}
C {devices/lab_pin.sym} 1530 400 0 0 {name=l95 lab=PH1DB}
C {devices/lab_pin.sym} 1570 400 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 400 0 0 {name=C1N model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l97 lab=T1N}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l98 lab=B1N}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 400 0 0 {name=MS2NN L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l99 lab=T1N}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l100 lab=OUTN}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l101 lab=PH2D}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2150 400 0 0 {name=MS2NP L=0.35 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2170 370 0 1 {name=l103 lab=OUTN}
C {devices/lab_pin.sym} 2170 430 0 1 {name=l104 lab=T1N}
C {devices/lab_pin.sym} 2130 400 0 0 {name=l105 lab=PH2DB}
C {devices/lab_pin.sym} 2170 400 0 1 {name=l106 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MSR1NN L=0.15 W=10 nf=1 mult=1 ad="'10*0.29'" pd="'2*(10+0.29)'" as="'10*0.29'" ps="'2*(10+0.29)'" nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l107 lab=B1N}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l108 lab=VREFN}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l109 lab=SEL1}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l110 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2550 400 0 0 {name=MSR1NP L=0.15 W=20 nf=1 mult=1 ad="'20*0.29'" pd="'2*(20+0.29)'" as="'20*0.29'" ps="'2*(20+0.29)'" nrd="'0.29/20'" nrs="'0.29/20'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2570 370 0 1 {name=l111 lab=VREFN}
C {devices/lab_pin.sym} 2570 430 0 1 {name=l112 lab=B1N}
C {devices/lab_pin.sym} 2530 400 0 0 {name=l113 lab=SEL1B}
C {devices/lab_pin.sym} 2570 400 0 1 {name=l114 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=MSR0NN L=0.15 W=10 nf=1 mult=1 ad="'10*0.29'" pd="'2*(10+0.29)'" as="'10*0.29'" ps="'2*(10+0.29)'" nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 370 0 1 {name=l115 lab=B1N}
C {devices/lab_pin.sym} 2820 430 0 1 {name=l116 lab=VREFP}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l117 lab=SEL0}
C {devices/lab_pin.sym} 2820 400 0 1 {name=l118 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2950 400 0 0 {name=MSR0NP L=0.15 W=20 nf=1 mult=1 ad="'20*0.29'" pd="'2*(20+0.29)'" as="'20*0.29'" ps="'2*(20+0.29)'" nrd="'0.29/20'" nrs="'0.29/20'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2970 370 0 1 {name=l119 lab=VREFP}
C {devices/lab_pin.sym} 2970 430 0 1 {name=l120 lab=B1N}
C {devices/lab_pin.sym} 2930 400 0 0 {name=l121 lab=SEL0B}
C {devices/lab_pin.sym} 2970 400 0 1 {name=l122 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 400 0 0 {name=MSCMNN L=0.15 W=10 nf=1 mult=1 ad="'10*0.29'" pd="'2*(10+0.29)'" as="'10*0.29'" ps="'2*(10+0.29)'" nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 370 0 1 {name=l123 lab=B1N}
C {devices/lab_pin.sym} 3220 430 0 1 {name=l124 lab=VCM}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l125 lab=SELCM}
C {devices/lab_pin.sym} 3220 400 0 1 {name=l126 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3350 400 0 0 {name=MSCMNP L=0.35 W=10 nf=1 mult=1 ad="'10*0.29'" pd="'2*(10+0.29)'" as="'10*0.29'" ps="'2*(10+0.29)'" nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3370 370 0 1 {name=l127 lab=VCM}
C {devices/lab_pin.sym} 3370 430 0 1 {name=l128 lab=B1N}
C {devices/lab_pin.sym} 3330 400 0 0 {name=l129 lab=SELCMB}
C {devices/lab_pin.sym} 3370 400 0 1 {name=l130 lab=VDD}
T {BOTTOM PLATE SWITCH DRIVE} 400 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MA1NA L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l131 lab=SEL1B}
C {devices/lab_pin.sym} 420 630 0 1 {name=l132 lab=STACK1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l133 lab=PH1}
C {devices/lab_pin.sym} 420 600 0 1 {name=l134 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 550 600 0 0 {name=MA1NB L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 570 0 1 {name=l135 lab=STACK1}
C {devices/lab_pin.sym} 570 630 0 1 {name=l136 lab=VSS}
C {devices/lab_pin.sym} 530 600 0 0 {name=l137 lab=D}
C {devices/lab_pin.sym} 570 600 0 1 {name=l138 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=MA1PA L=0.15 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 720 630 0 1 {name=l140 lab=SEL1B}
C {devices/lab_pin.sym} 680 600 0 0 {name=l141 lab=PH1}
C {devices/lab_pin.sym} 720 600 0 1 {name=l142 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 850 600 0 0 {name=MA1PB L=0.15 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 570 0 1 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 870 630 0 1 {name=l144 lab=SEL1B}
C {devices/lab_pin.sym} 830 600 0 0 {name=l145 lab=D}
C {devices/lab_pin.sym} 870 600 0 1 {name=l146 lab=VDD}
T {drives the reference switch gates} 380 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MB1N L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l147 lab=SEL1}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l148 lab=VSS}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l149 lab=SEL1B}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l150 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1350 600 0 0 {name=MB1P L=0.15 W=4 nf=1 mult=1 ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 570 0 1 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 1370 630 0 1 {name=l152 lab=SEL1}
C {devices/lab_pin.sym} 1330 600 0 0 {name=l153 lab=SEL1B}
C {devices/lab_pin.sym} 1370 600 0 1 {name=l154 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MA0NA L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l155 lab=SEL0B}
C {devices/lab_pin.sym} 420 830 0 1 {name=l156 lab=STACK0}
C {devices/lab_pin.sym} 380 800 0 0 {name=l157 lab=PH1}
C {devices/lab_pin.sym} 420 800 0 1 {name=l158 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 550 800 0 0 {name=MA0NB L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 770 0 1 {name=l159 lab=STACK0}
C {devices/lab_pin.sym} 570 830 0 1 {name=l160 lab=VSS}
C {devices/lab_pin.sym} 530 800 0 0 {name=l161 lab=DB}
C {devices/lab_pin.sym} 570 800 0 1 {name=l162 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 800 0 0 {name=MA0PA L=0.15 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 1 {name=l163 lab=VDD}
C {devices/lab_pin.sym} 720 830 0 1 {name=l164 lab=SEL0B}
C {devices/lab_pin.sym} 680 800 0 0 {name=l165 lab=PH1}
C {devices/lab_pin.sym} 720 800 0 1 {name=l166 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 850 800 0 0 {name=MA0PB L=0.15 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 770 0 1 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 870 830 0 1 {name=l168 lab=SEL0B}
C {devices/lab_pin.sym} 830 800 0 0 {name=l169 lab=DB}
C {devices/lab_pin.sym} 870 800 0 1 {name=l170 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MB0N L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l171 lab=SEL0}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l172 lab=VSS}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l173 lab=SEL0B}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l174 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1350 800 0 0 {name=MB0P L=0.15 W=4 nf=1 mult=1 ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 770 0 1 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 1370 830 0 1 {name=l176 lab=SEL0}
C {devices/lab_pin.sym} 1330 800 0 0 {name=l177 lab=SEL0B}
C {devices/lab_pin.sym} 1370 800 0 1 {name=l178 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MCMN L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l179 lab=SELCM}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l180 lab=VSS}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l181 lab=PH2B}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l182 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1750 600 0 0 {name=MCMP L=0.15 W=4 nf=1 mult=1 ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 570 0 1 {name=l183 lab=VDD}
C {devices/lab_pin.sym} 1770 630 0 1 {name=l184 lab=SELCM}
C {devices/lab_pin.sym} 1730 600 0 0 {name=l185 lab=PH2B}
C {devices/lab_pin.sym} 1770 600 0 1 {name=l186 lab=VDD}
T {one stage each way keeps both gates aligned} 1580 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MCMBN L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l187 lab=SELCMB}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l188 lab=VSS}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l189 lab=PH2}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l190 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1750 800 0 0 {name=MCMBP L=0.15 W=4 nf=1 mult=1 ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 770 0 1 {name=l191 lab=VDD}
C {devices/lab_pin.sym} 1770 830 0 1 {name=l192 lab=SELCMB}
C {devices/lab_pin.sym} 1730 800 0 0 {name=l193 lab=PH2}
C {devices/lab_pin.sym} 1770 800 0 1 {name=l194 lab=VDD}
T {WIRE LOADS} 400 1000 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1100 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 400 1070 0 0 {name=l195 lab=PH1D}
C {devices/lab_pin.sym} 400 1130 0 0 {name=l196 lab=VSS}
C {devices/capa.sym} 500 1100 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 500 1070 0 0 {name=l197 lab=PH1DB}
C {devices/lab_pin.sym} 500 1130 0 0 {name=l198 lab=VSS}
C {devices/capa.sym} 600 1100 0 0 {name=Cw3 m=1 value=20f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l199 lab=PH2D}
C {devices/lab_pin.sym} 600 1130 0 0 {name=l200 lab=VSS}
C {devices/capa.sym} 700 1100 0 0 {name=Cw4 m=1 value=20f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 700 1070 0 0 {name=l201 lab=PH2DB}
C {devices/lab_pin.sym} 700 1130 0 0 {name=l202 lab=VSS}
C {devices/capa.sym} 800 1100 0 0 {name=Cw5 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l203 lab=SEL1}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l204 lab=VSS}
C {devices/capa.sym} 900 1100 0 0 {name=Cw6 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l205 lab=SEL1B}
C {devices/lab_pin.sym} 900 1130 0 0 {name=l206 lab=VSS}
C {devices/capa.sym} 1000 1100 0 0 {name=Cw7 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l207 lab=SEL0}
C {devices/lab_pin.sym} 1000 1130 0 0 {name=l208 lab=VSS}
C {devices/capa.sym} 1100 1100 0 0 {name=Cw8 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1100 1070 0 0 {name=l209 lab=SEL0B}
C {devices/lab_pin.sym} 1100 1130 0 0 {name=l210 lab=VSS}
C {devices/capa.sym} 1200 1100 0 0 {name=Cw9 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l211 lab=SELCM}
C {devices/lab_pin.sym} 1200 1130 0 0 {name=l212 lab=VSS}
C {devices/capa.sym} 1300 1100 0 0 {name=Cw10 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1300 1070 0 0 {name=l213 lab=SELCMB}
C {devices/lab_pin.sym} 1300 1130 0 0 {name=l214 lab=VSS}
C {devices/capa.sym} 1400 1100 0 0 {name=Cw11 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1400 1070 0 0 {name=l215 lab=XP}
C {devices/lab_pin.sym} 1400 1130 0 0 {name=l216 lab=VSS}
C {devices/capa.sym} 1500 1100 0 0 {name=Cw12 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1500 1070 0 0 {name=l217 lab=XN}
C {devices/lab_pin.sym} 1500 1130 0 0 {name=l218 lab=VSS}
C {devices/capa.sym} 1600 1100 0 0 {name=Cw13 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1600 1070 0 0 {name=l219 lab=RP}
C {devices/lab_pin.sym} 1600 1130 0 0 {name=l220 lab=VSS}
C {devices/capa.sym} 1700 1100 0 0 {name=Cw14 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1700 1070 0 0 {name=l221 lab=RN}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l222 lab=VSS}
C {devices/capa.sym} 1800 1100 0 0 {name=Cw15 m=1 value=20f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1800 1070 0 0 {name=l223 lab=T1P}
C {devices/lab_pin.sym} 1800 1130 0 0 {name=l224 lab=VSS}
C {devices/capa.sym} 1900 1100 0 0 {name=Cw16 m=1 value=20f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1900 1070 0 0 {name=l225 lab=T1N}
C {devices/lab_pin.sym} 1900 1130 0 0 {name=l226 lab=VSS}
C {devices/capa.sym} 2000 1100 0 0 {name=Cw17 m=1 value=30f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 2000 1070 0 0 {name=l227 lab=B1P}
C {devices/lab_pin.sym} 2000 1130 0 0 {name=l228 lab=VSS}
C {devices/capa.sym} 2100 1100 0 0 {name=Cw18 m=1 value=30f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 2100 1070 0 0 {name=l229 lab=B1N}
C {devices/lab_pin.sym} 2100 1130 0 0 {name=l230 lab=VSS}
C {devices/capa.sym} 2200 1100 0 0 {name=Cw19 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 2200 1070 0 0 {name=l231 lab=OUTP}
C {devices/lab_pin.sym} 2200 1130 0 0 {name=l232 lab=VSS}
C {devices/capa.sym} 2300 1100 0 0 {name=Cw20 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 2300 1070 0 0 {name=l233 lab=OUTN}
C {devices/lab_pin.sym} 2300 1130 0 0 {name=l234 lab=VSS}
T {about 0.1 fF/um, phase lines run the block width, plates include the MIM array routing} 400 1170 0 0 0.2 0.2 {}
