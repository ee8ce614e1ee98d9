* Small cdac in the form Magic extracts: numbered instances, lower-case inner nets, drivers in
* fingers, ring units with both plates on VSS, wiring capacitors, and the dummy unit on VSS
.subckt cdac TOP D[9] D[8] D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0] VREF VSS
X0 TOP bot9 sky130_fd_pr__cap_mim_m3_1 l=1.2 w=1.2
X1 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1.2 w=1.2
X2 bot9 D[9] VREF VREF sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X3 TOP bot9 sky130_fd_pr__cap_mim_m3_1 l=1.2 w=1.2
X4 bot9 D[9] VREF VREF sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X5 bot9 D[9] VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X6 TOP bot9 sky130_fd_pr__cap_mim_m3_1 l=1.2 w=1.2
X7 TOP bot8 sky130_fd_pr__cap_mim_m3_1 l=1.2 w=1.2
X8 bot8 D[8] VREF VREF sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X9 bot8 D[8] VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X10 TOP bot8 sky130_fd_pr__cap_mim_m3_1 l=1.2 w=1.2
X11 TOP bot7 sky130_fd_pr__cap_mim_m3_1 l=1.2 w=1.2
X12 bot7 D[7] VREF VREF sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X13 bot7 D[7] VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X14 TOP bot6 sky130_fd_pr__cap_mim_m3_1 l=1.2 w=1.2
X15 bot6 D[6] VREF VREF sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X16 bot6 D[6] VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X17 TOP bot5 sky130_fd_pr__cap_mim_m3_1 l=1.2 w=1.2
X18 bot5 D[5] VREF VREF sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X19 bot5 D[5] VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X20 TOP bot4 sky130_fd_pr__cap_mim_m3_1 l=1.2 w=1.2
X21 bot4 D[4] VREF VREF sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X22 bot4 D[4] VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X23 TOP bot3 sky130_fd_pr__cap_mim_m3_1 l=1.2 w=1.2
X24 bot3 D[3] VREF VREF sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X25 bot3 D[3] VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X26 TOP bot2 sky130_fd_pr__cap_mim_m3_1 l=1.2 w=1.2
X27 bot2 D[2] VREF VREF sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X28 bot2 D[2] VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X29 TOP bot1 sky130_fd_pr__cap_mim_m3_1 l=1.2 w=1.2
X30 bot1 D[1] VREF VREF sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X31 bot1 D[1] VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X32 TOP bot0 sky130_fd_pr__cap_mim_m3_1 l=1.2 w=1.2
X33 bot0 D[0] VREF VREF sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X34 bot0 D[0] VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X35 TOP bot0 sky130_fd_pr__cap_mim_m3_1 l=1.2 w=1.2
X36 TOP VSS sky130_fd_pr__cap_mim_m3_1 l=1.2 w=1.2
X37 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1.2 w=1.2
Cw0 D[0] D[1] 5.895e-17
Cw1 TOP VSS 4.94255e-14
Cw2 TOP bot9 1.3118e-13
Cw3 TOP bot0 2.9315e-16
Cw4 bot9 VSS 8.1e-14
.ends
