v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -130 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 40 -40 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 900 -190 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} 900 -240 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} 40 0 0 1 {name=p5 lab=VBN}
C {devices/iopin.sym} 40 -420 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} 40 100 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -130 0 0 {name=MINP L=12 W=6.4 nf=1 mult=1 ad="'6.4*0.29'" pd="'2*(6.4+0.29)'" as="'6.4*0.29'" ps="'2*(6.4+0.29)'" nrd="'0.29/6.4'" nrs="'0.29/6.4'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 -130 0 1 {name=MINN L=12 W=6.4 nf=1 mult=1 ad="'6.4*0.29'" pd="'2*(6.4+0.29)'" as="'6.4*0.29'" ps="'2*(6.4+0.29)'" nrd="'0.29/6.4'" nrs="'0.29/6.4'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=MTAIL1 L=6 W=3.2 nf=1 mult=1 ad="'3.2*0.29'" pd="'2*(3.2+0.29)'" as="'3.2*0.29'" ps="'2*(3.2+0.29)'" nrd="'0.29/3.2'" nrs="'0.29/3.2'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 0 0 0 {name=MTAIL2 L=6 W=3.2 nf=1 mult=1 ad="'3.2*0.29'" pd="'2*(3.2+0.29)'" as="'3.2*0.29'" ps="'2*(3.2+0.29)'" nrd="'0.29/3.2'" nrs="'0.29/3.2'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 -300 0 1 {name=R2P L=67.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 320 -300 0 0 {name=R2N L=67.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 40 -420 320 -420 {}
N 320 -420 720 -420 {}
N 320 -420 320 -330 {}
N 720 -420 720 -330 {}
N 40 100 520 100 {}
N 520 100 780 100 {}
N 780 30 780 100 {}
N 720 -60 780 -60 {}
N 780 -60 780 -30 {}
N 460 0 460 60 {}
N 460 60 700 60 {}
N 700 60 700 0 {}
N 700 0 740 0 {}
N 780 0 860 0 {}
C {devices/lab_pin.sym} 860 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 520 30 520 100 {}
N 320 -270 320 -240 {}
N 320 -240 320 -160 {}
N 720 -270 720 -190 {}
N 720 -190 720 -160 {}
N 320 -240 900 -240 {}
N 720 -190 900 -190 {}
N 40 -130 280 -130 {}
N 40 -40 800 -40 {}
N 800 -40 800 -130 {}
N 800 -130 760 -130 {}
N 320 -100 320 -60 {}
N 320 -60 520 -60 {}
N 720 -100 720 -60 {}
N 720 -60 520 -60 {}
N 520 -60 520 -30 {}
N 40 0 480 0 {}
C {devices/lab_wire.sym} 520 -60 0 0 {name=l8 sig_type=std_logic lab=TAIL}
N 320 -130 430 -130 {}
C {devices/lab_pin.sym} 430 -130 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 720 -130 610 -130 {}
C {devices/lab_pin.sym} 610 -130 0 0 {name=l10 sig_type=std_logic lab=VSS}
N 520 0 600 0 {}
C {devices/lab_pin.sym} 600 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 300 -300 240 -300 {}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l12 sig_type=std_logic lab=VSS}
N 740 -300 800 -300 {}
C {devices/lab_pin.sym} 800 -300 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {L = 67.5 um: gm*R2 near 6 at twice
the tail current, and int2 charges
its doubled C2 through it} 60 -400 0 0 0.2 0.2 {}
T {same as R2N, strips interleaved
with it in the layout} 830 -390 0 0 0.2 0.2 {}
T {6.4/12 each: twice the W at twice
the current, so gm doubles against R2
halved, and the offset falls by 1.4} 60 -210 0 0 0.2 0.2 {}
T {same as MINP, common
centroid in the layout} 830 -120 0 0 0.2 0.2 {}
T {two copies of MN1 in g2bias (3.2/6),
so the tail is twice the bias current} 480 130 0 0 0.2 0.2 {}
