* current: mean supply current of fm_macro during continuous reads (fleckmap specification, section 7:
* typical, DAC off, controller excluded). One row every 3 us at 20 MHz through fm_ctrl in Icarus, from the
* operating point with EN high (settled dividers). The mean runs over the 16 rows, 48 us from the first
* SEL, and takes VDD and both reference inputs (zero with DEN low). Prints ivdd_mean_ua.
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
VEN EN 0 {vdd}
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
save v(VDD) v(VRP) v(VRN) v(SEL0) v(SEL15) v(VALID) v(DEN) i(VDD) i(VRP) i(VRN)
tran 1n 50u 0 1u
meas tran tsel0 when v(SEL0)=0.5*vdd rise=1
meas tran tsel15 when v(SEL15)=0.5*vdd rise=1
let tend = tsel0 + 48u
let idd = -i(VDD) - v(VDD)/1G
meas tran qvdd integ idd from=tsel0 to=tend
let irp = -i(VRP) - v(VRP)/1G
let irn = -i(VRN) - v(VRN)/1G
meas tran qvrp integ irp from=tsel0 to=tend
meas tran qvrn integ irn from=tsel0 to=tend
meas tran denmax max v(DEN) from=tsel0 to=tend
if denmax > 0.5*vdd
  echo "bench failed: DEN rose during a normal read"
else
  let imean = 1e6 * (abs(qvdd) + abs(qvrp) + abs(qvrn)) / 48u
  echo "ivdd_mean_ua = $&imean"
end
.endc
.end
