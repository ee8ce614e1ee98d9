* Comparator stand-in whose first-stage nets are named as in the schematic
.subckt comparator INP INN CKC Q QB VDDA VSS
X1 FN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75
X2 FP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75
X3 TAIL CKC VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15
X4 FN CKC VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15
X5 FP CKC VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15
Cw0 FN FP 1f
.ends comparator
