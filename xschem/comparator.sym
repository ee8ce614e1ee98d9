v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 40 -60 40 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INN dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=CKC dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=Q dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=QB dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDDA dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -60 -100 0 0 0.2 0.2 {}
T {INP} -55 -47 0 0 0.15 0.15 {}
T {INN} -55 -27 0 0 0.15 0.15 {}
T {CKC} -55 33 0 0 0.15 0.15 {}
T {Q} 45 -47 0 0 0.15 0.15 {}
T {QB} 40 -27 0 0 0.15 0.15 {}
T {VDDA} 5 -78 0 0 0.15 0.15 {}
T {VSS} 5 65 0 0 0.15 0.15 {}
