* fm_ctrl_cosim: fm_ctrl in Icarus through d_cosim, with its bridges
.subckt fm_ctrl_cosim RUN RST_N START SCAN SETTLED
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ RD PRE_N STB DEN
+ TAP16 TAP15 TAP14 TAP13 TAP12 TAP11 TAP10 TAP9 TAP8 TAP7 TAP6 TAP5 TAP4 TAP3 TAP2 TAP1 TAP0
+ DOUT15 DOUT14 DOUT13 DOUT12 DOUT11 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ MASK15 MASK14 MASK13 MASK12 MASK11 MASK10 MASK9 MASK8 MASK7 MASK6 MASK5 MASK4 MASK3 MASK2 MASK1 MASK0
+ ROW3 ROW2 ROW1 ROW0 VALID BUSY WAIT VBLEED
aa2d [RST_N START SCAN SETTLED Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0]
+ [drst_n dstart dscan dsettled dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+ fm_ctrl_a2d
actl [RUN drst_n dstart dscan dsettled dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+ [dsel15 dsel14 dsel13 dsel12 dsel11 dsel10 dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0
+ drd dpre_n dstb dden
+ dtap16 dtap15 dtap14 dtap13 dtap12 dtap11 dtap10 dtap9 dtap8 dtap7 dtap6 dtap5 dtap4 dtap3 dtap2 dtap1 dtap0
+ ddout15 ddout14 ddout13 ddout12 ddout11 ddout10 ddout9 ddout8 ddout7 ddout6 ddout5 ddout4 ddout3 ddout2 ddout1 ddout0
+ dmask15 dmask14 dmask13 dmask12 dmask11 dmask10 dmask9 dmask8 dmask7 dmask6 dmask5 dmask4 dmask3 dmask2 dmask1 dmask0
+ drow3 drow2 drow1 drow0 dvalid dbusy dwait] fm_ctrl_icarus
ad2a [dsel15 dsel14 dsel13 dsel12 dsel11 dsel10 dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0
+ drd dpre_n dstb dden
+ dtap16 dtap15 dtap14 dtap13 dtap12 dtap11 dtap10 dtap9 dtap8 dtap7 dtap6 dtap5 dtap4 dtap3 dtap2 dtap1 dtap0
+ ddout15 ddout14 ddout13 ddout12 ddout11 ddout10 ddout9 ddout8 ddout7 ddout6 ddout5 ddout4 ddout3 ddout2 ddout1 ddout0
+ dmask15 dmask14 dmask13 dmask12 dmask11 dmask10 dmask9 dmask8 dmask7 dmask6 dmask5 dmask4 dmask3 dmask2 dmask1 dmask0
+ drow3 drow2 drow1 drow0 dvalid dbusy dwait]
+ [SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ RD PRE_N STB DEN
+ TAP16 TAP15 TAP14 TAP13 TAP12 TAP11 TAP10 TAP9 TAP8 TAP7 TAP6 TAP5 TAP4 TAP3 TAP2 TAP1 TAP0
+ DOUT15 DOUT14 DOUT13 DOUT12 DOUT11 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ MASK15 MASK14 MASK13 MASK12 MASK11 MASK10 MASK9 MASK8 MASK7 MASK6 MASK5 MASK4 MASK3 MASK2 MASK1 MASK0
+ ROW3 ROW2 ROW1 ROW0 VALID BUSY WAIT] fm_ctrl_d2a
.model fm_ctrl_a2d adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1e-10 fall_delay=1e-10)
.model fm_ctrl_d2a dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-15
+ t_rise=1e-9 t_fall=1e-9)
* 10 MOhm bleeders: an output feeding only gates fails convergence at abstol 1e-19
RB_SEL15 SEL15 VBLEED 10Meg
RB_SEL14 SEL14 VBLEED 10Meg
RB_SEL13 SEL13 VBLEED 10Meg
RB_SEL12 SEL12 VBLEED 10Meg
RB_SEL11 SEL11 VBLEED 10Meg
RB_SEL10 SEL10 VBLEED 10Meg
RB_SEL9 SEL9 VBLEED 10Meg
RB_SEL8 SEL8 VBLEED 10Meg
RB_SEL7 SEL7 VBLEED 10Meg
RB_SEL6 SEL6 VBLEED 10Meg
RB_SEL5 SEL5 VBLEED 10Meg
RB_SEL4 SEL4 VBLEED 10Meg
RB_SEL3 SEL3 VBLEED 10Meg
RB_SEL2 SEL2 VBLEED 10Meg
RB_SEL1 SEL1 VBLEED 10Meg
RB_SEL0 SEL0 VBLEED 10Meg
RB_RD RD VBLEED 10Meg
RB_PRE_N PRE_N VBLEED 10Meg
RB_STB STB VBLEED 10Meg
RB_DEN DEN VBLEED 10Meg
RB_TAP16 TAP16 VBLEED 10Meg
RB_TAP15 TAP15 VBLEED 10Meg
RB_TAP14 TAP14 VBLEED 10Meg
RB_TAP13 TAP13 VBLEED 10Meg
RB_TAP12 TAP12 VBLEED 10Meg
RB_TAP11 TAP11 VBLEED 10Meg
RB_TAP10 TAP10 VBLEED 10Meg
RB_TAP9 TAP9 VBLEED 10Meg
RB_TAP8 TAP8 VBLEED 10Meg
RB_TAP7 TAP7 VBLEED 10Meg
RB_TAP6 TAP6 VBLEED 10Meg
RB_TAP5 TAP5 VBLEED 10Meg
RB_TAP4 TAP4 VBLEED 10Meg
RB_TAP3 TAP3 VBLEED 10Meg
RB_TAP2 TAP2 VBLEED 10Meg
RB_TAP1 TAP1 VBLEED 10Meg
RB_TAP0 TAP0 VBLEED 10Meg
RB_DOUT15 DOUT15 VBLEED 10Meg
RB_DOUT14 DOUT14 VBLEED 10Meg
RB_DOUT13 DOUT13 VBLEED 10Meg
RB_DOUT12 DOUT12 VBLEED 10Meg
RB_DOUT11 DOUT11 VBLEED 10Meg
RB_DOUT10 DOUT10 VBLEED 10Meg
RB_DOUT9 DOUT9 VBLEED 10Meg
RB_DOUT8 DOUT8 VBLEED 10Meg
RB_DOUT7 DOUT7 VBLEED 10Meg
RB_DOUT6 DOUT6 VBLEED 10Meg
RB_DOUT5 DOUT5 VBLEED 10Meg
RB_DOUT4 DOUT4 VBLEED 10Meg
RB_DOUT3 DOUT3 VBLEED 10Meg
RB_DOUT2 DOUT2 VBLEED 10Meg
RB_DOUT1 DOUT1 VBLEED 10Meg
RB_DOUT0 DOUT0 VBLEED 10Meg
RB_MASK15 MASK15 VBLEED 10Meg
RB_MASK14 MASK14 VBLEED 10Meg
RB_MASK13 MASK13 VBLEED 10Meg
RB_MASK12 MASK12 VBLEED 10Meg
RB_MASK11 MASK11 VBLEED 10Meg
RB_MASK10 MASK10 VBLEED 10Meg
RB_MASK9 MASK9 VBLEED 10Meg
RB_MASK8 MASK8 VBLEED 10Meg
RB_MASK7 MASK7 VBLEED 10Meg
RB_MASK6 MASK6 VBLEED 10Meg
RB_MASK5 MASK5 VBLEED 10Meg
RB_MASK4 MASK4 VBLEED 10Meg
RB_MASK3 MASK3 VBLEED 10Meg
RB_MASK2 MASK2 VBLEED 10Meg
RB_MASK1 MASK1 VBLEED 10Meg
RB_MASK0 MASK0 VBLEED 10Meg
RB_ROW3 ROW3 VBLEED 10Meg
RB_ROW2 ROW2 VBLEED 10Meg
RB_ROW1 ROW1 VBLEED 10Meg
RB_ROW0 ROW0 VBLEED 10Meg
RB_VALID VALID VBLEED 10Meg
RB_BUSY BUSY VBLEED 10Meg
RB_WAIT WAIT VBLEED 10Meg
.ends fm_ctrl_cosim
