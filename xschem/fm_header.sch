v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fm_header: row power headers and read-word-line driver} -400 -1000 0 0 0.3 0.3 {}
T {Ports: VDD VSS EN SEL RD VDDC VDDR RWL VDDRB. One per row; pfet_01v8 headers (fleckmap specification, section 3, block 2).} -400 -960 0 0 0.2 0.2 {}
T {Core header MC: VDDC = VDD while EN high (EN active high, inverted by MENP/MENN); VDDC floats at power-down.} -400 -940 0 0 0.2 0.2 {}
T {Read header MR1-MR4: VDDR = VDD while SEL high; MRD pulls VDDR to VSS while SEL low so no state carries to the next read (R7).} -400 -920 0 0 0.2 0.2 {}
T {RWL = SEL and RD (MA1-MA4 NAND, MDP/MDN inverter), at VDD levels.} -400 -900 0 0 0.2 0.2 {}
T {VDDRB = EN and not SEL (MBP1, MBP2, MBN1, MBN2, on VDD): the complement of VDDR that drives each cell's kick canceller MPD.} -400 -870 0 0 0.2 0.2 {}
T {Power-down (EN, SEL, RD low): the pfets off are MC, MR1-MR4 and MDP, all L >= 0.35; budgets at ff_hot 2.5 nA core, 3.75 nA read header per row.} -400 -880 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -800 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -760 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -720 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -300 -680 0 0 {name=p4 lab=SEL}
C {devices/ipin.sym} -300 -640 0 0 {name=p5 lab=RD}
C {devices/opin.sym} -300 -600 0 0 {name=p6 lab=VDDC}
C {devices/opin.sym} -300 -560 0 0 {name=p7 lab=VDDR}
C {devices/opin.sym} -300 -520 0 0 {name=p8 lab=RWL}
C {devices/opin.sym} -300 -480 0 0 {name=p9 lab=VDDRB}
C {sky130_fd_pr/pfet_01v8.sym} 100 -800 0 0 {name=MENP
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -770 2 0 {name=l1 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 80 -800 0 0 {name=l2 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 120 -830 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -800 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {MENP: EN inverter pull-up: drives one small gate; L 0.35 because pfet_01v8 at L 0.15 leaks about 20-50 nA/um at ff 70 C} 40 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -800 0 0 {name=MENN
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
C {devices/lab_pin.sym} 520 -830 2 0 {name=l5 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 480 -800 0 0 {name=l6 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 520 -770 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -800 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {MENN: EN inverter pull-down: minimum; nfet_01v8 off leaks about 30 pA/um at ff 70 C (power-down: EN low, this one off)} 440 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -800 0 0 {name=MC
L=2
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -770 2 0 {name=l9 sig_type=std_logic lab=VDDC}
C {devices/lab_pin.sym} 880 -800 0 0 {name=l10 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 920 -830 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -800 2 0 {name=l12 sig_type=std_logic lab=VDD}
T {MC: core header: load is femtoamps to picoamps (bench 16 x 1 nA gives about 1 mV); long L keeps off leakage in the pA range} 840 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -800 0 0 {name=MSP
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -770 2 0 {name=l13 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 1280 -800 0 0 {name=l14 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 1320 -830 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -800 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {MSP: SEL inverter pull-up: turns the read header off (about 60 fF of gate) in a few ns} 1240 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -800 0 0 {name=MSN
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -830 2 0 {name=l17 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 1680 -800 0 0 {name=l18 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 1720 -770 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -800 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {MSN: SEL inverter pull-down: turns the read header on in about 1 ns} 1640 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -540 0 0 {name=MR1
L=0.35
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -510 2 0 {name=l21 sig_type=std_logic lab=VDDR}
C {devices/lab_pin.sym} 80 -540 0 0 {name=l22 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 120 -570 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -540 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {MR1: read header, 1 of 4 (20 um total): about 9 uA/um per 100 mV at ss 0 C, so 48 uA droops about 30 mV; L 0.35 leaks pA/um at ff 70 C, L 0.15 would leak about 1 uA} 40 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -540 0 0 {name=MR2
L=0.35
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -510 2 0 {name=l25 sig_type=std_logic lab=VDDR}
C {devices/lab_pin.sym} 480 -540 0 0 {name=l26 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 520 -570 2 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -540 2 0 {name=l28 sig_type=std_logic lab=VDD}
T {MR2: read header, 2 of 4: see MR1; separate instances so each has its own mismatch draw} 440 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -540 0 0 {name=MR3
L=0.35
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -510 2 0 {name=l29 sig_type=std_logic lab=VDDR}
C {devices/lab_pin.sym} 880 -540 0 0 {name=l30 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 920 -570 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -540 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {MR3: read header, 3 of 4: see MR1} 840 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -540 0 0 {name=MR4
L=0.35
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -510 2 0 {name=l33 sig_type=std_logic lab=VDDR}
C {devices/lab_pin.sym} 1280 -540 0 0 {name=l34 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 1320 -570 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -540 2 0 {name=l36 sig_type=std_logic lab=VDD}
T {MR4: read header, 4 of 4: see MR1} 1240 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -540 0 0 {name=MRD
L=0.5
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
C {devices/lab_pin.sym} 1720 -570 2 0 {name=l37 sig_type=std_logic lab=VDDR}
C {devices/lab_pin.sym} 1680 -540 0 0 {name=l38 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 1720 -510 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -540 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {MRD: VDDR discharge while deselected (R7): tens of uA empty about 60 fF in ns; at power-down it is on with VDS 0} 1640 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -280 0 0 {name=MA1
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -250 2 0 {name=l41 sig_type=std_logic lab=RWLB}
C {devices/lab_pin.sym} 80 -280 0 0 {name=l42 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 120 -310 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -280 2 0 {name=l44 sig_type=std_logic lab=VDD}
T {MA1: NAND(SEL, RD) pull-up A: minimum, L 0.35 for leakage} 40 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -280 0 0 {name=MA2
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -250 2 0 {name=l45 sig_type=std_logic lab=RWLB}
C {devices/lab_pin.sym} 480 -280 0 0 {name=l46 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 520 -310 2 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -280 2 0 {name=l48 sig_type=std_logic lab=VDD}
T {MA2: NAND(SEL, RD) pull-up B: minimum, L 0.35 for leakage} 440 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -280 0 0 {name=MA3
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -310 2 0 {name=l49 sig_type=std_logic lab=RWLB}
C {devices/lab_pin.sym} 880 -280 0 0 {name=l50 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 920 -250 2 0 {name=l51 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 920 -280 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {MA3: NAND pull-down, SEL (top of stack): 2x width for the two-high stack} 840 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -280 0 0 {name=MA4
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -310 2 0 {name=l53 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1280 -280 0 0 {name=l54 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 1320 -250 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -280 2 0 {name=l56 sig_type=std_logic lab=VSS}
T {MA4: NAND pull-down, RD: 2x width for the two-high stack; the stack of two off devices leaks little at power-down} 1240 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -280 0 0 {name=MDP
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -250 2 0 {name=l57 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 1680 -280 0 0 {name=l58 sig_type=std_logic lab=RWLB}
C {devices/lab_pin.sym} 1720 -310 2 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 -280 2 0 {name=l60 sig_type=std_logic lab=VDD}
T {MDP: RWL driver pull-up: about 60 fF (16 access gates + 20 fF wire) in well under 1 ns; L 0.35 because it is the one pfet off at power-down} 1640 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -20 0 0 {name=MDN
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -50 2 0 {name=l61 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 80 -20 0 0 {name=l62 sig_type=std_logic lab=RWLB}
C {devices/lab_pin.sym} 120 10 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -20 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {MDN: RWL driver pull-down: holds RWL at VSS while deselected against coupling from BL} 40 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -20 0 0 {name=MBP1
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -50 2 0 {name=l100 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -20 0 0 {name=l101 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 520 10 2 0 {name=l102 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 520 -20 2 0 {name=l103 sig_type=std_logic lab=VDD}
T {MBP1: VDDRB pull-up, series with MBP2 (VDDRB = EN and not SEL, a NOR of SEL and ENB): W 2 charges the row's VDDRB (16 MPD channels and the wire, about 0.2 pF) in a few ns at ss 0 C; L 0.35 for leakage} 440 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -20 0 0 {name=MBP2
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -50 2 0 {name=l104 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 880 -20 0 0 {name=l105 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 920 10 2 0 {name=l106 sig_type=std_logic lab=VDDRB}
C {devices/lab_pin.sym} 920 -20 2 0 {name=l107 sig_type=std_logic lab=VDD}
T {MBP2: VDDRB pull-up, gate ENB: VDDRB stays at VSS while EN is low, so no MPD junction is forward biased when VDDC is off} 840 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -20 0 0 {name=MBN1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -50 2 0 {name=l108 sig_type=std_logic lab=VDDRB}
C {devices/lab_pin.sym} 1280 -20 0 0 {name=l109 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 1320 10 2 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -20 2 0 {name=l111 sig_type=std_logic lab=VSS}
T {MBN1: VDDRB pull-down while the row is read: empties VDDRB in a few ns, with VDDR's rise (only the final levels of both count for the charge on VX)} 1240 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -20 0 0 {name=MBN2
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
C {devices/lab_pin.sym} 1720 -50 2 0 {name=l112 sig_type=std_logic lab=VDDRB}
C {devices/lab_pin.sym} 1680 -20 0 0 {name=l113 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1720 10 2 0 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -20 2 0 {name=l115 sig_type=std_logic lab=VSS}
T {MBN2: VDDRB pull-down at power-down (EN low): minimum} 1640 30 0 0 0.15 0.15 {}
