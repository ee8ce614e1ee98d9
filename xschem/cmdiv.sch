v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PD high turns the header off and the divider draws only leakage.
VCM then falls to VSS through the lower string.} 0 -420 0 0 0.3 0.3 {}
T {inverters, minimum size: only the header gate to drive} 40 220 0 0 0.25 0.25 {}
T {header, 8/0.15 hvt: high Vt for the off-current at ff_hot,
width for a drop well under 40 mV at the divider current} 520 -330 0 0 0.25 0.25 {}
T {upper string, 4 x 0p35 L=10.3, about 45 kOhm: sets the wake time constant with the 3 pF on VCM} 620 -200 0 0 0.25 0.25 {}
T {lower string, equal to the upper one} 620 60 0 0 0.25 0.25 {}
T {4 x 11 x 11 um MIM, about 1 pF} 960 -40 0 0 0.25 0.25 {}
C {ipin.sym} 40 -360 0 0 {name=p1 lab=PD}
C {iopin.sym} 40 -330 0 0 {name=p2 lab=VCM}
C {iopin.sym} 200 -360 0 0 {name=p3 lab=VDDA}
C {iopin.sym} 200 -330 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 60 0 0 {name=M1
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 100 160 0 0 {name=M2
W=0.42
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
C {lab_pin.sym} 120 30 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 120 60 0 1 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 60 0 0 {name=l3 sig_type=std_logic lab=PD}
C {lab_pin.sym} 80 160 0 0 {name=l4 sig_type=std_logic lab=PD}
C {lab_pin.sym} 120 160 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 190 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 120 90 120 130 {lab=PD_B}
C {lab_pin.sym} 120 110 0 1 {name=l7 sig_type=std_logic lab=PD_B}
C {sky130_fd_pr/pfet_01v8.sym} 300 60 0 0 {name=M3
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=M4
W=0.42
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
C {lab_pin.sym} 320 30 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 60 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 280 60 0 0 {name=l10 sig_type=std_logic lab=PD_B}
C {lab_pin.sym} 280 160 0 0 {name=l11 sig_type=std_logic lab=PD_B}
C {lab_pin.sym} 320 160 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 190 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 320 90 320 130 {lab=HEADER_G}
C {lab_pin.sym} 320 110 0 1 {name=l14 sig_type=std_logic lab=HEADER_G}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -280 0 0 {name=M0
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 520 -310 0 1 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 520 -280 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 480 -280 0 0 {name=l17 sig_type=std_logic lab=HEADER_G}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -220 0 0 {name=R1[1:4]
L=10.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -250 0 0 {name=l18 sig_type=std_logic lab=HEADER_D,UPPER[1:3]}
C {lab_pin.sym} 600 -190 0 0 {name=l19 sig_type=std_logic lab=UPPER[1:3],VCM}
C {lab_pin.sym} 580 -220 0 0 {name=l20 sig_type=std_logic lab=VSS}
N 520 -250 600 -250 {lab=HEADER_D}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 40 0 0 {name=R2[1:4]
L=10.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 10 0 0 {name=l21 sig_type=std_logic lab=VCM,LOWER[1:3]}
C {lab_pin.sym} 600 70 0 0 {name=l22 sig_type=std_logic lab=LOWER[1:3],VSS}
C {lab_pin.sym} 580 40 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -40 0 0 {name=C1[1:4] model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 -70 0 0 {name=l24 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 940 -10 0 0 {name=l25 sig_type=std_logic lab=VSS}
