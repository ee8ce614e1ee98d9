v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -140 0 0 {name=p1 lab=INP}
C {ipin.sym} 600 -140 0 1 {name=p2 lab=INN}
C {ipin.sym} -1340 -60 0 0 {name=p3 lab=CKC}
C {opin.sym} 2120 -30 0 1 {name=p4 lab=Q}
C {opin.sym} 3280 -70 0 0 {name=p5 lab=QB}
C {iopin.sym} -1400 -400 0 1 {name=p6 lab=VDDA}
C {iopin.sym} -1400 260 0 1 {name=p7 lab=VSS}
T {CLOCK INVERTER} -1340 -480 0 0 0.4 0.4 {}
T {FIRST STAGE} -120 -480 0 0 0.4 0.4 {}
T {SECOND STAGE} 1180 -480 0 0 0.4 0.4 {}
T {NOR SR LATCH} 2580 -480 0 0 0.4 0.4 {}
N -1400 -400 2900 -400 {lab=VDDA}
N -1400 260 3160 260 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1220 -160 0 0 {name=MIP L=0.15 W=2 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {local clock inverter} -1190 -128 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1220 40 0 0 {name=MIN L=0.15 W=1 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {local clock inverter} -1190 -30 0 0 0.2 0.2 {}
N -1340 -60 -1240 -60 {lab=CKC}
N -1240 -160 -1240 40 {lab=CKC}
N -1200 -400 -1200 -190 {lab=VDDA}
N -1200 -130 -1200 10 {lab=CKB}
N -1200 70 -1200 260 {lab=VSS}
N -1200 -60 -1060 -60 {lab=CKB}
C {lab_pin.sym} -1060 -60 0 1 {name=l1 sig_type=std_logic lab=CKB}
N -1200 -160 -1100 -160 {lab=VDDA}
N -1100 -160 -1100 -400 {lab=VDDA}
N -1200 40 -1100 40 {lab=VSS}
N -1100 40 -1100 260 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -460 -300 0 0 {name=MP1 L=0.15 W=1 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {precharges FN} -430 -268 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -80 -300 0 1 {name=MC2 L=0.5 W=6 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matched to MC1} -110 -268 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -300 0 0 {name=MC1 L=0.5 W=6 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {control pair in low Vt, as a standard
pMOS stays below threshold near 0.7 V
(ss_cold). 3 um2 for offset} 110 -268 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -300 0 1 {name=MP2 L=0.15 W=1 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {precharges FP} 430 -268 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -460 -140 0 0 {name=M1 L=0.75 W=12 model=nfet_01v8_lvt nf=4 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input pair in low Vt, as a standard pair
decides wrongly at 0.74 V (ss_cold).
12/0.75: W/L of 16 for speed, 9 um2 for offset.
Four fingers, two in each half of the cross-quad} -430 -108 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -140 0 1 {name=M2 L=0.75 W=12 model=nfet_01v8_lvt nf=4 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matched to M1} 430 -108 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -460 -20 0 0 {name=MS1 L=0.3 W=4 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {switch under M1, opens when FN wins.
At 1.2 um2 its offset share stays small} -430 12 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -20 0 1 {name=MS2 L=0.3 W=4 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matched to MS1} 430 12 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 140 0 0 {name=MT1 L=0.15 W=16 model=nfet_01v8 nf=8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {16 um tail sets the first-stage current at ss_hot.
Eight fingers, so CKC reaches it through short poly} 30 72 0 0 0.2 0.2 {}
N -600 -140 -480 -140 {lab=INP}
N 480 -140 600 -140 {lab=INN}
N -480 -300 -540 -300 {lab=CKC}
C {lab_pin.sym} -540 -300 0 0 {name=l2 sig_type=std_logic lab=CKC}
N 480 -300 540 -300 {lab=CKC}
C {lab_pin.sym} 540 -300 0 1 {name=l3 sig_type=std_logic lab=CKC}
N -40 140 -100 140 {lab=CKC}
C {lab_pin.sym} -100 140 0 0 {name=l4 sig_type=std_logic lab=CKC}
N -480 -20 -540 -20 {lab=FP}
C {lab_pin.sym} -540 -20 0 0 {name=l5 sig_type=std_logic lab=FP}
N 480 -20 540 -20 {lab=FN}
C {lab_pin.sym} 540 -20 0 1 {name=l6 sig_type=std_logic lab=FN}
N -440 -400 -440 -330 {lab=VDDA}
N -100 -400 -100 -330 {lab=VDDA}
N 100 -400 100 -330 {lab=VDDA}
N 440 -400 440 -330 {lab=VDDA}
N -440 -300 -100 -300 {lab=VDDA}
N -270 -300 -270 -400 {lab=VDDA}
N 100 -300 440 -300 {lab=VDDA}
N 270 -300 270 -400 {lab=VDDA}
N -440 -270 -440 -170 {lab=FN}
N -440 -220 60 -220 {lab=FN}
N -100 -270 -100 -220 {lab=FN}
N 60 -300 60 -220 {lab=FN}
C {lab_wire.sym} -300 -220 0 0 {name=l7 sig_type=std_logic lab=FN}
N 440 -270 440 -170 {lab=FP}
N -60 -200 440 -200 {lab=FP}
N 100 -270 100 -200 {lab=FP}
N -60 -300 -60 -200 {lab=FP}
C {lab_wire.sym} 340 -200 0 0 {name=l8 sig_type=std_logic lab=FP}
N -440 -110 -440 -50 {lab=SN1}
C {lab_wire.sym} -440 -80 3 0 {name=l9 sig_type=std_logic lab=SN1}
N 440 -110 440 -50 {lab=SN2}
C {lab_wire.sym} 440 -80 3 0 {name=l10 sig_type=std_logic lab=SN2}
N -440 -140 -340 -140 {lab=VSS}
C {lab_pin.sym} -340 -140 0 1 {name=l11 sig_type=std_logic lab=VSS}
N -440 -20 -340 -20 {lab=VSS}
C {lab_pin.sym} -340 -20 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 440 -140 340 -140 {lab=VSS}
C {lab_pin.sym} 340 -140 0 0 {name=l13 sig_type=std_logic lab=VSS}
N 440 -20 340 -20 {lab=VSS}
C {lab_pin.sym} 340 -20 0 0 {name=l14 sig_type=std_logic lab=VSS}
N -440 10 -440 60 {lab=TAIL}
N 440 10 440 60 {lab=TAIL}
N -440 60 440 60 {lab=TAIL}
N 0 60 0 110 {lab=TAIL}
C {lab_wire.sym} -240 60 0 0 {name=l15 sig_type=std_logic lab=TAIL}
N 0 170 0 260 {lab=VSS}
N 0 140 100 140 {lab=VSS}
N 100 140 100 260 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -300 0 0 {name=MT2 L=0.15 W=2 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {second-stage tail, weak enough that
MR1 and MR2 hold the outputs until the
first stage has decided. 2 um for speed:
signs hold at +-0.02 mV at every corner} 1310 -268 0 0 0.2 0.2 {}
N 1260 -300 1200 -300 {lab=CKB}
C {lab_pin.sym} 1200 -300 0 0 {name=l16 sig_type=std_logic lab=CKB}
N 1300 -400 1300 -330 {lab=VDDA}
N 1300 -300 1400 -300 {lab=VDDA}
N 1400 -300 1400 -400 {lab=VDDA}
N 1300 -270 1300 -220 {lab=TAIL2}
N 1100 -220 1500 -220 {lab=TAIL2}
N 1100 -220 1100 -170 {lab=TAIL2}
N 1500 -220 1500 -170 {lab=TAIL2}
C {lab_wire.sym} 1260 -220 0 0 {name=l17 sig_type=std_logic lab=TAIL2}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -140 0 1 {name=ML1 L=0.15 W=1 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {latch pMOS, weak for the same reason as MT2} 1090 -108 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -140 0 0 {name=ML2 L=0.15 W=1 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matched to ML1} 1510 -108 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 40 0 1 {name=ML3 L=0.15 W=1 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {latch nMOS} 1090 72 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 40 0 0 {name=ML4 L=0.15 W=1 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matched to ML3} 1510 72 0 0 0.2 0.2 {}
N 1100 -110 1100 10 {lab=OP}
N 1500 -110 1500 10 {lab=ON}
N 1140 -140 1140 40 {lab=ON}
N 1460 -140 1460 40 {lab=OP}
N 1140 -70 1500 -70 {lab=ON}
N 1100 -30 1460 -30 {lab=OP}
N 1100 70 1100 260 {lab=VSS}
N 1500 70 1500 260 {lab=VSS}
N 1100 -140 1000 -140 {lab=VDDA}
N 1000 -140 1000 -400 {lab=VDDA}
N 1500 -140 1600 -140 {lab=VDDA}
N 1600 -140 1600 -400 {lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 40 0 0 {name=MR1 L=0.15 W=2 model=nfet_01v8_lvt nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset device in low Vt, holding OP low
until FN is well below the first-stage
balance point} 850 72 0 1 0.2 0.2 {}
N 860 10 860 -30 {lab=OP}
N 860 -30 1100 -30 {lab=OP}
C {lab_pin.sym} 860 -30 0 0 {name=l18 sig_type=std_logic lab=OP}
N 860 70 860 260 {lab=VSS}
N 820 40 760 40 {lab=FN}
C {lab_pin.sym} 760 40 0 0 {name=l19 sig_type=std_logic lab=FN}
N 860 40 1100 40 {lab=VSS}
N 980 40 980 260 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 40 0 1 {name=MR2 L=0.15 W=2 model=nfet_01v8_lvt nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matched to MR1} 1750 72 0 0 0.2 0.2 {}
N 1740 10 1740 -70 {lab=ON}
N 1500 -70 1740 -70 {lab=ON}
C {lab_pin.sym} 1740 -70 0 1 {name=l20 sig_type=std_logic lab=ON}
N 1740 70 1740 260 {lab=VSS}
N 1780 40 1840 40 {lab=FP}
C {lab_pin.sym} 1840 40 0 1 {name=l21 sig_type=std_logic lab=FP}
N 1500 40 1740 40 {lab=VSS}
N 1620 40 1620 260 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -300 0 0 {name=MQ1 L=0.15 W=2 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NOR latch, Q side} 2510 -268 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -140 0 1 {name=MQ2 L=0.15 W=2 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NOR latch, Q side} 2490 -108 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 40 0 0 {name=MQ3 L=0.15 W=1 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NOR latch, Q side} 2250 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 40 0 1 {name=MQ4 L=0.15 W=1 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NOR latch, Q side} 2490 72 0 1 0.2 0.2 {}
N 2500 -400 2500 -330 {lab=VDDA}
N 2500 -270 2500 -170 {lab=QM}
C {lab_wire.sym} 2500 -220 3 0 {name=l22 sig_type=std_logic lab=QM}
N 2500 -110 2500 10 {lab=Q}
N 2500 70 2500 260 {lab=VSS}
N 2240 70 2240 260 {lab=VSS}
N 2240 10 2240 -30 {lab=Q}
N 2240 -30 2500 -30 {lab=Q}
N 2500 -30 2860 -30 {lab=Q}
N 2240 -30 2120 -30 {lab=Q}
N 2540 -140 2540 40 {lab=QB}
N 2540 -70 2900 -70 {lab=QB}
N 2460 -300 2400 -300 {lab=ON}
C {lab_pin.sym} 2400 -300 0 0 {name=l23 sig_type=std_logic lab=ON}
N 2200 40 2140 40 {lab=ON}
C {lab_pin.sym} 2140 40 0 0 {name=l24 sig_type=std_logic lab=ON}
N 2500 -300 2900 -300 {lab=VDDA}
N 2700 -300 2700 -400 {lab=VDDA}
N 2500 -140 2400 -140 {lab=VDDA}
C {lab_pin.sym} 2400 -140 0 0 {name=l25 sig_type=std_logic lab=VDDA}
N 2240 40 2500 40 {lab=VSS}
N 2370 40 2370 260 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -300 0 1 {name=MB1 L=0.15 W=2 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NOR latch, QB side} 2890 -268 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 -140 0 0 {name=MB2 L=0.15 W=2 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NOR latch, QB side} 2910 -108 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 40 0 1 {name=MB3 L=0.15 W=1 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NOR latch, QB side} 3150 72 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 40 0 0 {name=MB4 L=0.15 W=1 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NOR latch, QB side} 2910 72 0 0 0.2 0.2 {}
N 2900 -400 2900 -330 {lab=VDDA}
N 2900 -270 2900 -170 {lab=QBM}
C {lab_wire.sym} 2900 -220 1 0 {name=l26 sig_type=std_logic lab=QBM}
N 2900 -110 2900 10 {lab=QB}
N 2900 70 2900 260 {lab=VSS}
N 3160 70 3160 260 {lab=VSS}
N 3160 10 3160 -70 {lab=QB}
N 2900 -70 3160 -70 {lab=QB}
N 3160 -70 3280 -70 {lab=QB}
N 2860 -140 2860 40 {lab=Q}
N 2940 -300 3000 -300 {lab=OP}
C {lab_pin.sym} 3000 -300 0 1 {name=l27 sig_type=std_logic lab=OP}
N 3200 40 3260 40 {lab=OP}
C {lab_pin.sym} 3260 40 0 1 {name=l28 sig_type=std_logic lab=OP}
N 2900 -140 3000 -140 {lab=VDDA}
C {lab_pin.sym} 3000 -140 0 1 {name=l29 sig_type=std_logic lab=VDDA}
N 2900 40 3160 40 {lab=VSS}
N 3030 40 3030 260 {lab=VSS}

