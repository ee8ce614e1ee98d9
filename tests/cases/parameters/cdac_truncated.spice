* The same cdac cut off before its .ends
.subckt cdac TOP D[9] D[8] D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0]
+ VREF VSS
XP9 big D[9] VREF VREF sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad='int((nf+1)/2) * W/nf * 0.29' nf=1
XN9 big D[9] VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1
XP8 mid D[8] VREF VREF sky130_fd_pr__pfet_01v8 l=0.15 w=2
XN8 mid D[8] VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1
XP7 b7 D[7] VREF VREF sky130_fd_pr__pfet_01v8 l=0.15 w=1
XN7 b7 D[7] VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1
XP6 b6 D[6] VREF VREF sky130_fd_pr__pfet_01v8 l=0.15 w=1
XN6 b6 D[6] VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1
XP5 b5 D[5] VREF VREF sky130_fd_pr__pfet_01v8 l=0.15 w=1
XN5 b5 D[5] VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1
XP4 b4 D[4] VREF VREF sky130_fd_pr__pfet_01v8 l=0.15 w=1
XN4 b4 D[4] VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1
XP3 b3 D[3] VREF VREF sky130_fd_pr__pfet_01v8 l=0.15 w=1
XN3 b3 D[3] VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1
XP2 b2 D[2] VREF VREF sky130_fd_pr__pfet_01v8 l=0.15 w=1
XN2 b2 D[2] VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1
XP1 b1 D[1] VREF VREF sky130_fd_pr__pfet_01v8 l=0.15 w=1
XN1 b1 D[1] VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1
XP0 VREF D[0] last VREF sky130_fd_pr__pfet_01v8 l=0.15 w=1
XN0 VSS D[0] last VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1
XC9a TOP big sky130_fd_pr__cap_mim_m3_1 W=2 L=1.5 MF=1 m=3
XC9b TOP big sky130_fd_pr__cap_mim_m3_1 W=2 L=1.5 MF=1 m=1
XC8a TOP mid sky130_fd_pr__cap_mim_m3_1 W=2 L=1.5
XC8b mid TOP sky130_fd_pr__cap_mim_m3_1 W=2 L=1.5
XC7 TOP b7 sky130_fd_pr__cap_mim_m3_1 W=2 L=1.5
XC6 TOP b6 sky130_fd_pr__cap_mim_m3_1 W=2 L=1.5
XC5 TOP b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=1.5
XC4 TOP b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=1.5
XC3 TOP b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=1.5
XC2 TOP b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=1.5
XC1 TOP b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=1.5
XC0a TOP last sky130_fd_pr__cap_mim_m3_1 W=2 L=1.5
XC0b TOP last sky130_fd_pr__cap_mim_m3_1 W=2 L=1.5
XC0c TOP last sky130_fd_pr__cap_mim_m3_1 W=2 L=1.5
XCD TOP VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=1.5 m=2
