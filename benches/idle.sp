* idle: power-down current of fm_macro's analog blocks, controller excluded (fleckmap specification,
* section 7: fast, 1.98 V, 70 C; R12). From the operating point with EN high, one normal read of the 16
* rows through fm_ctrl, then power-down as the SoC does it: EN low at 50 us, the controller idle (SEL, RD,
* DEN, STB low, PRE_N low: bitlines held at VDD; latches hold). The current from VDD and both reference
* inputs is averaged over two windows, 0.5-1.0 ms and 1.0-1.5 ms; they must agree within 5%. The bench
* prints no figure if they do not, if the operating point fails, or if any latch output Q or bitline rests
* between 0.2 and 0.8 VDD at the end. Prints iddq_na.
.param tsettle=20m
.include spice/fm_row.spice
.include spice/fm_array.spice
.include spice/fm_macro.spice
.include spice/fm_ctrl_cosim.spice
.include benches/fm_tester.inc
.model fm_ctrl_icarus d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fm_ctrl_cosim.vvp"]
VDD VDD 0 {vdd}
VRP VRP 0 0.5
VRN VRN 0 -0.5
* Bleeders of 1 GOhm: a source that feeds only gates or an open switch carries femtoamps, which
* fails ngspice's convergence test at abstol near 1e-19; the figures subtract their V/1G.
RBLEED_RP VRP 0 1G
RBLEED_RN VRN 0 1G
RBLEED_EN EN 0 1G
RBLEED_DD VDD 0 1G
.option klu
VEN EN 0 pwl(0 {vdd} 50u {vdd} 50.01u 0)
VENA ENA 0 pwl(0 0 20n 0 21n {vdd})
VRST RST_N 0 pwl(0 0 100n 0 101n {vdd})
VSTART START 0 pwl(0 0 300n 0 301n {vdd} 400n {vdd} 401n 0)
VSCAN SCAN 0 0
XM VDD 0 VRP VRN EN SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ RD PRE_N STB DEN TAP16 TAP15 TAP14 TAP13 TAP12 TAP11 TAP10 TAP9 TAP8 TAP7 TAP6 TAP5 TAP4 TAP3 TAP2 TAP1 TAP0
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 fm_macro
XC CLKD RST_N START SCAN SETTLED Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 RD PRE_N STB DEN
+ TAP16 TAP15 TAP14 TAP13 TAP12 TAP11 TAP10 TAP9 TAP8 TAP7 TAP6 TAP5 TAP4 TAP3 TAP2 TAP1 TAP0
+ DOUT15 DOUT14 DOUT13 DOUT12 DOUT11 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ MASK15 MASK14 MASK13 MASK12 MASK11 MASK10 MASK9 MASK8 MASK7 MASK6 MASK5 MASK4 MASK3 MASK2 MASK1 MASK0
+ ROW3 ROW2 ROW1 ROW0 VALID BUSY WAIT VBLEED fm_ctrl_cosim
VBLEED VBLEED 0 {vdd/2}
.control
set num_threads=1
op
save v(VDD) v(VRP) v(VRN) v(SEL15) v(EN) i(VDD) i(VRP) i(VRN) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9)
+ v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) v(xm.bl0) v(xm.bl1) v(xm.bl2) v(xm.bl3) v(xm.bl4) v(xm.bl5)
+ v(xm.bl6) v(xm.bl7) v(xm.bl8) v(xm.bl9) v(xm.bl10) v(xm.bl11) v(xm.bl12) v(xm.bl13) v(xm.bl14) v(xm.bl15)
tran 1n 1.5m 0 10u
meas tran tsel15 when v(SEL15)=0.5*vdd rise=1
let itot = abs(-i(VDD) - v(VDD)/1G) + abs(-i(VRP) - v(VRP)/1G) + abs(-i(VRN) - v(VRN)/1G)
meas tran iw1 avg itot from=0.5m to=1.0m
meas tran iw2 avg itot from=1.0m to=1.5m
let nmid = 0
foreach node Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 xm.bl0 xm.bl1 xm.bl2 xm.bl3 xm.bl4 xm.bl5 xm.bl6 xm.bl7 xm.bl8 xm.bl9 xm.bl10 xm.bl11 xm.bl12 xm.bl13 xm.bl14 xm.bl15
  meas tran vend find v($node) at=1.5m
  if vend > 0.2*vdd
    if vend < 0.8*vdd
      echo "bench failed: $node rests at $&vend V in power-down"
      let nmid = nmid + 1
    end
  end
end
let big = abs(iw1)
if abs(iw2) > big
  let big = abs(iw2)
end
let agree = abs(iw1 - iw2) / big
if nmid > 0
  echo "bench failed: $&nmid latch outputs or bitlines at mid-rail"
else
  if agree > 0.05
    echo "bench failed: the two windows differ by $&agree (more than 5%)"
  else
    let iddq = 1e9 * iw2
    echo "iddq_na = $&iddq"
  end
end
.endc
.end
