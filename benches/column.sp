* fm_column bench: latch time, BL threshold, hold, power-down leakage, no mid-rail Q

.csparam vsupply = {vdd}

* BL load of one column: 16 access devices (assumed nfet_01v8 W=1 L=0.15), 15 of them in deselected rows
* (gate and cell output at VSS), one selected (gate RWL, source CO), plus 30 fF of wire.
.subckt blload bl rwl co vss
Xs bl rwl co vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
X1 bl vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
X2 bl vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
X3 bl vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
X4 bl vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
X5 bl vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
X6 bl vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
X7 bl vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
X8 bl vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
X9 bl vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
X10 bl vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
X11 bl vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
X12 bl vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
X13 bl vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
X14 bl vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
X15 bl vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Cw bl vss 30f
.ends

Vss vss 0 0
* one supply for each column, to read each one's current
Vddh vddh 0 {vdd}
Vddl vddl 0 {vdd}
Vddt vddt 0 {vdd}

* logic inputs as Norton sources: a source feeding only gates does not converge at abstol 1e-19
Ipre 0 pre_n PWL(0 0 200n 0 201n {vdd/1k} 600n {vdd/1k} 601n 0 700n 0 701n {vdd/1k} 900n {vdd/1k} 901n 0)
Rpre pre_n vss 1k
Irwl 0 rwl PWL(0 0 200n 0 201n {vdd/1k} 350n {vdd/1k} 351n 0 700n 0 701n {vdd/1k} 850n {vdd/1k} 851n 0)
Rrwl rwl vss 1k
Istb 0 stb PWL(0 0 300n 0 301n {vdd/1k} 350n {vdd/1k} 351n 0 800n 0 801n {vdd/1k} 850n {vdd/1k} 851n 0)
Rstb stb vss 1k
* pull windows (0/1), one clock of margin inside RWL: H pulled in read 1, L pulled in read 2
Iwh 0 wh PWL(0 0 200n 0 201n 1m 350n 1m 351n 0)
Rwh wh vss 1k
Iwl 0 wl PWL(0 0 700n 0 701n 1m 850n 1m 851n 0)
Rwl wl vss 1k

* column H
Xh vddh vss blh pre_n stb qh fm_column
Xbh blh rwl coh vss blload
Bph coh vss I = 3u * v(wh) * tanh(max(v(coh), 0) / 0.05)
Rch coh vss 1G
Cqh qh vss 5f
* column L
Xl vddl vss bll pre_n stb ql fm_column
Xbl bll rwl col vss blload
Bpl col vss I = 3u * v(wl) * tanh(max(v(col), 0) / 0.05)
Rcl col vss 1G
Cql ql vss 5f
* column T: BL held at vbl through 100 kOhm, precharge off
Xt vddt vss blt pret stb qt fm_column
Xbt blt vss vss vss blload
Ipt 0 pret {vdd/1k}
Rpt pret vss 1k
Ibt 0 blt {vdd/2/100k}
Rbt blt vss 100k
Cqt qt vss 5f

.control
set num_threads=1
* pseudo-transient operating point: gmin and source stepping fail at ss, 0 C (D5)
optran 0 0 0 10n 1u 0
save v(pre_n) v(stb) v(rwl) v(blh) v(bll) v(blt) v(qh) v(ql) v(qt) i(vddh) i(vddl)
let vsup = vsupply
let vhalf = vsup / 2
let vlo = 0.2 * vsup
let vhi = 0.8 * vsup
let v10 = 0.1 * vsup
let v90 = 0.9 * vsup

* ---- main run: two reads, then power-down
* 0.5 ns steps: with 1 ns an ff_hot run near the threshold gave a false flip of Q
tran 0.02n 20u 0 0.5n
* latch time, read 2: STB at mid-rail to Q at 90% (H, rising) or 10% (L, falling) of VDD
meas tran t_stb WHEN v(stb)=$&vhalf RISE=2
meas tran t_qh WHEN v(qh)=$&v90 RISE=LAST
meas tran t_ql WHEN v(ql)=$&v10 FALL=LAST
let latch_h_ns = (t_qh - t_stb) * 1e9
let latch_l_ns = (t_ql - t_stb) * 1e9
* BL at the strobe (read 2)
meas tran blh_stb FIND v(blh) AT=801n
meas tran bll_stb FIND v(bll) AT=801n
* hold: read 1 leaves H at 0 and L at 1 through STB low, floating BL, then precharge at 600 ns;
* read 2 leaves H at 1 and L at 0 through STB low, precharge and power-down until 20 us
meas tran qh1_max MAX v(qh) from=310n to=800n
meas tran qh1_min MIN v(qh) from=310n to=800n
meas tran ql1_max MAX v(ql) from=310n to=800n
meas tran ql1_min MIN v(ql) from=310n to=800n
meas tran qh2_max MAX v(qh) from=810n to=20u
meas tran qh2_min MIN v(qh) from=810n to=20u
meas tran ql2_max MAX v(ql) from=810n to=20u
meas tran ql2_min MIN v(ql) from=810n to=20u
meas tran blh_pd MIN v(blh) from=10u to=20u
meas tran bll_pd MIN v(bll) from=10u to=20u
let hold_ok = (qh1_max lt vlo) and (ql1_min gt vhi) and (qh2_min gt vhi) and (ql2_max lt vlo)
* Q never between 0.2 and 0.8 VDD from 10 ns after each STB on: in each window Q stays below 0.2 VDD or above
* 0.8 VDD, whichever level it holds (the threshold search adds its own runs near the threshold below)
let lev_h1 = (qh1_max lt vlo) or (qh1_min gt vhi)
let lev_l1 = (ql1_max lt vlo) or (ql1_min gt vhi)
let lev_h2 = (qh2_max lt vlo) or (qh2_min gt vhi)
let lev_l2 = (ql2_max lt vlo) or (ql2_min gt vhi)
let q_mid = 1 - (lev_h1 and lev_l1 and lev_h2 and lev_l2)
* power-down current from VDD, two windows each, must agree within 5% (or 10 pA at the pA floor)
meas tran ih_w1 AVG i(vddh) from=10u to=15u
meas tran ih_w2 AVG i(vddh) from=15u to=20u
meas tran il_w1 AVG i(vddl) from=10u to=15u
meas tran il_w2 AVG i(vddl) from=15u to=20u
let offh1 = -ih_w1 * 1e9
let offh2 = -ih_w2 * 1e9
let offl1 = -il_w1 * 1e9
let offl2 = -il_w2 * 1e9

echo latch_ns = $&latch_h_ns
echo latch_ns = $&latch_l_ns
echo hold_ok = $&hold_ok
if abs(offh1 - offh2) <= max(0.05 * abs(offh2), 0.01)
  echo off_na = $&offh2
else
  echo column H power-down current not settled: $&offh1 and $&offh2 nA
end
if abs(offl1 - offl2) <= max(0.05 * abs(offl2), 0.01)
  echo off_na = $&offl2
else
  echo column L power-down current not settled: $&offl1 and $&offl2 nA
end
let blh_mv = blh_stb * 1000
let bll_mv = bll_stb * 1000
let blhpd_mv = blh_pd * 1000
let bllpd_mv = bll_pd * 1000
echo info: BL at STB $&blh_mv mV (high case), $&bll_mv mV (pulled case); BL at power-down $&blhpd_mv and $&bllpd_mv mV
echo info: power-down H $&offh1 $&offh2 nA, L $&offl1 $&offl2 nA
set qmid_s = "$&q_mid"

* ---- threshold: bisect BL of column T, decision of the second STB read at 880 ns.
* Each tran makes a new plot, so the search keeps its state in variables.
let lo = 0.1 * vsup
let hi = 0.9 * vsup
set lo_s = "$&lo"
set hi_s = "$&hi"
set vh_s = "$&vhalf"
set vlo_s = "$&vlo"
set vhi_s = "$&vhi"
set vsup_s = "$&vsup"
set ends_s = 1
* the two ends must decide 0 and 1
alter ibt dc = lo / 100k
tran 0.02n 900n 0 0.2n
meas tran qt_end FIND v(qt) AT=880n
if qt_end gt $vh_s
  set ends_s = 0
end
let hi = $hi_s
alter ibt dc = hi / 100k
tran 0.02n 900n 0 0.2n
meas tran qt_end FIND v(qt) AT=880n
if qt_end lt $vh_s
  set ends_s = 0
end
set qmidt_s = 0
repeat 14
  let mid = ($lo_s + $hi_s) / 2
  alter ibt dc = mid / 100k
  tran 0.02n 900n 0 0.2n
  meas tran qt_end FIND v(qt) AT=880n
  meas tran qt_max MAX v(qt) from=812n to=900n
  meas tran qt_min MIN v(qt) from=812n to=900n
  if (qt_max gt $vlo_s) and (qt_min lt $vhi_s)
    set qmidt_s = 1
  end
  let mid = ($lo_s + $hi_s) / 2
  if qt_end gt $vh_s
    set hi_s = "$&mid"
  else
    set lo_s = "$&mid"
  end
end
let bl_threshold_mv = ($lo_s + $hi_s) / 2 * 1000
let thr_rel = ($lo_s + $hi_s) / 2 / $vsup_s
let q_mid = max($qmid_s, $qmidt_s)
if $ends_s > 0
  echo bl_threshold_mv = $&bl_threshold_mv
  let bl_threshold_pct = thr_rel * 100
  echo bl_threshold_pct = $&bl_threshold_pct
else
  echo threshold search failed: the latch did not decide 0 at 0.1 VDD and 1 at 0.9 VDD
end
echo q_mid = $&q_mid
.endc
.end
