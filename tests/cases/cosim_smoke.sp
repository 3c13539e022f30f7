* Co-simulation smoke deck (R5): fm_ctrl in Icarus through d_cosim with its bridges and the tester, no
* macro. START comes in the wait that follows reset and is served after it: a margin scan steps all 16 rows
* in three passes at taps 3, 8 and 13 (-5, 0, +5 mV), five waits in all; Q<c> is held at VDD for odd c and
* at 0 V for even c, except Q15, held at vdd/2: it must reach the controller as X.
* tests/test_cosim_smoke.py replaces @VVP@ and @OUT@ and checks the waveforms.
.param vdd=1.8
.param tsettle=20u
.include ../../spice/fm_ctrl_cosim.spice
.include ../../benches/fm_tester.inc
.model fm_ctrl_icarus d_cosim simulation="ivlng" sim_args=["@VVP@"]
VBLEED VBLEED 0 {vdd/2}
VENA ENA 0 pwl(0 0 20n 0 21n {vdd})
VRST RST_N 0 pwl(0 0 100n 0 101n {vdd})
VSTART START 0 pwl(0 0 300n 0 301n {vdd} 400n {vdd} 401n 0)
VSCAN SCAN 0 {vdd}
VQ15 Q15 0 {vdd/2}
VQ14 Q14 0 0
VQ13 Q13 0 {vdd}
VQ12 Q12 0 0
VQ11 Q11 0 {vdd}
VQ10 Q10 0 0
VQ9 Q9 0 {vdd}
VQ8 Q8 0 0
VQ7 Q7 0 {vdd}
VQ6 Q6 0 0
VQ5 Q5 0 {vdd}
VQ4 Q4 0 0
VQ3 Q3 0 {vdd}
VQ2 Q2 0 0
VQ1 Q1 0 {vdd}
VQ0 Q0 0 0
XC RUN RST_N START SCAN SETTLED Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 RD PRE_N STB DEN
+ TAP16 TAP15 TAP14 TAP13 TAP12 TAP11 TAP10 TAP9 TAP8 TAP7 TAP6 TAP5 TAP4 TAP3 TAP2 TAP1 TAP0
+ DOUT15 DOUT14 DOUT13 DOUT12 DOUT11 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ MASK15 MASK14 MASK13 MASK12 MASK11 MASK10 MASK9 MASK8 MASK7 MASK6 MASK5 MASK4 MASK3 MASK2 MASK1 MASK0
+ ROW3 ROW2 ROW1 ROW0 VALID BUSY WAIT VBLEED fm_ctrl_cosim
* The latch outputs stand in for the columns: the controller samples them two clocks after STB.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 250u 0 1n
wrdata @OUT@ v(SEL0) v(SEL1) v(SEL2) v(SEL3) v(SEL4) v(SEL5) v(SEL6) v(SEL7) v(SEL8) v(SEL9) v(SEL10)
+ v(SEL11) v(SEL12) v(SEL13) v(SEL14) v(SEL15) v(TAP0) v(TAP1) v(TAP2) v(TAP3) v(TAP4) v(TAP5) v(TAP6)
+ v(TAP7) v(TAP8) v(TAP9) v(TAP10) v(TAP11) v(TAP12) v(TAP13) v(TAP14) v(TAP15) v(TAP16) v(DEN) v(STB)
+ v(VALID) v(WAIT) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13)
+ v(Q14) v(Q15) v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(DOUT4) v(DOUT5) v(DOUT6) v(DOUT7) v(DOUT8)
+ v(DOUT9) v(DOUT10) v(DOUT11) v(DOUT12) v(DOUT13) v(DOUT14) v(DOUT15) v(MASK0) v(MASK1) v(MASK2)
+ v(MASK3) v(MASK4) v(MASK5) v(MASK6) v(MASK7) v(MASK8) v(MASK9) v(MASK10) v(MASK11) v(MASK12) v(MASK13)
+ v(MASK14) v(MASK15)
quit
.endc
.end
