* fm_bitcell Monte Carlo bench: 200 cells, each its own instance (its own mismatch draw) with its own
* VDDC and VDDR supplies, SK common. A cell's decision offset is the SK at which its inverter output crosses VDDR/2.
* Method: a quasi-static SK ramp in a transient, -150 mV to +150 mV over 100 s and back, after 5 s of wake-up at
* -150 mV; each cell's offset is the mean of the SK at its rising and at its falling crossing, which cancels the
* divider's lag (the lag, half the difference, is printed as info). DC sweeps were tried first and are not used:
* with more than a few cells the operating point fails at abstol 1e-19, ngspice falls back to a short transient
* op, and the sweep then converges falsely (identical cells read 130 mV off at tt instead of -0.07 mV).
* Runs, in order (plots tran1..tran8): tran1 the corner's own vdd and temperature; tran2 the same with gmin and
* abstol at 1e-20 (R13); tran3 enrollment, 1.8 V 27 C; tran4..tran7 the extremes 1.62/1.98 V x 0/70 C; tran8 the
* corner with every M1's threshold moved by +5 mV (an ideal offset between the M1/M2 gate ties: sk_gain).
* With mismatch (a signoff sample) it prints the distribution's figures; without mismatch (all cells alike,
* sigma under 1 uV) it prints the mismatch-free decision point at enrollment and point_shift_mv. A failed
* measure voids the figures: it then prints only info lines.
*
* Every supply and input is a Norton source (a current into a resistor to ground): a voltage source whose load
* is femtoamps (a divider at 0 C, an inverter at a rail, gates, junctions) never passes the branch-current
* convergence test at abstol 1e-19. One master voltage Vm (it drives only controlling inputs; altered for the
* extremes) sets each cell's own VDDC (G into 1 kOhm: the divider's picoamps drop nanovolts) and VDDR (G into
* 10 Ohm: 3 uA of crowbar drops 30 uV). VSS is ground. SK = Isk x 1 kOhm.
.csparam vsup = {vdd}
Vm vm 0 {vdd}
Isk 0 sk PWL(0 -150u 5 -150u 105 150u 205 -150u)
Rsk sk 0 1k
Irwl 0 rwl 0
Rrwl rwl 0 1k
* BL precharged high, RWL low: the access devices are off.
Gbl 0 bl vm 0 1m
Rbl bl 0 1k

Gc1 0 vddc1 vm 0 1m
Rc1 vddc1 0 1k
Gr1 0 vddr1 vm 0 0.1
Rr1 vddr1 0 10
Xc1 vddc1 vddr1 0 rwl bl sk fm_bitcell
Gc2 0 vddc2 vm 0 1m
Rc2 vddc2 0 1k
Gr2 0 vddr2 vm 0 0.1
Rr2 vddr2 0 10
Xc2 vddc2 vddr2 0 rwl bl sk fm_bitcell
Gc3 0 vddc3 vm 0 1m
Rc3 vddc3 0 1k
Gr3 0 vddr3 vm 0 0.1
Rr3 vddr3 0 10
Xc3 vddc3 vddr3 0 rwl bl sk fm_bitcell
Gc4 0 vddc4 vm 0 1m
Rc4 vddc4 0 1k
Gr4 0 vddr4 vm 0 0.1
Rr4 vddr4 0 10
Xc4 vddc4 vddr4 0 rwl bl sk fm_bitcell
Gc5 0 vddc5 vm 0 1m
Rc5 vddc5 0 1k
Gr5 0 vddr5 vm 0 0.1
Rr5 vddr5 0 10
Xc5 vddc5 vddr5 0 rwl bl sk fm_bitcell
Gc6 0 vddc6 vm 0 1m
Rc6 vddc6 0 1k
Gr6 0 vddr6 vm 0 0.1
Rr6 vddr6 0 10
Xc6 vddc6 vddr6 0 rwl bl sk fm_bitcell
Gc7 0 vddc7 vm 0 1m
Rc7 vddc7 0 1k
Gr7 0 vddr7 vm 0 0.1
Rr7 vddr7 0 10
Xc7 vddc7 vddr7 0 rwl bl sk fm_bitcell
Gc8 0 vddc8 vm 0 1m
Rc8 vddc8 0 1k
Gr8 0 vddr8 vm 0 0.1
Rr8 vddr8 0 10
Xc8 vddc8 vddr8 0 rwl bl sk fm_bitcell
Gc9 0 vddc9 vm 0 1m
Rc9 vddc9 0 1k
Gr9 0 vddr9 vm 0 0.1
Rr9 vddr9 0 10
Xc9 vddc9 vddr9 0 rwl bl sk fm_bitcell
Gc10 0 vddc10 vm 0 1m
Rc10 vddc10 0 1k
Gr10 0 vddr10 vm 0 0.1
Rr10 vddr10 0 10
Xc10 vddc10 vddr10 0 rwl bl sk fm_bitcell
Gc11 0 vddc11 vm 0 1m
Rc11 vddc11 0 1k
Gr11 0 vddr11 vm 0 0.1
Rr11 vddr11 0 10
Xc11 vddc11 vddr11 0 rwl bl sk fm_bitcell
Gc12 0 vddc12 vm 0 1m
Rc12 vddc12 0 1k
Gr12 0 vddr12 vm 0 0.1
Rr12 vddr12 0 10
Xc12 vddc12 vddr12 0 rwl bl sk fm_bitcell
Gc13 0 vddc13 vm 0 1m
Rc13 vddc13 0 1k
Gr13 0 vddr13 vm 0 0.1
Rr13 vddr13 0 10
Xc13 vddc13 vddr13 0 rwl bl sk fm_bitcell
Gc14 0 vddc14 vm 0 1m
Rc14 vddc14 0 1k
Gr14 0 vddr14 vm 0 0.1
Rr14 vddr14 0 10
Xc14 vddc14 vddr14 0 rwl bl sk fm_bitcell
Gc15 0 vddc15 vm 0 1m
Rc15 vddc15 0 1k
Gr15 0 vddr15 vm 0 0.1
Rr15 vddr15 0 10
Xc15 vddc15 vddr15 0 rwl bl sk fm_bitcell
Gc16 0 vddc16 vm 0 1m
Rc16 vddc16 0 1k
Gr16 0 vddr16 vm 0 0.1
Rr16 vddr16 0 10
Xc16 vddc16 vddr16 0 rwl bl sk fm_bitcell
Gc17 0 vddc17 vm 0 1m
Rc17 vddc17 0 1k
Gr17 0 vddr17 vm 0 0.1
Rr17 vddr17 0 10
Xc17 vddc17 vddr17 0 rwl bl sk fm_bitcell
Gc18 0 vddc18 vm 0 1m
Rc18 vddc18 0 1k
Gr18 0 vddr18 vm 0 0.1
Rr18 vddr18 0 10
Xc18 vddc18 vddr18 0 rwl bl sk fm_bitcell
Gc19 0 vddc19 vm 0 1m
Rc19 vddc19 0 1k
Gr19 0 vddr19 vm 0 0.1
Rr19 vddr19 0 10
Xc19 vddc19 vddr19 0 rwl bl sk fm_bitcell
Gc20 0 vddc20 vm 0 1m
Rc20 vddc20 0 1k
Gr20 0 vddr20 vm 0 0.1
Rr20 vddr20 0 10
Xc20 vddc20 vddr20 0 rwl bl sk fm_bitcell
Gc21 0 vddc21 vm 0 1m
Rc21 vddc21 0 1k
Gr21 0 vddr21 vm 0 0.1
Rr21 vddr21 0 10
Xc21 vddc21 vddr21 0 rwl bl sk fm_bitcell
Gc22 0 vddc22 vm 0 1m
Rc22 vddc22 0 1k
Gr22 0 vddr22 vm 0 0.1
Rr22 vddr22 0 10
Xc22 vddc22 vddr22 0 rwl bl sk fm_bitcell
Gc23 0 vddc23 vm 0 1m
Rc23 vddc23 0 1k
Gr23 0 vddr23 vm 0 0.1
Rr23 vddr23 0 10
Xc23 vddc23 vddr23 0 rwl bl sk fm_bitcell
Gc24 0 vddc24 vm 0 1m
Rc24 vddc24 0 1k
Gr24 0 vddr24 vm 0 0.1
Rr24 vddr24 0 10
Xc24 vddc24 vddr24 0 rwl bl sk fm_bitcell
Gc25 0 vddc25 vm 0 1m
Rc25 vddc25 0 1k
Gr25 0 vddr25 vm 0 0.1
Rr25 vddr25 0 10
Xc25 vddc25 vddr25 0 rwl bl sk fm_bitcell
Gc26 0 vddc26 vm 0 1m
Rc26 vddc26 0 1k
Gr26 0 vddr26 vm 0 0.1
Rr26 vddr26 0 10
Xc26 vddc26 vddr26 0 rwl bl sk fm_bitcell
Gc27 0 vddc27 vm 0 1m
Rc27 vddc27 0 1k
Gr27 0 vddr27 vm 0 0.1
Rr27 vddr27 0 10
Xc27 vddc27 vddr27 0 rwl bl sk fm_bitcell
Gc28 0 vddc28 vm 0 1m
Rc28 vddc28 0 1k
Gr28 0 vddr28 vm 0 0.1
Rr28 vddr28 0 10
Xc28 vddc28 vddr28 0 rwl bl sk fm_bitcell
Gc29 0 vddc29 vm 0 1m
Rc29 vddc29 0 1k
Gr29 0 vddr29 vm 0 0.1
Rr29 vddr29 0 10
Xc29 vddc29 vddr29 0 rwl bl sk fm_bitcell
Gc30 0 vddc30 vm 0 1m
Rc30 vddc30 0 1k
Gr30 0 vddr30 vm 0 0.1
Rr30 vddr30 0 10
Xc30 vddc30 vddr30 0 rwl bl sk fm_bitcell
Gc31 0 vddc31 vm 0 1m
Rc31 vddc31 0 1k
Gr31 0 vddr31 vm 0 0.1
Rr31 vddr31 0 10
Xc31 vddc31 vddr31 0 rwl bl sk fm_bitcell
Gc32 0 vddc32 vm 0 1m
Rc32 vddc32 0 1k
Gr32 0 vddr32 vm 0 0.1
Rr32 vddr32 0 10
Xc32 vddc32 vddr32 0 rwl bl sk fm_bitcell
Gc33 0 vddc33 vm 0 1m
Rc33 vddc33 0 1k
Gr33 0 vddr33 vm 0 0.1
Rr33 vddr33 0 10
Xc33 vddc33 vddr33 0 rwl bl sk fm_bitcell
Gc34 0 vddc34 vm 0 1m
Rc34 vddc34 0 1k
Gr34 0 vddr34 vm 0 0.1
Rr34 vddr34 0 10
Xc34 vddc34 vddr34 0 rwl bl sk fm_bitcell
Gc35 0 vddc35 vm 0 1m
Rc35 vddc35 0 1k
Gr35 0 vddr35 vm 0 0.1
Rr35 vddr35 0 10
Xc35 vddc35 vddr35 0 rwl bl sk fm_bitcell
Gc36 0 vddc36 vm 0 1m
Rc36 vddc36 0 1k
Gr36 0 vddr36 vm 0 0.1
Rr36 vddr36 0 10
Xc36 vddc36 vddr36 0 rwl bl sk fm_bitcell
Gc37 0 vddc37 vm 0 1m
Rc37 vddc37 0 1k
Gr37 0 vddr37 vm 0 0.1
Rr37 vddr37 0 10
Xc37 vddc37 vddr37 0 rwl bl sk fm_bitcell
Gc38 0 vddc38 vm 0 1m
Rc38 vddc38 0 1k
Gr38 0 vddr38 vm 0 0.1
Rr38 vddr38 0 10
Xc38 vddc38 vddr38 0 rwl bl sk fm_bitcell
Gc39 0 vddc39 vm 0 1m
Rc39 vddc39 0 1k
Gr39 0 vddr39 vm 0 0.1
Rr39 vddr39 0 10
Xc39 vddc39 vddr39 0 rwl bl sk fm_bitcell
Gc40 0 vddc40 vm 0 1m
Rc40 vddc40 0 1k
Gr40 0 vddr40 vm 0 0.1
Rr40 vddr40 0 10
Xc40 vddc40 vddr40 0 rwl bl sk fm_bitcell
Gc41 0 vddc41 vm 0 1m
Rc41 vddc41 0 1k
Gr41 0 vddr41 vm 0 0.1
Rr41 vddr41 0 10
Xc41 vddc41 vddr41 0 rwl bl sk fm_bitcell
Gc42 0 vddc42 vm 0 1m
Rc42 vddc42 0 1k
Gr42 0 vddr42 vm 0 0.1
Rr42 vddr42 0 10
Xc42 vddc42 vddr42 0 rwl bl sk fm_bitcell
Gc43 0 vddc43 vm 0 1m
Rc43 vddc43 0 1k
Gr43 0 vddr43 vm 0 0.1
Rr43 vddr43 0 10
Xc43 vddc43 vddr43 0 rwl bl sk fm_bitcell
Gc44 0 vddc44 vm 0 1m
Rc44 vddc44 0 1k
Gr44 0 vddr44 vm 0 0.1
Rr44 vddr44 0 10
Xc44 vddc44 vddr44 0 rwl bl sk fm_bitcell
Gc45 0 vddc45 vm 0 1m
Rc45 vddc45 0 1k
Gr45 0 vddr45 vm 0 0.1
Rr45 vddr45 0 10
Xc45 vddc45 vddr45 0 rwl bl sk fm_bitcell
Gc46 0 vddc46 vm 0 1m
Rc46 vddc46 0 1k
Gr46 0 vddr46 vm 0 0.1
Rr46 vddr46 0 10
Xc46 vddc46 vddr46 0 rwl bl sk fm_bitcell
Gc47 0 vddc47 vm 0 1m
Rc47 vddc47 0 1k
Gr47 0 vddr47 vm 0 0.1
Rr47 vddr47 0 10
Xc47 vddc47 vddr47 0 rwl bl sk fm_bitcell
Gc48 0 vddc48 vm 0 1m
Rc48 vddc48 0 1k
Gr48 0 vddr48 vm 0 0.1
Rr48 vddr48 0 10
Xc48 vddc48 vddr48 0 rwl bl sk fm_bitcell
Gc49 0 vddc49 vm 0 1m
Rc49 vddc49 0 1k
Gr49 0 vddr49 vm 0 0.1
Rr49 vddr49 0 10
Xc49 vddc49 vddr49 0 rwl bl sk fm_bitcell
Gc50 0 vddc50 vm 0 1m
Rc50 vddc50 0 1k
Gr50 0 vddr50 vm 0 0.1
Rr50 vddr50 0 10
Xc50 vddc50 vddr50 0 rwl bl sk fm_bitcell
Gc51 0 vddc51 vm 0 1m
Rc51 vddc51 0 1k
Gr51 0 vddr51 vm 0 0.1
Rr51 vddr51 0 10
Xc51 vddc51 vddr51 0 rwl bl sk fm_bitcell
Gc52 0 vddc52 vm 0 1m
Rc52 vddc52 0 1k
Gr52 0 vddr52 vm 0 0.1
Rr52 vddr52 0 10
Xc52 vddc52 vddr52 0 rwl bl sk fm_bitcell
Gc53 0 vddc53 vm 0 1m
Rc53 vddc53 0 1k
Gr53 0 vddr53 vm 0 0.1
Rr53 vddr53 0 10
Xc53 vddc53 vddr53 0 rwl bl sk fm_bitcell
Gc54 0 vddc54 vm 0 1m
Rc54 vddc54 0 1k
Gr54 0 vddr54 vm 0 0.1
Rr54 vddr54 0 10
Xc54 vddc54 vddr54 0 rwl bl sk fm_bitcell
Gc55 0 vddc55 vm 0 1m
Rc55 vddc55 0 1k
Gr55 0 vddr55 vm 0 0.1
Rr55 vddr55 0 10
Xc55 vddc55 vddr55 0 rwl bl sk fm_bitcell
Gc56 0 vddc56 vm 0 1m
Rc56 vddc56 0 1k
Gr56 0 vddr56 vm 0 0.1
Rr56 vddr56 0 10
Xc56 vddc56 vddr56 0 rwl bl sk fm_bitcell
Gc57 0 vddc57 vm 0 1m
Rc57 vddc57 0 1k
Gr57 0 vddr57 vm 0 0.1
Rr57 vddr57 0 10
Xc57 vddc57 vddr57 0 rwl bl sk fm_bitcell
Gc58 0 vddc58 vm 0 1m
Rc58 vddc58 0 1k
Gr58 0 vddr58 vm 0 0.1
Rr58 vddr58 0 10
Xc58 vddc58 vddr58 0 rwl bl sk fm_bitcell
Gc59 0 vddc59 vm 0 1m
Rc59 vddc59 0 1k
Gr59 0 vddr59 vm 0 0.1
Rr59 vddr59 0 10
Xc59 vddc59 vddr59 0 rwl bl sk fm_bitcell
Gc60 0 vddc60 vm 0 1m
Rc60 vddc60 0 1k
Gr60 0 vddr60 vm 0 0.1
Rr60 vddr60 0 10
Xc60 vddc60 vddr60 0 rwl bl sk fm_bitcell
Gc61 0 vddc61 vm 0 1m
Rc61 vddc61 0 1k
Gr61 0 vddr61 vm 0 0.1
Rr61 vddr61 0 10
Xc61 vddc61 vddr61 0 rwl bl sk fm_bitcell
Gc62 0 vddc62 vm 0 1m
Rc62 vddc62 0 1k
Gr62 0 vddr62 vm 0 0.1
Rr62 vddr62 0 10
Xc62 vddc62 vddr62 0 rwl bl sk fm_bitcell
Gc63 0 vddc63 vm 0 1m
Rc63 vddc63 0 1k
Gr63 0 vddr63 vm 0 0.1
Rr63 vddr63 0 10
Xc63 vddc63 vddr63 0 rwl bl sk fm_bitcell
Gc64 0 vddc64 vm 0 1m
Rc64 vddc64 0 1k
Gr64 0 vddr64 vm 0 0.1
Rr64 vddr64 0 10
Xc64 vddc64 vddr64 0 rwl bl sk fm_bitcell
Gc65 0 vddc65 vm 0 1m
Rc65 vddc65 0 1k
Gr65 0 vddr65 vm 0 0.1
Rr65 vddr65 0 10
Xc65 vddc65 vddr65 0 rwl bl sk fm_bitcell
Gc66 0 vddc66 vm 0 1m
Rc66 vddc66 0 1k
Gr66 0 vddr66 vm 0 0.1
Rr66 vddr66 0 10
Xc66 vddc66 vddr66 0 rwl bl sk fm_bitcell
Gc67 0 vddc67 vm 0 1m
Rc67 vddc67 0 1k
Gr67 0 vddr67 vm 0 0.1
Rr67 vddr67 0 10
Xc67 vddc67 vddr67 0 rwl bl sk fm_bitcell
Gc68 0 vddc68 vm 0 1m
Rc68 vddc68 0 1k
Gr68 0 vddr68 vm 0 0.1
Rr68 vddr68 0 10
Xc68 vddc68 vddr68 0 rwl bl sk fm_bitcell
Gc69 0 vddc69 vm 0 1m
Rc69 vddc69 0 1k
Gr69 0 vddr69 vm 0 0.1
Rr69 vddr69 0 10
Xc69 vddc69 vddr69 0 rwl bl sk fm_bitcell
Gc70 0 vddc70 vm 0 1m
Rc70 vddc70 0 1k
Gr70 0 vddr70 vm 0 0.1
Rr70 vddr70 0 10
Xc70 vddc70 vddr70 0 rwl bl sk fm_bitcell
Gc71 0 vddc71 vm 0 1m
Rc71 vddc71 0 1k
Gr71 0 vddr71 vm 0 0.1
Rr71 vddr71 0 10
Xc71 vddc71 vddr71 0 rwl bl sk fm_bitcell
Gc72 0 vddc72 vm 0 1m
Rc72 vddc72 0 1k
Gr72 0 vddr72 vm 0 0.1
Rr72 vddr72 0 10
Xc72 vddc72 vddr72 0 rwl bl sk fm_bitcell
Gc73 0 vddc73 vm 0 1m
Rc73 vddc73 0 1k
Gr73 0 vddr73 vm 0 0.1
Rr73 vddr73 0 10
Xc73 vddc73 vddr73 0 rwl bl sk fm_bitcell
Gc74 0 vddc74 vm 0 1m
Rc74 vddc74 0 1k
Gr74 0 vddr74 vm 0 0.1
Rr74 vddr74 0 10
Xc74 vddc74 vddr74 0 rwl bl sk fm_bitcell
Gc75 0 vddc75 vm 0 1m
Rc75 vddc75 0 1k
Gr75 0 vddr75 vm 0 0.1
Rr75 vddr75 0 10
Xc75 vddc75 vddr75 0 rwl bl sk fm_bitcell
Gc76 0 vddc76 vm 0 1m
Rc76 vddc76 0 1k
Gr76 0 vddr76 vm 0 0.1
Rr76 vddr76 0 10
Xc76 vddc76 vddr76 0 rwl bl sk fm_bitcell
Gc77 0 vddc77 vm 0 1m
Rc77 vddc77 0 1k
Gr77 0 vddr77 vm 0 0.1
Rr77 vddr77 0 10
Xc77 vddc77 vddr77 0 rwl bl sk fm_bitcell
Gc78 0 vddc78 vm 0 1m
Rc78 vddc78 0 1k
Gr78 0 vddr78 vm 0 0.1
Rr78 vddr78 0 10
Xc78 vddc78 vddr78 0 rwl bl sk fm_bitcell
Gc79 0 vddc79 vm 0 1m
Rc79 vddc79 0 1k
Gr79 0 vddr79 vm 0 0.1
Rr79 vddr79 0 10
Xc79 vddc79 vddr79 0 rwl bl sk fm_bitcell
Gc80 0 vddc80 vm 0 1m
Rc80 vddc80 0 1k
Gr80 0 vddr80 vm 0 0.1
Rr80 vddr80 0 10
Xc80 vddc80 vddr80 0 rwl bl sk fm_bitcell
Gc81 0 vddc81 vm 0 1m
Rc81 vddc81 0 1k
Gr81 0 vddr81 vm 0 0.1
Rr81 vddr81 0 10
Xc81 vddc81 vddr81 0 rwl bl sk fm_bitcell
Gc82 0 vddc82 vm 0 1m
Rc82 vddc82 0 1k
Gr82 0 vddr82 vm 0 0.1
Rr82 vddr82 0 10
Xc82 vddc82 vddr82 0 rwl bl sk fm_bitcell
Gc83 0 vddc83 vm 0 1m
Rc83 vddc83 0 1k
Gr83 0 vddr83 vm 0 0.1
Rr83 vddr83 0 10
Xc83 vddc83 vddr83 0 rwl bl sk fm_bitcell
Gc84 0 vddc84 vm 0 1m
Rc84 vddc84 0 1k
Gr84 0 vddr84 vm 0 0.1
Rr84 vddr84 0 10
Xc84 vddc84 vddr84 0 rwl bl sk fm_bitcell
Gc85 0 vddc85 vm 0 1m
Rc85 vddc85 0 1k
Gr85 0 vddr85 vm 0 0.1
Rr85 vddr85 0 10
Xc85 vddc85 vddr85 0 rwl bl sk fm_bitcell
Gc86 0 vddc86 vm 0 1m
Rc86 vddc86 0 1k
Gr86 0 vddr86 vm 0 0.1
Rr86 vddr86 0 10
Xc86 vddc86 vddr86 0 rwl bl sk fm_bitcell
Gc87 0 vddc87 vm 0 1m
Rc87 vddc87 0 1k
Gr87 0 vddr87 vm 0 0.1
Rr87 vddr87 0 10
Xc87 vddc87 vddr87 0 rwl bl sk fm_bitcell
Gc88 0 vddc88 vm 0 1m
Rc88 vddc88 0 1k
Gr88 0 vddr88 vm 0 0.1
Rr88 vddr88 0 10
Xc88 vddc88 vddr88 0 rwl bl sk fm_bitcell
Gc89 0 vddc89 vm 0 1m
Rc89 vddc89 0 1k
Gr89 0 vddr89 vm 0 0.1
Rr89 vddr89 0 10
Xc89 vddc89 vddr89 0 rwl bl sk fm_bitcell
Gc90 0 vddc90 vm 0 1m
Rc90 vddc90 0 1k
Gr90 0 vddr90 vm 0 0.1
Rr90 vddr90 0 10
Xc90 vddc90 vddr90 0 rwl bl sk fm_bitcell
Gc91 0 vddc91 vm 0 1m
Rc91 vddc91 0 1k
Gr91 0 vddr91 vm 0 0.1
Rr91 vddr91 0 10
Xc91 vddc91 vddr91 0 rwl bl sk fm_bitcell
Gc92 0 vddc92 vm 0 1m
Rc92 vddc92 0 1k
Gr92 0 vddr92 vm 0 0.1
Rr92 vddr92 0 10
Xc92 vddc92 vddr92 0 rwl bl sk fm_bitcell
Gc93 0 vddc93 vm 0 1m
Rc93 vddc93 0 1k
Gr93 0 vddr93 vm 0 0.1
Rr93 vddr93 0 10
Xc93 vddc93 vddr93 0 rwl bl sk fm_bitcell
Gc94 0 vddc94 vm 0 1m
Rc94 vddc94 0 1k
Gr94 0 vddr94 vm 0 0.1
Rr94 vddr94 0 10
Xc94 vddc94 vddr94 0 rwl bl sk fm_bitcell
Gc95 0 vddc95 vm 0 1m
Rc95 vddc95 0 1k
Gr95 0 vddr95 vm 0 0.1
Rr95 vddr95 0 10
Xc95 vddc95 vddr95 0 rwl bl sk fm_bitcell
Gc96 0 vddc96 vm 0 1m
Rc96 vddc96 0 1k
Gr96 0 vddr96 vm 0 0.1
Rr96 vddr96 0 10
Xc96 vddc96 vddr96 0 rwl bl sk fm_bitcell
Gc97 0 vddc97 vm 0 1m
Rc97 vddc97 0 1k
Gr97 0 vddr97 vm 0 0.1
Rr97 vddr97 0 10
Xc97 vddc97 vddr97 0 rwl bl sk fm_bitcell
Gc98 0 vddc98 vm 0 1m
Rc98 vddc98 0 1k
Gr98 0 vddr98 vm 0 0.1
Rr98 vddr98 0 10
Xc98 vddc98 vddr98 0 rwl bl sk fm_bitcell
Gc99 0 vddc99 vm 0 1m
Rc99 vddc99 0 1k
Gr99 0 vddr99 vm 0 0.1
Rr99 vddr99 0 10
Xc99 vddc99 vddr99 0 rwl bl sk fm_bitcell
Gc100 0 vddc100 vm 0 1m
Rc100 vddc100 0 1k
Gr100 0 vddr100 vm 0 0.1
Rr100 vddr100 0 10
Xc100 vddc100 vddr100 0 rwl bl sk fm_bitcell
Gc101 0 vddc101 vm 0 1m
Rc101 vddc101 0 1k
Gr101 0 vddr101 vm 0 0.1
Rr101 vddr101 0 10
Xc101 vddc101 vddr101 0 rwl bl sk fm_bitcell
Gc102 0 vddc102 vm 0 1m
Rc102 vddc102 0 1k
Gr102 0 vddr102 vm 0 0.1
Rr102 vddr102 0 10
Xc102 vddc102 vddr102 0 rwl bl sk fm_bitcell
Gc103 0 vddc103 vm 0 1m
Rc103 vddc103 0 1k
Gr103 0 vddr103 vm 0 0.1
Rr103 vddr103 0 10
Xc103 vddc103 vddr103 0 rwl bl sk fm_bitcell
Gc104 0 vddc104 vm 0 1m
Rc104 vddc104 0 1k
Gr104 0 vddr104 vm 0 0.1
Rr104 vddr104 0 10
Xc104 vddc104 vddr104 0 rwl bl sk fm_bitcell
Gc105 0 vddc105 vm 0 1m
Rc105 vddc105 0 1k
Gr105 0 vddr105 vm 0 0.1
Rr105 vddr105 0 10
Xc105 vddc105 vddr105 0 rwl bl sk fm_bitcell
Gc106 0 vddc106 vm 0 1m
Rc106 vddc106 0 1k
Gr106 0 vddr106 vm 0 0.1
Rr106 vddr106 0 10
Xc106 vddc106 vddr106 0 rwl bl sk fm_bitcell
Gc107 0 vddc107 vm 0 1m
Rc107 vddc107 0 1k
Gr107 0 vddr107 vm 0 0.1
Rr107 vddr107 0 10
Xc107 vddc107 vddr107 0 rwl bl sk fm_bitcell
Gc108 0 vddc108 vm 0 1m
Rc108 vddc108 0 1k
Gr108 0 vddr108 vm 0 0.1
Rr108 vddr108 0 10
Xc108 vddc108 vddr108 0 rwl bl sk fm_bitcell
Gc109 0 vddc109 vm 0 1m
Rc109 vddc109 0 1k
Gr109 0 vddr109 vm 0 0.1
Rr109 vddr109 0 10
Xc109 vddc109 vddr109 0 rwl bl sk fm_bitcell
Gc110 0 vddc110 vm 0 1m
Rc110 vddc110 0 1k
Gr110 0 vddr110 vm 0 0.1
Rr110 vddr110 0 10
Xc110 vddc110 vddr110 0 rwl bl sk fm_bitcell
Gc111 0 vddc111 vm 0 1m
Rc111 vddc111 0 1k
Gr111 0 vddr111 vm 0 0.1
Rr111 vddr111 0 10
Xc111 vddc111 vddr111 0 rwl bl sk fm_bitcell
Gc112 0 vddc112 vm 0 1m
Rc112 vddc112 0 1k
Gr112 0 vddr112 vm 0 0.1
Rr112 vddr112 0 10
Xc112 vddc112 vddr112 0 rwl bl sk fm_bitcell
Gc113 0 vddc113 vm 0 1m
Rc113 vddc113 0 1k
Gr113 0 vddr113 vm 0 0.1
Rr113 vddr113 0 10
Xc113 vddc113 vddr113 0 rwl bl sk fm_bitcell
Gc114 0 vddc114 vm 0 1m
Rc114 vddc114 0 1k
Gr114 0 vddr114 vm 0 0.1
Rr114 vddr114 0 10
Xc114 vddc114 vddr114 0 rwl bl sk fm_bitcell
Gc115 0 vddc115 vm 0 1m
Rc115 vddc115 0 1k
Gr115 0 vddr115 vm 0 0.1
Rr115 vddr115 0 10
Xc115 vddc115 vddr115 0 rwl bl sk fm_bitcell
Gc116 0 vddc116 vm 0 1m
Rc116 vddc116 0 1k
Gr116 0 vddr116 vm 0 0.1
Rr116 vddr116 0 10
Xc116 vddc116 vddr116 0 rwl bl sk fm_bitcell
Gc117 0 vddc117 vm 0 1m
Rc117 vddc117 0 1k
Gr117 0 vddr117 vm 0 0.1
Rr117 vddr117 0 10
Xc117 vddc117 vddr117 0 rwl bl sk fm_bitcell
Gc118 0 vddc118 vm 0 1m
Rc118 vddc118 0 1k
Gr118 0 vddr118 vm 0 0.1
Rr118 vddr118 0 10
Xc118 vddc118 vddr118 0 rwl bl sk fm_bitcell
Gc119 0 vddc119 vm 0 1m
Rc119 vddc119 0 1k
Gr119 0 vddr119 vm 0 0.1
Rr119 vddr119 0 10
Xc119 vddc119 vddr119 0 rwl bl sk fm_bitcell
Gc120 0 vddc120 vm 0 1m
Rc120 vddc120 0 1k
Gr120 0 vddr120 vm 0 0.1
Rr120 vddr120 0 10
Xc120 vddc120 vddr120 0 rwl bl sk fm_bitcell
Gc121 0 vddc121 vm 0 1m
Rc121 vddc121 0 1k
Gr121 0 vddr121 vm 0 0.1
Rr121 vddr121 0 10
Xc121 vddc121 vddr121 0 rwl bl sk fm_bitcell
Gc122 0 vddc122 vm 0 1m
Rc122 vddc122 0 1k
Gr122 0 vddr122 vm 0 0.1
Rr122 vddr122 0 10
Xc122 vddc122 vddr122 0 rwl bl sk fm_bitcell
Gc123 0 vddc123 vm 0 1m
Rc123 vddc123 0 1k
Gr123 0 vddr123 vm 0 0.1
Rr123 vddr123 0 10
Xc123 vddc123 vddr123 0 rwl bl sk fm_bitcell
Gc124 0 vddc124 vm 0 1m
Rc124 vddc124 0 1k
Gr124 0 vddr124 vm 0 0.1
Rr124 vddr124 0 10
Xc124 vddc124 vddr124 0 rwl bl sk fm_bitcell
Gc125 0 vddc125 vm 0 1m
Rc125 vddc125 0 1k
Gr125 0 vddr125 vm 0 0.1
Rr125 vddr125 0 10
Xc125 vddc125 vddr125 0 rwl bl sk fm_bitcell
Gc126 0 vddc126 vm 0 1m
Rc126 vddc126 0 1k
Gr126 0 vddr126 vm 0 0.1
Rr126 vddr126 0 10
Xc126 vddc126 vddr126 0 rwl bl sk fm_bitcell
Gc127 0 vddc127 vm 0 1m
Rc127 vddc127 0 1k
Gr127 0 vddr127 vm 0 0.1
Rr127 vddr127 0 10
Xc127 vddc127 vddr127 0 rwl bl sk fm_bitcell
Gc128 0 vddc128 vm 0 1m
Rc128 vddc128 0 1k
Gr128 0 vddr128 vm 0 0.1
Rr128 vddr128 0 10
Xc128 vddc128 vddr128 0 rwl bl sk fm_bitcell
Gc129 0 vddc129 vm 0 1m
Rc129 vddc129 0 1k
Gr129 0 vddr129 vm 0 0.1
Rr129 vddr129 0 10
Xc129 vddc129 vddr129 0 rwl bl sk fm_bitcell
Gc130 0 vddc130 vm 0 1m
Rc130 vddc130 0 1k
Gr130 0 vddr130 vm 0 0.1
Rr130 vddr130 0 10
Xc130 vddc130 vddr130 0 rwl bl sk fm_bitcell
Gc131 0 vddc131 vm 0 1m
Rc131 vddc131 0 1k
Gr131 0 vddr131 vm 0 0.1
Rr131 vddr131 0 10
Xc131 vddc131 vddr131 0 rwl bl sk fm_bitcell
Gc132 0 vddc132 vm 0 1m
Rc132 vddc132 0 1k
Gr132 0 vddr132 vm 0 0.1
Rr132 vddr132 0 10
Xc132 vddc132 vddr132 0 rwl bl sk fm_bitcell
Gc133 0 vddc133 vm 0 1m
Rc133 vddc133 0 1k
Gr133 0 vddr133 vm 0 0.1
Rr133 vddr133 0 10
Xc133 vddc133 vddr133 0 rwl bl sk fm_bitcell
Gc134 0 vddc134 vm 0 1m
Rc134 vddc134 0 1k
Gr134 0 vddr134 vm 0 0.1
Rr134 vddr134 0 10
Xc134 vddc134 vddr134 0 rwl bl sk fm_bitcell
Gc135 0 vddc135 vm 0 1m
Rc135 vddc135 0 1k
Gr135 0 vddr135 vm 0 0.1
Rr135 vddr135 0 10
Xc135 vddc135 vddr135 0 rwl bl sk fm_bitcell
Gc136 0 vddc136 vm 0 1m
Rc136 vddc136 0 1k
Gr136 0 vddr136 vm 0 0.1
Rr136 vddr136 0 10
Xc136 vddc136 vddr136 0 rwl bl sk fm_bitcell
Gc137 0 vddc137 vm 0 1m
Rc137 vddc137 0 1k
Gr137 0 vddr137 vm 0 0.1
Rr137 vddr137 0 10
Xc137 vddc137 vddr137 0 rwl bl sk fm_bitcell
Gc138 0 vddc138 vm 0 1m
Rc138 vddc138 0 1k
Gr138 0 vddr138 vm 0 0.1
Rr138 vddr138 0 10
Xc138 vddc138 vddr138 0 rwl bl sk fm_bitcell
Gc139 0 vddc139 vm 0 1m
Rc139 vddc139 0 1k
Gr139 0 vddr139 vm 0 0.1
Rr139 vddr139 0 10
Xc139 vddc139 vddr139 0 rwl bl sk fm_bitcell
Gc140 0 vddc140 vm 0 1m
Rc140 vddc140 0 1k
Gr140 0 vddr140 vm 0 0.1
Rr140 vddr140 0 10
Xc140 vddc140 vddr140 0 rwl bl sk fm_bitcell
Gc141 0 vddc141 vm 0 1m
Rc141 vddc141 0 1k
Gr141 0 vddr141 vm 0 0.1
Rr141 vddr141 0 10
Xc141 vddc141 vddr141 0 rwl bl sk fm_bitcell
Gc142 0 vddc142 vm 0 1m
Rc142 vddc142 0 1k
Gr142 0 vddr142 vm 0 0.1
Rr142 vddr142 0 10
Xc142 vddc142 vddr142 0 rwl bl sk fm_bitcell
Gc143 0 vddc143 vm 0 1m
Rc143 vddc143 0 1k
Gr143 0 vddr143 vm 0 0.1
Rr143 vddr143 0 10
Xc143 vddc143 vddr143 0 rwl bl sk fm_bitcell
Gc144 0 vddc144 vm 0 1m
Rc144 vddc144 0 1k
Gr144 0 vddr144 vm 0 0.1
Rr144 vddr144 0 10
Xc144 vddc144 vddr144 0 rwl bl sk fm_bitcell
Gc145 0 vddc145 vm 0 1m
Rc145 vddc145 0 1k
Gr145 0 vddr145 vm 0 0.1
Rr145 vddr145 0 10
Xc145 vddc145 vddr145 0 rwl bl sk fm_bitcell
Gc146 0 vddc146 vm 0 1m
Rc146 vddc146 0 1k
Gr146 0 vddr146 vm 0 0.1
Rr146 vddr146 0 10
Xc146 vddc146 vddr146 0 rwl bl sk fm_bitcell
Gc147 0 vddc147 vm 0 1m
Rc147 vddc147 0 1k
Gr147 0 vddr147 vm 0 0.1
Rr147 vddr147 0 10
Xc147 vddc147 vddr147 0 rwl bl sk fm_bitcell
Gc148 0 vddc148 vm 0 1m
Rc148 vddc148 0 1k
Gr148 0 vddr148 vm 0 0.1
Rr148 vddr148 0 10
Xc148 vddc148 vddr148 0 rwl bl sk fm_bitcell
Gc149 0 vddc149 vm 0 1m
Rc149 vddc149 0 1k
Gr149 0 vddr149 vm 0 0.1
Rr149 vddr149 0 10
Xc149 vddc149 vddr149 0 rwl bl sk fm_bitcell
Gc150 0 vddc150 vm 0 1m
Rc150 vddc150 0 1k
Gr150 0 vddr150 vm 0 0.1
Rr150 vddr150 0 10
Xc150 vddc150 vddr150 0 rwl bl sk fm_bitcell
Gc151 0 vddc151 vm 0 1m
Rc151 vddc151 0 1k
Gr151 0 vddr151 vm 0 0.1
Rr151 vddr151 0 10
Xc151 vddc151 vddr151 0 rwl bl sk fm_bitcell
Gc152 0 vddc152 vm 0 1m
Rc152 vddc152 0 1k
Gr152 0 vddr152 vm 0 0.1
Rr152 vddr152 0 10
Xc152 vddc152 vddr152 0 rwl bl sk fm_bitcell
Gc153 0 vddc153 vm 0 1m
Rc153 vddc153 0 1k
Gr153 0 vddr153 vm 0 0.1
Rr153 vddr153 0 10
Xc153 vddc153 vddr153 0 rwl bl sk fm_bitcell
Gc154 0 vddc154 vm 0 1m
Rc154 vddc154 0 1k
Gr154 0 vddr154 vm 0 0.1
Rr154 vddr154 0 10
Xc154 vddc154 vddr154 0 rwl bl sk fm_bitcell
Gc155 0 vddc155 vm 0 1m
Rc155 vddc155 0 1k
Gr155 0 vddr155 vm 0 0.1
Rr155 vddr155 0 10
Xc155 vddc155 vddr155 0 rwl bl sk fm_bitcell
Gc156 0 vddc156 vm 0 1m
Rc156 vddc156 0 1k
Gr156 0 vddr156 vm 0 0.1
Rr156 vddr156 0 10
Xc156 vddc156 vddr156 0 rwl bl sk fm_bitcell
Gc157 0 vddc157 vm 0 1m
Rc157 vddc157 0 1k
Gr157 0 vddr157 vm 0 0.1
Rr157 vddr157 0 10
Xc157 vddc157 vddr157 0 rwl bl sk fm_bitcell
Gc158 0 vddc158 vm 0 1m
Rc158 vddc158 0 1k
Gr158 0 vddr158 vm 0 0.1
Rr158 vddr158 0 10
Xc158 vddc158 vddr158 0 rwl bl sk fm_bitcell
Gc159 0 vddc159 vm 0 1m
Rc159 vddc159 0 1k
Gr159 0 vddr159 vm 0 0.1
Rr159 vddr159 0 10
Xc159 vddc159 vddr159 0 rwl bl sk fm_bitcell
Gc160 0 vddc160 vm 0 1m
Rc160 vddc160 0 1k
Gr160 0 vddr160 vm 0 0.1
Rr160 vddr160 0 10
Xc160 vddc160 vddr160 0 rwl bl sk fm_bitcell
Gc161 0 vddc161 vm 0 1m
Rc161 vddc161 0 1k
Gr161 0 vddr161 vm 0 0.1
Rr161 vddr161 0 10
Xc161 vddc161 vddr161 0 rwl bl sk fm_bitcell
Gc162 0 vddc162 vm 0 1m
Rc162 vddc162 0 1k
Gr162 0 vddr162 vm 0 0.1
Rr162 vddr162 0 10
Xc162 vddc162 vddr162 0 rwl bl sk fm_bitcell
Gc163 0 vddc163 vm 0 1m
Rc163 vddc163 0 1k
Gr163 0 vddr163 vm 0 0.1
Rr163 vddr163 0 10
Xc163 vddc163 vddr163 0 rwl bl sk fm_bitcell
Gc164 0 vddc164 vm 0 1m
Rc164 vddc164 0 1k
Gr164 0 vddr164 vm 0 0.1
Rr164 vddr164 0 10
Xc164 vddc164 vddr164 0 rwl bl sk fm_bitcell
Gc165 0 vddc165 vm 0 1m
Rc165 vddc165 0 1k
Gr165 0 vddr165 vm 0 0.1
Rr165 vddr165 0 10
Xc165 vddc165 vddr165 0 rwl bl sk fm_bitcell
Gc166 0 vddc166 vm 0 1m
Rc166 vddc166 0 1k
Gr166 0 vddr166 vm 0 0.1
Rr166 vddr166 0 10
Xc166 vddc166 vddr166 0 rwl bl sk fm_bitcell
Gc167 0 vddc167 vm 0 1m
Rc167 vddc167 0 1k
Gr167 0 vddr167 vm 0 0.1
Rr167 vddr167 0 10
Xc167 vddc167 vddr167 0 rwl bl sk fm_bitcell
Gc168 0 vddc168 vm 0 1m
Rc168 vddc168 0 1k
Gr168 0 vddr168 vm 0 0.1
Rr168 vddr168 0 10
Xc168 vddc168 vddr168 0 rwl bl sk fm_bitcell
Gc169 0 vddc169 vm 0 1m
Rc169 vddc169 0 1k
Gr169 0 vddr169 vm 0 0.1
Rr169 vddr169 0 10
Xc169 vddc169 vddr169 0 rwl bl sk fm_bitcell
Gc170 0 vddc170 vm 0 1m
Rc170 vddc170 0 1k
Gr170 0 vddr170 vm 0 0.1
Rr170 vddr170 0 10
Xc170 vddc170 vddr170 0 rwl bl sk fm_bitcell
Gc171 0 vddc171 vm 0 1m
Rc171 vddc171 0 1k
Gr171 0 vddr171 vm 0 0.1
Rr171 vddr171 0 10
Xc171 vddc171 vddr171 0 rwl bl sk fm_bitcell
Gc172 0 vddc172 vm 0 1m
Rc172 vddc172 0 1k
Gr172 0 vddr172 vm 0 0.1
Rr172 vddr172 0 10
Xc172 vddc172 vddr172 0 rwl bl sk fm_bitcell
Gc173 0 vddc173 vm 0 1m
Rc173 vddc173 0 1k
Gr173 0 vddr173 vm 0 0.1
Rr173 vddr173 0 10
Xc173 vddc173 vddr173 0 rwl bl sk fm_bitcell
Gc174 0 vddc174 vm 0 1m
Rc174 vddc174 0 1k
Gr174 0 vddr174 vm 0 0.1
Rr174 vddr174 0 10
Xc174 vddc174 vddr174 0 rwl bl sk fm_bitcell
Gc175 0 vddc175 vm 0 1m
Rc175 vddc175 0 1k
Gr175 0 vddr175 vm 0 0.1
Rr175 vddr175 0 10
Xc175 vddc175 vddr175 0 rwl bl sk fm_bitcell
Gc176 0 vddc176 vm 0 1m
Rc176 vddc176 0 1k
Gr176 0 vddr176 vm 0 0.1
Rr176 vddr176 0 10
Xc176 vddc176 vddr176 0 rwl bl sk fm_bitcell
Gc177 0 vddc177 vm 0 1m
Rc177 vddc177 0 1k
Gr177 0 vddr177 vm 0 0.1
Rr177 vddr177 0 10
Xc177 vddc177 vddr177 0 rwl bl sk fm_bitcell
Gc178 0 vddc178 vm 0 1m
Rc178 vddc178 0 1k
Gr178 0 vddr178 vm 0 0.1
Rr178 vddr178 0 10
Xc178 vddc178 vddr178 0 rwl bl sk fm_bitcell
Gc179 0 vddc179 vm 0 1m
Rc179 vddc179 0 1k
Gr179 0 vddr179 vm 0 0.1
Rr179 vddr179 0 10
Xc179 vddc179 vddr179 0 rwl bl sk fm_bitcell
Gc180 0 vddc180 vm 0 1m
Rc180 vddc180 0 1k
Gr180 0 vddr180 vm 0 0.1
Rr180 vddr180 0 10
Xc180 vddc180 vddr180 0 rwl bl sk fm_bitcell
Gc181 0 vddc181 vm 0 1m
Rc181 vddc181 0 1k
Gr181 0 vddr181 vm 0 0.1
Rr181 vddr181 0 10
Xc181 vddc181 vddr181 0 rwl bl sk fm_bitcell
Gc182 0 vddc182 vm 0 1m
Rc182 vddc182 0 1k
Gr182 0 vddr182 vm 0 0.1
Rr182 vddr182 0 10
Xc182 vddc182 vddr182 0 rwl bl sk fm_bitcell
Gc183 0 vddc183 vm 0 1m
Rc183 vddc183 0 1k
Gr183 0 vddr183 vm 0 0.1
Rr183 vddr183 0 10
Xc183 vddc183 vddr183 0 rwl bl sk fm_bitcell
Gc184 0 vddc184 vm 0 1m
Rc184 vddc184 0 1k
Gr184 0 vddr184 vm 0 0.1
Rr184 vddr184 0 10
Xc184 vddc184 vddr184 0 rwl bl sk fm_bitcell
Gc185 0 vddc185 vm 0 1m
Rc185 vddc185 0 1k
Gr185 0 vddr185 vm 0 0.1
Rr185 vddr185 0 10
Xc185 vddc185 vddr185 0 rwl bl sk fm_bitcell
Gc186 0 vddc186 vm 0 1m
Rc186 vddc186 0 1k
Gr186 0 vddr186 vm 0 0.1
Rr186 vddr186 0 10
Xc186 vddc186 vddr186 0 rwl bl sk fm_bitcell
Gc187 0 vddc187 vm 0 1m
Rc187 vddc187 0 1k
Gr187 0 vddr187 vm 0 0.1
Rr187 vddr187 0 10
Xc187 vddc187 vddr187 0 rwl bl sk fm_bitcell
Gc188 0 vddc188 vm 0 1m
Rc188 vddc188 0 1k
Gr188 0 vddr188 vm 0 0.1
Rr188 vddr188 0 10
Xc188 vddc188 vddr188 0 rwl bl sk fm_bitcell
Gc189 0 vddc189 vm 0 1m
Rc189 vddc189 0 1k
Gr189 0 vddr189 vm 0 0.1
Rr189 vddr189 0 10
Xc189 vddc189 vddr189 0 rwl bl sk fm_bitcell
Gc190 0 vddc190 vm 0 1m
Rc190 vddc190 0 1k
Gr190 0 vddr190 vm 0 0.1
Rr190 vddr190 0 10
Xc190 vddc190 vddr190 0 rwl bl sk fm_bitcell
Gc191 0 vddc191 vm 0 1m
Rc191 vddc191 0 1k
Gr191 0 vddr191 vm 0 0.1
Rr191 vddr191 0 10
Xc191 vddc191 vddr191 0 rwl bl sk fm_bitcell
Gc192 0 vddc192 vm 0 1m
Rc192 vddc192 0 1k
Gr192 0 vddr192 vm 0 0.1
Rr192 vddr192 0 10
Xc192 vddc192 vddr192 0 rwl bl sk fm_bitcell
Gc193 0 vddc193 vm 0 1m
Rc193 vddc193 0 1k
Gr193 0 vddr193 vm 0 0.1
Rr193 vddr193 0 10
Xc193 vddc193 vddr193 0 rwl bl sk fm_bitcell
Gc194 0 vddc194 vm 0 1m
Rc194 vddc194 0 1k
Gr194 0 vddr194 vm 0 0.1
Rr194 vddr194 0 10
Xc194 vddc194 vddr194 0 rwl bl sk fm_bitcell
Gc195 0 vddc195 vm 0 1m
Rc195 vddc195 0 1k
Gr195 0 vddr195 vm 0 0.1
Rr195 vddr195 0 10
Xc195 vddc195 vddr195 0 rwl bl sk fm_bitcell
Gc196 0 vddc196 vm 0 1m
Rc196 vddc196 0 1k
Gr196 0 vddr196 vm 0 0.1
Rr196 vddr196 0 10
Xc196 vddc196 vddr196 0 rwl bl sk fm_bitcell
Gc197 0 vddc197 vm 0 1m
Rc197 vddc197 0 1k
Gr197 0 vddr197 vm 0 0.1
Rr197 vddr197 0 10
Xc197 vddc197 vddr197 0 rwl bl sk fm_bitcell
Gc198 0 vddc198 vm 0 1m
Rc198 vddc198 0 1k
Gr198 0 vddr198 vm 0 0.1
Rr198 vddr198 0 10
Xc198 vddc198 vddr198 0 rwl bl sk fm_bitcell
Gc199 0 vddc199 vm 0 1m
Rc199 vddc199 0 1k
Gr199 0 vddr199 vm 0 0.1
Rr199 vddr199 0 10
Xc199 vddc199 vddr199 0 rwl bl sk fm_bitcell
Gc200 0 vddc200 vm 0 1m
Rc200 vddc200 0 1k
Gr200 0 vddr200 vm 0 0.1
Rr200 vddr200 0 10
Xc200 vddc200 vddr200 0 rwl bl sk fm_bitcell

.control
set num_threads=1
save none
let ncell = 200
set tc = "$temp"
let vc = vsup
save v(xc1.y)
save v(xc2.y)
save v(xc3.y)
save v(xc4.y)
save v(xc5.y)
save v(xc6.y)
save v(xc7.y)
save v(xc8.y)
save v(xc9.y)
save v(xc10.y)
save v(xc11.y)
save v(xc12.y)
save v(xc13.y)
save v(xc14.y)
save v(xc15.y)
save v(xc16.y)
save v(xc17.y)
save v(xc18.y)
save v(xc19.y)
save v(xc20.y)
save v(xc21.y)
save v(xc22.y)
save v(xc23.y)
save v(xc24.y)
save v(xc25.y)
save v(xc26.y)
save v(xc27.y)
save v(xc28.y)
save v(xc29.y)
save v(xc30.y)
save v(xc31.y)
save v(xc32.y)
save v(xc33.y)
save v(xc34.y)
save v(xc35.y)
save v(xc36.y)
save v(xc37.y)
save v(xc38.y)
save v(xc39.y)
save v(xc40.y)
save v(xc41.y)
save v(xc42.y)
save v(xc43.y)
save v(xc44.y)
save v(xc45.y)
save v(xc46.y)
save v(xc47.y)
save v(xc48.y)
save v(xc49.y)
save v(xc50.y)
save v(xc51.y)
save v(xc52.y)
save v(xc53.y)
save v(xc54.y)
save v(xc55.y)
save v(xc56.y)
save v(xc57.y)
save v(xc58.y)
save v(xc59.y)
save v(xc60.y)
save v(xc61.y)
save v(xc62.y)
save v(xc63.y)
save v(xc64.y)
save v(xc65.y)
save v(xc66.y)
save v(xc67.y)
save v(xc68.y)
save v(xc69.y)
save v(xc70.y)
save v(xc71.y)
save v(xc72.y)
save v(xc73.y)
save v(xc74.y)
save v(xc75.y)
save v(xc76.y)
save v(xc77.y)
save v(xc78.y)
save v(xc79.y)
save v(xc80.y)
save v(xc81.y)
save v(xc82.y)
save v(xc83.y)
save v(xc84.y)
save v(xc85.y)
save v(xc86.y)
save v(xc87.y)
save v(xc88.y)
save v(xc89.y)
save v(xc90.y)
save v(xc91.y)
save v(xc92.y)
save v(xc93.y)
save v(xc94.y)
save v(xc95.y)
save v(xc96.y)
save v(xc97.y)
save v(xc98.y)
save v(xc99.y)
save v(xc100.y)
save v(xc101.y)
save v(xc102.y)
save v(xc103.y)
save v(xc104.y)
save v(xc105.y)
save v(xc106.y)
save v(xc107.y)
save v(xc108.y)
save v(xc109.y)
save v(xc110.y)
save v(xc111.y)
save v(xc112.y)
save v(xc113.y)
save v(xc114.y)
save v(xc115.y)
save v(xc116.y)
save v(xc117.y)
save v(xc118.y)
save v(xc119.y)
save v(xc120.y)
save v(xc121.y)
save v(xc122.y)
save v(xc123.y)
save v(xc124.y)
save v(xc125.y)
save v(xc126.y)
save v(xc127.y)
save v(xc128.y)
save v(xc129.y)
save v(xc130.y)
save v(xc131.y)
save v(xc132.y)
save v(xc133.y)
save v(xc134.y)
save v(xc135.y)
save v(xc136.y)
save v(xc137.y)
save v(xc138.y)
save v(xc139.y)
save v(xc140.y)
save v(xc141.y)
save v(xc142.y)
save v(xc143.y)
save v(xc144.y)
save v(xc145.y)
save v(xc146.y)
save v(xc147.y)
save v(xc148.y)
save v(xc149.y)
save v(xc150.y)
save v(xc151.y)
save v(xc152.y)
save v(xc153.y)
save v(xc154.y)
save v(xc155.y)
save v(xc156.y)
save v(xc157.y)
save v(xc158.y)
save v(xc159.y)
save v(xc160.y)
save v(xc161.y)
save v(xc162.y)
save v(xc163.y)
save v(xc164.y)
save v(xc165.y)
save v(xc166.y)
save v(xc167.y)
save v(xc168.y)
save v(xc169.y)
save v(xc170.y)
save v(xc171.y)
save v(xc172.y)
save v(xc173.y)
save v(xc174.y)
save v(xc175.y)
save v(xc176.y)
save v(xc177.y)
save v(xc178.y)
save v(xc179.y)
save v(xc180.y)
save v(xc181.y)
save v(xc182.y)
save v(xc183.y)
save v(xc184.y)
save v(xc185.y)
save v(xc186.y)
save v(xc187.y)
save v(xc188.y)
save v(xc189.y)
save v(xc190.y)
save v(xc191.y)
save v(xc192.y)
save v(xc193.y)
save v(xc194.y)
save v(xc195.y)
save v(xc196.y)
save v(xc197.y)
save v(xc198.y)
save v(xc199.y)
save v(xc200.y)
* tran1: the corner's own supply and temperature
alter vm dc = $&vc
option temp = $tc
tran 10m 205 uic
let vh = $&vc / 2
let offs = vector(ncell)
let lags = vector(ncell)
let k = 1
while k <= ncell
  set kk = "$&k"
  let tu = 1e9
  let td = 1e9
  meas tran tu when v(xc{$kk}.y)=$&vh rise=1 from=5
  meas tran td when v(xc{$kk}.y)=$&vh fall=1 from=105
  let offs[k-1] = tu
  let lags[k-1] = td
  let k = k + 1
end
let nf = 0
if vecmax(offs) > 1e8
  let nf = 1
end
if vecmax(lags) > 1e8
  let nf = 1
end
* SK at the crossings (the ramp is linear: 3 mV/s), offset = mean of up and down, lag = half the difference
let su = -150 + (offs - 5) * 3.0
let sd = 150 - (lags - 105) * 3.0
let offs = (su + sd) / 2
let lags = (su - sd) / 2
let lagmax = vecmax(abs(lags))
echo info: tran1: the corner's own supply and temperature: failed $&nf, largest lag $&lagmax mV

option gmin = 1e-20 abstol = 1e-20
* tran2: R13, gmin and abstol 10x lower
alter vm dc = $&vc
option temp = $tc
tran 10m 205 uic
let vh = $&vc / 2
let offs = vector(ncell)
let lags = vector(ncell)
let k = 1
while k <= ncell
  set kk = "$&k"
  let tu = 1e9
  let td = 1e9
  meas tran tu when v(xc{$kk}.y)=$&vh rise=1 from=5
  meas tran td when v(xc{$kk}.y)=$&vh fall=1 from=105
  let offs[k-1] = tu
  let lags[k-1] = td
  let k = k + 1
end
let nf = 0
if vecmax(offs) > 1e8
  let nf = 1
end
if vecmax(lags) > 1e8
  let nf = 1
end
* SK at the crossings (the ramp is linear: 3 mV/s), offset = mean of up and down, lag = half the difference
let su = -150 + (offs - 5) * 3.0
let sd = 150 - (lags - 105) * 3.0
let offs = (su + sd) / 2
let lags = (su - sd) / 2
let lagmax = vecmax(abs(lags))
echo info: tran2: R13, gmin and abstol 10x lower: failed $&nf, largest lag $&lagmax mV

option gmin = 1e-19 abstol = 1e-19
* tran3: enrollment
alter vm dc = 1.8
option temp = 27
tran 10m 205 uic
let vh = 1.8 / 2
let offs = vector(ncell)
let lags = vector(ncell)
let k = 1
while k <= ncell
  set kk = "$&k"
  let tu = 1e9
  let td = 1e9
  meas tran tu when v(xc{$kk}.y)=$&vh rise=1 from=5
  meas tran td when v(xc{$kk}.y)=$&vh fall=1 from=105
  let offs[k-1] = tu
  let lags[k-1] = td
  let k = k + 1
end
let nf = 0
if vecmax(offs) > 1e8
  let nf = 1
end
if vecmax(lags) > 1e8
  let nf = 1
end
* SK at the crossings (the ramp is linear: 3 mV/s), offset = mean of up and down, lag = half the difference
let su = -150 + (offs - 5) * 3.0
let sd = 150 - (lags - 105) * 3.0
let offs = (su + sd) / 2
let lags = (su - sd) / 2
let lagmax = vecmax(abs(lags))
echo info: tran3: enrollment: failed $&nf, largest lag $&lagmax mV

* extreme 1.62 V 0 C
alter vm dc = 1.62
option temp = 0
tran 10m 205 uic
let vh = 1.62 / 2
let offs = vector(ncell)
let lags = vector(ncell)
let k = 1
while k <= ncell
  set kk = "$&k"
  let tu = 1e9
  let td = 1e9
  meas tran tu when v(xc{$kk}.y)=$&vh rise=1 from=5
  meas tran td when v(xc{$kk}.y)=$&vh fall=1 from=105
  let offs[k-1] = tu
  let lags[k-1] = td
  let k = k + 1
end
let nf = 0
if vecmax(offs) > 1e8
  let nf = 1
end
if vecmax(lags) > 1e8
  let nf = 1
end
* SK at the crossings (the ramp is linear: 3 mV/s), offset = mean of up and down, lag = half the difference
let su = -150 + (offs - 5) * 3.0
let sd = 150 - (lags - 105) * 3.0
let offs = (su + sd) / 2
let lags = (su - sd) / 2
let lagmax = vecmax(abs(lags))
echo info: extreme 1.62 V 0 C: failed $&nf, largest lag $&lagmax mV

* extreme 1.62 V 70 C
alter vm dc = 1.62
option temp = 70
tran 10m 205 uic
let vh = 1.62 / 2
let offs = vector(ncell)
let lags = vector(ncell)
let k = 1
while k <= ncell
  set kk = "$&k"
  let tu = 1e9
  let td = 1e9
  meas tran tu when v(xc{$kk}.y)=$&vh rise=1 from=5
  meas tran td when v(xc{$kk}.y)=$&vh fall=1 from=105
  let offs[k-1] = tu
  let lags[k-1] = td
  let k = k + 1
end
let nf = 0
if vecmax(offs) > 1e8
  let nf = 1
end
if vecmax(lags) > 1e8
  let nf = 1
end
* SK at the crossings (the ramp is linear: 3 mV/s), offset = mean of up and down, lag = half the difference
let su = -150 + (offs - 5) * 3.0
let sd = 150 - (lags - 105) * 3.0
let offs = (su + sd) / 2
let lags = (su - sd) / 2
let lagmax = vecmax(abs(lags))
echo info: extreme 1.62 V 70 C: failed $&nf, largest lag $&lagmax mV

* extreme 1.98 V 0 C
alter vm dc = 1.98
option temp = 0
tran 10m 205 uic
let vh = 1.98 / 2
let offs = vector(ncell)
let lags = vector(ncell)
let k = 1
while k <= ncell
  set kk = "$&k"
  let tu = 1e9
  let td = 1e9
  meas tran tu when v(xc{$kk}.y)=$&vh rise=1 from=5
  meas tran td when v(xc{$kk}.y)=$&vh fall=1 from=105
  let offs[k-1] = tu
  let lags[k-1] = td
  let k = k + 1
end
let nf = 0
if vecmax(offs) > 1e8
  let nf = 1
end
if vecmax(lags) > 1e8
  let nf = 1
end
* SK at the crossings (the ramp is linear: 3 mV/s), offset = mean of up and down, lag = half the difference
let su = -150 + (offs - 5) * 3.0
let sd = 150 - (lags - 105) * 3.0
let offs = (su + sd) / 2
let lags = (su - sd) / 2
let lagmax = vecmax(abs(lags))
echo info: extreme 1.98 V 0 C: failed $&nf, largest lag $&lagmax mV

* extreme 1.98 V 70 C
alter vm dc = 1.98
option temp = 70
tran 10m 205 uic
let vh = 1.98 / 2
let offs = vector(ncell)
let lags = vector(ncell)
let k = 1
while k <= ncell
  set kk = "$&k"
  let tu = 1e9
  let td = 1e9
  meas tran tu when v(xc{$kk}.y)=$&vh rise=1 from=5
  meas tran td when v(xc{$kk}.y)=$&vh fall=1 from=105
  let offs[k-1] = tu
  let lags[k-1] = td
  let k = k + 1
end
let nf = 0
if vecmax(offs) > 1e8
  let nf = 1
end
if vecmax(lags) > 1e8
  let nf = 1
end
* SK at the crossings (the ramp is linear: 3 mV/s), offset = mean of up and down, lag = half the difference
let su = -150 + (offs - 5) * 3.0
let sd = 150 - (lags - 105) * 3.0
let offs = (su + sd) / 2
let lags = (su - sd) / 2
let lagmax = vecmax(abs(lags))
echo info: extreme 1.98 V 70 C: failed $&nf, largest lag $&lagmax mV

* tran8: +5 mV on every M1 threshold, on top of its own mismatch draw
let k = 1
while k <= ncell
  set kk = "$&k"
  let d1 = @m.xc{$kk}.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] + 0.005
  alter @m.xc{$kk}.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d1
  let k = k + 1
end
* tran8: sk_gain
alter vm dc = $&vc
option temp = $tc
tran 10m 205 uic
let vh = $&vc / 2
let offs = vector(ncell)
let lags = vector(ncell)
let k = 1
while k <= ncell
  set kk = "$&k"
  let tu = 1e9
  let td = 1e9
  meas tran tu when v(xc{$kk}.y)=$&vh rise=1 from=5
  meas tran td when v(xc{$kk}.y)=$&vh fall=1 from=105
  let offs[k-1] = tu
  let lags[k-1] = td
  let k = k + 1
end
let nf = 0
if vecmax(offs) > 1e8
  let nf = 1
end
if vecmax(lags) > 1e8
  let nf = 1
end
* SK at the crossings (the ramp is linear: 3 mV/s), offset = mean of up and down, lag = half the difference
let su = -150 + (offs - 5) * 3.0
let sd = 150 - (lags - 105) * 3.0
let offs = (su + sd) / 2
let lags = (su - sd) / 2
let lagmax = vecmax(abs(lags))
echo info: tran8: sk_gain: failed $&nf, largest lag $&lagmax mV

* statistics
let nfail = tran1.nf + tran2.nf + tran3.nf + tran4.nf + tran5.nf + tran6.nf + tran7.nf + tran8.nf
let o = tran1.offs
let mu = mean(o)
let sg = sqrt(mean((o - mu) * (o - mu)))
let o2 = tran2.offs
let mu2 = mean(o2)
let sg2 = sqrt(mean((o2 - mu2) * (o2 - mu2)))
let e = tran3.offs
let dsig = vector(4)
let dmu = vector(4)
let d = tran4.offs - e
let dmu[0] = mean(d)
let dsig[0] = sqrt(mean((d - dmu[0]) * (d - dmu[0])))
let d = tran5.offs - e
let dmu[1] = mean(d)
let dsig[1] = sqrt(mean((d - dmu[1]) * (d - dmu[1])))
let d = tran6.offs - e
let dmu[2] = mean(d)
let dsig[2] = sqrt(mean((d - dmu[2]) * (d - dmu[2])))
let d = tran7.offs - e
let dmu[3] = mean(d)
let dsig[3] = sqrt(mean((d - dmu[3]) * (d - dmu[3])))
let drift3 = 3 * vecmax(dsig)
let jw = 0
let j = 1
while j < 4
  if abs(dmu[j]) > abs(dmu[jw])
    let jw = j
  end
  let j = j + 1
end
let dworst = dmu[jw]
let emu = mean(e)
echo info: failed runs $&nfail; corner mean $&mu mV sigma $&sg mV; enrollment mean $&emu mV
echo info: drift mean at 1.62/0, 1.62/70, 1.98/0, 1.98/70: $&dmu mV; drift sigma $&dsig mV
if nfail = 0
  if sg > 1e-3
    let g = 5 / abs(tran8.offs - o)
    let gmu = mean(g)
    let gsg = sqrt(mean((g - gmu) * (g - gmu)))
    let mos = mu / sg
    let gpct = 100 * (sg2 - sg) / sg
    echo offset_sigma_mv = $&sg
    echo offset_mean_mv = $&mu
    echo offset_mean_over_sigma = $&mos
    echo drift_sigma3_mv = $&drift3
    echo drift_mean_mv = $&dworst
    echo sk_gain = $&gmu
    echo sk_gain_sigma = $&gsg
    echo gmin_shift_pct = $&gpct
  else
    let ps = vecmax(abs(dmu))
    echo point_mv = $&emu
    echo point_shift_mv = $&ps
  end
end
.endc
.end
