v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The switch uses low-Vt devices. At 1.62 V and -40 C (ss) standard-Vt nMOS and pMOS are
both below threshold near a 0.9 V input, and the gate is then far above its 5 kOhm budget.
With SAMPLE low the nMOS still sees Vgs <= 0 and the pMOS Vgs >= 0 for any input between the rails.} 0 -380 0 0 0.3 0.3 {}
T {switch nMOS, 12/0.15 lvt: with the pMOS, spread of R under 1 kOhm from mid to -0.55 V} 480 40 0 0 0.25 0.25 {}
T {switch pMOS, 24/0.35 lvt: carries the upper half of the range} 700 40 0 0 0.25 0.25 {}
T {inverter, 2/0.15: drives 24 um of pMOS gate in about 0.1 ns} 60 -220 0 0 0.25 0.25 {}
T {inverter, 1/0.15} 60 180 0 0 0.25 0.25 {}
C {iopin.sym} 40 -300 0 0 {name=p1 lab=VIN}
C {iopin.sym} 40 -270 0 0 {name=p2 lab=TOP}
C {ipin.sym} 40 -240 0 0 {name=p3 lab=SAMPLE}
C {iopin.sym} 200 -300 0 0 {name=p4 lab=VDDA}
C {iopin.sym} 200 -270 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M3
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M4
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -130 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 -100 0 1 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 180 -100 0 0 {name=l3 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 180 100 0 0 {name=l4 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 220 100 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 130 0 0 {name=l6 sig_type=std_logic lab=VSS}
N 220 -70 220 70 {lab=SAMPLE_B}
C {lab_pin.sym} 220 0 0 1 {name=l7 sig_type=std_logic lab=SAMPLE_B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 0 0 0 {name=M1
W=12
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 480 -30 0 1 {name=l8 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 440 0 0 0 {name=l9 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 480 30 0 1 {name=l10 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 480 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 0 0 0 {name=M2
W=24
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 700 -30 0 1 {name=l12 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 660 0 0 0 {name=l13 sig_type=std_logic lab=SAMPLE_B}
C {lab_pin.sym} 700 30 0 1 {name=l14 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 700 0 0 1 {name=l15 sig_type=std_logic lab=VDDA}
