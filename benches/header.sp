* fm_header bench: read-header droop and rise, VDDR discharge, power-down leakage, core header drop, RWL rise

* Logic inputs are Norton sources (current into 1 kOhm): a voltage source that drives only gates carries
* femtoamps, and at abstol 1e-19 its branch current never converges (initial timepoint fails).
.csparam vsupply = {vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0
Ien 0 en PWL(0 {vdd/1k} 1.5u {vdd/1k} 1.501u 0)
Ren en 0 1k
Isel 0 sel PWL(0 0 100n 0 101n {vdd/1k} 450n {vdd/1k} 451n 0)
Rsel sel 0 1k
Ird 0 rd PWL(0 0 300n 0 301n {vdd/1k} 450n {vdd/1k} 451n 0)
Rrd rd 0 1k

Xdut vdd vss en sel rd vddc vddr rwl vddrb fm_header
* VDDRB load: 16 MPD channels and the row wire
Cvddrb vddrb vss 100f

* VDDC load: 16 dividers' worth, taken as 16 x 1 nA at 1.8 V (real dividers draw fA to pA), plus 30 fF of wire.
Rdiv vddc vss 112.5Meg
Cvddc vddc vss 30f
* VDDR load: 16 inverters of about 3 uA each near mid-rail, 48 uA down to about 0.2 V, then fading to 0 at 0 V;
* 30 fF of wire plus about 1 fF of each inverter.
Bload vddr vss I = 48u * tanh(max(v(vddr), 0) / 0.1)
Cvddr vddr vss 46f
* RWL load: 16 access gates (assumed nfet_01v8 W=1 L=0.15, channel at VSS) plus 20 fF of wire.
Xa1 vss rwl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Xa2 vss rwl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Xa3 vss rwl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Xa4 vss rwl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Xa5 vss rwl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Xa6 vss rwl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Xa7 vss rwl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Xa8 vss rwl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Xa9 vss rwl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Xa10 vss rwl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Xa11 vss rwl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Xa12 vss rwl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Xa13 vss rwl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Xa14 vss rwl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Xa15 vss rwl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Xa16 vss rwl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Crwl rwl vss 20f

.control
set num_threads=1
save v(vdd) v(en) v(sel) v(rd) v(vddc) v(vddr) v(rwl) i(vdd)
tran 0.05n 40u 0 2n
let vsup = vsupply
let vhalf = vsup / 2
* droop: worst VDDR during the read, from 100 ns after SEL until SEL falls
meas tran vddr_min MIN v(vddr) from=200n to=449n
let droop_mv = (vsup - vddr_min) * 1000
* rise: SEL at mid-rail to VDDR within the droop's final value + 10 mV
let vrise = vddr_min - 0.01
meas tran t_sel WHEN v(sel)=$&vhalf RISE=1
meas tran t_vddr WHEN v(vddr)=$&vrise RISE=1
let vddr_rise_ns = (t_vddr - t_sel) * 1e9
* VDDR when deselected: 1 us after SEL falls, and the highest level from 100 ns after SEL falls to EN low
meas tran vddr_off FIND v(vddr) AT=1.45u
meas tran vddr_off_max MAX v(vddr) from=550n to=1.45u
let vddr_off_mv = 1000 * max(abs(vddr_off), abs(vddr_off_max))
* core header drop with the divider load, EN high
meas tran vddc_on FIND v(vddc) AT=1.4u
let on_core_mv = (vsup - vddc_on) * 1000
* RWL: RD at mid-rail to RWL at mid-rail
meas tran t_rd WHEN v(rd)=$&vhalf RISE=1
meas tran t_rwl WHEN v(rwl)=$&vhalf RISE=1
let rwl_rise_ns = (t_rwl - t_rd) * 1e9
* power-down: EN, SEL, RD low; mean current from VDD in two windows, which must agree within 5%
meas tran i_w1 AVG i(vdd) from=30u to=35u
meas tran i_w2 AVG i(vdd) from=35u to=40u
meas tran vddc_pd FIND v(vddc) AT=40u
meas tran vddr_pd MAX v(vddr) from=30u to=40u
meas tran rwl_pd MAX v(rwl) from=30u to=40u
let off_w1 = -i_w1 * 1e9
let off_w2 = -i_w2 * 1e9
let off_core_na = vddc_pd / 112.5e6 * 1e9
echo droop_mv = $&droop_mv
echo vddr_rise_ns = $&vddr_rise_ns
echo vddr_off_mv = $&vddr_off_mv
echo on_core_mv = $&on_core_mv
echo rwl_rise_ns = $&rwl_rise_ns
let pd_vddr_mv = vddr_pd * 1000
let pd_rwl_mv = rwl_pd * 1000
echo info: at power-down VDDR max $&pd_vddr_mv mV, RWL max $&pd_rwl_mv mV, windows $&off_w1 and $&off_w2 nA, core header part $&off_core_na nA
* settled: windows within 5%, or within 10 pA where the current is a few pA (numerical floor)
if abs(off_w1 - off_w2) <= max(0.05 * abs(off_w2), 0.01)
  echo off_na = $&off_w2
else
  echo power-down current not settled: windows $&off_w1 and $&off_w2 nA
end
.endc
.end
