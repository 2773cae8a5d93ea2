v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 1820 -300 0 0 {name=p1 lab=VBN}
C {devices/iopin.sym} 40 -500 0 1 {name=p2 lab=VDD}
C {devices/iopin.sym} 40 200 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 180 -430 0 0 {name=MS1A L=20 W=0.55 nf=1 mult=1 ad="'0.55*0.29'" pd="'2*(0.55+0.29)'" as="'0.55*0.29'" ps="'2*(0.55+0.29)'" nrd="'0.29/0.55'" nrs="'0.29/0.55'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 -350 0 0 {name=MS1B L=20 W=0.55 nf=1 mult=1 ad="'0.55*0.29'" pd="'2*(0.55+0.29)'" as="'0.55*0.29'" ps="'2*(0.55+0.29)'" nrd="'0.29/0.55'" nrs="'0.29/0.55'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 -270 0 0 {name=MS1C L=20 W=0.55 nf=1 mult=1 ad="'0.55*0.29'" pd="'2*(0.55+0.29)'" as="'0.55*0.29'" ps="'2*(0.55+0.29)'" nrd="'0.29/0.55'" nrs="'0.29/0.55'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 -190 0 0 {name=MS1D L=20 W=0.55 nf=1 mult=1 ad="'0.55*0.29'" pd="'2*(0.55+0.29)'" as="'0.55*0.29'" ps="'2*(0.55+0.29)'" nrd="'0.29/0.55'" nrs="'0.29/0.55'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 -110 0 0 {name=MS1E L=20 W=0.55 nf=1 mult=1 ad="'0.55*0.29'" pd="'2*(0.55+0.29)'" as="'0.55*0.29'" ps="'2*(0.55+0.29)'" nrd="'0.29/0.55'" nrs="'0.29/0.55'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 40 0 0 {name=MS2 L=1 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 -60 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 200 -500 200 -460 {}
N 200 -400 200 -380 {}
N 200 -320 200 -300 {}
N 200 -240 200 -220 {}
N 200 -160 200 -140 {}
N 200 -80 200 -60 {}
N 200 -60 200 10 {}
N 200 70 200 200 {}
N 160 -430 130 -430 {}
N 160 -350 130 -350 {}
N 160 -270 130 -270 {}
N 160 -190 130 -190 {}
N 160 -110 130 -110 {}
N 160 40 130 40 {}
N 130 -430 130 -350 {}
N 130 -350 130 -270 {}
N 130 -270 130 -190 {}
N 130 -190 130 -110 {}
N 130 -110 130 40 {}
N 200 -60 360 -60 {}
C {devices/lab_wire.sym} 200 -400 0 0 {name=l4 sig_type=std_logic lab=SU1}
C {devices/lab_wire.sym} 200 -320 0 0 {name=l5 sig_type=std_logic lab=SU2}
C {devices/lab_wire.sym} 200 -240 0 0 {name=l6 sig_type=std_logic lab=SU3}
C {devices/lab_wire.sym} 200 -160 0 0 {name=l7 sig_type=std_logic lab=SU4}
C {devices/lab_wire.sym} 200 -60 0 0 {name=l8 sig_type=std_logic lab=SU}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -420 0 1 {name=MP1 L=4 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -420 0 0 {name=MP2 L=4 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 -200 0 0 {name=MN1 L=6 W=3.2 nf=1 mult=1 ad="'3.2*0.29'" pd="'2*(3.2+0.29)'" as="'3.2*0.29'" ps="'2*(3.2+0.29)'" nrd="'0.29/3.2'" nrs="'0.29/3.2'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -200 0 1 {name=MN2A L=6 W=3.2 nf=1 mult=1 ad="'3.2*0.29'" pd="'2*(3.2+0.29)'" as="'3.2*0.29'" ps="'2*(3.2+0.29)'" nrd="'0.29/3.2'" nrs="'0.29/3.2'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 -200 0 1 {name=MN2B L=6 W=3.2 nf=1 mult=1 ad="'3.2*0.29'" pd="'2*(3.2+0.29)'" as="'3.2*0.29'" ps="'2*(3.2+0.29)'" nrd="'0.29/3.2'" nrs="'0.29/3.2'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 -200 0 1 {name=MN2C L=6 W=3.2 nf=1 mult=1 ad="'3.2*0.29'" pd="'2*(3.2+0.29)'" as="'3.2*0.29'" ps="'2*(3.2+0.29)'" nrd="'0.29/3.2'" nrs="'0.29/3.2'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 -200 0 1 {name=MN2D L=6 W=3.2 nf=1 mult=1 ad="'3.2*0.29'" pd="'2*(3.2+0.29)'" as="'3.2*0.29'" ps="'2*(3.2+0.29)'" nrd="'0.29/3.2'" nrs="'0.29/3.2'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1030 -60 0 0 {name=RB L=10.6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 40 -500 200 -500 {}
N 200 -500 1360 -500 {}
N 1360 -500 1640 -500 {}
N 1360 -500 1360 -450 {}
N 1640 -500 1640 -450 {}
N 40 200 200 200 {}
N 200 200 1030 200 {}
N 1030 200 1640 200 {}
N 1030 -30 1030 200 {}
N 1640 -170 1640 200 {}
N 1400 -420 1500 -420 {}
N 1500 -420 1600 -420 {}
N 1360 -390 1360 -360 {}
N 1360 -360 1360 -290 {}
N 1360 -360 1500 -360 {}
N 1500 -360 1500 -420 {}
N 400 -90 400 -360 {}
N 400 -360 1360 -360 {}
N 700 -290 920 -290 {}
N 920 -290 1140 -290 {}
N 1140 -290 1360 -290 {}
N 700 -290 700 -230 {}
N 920 -290 920 -230 {}
N 1140 -290 1140 -230 {}
N 1360 -290 1360 -230 {}
C {devices/lab_wire.sym} 1360 -360 0 0 {name=l9 sig_type=std_logic lab=PG}
N 700 -140 920 -140 {}
N 920 -140 1030 -140 {}
N 1030 -140 1140 -140 {}
N 1140 -140 1360 -140 {}
N 700 -170 700 -140 {}
N 920 -170 920 -140 {}
N 1140 -170 1140 -140 {}
N 1360 -170 1360 -140 {}
N 1030 -140 1030 -90 {}
C {devices/lab_wire.sym} 1030 -140 0 1 {name=l10 sig_type=std_logic lab=NR}
N 1640 -390 1640 -300 {}
N 1640 -300 1640 -250 {}
N 1640 -250 1640 -230 {}
N 1640 -300 1820 -300 {}
N 540 -250 740 -250 {}
N 740 -250 960 -250 {}
N 960 -250 1180 -250 {}
N 1180 -250 1400 -250 {}
N 1400 -250 1600 -250 {}
N 1600 -250 1640 -250 {}
N 740 -200 740 -250 {}
N 960 -200 960 -250 {}
N 1180 -200 1180 -250 {}
N 1400 -200 1400 -250 {}
N 1600 -200 1600 -250 {}
N 400 -30 540 -30 {}
N 540 -30 540 -250 {}
N 130 40 130 120 {}
N 130 120 540 120 {}
N 540 120 540 -30 {}
N 200 -430 300 -430 {}
C {devices/lab_pin.sym} 300 -430 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 200 -350 300 -350 {}
C {devices/lab_pin.sym} 300 -350 0 1 {name=l12 sig_type=std_logic lab=VDD}
N 200 -270 300 -270 {}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 200 -190 300 -190 {}
C {devices/lab_pin.sym} 300 -190 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 200 -110 300 -110 {}
C {devices/lab_pin.sym} 300 -110 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 200 40 300 40 {}
C {devices/lab_pin.sym} 300 40 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 400 -60 490 -60 {}
C {devices/lab_pin.sym} 490 -60 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 1360 -420 1250 -420 {}
C {devices/lab_pin.sym} 1250 -420 0 0 {name=l18 sig_type=std_logic lab=VDD}
N 1640 -420 1750 -420 {}
C {devices/lab_pin.sym} 1750 -420 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 700 -200 590 -200 {}
C {devices/lab_pin.sym} 590 -200 0 0 {name=l20 sig_type=std_logic lab=VSS}
N 920 -200 810 -200 {}
C {devices/lab_pin.sym} 810 -200 0 0 {name=l21 sig_type=std_logic lab=VSS}
N 1140 -200 1030 -200 {}
C {devices/lab_pin.sym} 1030 -200 0 0 {name=l22 sig_type=std_logic lab=VSS}
N 1360 -200 1250 -200 {}
C {devices/lab_pin.sym} 1250 -200 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 1640 -200 1750 -200 {}
C {devices/lab_pin.sym} 1750 -200 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 1010 -60 960 -60 {}
C {devices/lab_pin.sym} 960 -60 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {MS1A..E 0.55/20, five in series:
a trickle of tens of nA} 360 -470 0 0 0.2 0.2 {}
T {MS2 1/1: pulls SU low
once VBN is up} 240 90 0 0 0.2 0.2 {}
T {MS3 1/1: injects PG into VBN
while the bias is dead} 330 -10 0 0 0.2 0.2 {}
T {2/4 each: long L so the
two PMOS copies match} 1100 -480 0 0 0.2 0.2 {}
T {MN2A..D: four units of MN1 (K = 4)} 740 -340 0 0 0.2 0.2 {}
T {L = 10.6 um: R_B sets the gm
of MN1, so gm*R2 tracks, and holds
G2's output at 1.15 V or more} 1080 0 0 0 0.2 0.2 {}
T {3.2/6: unit device,
MTAIL in g2 copies it} 1680 -150 0 0 0.2 0.2 {}
