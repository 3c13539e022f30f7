v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 100 -60 100 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDDC dir=inout}
L 4 -80 0 -60 0 {}
T {VDDC} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VDDR dir=inout}
L 4 -80 20 -60 20 {}
T {VDDR} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
L 4 -80 40 -60 40 {}
T {VSS} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=RWL dir=in}
L 4 -80 60 -60 60 {}
T {RWL} -55 54 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=BL dir=inout}
L 4 80 0 60 0 {}
T {BL} 55 -6 0 1 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=SK dir=in}
L 4 -80 80 -60 80 {}
T {SK} -55 74 0 0 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=VDDRB dir=in}
L 4 80 20 60 20 {}
T {VDDRB} 55 14 0 1 0.15 0.15 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 105 0 0 0.2 0.2 {}
