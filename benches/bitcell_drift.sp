* fm_bitcell drift bench: 64 cells, each its own instance (its own mismatch draw), at the corner's process.
* Each cell's offset at SK at enrollment (1.8 V, 27 C) and at the four extremes 1.62/1.98 V x 0/70 C (leakage at
* 70 C included). Run with mismatch samples (signoff --samples).
* Method: one DC operating point finds every cell's decision offset at once. Each cell has its own SK, driven by
* a servo (a B source into 1 kOhm): SK = 0.3 V x tanh(10 x (VDDR/2 - V(Y))), so at the operating point the
* cell's inverter output sits near VDDR/2, its decision point, and V(SK) is the cell's offset at SK (the DAC's
* units). The loop gain is 3 V/V x dY/dSK (dY/dSK about +500 to +700: the divider's dVX/dSK of about -10
* times the inverter's gain), so V(SK) reads the offset low by 1/(1 + loop gain), under 0.1%, the same in
* every run (it cancels in drift and in R13's check). A cell whose offset passes 200 mV or whose output sits
* over 100 mV from VDDR/2 voids the figures. The divider is monostable (build/bitcell/failures.md, note 1),
* so the point is unique; .nodeset starts each cell near it. Slow SK ramps (the first cut: about 50 min a
* run) and DC sweeps of SK (false convergence after a failed operating point) are not used; R13's rerun with
* gmin and abstol 10x lower checks the point.
* Figures: drift_sigma3_mv, 3 sigma of the per-cell change (extreme minus enrollment) at the worst extreme;
* drift_mean_mv, the mean change at the extreme where its magnitude is largest, signed. The common term (the
* mean) is also the mismatch-free point's shift (benches/bitcell_point.sp); budget 3 sigma <= 3 mV at SK.
* Supplies: one master voltage Vm (it drives only controlling inputs and is altered for the extremes) sets each
* cell's own VDDC (G into 1 kOhm: the divider's picoamps drop nanovolts) and VDDR (G into 10 Ohm: 2.7 uA of
* crowbar at mid-rail drops 27 uV, the same in every cell and at every extreme to 10%). Norton sources as in
* benches/bitcell_wake.sp. VSS and RWL are ground; each cell's own BL is held at the supply (precharged): the access device is
* off. Cells share no node but ground and the controlling Vm (shared BL or RWL nodes made the
* operating point of 3 or more cells fail at ss_cold).
.csparam vsup = {vdd}
Vm vm 0 {vdd}
Gcc1 0 vddc1 vm 0 1m
Rcc1 vddc1 0 1k
Gcr1 0 vddr1 vm 0 0.1
Rcr1 vddr1 0 10
Bcs1 0 sk1 I = 0.3m * tanh(10 * (v(vddr1) / 2 - v(x1.y)))
Rcs1 sk1 0 1k
Gcb1 0 bl1 vm 0 1m
Rcb1 bl1 0 1k
X1 vddc1 vddr1 0 0 bl1 sk1 fm_bitcell
Gcc2 0 vddc2 vm 0 1m
Rcc2 vddc2 0 1k
Gcr2 0 vddr2 vm 0 0.1
Rcr2 vddr2 0 10
Bcs2 0 sk2 I = 0.3m * tanh(10 * (v(vddr2) / 2 - v(x2.y)))
Rcs2 sk2 0 1k
Gcb2 0 bl2 vm 0 1m
Rcb2 bl2 0 1k
X2 vddc2 vddr2 0 0 bl2 sk2 fm_bitcell
Gcc3 0 vddc3 vm 0 1m
Rcc3 vddc3 0 1k
Gcr3 0 vddr3 vm 0 0.1
Rcr3 vddr3 0 10
Bcs3 0 sk3 I = 0.3m * tanh(10 * (v(vddr3) / 2 - v(x3.y)))
Rcs3 sk3 0 1k
Gcb3 0 bl3 vm 0 1m
Rcb3 bl3 0 1k
X3 vddc3 vddr3 0 0 bl3 sk3 fm_bitcell
Gcc4 0 vddc4 vm 0 1m
Rcc4 vddc4 0 1k
Gcr4 0 vddr4 vm 0 0.1
Rcr4 vddr4 0 10
Bcs4 0 sk4 I = 0.3m * tanh(10 * (v(vddr4) / 2 - v(x4.y)))
Rcs4 sk4 0 1k
Gcb4 0 bl4 vm 0 1m
Rcb4 bl4 0 1k
X4 vddc4 vddr4 0 0 bl4 sk4 fm_bitcell
Gcc5 0 vddc5 vm 0 1m
Rcc5 vddc5 0 1k
Gcr5 0 vddr5 vm 0 0.1
Rcr5 vddr5 0 10
Bcs5 0 sk5 I = 0.3m * tanh(10 * (v(vddr5) / 2 - v(x5.y)))
Rcs5 sk5 0 1k
Gcb5 0 bl5 vm 0 1m
Rcb5 bl5 0 1k
X5 vddc5 vddr5 0 0 bl5 sk5 fm_bitcell
Gcc6 0 vddc6 vm 0 1m
Rcc6 vddc6 0 1k
Gcr6 0 vddr6 vm 0 0.1
Rcr6 vddr6 0 10
Bcs6 0 sk6 I = 0.3m * tanh(10 * (v(vddr6) / 2 - v(x6.y)))
Rcs6 sk6 0 1k
Gcb6 0 bl6 vm 0 1m
Rcb6 bl6 0 1k
X6 vddc6 vddr6 0 0 bl6 sk6 fm_bitcell
Gcc7 0 vddc7 vm 0 1m
Rcc7 vddc7 0 1k
Gcr7 0 vddr7 vm 0 0.1
Rcr7 vddr7 0 10
Bcs7 0 sk7 I = 0.3m * tanh(10 * (v(vddr7) / 2 - v(x7.y)))
Rcs7 sk7 0 1k
Gcb7 0 bl7 vm 0 1m
Rcb7 bl7 0 1k
X7 vddc7 vddr7 0 0 bl7 sk7 fm_bitcell
Gcc8 0 vddc8 vm 0 1m
Rcc8 vddc8 0 1k
Gcr8 0 vddr8 vm 0 0.1
Rcr8 vddr8 0 10
Bcs8 0 sk8 I = 0.3m * tanh(10 * (v(vddr8) / 2 - v(x8.y)))
Rcs8 sk8 0 1k
Gcb8 0 bl8 vm 0 1m
Rcb8 bl8 0 1k
X8 vddc8 vddr8 0 0 bl8 sk8 fm_bitcell
Gcc9 0 vddc9 vm 0 1m
Rcc9 vddc9 0 1k
Gcr9 0 vddr9 vm 0 0.1
Rcr9 vddr9 0 10
Bcs9 0 sk9 I = 0.3m * tanh(10 * (v(vddr9) / 2 - v(x9.y)))
Rcs9 sk9 0 1k
Gcb9 0 bl9 vm 0 1m
Rcb9 bl9 0 1k
X9 vddc9 vddr9 0 0 bl9 sk9 fm_bitcell
Gcc10 0 vddc10 vm 0 1m
Rcc10 vddc10 0 1k
Gcr10 0 vddr10 vm 0 0.1
Rcr10 vddr10 0 10
Bcs10 0 sk10 I = 0.3m * tanh(10 * (v(vddr10) / 2 - v(x10.y)))
Rcs10 sk10 0 1k
Gcb10 0 bl10 vm 0 1m
Rcb10 bl10 0 1k
X10 vddc10 vddr10 0 0 bl10 sk10 fm_bitcell
Gcc11 0 vddc11 vm 0 1m
Rcc11 vddc11 0 1k
Gcr11 0 vddr11 vm 0 0.1
Rcr11 vddr11 0 10
Bcs11 0 sk11 I = 0.3m * tanh(10 * (v(vddr11) / 2 - v(x11.y)))
Rcs11 sk11 0 1k
Gcb11 0 bl11 vm 0 1m
Rcb11 bl11 0 1k
X11 vddc11 vddr11 0 0 bl11 sk11 fm_bitcell
Gcc12 0 vddc12 vm 0 1m
Rcc12 vddc12 0 1k
Gcr12 0 vddr12 vm 0 0.1
Rcr12 vddr12 0 10
Bcs12 0 sk12 I = 0.3m * tanh(10 * (v(vddr12) / 2 - v(x12.y)))
Rcs12 sk12 0 1k
Gcb12 0 bl12 vm 0 1m
Rcb12 bl12 0 1k
X12 vddc12 vddr12 0 0 bl12 sk12 fm_bitcell
Gcc13 0 vddc13 vm 0 1m
Rcc13 vddc13 0 1k
Gcr13 0 vddr13 vm 0 0.1
Rcr13 vddr13 0 10
Bcs13 0 sk13 I = 0.3m * tanh(10 * (v(vddr13) / 2 - v(x13.y)))
Rcs13 sk13 0 1k
Gcb13 0 bl13 vm 0 1m
Rcb13 bl13 0 1k
X13 vddc13 vddr13 0 0 bl13 sk13 fm_bitcell
Gcc14 0 vddc14 vm 0 1m
Rcc14 vddc14 0 1k
Gcr14 0 vddr14 vm 0 0.1
Rcr14 vddr14 0 10
Bcs14 0 sk14 I = 0.3m * tanh(10 * (v(vddr14) / 2 - v(x14.y)))
Rcs14 sk14 0 1k
Gcb14 0 bl14 vm 0 1m
Rcb14 bl14 0 1k
X14 vddc14 vddr14 0 0 bl14 sk14 fm_bitcell
Gcc15 0 vddc15 vm 0 1m
Rcc15 vddc15 0 1k
Gcr15 0 vddr15 vm 0 0.1
Rcr15 vddr15 0 10
Bcs15 0 sk15 I = 0.3m * tanh(10 * (v(vddr15) / 2 - v(x15.y)))
Rcs15 sk15 0 1k
Gcb15 0 bl15 vm 0 1m
Rcb15 bl15 0 1k
X15 vddc15 vddr15 0 0 bl15 sk15 fm_bitcell
Gcc16 0 vddc16 vm 0 1m
Rcc16 vddc16 0 1k
Gcr16 0 vddr16 vm 0 0.1
Rcr16 vddr16 0 10
Bcs16 0 sk16 I = 0.3m * tanh(10 * (v(vddr16) / 2 - v(x16.y)))
Rcs16 sk16 0 1k
Gcb16 0 bl16 vm 0 1m
Rcb16 bl16 0 1k
X16 vddc16 vddr16 0 0 bl16 sk16 fm_bitcell
Gcc17 0 vddc17 vm 0 1m
Rcc17 vddc17 0 1k
Gcr17 0 vddr17 vm 0 0.1
Rcr17 vddr17 0 10
Bcs17 0 sk17 I = 0.3m * tanh(10 * (v(vddr17) / 2 - v(x17.y)))
Rcs17 sk17 0 1k
Gcb17 0 bl17 vm 0 1m
Rcb17 bl17 0 1k
X17 vddc17 vddr17 0 0 bl17 sk17 fm_bitcell
Gcc18 0 vddc18 vm 0 1m
Rcc18 vddc18 0 1k
Gcr18 0 vddr18 vm 0 0.1
Rcr18 vddr18 0 10
Bcs18 0 sk18 I = 0.3m * tanh(10 * (v(vddr18) / 2 - v(x18.y)))
Rcs18 sk18 0 1k
Gcb18 0 bl18 vm 0 1m
Rcb18 bl18 0 1k
X18 vddc18 vddr18 0 0 bl18 sk18 fm_bitcell
Gcc19 0 vddc19 vm 0 1m
Rcc19 vddc19 0 1k
Gcr19 0 vddr19 vm 0 0.1
Rcr19 vddr19 0 10
Bcs19 0 sk19 I = 0.3m * tanh(10 * (v(vddr19) / 2 - v(x19.y)))
Rcs19 sk19 0 1k
Gcb19 0 bl19 vm 0 1m
Rcb19 bl19 0 1k
X19 vddc19 vddr19 0 0 bl19 sk19 fm_bitcell
Gcc20 0 vddc20 vm 0 1m
Rcc20 vddc20 0 1k
Gcr20 0 vddr20 vm 0 0.1
Rcr20 vddr20 0 10
Bcs20 0 sk20 I = 0.3m * tanh(10 * (v(vddr20) / 2 - v(x20.y)))
Rcs20 sk20 0 1k
Gcb20 0 bl20 vm 0 1m
Rcb20 bl20 0 1k
X20 vddc20 vddr20 0 0 bl20 sk20 fm_bitcell
Gcc21 0 vddc21 vm 0 1m
Rcc21 vddc21 0 1k
Gcr21 0 vddr21 vm 0 0.1
Rcr21 vddr21 0 10
Bcs21 0 sk21 I = 0.3m * tanh(10 * (v(vddr21) / 2 - v(x21.y)))
Rcs21 sk21 0 1k
Gcb21 0 bl21 vm 0 1m
Rcb21 bl21 0 1k
X21 vddc21 vddr21 0 0 bl21 sk21 fm_bitcell
Gcc22 0 vddc22 vm 0 1m
Rcc22 vddc22 0 1k
Gcr22 0 vddr22 vm 0 0.1
Rcr22 vddr22 0 10
Bcs22 0 sk22 I = 0.3m * tanh(10 * (v(vddr22) / 2 - v(x22.y)))
Rcs22 sk22 0 1k
Gcb22 0 bl22 vm 0 1m
Rcb22 bl22 0 1k
X22 vddc22 vddr22 0 0 bl22 sk22 fm_bitcell
Gcc23 0 vddc23 vm 0 1m
Rcc23 vddc23 0 1k
Gcr23 0 vddr23 vm 0 0.1
Rcr23 vddr23 0 10
Bcs23 0 sk23 I = 0.3m * tanh(10 * (v(vddr23) / 2 - v(x23.y)))
Rcs23 sk23 0 1k
Gcb23 0 bl23 vm 0 1m
Rcb23 bl23 0 1k
X23 vddc23 vddr23 0 0 bl23 sk23 fm_bitcell
Gcc24 0 vddc24 vm 0 1m
Rcc24 vddc24 0 1k
Gcr24 0 vddr24 vm 0 0.1
Rcr24 vddr24 0 10
Bcs24 0 sk24 I = 0.3m * tanh(10 * (v(vddr24) / 2 - v(x24.y)))
Rcs24 sk24 0 1k
Gcb24 0 bl24 vm 0 1m
Rcb24 bl24 0 1k
X24 vddc24 vddr24 0 0 bl24 sk24 fm_bitcell
Gcc25 0 vddc25 vm 0 1m
Rcc25 vddc25 0 1k
Gcr25 0 vddr25 vm 0 0.1
Rcr25 vddr25 0 10
Bcs25 0 sk25 I = 0.3m * tanh(10 * (v(vddr25) / 2 - v(x25.y)))
Rcs25 sk25 0 1k
Gcb25 0 bl25 vm 0 1m
Rcb25 bl25 0 1k
X25 vddc25 vddr25 0 0 bl25 sk25 fm_bitcell
Gcc26 0 vddc26 vm 0 1m
Rcc26 vddc26 0 1k
Gcr26 0 vddr26 vm 0 0.1
Rcr26 vddr26 0 10
Bcs26 0 sk26 I = 0.3m * tanh(10 * (v(vddr26) / 2 - v(x26.y)))
Rcs26 sk26 0 1k
Gcb26 0 bl26 vm 0 1m
Rcb26 bl26 0 1k
X26 vddc26 vddr26 0 0 bl26 sk26 fm_bitcell
Gcc27 0 vddc27 vm 0 1m
Rcc27 vddc27 0 1k
Gcr27 0 vddr27 vm 0 0.1
Rcr27 vddr27 0 10
Bcs27 0 sk27 I = 0.3m * tanh(10 * (v(vddr27) / 2 - v(x27.y)))
Rcs27 sk27 0 1k
Gcb27 0 bl27 vm 0 1m
Rcb27 bl27 0 1k
X27 vddc27 vddr27 0 0 bl27 sk27 fm_bitcell
Gcc28 0 vddc28 vm 0 1m
Rcc28 vddc28 0 1k
Gcr28 0 vddr28 vm 0 0.1
Rcr28 vddr28 0 10
Bcs28 0 sk28 I = 0.3m * tanh(10 * (v(vddr28) / 2 - v(x28.y)))
Rcs28 sk28 0 1k
Gcb28 0 bl28 vm 0 1m
Rcb28 bl28 0 1k
X28 vddc28 vddr28 0 0 bl28 sk28 fm_bitcell
Gcc29 0 vddc29 vm 0 1m
Rcc29 vddc29 0 1k
Gcr29 0 vddr29 vm 0 0.1
Rcr29 vddr29 0 10
Bcs29 0 sk29 I = 0.3m * tanh(10 * (v(vddr29) / 2 - v(x29.y)))
Rcs29 sk29 0 1k
Gcb29 0 bl29 vm 0 1m
Rcb29 bl29 0 1k
X29 vddc29 vddr29 0 0 bl29 sk29 fm_bitcell
Gcc30 0 vddc30 vm 0 1m
Rcc30 vddc30 0 1k
Gcr30 0 vddr30 vm 0 0.1
Rcr30 vddr30 0 10
Bcs30 0 sk30 I = 0.3m * tanh(10 * (v(vddr30) / 2 - v(x30.y)))
Rcs30 sk30 0 1k
Gcb30 0 bl30 vm 0 1m
Rcb30 bl30 0 1k
X30 vddc30 vddr30 0 0 bl30 sk30 fm_bitcell
Gcc31 0 vddc31 vm 0 1m
Rcc31 vddc31 0 1k
Gcr31 0 vddr31 vm 0 0.1
Rcr31 vddr31 0 10
Bcs31 0 sk31 I = 0.3m * tanh(10 * (v(vddr31) / 2 - v(x31.y)))
Rcs31 sk31 0 1k
Gcb31 0 bl31 vm 0 1m
Rcb31 bl31 0 1k
X31 vddc31 vddr31 0 0 bl31 sk31 fm_bitcell
Gcc32 0 vddc32 vm 0 1m
Rcc32 vddc32 0 1k
Gcr32 0 vddr32 vm 0 0.1
Rcr32 vddr32 0 10
Bcs32 0 sk32 I = 0.3m * tanh(10 * (v(vddr32) / 2 - v(x32.y)))
Rcs32 sk32 0 1k
Gcb32 0 bl32 vm 0 1m
Rcb32 bl32 0 1k
X32 vddc32 vddr32 0 0 bl32 sk32 fm_bitcell
Gcc33 0 vddc33 vm 0 1m
Rcc33 vddc33 0 1k
Gcr33 0 vddr33 vm 0 0.1
Rcr33 vddr33 0 10
Bcs33 0 sk33 I = 0.3m * tanh(10 * (v(vddr33) / 2 - v(x33.y)))
Rcs33 sk33 0 1k
Gcb33 0 bl33 vm 0 1m
Rcb33 bl33 0 1k
X33 vddc33 vddr33 0 0 bl33 sk33 fm_bitcell
Gcc34 0 vddc34 vm 0 1m
Rcc34 vddc34 0 1k
Gcr34 0 vddr34 vm 0 0.1
Rcr34 vddr34 0 10
Bcs34 0 sk34 I = 0.3m * tanh(10 * (v(vddr34) / 2 - v(x34.y)))
Rcs34 sk34 0 1k
Gcb34 0 bl34 vm 0 1m
Rcb34 bl34 0 1k
X34 vddc34 vddr34 0 0 bl34 sk34 fm_bitcell
Gcc35 0 vddc35 vm 0 1m
Rcc35 vddc35 0 1k
Gcr35 0 vddr35 vm 0 0.1
Rcr35 vddr35 0 10
Bcs35 0 sk35 I = 0.3m * tanh(10 * (v(vddr35) / 2 - v(x35.y)))
Rcs35 sk35 0 1k
Gcb35 0 bl35 vm 0 1m
Rcb35 bl35 0 1k
X35 vddc35 vddr35 0 0 bl35 sk35 fm_bitcell
Gcc36 0 vddc36 vm 0 1m
Rcc36 vddc36 0 1k
Gcr36 0 vddr36 vm 0 0.1
Rcr36 vddr36 0 10
Bcs36 0 sk36 I = 0.3m * tanh(10 * (v(vddr36) / 2 - v(x36.y)))
Rcs36 sk36 0 1k
Gcb36 0 bl36 vm 0 1m
Rcb36 bl36 0 1k
X36 vddc36 vddr36 0 0 bl36 sk36 fm_bitcell
Gcc37 0 vddc37 vm 0 1m
Rcc37 vddc37 0 1k
Gcr37 0 vddr37 vm 0 0.1
Rcr37 vddr37 0 10
Bcs37 0 sk37 I = 0.3m * tanh(10 * (v(vddr37) / 2 - v(x37.y)))
Rcs37 sk37 0 1k
Gcb37 0 bl37 vm 0 1m
Rcb37 bl37 0 1k
X37 vddc37 vddr37 0 0 bl37 sk37 fm_bitcell
Gcc38 0 vddc38 vm 0 1m
Rcc38 vddc38 0 1k
Gcr38 0 vddr38 vm 0 0.1
Rcr38 vddr38 0 10
Bcs38 0 sk38 I = 0.3m * tanh(10 * (v(vddr38) / 2 - v(x38.y)))
Rcs38 sk38 0 1k
Gcb38 0 bl38 vm 0 1m
Rcb38 bl38 0 1k
X38 vddc38 vddr38 0 0 bl38 sk38 fm_bitcell
Gcc39 0 vddc39 vm 0 1m
Rcc39 vddc39 0 1k
Gcr39 0 vddr39 vm 0 0.1
Rcr39 vddr39 0 10
Bcs39 0 sk39 I = 0.3m * tanh(10 * (v(vddr39) / 2 - v(x39.y)))
Rcs39 sk39 0 1k
Gcb39 0 bl39 vm 0 1m
Rcb39 bl39 0 1k
X39 vddc39 vddr39 0 0 bl39 sk39 fm_bitcell
Gcc40 0 vddc40 vm 0 1m
Rcc40 vddc40 0 1k
Gcr40 0 vddr40 vm 0 0.1
Rcr40 vddr40 0 10
Bcs40 0 sk40 I = 0.3m * tanh(10 * (v(vddr40) / 2 - v(x40.y)))
Rcs40 sk40 0 1k
Gcb40 0 bl40 vm 0 1m
Rcb40 bl40 0 1k
X40 vddc40 vddr40 0 0 bl40 sk40 fm_bitcell
Gcc41 0 vddc41 vm 0 1m
Rcc41 vddc41 0 1k
Gcr41 0 vddr41 vm 0 0.1
Rcr41 vddr41 0 10
Bcs41 0 sk41 I = 0.3m * tanh(10 * (v(vddr41) / 2 - v(x41.y)))
Rcs41 sk41 0 1k
Gcb41 0 bl41 vm 0 1m
Rcb41 bl41 0 1k
X41 vddc41 vddr41 0 0 bl41 sk41 fm_bitcell
Gcc42 0 vddc42 vm 0 1m
Rcc42 vddc42 0 1k
Gcr42 0 vddr42 vm 0 0.1
Rcr42 vddr42 0 10
Bcs42 0 sk42 I = 0.3m * tanh(10 * (v(vddr42) / 2 - v(x42.y)))
Rcs42 sk42 0 1k
Gcb42 0 bl42 vm 0 1m
Rcb42 bl42 0 1k
X42 vddc42 vddr42 0 0 bl42 sk42 fm_bitcell
Gcc43 0 vddc43 vm 0 1m
Rcc43 vddc43 0 1k
Gcr43 0 vddr43 vm 0 0.1
Rcr43 vddr43 0 10
Bcs43 0 sk43 I = 0.3m * tanh(10 * (v(vddr43) / 2 - v(x43.y)))
Rcs43 sk43 0 1k
Gcb43 0 bl43 vm 0 1m
Rcb43 bl43 0 1k
X43 vddc43 vddr43 0 0 bl43 sk43 fm_bitcell
Gcc44 0 vddc44 vm 0 1m
Rcc44 vddc44 0 1k
Gcr44 0 vddr44 vm 0 0.1
Rcr44 vddr44 0 10
Bcs44 0 sk44 I = 0.3m * tanh(10 * (v(vddr44) / 2 - v(x44.y)))
Rcs44 sk44 0 1k
Gcb44 0 bl44 vm 0 1m
Rcb44 bl44 0 1k
X44 vddc44 vddr44 0 0 bl44 sk44 fm_bitcell
Gcc45 0 vddc45 vm 0 1m
Rcc45 vddc45 0 1k
Gcr45 0 vddr45 vm 0 0.1
Rcr45 vddr45 0 10
Bcs45 0 sk45 I = 0.3m * tanh(10 * (v(vddr45) / 2 - v(x45.y)))
Rcs45 sk45 0 1k
Gcb45 0 bl45 vm 0 1m
Rcb45 bl45 0 1k
X45 vddc45 vddr45 0 0 bl45 sk45 fm_bitcell
Gcc46 0 vddc46 vm 0 1m
Rcc46 vddc46 0 1k
Gcr46 0 vddr46 vm 0 0.1
Rcr46 vddr46 0 10
Bcs46 0 sk46 I = 0.3m * tanh(10 * (v(vddr46) / 2 - v(x46.y)))
Rcs46 sk46 0 1k
Gcb46 0 bl46 vm 0 1m
Rcb46 bl46 0 1k
X46 vddc46 vddr46 0 0 bl46 sk46 fm_bitcell
Gcc47 0 vddc47 vm 0 1m
Rcc47 vddc47 0 1k
Gcr47 0 vddr47 vm 0 0.1
Rcr47 vddr47 0 10
Bcs47 0 sk47 I = 0.3m * tanh(10 * (v(vddr47) / 2 - v(x47.y)))
Rcs47 sk47 0 1k
Gcb47 0 bl47 vm 0 1m
Rcb47 bl47 0 1k
X47 vddc47 vddr47 0 0 bl47 sk47 fm_bitcell
Gcc48 0 vddc48 vm 0 1m
Rcc48 vddc48 0 1k
Gcr48 0 vddr48 vm 0 0.1
Rcr48 vddr48 0 10
Bcs48 0 sk48 I = 0.3m * tanh(10 * (v(vddr48) / 2 - v(x48.y)))
Rcs48 sk48 0 1k
Gcb48 0 bl48 vm 0 1m
Rcb48 bl48 0 1k
X48 vddc48 vddr48 0 0 bl48 sk48 fm_bitcell
Gcc49 0 vddc49 vm 0 1m
Rcc49 vddc49 0 1k
Gcr49 0 vddr49 vm 0 0.1
Rcr49 vddr49 0 10
Bcs49 0 sk49 I = 0.3m * tanh(10 * (v(vddr49) / 2 - v(x49.y)))
Rcs49 sk49 0 1k
Gcb49 0 bl49 vm 0 1m
Rcb49 bl49 0 1k
X49 vddc49 vddr49 0 0 bl49 sk49 fm_bitcell
Gcc50 0 vddc50 vm 0 1m
Rcc50 vddc50 0 1k
Gcr50 0 vddr50 vm 0 0.1
Rcr50 vddr50 0 10
Bcs50 0 sk50 I = 0.3m * tanh(10 * (v(vddr50) / 2 - v(x50.y)))
Rcs50 sk50 0 1k
Gcb50 0 bl50 vm 0 1m
Rcb50 bl50 0 1k
X50 vddc50 vddr50 0 0 bl50 sk50 fm_bitcell
Gcc51 0 vddc51 vm 0 1m
Rcc51 vddc51 0 1k
Gcr51 0 vddr51 vm 0 0.1
Rcr51 vddr51 0 10
Bcs51 0 sk51 I = 0.3m * tanh(10 * (v(vddr51) / 2 - v(x51.y)))
Rcs51 sk51 0 1k
Gcb51 0 bl51 vm 0 1m
Rcb51 bl51 0 1k
X51 vddc51 vddr51 0 0 bl51 sk51 fm_bitcell
Gcc52 0 vddc52 vm 0 1m
Rcc52 vddc52 0 1k
Gcr52 0 vddr52 vm 0 0.1
Rcr52 vddr52 0 10
Bcs52 0 sk52 I = 0.3m * tanh(10 * (v(vddr52) / 2 - v(x52.y)))
Rcs52 sk52 0 1k
Gcb52 0 bl52 vm 0 1m
Rcb52 bl52 0 1k
X52 vddc52 vddr52 0 0 bl52 sk52 fm_bitcell
Gcc53 0 vddc53 vm 0 1m
Rcc53 vddc53 0 1k
Gcr53 0 vddr53 vm 0 0.1
Rcr53 vddr53 0 10
Bcs53 0 sk53 I = 0.3m * tanh(10 * (v(vddr53) / 2 - v(x53.y)))
Rcs53 sk53 0 1k
Gcb53 0 bl53 vm 0 1m
Rcb53 bl53 0 1k
X53 vddc53 vddr53 0 0 bl53 sk53 fm_bitcell
Gcc54 0 vddc54 vm 0 1m
Rcc54 vddc54 0 1k
Gcr54 0 vddr54 vm 0 0.1
Rcr54 vddr54 0 10
Bcs54 0 sk54 I = 0.3m * tanh(10 * (v(vddr54) / 2 - v(x54.y)))
Rcs54 sk54 0 1k
Gcb54 0 bl54 vm 0 1m
Rcb54 bl54 0 1k
X54 vddc54 vddr54 0 0 bl54 sk54 fm_bitcell
Gcc55 0 vddc55 vm 0 1m
Rcc55 vddc55 0 1k
Gcr55 0 vddr55 vm 0 0.1
Rcr55 vddr55 0 10
Bcs55 0 sk55 I = 0.3m * tanh(10 * (v(vddr55) / 2 - v(x55.y)))
Rcs55 sk55 0 1k
Gcb55 0 bl55 vm 0 1m
Rcb55 bl55 0 1k
X55 vddc55 vddr55 0 0 bl55 sk55 fm_bitcell
Gcc56 0 vddc56 vm 0 1m
Rcc56 vddc56 0 1k
Gcr56 0 vddr56 vm 0 0.1
Rcr56 vddr56 0 10
Bcs56 0 sk56 I = 0.3m * tanh(10 * (v(vddr56) / 2 - v(x56.y)))
Rcs56 sk56 0 1k
Gcb56 0 bl56 vm 0 1m
Rcb56 bl56 0 1k
X56 vddc56 vddr56 0 0 bl56 sk56 fm_bitcell
Gcc57 0 vddc57 vm 0 1m
Rcc57 vddc57 0 1k
Gcr57 0 vddr57 vm 0 0.1
Rcr57 vddr57 0 10
Bcs57 0 sk57 I = 0.3m * tanh(10 * (v(vddr57) / 2 - v(x57.y)))
Rcs57 sk57 0 1k
Gcb57 0 bl57 vm 0 1m
Rcb57 bl57 0 1k
X57 vddc57 vddr57 0 0 bl57 sk57 fm_bitcell
Gcc58 0 vddc58 vm 0 1m
Rcc58 vddc58 0 1k
Gcr58 0 vddr58 vm 0 0.1
Rcr58 vddr58 0 10
Bcs58 0 sk58 I = 0.3m * tanh(10 * (v(vddr58) / 2 - v(x58.y)))
Rcs58 sk58 0 1k
Gcb58 0 bl58 vm 0 1m
Rcb58 bl58 0 1k
X58 vddc58 vddr58 0 0 bl58 sk58 fm_bitcell
Gcc59 0 vddc59 vm 0 1m
Rcc59 vddc59 0 1k
Gcr59 0 vddr59 vm 0 0.1
Rcr59 vddr59 0 10
Bcs59 0 sk59 I = 0.3m * tanh(10 * (v(vddr59) / 2 - v(x59.y)))
Rcs59 sk59 0 1k
Gcb59 0 bl59 vm 0 1m
Rcb59 bl59 0 1k
X59 vddc59 vddr59 0 0 bl59 sk59 fm_bitcell
Gcc60 0 vddc60 vm 0 1m
Rcc60 vddc60 0 1k
Gcr60 0 vddr60 vm 0 0.1
Rcr60 vddr60 0 10
Bcs60 0 sk60 I = 0.3m * tanh(10 * (v(vddr60) / 2 - v(x60.y)))
Rcs60 sk60 0 1k
Gcb60 0 bl60 vm 0 1m
Rcb60 bl60 0 1k
X60 vddc60 vddr60 0 0 bl60 sk60 fm_bitcell
Gcc61 0 vddc61 vm 0 1m
Rcc61 vddc61 0 1k
Gcr61 0 vddr61 vm 0 0.1
Rcr61 vddr61 0 10
Bcs61 0 sk61 I = 0.3m * tanh(10 * (v(vddr61) / 2 - v(x61.y)))
Rcs61 sk61 0 1k
Gcb61 0 bl61 vm 0 1m
Rcb61 bl61 0 1k
X61 vddc61 vddr61 0 0 bl61 sk61 fm_bitcell
Gcc62 0 vddc62 vm 0 1m
Rcc62 vddc62 0 1k
Gcr62 0 vddr62 vm 0 0.1
Rcr62 vddr62 0 10
Bcs62 0 sk62 I = 0.3m * tanh(10 * (v(vddr62) / 2 - v(x62.y)))
Rcs62 sk62 0 1k
Gcb62 0 bl62 vm 0 1m
Rcb62 bl62 0 1k
X62 vddc62 vddr62 0 0 bl62 sk62 fm_bitcell
Gcc63 0 vddc63 vm 0 1m
Rcc63 vddc63 0 1k
Gcr63 0 vddr63 vm 0 0.1
Rcr63 vddr63 0 10
Bcs63 0 sk63 I = 0.3m * tanh(10 * (v(vddr63) / 2 - v(x63.y)))
Rcs63 sk63 0 1k
Gcb63 0 bl63 vm 0 1m
Rcb63 bl63 0 1k
X63 vddc63 vddr63 0 0 bl63 sk63 fm_bitcell
Gcc64 0 vddc64 vm 0 1m
Rcc64 vddc64 0 1k
Gcr64 0 vddr64 vm 0 0.1
Rcr64 vddr64 0 10
Bcs64 0 sk64 I = 0.3m * tanh(10 * (v(vddr64) / 2 - v(x64.y)))
Rcs64 sk64 0 1k
Gcb64 0 bl64 vm 0 1m
Rcb64 bl64 0 1k
X64 vddc64 vddr64 0 0 bl64 sk64 fm_bitcell
.nodeset v(x1.vx)={vdd/2} v(x1.a)={vdd/2} v(x1.b)=1m v(x1.y)={vdd/2} v(sk1)=0
.nodeset v(x2.vx)={vdd/2} v(x2.a)={vdd/2} v(x2.b)=1m v(x2.y)={vdd/2} v(sk2)=0
.nodeset v(x3.vx)={vdd/2} v(x3.a)={vdd/2} v(x3.b)=1m v(x3.y)={vdd/2} v(sk3)=0
.nodeset v(x4.vx)={vdd/2} v(x4.a)={vdd/2} v(x4.b)=1m v(x4.y)={vdd/2} v(sk4)=0
.nodeset v(x5.vx)={vdd/2} v(x5.a)={vdd/2} v(x5.b)=1m v(x5.y)={vdd/2} v(sk5)=0
.nodeset v(x6.vx)={vdd/2} v(x6.a)={vdd/2} v(x6.b)=1m v(x6.y)={vdd/2} v(sk6)=0
.nodeset v(x7.vx)={vdd/2} v(x7.a)={vdd/2} v(x7.b)=1m v(x7.y)={vdd/2} v(sk7)=0
.nodeset v(x8.vx)={vdd/2} v(x8.a)={vdd/2} v(x8.b)=1m v(x8.y)={vdd/2} v(sk8)=0
.nodeset v(x9.vx)={vdd/2} v(x9.a)={vdd/2} v(x9.b)=1m v(x9.y)={vdd/2} v(sk9)=0
.nodeset v(x10.vx)={vdd/2} v(x10.a)={vdd/2} v(x10.b)=1m v(x10.y)={vdd/2} v(sk10)=0
.nodeset v(x11.vx)={vdd/2} v(x11.a)={vdd/2} v(x11.b)=1m v(x11.y)={vdd/2} v(sk11)=0
.nodeset v(x12.vx)={vdd/2} v(x12.a)={vdd/2} v(x12.b)=1m v(x12.y)={vdd/2} v(sk12)=0
.nodeset v(x13.vx)={vdd/2} v(x13.a)={vdd/2} v(x13.b)=1m v(x13.y)={vdd/2} v(sk13)=0
.nodeset v(x14.vx)={vdd/2} v(x14.a)={vdd/2} v(x14.b)=1m v(x14.y)={vdd/2} v(sk14)=0
.nodeset v(x15.vx)={vdd/2} v(x15.a)={vdd/2} v(x15.b)=1m v(x15.y)={vdd/2} v(sk15)=0
.nodeset v(x16.vx)={vdd/2} v(x16.a)={vdd/2} v(x16.b)=1m v(x16.y)={vdd/2} v(sk16)=0
.nodeset v(x17.vx)={vdd/2} v(x17.a)={vdd/2} v(x17.b)=1m v(x17.y)={vdd/2} v(sk17)=0
.nodeset v(x18.vx)={vdd/2} v(x18.a)={vdd/2} v(x18.b)=1m v(x18.y)={vdd/2} v(sk18)=0
.nodeset v(x19.vx)={vdd/2} v(x19.a)={vdd/2} v(x19.b)=1m v(x19.y)={vdd/2} v(sk19)=0
.nodeset v(x20.vx)={vdd/2} v(x20.a)={vdd/2} v(x20.b)=1m v(x20.y)={vdd/2} v(sk20)=0
.nodeset v(x21.vx)={vdd/2} v(x21.a)={vdd/2} v(x21.b)=1m v(x21.y)={vdd/2} v(sk21)=0
.nodeset v(x22.vx)={vdd/2} v(x22.a)={vdd/2} v(x22.b)=1m v(x22.y)={vdd/2} v(sk22)=0
.nodeset v(x23.vx)={vdd/2} v(x23.a)={vdd/2} v(x23.b)=1m v(x23.y)={vdd/2} v(sk23)=0
.nodeset v(x24.vx)={vdd/2} v(x24.a)={vdd/2} v(x24.b)=1m v(x24.y)={vdd/2} v(sk24)=0
.nodeset v(x25.vx)={vdd/2} v(x25.a)={vdd/2} v(x25.b)=1m v(x25.y)={vdd/2} v(sk25)=0
.nodeset v(x26.vx)={vdd/2} v(x26.a)={vdd/2} v(x26.b)=1m v(x26.y)={vdd/2} v(sk26)=0
.nodeset v(x27.vx)={vdd/2} v(x27.a)={vdd/2} v(x27.b)=1m v(x27.y)={vdd/2} v(sk27)=0
.nodeset v(x28.vx)={vdd/2} v(x28.a)={vdd/2} v(x28.b)=1m v(x28.y)={vdd/2} v(sk28)=0
.nodeset v(x29.vx)={vdd/2} v(x29.a)={vdd/2} v(x29.b)=1m v(x29.y)={vdd/2} v(sk29)=0
.nodeset v(x30.vx)={vdd/2} v(x30.a)={vdd/2} v(x30.b)=1m v(x30.y)={vdd/2} v(sk30)=0
.nodeset v(x31.vx)={vdd/2} v(x31.a)={vdd/2} v(x31.b)=1m v(x31.y)={vdd/2} v(sk31)=0
.nodeset v(x32.vx)={vdd/2} v(x32.a)={vdd/2} v(x32.b)=1m v(x32.y)={vdd/2} v(sk32)=0
.nodeset v(x33.vx)={vdd/2} v(x33.a)={vdd/2} v(x33.b)=1m v(x33.y)={vdd/2} v(sk33)=0
.nodeset v(x34.vx)={vdd/2} v(x34.a)={vdd/2} v(x34.b)=1m v(x34.y)={vdd/2} v(sk34)=0
.nodeset v(x35.vx)={vdd/2} v(x35.a)={vdd/2} v(x35.b)=1m v(x35.y)={vdd/2} v(sk35)=0
.nodeset v(x36.vx)={vdd/2} v(x36.a)={vdd/2} v(x36.b)=1m v(x36.y)={vdd/2} v(sk36)=0
.nodeset v(x37.vx)={vdd/2} v(x37.a)={vdd/2} v(x37.b)=1m v(x37.y)={vdd/2} v(sk37)=0
.nodeset v(x38.vx)={vdd/2} v(x38.a)={vdd/2} v(x38.b)=1m v(x38.y)={vdd/2} v(sk38)=0
.nodeset v(x39.vx)={vdd/2} v(x39.a)={vdd/2} v(x39.b)=1m v(x39.y)={vdd/2} v(sk39)=0
.nodeset v(x40.vx)={vdd/2} v(x40.a)={vdd/2} v(x40.b)=1m v(x40.y)={vdd/2} v(sk40)=0
.nodeset v(x41.vx)={vdd/2} v(x41.a)={vdd/2} v(x41.b)=1m v(x41.y)={vdd/2} v(sk41)=0
.nodeset v(x42.vx)={vdd/2} v(x42.a)={vdd/2} v(x42.b)=1m v(x42.y)={vdd/2} v(sk42)=0
.nodeset v(x43.vx)={vdd/2} v(x43.a)={vdd/2} v(x43.b)=1m v(x43.y)={vdd/2} v(sk43)=0
.nodeset v(x44.vx)={vdd/2} v(x44.a)={vdd/2} v(x44.b)=1m v(x44.y)={vdd/2} v(sk44)=0
.nodeset v(x45.vx)={vdd/2} v(x45.a)={vdd/2} v(x45.b)=1m v(x45.y)={vdd/2} v(sk45)=0
.nodeset v(x46.vx)={vdd/2} v(x46.a)={vdd/2} v(x46.b)=1m v(x46.y)={vdd/2} v(sk46)=0
.nodeset v(x47.vx)={vdd/2} v(x47.a)={vdd/2} v(x47.b)=1m v(x47.y)={vdd/2} v(sk47)=0
.nodeset v(x48.vx)={vdd/2} v(x48.a)={vdd/2} v(x48.b)=1m v(x48.y)={vdd/2} v(sk48)=0
.nodeset v(x49.vx)={vdd/2} v(x49.a)={vdd/2} v(x49.b)=1m v(x49.y)={vdd/2} v(sk49)=0
.nodeset v(x50.vx)={vdd/2} v(x50.a)={vdd/2} v(x50.b)=1m v(x50.y)={vdd/2} v(sk50)=0
.nodeset v(x51.vx)={vdd/2} v(x51.a)={vdd/2} v(x51.b)=1m v(x51.y)={vdd/2} v(sk51)=0
.nodeset v(x52.vx)={vdd/2} v(x52.a)={vdd/2} v(x52.b)=1m v(x52.y)={vdd/2} v(sk52)=0
.nodeset v(x53.vx)={vdd/2} v(x53.a)={vdd/2} v(x53.b)=1m v(x53.y)={vdd/2} v(sk53)=0
.nodeset v(x54.vx)={vdd/2} v(x54.a)={vdd/2} v(x54.b)=1m v(x54.y)={vdd/2} v(sk54)=0
.nodeset v(x55.vx)={vdd/2} v(x55.a)={vdd/2} v(x55.b)=1m v(x55.y)={vdd/2} v(sk55)=0
.nodeset v(x56.vx)={vdd/2} v(x56.a)={vdd/2} v(x56.b)=1m v(x56.y)={vdd/2} v(sk56)=0
.nodeset v(x57.vx)={vdd/2} v(x57.a)={vdd/2} v(x57.b)=1m v(x57.y)={vdd/2} v(sk57)=0
.nodeset v(x58.vx)={vdd/2} v(x58.a)={vdd/2} v(x58.b)=1m v(x58.y)={vdd/2} v(sk58)=0
.nodeset v(x59.vx)={vdd/2} v(x59.a)={vdd/2} v(x59.b)=1m v(x59.y)={vdd/2} v(sk59)=0
.nodeset v(x60.vx)={vdd/2} v(x60.a)={vdd/2} v(x60.b)=1m v(x60.y)={vdd/2} v(sk60)=0
.nodeset v(x61.vx)={vdd/2} v(x61.a)={vdd/2} v(x61.b)=1m v(x61.y)={vdd/2} v(sk61)=0
.nodeset v(x62.vx)={vdd/2} v(x62.a)={vdd/2} v(x62.b)=1m v(x62.y)={vdd/2} v(sk62)=0
.nodeset v(x63.vx)={vdd/2} v(x63.a)={vdd/2} v(x63.b)=1m v(x63.y)={vdd/2} v(sk63)=0
.nodeset v(x64.vx)={vdd/2} v(x64.a)={vdd/2} v(x64.b)=1m v(x64.y)={vdd/2} v(sk64)=0
.control
set num_threads=1
alter vm dc = 1.8
* enrollment, 1.8 V 27 C
option temp = 27
op
let e = vector(64)
let yres = vector(64)
let e[0] = v(sk1) * 1000
let yres[0] = v(x1.y) - v(vddr1) / 2
let e[1] = v(sk2) * 1000
let yres[1] = v(x2.y) - v(vddr2) / 2
let e[2] = v(sk3) * 1000
let yres[2] = v(x3.y) - v(vddr3) / 2
let e[3] = v(sk4) * 1000
let yres[3] = v(x4.y) - v(vddr4) / 2
let e[4] = v(sk5) * 1000
let yres[4] = v(x5.y) - v(vddr5) / 2
let e[5] = v(sk6) * 1000
let yres[5] = v(x6.y) - v(vddr6) / 2
let e[6] = v(sk7) * 1000
let yres[6] = v(x7.y) - v(vddr7) / 2
let e[7] = v(sk8) * 1000
let yres[7] = v(x8.y) - v(vddr8) / 2
let e[8] = v(sk9) * 1000
let yres[8] = v(x9.y) - v(vddr9) / 2
let e[9] = v(sk10) * 1000
let yres[9] = v(x10.y) - v(vddr10) / 2
let e[10] = v(sk11) * 1000
let yres[10] = v(x11.y) - v(vddr11) / 2
let e[11] = v(sk12) * 1000
let yres[11] = v(x12.y) - v(vddr12) / 2
let e[12] = v(sk13) * 1000
let yres[12] = v(x13.y) - v(vddr13) / 2
let e[13] = v(sk14) * 1000
let yres[13] = v(x14.y) - v(vddr14) / 2
let e[14] = v(sk15) * 1000
let yres[14] = v(x15.y) - v(vddr15) / 2
let e[15] = v(sk16) * 1000
let yres[15] = v(x16.y) - v(vddr16) / 2
let e[16] = v(sk17) * 1000
let yres[16] = v(x17.y) - v(vddr17) / 2
let e[17] = v(sk18) * 1000
let yres[17] = v(x18.y) - v(vddr18) / 2
let e[18] = v(sk19) * 1000
let yres[18] = v(x19.y) - v(vddr19) / 2
let e[19] = v(sk20) * 1000
let yres[19] = v(x20.y) - v(vddr20) / 2
let e[20] = v(sk21) * 1000
let yres[20] = v(x21.y) - v(vddr21) / 2
let e[21] = v(sk22) * 1000
let yres[21] = v(x22.y) - v(vddr22) / 2
let e[22] = v(sk23) * 1000
let yres[22] = v(x23.y) - v(vddr23) / 2
let e[23] = v(sk24) * 1000
let yres[23] = v(x24.y) - v(vddr24) / 2
let e[24] = v(sk25) * 1000
let yres[24] = v(x25.y) - v(vddr25) / 2
let e[25] = v(sk26) * 1000
let yres[25] = v(x26.y) - v(vddr26) / 2
let e[26] = v(sk27) * 1000
let yres[26] = v(x27.y) - v(vddr27) / 2
let e[27] = v(sk28) * 1000
let yres[27] = v(x28.y) - v(vddr28) / 2
let e[28] = v(sk29) * 1000
let yres[28] = v(x29.y) - v(vddr29) / 2
let e[29] = v(sk30) * 1000
let yres[29] = v(x30.y) - v(vddr30) / 2
let e[30] = v(sk31) * 1000
let yres[30] = v(x31.y) - v(vddr31) / 2
let e[31] = v(sk32) * 1000
let yres[31] = v(x32.y) - v(vddr32) / 2
let e[32] = v(sk33) * 1000
let yres[32] = v(x33.y) - v(vddr33) / 2
let e[33] = v(sk34) * 1000
let yres[33] = v(x34.y) - v(vddr34) / 2
let e[34] = v(sk35) * 1000
let yres[34] = v(x35.y) - v(vddr35) / 2
let e[35] = v(sk36) * 1000
let yres[35] = v(x36.y) - v(vddr36) / 2
let e[36] = v(sk37) * 1000
let yres[36] = v(x37.y) - v(vddr37) / 2
let e[37] = v(sk38) * 1000
let yres[37] = v(x38.y) - v(vddr38) / 2
let e[38] = v(sk39) * 1000
let yres[38] = v(x39.y) - v(vddr39) / 2
let e[39] = v(sk40) * 1000
let yres[39] = v(x40.y) - v(vddr40) / 2
let e[40] = v(sk41) * 1000
let yres[40] = v(x41.y) - v(vddr41) / 2
let e[41] = v(sk42) * 1000
let yres[41] = v(x42.y) - v(vddr42) / 2
let e[42] = v(sk43) * 1000
let yres[42] = v(x43.y) - v(vddr43) / 2
let e[43] = v(sk44) * 1000
let yres[43] = v(x44.y) - v(vddr44) / 2
let e[44] = v(sk45) * 1000
let yres[44] = v(x45.y) - v(vddr45) / 2
let e[45] = v(sk46) * 1000
let yres[45] = v(x46.y) - v(vddr46) / 2
let e[46] = v(sk47) * 1000
let yres[46] = v(x47.y) - v(vddr47) / 2
let e[47] = v(sk48) * 1000
let yres[47] = v(x48.y) - v(vddr48) / 2
let e[48] = v(sk49) * 1000
let yres[48] = v(x49.y) - v(vddr49) / 2
let e[49] = v(sk50) * 1000
let yres[49] = v(x50.y) - v(vddr50) / 2
let e[50] = v(sk51) * 1000
let yres[50] = v(x51.y) - v(vddr51) / 2
let e[51] = v(sk52) * 1000
let yres[51] = v(x52.y) - v(vddr52) / 2
let e[52] = v(sk53) * 1000
let yres[52] = v(x53.y) - v(vddr53) / 2
let e[53] = v(sk54) * 1000
let yres[53] = v(x54.y) - v(vddr54) / 2
let e[54] = v(sk55) * 1000
let yres[54] = v(x55.y) - v(vddr55) / 2
let e[55] = v(sk56) * 1000
let yres[55] = v(x56.y) - v(vddr56) / 2
let e[56] = v(sk57) * 1000
let yres[56] = v(x57.y) - v(vddr57) / 2
let e[57] = v(sk58) * 1000
let yres[57] = v(x58.y) - v(vddr58) / 2
let e[58] = v(sk59) * 1000
let yres[58] = v(x59.y) - v(vddr59) / 2
let e[59] = v(sk60) * 1000
let yres[59] = v(x60.y) - v(vddr60) / 2
let e[60] = v(sk61) * 1000
let yres[60] = v(x61.y) - v(vddr61) / 2
let e[61] = v(sk62) * 1000
let yres[61] = v(x62.y) - v(vddr62) / 2
let e[62] = v(sk63) * 1000
let yres[62] = v(x63.y) - v(vddr63) / 2
let e[63] = v(sk64) * 1000
let yres[63] = v(x64.y) - v(vddr64) / 2
let omax = vecmax(abs(e))
let rmax = vecmax(abs(yres))
let ok_e = 1
if omax > 200
  let ok_e = 0
end
if rmax > 0.1
  let ok_e = 0
end
echo info: enrollment, 1.8 V 27 C: largest offset magnitude $&omax mV, largest output distance from VDDR/2 $&rmax V
alter vm dc = 1.62
* extreme 1.62 V 0 C
option temp = 0
op
let ex0 = vector(64)
let yres = vector(64)
let ex0[0] = v(sk1) * 1000
let yres[0] = v(x1.y) - v(vddr1) / 2
let ex0[1] = v(sk2) * 1000
let yres[1] = v(x2.y) - v(vddr2) / 2
let ex0[2] = v(sk3) * 1000
let yres[2] = v(x3.y) - v(vddr3) / 2
let ex0[3] = v(sk4) * 1000
let yres[3] = v(x4.y) - v(vddr4) / 2
let ex0[4] = v(sk5) * 1000
let yres[4] = v(x5.y) - v(vddr5) / 2
let ex0[5] = v(sk6) * 1000
let yres[5] = v(x6.y) - v(vddr6) / 2
let ex0[6] = v(sk7) * 1000
let yres[6] = v(x7.y) - v(vddr7) / 2
let ex0[7] = v(sk8) * 1000
let yres[7] = v(x8.y) - v(vddr8) / 2
let ex0[8] = v(sk9) * 1000
let yres[8] = v(x9.y) - v(vddr9) / 2
let ex0[9] = v(sk10) * 1000
let yres[9] = v(x10.y) - v(vddr10) / 2
let ex0[10] = v(sk11) * 1000
let yres[10] = v(x11.y) - v(vddr11) / 2
let ex0[11] = v(sk12) * 1000
let yres[11] = v(x12.y) - v(vddr12) / 2
let ex0[12] = v(sk13) * 1000
let yres[12] = v(x13.y) - v(vddr13) / 2
let ex0[13] = v(sk14) * 1000
let yres[13] = v(x14.y) - v(vddr14) / 2
let ex0[14] = v(sk15) * 1000
let yres[14] = v(x15.y) - v(vddr15) / 2
let ex0[15] = v(sk16) * 1000
let yres[15] = v(x16.y) - v(vddr16) / 2
let ex0[16] = v(sk17) * 1000
let yres[16] = v(x17.y) - v(vddr17) / 2
let ex0[17] = v(sk18) * 1000
let yres[17] = v(x18.y) - v(vddr18) / 2
let ex0[18] = v(sk19) * 1000
let yres[18] = v(x19.y) - v(vddr19) / 2
let ex0[19] = v(sk20) * 1000
let yres[19] = v(x20.y) - v(vddr20) / 2
let ex0[20] = v(sk21) * 1000
let yres[20] = v(x21.y) - v(vddr21) / 2
let ex0[21] = v(sk22) * 1000
let yres[21] = v(x22.y) - v(vddr22) / 2
let ex0[22] = v(sk23) * 1000
let yres[22] = v(x23.y) - v(vddr23) / 2
let ex0[23] = v(sk24) * 1000
let yres[23] = v(x24.y) - v(vddr24) / 2
let ex0[24] = v(sk25) * 1000
let yres[24] = v(x25.y) - v(vddr25) / 2
let ex0[25] = v(sk26) * 1000
let yres[25] = v(x26.y) - v(vddr26) / 2
let ex0[26] = v(sk27) * 1000
let yres[26] = v(x27.y) - v(vddr27) / 2
let ex0[27] = v(sk28) * 1000
let yres[27] = v(x28.y) - v(vddr28) / 2
let ex0[28] = v(sk29) * 1000
let yres[28] = v(x29.y) - v(vddr29) / 2
let ex0[29] = v(sk30) * 1000
let yres[29] = v(x30.y) - v(vddr30) / 2
let ex0[30] = v(sk31) * 1000
let yres[30] = v(x31.y) - v(vddr31) / 2
let ex0[31] = v(sk32) * 1000
let yres[31] = v(x32.y) - v(vddr32) / 2
let ex0[32] = v(sk33) * 1000
let yres[32] = v(x33.y) - v(vddr33) / 2
let ex0[33] = v(sk34) * 1000
let yres[33] = v(x34.y) - v(vddr34) / 2
let ex0[34] = v(sk35) * 1000
let yres[34] = v(x35.y) - v(vddr35) / 2
let ex0[35] = v(sk36) * 1000
let yres[35] = v(x36.y) - v(vddr36) / 2
let ex0[36] = v(sk37) * 1000
let yres[36] = v(x37.y) - v(vddr37) / 2
let ex0[37] = v(sk38) * 1000
let yres[37] = v(x38.y) - v(vddr38) / 2
let ex0[38] = v(sk39) * 1000
let yres[38] = v(x39.y) - v(vddr39) / 2
let ex0[39] = v(sk40) * 1000
let yres[39] = v(x40.y) - v(vddr40) / 2
let ex0[40] = v(sk41) * 1000
let yres[40] = v(x41.y) - v(vddr41) / 2
let ex0[41] = v(sk42) * 1000
let yres[41] = v(x42.y) - v(vddr42) / 2
let ex0[42] = v(sk43) * 1000
let yres[42] = v(x43.y) - v(vddr43) / 2
let ex0[43] = v(sk44) * 1000
let yres[43] = v(x44.y) - v(vddr44) / 2
let ex0[44] = v(sk45) * 1000
let yres[44] = v(x45.y) - v(vddr45) / 2
let ex0[45] = v(sk46) * 1000
let yres[45] = v(x46.y) - v(vddr46) / 2
let ex0[46] = v(sk47) * 1000
let yres[46] = v(x47.y) - v(vddr47) / 2
let ex0[47] = v(sk48) * 1000
let yres[47] = v(x48.y) - v(vddr48) / 2
let ex0[48] = v(sk49) * 1000
let yres[48] = v(x49.y) - v(vddr49) / 2
let ex0[49] = v(sk50) * 1000
let yres[49] = v(x50.y) - v(vddr50) / 2
let ex0[50] = v(sk51) * 1000
let yres[50] = v(x51.y) - v(vddr51) / 2
let ex0[51] = v(sk52) * 1000
let yres[51] = v(x52.y) - v(vddr52) / 2
let ex0[52] = v(sk53) * 1000
let yres[52] = v(x53.y) - v(vddr53) / 2
let ex0[53] = v(sk54) * 1000
let yres[53] = v(x54.y) - v(vddr54) / 2
let ex0[54] = v(sk55) * 1000
let yres[54] = v(x55.y) - v(vddr55) / 2
let ex0[55] = v(sk56) * 1000
let yres[55] = v(x56.y) - v(vddr56) / 2
let ex0[56] = v(sk57) * 1000
let yres[56] = v(x57.y) - v(vddr57) / 2
let ex0[57] = v(sk58) * 1000
let yres[57] = v(x58.y) - v(vddr58) / 2
let ex0[58] = v(sk59) * 1000
let yres[58] = v(x59.y) - v(vddr59) / 2
let ex0[59] = v(sk60) * 1000
let yres[59] = v(x60.y) - v(vddr60) / 2
let ex0[60] = v(sk61) * 1000
let yres[60] = v(x61.y) - v(vddr61) / 2
let ex0[61] = v(sk62) * 1000
let yres[61] = v(x62.y) - v(vddr62) / 2
let ex0[62] = v(sk63) * 1000
let yres[62] = v(x63.y) - v(vddr63) / 2
let ex0[63] = v(sk64) * 1000
let yres[63] = v(x64.y) - v(vddr64) / 2
let omax = vecmax(abs(ex0))
let rmax = vecmax(abs(yres))
let ok_ex0 = 1
if omax > 200
  let ok_ex0 = 0
end
if rmax > 0.1
  let ok_ex0 = 0
end
echo info: extreme 1.62 V 0 C: largest offset magnitude $&omax mV, largest output distance from VDDR/2 $&rmax V
let d = ex0 - op1.e
let dmu = mean(d)
let dsg = sqrt(mean((d - dmu) * (d - dmu)))
alter vm dc = 1.62
* extreme 1.62 V 70 C
option temp = 70
op
let ex1 = vector(64)
let yres = vector(64)
let ex1[0] = v(sk1) * 1000
let yres[0] = v(x1.y) - v(vddr1) / 2
let ex1[1] = v(sk2) * 1000
let yres[1] = v(x2.y) - v(vddr2) / 2
let ex1[2] = v(sk3) * 1000
let yres[2] = v(x3.y) - v(vddr3) / 2
let ex1[3] = v(sk4) * 1000
let yres[3] = v(x4.y) - v(vddr4) / 2
let ex1[4] = v(sk5) * 1000
let yres[4] = v(x5.y) - v(vddr5) / 2
let ex1[5] = v(sk6) * 1000
let yres[5] = v(x6.y) - v(vddr6) / 2
let ex1[6] = v(sk7) * 1000
let yres[6] = v(x7.y) - v(vddr7) / 2
let ex1[7] = v(sk8) * 1000
let yres[7] = v(x8.y) - v(vddr8) / 2
let ex1[8] = v(sk9) * 1000
let yres[8] = v(x9.y) - v(vddr9) / 2
let ex1[9] = v(sk10) * 1000
let yres[9] = v(x10.y) - v(vddr10) / 2
let ex1[10] = v(sk11) * 1000
let yres[10] = v(x11.y) - v(vddr11) / 2
let ex1[11] = v(sk12) * 1000
let yres[11] = v(x12.y) - v(vddr12) / 2
let ex1[12] = v(sk13) * 1000
let yres[12] = v(x13.y) - v(vddr13) / 2
let ex1[13] = v(sk14) * 1000
let yres[13] = v(x14.y) - v(vddr14) / 2
let ex1[14] = v(sk15) * 1000
let yres[14] = v(x15.y) - v(vddr15) / 2
let ex1[15] = v(sk16) * 1000
let yres[15] = v(x16.y) - v(vddr16) / 2
let ex1[16] = v(sk17) * 1000
let yres[16] = v(x17.y) - v(vddr17) / 2
let ex1[17] = v(sk18) * 1000
let yres[17] = v(x18.y) - v(vddr18) / 2
let ex1[18] = v(sk19) * 1000
let yres[18] = v(x19.y) - v(vddr19) / 2
let ex1[19] = v(sk20) * 1000
let yres[19] = v(x20.y) - v(vddr20) / 2
let ex1[20] = v(sk21) * 1000
let yres[20] = v(x21.y) - v(vddr21) / 2
let ex1[21] = v(sk22) * 1000
let yres[21] = v(x22.y) - v(vddr22) / 2
let ex1[22] = v(sk23) * 1000
let yres[22] = v(x23.y) - v(vddr23) / 2
let ex1[23] = v(sk24) * 1000
let yres[23] = v(x24.y) - v(vddr24) / 2
let ex1[24] = v(sk25) * 1000
let yres[24] = v(x25.y) - v(vddr25) / 2
let ex1[25] = v(sk26) * 1000
let yres[25] = v(x26.y) - v(vddr26) / 2
let ex1[26] = v(sk27) * 1000
let yres[26] = v(x27.y) - v(vddr27) / 2
let ex1[27] = v(sk28) * 1000
let yres[27] = v(x28.y) - v(vddr28) / 2
let ex1[28] = v(sk29) * 1000
let yres[28] = v(x29.y) - v(vddr29) / 2
let ex1[29] = v(sk30) * 1000
let yres[29] = v(x30.y) - v(vddr30) / 2
let ex1[30] = v(sk31) * 1000
let yres[30] = v(x31.y) - v(vddr31) / 2
let ex1[31] = v(sk32) * 1000
let yres[31] = v(x32.y) - v(vddr32) / 2
let ex1[32] = v(sk33) * 1000
let yres[32] = v(x33.y) - v(vddr33) / 2
let ex1[33] = v(sk34) * 1000
let yres[33] = v(x34.y) - v(vddr34) / 2
let ex1[34] = v(sk35) * 1000
let yres[34] = v(x35.y) - v(vddr35) / 2
let ex1[35] = v(sk36) * 1000
let yres[35] = v(x36.y) - v(vddr36) / 2
let ex1[36] = v(sk37) * 1000
let yres[36] = v(x37.y) - v(vddr37) / 2
let ex1[37] = v(sk38) * 1000
let yres[37] = v(x38.y) - v(vddr38) / 2
let ex1[38] = v(sk39) * 1000
let yres[38] = v(x39.y) - v(vddr39) / 2
let ex1[39] = v(sk40) * 1000
let yres[39] = v(x40.y) - v(vddr40) / 2
let ex1[40] = v(sk41) * 1000
let yres[40] = v(x41.y) - v(vddr41) / 2
let ex1[41] = v(sk42) * 1000
let yres[41] = v(x42.y) - v(vddr42) / 2
let ex1[42] = v(sk43) * 1000
let yres[42] = v(x43.y) - v(vddr43) / 2
let ex1[43] = v(sk44) * 1000
let yres[43] = v(x44.y) - v(vddr44) / 2
let ex1[44] = v(sk45) * 1000
let yres[44] = v(x45.y) - v(vddr45) / 2
let ex1[45] = v(sk46) * 1000
let yres[45] = v(x46.y) - v(vddr46) / 2
let ex1[46] = v(sk47) * 1000
let yres[46] = v(x47.y) - v(vddr47) / 2
let ex1[47] = v(sk48) * 1000
let yres[47] = v(x48.y) - v(vddr48) / 2
let ex1[48] = v(sk49) * 1000
let yres[48] = v(x49.y) - v(vddr49) / 2
let ex1[49] = v(sk50) * 1000
let yres[49] = v(x50.y) - v(vddr50) / 2
let ex1[50] = v(sk51) * 1000
let yres[50] = v(x51.y) - v(vddr51) / 2
let ex1[51] = v(sk52) * 1000
let yres[51] = v(x52.y) - v(vddr52) / 2
let ex1[52] = v(sk53) * 1000
let yres[52] = v(x53.y) - v(vddr53) / 2
let ex1[53] = v(sk54) * 1000
let yres[53] = v(x54.y) - v(vddr54) / 2
let ex1[54] = v(sk55) * 1000
let yres[54] = v(x55.y) - v(vddr55) / 2
let ex1[55] = v(sk56) * 1000
let yres[55] = v(x56.y) - v(vddr56) / 2
let ex1[56] = v(sk57) * 1000
let yres[56] = v(x57.y) - v(vddr57) / 2
let ex1[57] = v(sk58) * 1000
let yres[57] = v(x58.y) - v(vddr58) / 2
let ex1[58] = v(sk59) * 1000
let yres[58] = v(x59.y) - v(vddr59) / 2
let ex1[59] = v(sk60) * 1000
let yres[59] = v(x60.y) - v(vddr60) / 2
let ex1[60] = v(sk61) * 1000
let yres[60] = v(x61.y) - v(vddr61) / 2
let ex1[61] = v(sk62) * 1000
let yres[61] = v(x62.y) - v(vddr62) / 2
let ex1[62] = v(sk63) * 1000
let yres[62] = v(x63.y) - v(vddr63) / 2
let ex1[63] = v(sk64) * 1000
let yres[63] = v(x64.y) - v(vddr64) / 2
let omax = vecmax(abs(ex1))
let rmax = vecmax(abs(yres))
let ok_ex1 = 1
if omax > 200
  let ok_ex1 = 0
end
if rmax > 0.1
  let ok_ex1 = 0
end
echo info: extreme 1.62 V 70 C: largest offset magnitude $&omax mV, largest output distance from VDDR/2 $&rmax V
let d = ex1 - op1.e
let dmu = mean(d)
let dsg = sqrt(mean((d - dmu) * (d - dmu)))
alter vm dc = 1.98
* extreme 1.98 V 0 C
option temp = 0
op
let ex2 = vector(64)
let yres = vector(64)
let ex2[0] = v(sk1) * 1000
let yres[0] = v(x1.y) - v(vddr1) / 2
let ex2[1] = v(sk2) * 1000
let yres[1] = v(x2.y) - v(vddr2) / 2
let ex2[2] = v(sk3) * 1000
let yres[2] = v(x3.y) - v(vddr3) / 2
let ex2[3] = v(sk4) * 1000
let yres[3] = v(x4.y) - v(vddr4) / 2
let ex2[4] = v(sk5) * 1000
let yres[4] = v(x5.y) - v(vddr5) / 2
let ex2[5] = v(sk6) * 1000
let yres[5] = v(x6.y) - v(vddr6) / 2
let ex2[6] = v(sk7) * 1000
let yres[6] = v(x7.y) - v(vddr7) / 2
let ex2[7] = v(sk8) * 1000
let yres[7] = v(x8.y) - v(vddr8) / 2
let ex2[8] = v(sk9) * 1000
let yres[8] = v(x9.y) - v(vddr9) / 2
let ex2[9] = v(sk10) * 1000
let yres[9] = v(x10.y) - v(vddr10) / 2
let ex2[10] = v(sk11) * 1000
let yres[10] = v(x11.y) - v(vddr11) / 2
let ex2[11] = v(sk12) * 1000
let yres[11] = v(x12.y) - v(vddr12) / 2
let ex2[12] = v(sk13) * 1000
let yres[12] = v(x13.y) - v(vddr13) / 2
let ex2[13] = v(sk14) * 1000
let yres[13] = v(x14.y) - v(vddr14) / 2
let ex2[14] = v(sk15) * 1000
let yres[14] = v(x15.y) - v(vddr15) / 2
let ex2[15] = v(sk16) * 1000
let yres[15] = v(x16.y) - v(vddr16) / 2
let ex2[16] = v(sk17) * 1000
let yres[16] = v(x17.y) - v(vddr17) / 2
let ex2[17] = v(sk18) * 1000
let yres[17] = v(x18.y) - v(vddr18) / 2
let ex2[18] = v(sk19) * 1000
let yres[18] = v(x19.y) - v(vddr19) / 2
let ex2[19] = v(sk20) * 1000
let yres[19] = v(x20.y) - v(vddr20) / 2
let ex2[20] = v(sk21) * 1000
let yres[20] = v(x21.y) - v(vddr21) / 2
let ex2[21] = v(sk22) * 1000
let yres[21] = v(x22.y) - v(vddr22) / 2
let ex2[22] = v(sk23) * 1000
let yres[22] = v(x23.y) - v(vddr23) / 2
let ex2[23] = v(sk24) * 1000
let yres[23] = v(x24.y) - v(vddr24) / 2
let ex2[24] = v(sk25) * 1000
let yres[24] = v(x25.y) - v(vddr25) / 2
let ex2[25] = v(sk26) * 1000
let yres[25] = v(x26.y) - v(vddr26) / 2
let ex2[26] = v(sk27) * 1000
let yres[26] = v(x27.y) - v(vddr27) / 2
let ex2[27] = v(sk28) * 1000
let yres[27] = v(x28.y) - v(vddr28) / 2
let ex2[28] = v(sk29) * 1000
let yres[28] = v(x29.y) - v(vddr29) / 2
let ex2[29] = v(sk30) * 1000
let yres[29] = v(x30.y) - v(vddr30) / 2
let ex2[30] = v(sk31) * 1000
let yres[30] = v(x31.y) - v(vddr31) / 2
let ex2[31] = v(sk32) * 1000
let yres[31] = v(x32.y) - v(vddr32) / 2
let ex2[32] = v(sk33) * 1000
let yres[32] = v(x33.y) - v(vddr33) / 2
let ex2[33] = v(sk34) * 1000
let yres[33] = v(x34.y) - v(vddr34) / 2
let ex2[34] = v(sk35) * 1000
let yres[34] = v(x35.y) - v(vddr35) / 2
let ex2[35] = v(sk36) * 1000
let yres[35] = v(x36.y) - v(vddr36) / 2
let ex2[36] = v(sk37) * 1000
let yres[36] = v(x37.y) - v(vddr37) / 2
let ex2[37] = v(sk38) * 1000
let yres[37] = v(x38.y) - v(vddr38) / 2
let ex2[38] = v(sk39) * 1000
let yres[38] = v(x39.y) - v(vddr39) / 2
let ex2[39] = v(sk40) * 1000
let yres[39] = v(x40.y) - v(vddr40) / 2
let ex2[40] = v(sk41) * 1000
let yres[40] = v(x41.y) - v(vddr41) / 2
let ex2[41] = v(sk42) * 1000
let yres[41] = v(x42.y) - v(vddr42) / 2
let ex2[42] = v(sk43) * 1000
let yres[42] = v(x43.y) - v(vddr43) / 2
let ex2[43] = v(sk44) * 1000
let yres[43] = v(x44.y) - v(vddr44) / 2
let ex2[44] = v(sk45) * 1000
let yres[44] = v(x45.y) - v(vddr45) / 2
let ex2[45] = v(sk46) * 1000
let yres[45] = v(x46.y) - v(vddr46) / 2
let ex2[46] = v(sk47) * 1000
let yres[46] = v(x47.y) - v(vddr47) / 2
let ex2[47] = v(sk48) * 1000
let yres[47] = v(x48.y) - v(vddr48) / 2
let ex2[48] = v(sk49) * 1000
let yres[48] = v(x49.y) - v(vddr49) / 2
let ex2[49] = v(sk50) * 1000
let yres[49] = v(x50.y) - v(vddr50) / 2
let ex2[50] = v(sk51) * 1000
let yres[50] = v(x51.y) - v(vddr51) / 2
let ex2[51] = v(sk52) * 1000
let yres[51] = v(x52.y) - v(vddr52) / 2
let ex2[52] = v(sk53) * 1000
let yres[52] = v(x53.y) - v(vddr53) / 2
let ex2[53] = v(sk54) * 1000
let yres[53] = v(x54.y) - v(vddr54) / 2
let ex2[54] = v(sk55) * 1000
let yres[54] = v(x55.y) - v(vddr55) / 2
let ex2[55] = v(sk56) * 1000
let yres[55] = v(x56.y) - v(vddr56) / 2
let ex2[56] = v(sk57) * 1000
let yres[56] = v(x57.y) - v(vddr57) / 2
let ex2[57] = v(sk58) * 1000
let yres[57] = v(x58.y) - v(vddr58) / 2
let ex2[58] = v(sk59) * 1000
let yres[58] = v(x59.y) - v(vddr59) / 2
let ex2[59] = v(sk60) * 1000
let yres[59] = v(x60.y) - v(vddr60) / 2
let ex2[60] = v(sk61) * 1000
let yres[60] = v(x61.y) - v(vddr61) / 2
let ex2[61] = v(sk62) * 1000
let yres[61] = v(x62.y) - v(vddr62) / 2
let ex2[62] = v(sk63) * 1000
let yres[62] = v(x63.y) - v(vddr63) / 2
let ex2[63] = v(sk64) * 1000
let yres[63] = v(x64.y) - v(vddr64) / 2
let omax = vecmax(abs(ex2))
let rmax = vecmax(abs(yres))
let ok_ex2 = 1
if omax > 200
  let ok_ex2 = 0
end
if rmax > 0.1
  let ok_ex2 = 0
end
echo info: extreme 1.98 V 0 C: largest offset magnitude $&omax mV, largest output distance from VDDR/2 $&rmax V
let d = ex2 - op1.e
let dmu = mean(d)
let dsg = sqrt(mean((d - dmu) * (d - dmu)))
alter vm dc = 1.98
* extreme 1.98 V 70 C
option temp = 70
op
let ex3 = vector(64)
let yres = vector(64)
let ex3[0] = v(sk1) * 1000
let yres[0] = v(x1.y) - v(vddr1) / 2
let ex3[1] = v(sk2) * 1000
let yres[1] = v(x2.y) - v(vddr2) / 2
let ex3[2] = v(sk3) * 1000
let yres[2] = v(x3.y) - v(vddr3) / 2
let ex3[3] = v(sk4) * 1000
let yres[3] = v(x4.y) - v(vddr4) / 2
let ex3[4] = v(sk5) * 1000
let yres[4] = v(x5.y) - v(vddr5) / 2
let ex3[5] = v(sk6) * 1000
let yres[5] = v(x6.y) - v(vddr6) / 2
let ex3[6] = v(sk7) * 1000
let yres[6] = v(x7.y) - v(vddr7) / 2
let ex3[7] = v(sk8) * 1000
let yres[7] = v(x8.y) - v(vddr8) / 2
let ex3[8] = v(sk9) * 1000
let yres[8] = v(x9.y) - v(vddr9) / 2
let ex3[9] = v(sk10) * 1000
let yres[9] = v(x10.y) - v(vddr10) / 2
let ex3[10] = v(sk11) * 1000
let yres[10] = v(x11.y) - v(vddr11) / 2
let ex3[11] = v(sk12) * 1000
let yres[11] = v(x12.y) - v(vddr12) / 2
let ex3[12] = v(sk13) * 1000
let yres[12] = v(x13.y) - v(vddr13) / 2
let ex3[13] = v(sk14) * 1000
let yres[13] = v(x14.y) - v(vddr14) / 2
let ex3[14] = v(sk15) * 1000
let yres[14] = v(x15.y) - v(vddr15) / 2
let ex3[15] = v(sk16) * 1000
let yres[15] = v(x16.y) - v(vddr16) / 2
let ex3[16] = v(sk17) * 1000
let yres[16] = v(x17.y) - v(vddr17) / 2
let ex3[17] = v(sk18) * 1000
let yres[17] = v(x18.y) - v(vddr18) / 2
let ex3[18] = v(sk19) * 1000
let yres[18] = v(x19.y) - v(vddr19) / 2
let ex3[19] = v(sk20) * 1000
let yres[19] = v(x20.y) - v(vddr20) / 2
let ex3[20] = v(sk21) * 1000
let yres[20] = v(x21.y) - v(vddr21) / 2
let ex3[21] = v(sk22) * 1000
let yres[21] = v(x22.y) - v(vddr22) / 2
let ex3[22] = v(sk23) * 1000
let yres[22] = v(x23.y) - v(vddr23) / 2
let ex3[23] = v(sk24) * 1000
let yres[23] = v(x24.y) - v(vddr24) / 2
let ex3[24] = v(sk25) * 1000
let yres[24] = v(x25.y) - v(vddr25) / 2
let ex3[25] = v(sk26) * 1000
let yres[25] = v(x26.y) - v(vddr26) / 2
let ex3[26] = v(sk27) * 1000
let yres[26] = v(x27.y) - v(vddr27) / 2
let ex3[27] = v(sk28) * 1000
let yres[27] = v(x28.y) - v(vddr28) / 2
let ex3[28] = v(sk29) * 1000
let yres[28] = v(x29.y) - v(vddr29) / 2
let ex3[29] = v(sk30) * 1000
let yres[29] = v(x30.y) - v(vddr30) / 2
let ex3[30] = v(sk31) * 1000
let yres[30] = v(x31.y) - v(vddr31) / 2
let ex3[31] = v(sk32) * 1000
let yres[31] = v(x32.y) - v(vddr32) / 2
let ex3[32] = v(sk33) * 1000
let yres[32] = v(x33.y) - v(vddr33) / 2
let ex3[33] = v(sk34) * 1000
let yres[33] = v(x34.y) - v(vddr34) / 2
let ex3[34] = v(sk35) * 1000
let yres[34] = v(x35.y) - v(vddr35) / 2
let ex3[35] = v(sk36) * 1000
let yres[35] = v(x36.y) - v(vddr36) / 2
let ex3[36] = v(sk37) * 1000
let yres[36] = v(x37.y) - v(vddr37) / 2
let ex3[37] = v(sk38) * 1000
let yres[37] = v(x38.y) - v(vddr38) / 2
let ex3[38] = v(sk39) * 1000
let yres[38] = v(x39.y) - v(vddr39) / 2
let ex3[39] = v(sk40) * 1000
let yres[39] = v(x40.y) - v(vddr40) / 2
let ex3[40] = v(sk41) * 1000
let yres[40] = v(x41.y) - v(vddr41) / 2
let ex3[41] = v(sk42) * 1000
let yres[41] = v(x42.y) - v(vddr42) / 2
let ex3[42] = v(sk43) * 1000
let yres[42] = v(x43.y) - v(vddr43) / 2
let ex3[43] = v(sk44) * 1000
let yres[43] = v(x44.y) - v(vddr44) / 2
let ex3[44] = v(sk45) * 1000
let yres[44] = v(x45.y) - v(vddr45) / 2
let ex3[45] = v(sk46) * 1000
let yres[45] = v(x46.y) - v(vddr46) / 2
let ex3[46] = v(sk47) * 1000
let yres[46] = v(x47.y) - v(vddr47) / 2
let ex3[47] = v(sk48) * 1000
let yres[47] = v(x48.y) - v(vddr48) / 2
let ex3[48] = v(sk49) * 1000
let yres[48] = v(x49.y) - v(vddr49) / 2
let ex3[49] = v(sk50) * 1000
let yres[49] = v(x50.y) - v(vddr50) / 2
let ex3[50] = v(sk51) * 1000
let yres[50] = v(x51.y) - v(vddr51) / 2
let ex3[51] = v(sk52) * 1000
let yres[51] = v(x52.y) - v(vddr52) / 2
let ex3[52] = v(sk53) * 1000
let yres[52] = v(x53.y) - v(vddr53) / 2
let ex3[53] = v(sk54) * 1000
let yres[53] = v(x54.y) - v(vddr54) / 2
let ex3[54] = v(sk55) * 1000
let yres[54] = v(x55.y) - v(vddr55) / 2
let ex3[55] = v(sk56) * 1000
let yres[55] = v(x56.y) - v(vddr56) / 2
let ex3[56] = v(sk57) * 1000
let yres[56] = v(x57.y) - v(vddr57) / 2
let ex3[57] = v(sk58) * 1000
let yres[57] = v(x58.y) - v(vddr58) / 2
let ex3[58] = v(sk59) * 1000
let yres[58] = v(x59.y) - v(vddr59) / 2
let ex3[59] = v(sk60) * 1000
let yres[59] = v(x60.y) - v(vddr60) / 2
let ex3[60] = v(sk61) * 1000
let yres[60] = v(x61.y) - v(vddr61) / 2
let ex3[61] = v(sk62) * 1000
let yres[61] = v(x62.y) - v(vddr62) / 2
let ex3[62] = v(sk63) * 1000
let yres[62] = v(x63.y) - v(vddr63) / 2
let ex3[63] = v(sk64) * 1000
let yres[63] = v(x64.y) - v(vddr64) / 2
let omax = vecmax(abs(ex3))
let rmax = vecmax(abs(yres))
let ok_ex3 = 1
if omax > 200
  let ok_ex3 = 0
end
if rmax > 0.1
  let ok_ex3 = 0
end
echo info: extreme 1.98 V 70 C: largest offset magnitude $&omax mV, largest output distance from VDDR/2 $&rmax V
let d = ex3 - op1.e
let dmu = mean(d)
let dsg = sqrt(mean((d - dmu) * (d - dmu)))
let dmus = vector(4)
let dsgs = vector(4)
let dmus[0] = op2.dmu
let dsgs[0] = op2.dsg
let dmus[1] = op3.dmu
let dsgs[1] = op3.dsg
let dmus[2] = op4.dmu
let dsgs[2] = op4.dsg
let dmus[3] = op5.dmu
let dsgs[3] = op5.dsg
let ok = op1.ok_e * op2.ok_ex0 * op3.ok_ex1 * op4.ok_ex2 * op5.ok_ex3
let jw = 0
let j = 1
while j < 4
  if abs(dmus[j]) > abs(dmus[jw])
    let jw = j
  end
  let j = j + 1
end
let dworst = dmus[jw]
let drift3 = 3 * vecmax(dsgs)
let e = op1.e
let emu = mean(e)
let esg = sqrt(mean((e - emu) * (e - emu)))
echo info: enrollment mean $&emu mV sigma $&esg mV, ok $&ok
echo info: drift mean at 1.62/0, 1.62/70, 1.98/0, 1.98/70: $&dmus mV
echo info: drift sigma at 1.62/0, 1.62/70, 1.98/0, 1.98/70: $&dsgs mV
if ok = 1
  if esg > 1
    echo drift_sigma3_mv = $&drift3
    echo drift_mean_mv = $&dworst
  else
    echo info: no mismatch (sigma $&esg mV): no figures, see benches/bitcell_point.sp
  end
end
.endc
.end
