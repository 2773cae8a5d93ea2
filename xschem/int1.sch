v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -2300 0 -2230 0 {}
N -2170 0 -2170 160 {}
N -2270 160 -2230 160 {}
N -2200 40 -2200 80 {}
N -2200 80 -2200 120 {}
N -2270 80 -2200 80 {}
N -2200 -200 -2200 -40 {}
N -2200 200 -2200 240 {}
N -2340 240 -2200 240 {}
N -2340 -200 -2340 240 {}
N -2170 0 -2060 0 {}
N -2060 0 -2030 0 {}
N -2000 20 -2000 40 {}
N -1970 0 -1950 0 {}
N -1950 0 -1930 0 {}
N -1930 0 -1870 0 {}
N -1870 0 -1830 0 {}
N -1800 -60 -1800 -40 {}
N -1800 40 -1800 60 {}
N -1770 0 -1680 0 {}
N -1680 0 -1600 0 {}
N -1600 0 -1430 0 {}
N -1400 -60 -1400 -40 {}
N -1400 40 -1400 60 {}
N -1370 0 -1200 0 {}
N -1600 60 -1600 200 {}
N -1600 200 -1600 300 {}
N -1800 300 -1800 370 {}
N -1800 430 -1800 470 {}
N -1840 400 -1840 560 {}
N -1760 400 -1760 600 {}
N -1600 300 -1600 370 {}
N -1600 430 -1600 470 {}
N -1640 400 -1640 640 {}
N -1560 400 -1560 680 {}
N -1400 300 -1400 370 {}
N -1400 430 -1400 470 {}
N -1440 400 -1440 720 {}
N -1360 400 -1360 760 {}
N -1800 300 -1600 300 {}
N -1600 300 -1400 300 {}
N -1930 0 -1930 100 {}
N -1870 0 -1870 100 {}
N -1900 50 -1900 60 {}
N -1900 140 -1900 160 {}
N 2230 0 2300 0 {}
N 2170 0 2170 160 {}
N 2230 160 2270 160 {}
N 2200 40 2200 80 {}
N 2200 80 2200 120 {}
N 2200 80 2270 80 {}
N 2200 -200 2200 -40 {}
N 2200 200 2200 240 {}
N 2200 240 2340 240 {}
N 2340 -200 2340 240 {}
N 2060 0 2170 0 {}
N 2030 0 2060 0 {}
N 2000 20 2000 40 {}
N 1950 0 1970 0 {}
N 1830 0 1870 0 {}
N 1870 0 1930 0 {}
N 1930 0 1950 0 {}
N 1800 -60 1800 -40 {}
N 1800 40 1800 60 {}
N 1680 0 1770 0 {}
N 1600 0 1680 0 {}
N 1430 0 1600 0 {}
N 1400 -60 1400 -40 {}
N 1400 40 1400 60 {}
N 1200 0 1370 0 {}
N 1600 60 1600 200 {}
N 1600 200 1600 300 {}
N 1800 300 1800 370 {}
N 1800 430 1800 470 {}
N 1840 400 1840 560 {}
N 1760 400 1760 600 {}
N 1600 300 1600 370 {}
N 1600 430 1600 470 {}
N 1640 400 1640 640 {}
N 1560 400 1560 680 {}
N 1400 300 1400 370 {}
N 1400 430 1400 470 {}
N 1440 400 1440 720 {}
N 1360 400 1360 760 {}
N 1600 300 1800 300 {}
N 1400 300 1600 300 {}
N 1930 0 1930 100 {}
N 1870 0 1870 100 {}
N 1900 50 1900 60 {}
N 1900 140 1900 160 {}
N -740 60 -740 90 {}
N -620 60 -620 90 {}
N -740 150 -740 180 {}
N -740 180 -740 210 {}
N -620 150 -620 180 {}
N -740 180 -620 180 {}
N -740 270 -740 300 {}
N -740 360 -740 420 {}
N -780 120 -780 180 {}
N -780 180 -780 240 {}
N -820 180 -780 180 {}
N -680 120 -660 120 {}
N -820 330 -780 330 {}
N -440 60 -440 90 {}
N -440 270 -440 300 {}
N -440 150 -440 180 {}
N -440 180 -440 210 {}
N -480 120 -480 180 {}
N -480 180 -480 240 {}
N -620 180 -560 180 {}
N -560 180 -480 180 {}
N -560 180 -560 600 {}
N -440 180 -400 180 {}
N -400 180 -400 560 {}
N -180 60 -180 90 {}
N -60 60 -60 90 {}
N -180 150 -180 180 {}
N -180 180 -180 210 {}
N -60 150 -60 180 {}
N -180 180 -60 180 {}
N -180 270 -180 300 {}
N -180 360 -180 420 {}
N -220 120 -220 180 {}
N -220 180 -220 240 {}
N -260 180 -220 180 {}
N -120 120 -100 120 {}
N -260 330 -220 330 {}
N 120 60 120 90 {}
N 120 270 120 300 {}
N 120 150 120 180 {}
N 120 180 120 210 {}
N 80 120 80 180 {}
N 80 180 80 240 {}
N -60 180 0 180 {}
N 0 180 80 180 {}
N 0 180 0 680 {}
N 120 180 160 180 {}
N 160 180 160 640 {}
N 360 60 360 90 {}
N 360 270 360 300 {}
N 360 150 360 180 {}
N 360 180 360 210 {}
N 320 120 320 180 {}
N 320 180 320 240 {}
N 280 180 320 180 {}
N 360 180 400 180 {}
N 400 180 400 720 {}
N 540 60 540 90 {}
N 540 270 540 300 {}
N 540 150 540 180 {}
N 540 180 540 210 {}
N 500 120 500 180 {}
N 500 180 500 240 {}
N 460 180 500 180 {}
N 540 180 580 180 {}
N 580 180 580 760 {}
N -820 60 -740 60 {}
N -740 60 -620 60 {}
N -620 60 -440 60 {}
N -440 60 -180 60 {}
N -180 60 -60 60 {}
N -60 60 120 60 {}
N 120 60 360 60 {}
N 360 60 540 60 {}
N 540 60 640 60 {}
N -820 420 -740 420 {}
N -740 420 -440 420 {}
N -440 420 -180 420 {}
N -180 420 120 420 {}
N 120 420 360 420 {}
N 360 420 540 420 {}
N 540 420 640 420 {}
N -440 300 -440 420 {}
N 120 300 120 420 {}
N 360 300 360 420 {}
N 540 300 540 420 {}
N -1840 560 -400 560 {}
N -400 560 1840 560 {}
N -1760 600 -560 600 {}
N -560 600 1760 600 {}
N -1640 640 160 640 {}
N 160 640 1640 640 {}
N -1560 680 0 680 {}
N 0 680 1560 680 {}
N -1440 720 400 720 {}
N 400 720 1440 720 {}
N -1360 760 580 760 {}
N 580 760 1360 760 {}
N 0 -560 0 -530 {}
N 0 -350 0 -320 {}
N 0 -470 0 -440 {}
N 0 -440 0 -410 {}
N -40 -500 -40 -440 {}
N -40 -440 -40 -380 {}
N -80 -440 -40 -440 {}
N 0 -320 0 -300 {}
N -40 -300 0 -300 {}
N 0 -300 40 -300 {}
N -40 -560 0 -560 {}
N 0 -440 60 -440 {}
N 60 -440 60 -200 {}
N -2340 -200 -2200 -200 {}
N -2200 -200 60 -200 {}
N 60 -200 2200 -200 {}
N 2200 -200 2340 -200 {}
C {devices/ipin.sym} -2300 0 0 0 {name=p1 lab=VINP}
C {devices/ipin.sym} 2300 0 0 1 {name=p2 lab=VINN}
C {devices/ipin.sym} -2300 -1000 0 0 {name=p3 lab=VREFP}
C {devices/ipin.sym} -2300 -960 0 0 {name=p4 lab=VREFN}
C {devices/ipin.sym} -2300 -920 0 0 {name=p5 lab=VCM}
C {devices/ipin.sym} -2300 -880 0 0 {name=p6 lab=TM}
C {devices/ipin.sym} -2300 -840 0 0 {name=p7 lab=PH1}
C {devices/ipin.sym} -2300 -800 0 0 {name=p8 lab=PH1B}
C {devices/ipin.sym} -2300 -760 0 0 {name=p9 lab=PH1D}
C {devices/ipin.sym} -2300 -720 0 0 {name=p10 lab=PH1DB}
C {devices/ipin.sym} -2300 -680 0 0 {name=p11 lab=PH2}
C {devices/ipin.sym} -2300 -640 0 0 {name=p12 lab=PH2B}
C {devices/ipin.sym} -2300 -600 0 0 {name=p13 lab=PH2D}
C {devices/ipin.sym} -2300 -560 0 0 {name=p14 lab=PH2DB}
C {devices/ipin.sym} -2300 -520 0 0 {name=p15 lab=D}
C {devices/ipin.sym} -2300 -480 0 0 {name=p16 lab=DB}
C {devices/opin.sym} -1200 0 0 0 {name=p17 lab=OUTP}
C {devices/opin.sym} 1200 0 0 1 {name=p18 lab=OUTN}
C {devices/iopin.sym} -2300 -440 0 0 {name=p19 lab=VDD}
C {devices/iopin.sym} -2300 -400 0 0 {name=p20 lab=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -2200 -20 3 1 {name=MMXPN L=0.15 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -2200 20 1 1 {name=MMXPP L=0.35 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -2200 140 3 1 {name=MMCPN L=0.15 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -2200 180 1 1 {name=MMCPP L=0.35 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {devices/lab_pin.sym} -2270 160 0 0 {name=l24 lab=VCM}
C {devices/lab_pin.sym} -2270 80 0 0 {name=l25 lab=TM}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -2000 0 3 0 {name=R1P L=64.4 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_wire.sym} -2060 0 0 0 {name=l27 lab=XP}
C {devices/lab_pin.sym} -2000 40 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1800 -20 3 1 {name=MS1PN L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1800 20 1 1 {name=MS1PP L=0.35 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {devices/lab_wire.sym} -1950 0 0 0 {name=l31 lab=RP}
C {devices/lab_pin.sym} -1800 -60 0 0 {name=l32 lab=PH1D}
C {devices/lab_pin.sym} -1800 60 0 0 {name=l33 lab=PH1DB}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1600 30 0 0 {name=C1P model=cap_mim_m3_1 W=30 L=30 MF=16 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1400 -20 3 1 {name=MS2PN L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1400 20 1 1 {name=MS2PP L=0.35 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {devices/lab_wire.sym} -1680 0 0 0 {name=l37 lab=T1P}
C {devices/lab_pin.sym} -1400 -60 0 0 {name=l38 lab=PH2D}
C {devices/lab_pin.sym} -1400 60 0 0 {name=l39 lab=PH2DB}
C {devices/lab_wire.sym} -1600 200 0 0 {name=l40 lab=B1P}
C {sky130_fd_pr/nfet3_01v8.sym} -1820 400 0 0 {name=MSR1PN L=0.15 W=10 nf=1 mult=1 ad="'10*0.29'" pd="'2*(10+0.29)'" as="'10*0.29'" ps="'2*(10+0.29)'" nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -1780 400 2 0 {name=MSR1PP L=0.15 W=20 nf=1 mult=1 ad="'20*0.29'" pd="'2*(20+0.29)'" as="'20*0.29'" ps="'2*(20+0.29)'" nrd="'0.29/20'" nrs="'0.29/20'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} -1800 470 0 0 {name=l43 lab=VREFP}
C {sky130_fd_pr/nfet3_01v8.sym} -1620 400 0 0 {name=MSR0PN L=0.15 W=10 nf=1 mult=1 ad="'10*0.29'" pd="'2*(10+0.29)'" as="'10*0.29'" ps="'2*(10+0.29)'" nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -1580 400 2 0 {name=MSR0PP L=0.15 W=20 nf=1 mult=1 ad="'20*0.29'" pd="'2*(20+0.29)'" as="'20*0.29'" ps="'2*(20+0.29)'" nrd="'0.29/20'" nrs="'0.29/20'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} -1600 470 0 0 {name=l46 lab=VREFN}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1420 400 0 0 {name=MSCMPN L=0.15 W=10 nf=1 mult=1 ad="'10*0.29'" pd="'2*(10+0.29)'" as="'10*0.29'" ps="'2*(10+0.29)'" nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1380 400 2 0 {name=MSCMPP L=0.35 W=10 nf=1 mult=1 ad="'10*0.29'" pd="'2*(10+0.29)'" as="'10*0.29'" ps="'2*(10+0.29)'" nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {devices/lab_pin.sym} -1400 470 0 0 {name=l49 lab=VCM}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1900 80 3 1 {name=MDS1PN L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1900 120 1 1 {name=MDS1PP L=0.35 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {devices/lab_pin.sym} -1900 50 0 0 {name=l52 lab=PH1DB}
C {devices/lab_pin.sym} -1900 160 0 0 {name=l53 lab=PH1D}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2200 -20 1 0 {name=MMXNN L=0.15 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2200 20 3 0 {name=MMXNP L=0.35 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2200 140 1 0 {name=MMCNN L=0.15 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2200 180 3 0 {name=MMCNP L=0.35 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 2270 160 0 1 {name=l24 lab=VCM}
C {devices/lab_pin.sym} 2270 80 0 1 {name=l25 lab=TM}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 0 1 1 {name=R1N L=64.4 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_wire.sym} 2060 0 0 1 {name=l27 lab=XN}
C {devices/lab_pin.sym} 2000 40 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1800 -20 1 0 {name=MS1NN L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1800 20 3 0 {name=MS1NP L=0.35 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {devices/lab_wire.sym} 1950 0 0 1 {name=l31 lab=RN}
C {devices/lab_pin.sym} 1800 -60 0 1 {name=l32 lab=PH1D}
C {devices/lab_pin.sym} 1800 60 0 1 {name=l33 lab=PH1DB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 30 0 1 {name=C1N model=cap_mim_m3_1 W=30 L=30 MF=16 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1400 -20 1 0 {name=MS2NN L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1400 20 3 0 {name=MS2NP L=0.35 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {devices/lab_wire.sym} 1680 0 0 1 {name=l37 lab=T1N}
C {devices/lab_pin.sym} 1400 -60 0 1 {name=l38 lab=PH2D}
C {devices/lab_pin.sym} 1400 60 0 1 {name=l39 lab=PH2DB}
C {devices/lab_wire.sym} 1600 200 0 1 {name=l40 lab=B1N}
C {sky130_fd_pr/nfet3_01v8.sym} 1820 400 0 1 {name=MSR1NN L=0.15 W=10 nf=1 mult=1 ad="'10*0.29'" pd="'2*(10+0.29)'" as="'10*0.29'" ps="'2*(10+0.29)'" nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 1780 400 2 1 {name=MSR1NP L=0.15 W=20 nf=1 mult=1 ad="'20*0.29'" pd="'2*(20+0.29)'" as="'20*0.29'" ps="'2*(20+0.29)'" nrd="'0.29/20'" nrs="'0.29/20'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 1800 470 0 1 {name=l43 lab=VREFN}
C {sky130_fd_pr/nfet3_01v8.sym} 1620 400 0 1 {name=MSR0NN L=0.15 W=10 nf=1 mult=1 ad="'10*0.29'" pd="'2*(10+0.29)'" as="'10*0.29'" ps="'2*(10+0.29)'" nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 1580 400 2 1 {name=MSR0NP L=0.15 W=20 nf=1 mult=1 ad="'20*0.29'" pd="'2*(20+0.29)'" as="'20*0.29'" ps="'2*(20+0.29)'" nrd="'0.29/20'" nrs="'0.29/20'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 1600 470 0 1 {name=l46 lab=VREFP}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1420 400 0 1 {name=MSCMNN L=0.15 W=10 nf=1 mult=1 ad="'10*0.29'" pd="'2*(10+0.29)'" as="'10*0.29'" ps="'2*(10+0.29)'" nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1380 400 2 1 {name=MSCMNP L=0.35 W=10 nf=1 mult=1 ad="'10*0.29'" pd="'2*(10+0.29)'" as="'10*0.29'" ps="'2*(10+0.29)'" nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 1400 470 0 1 {name=l49 lab=VCM}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1900 80 1 0 {name=MDS1NN L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1900 120 3 0 {name=MDS1NP L=0.35 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 1900 50 0 1 {name=l52 lab=PH1DB}
C {devices/lab_pin.sym} 1900 160 0 1 {name=l53 lab=PH1D}
C {sky130_fd_pr/pfet3_01v8.sym} -760 120 0 0 {name=MA1PA L=0.15 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} -640 120 0 0 {name=MA1PB L=0.15 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} -760 240 0 0 {name=MA1NA L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} -760 330 0 0 {name=MA1NB L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_wire.sym} -740 300 0 0 {name=l92 lab=STACK1}
C {devices/lab_pin.sym} -680 120 0 0 {name=l93 lab=D}
C {devices/lab_pin.sym} -820 330 0 0 {name=l94 lab=D}
C {devices/lab_pin.sym} -820 180 0 0 {name=l95 lab=PH1}
C {sky130_fd_pr/pfet3_01v8.sym} -460 120 0 0 {name=MB1P L=0.15 W=4 nf=1 mult=1 ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} -460 240 0 0 {name=MB1N L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -200 120 0 0 {name=MA0PA L=0.15 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} -80 120 0 0 {name=MA0PB L=0.15 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} -200 240 0 0 {name=MA0NA L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} -200 330 0 0 {name=MA0NB L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_wire.sym} -180 300 0 0 {name=l102 lab=STACK0}
C {devices/lab_pin.sym} -120 120 0 0 {name=l103 lab=DB}
C {devices/lab_pin.sym} -260 330 0 0 {name=l104 lab=DB}
C {devices/lab_pin.sym} -260 180 0 0 {name=l105 lab=PH1}
C {sky130_fd_pr/pfet3_01v8.sym} 100 120 0 0 {name=MB0P L=0.15 W=4 nf=1 mult=1 ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 100 240 0 0 {name=MB0N L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 340 120 0 0 {name=MCMP L=0.15 W=4 nf=1 mult=1 ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 340 240 0 0 {name=MCMN L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 280 180 0 0 {name=l110 lab=PH2B}
C {sky130_fd_pr/pfet3_01v8.sym} 520 120 0 0 {name=MCMBP L=0.15 W=4 nf=1 mult=1 ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 520 240 0 0 {name=MCMBN L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 460 180 0 0 {name=l113 lab=PH2}
C {devices/lab_pin.sym} -820 60 0 0 {name=l114 lab=VDD}
C {devices/lab_pin.sym} -820 420 0 0 {name=l115 lab=VSS}
C {devices/lab_wire.sym} -1840 560 0 0 {name=l116 lab=SEL1}
C {devices/lab_wire.sym} -1760 600 0 0 {name=l117 lab=SEL1B}
C {devices/lab_wire.sym} -1640 640 0 0 {name=l118 lab=SEL0}
C {devices/lab_wire.sym} -1560 680 0 0 {name=l119 lab=SEL0B}
C {devices/lab_wire.sym} -1440 720 0 0 {name=l120 lab=SELCM}
C {devices/lab_wire.sym} -1360 760 0 0 {name=l121 lab=SELCMB}
C {sky130_fd_pr/pfet3_01v8.sym} -20 -500 0 0 {name=MTMP L=0.15 W=2 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} -20 -380 0 0 {name=MTMN L=0.15 W=1 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} -80 -440 0 0 {name=l124 lab=TM}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l125 lab=VSS}
C {devices/lab_pin.sym} -40 -560 0 0 {name=l126 lab=VDD}
C {devices/lab_wire.sym} -2200 -200 0 0 {name=l127 lab=TMB}
T {TEST-MODE MUX} -2290 -130 0 0 0.3 0.3 {}
T {lvt 2/0.15 and 2/0.35, R_on far below R1
and flat over 0.6 to 1.2 V at ss} -2290 270 0 0 0.2 0.2 {}
T {R1, L=64.4 for R1 near 500k: a little under
half of 135, because S1 and the mux are now
a larger share of the branch} -2050 60 0 0 0.2 0.2 {}
T {S1, lvt 1/0.15 and 1/0.35, R_on at most 26k
over 0.6 to 1.2 V at ss, small channel charge} -1840 100 0 0 0.2 0.2 {}
T {S1 DUMMY, lvt 0.42/0.15 and 0.42/0.35, clocked
against S1: takes up the channel charge that
S1 leaves on RP, so k1 stays near 1} -2000 190 0 0 0.2 0.2 {}
T {C1 near 29p, 16 units
a1 = T_int/(R1 C1)} -1580 60 0 0 0.2 0.2 {}
T {S2, minimum: drives only
the G2 gate, low injection} -1440 100 0 0 0.2 0.2 {}
T {BOTTOM-PLATE SWITCHES} -1860 230 0 0 0.3 0.3 {}
T {10/0.15 and 20/0.15, R_on small
next to the 1k reference source} -1860 490 0 0 0.2 0.2 {}
T {lvt 10/0.15 and 10/0.35
passes VCM at ss, both
bottoms swap charge here} -1370 420 0 0 0.2 0.2 {}
T {BOTTOM-PLATE SWITCH DRIVE} -820 -60 0 0 0.3 0.3 {}
T {NAND 1/0.15 and 2/0.15
drives the reference
switch gates} -820 440 0 0 0.2 0.2 {}
T {inverters 1/0.15 and 4/0.15, one stage
each way keeps both gates aligned} 300 440 0 0 0.2 0.2 {}
T {SELECT BUSES} -1100 520 0 0 0.3 0.3 {}
T {N HALF MIRRORS THE P HALF} 800 -130 0 0 0.3 0.3 {}
T {TEST-MODE INVERTER, static in a conversion} -200 -620 0 0 0.2 0.2 {}
