v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fm_column: bitline precharge and STB latch} -400 -1000 0 0 0.3 0.3 {}
T {Ports: VDD VSS BL PRE_N STB Q. One per column (fleckmap specification, section 3, block 3).} -400 -960 0 0 0.2 0.2 {}
T {MPC precharges BL to VDD while PRE_N is low. The latch is a master-slave pair clocked by STB (C2MOS stages):} -400 -940 0 0 0.2 0.2 {}
T {while STB is low the master follows BL through MIP1/MIN1; at STB's rising edge the master loop closes and} -400 -920 0 0 0.2 0.2 {}
T {regenerates to a full level from BL's level; the slave passes it to Q while STB is high and holds it while STB is low.} -400 -900 0 0 0.2 0.2 {}
T {Q = BL's level (1 = BL above the threshold). The threshold is the master input's trip point, near VDD/2.} -400 -880 0 0 0.2 0.2 {}
T {Every pfet that can be off at power-down has L >= 0.35 (pfet_01v8 at L 0.15 leaks tens of nA/um at ff 70 C).} -400 -860 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -800 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -760 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -720 0 0 {name=p3 lab=BL}
C {devices/ipin.sym} -300 -680 0 0 {name=p4 lab=PRE_N}
C {devices/ipin.sym} -300 -640 0 0 {name=p5 lab=STB}
C {devices/opin.sym} -300 -600 0 0 {name=p6 lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 100 -800 0 0 {name=MPC
L=0.35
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
C {devices/lab_pin.sym} 120 -770 2 0 {name=l1 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 80 -800 0 0 {name=l2 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 120 -830 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -800 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {MPC: BL precharge: about 50 fF to VDD in a few ns at ss 0 C; L 0.35 so that it leaks pA, not nA, into a low BL during the read} 40 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -800 0 0 {name=MKP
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
C {devices/lab_pin.sym} 520 -770 2 0 {name=l5 sig_type=std_logic lab=STBN}
C {devices/lab_pin.sym} 480 -800 0 0 {name=l6 sig_type=std_logic lab=STB}
C {devices/lab_pin.sym} 520 -830 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -800 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {MKP: STB inverter pull-up: minimum, L 0.35 for leakage} 440 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -800 0 0 {name=MKN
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
C {devices/lab_pin.sym} 920 -830 2 0 {name=l9 sig_type=std_logic lab=STBN}
C {devices/lab_pin.sym} 880 -800 0 0 {name=l10 sig_type=std_logic lab=STB}
C {devices/lab_pin.sym} 920 -770 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -800 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {MKN: STB inverter pull-down: minimum} 840 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -800 0 0 {name=MIP1
L=0.35
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -770 2 0 {name=l13 sig_type=std_logic lab=MA}
C {devices/lab_pin.sym} 1280 -800 0 0 {name=l14 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 1320 -830 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -800 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {MIP1: master input pfet (BL): strong pfet against a weak long nfet (MIN1) puts the BL threshold at 0.44-0.54 VDD over the corners (0.48 at tt); both near threshold at mid-rail, so the crowbar stays about 1 uA} 1240 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -800 0 0 {name=MIP2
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
C {devices/lab_pin.sym} 1720 -770 2 0 {name=l17 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1680 -800 0 0 {name=l18 sig_type=std_logic lab=STB}
C {devices/lab_pin.sym} 1720 -830 2 0 {name=l19 sig_type=std_logic lab=MA}
C {devices/lab_pin.sym} 1720 -800 2 0 {name=l20 sig_type=std_logic lab=VDD}
T {MIP2: master input clock pfet: on while STB low (master follows BL)} 1640 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -540 0 0 {name=MIN2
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
C {devices/lab_pin.sym} 120 -570 2 0 {name=l21 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 80 -540 0 0 {name=l22 sig_type=std_logic lab=STBN}
C {devices/lab_pin.sym} 120 -510 2 0 {name=l23 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 120 -540 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {MIN2: master input clock nfet: on while STB low} 40 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -540 0 0 {name=MIN1
L=4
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
C {devices/lab_pin.sym} 520 -570 2 0 {name=l25 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 480 -540 0 0 {name=l26 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 520 -510 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -540 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {MIN1: master input nfet (BL): W 0.42 L 4, weak and long so the threshold rises toward VDD/2 (at L 1 it sat at 0.65 V); 1.7 um2 of gate for matching} 440 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -540 0 0 {name=MXP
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
C {devices/lab_pin.sym} 920 -510 2 0 {name=l29 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 880 -540 0 0 {name=l30 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 920 -570 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -540 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {MXP: master forward inverter X to Y, pull-up} 840 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -540 0 0 {name=MXN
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
C {devices/lab_pin.sym} 1320 -570 2 0 {name=l33 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1280 -540 0 0 {name=l34 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1320 -510 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -540 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {MXN: master forward inverter X to Y, pull-down} 1240 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -540 0 0 {name=MFP1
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
C {devices/lab_pin.sym} 1720 -510 2 0 {name=l37 sig_type=std_logic lab=MC}
C {devices/lab_pin.sym} 1680 -540 0 0 {name=l38 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1720 -570 2 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 -540 2 0 {name=l40 sig_type=std_logic lab=VDD}
T {MFP1: master feedback pfet (Y): closes the master loop while STB high, so it regenerates from BL's level at the rising edge} 1640 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -280 0 0 {name=MFP2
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
C {devices/lab_pin.sym} 120 -250 2 0 {name=l41 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 80 -280 0 0 {name=l42 sig_type=std_logic lab=STBN}
C {devices/lab_pin.sym} 120 -310 2 0 {name=l43 sig_type=std_logic lab=MC}
C {devices/lab_pin.sym} 120 -280 2 0 {name=l44 sig_type=std_logic lab=VDD}
T {MFP2: master feedback clock pfet: on while STB high} 40 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -280 0 0 {name=MFN2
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
C {devices/lab_pin.sym} 520 -310 2 0 {name=l45 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 480 -280 0 0 {name=l46 sig_type=std_logic lab=STB}
C {devices/lab_pin.sym} 520 -250 2 0 {name=l47 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 520 -280 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {MFN2: master feedback clock nfet: on while STB high} 440 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -280 0 0 {name=MFN1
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
C {devices/lab_pin.sym} 920 -310 2 0 {name=l49 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 880 -280 0 0 {name=l50 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 920 -250 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -280 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {MFN1: master feedback nfet (Y)} 840 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -280 0 0 {name=MSP1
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
C {devices/lab_pin.sym} 1320 -250 2 0 {name=l53 sig_type=std_logic lab=ME}
C {devices/lab_pin.sym} 1280 -280 0 0 {name=l54 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1320 -310 2 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -280 2 0 {name=l56 sig_type=std_logic lab=VDD}
T {MSP1: slave input pfet (Y): the slave passes the master's decision to Q while STB high} 1240 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -280 0 0 {name=MSP2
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
C {devices/lab_pin.sym} 1720 -250 2 0 {name=l57 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1680 -280 0 0 {name=l58 sig_type=std_logic lab=STBN}
C {devices/lab_pin.sym} 1720 -310 2 0 {name=l59 sig_type=std_logic lab=ME}
C {devices/lab_pin.sym} 1720 -280 2 0 {name=l60 sig_type=std_logic lab=VDD}
T {MSP2: slave input clock pfet: on while STB high} 1640 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -20 0 0 {name=MSN2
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
C {devices/lab_pin.sym} 120 -50 2 0 {name=l61 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 80 -20 0 0 {name=l62 sig_type=std_logic lab=STB}
C {devices/lab_pin.sym} 120 10 2 0 {name=l63 sig_type=std_logic lab=MF}
C {devices/lab_pin.sym} 120 -20 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {MSN2: slave input clock nfet: on while STB high} 40 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -20 0 0 {name=MSN1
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
C {devices/lab_pin.sym} 520 -50 2 0 {name=l65 sig_type=std_logic lab=MF}
C {devices/lab_pin.sym} 480 -20 0 0 {name=l66 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 520 10 2 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -20 2 0 {name=l68 sig_type=std_logic lab=VSS}
T {MSN1: slave input nfet (Y)} 440 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -20 0 0 {name=MQP
L=0.35
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 10 2 0 {name=l69 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 880 -20 0 0 {name=l70 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 920 -50 2 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -20 2 0 {name=l72 sig_type=std_logic lab=VDD}
T {MQP: Q driver pull-up: full-level Q into the controller's bridge and wire} 840 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -20 0 0 {name=MQN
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
C {devices/lab_pin.sym} 1320 -50 2 0 {name=l73 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1280 -20 0 0 {name=l74 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1320 10 2 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -20 2 0 {name=l76 sig_type=std_logic lab=VSS}
T {MQN: Q driver pull-down} 1240 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -20 0 0 {name=MHP1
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
C {devices/lab_pin.sym} 1720 10 2 0 {name=l77 sig_type=std_logic lab=MG}
C {devices/lab_pin.sym} 1680 -20 0 0 {name=l78 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1720 -50 2 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 -20 2 0 {name=l80 sig_type=std_logic lab=VDD}
T {MHP1: slave feedback pfet (Q): holds Q while STB low, through precharge and power-down} 1640 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 240 0 0 {name=MHP2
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
C {devices/lab_pin.sym} 120 270 2 0 {name=l81 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 80 240 0 0 {name=l82 sig_type=std_logic lab=STB}
C {devices/lab_pin.sym} 120 210 2 0 {name=l83 sig_type=std_logic lab=MG}
C {devices/lab_pin.sym} 120 240 2 0 {name=l84 sig_type=std_logic lab=VDD}
T {MHP2: slave feedback clock pfet: on while STB low} 40 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 240 0 0 {name=MHN2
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
C {devices/lab_pin.sym} 520 210 2 0 {name=l85 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 480 240 0 0 {name=l86 sig_type=std_logic lab=STBN}
C {devices/lab_pin.sym} 520 270 2 0 {name=l87 sig_type=std_logic lab=MH}
C {devices/lab_pin.sym} 520 240 2 0 {name=l88 sig_type=std_logic lab=VSS}
T {MHN2: slave feedback clock nfet: on while STB low} 440 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 240 0 0 {name=MHN1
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
C {devices/lab_pin.sym} 920 210 2 0 {name=l89 sig_type=std_logic lab=MH}
C {devices/lab_pin.sym} 880 240 0 0 {name=l90 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 920 270 2 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 240 2 0 {name=l92 sig_type=std_logic lab=VSS}
T {MHN1: slave feedback nfet (Q)} 840 290 0 0 0.15 0.15 {}
