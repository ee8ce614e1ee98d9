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
L 4 -30 -70 -30 -50 {}
L 4 30 50 30 70 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VIN dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=TOP dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=SAMPLE dir=in}
B 5 -32.5 -72.5 -27.5 -67.5 {name=VDDA dir=inout}
B 5 27.5 67.5 32.5 72.5 {name=VSS dir=inout}
T {VIN} -55 -5 0 0 0.2 0.2 {}
T {TOP} 55 -5 0 1 0.2 0.2 {}
T {SAMPLE} 5 -45 0 0 0.2 0.2 {}
T {VDDA} -30 -45 0 0 0.2 0.2 {}
T {VSS} 30 45 2 1 0.2 0.2 {}
T {@symname} 0 15 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -65 0 0 0.2 0.2 {}
