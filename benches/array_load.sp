* fm_array bitline and skew-line load bench: the extracted array alone, C = I t / dV
XA VDDC15 VDDC14 VDDC13 VDDC12 VDDC11 VDDC10 VDDC9 VDDC8 VDDC7 VDDC6 VDDC5 VDDC4 VDDC3 VDDC2 VDDC1 VDDC0 VDDR15 VDDR14 VDDR13 VDDR12 VDDR11 VDDR10 VDDR9 VDDR8 VDDR7 VDDR6 VDDR5 VDDR4 VDDR3 VDDR2 VDDR1 VDDR0 VDDRB15 VDDRB14 VDDRB13 VDDRB12 VDDRB11 VDDRB10 VDDRB9 VDDRB8 VDDRB7 VDDRB6 VDDRB5 VDDRB4 VDDRB3 VDDRB2 VDDRB1 VDDRB0 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 VSS SK BL15 BL14 BL13 BL12 BL11 BL10 BL9 BL8 BL7 BL6 BL5 BL4 BL3 BL2 BL1 BL0 fm_array
VDD vdd 0 {vdd}
RBD vdd 0 1G
RC0 VDDC0 vdd 1
RB0 VDDRB0 vdd 1
RR0 VDDR0 0 1
RW0 RWL0 0 1
RC1 VDDC1 vdd 1
RB1 VDDRB1 vdd 1
RR1 VDDR1 0 1
RW1 RWL1 0 1
RC2 VDDC2 vdd 1
RB2 VDDRB2 vdd 1
RR2 VDDR2 0 1
RW2 RWL2 0 1
RC3 VDDC3 vdd 1
RB3 VDDRB3 vdd 1
RR3 VDDR3 0 1
RW3 RWL3 0 1
RC4 VDDC4 vdd 1
RB4 VDDRB4 vdd 1
RR4 VDDR4 0 1
RW4 RWL4 0 1
RC5 VDDC5 vdd 1
RB5 VDDRB5 vdd 1
RR5 VDDR5 0 1
RW5 RWL5 0 1
RC6 VDDC6 vdd 1
RB6 VDDRB6 vdd 1
RR6 VDDR6 0 1
RW6 RWL6 0 1
RC7 VDDC7 vdd 1
RB7 VDDRB7 vdd 1
RR7 VDDR7 0 1
RW7 RWL7 0 1
RC8 VDDC8 vdd 1
RB8 VDDRB8 vdd 1
RR8 VDDR8 0 1
RW8 RWL8 0 1
RC9 VDDC9 vdd 1
RB9 VDDRB9 vdd 1
RR9 VDDR9 0 1
RW9 RWL9 0 1
RC10 VDDC10 vdd 1
RB10 VDDRB10 vdd 1
RR10 VDDR10 0 1
RW10 RWL10 0 1
RC11 VDDC11 vdd 1
RB11 VDDRB11 vdd 1
RR11 VDDR11 0 1
RW11 RWL11 0 1
RC12 VDDC12 vdd 1
RB12 VDDRB12 vdd 1
RR12 VDDR12 0 1
RW12 RWL12 0 1
RC13 VDDC13 vdd 1
RB13 VDDRB13 vdd 1
RR13 VDDR13 0 1
RW13 RWL13 0 1
RC14 VDDC14 vdd 1
RB14 VDDRB14 vdd 1
RR14 VDDR14 0 1
RW14 RWL14 0 1
RC15 VDDC15 vdd 1
RB15 VDDRB15 vdd 1
RR15 VDDR15 0 1
RW15 RWL15 0 1
VSS VSS 0 0
RBS VSS 0 1G
RBLX1 BL1 vmid 1G
RBLX2 BL2 vmid 1G
RBLX3 BL3 vmid 1G
RBLX4 BL4 vmid 1G
RBLX5 BL5 vmid 1G
RBLX6 BL6 vmid 1G
RBLX8 BL8 vmid 1G
RBLX9 BL9 vmid 1G
RBLX10 BL10 vmid 1G
RBLX11 BL11 vmid 1G
RBLX12 BL12 vmid 1G
RBLX13 BL13 vmid 1G
RBLX14 BL14 vmid 1G
VMID vmid 0 {vdd/2}
RBM vmid 0 1G
RL_bl0 BL0 vmid 1G
I_bl0 0 BL0 PWL(0 0 2e-07 0 2.001e-07 1u 2.2e-07 1u 2.201e-07 0)
RL_bl7 BL7 vmid 1G
I_bl7 0 BL7 PWL(0 0 4e-07 0 4.001e-07 1u 4.2e-07 1u 4.201e-07 0)
RL_bl15 BL15 vmid 1G
I_bl15 0 BL15 PWL(0 0 6e-07 0 6.001e-07 1u 6.2e-07 1u 6.201e-07 0)
RL_sk SK 0 1G
I_sk 0 SK PWL(0 0 8e-07 0 8.001e-07 1u 8.2e-07 1u 8.201e-07 0)
* largest step 20 ns: the nodes are flat between the pulses, whose edges are breakpoints (2 ns gave the same
* figures to 0.001 fF at tt, at 1.6 times the CPU: scratch runs of 2026-12-26)
.control
set num_threads=1
optran 0 0 0 1m 0.1 0
tran 0.1n 0.85u 0 20n
meas tran bl0_a find v(BL0) at=1.99e-07
meas tran bl0_b find v(BL0) at=2.21e-07
let c_bl0 = 1e-6 * 20e-9 / (bl0_b - bl0_a) * 1e15
meas tran bl7_a find v(BL7) at=3.99e-07
meas tran bl7_b find v(BL7) at=4.21e-07
let c_bl7 = 1e-6 * 20e-9 / (bl7_b - bl7_a) * 1e15
meas tran bl15_a find v(BL15) at=5.99e-07
meas tran bl15_b find v(BL15) at=6.21e-07
let c_bl15 = 1e-6 * 20e-9 / (bl15_b - bl15_a) * 1e15
meas tran sk_a find v(SK) at=7.99e-07
meas tran sk_b find v(SK) at=8.21e-07
let c_sk = 1e-6 * 20e-9 / (sk_b - sk_a) * 1e15
let bl_cap_ff = max(max(c_bl0, c_bl7), c_bl15)
let sk_cap_ff = c_sk
echo info: bitline capacitance BL0 $&c_bl0 fF, BL7 $&c_bl7 fF, BL15 $&c_bl15 fF
echo bl_cap_ff = $&bl_cap_ff
echo sk_cap_ff = $&sk_cap_ff
.endc
.end
