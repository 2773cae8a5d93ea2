v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 0 50 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 0 100 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} 0 150 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} 0 200 0 0 {name=p5 lab=VBN}
C {devices/iopin.sym} 0 250 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 0 300 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MINP L=6 W=1.6 nf=1 mult=1 ad="'1.6*0.29'" pd="'2*(1.6+0.29)'" as="'1.6*0.29'" ps="'2*(1.6+0.29)'" nrd="'0.29/1.6'" nrs="'0.29/1.6'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l1 lab=OUTN}
C {devices/lab_pin.sym} 380 200 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 420 230 0 1 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 420 200 0 1 {name=l4 lab=VSS}
T {WL for offset sigma < 2 mV} 340 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MINN L=6 W=1.6 nf=1 mult=1 ad="'1.6*0.29'" pd="'2*(1.6+0.29)'" as="'1.6*0.29'" ps="'2*(1.6+0.29)'" nrd="'0.29/1.6'" nrs="'0.29/1.6'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l5 lab=OUTP}
C {devices/lab_pin.sym} 780 200 0 0 {name=l6 lab=INN}
C {devices/lab_pin.sym} 820 230 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 820 200 0 1 {name=l8 lab=VSS}
T {same as MINP} 740 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MTAIL L=6 W=3.2 nf=1 mult=1 ad="'3.2*0.29'" pd="'2*(3.2+0.29)'" as="'3.2*0.29'" ps="'2*(3.2+0.29)'" nrd="'0.29/3.2'" nrs="'0.29/3.2'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l10 lab=VBN}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l12 lab=VSS}
T {copy of MN1, 1 uA} 1140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 200 0 0 {name=R2P L=135 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l14 lab=OUTP}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l15 lab=VSS}
T {1 MOhm load} 1540 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 500 0 0 {name=R2N L=135 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 470 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 400 530 0 0 {name=l17 lab=OUTN}
C {devices/lab_pin.sym} 380 500 0 0 {name=l18 lab=VSS}
T {1 MOhm load} 340 560 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 500 0 0 {name=CW1 m=1 value=20f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 800 470 0 0 {name=l19 lab=OUTP}
C {devices/lab_pin.sym} 800 530 0 0 {name=l20 lab=VSS}
T {output to int2} 740 560 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 500 0 0 {name=CW2 m=1 value=20f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l21 lab=OUTN}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l22 lab=VSS}
T {output to int2} 1140 560 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 500 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} 1600 530 0 0 {name=l24 lab=VSS}
T {pair source} 1540 560 0 0 0.2 0.2 {}
