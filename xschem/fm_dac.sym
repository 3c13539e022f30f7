v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 460 80 460 {}
L 4 -80 -20 -80 460 {}
L 4 80 -20 80 460 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
T {VDD} -75 -6 0 0 0.15 0.15 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
T {VSS} -75 14 0 0 0.15 0.15 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VRP dir=inout}
T {VRP} -75 34 0 0 0.15 0.15 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VRN dir=inout}
T {VRN} -75 54 0 0 0.15 0.15 {}
L 7 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=DEN dir=in}
T {DEN} -75 74 0 0 0.15 0.15 {}
L 7 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=TAP16 dir=in}
T {TAP16} -75 94 0 0 0.15 0.15 {}
L 7 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=TAP15 dir=in}
T {TAP15} -75 114 0 0 0.15 0.15 {}
L 7 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=TAP14 dir=in}
T {TAP14} -75 134 0 0 0.15 0.15 {}
L 7 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=TAP13 dir=in}
T {TAP13} -75 154 0 0 0.15 0.15 {}
L 7 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=TAP12 dir=in}
T {TAP12} -75 174 0 0 0.15 0.15 {}
L 7 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=TAP11 dir=in}
T {TAP11} -75 194 0 0 0.15 0.15 {}
L 7 -100 220 -80 220 {}
B 5 -102.5 217.5 -97.5 222.5 {name=TAP10 dir=in}
T {TAP10} -75 214 0 0 0.15 0.15 {}
L 7 -100 240 -80 240 {}
B 5 -102.5 237.5 -97.5 242.5 {name=TAP9 dir=in}
T {TAP9} -75 234 0 0 0.15 0.15 {}
L 7 -100 260 -80 260 {}
B 5 -102.5 257.5 -97.5 262.5 {name=TAP8 dir=in}
T {TAP8} -75 254 0 0 0.15 0.15 {}
L 7 -100 280 -80 280 {}
B 5 -102.5 277.5 -97.5 282.5 {name=TAP7 dir=in}
T {TAP7} -75 274 0 0 0.15 0.15 {}
L 7 -100 300 -80 300 {}
B 5 -102.5 297.5 -97.5 302.5 {name=TAP6 dir=in}
T {TAP6} -75 294 0 0 0.15 0.15 {}
L 7 -100 320 -80 320 {}
B 5 -102.5 317.5 -97.5 322.5 {name=TAP5 dir=in}
T {TAP5} -75 314 0 0 0.15 0.15 {}
L 7 -100 340 -80 340 {}
B 5 -102.5 337.5 -97.5 342.5 {name=TAP4 dir=in}
T {TAP4} -75 334 0 0 0.15 0.15 {}
L 7 -100 360 -80 360 {}
B 5 -102.5 357.5 -97.5 362.5 {name=TAP3 dir=in}
T {TAP3} -75 354 0 0 0.15 0.15 {}
L 7 -100 380 -80 380 {}
B 5 -102.5 377.5 -97.5 382.5 {name=TAP2 dir=in}
T {TAP2} -75 374 0 0 0.15 0.15 {}
L 7 -100 400 -80 400 {}
B 5 -102.5 397.5 -97.5 402.5 {name=TAP1 dir=in}
T {TAP1} -75 394 0 0 0.15 0.15 {}
L 7 -100 420 -80 420 {}
B 5 -102.5 417.5 -97.5 422.5 {name=TAP0 dir=in}
T {TAP0} -75 414 0 0 0.15 0.15 {}
L 7 80 220 100 220 {}
B 5 97.5 217.5 102.5 222.5 {name=SK dir=out}
T {SK} 50 214 0 0 0.15 0.15 {}
T {@symname} -40 -45 0 0 0.2 0.2 {}
T {@name} -40 -65 0 0 0.2 0.2 {}
