v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fm_bitcell: fleckmap PUF bitcell, 4T subthreshold divider, long-channel inverter, read access} -400 -1000 0 0 0.3 0.3 {}
T {Ports: VDDC VDDR VSS RWL BL SK. Divider on VDDC (powered while EN): VDDC -> M3 -> A -> M1 -> VX -> M4 -> B -> M2 -> VSS (fleckmap specification, section 3, block 1).} -400 -960 0 0 0.2 0.2 {}
T {M3/M4: nfet_01v8_lvt at negative VGS, bodies at their sources in isolated p-wells (deep n-well at VDDC). M1/M2: pfet_01v8_lvt at zero VGS, each n-well at its own source (A, B), outside the deep n-well.} -400 -940 0 0 0.2 0.2 {}
T {SK (the skew DAC's output, at VSS in normal reads) drives M4's gate; M3's gate is VX. M1 and M2 are drawn alike and oriented alike: no systematic skew between the halves.} -400 -920 0 0 0.2 0.2 {}
T {Inverter MP/MN on VDDR (0 V unless the row is read; MP's n-well at VDDC), input VX, output Y; MA passes Y to the precharged BL while RWL is high: BL falls when VX is high.} -400 -900 0 0 0.2 0.2 {}
T {Well diodes, estimated from a plausible drawn cell of about 6 x 8 um: each pfet n-well about 2.2 x 2.4 um (5.3 um2, 9.2 um); the deep n-well about 5.0 x 6.0 um (30 um2, 22 um), at VDDC.} -400 -880 0 0 0.2 0.2 {}
T {The p-well/deep n-well junctions of M3 and M4 (DW3, DW4): fm_pw2dn, the kit's pw2dn with its anode series resistance set to zero (build/models/fm_junctions.spice, made by `make models`): the kit's 900e-12 ohm um2 on a femtoamp node gave a false DC point. Each isolated p-well is drawn around one nfet_01v8_lvt W 0.6 L 0.15 with its body tap: about 2.2 x 2.4 um (5.3 um2, 9.2 um).} -400 -860 0 0 0.2 0.2 {}
T {Open (R14): the row's power-up still kicks VX by about 13 mV at SK at tt (budget 1 mV). A per-cell complement of VDDR on VDDC with a dummy of MP cancelled it in the cell bench (0.5 mV at tt, 1.07 at ss_cold) but drew crowbar current through the row's core header and stalled the macro's transient; the complement belongs once per row in fm_header (signoff/pending).} -400 -840 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -800 0 0 {name=p1 lab=VDDC}
C {devices/iopin.sym} -300 -760 0 0 {name=p2 lab=VDDR}
C {devices/iopin.sym} -300 -720 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -300 -680 0 0 {name=p4 lab=RWL}
C {devices/iopin.sym} -300 -640 0 0 {name=p5 lab=BL}
C {devices/ipin.sym} -300 -600 0 0 {name=p6 lab=SK}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -800 0 0 {name=M3
L=0.15
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -830 2 0 {name=l1 sig_type=std_logic lab=VDDC}
C {devices/lab_pin.sym} 80 -800 0 0 {name=l2 sig_type=std_logic lab=VX}
C {devices/lab_pin.sym} 120 -770 2 0 {name=l3 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 120 -800 2 0 {name=l4 sig_type=std_logic lab=A}
T {M3: nfet_01v8_lvt W 0.6 L 0.15: minimum L for the most DIBL, which alone makes each half's current rise with its voltage (monostable divider); W 0.6 sets the offset sigma at SK (its Vt mismatch is referred 1:1 to SK; W 1 gave 18.4 mV, under the 20 mV floor); lvt for the divider current (wake-up)} 40 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -800 0 0 {name=M1
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -830 2 0 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 680 -800 0 0 {name=l6 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 720 -770 2 0 {name=l7 sig_type=std_logic lab=VX}
C {devices/lab_pin.sym} 720 -800 2 0 {name=l8 sig_type=std_logic lab=A}
T {M1: pfet_01v8_lvt minimum W 0.42, minimum L 0.35 (small area, large Vt sigma); zero VGS; n-well tied to its source A, not VDDC: with the well at VDDC the reverse body bias makes the half's current fall with its voltage and the cell latches (bistable at sf and ss 0 C)} 640 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -800 0 0 {name=M4
L=0.15
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -830 2 0 {name=l9 sig_type=std_logic lab=VX}
C {devices/lab_pin.sym} 1280 -800 0 0 {name=l10 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 1320 -770 2 0 {name=l11 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1320 -800 2 0 {name=l12 sig_type=std_logic lab=B}
T {M4: the mirror of M3 (same W, L, orientation); gate at SK, the skew point} 1240 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -800 0 0 {name=M2
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -830 2 0 {name=l13 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1880 -800 0 0 {name=l14 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1920 -770 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 -800 2 0 {name=l16 sig_type=std_logic lab=B}
T {M2: the mirror of M1 (same W, L, orientation); n-well at its source B} 1840 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -450 0 0 {name=MP
L=2
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -480 2 0 {name=l17 sig_type=std_logic lab=VDDR}
C {devices/lab_pin.sym} 80 -450 0 0 {name=l18 sig_type=std_logic lab=VX}
C {devices/lab_pin.sym} 120 -420 2 0 {name=l19 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 120 -450 2 0 {name=l20 sig_type=std_logic lab=VDDC}
T {MP: pfet_01v8_lvt W 1 L 2 against MN: trip near VDDR/2 (pfet_01v8 cannot reach it, its trip stays below 0.78 V at tt); L 2 keeps the crowbar near 3 uA; n-well at VDDC, not VDDR: a well that rises with VDDR kicks VX through the whole gate area (46 mV at SK at tt, 13-14 mV with the well at VDDC)} 40 -400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -450 0 0 {name=MN
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -480 2 0 {name=l21 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 680 -450 0 0 {name=l22 sig_type=std_logic lab=VX}
C {devices/lab_pin.sym} 720 -420 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -450 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {MN: nfet_01v8 W 0.42 L 2: long channel, crowbar about 2.5-3 uA at mid-rail at tt (fleckmap specification, section 3); pulls BL down through MA when VX is high} 640 -400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -450 0 0 {name=MA
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -480 2 0 {name=l25 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 1280 -450 0 0 {name=l26 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 1320 -420 2 0 {name=l27 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1320 -450 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {MA: access nfet_01v8 W 0.42 L 0.15: in series with MN (L 2), which limits the BL discharge anyway; the minimum keeps 15 unselected cells' leakage and BL junction load small} 1240 -400 0 0 0.15 0.15 {}
C {sky130_fd_pr/diode.sym} 100 -100 0 0 {name=DW1
model=model__parasitic__diode_ps2dn
area=5.3
perim=9.2
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -70 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 -130 0 0 {name=l30 sig_type=std_logic lab=A}
T {DW1: M1's n-well (at A) against the substrate; ps2dn stands in for ps2nw, which the kit's combined models lack (ps2dn leaks more: conservative)} 40 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/diode.sym} 700 -100 0 0 {name=DW2
model=model__parasitic__diode_ps2dn
area=5.3
perim=9.2
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -70 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 -130 0 0 {name=l32 sig_type=std_logic lab=B}
T {DW2: M2's n-well (at B) against the substrate; ps2dn for ps2nw, as DW1} 640 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/diode.sym} 1300 -100 0 0 {name=DWD
model=model__parasitic__diode_ps2dn
area=30
perim=22
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -70 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 -130 0 0 {name=l34 sig_type=std_logic lab=VDDC}
T {DWD: the deep n-well (VDDC) against the substrate; loads only VDDC} 1240 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/diode.sym} 1900 -100 0 0 {name=DW3
model=fm_pw2dn
area=5.3
perim=9.2
spiceprefix=X
format="@spiceprefix@name @pinlist @model area=@area perim=@perim"
}
C {devices/lab_pin.sym} 1900 -70 0 0 {name=l35 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1900 -130 0 0 {name=l36 sig_type=std_logic lab=VDDC}
T {DW3: M3's isolated p-well (at A) against the deep n-well (VDDC); about 2.2 x 2.4 um around M3 and its tap (5.3 um2, 9.2 um); reverse biased by VDDC - V(A); its leakage flows from VDDC into A, in parallel with M3} 1840 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/diode.sym} 2500 -100 0 0 {name=DW4
model=fm_pw2dn
area=5.3
perim=9.2
spiceprefix=X
format="@spiceprefix@name @pinlist @model area=@area perim=@perim"
}
C {devices/lab_pin.sym} 2500 -70 0 0 {name=l37 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2500 -130 0 0 {name=l38 sig_type=std_logic lab=VDDC}
T {DW4: M4's isolated p-well (at B) against the deep n-well (VDDC); drawn as DW3 (same area, perimeter and orientation), so the two halves see the same well leakage per volt} 2440 -50 0 0 0.15 0.15 {}
