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
L 4 0 -70 0 -50 {}
L 4 -80 0 -60 0 {}
L 6 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 30 50 30 70 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=TOP dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=D[9:0] dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=VREF dir=inout}
B 5 27.5 67.5 32.5 72.5 {name=VSS dir=inout}
T {TOP} 5 -45 0 0 0.2 0.2 {}
T {D[9:0]} -55 -5 0 0 0.2 0.2 {}
T {VREF} 55 -25 0 1 0.2 0.2 {}
T {VSS} 30 45 2 1 0.2 0.2 {}
T {@symname} 0 15 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -65 0 0 0.2 0.2 {}
