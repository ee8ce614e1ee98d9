v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=PD dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=VCM dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDDA dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {PD} -55 -5 0 0 0.2 0.2 {}
T {VCM} 55 -5 0 1 0.2 0.2 {}
T {VDDA} 5 -45 0 0 0.2 0.2 {}
T {VSS} 5 45 2 1 0.2 0.2 {}
T {@symname} 0 15 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -65 0 0 0.2 0.2 {}
