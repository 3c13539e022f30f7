v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -1160 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -1120 0 0 {name=p3 lab=VRP}
C {devices/iopin.sym} -400 -1080 0 0 {name=p4 lab=VRN}
C {devices/ipin.sym} -400 -1040 0 0 {name=p5 lab=DEN}
C {devices/ipin.sym} -400 -1000 0 0 {name=p6 lab=TAP16}
C {devices/ipin.sym} -400 -960 0 0 {name=p7 lab=TAP15}
C {devices/ipin.sym} -400 -920 0 0 {name=p8 lab=TAP14}
C {devices/ipin.sym} -400 -880 0 0 {name=p9 lab=TAP13}
C {devices/ipin.sym} -400 -840 0 0 {name=p10 lab=TAP12}
C {devices/ipin.sym} -400 -800 0 0 {name=p11 lab=TAP11}
C {devices/ipin.sym} -400 -760 0 0 {name=p12 lab=TAP10}
C {devices/ipin.sym} -400 -720 0 0 {name=p13 lab=TAP9}
C {devices/ipin.sym} -400 -680 0 0 {name=p14 lab=TAP8}
C {devices/ipin.sym} -400 -640 0 0 {name=p15 lab=TAP7}
C {devices/ipin.sym} -400 -600 0 0 {name=p16 lab=TAP6}
C {devices/ipin.sym} -400 -560 0 0 {name=p17 lab=TAP5}
C {devices/ipin.sym} -400 -520 0 0 {name=p18 lab=TAP4}
C {devices/ipin.sym} -400 -480 0 0 {name=p19 lab=TAP3}
C {devices/ipin.sym} -400 -440 0 0 {name=p20 lab=TAP2}
C {devices/ipin.sym} -400 -400 0 0 {name=p21 lab=TAP1}
C {devices/ipin.sym} -400 -360 0 0 {name=p22 lab=TAP0}
C {devices/opin.sym} -400 -320 0 0 {name=p23 lab=SK}
T {fm_dac: res_high_po skew DAC. 16 segments of 1 mV (TAP16 = +8 mV ... TAP8 = VSS ... TAP0 = -8 mV);} -400 -1500 0 0 0.4 0.4 {}
T {each half: 0.5 V across (end resistor + switch + 8 segments) = 500 segments, so the step is 0.5 V / 500 = 1 mV by ratio.} -400 -1460 0 0 0.3 0.3 {}
T {Every resistor is W=1.41 um, so the ratio is set by lengths alone (no width bias between end and segment).} -400 -1430 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 120 -400 0 0 {name=RS1
W=1.41
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 -430 2 0 {name=l28 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 120 -370 2 0 {name=l29 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 100 -400 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 -400 0 0 {name=RS2
W=1.41
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 -430 2 0 {name=l32 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 240 -370 2 0 {name=l33 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 360 -400 0 0 {name=RS3
W=1.41
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 -430 2 0 {name=l36 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 360 -370 2 0 {name=l37 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 340 -400 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 -400 0 0 {name=RS4
W=1.41
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 -430 2 0 {name=l40 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 480 -370 2 0 {name=l41 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 460 -400 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -400 0 0 {name=RS5
W=1.41
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -430 2 0 {name=l44 sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} 600 -370 2 0 {name=l45 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 -400 0 0 {name=RS6
W=1.41
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 -430 2 0 {name=l48 sig_type=std_logic lab=T6}
C {devices/lab_pin.sym} 720 -370 2 0 {name=l49 sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} 700 -400 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 -400 0 0 {name=RS7
W=1.41
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 -430 2 0 {name=l52 sig_type=std_logic lab=T7}
C {devices/lab_pin.sym} 840 -370 2 0 {name=l53 sig_type=std_logic lab=T6}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 -400 0 0 {name=RS8
W=1.41
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 -430 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 -370 2 0 {name=l57 sig_type=std_logic lab=T7}
C {devices/lab_pin.sym} 940 -400 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1080 -400 0 0 {name=RS9
W=1.41
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 -430 2 0 {name=l60 sig_type=std_logic lab=T9}
C {devices/lab_pin.sym} 1080 -370 2 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 -400 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 -400 0 0 {name=RS10
W=1.41
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -430 2 0 {name=l64 sig_type=std_logic lab=T10}
C {devices/lab_pin.sym} 1200 -370 2 0 {name=l65 sig_type=std_logic lab=T9}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1320 -400 0 0 {name=RS11
W=1.41
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1320 -430 2 0 {name=l68 sig_type=std_logic lab=T11}
C {devices/lab_pin.sym} 1320 -370 2 0 {name=l69 sig_type=std_logic lab=T10}
C {devices/lab_pin.sym} 1300 -400 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1440 -400 0 0 {name=RS12
W=1.41
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 -430 2 0 {name=l72 sig_type=std_logic lab=T12}
C {devices/lab_pin.sym} 1440 -370 2 0 {name=l73 sig_type=std_logic lab=T11}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1560 -400 0 0 {name=RS13
W=1.41
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 -430 2 0 {name=l76 sig_type=std_logic lab=T13}
C {devices/lab_pin.sym} 1560 -370 2 0 {name=l77 sig_type=std_logic lab=T12}
C {devices/lab_pin.sym} 1540 -400 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 -400 0 0 {name=RS14
W=1.41
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 -430 2 0 {name=l80 sig_type=std_logic lab=T14}
C {devices/lab_pin.sym} 1680 -370 2 0 {name=l81 sig_type=std_logic lab=T13}
C {devices/lab_pin.sym} 1660 -400 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 -400 0 0 {name=RS15
W=1.41
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -430 2 0 {name=l84 sig_type=std_logic lab=T15}
C {devices/lab_pin.sym} 1800 -370 2 0 {name=l85 sig_type=std_logic lab=T14}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1920 -400 0 0 {name=RS16
W=1.41
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1920 -430 2 0 {name=l88 sig_type=std_logic lab=T16}
C {devices/lab_pin.sym} 1920 -370 2 0 {name=l89 sig_type=std_logic lab=T15}
C {devices/lab_pin.sym} 1900 -400 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {RS1..RS16: W=1.41 L=8 (about 2.08 kOhm): area 11.3 um2 keeps the body mismatch (0.0355/sqrt(WL)) near 1%,} 0 -520 0 0 0.25 0.25 {}
T {so each step stays well inside 1 mV +-5% and the INL far inside 0.2 mV; 2 kOhm taps settle 2 pF in well under 1 us.} 0 -490 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -800 0 0 {name=RP1
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -830 2 0 {name=l94 sig_type=std_logic lab=VRP}
C {devices/lab_pin.sym} 0 -770 2 0 {name=l95 sig_type=std_logic lab=EP1}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 -800 0 0 {name=RP2
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 -830 2 0 {name=l98 sig_type=std_logic lab=EP1}
C {devices/lab_pin.sym} 120 -770 2 0 {name=l99 sig_type=std_logic lab=EP2}
C {devices/lab_pin.sym} 100 -800 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 -800 0 0 {name=RP3
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 -830 2 0 {name=l102 sig_type=std_logic lab=EP2}
C {devices/lab_pin.sym} 240 -770 2 0 {name=l103 sig_type=std_logic lab=EP3}
C {devices/lab_pin.sym} 220 -800 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 360 -800 0 0 {name=RP4
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 -830 2 0 {name=l106 sig_type=std_logic lab=EP3}
C {devices/lab_pin.sym} 360 -770 2 0 {name=l107 sig_type=std_logic lab=EP4}
C {devices/lab_pin.sym} 340 -800 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 -800 0 0 {name=RP5
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 -830 2 0 {name=l110 sig_type=std_logic lab=EP4}
C {devices/lab_pin.sym} 480 -770 2 0 {name=l111 sig_type=std_logic lab=EP5}
C {devices/lab_pin.sym} 460 -800 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -800 0 0 {name=RP6
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -830 2 0 {name=l114 sig_type=std_logic lab=EP5}
C {devices/lab_pin.sym} 600 -770 2 0 {name=l115 sig_type=std_logic lab=EP6}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 -800 0 0 {name=RP7
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 -830 2 0 {name=l118 sig_type=std_logic lab=EP6}
C {devices/lab_pin.sym} 720 -770 2 0 {name=l119 sig_type=std_logic lab=EP7}
C {devices/lab_pin.sym} 700 -800 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 -800 0 0 {name=RP8
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 -830 2 0 {name=l122 sig_type=std_logic lab=EP7}
C {devices/lab_pin.sym} 840 -770 2 0 {name=l123 sig_type=std_logic lab=EP8}
C {devices/lab_pin.sym} 820 -800 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 -800 0 0 {name=RP9
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 -830 2 0 {name=l126 sig_type=std_logic lab=EP8}
C {devices/lab_pin.sym} 960 -770 2 0 {name=l127 sig_type=std_logic lab=EP9}
C {devices/lab_pin.sym} 940 -800 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1080 -800 0 0 {name=RP10
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 -830 2 0 {name=l130 sig_type=std_logic lab=EP9}
C {devices/lab_pin.sym} 1080 -770 2 0 {name=l131 sig_type=std_logic lab=EP10}
C {devices/lab_pin.sym} 1060 -800 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 -800 0 0 {name=RP11
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -830 2 0 {name=l134 sig_type=std_logic lab=EP10}
C {devices/lab_pin.sym} 1200 -770 2 0 {name=l135 sig_type=std_logic lab=EP11}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1320 -800 0 0 {name=RP12
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1320 -830 2 0 {name=l138 sig_type=std_logic lab=EP11}
C {devices/lab_pin.sym} 1320 -770 2 0 {name=l139 sig_type=std_logic lab=EP12}
C {devices/lab_pin.sym} 1300 -800 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1440 -800 0 0 {name=RP13
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 -830 2 0 {name=l142 sig_type=std_logic lab=EP12}
C {devices/lab_pin.sym} 1440 -770 2 0 {name=l143 sig_type=std_logic lab=EP13}
C {devices/lab_pin.sym} 1420 -800 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1560 -800 0 0 {name=RP14
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 -830 2 0 {name=l146 sig_type=std_logic lab=EP13}
C {devices/lab_pin.sym} 1560 -770 2 0 {name=l147 sig_type=std_logic lab=EP14}
C {devices/lab_pin.sym} 1540 -800 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 -800 0 0 {name=RP15
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 -830 2 0 {name=l150 sig_type=std_logic lab=EP14}
C {devices/lab_pin.sym} 1680 -770 2 0 {name=l151 sig_type=std_logic lab=EP15}
C {devices/lab_pin.sym} 1660 -800 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 -800 0 0 {name=RP16
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -830 2 0 {name=l154 sig_type=std_logic lab=EP15}
C {devices/lab_pin.sym} 1800 -770 2 0 {name=l155 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 1780 -800 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -650 0 0 {name=RN1
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -680 2 0 {name=l158 sig_type=std_logic lab=NN}
C {devices/lab_pin.sym} 0 -620 2 0 {name=l159 sig_type=std_logic lab=EN1}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 -650 0 0 {name=RN2
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 -680 2 0 {name=l162 sig_type=std_logic lab=EN1}
C {devices/lab_pin.sym} 120 -620 2 0 {name=l163 sig_type=std_logic lab=EN2}
C {devices/lab_pin.sym} 100 -650 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 -650 0 0 {name=RN3
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 -680 2 0 {name=l166 sig_type=std_logic lab=EN2}
C {devices/lab_pin.sym} 240 -620 2 0 {name=l167 sig_type=std_logic lab=EN3}
C {devices/lab_pin.sym} 220 -650 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 360 -650 0 0 {name=RN4
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 -680 2 0 {name=l170 sig_type=std_logic lab=EN3}
C {devices/lab_pin.sym} 360 -620 2 0 {name=l171 sig_type=std_logic lab=EN4}
C {devices/lab_pin.sym} 340 -650 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 -650 0 0 {name=RN5
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 -680 2 0 {name=l174 sig_type=std_logic lab=EN4}
C {devices/lab_pin.sym} 480 -620 2 0 {name=l175 sig_type=std_logic lab=EN5}
C {devices/lab_pin.sym} 460 -650 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -650 0 0 {name=RN6
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -680 2 0 {name=l178 sig_type=std_logic lab=EN5}
C {devices/lab_pin.sym} 600 -620 2 0 {name=l179 sig_type=std_logic lab=EN6}
C {devices/lab_pin.sym} 580 -650 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 -650 0 0 {name=RN7
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 -680 2 0 {name=l182 sig_type=std_logic lab=EN6}
C {devices/lab_pin.sym} 720 -620 2 0 {name=l183 sig_type=std_logic lab=EN7}
C {devices/lab_pin.sym} 700 -650 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 -650 0 0 {name=RN8
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 -680 2 0 {name=l186 sig_type=std_logic lab=EN7}
C {devices/lab_pin.sym} 840 -620 2 0 {name=l187 sig_type=std_logic lab=EN8}
C {devices/lab_pin.sym} 820 -650 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 -650 0 0 {name=RN9
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 -680 2 0 {name=l190 sig_type=std_logic lab=EN8}
C {devices/lab_pin.sym} 960 -620 2 0 {name=l191 sig_type=std_logic lab=EN9}
C {devices/lab_pin.sym} 940 -650 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1080 -650 0 0 {name=RN10
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 -680 2 0 {name=l194 sig_type=std_logic lab=EN9}
C {devices/lab_pin.sym} 1080 -620 2 0 {name=l195 sig_type=std_logic lab=EN10}
C {devices/lab_pin.sym} 1060 -650 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 -650 0 0 {name=RN11
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -680 2 0 {name=l198 sig_type=std_logic lab=EN10}
C {devices/lab_pin.sym} 1200 -620 2 0 {name=l199 sig_type=std_logic lab=EN11}
C {devices/lab_pin.sym} 1180 -650 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1320 -650 0 0 {name=RN12
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1320 -680 2 0 {name=l202 sig_type=std_logic lab=EN11}
C {devices/lab_pin.sym} 1320 -620 2 0 {name=l203 sig_type=std_logic lab=EN12}
C {devices/lab_pin.sym} 1300 -650 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1440 -650 0 0 {name=RN13
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 -680 2 0 {name=l206 sig_type=std_logic lab=EN12}
C {devices/lab_pin.sym} 1440 -620 2 0 {name=l207 sig_type=std_logic lab=EN13}
C {devices/lab_pin.sym} 1420 -650 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1560 -650 0 0 {name=RN14
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 -680 2 0 {name=l210 sig_type=std_logic lab=EN13}
C {devices/lab_pin.sym} 1560 -620 2 0 {name=l211 sig_type=std_logic lab=EN14}
C {devices/lab_pin.sym} 1540 -650 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 -650 0 0 {name=RN15
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 -680 2 0 {name=l214 sig_type=std_logic lab=EN14}
C {devices/lab_pin.sym} 1680 -620 2 0 {name=l215 sig_type=std_logic lab=EN15}
C {devices/lab_pin.sym} 1660 -650 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 -650 0 0 {name=RN16
W=1.41
L=281.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -680 2 0 {name=l218 sig_type=std_logic lab=EN15}
C {devices/lab_pin.sym} 1800 -620 2 0 {name=l219 sig_type=std_logic lab=VRN}
C {devices/lab_pin.sym} 1780 -650 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {RP1..RP16, RN1..RN16: W=1.41 L=281.55 each, 16 pieces a side (about 1.02 MOhm a side, with the switch 492 segments):} 0 -920 0 0 0.25 0.25 {}
T {same width as the segments; the length sets the ratio (L tuned in simulation at tt, 27 C, heads included).} 0 -890 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -800 0 0 {name=MSWP
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 -830 2 0 {name=l224 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 2220 -770 2 0 {name=l225 sig_type=std_logic lab=T16}
C {devices/lab_pin.sym} 2180 -800 0 0 {name=l226 sig_type=std_logic lab=DEN}
C {devices/lab_pin.sym} 2220 -800 2 0 {name=l227 sig_type=std_logic lab=VSS}
T {MSWP: W=2 L=0.5, on at VGS=VDD (about 0.7 kOhm, 0.07% of the end); off: VGS=0, VDS=0.5 V; body at VSS,} 2150 -900 0 0 0.25 0.25 {}
T {its junctions sit at 0 to +0.5 V (reverse). L=0.5 cuts its off leakage at ff_hot.} 2150 -870 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -600 0 0 {name=MSWN
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 -630 2 0 {name=l231 sig_type=std_logic lab=NN}
C {devices/lab_pin.sym} 2220 -570 2 0 {name=l232 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 2180 -600 0 0 {name=l233 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 2220 -600 2 0 {name=l234 sig_type=std_logic lab=VRN}
T {MSWN: W=2 L=0.5 in an isolated p-well (deep n-well at VDD) whose body is VRN: NN sits at VRN when off,} 2150 -700 0 0 0.25 0.25 {}
T {so a body at VSS would forward-bias its drain by 0.5 V. Gate GN swings VRN (off) to VDD (on): channel within 8 mV} 2150 -670 0 0 0.25 0.25 {}
T {of VSS when on, so no oxide sees more than VDD; well to deep n-well is reverse-biased by VDD-VRN.} 2150 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -300 0 0 {name=MINP
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 -270 2 0 {name=l239 sig_type=std_logic lab=DENB}
C {devices/lab_pin.sym} 2220 -330 2 0 {name=l240 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l241 sig_type=std_logic lab=DEN}
C {devices/lab_pin.sym} 2220 -300 2 0 {name=l242 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -200 0 0 {name=MINN
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 -230 2 0 {name=l244 sig_type=std_logic lab=DENB}
C {devices/lab_pin.sym} 2220 -170 2 0 {name=l245 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l246 sig_type=std_logic lab=DEN}
C {devices/lab_pin.sym} 2220 -200 2 0 {name=l247 sig_type=std_logic lab=VSS}
T {MINP/MINN: inverter DEN -> DENB, W=0.42 L=0.5 (minimum width, long L for low leakage at ff_hot).} 2150 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -300 0 0 {name=MPU
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2520 -270 2 0 {name=l250 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 2520 -330 2 0 {name=l251 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l252 sig_type=std_logic lab=DENB}
C {devices/lab_pin.sym} 2520 -300 2 0 {name=l253 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -150 0 0 {name=MPC
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2520 -120 2 0 {name=l255 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 2520 -180 2 0 {name=l256 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 2480 -150 0 0 {name=l257 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 -150 2 0 {name=l258 sig_type=std_logic lab=VDD}
T {MPU + MPC: pull GN to VDD while DEN is high; MPC (gate at VSS) is a cascode so no PMOS sees VDD-VRN across} 2450 -50 0 0 0.25 0.25 {}
T {its oxide when GN sits at VRN. W=1 L=0.5: about 50 kOhm for the pair against RGN's 2 MOhm, so GN sits within 2-3% of VDD.} 2450 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2800 -300 0 0 {name=RGN
W=0.35
L=2000
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2800 -330 2 0 {name=l262 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 2800 -270 2 0 {name=l263 sig_type=std_logic lab=VRN}
C {devices/lab_pin.sym} 2780 -300 0 0 {name=l264 sig_type=std_logic lab=VSS}
T {RGN: W=0.35 L=2000 (about 2 MOhm) pulls GN to VRN while DEN is low; a resistor has no oxide, so it takes VDD-VRN.} 2450 10 0 0 0.25 0.25 {}
T {It draws (VDD-VRN)/2 MOhm, about 1.2 uA from VRN, only while DEN is high (test mode).} 2450 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT0
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l268 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 20 30 2 0 {name=l269 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l270 sig_type=std_logic lab=TAP0}
C {devices/lab_pin.sym} 20 0 2 0 {name=l271 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 0 0 0 {name=MT1
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 140 -30 2 0 {name=l273 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 140 30 2 0 {name=l274 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 100 0 0 0 {name=l275 sig_type=std_logic lab=TAP1}
C {devices/lab_pin.sym} 140 0 2 0 {name=l276 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MT2
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 2 0 {name=l278 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 260 30 2 0 {name=l279 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 220 0 0 0 {name=l280 sig_type=std_logic lab=TAP2}
C {devices/lab_pin.sym} 260 0 2 0 {name=l281 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MT3
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 2 0 {name=l283 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 380 30 2 0 {name=l284 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 340 0 0 0 {name=l285 sig_type=std_logic lab=TAP3}
C {devices/lab_pin.sym} 380 0 2 0 {name=l286 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MT4
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 2 0 {name=l288 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 500 30 2 0 {name=l289 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 460 0 0 0 {name=l290 sig_type=std_logic lab=TAP4}
C {devices/lab_pin.sym} 500 0 2 0 {name=l291 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MT5
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l293 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 620 30 2 0 {name=l294 sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} 580 0 0 0 {name=l295 sig_type=std_logic lab=TAP5}
C {devices/lab_pin.sym} 620 0 2 0 {name=l296 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MT6
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 2 0 {name=l298 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 740 30 2 0 {name=l299 sig_type=std_logic lab=T6}
C {devices/lab_pin.sym} 700 0 0 0 {name=l300 sig_type=std_logic lab=TAP6}
C {devices/lab_pin.sym} 740 0 2 0 {name=l301 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MT7
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 2 0 {name=l303 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 860 30 2 0 {name=l304 sig_type=std_logic lab=T7}
C {devices/lab_pin.sym} 820 0 0 0 {name=l305 sig_type=std_logic lab=TAP7}
C {devices/lab_pin.sym} 860 0 2 0 {name=l306 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MT8
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 2 0 {name=l308 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 980 30 2 0 {name=l309 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 0 0 0 {name=l310 sig_type=std_logic lab=TAP8}
C {devices/lab_pin.sym} 980 0 2 0 {name=l311 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MT9
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 2 0 {name=l313 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 1100 30 2 0 {name=l314 sig_type=std_logic lab=T9}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l315 sig_type=std_logic lab=TAP9}
C {devices/lab_pin.sym} 1100 0 2 0 {name=l316 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MT10
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l318 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l319 sig_type=std_logic lab=T10}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l320 sig_type=std_logic lab=TAP10}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l321 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 0 0 0 {name=MT11
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1340 -30 2 0 {name=l323 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 1340 30 2 0 {name=l324 sig_type=std_logic lab=T11}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l325 sig_type=std_logic lab=TAP11}
C {devices/lab_pin.sym} 1340 0 2 0 {name=l326 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MT12
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 2 0 {name=l328 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 1460 30 2 0 {name=l329 sig_type=std_logic lab=T12}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l330 sig_type=std_logic lab=TAP12}
C {devices/lab_pin.sym} 1460 0 2 0 {name=l331 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MT13
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 2 0 {name=l333 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 1580 30 2 0 {name=l334 sig_type=std_logic lab=T13}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l335 sig_type=std_logic lab=TAP13}
C {devices/lab_pin.sym} 1580 0 2 0 {name=l336 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MT14
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 2 0 {name=l338 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 1700 30 2 0 {name=l339 sig_type=std_logic lab=T14}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l340 sig_type=std_logic lab=TAP14}
C {devices/lab_pin.sym} 1700 0 2 0 {name=l341 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MT15
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 2 0 {name=l343 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 1820 30 2 0 {name=l344 sig_type=std_logic lab=T15}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l345 sig_type=std_logic lab=TAP15}
C {devices/lab_pin.sym} 1820 0 2 0 {name=l346 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=MT16
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 2 0 {name=l348 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 1940 30 2 0 {name=l349 sig_type=std_logic lab=T16}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l350 sig_type=std_logic lab=TAP16}
C {devices/lab_pin.sym} 1940 0 2 0 {name=l351 sig_type=std_logic lab=VSS}
T {MT0..MT16: NMOS switches W=1 L=0.5 (body VSS; taps within 8 mV of VSS, so VGS=VDD when on, about 1.5 kOhm):} 0 100 0 0 0.25 0.25 {}
T {tap plus switch below 20 kOhm sets SK's 2 pF to tens of ns; L=0.5 keeps the 16 off switches' leakage into SK at pA.} 0 130 0 0 0.25 0.25 {}
T {DEN low: the string sits at VSS through its middle tie and draws nothing, so SK = VSS at TAP8 (and any tap).} 0 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=MHOLD
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 2 0 {name=l400 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 2220 330 2 0 {name=l401 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l402 sig_type=std_logic lab=DENB}
C {devices/lab_pin.sym} 2220 300 2 0 {name=l403 sig_type=std_logic lab=VSS}
T {MHOLD: SK to VSS while DEN is low, as MT8 (W=1 L=0.5): SK must not float while no tap is selected,} 2150 400 0 0 0.25 0.25 {}
T {before the controller's first clock; off in a scan, where SK sits within 5 mV of VSS.} 2150 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=RD0
W=1.41
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -430 2 0 {name=ld0a sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 -370 2 0 {name=ld0b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -400 0 0 {name=ld0c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2040 -400 0 0 {name=RD17
W=1.41
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2040 -430 2 0 {name=ld17a sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 -370 2 0 {name=ld17b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 -400 0 0 {name=ld17c sig_type=std_logic lab=VSS}
T {RD0, RD17: dummies at both ends of the segment row, tied to VSS, so that RS1 and RS16 have the neighbours of the rest} -100 -300 0 0 0.25 0.25 {}
