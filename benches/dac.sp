* fm_dac bench: steps, INL, SK at rest, settling into 2 pF, power-down and reference currents, noise at SK
.param vrefp=0.5 vrefn=-0.5 tr=10n
VDD vdd 0 {vdd}
VRP vrp 0 dc {vrefp} ac 1
VRN vrn 0 {vrefn}
* Transient schedule (us): 2 DEN up with TAP16; 22 TAP16->TAP0; 42 TAP0->TAP16; 62 DEN down, TAP8;
* 82 DEN up with TAP0; 102 DEN down, TAP8; end 122. The DC values serve the operating-point sweeps.
IDEN 0 den dc 0 pwl(0 0 2u 0 {2u+tr} {vdd/1000} 62u {vdd/1000} {62u+tr} 0 82u 0 {82u+tr} {vdd/1000} 102u {vdd/1000} {102u+tr} 0)
IT16 0 tap16 dc 0 pwl(0 0 2u 0 {2u+tr} {vdd/1000} 22u {vdd/1000} {22u+tr} 0 42u 0 {42u+tr} {vdd/1000} 62u {vdd/1000} {62u+tr} 0)
IT15 0 tap15 dc 0
IT14 0 tap14 dc 0
IT13 0 tap13 dc 0
IT12 0 tap12 dc 0
IT11 0 tap11 dc 0
IT10 0 tap10 dc 0
IT9 0 tap9 dc 0
IT8 0 tap8 dc 0 pwl(0 {vdd/1000} 2u {vdd/1000} {2u+tr} 0 62u 0 {62u+tr} {vdd/1000} 82u {vdd/1000} {82u+tr} 0 102u 0 {102u+tr} {vdd/1000})
IT7 0 tap7 dc 0
IT6 0 tap6 dc 0
IT5 0 tap5 dc 0
IT4 0 tap4 dc 0
IT3 0 tap3 dc 0
IT2 0 tap2 dc 0
IT1 0 tap1 dc 0
IT0 0 tap0 dc 0 pwl(0 0 22u 0 {22u+tr} {vdd/1000} 42u {vdd/1000} {42u+tr} 0 82u 0 {82u+tr} {vdd/1000} 102u {vdd/1000} {102u+tr} 0)
* Logic inputs as Norton drivers (vdd/1k into 1 kOhm): a voltage source's branch current, only gate
* leakage here, fails ngspice's convergence test at abstol=1e-19/1e-20 ("trouble with node vt8#branch").
RDEN den 0 1k
RT16 tap16 0 1k
RT15 tap15 0 1k
RT14 tap14 0 1k
RT13 tap13 0 1k
RT12 tap12 0 1k
RT11 tap11 0 1k
RT10 tap10 0 1k
RT9 tap9 0 1k
RT8 tap8 0 1k
RT7 tap7 0 1k
RT6 tap6 0 1k
RT5 tap5 0 1k
RT4 tap4 0 1k
RT3 tap3 0 1k
RT2 tap2 0 1k
RT1 tap1 0 1k
RT0 tap0 0 1k
XDUT vdd 0 vrp vrn den tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 sk fm_dac
* SK's load: M4 gates of 256 cells and the wire (architecture, wire loads)
CSK sk 0 2p
.control
set num_threads=1
op
setplot const
let vddv = op1.v(vdd)
let idrv = vddv / 1000
let skon = vector(17)
let skoff = vector(17)
let ioff = 0
let goff = 0
let irefp = 0
let irefn = 0
let ivddon = 0
let gon = 0
destroy all
* --- DEN low: SK at each tap (the string sits at VSS) ---------------------------------------
let k = 0
while k < 17
  alter it$&k dc = $&idrv
  op
  let const.skoff[k] = v(sk)
  if k = 8
    let const.ioff = abs(i(vdd)) + abs(i(vrp)) + abs(i(vrn))
    let const.goff = v(xdut.gn)
  end
  destroy all
  alter it$&k dc = 0
  let k = k + 1
end
* --- DEN high: SK at each tap ------------------------------------------------------------------
alter iden dc = $&idrv
let k = 0
while k < 17
  alter it$&k dc = $&idrv
  op
  let const.skon[k] = v(sk)
  if k = 8
    let const.irefp = abs(i(vrp))
    let const.irefn = abs(i(vrn))
    let const.ivddon = abs(i(vdd))
    let const.gon = v(xdut.gn)
  end
  destroy all
  alter it$&k dc = 0
  let k = k + 1
end
setplot const
let steps = vector(16)
let dev = vector(17)
let k = 0
while k < 16
  let steps[k] = skon[k+1] - skon[k]
  let k = k + 1
end
let k = 0
while k < 17
  let dev[k] = abs(skon[k] - skon[0] - (skon[16] - skon[0]) * k / 16)
  let k = k + 1
end
let stepmin = vecmin(steps) * 1e3
let stepmax = vecmax(steps) * 1e3
let inl = vecmax(dev) * 1e3
let skmid = skoff[8] * 1e3
let skoffw = vecmax(abs(skoff)) * 1e3
let offna = ioff * 1e9
let refua = (irefp + irefn) * 1e6
let refpua = irefp * 1e6
let refnua = irefn * 1e6
let fsp = skon[16] * 1e3
let fsn = skon[0] * 1e3
echo "step_mv_min = $&stepmin"
echo "step_mv_max = $&stepmax"
echo "inl_mv = $&inl"
echo "sk_mid_mv = $&skmid"
echo "sk_off_mv = $&skoffw"
echo "off_na = $&offna"
echo "ref_ua = $&refua"
echo "ref_p_ua = $&refpua"
echo "ref_n_ua = $&refnua"
echo "tap16_mv = $&fsp"
echo "tap0_mv = $&fsn"
echo "info: GN at DEN low $&goff V, at DEN high $&gon V; VDD current at DEN high $&ivddon A"
* --- settling into 2 pF after each change of the schedule ---------------------------------
alter iden dc = 0
alter it8 dc = $&idrv
tran 5n 122u 0 20n
setplot const
let tw = vector(6)
let tgt = vector(6)
let tw[0] = 2u
let tw[1] = 22u
let tw[2] = 42u
let tw[3] = 62u
let tw[4] = 82u
let tw[5] = 102u
let tgt[0] = skon[16]
let tgt[1] = skon[0]
let tgt[2] = skon[16]
let tgt[3] = skoff[8]
let tgt[4] = skon[0]
let tgt[5] = skoff[8]
let ts = vector(6)
let unsettled = 0
let j = 0
while j < 6
  let t0 = tw[j]
  let t1 = tw[j] + 20u
  let bad = (abs(tran1.v(sk) - tgt[j]) gt 1e-4) * (tran1.time gt t0) * (tran1.time lt t1)
  let tl = vecmax(bad * tran1.time)
  if tl > t1 - 2u
    let unsettled = unsettled + 1
  end
  let ts[j] = tl - t0
  if tl < t0
    let ts[j] = 0
  end
  let j = j + 1
end
let settle = vecmax(ts) * 1e6
if unsettled = 0
  echo "settle_us = $&settle"
else
  echo "error: SK not within 0.1 mV of its tap at the end of $&unsettled window(s)"
end
print ts
* --- noise at SK: TAP16 with DEN high (largest tap impedance), 1 Hz to 1 MHz ----------------
destroy all
alter iden dc = $&idrv
alter it8 dc = 0
alter it16 dc = $&idrv
noise v(sk) vrp dec 20 1 1e6 1
setplot noise2
let nuv = onoise_total * 1e6
echo "noise_uv = $&nuv"
* every resistor's share, for benches/dac_noise.py (the extraction renumbers the devices)
print all > noise_totals.txt
.endc
.end
