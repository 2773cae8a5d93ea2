** comparator with its pair and tail under other names, one pair device drawn source first
.subckt phasegen CLK PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB VDD VSS
XA1 PH1D CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends
.subckt comparator INP INN PH1D PH1B D DB VDD VSS
*.PININFO INP:I INN:I PH1D:I PH1B:I D:O DB:O VDD:B VSS:B
XR1 xp PH1D VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)'
+ ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 mult=1 m=1
XR2 xn PH1D VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)'
+ ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 mult=1 m=1
XB7 xp INP common VSS sky130_fd_pr__nfet_01v8 L=0.5 W=24 nf=1 ad='20*0.29' as='20*0.29' pd='2*(20+0.29)'
+ ps='2*(20+0.29)' nrd='0.29/20' nrs='0.29/20' sa=0 sb=0 sd=0 mult=1 m=1
XB8 common INN xn VSS sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=1 ad='20*0.29' as='20*0.29' pd='2*(20+0.29)'
+ ps='2*(20+0.29)' nrd='0.29/20' nrs='0.29/20' sa=0 sb=0 sd=0 mult=1 m=1
XL1 outp_n outn_n xp VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)'
+ ps='2*(1+0.29)' nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0 mult=1 m=1
XL2 outn_n outp_n xn VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)'
+ ps='2*(1+0.29)' nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0 mult=1 m=1
XT3 common PH1D VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)'
+ ps='2*(1+0.29)' nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0 mult=1 m=1
XC1 VDD xp sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XC2 VDD xn sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
.ends
