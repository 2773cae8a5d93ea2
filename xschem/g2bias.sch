v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VBN}
C {devices/iopin.sym} 0 50 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} 0 100 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MP1 L=4 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 380 200 0 0 {name=l2 lab=PG}
C {devices/lab_pin.sym} 420 230 0 1 {name=l3 lab=PG}
C {devices/lab_pin.sym} 420 200 0 1 {name=l4 lab=VDD}
T {long L so the two PMOS copies match} 340 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MP2 L=4 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 780 200 0 0 {name=l6 lab=PG}
C {devices/lab_pin.sym} 820 230 0 1 {name=l7 lab=VBN}
C {devices/lab_pin.sym} 820 200 0 1 {name=l8 lab=VDD}
T {same as MP1} 740 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MN1 L=6 W=3.2 nf=1 mult=1 ad="'3.2*0.29'" pd="'2*(3.2+0.29)'" as="'3.2*0.29'" ps="'2*(3.2+0.29)'" nrd="'0.29/3.2'" nrs="'0.29/3.2'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l9 lab=VBN}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l10 lab=VBN}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l12 lab=VSS}
T {unit device, G2 tail copies it} 1140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 200 0 0 {name=MN2A L=6 W=3.2 nf=1 mult=1 ad="'3.2*0.29'" pd="'2*(3.2+0.29)'" as="'3.2*0.29'" ps="'2*(3.2+0.29)'" nrd="'0.29/3.2'" nrs="'0.29/3.2'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l13 lab=PG}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l15 lab=NR}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l16 lab=VSS}
T {K = 4 units} 1540 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 500 0 0 {name=MN2B L=6 W=3.2 nf=1 mult=1 ad="'3.2*0.29'" pd="'2*(3.2+0.29)'" as="'3.2*0.29'" ps="'2*(3.2+0.29)'" nrd="'0.29/3.2'" nrs="'0.29/3.2'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=l17 lab=PG}
C {devices/lab_pin.sym} 380 500 0 0 {name=l18 lab=VBN}
C {devices/lab_pin.sym} 420 530 0 1 {name=l19 lab=NR}
C {devices/lab_pin.sym} 420 500 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 500 0 0 {name=MN2C L=6 W=3.2 nf=1 mult=1 ad="'3.2*0.29'" pd="'2*(3.2+0.29)'" as="'3.2*0.29'" ps="'2*(3.2+0.29)'" nrd="'0.29/3.2'" nrs="'0.29/3.2'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l21 lab=PG}
C {devices/lab_pin.sym} 780 500 0 0 {name=l22 lab=VBN}
C {devices/lab_pin.sym} 820 530 0 1 {name=l23 lab=NR}
C {devices/lab_pin.sym} 820 500 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 500 0 0 {name=MN2D L=6 W=3.2 nf=1 mult=1 ad="'3.2*0.29'" pd="'2*(3.2+0.29)'" as="'3.2*0.29'" ps="'2*(3.2+0.29)'" nrd="'0.29/3.2'" nrs="'0.29/3.2'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l25 lab=PG}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l26 lab=VBN}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l27 lab=NR}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 500 0 0 {name=RB L=10.3 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l29 lab=NR}
C {devices/lab_pin.sym} 1600 530 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l31 lab=VSS}
T {R_B sets gm of MN1} 1540 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MS1A L=20 W=0.55 nf=1 mult=1 ad="'0.55*0.29'" pd="'2*(0.55+0.29)'" as="'0.55*0.29'" ps="'2*(0.55+0.29)'" nrd="'0.29/0.55'" nrs="'0.29/0.55'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 380 800 0 0 {name=l33 lab=VBN}
C {devices/lab_pin.sym} 420 830 0 1 {name=l34 lab=SU1}
C {devices/lab_pin.sym} 420 800 0 1 {name=l35 lab=VDD}
T {five in series for a trickle of tens of nA} 340 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MS1B L=20 W=0.55 nf=1 mult=1 ad="'0.55*0.29'" pd="'2*(0.55+0.29)'" as="'0.55*0.29'" ps="'2*(0.55+0.29)'" nrd="'0.29/0.55'" nrs="'0.29/0.55'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l36 lab=SU1}
C {devices/lab_pin.sym} 780 800 0 0 {name=l37 lab=VBN}
C {devices/lab_pin.sym} 820 830 0 1 {name=l38 lab=SU2}
C {devices/lab_pin.sym} 820 800 0 1 {name=l39 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MS1C L=20 W=0.55 nf=1 mult=1 ad="'0.55*0.29'" pd="'2*(0.55+0.29)'" as="'0.55*0.29'" ps="'2*(0.55+0.29)'" nrd="'0.29/0.55'" nrs="'0.29/0.55'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l40 lab=SU2}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l41 lab=VBN}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l42 lab=SU3}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l43 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MS1D L=20 W=0.55 nf=1 mult=1 ad="'0.55*0.29'" pd="'2*(0.55+0.29)'" as="'0.55*0.29'" ps="'2*(0.55+0.29)'" nrd="'0.29/0.55'" nrs="'0.29/0.55'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l44 lab=SU3}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l45 lab=VBN}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l46 lab=SU4}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=MS1E L=20 W=0.55 nf=1 mult=1 ad="'0.55*0.29'" pd="'2*(0.55+0.29)'" as="'0.55*0.29'" ps="'2*(0.55+0.29)'" nrd="'0.29/0.55'" nrs="'0.29/0.55'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l48 lab=SU4}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l49 lab=VBN}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l50 lab=SU}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l51 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1100 0 0 {name=MS2 L=1 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l52 lab=SU}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l53 lab=VBN}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l55 lab=VSS}
T {pulls SU low once VBN is up} 740 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l56 lab=PG}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l57 lab=SU}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l58 lab=VBN}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=l59 lab=VSS}
T {injects PG to VBN while dead} 1140 1160 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1100 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1600 1070 0 0 {name=l60 lab=VBN}
C {devices/lab_pin.sym} 1600 1130 0 0 {name=l61 lab=VSS}
T {VBN route to G2} 1540 1160 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1400 0 0 {name=CW2 m=1 value=3f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 400 1370 0 0 {name=l62 lab=PG}
C {devices/lab_pin.sym} 400 1430 0 0 {name=l63 lab=VSS}
T {PMOS gate line} 340 1460 0 0 0.2 0.2 {}
