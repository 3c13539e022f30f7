# Design review: the project's answers

The design review of the plan found fourteen faults, R1 to R14 (the review record in the shared project
documents). Each has a test or run here, named with its status today. "tt" means the run was made at the
typical corner only; the status names the run whose figure it quotes (figures: README's table and
signoff/pending).

| finding | answered by | status |
|---|---|---|
| R1 a power-gated divider cannot resolve in 3 us | dividers on VDDC while EN is high; benches/bitcell_wake.py (a row with its header, woken from EN) prints t_wake_ms, wake_ok, t_settle_ms at every corner | wake_ok 1 at every corner; t_wake 7803 ms at ss_cold (aim 100 ms: unmet, pending; signoff sim 2026-12-23 16:00) |
| R2 the skew reaches M4's gate | all skew in mV at SK; benches/bitcell_mc.py prints sk_gain (SK to an ideal M1/M2 gate-tie offset) and the variance shares | sk_gain 1026 and 1110 at tt: the bit is set by M3/M4 (D7, pending cell-mechanism) |
| R3 the decision point moves with supply and temperature | benches/bitcell_point.py: the mismatch-free point of a row read with VDDR switched, 1 mV then 0.1 mV ladders, at enrollment and the four extremes, every corner | met: 1.3 mV at tt, 0.9 to 1.4 mV at the other processes (README) |
| R4 mean and drift budgets | benches/bitcell_mc.py (208 cells a sample, 2 samples; `make bitcell-mc-1000`, 1040 a sample, docs/bitcell_mc_1000.md), benches/bitcell_drift.py (64 cells, the four extremes) | sigma 23.3 mV; mean/sigma +0.038 and -0.054 at tt, -0.0226 and -0.0369 on 1040 cells (unmet: within 1.2 standard errors of zero, pending); drift 3 sigma 0.24 mV at tt, 0.74 mV at ss_cold (met) |
| R5 d_cosim passes 32 bits a port | rtl/fm_ctrl_cosim.sv has no port wider than 16 bits; tests/test_cosim_smoke.py steps 16 rows and the scan's taps through d_cosim and holds Q15 at vdd/2: DOUT shows X and the valid bits are 240 | done (pytest) |
| R6 read time could not see an unresolved cell | benches/readtime.py: production strobe against the late strobe (clock 56); prints strobe_mismatch_bits and no read time if any bit differs | bench done; it found the first cut unresolved at ss_cold (14 and 10 bits, first CI run: pending); its planted fault (half-width access device) not built: pending |
| R7 state could carry from one read to the next | read header discharges VDDR (benches/header.sp, header.vddr_off_mv); benches/bitcell_repeat.py: a switched row of 16 mismatch-free cells on a 2 mV ladder about the switched point, read twice 3 us apart, then at +8 and -8 mV (an ideal skew in series with each SK, 3 x t_settle after each step), rows repeat_read and skew_pass_moves | met at tt: 0 bits differ, the 8 cells inside +-8 mV move and the 8 outside stay (signoff sim 2026-12-24 03:30, 17 s of CPU) |
| R8 the DAC could move while cells decide | TAP/DEN change only with no row selected (rtl/fm_ctrl.sv); benches/flips.py measures SK as each row is selected (2 ns before SEL) and at each STB of the scan and fails beyond 0.1 mV (the excursion caused by the row's own power-up, 0.33 mV between SEL and STB at tt, is printed apart); benches/dac.sp: settle_us, and an open reference fails dac_step_min | done; the planted open reference as a [[fault]] is pending |
| R9 the simulation budget had no count | every reading bench prints cpu_s and each deck's CPU; README, Simulation cost | unmet: a read at tt costs 221 s or more (pending read-cost) |
| R10 the model row's sampling noise | benches/model.py: the model's array of the scan deck's own seed (the kit's delvto draws through the Monte Carlo's offset law) against the transistor scan (model_agreement); `make model-check-8` (docs/model_check.md) | met: 0.00 to 1.17 pp over 8 seeds at tt (make model-check-8, 2026-12-26 12:18); the 64-array mean it replaced missed sample 2 by 5.11 pp, a 2.1-sigma array (docs/failures.md) |
| R11 header droop against leakage | benches/header.sp: droop_mv at every corner (ss_cold the worst), off_na at ff_hot | bench done; met in the header helper runs (droop 23.6 mV at ss_cold, off 0.030 nA at ff_hot) |
| R12 the idle bench had no power-down state | benches/idle.py: one read, EN low, two windows within 5% once the rows' core rails have discharged (10 to 20 ms after EN falls), fails on a core rail still up, a mid-rail Q or bitline or a transient operating point | bench done; gear integration since 2026-12-24 (docs/failures.md); the fault that skips the first read is not built (signoff/pending r12-skip-read-fault) |
| R13 ngspice defaults exceed the cell current | gmin = abstol = 1e-19 in signoff/fleckmap.toml; benches/bitcell_mc.py prints gmin_shift_pct (both 10x lower, 6 rows) | met: 0.0045 and 0.0022 % at tt |
| R14 powering a row kicks VX | VDDRB once per row in fm_header, MPD of MP's kind in each cell; benches/bitcell_point.py prints kick_mv (switched minus static point) | met: 0.3 mV at tt, 0.4 to 0.5 mV elsewhere |

## Cases of the second review (issue 4)

| case | held for the plan? | answer |
|---|---|---|
| 1 SETTLED left high skips the settling waits | yes | fm_ctrl runs a four-phase handshake: after each TAP or DEN change it raises WAIT and needs SETTLED seen low, then high, through a two-flop synchroniser that resets high. tests/test_ctrl_handshake.py holds SETTLED high and checks that no row is ever selected. The tester (benches/fm_tester.inc) drops SETTLED 1 ns after WAIT falls. |
| 2 wake-up takes far longer than budgeted, no read bench includes it | yes | still open, listed: t_wake and t_settle are rows (bitcell_wake_time at ss_cold, bitcell_settle_time at 1.8 V 27 C) timed on mask-edge cells of a row woken from EN; benches/wakeread.py reads at ss_cold 100 ms after EN (wake_read). Measured: t_wake 7803 ms at ss_cold, t_settle 333 ms at tt (signoff sim 2026-12-23 16:00). The scan now waits 3 x the one-cell t_settle of its own corner (E4). |
| 3 no configuration checks the drawn array | yes | signoff/fm_array.toml (kind analog): DRC, LVS, extraction and array_bl_load on the drawn array, with a planted layout fault; flips, uniq, readtime and the other reading benches list fm_array in their cells and fail unless signoff's netlist holds its extraction (macro_bench.array_netlist). |
| 4 well-junction leakage missing from the cell | yes | fixed: the n-wells use pd2nw, the p-wells fm_pw2dn, the deep n-well ps2dn, with areas and perimeters measured on the drawn cell (layout/wells.py); the reading benches add the drawn wells to the extracted array. bitcell_point_shift is met at every corner; the old junction is a planted fault. |

## Findings of the first cut's review (D1 to D8) and of the revised plan (E1 to E5)

| finding | failing case | covered by | status |
|---|---|---|---|
| D1 n-wells on the deep n-well's junction | VX 0.900 -> 0.795 V at 70 C, point +15.5 mV | bitcell_point_shift at every corner; fault tests/faults/circuit_nwell_ps2dn.patch (signoff/fleckmap.toml [[fault]]) | fixed: pd2nw, areas from the layout; shift 0.9 to 1.4 mV |
| D2 inverter trip drifts against VDDC/2 | -2.5 to +1.9 mV at SK over 0-70 C | bitcell_point.py reads through the inverter and column on a row | met: gain raised to 24 V/V; shift at most 1.4 mV at every corner and crossing |
| D3 scan's weak fraction on unsettled cells | 20 ms wait against 106 ms | flips.py: wait = 3 x one-cell t_settle at its corner, printed as scan_wait_ms | done (836 ms at tt, 7.7 s at fs) |
| D4 flip rate at tt only | ss_cold's 70% never reached CI | the lock's five corners for flip_rate, flip_zero, whole_circuit; bitcell_drift at tt, ss_cold, sf | cause at sf found: the lvt pfets M1/M2 set the half's current there (weight of their mismatch at SK 0.5 to 1.7 over temperature); M1/M2 now W 3: drift 3 sigma at sf 2.49 and 2.71 mV (was 118 and 134; `signoff sim` 16:00); with the starts settled (D5), flip_rate is met at every corner in both samples: at most 0.47% (1 flip, ff_hot sample 2), whole_circuit 256 everywhere (CI run of 23:50, clean clone) |
| D5 operating points fall back silently | no figures at 0 C; false VX | optran in every settling bench (column included), then 30 one-cell tau (20 until 2026-12-24) of real transient with the clock stopped in every reading bench (macro_bench.PRE_TAUS); check_start fails a start that still moves over 1 mV at SK | cause found: optran's end leaves some cells tens of mV from their states (one cell at tt 82 mV of VX, CI 17:59, uniq sample 2), and the real transient settles them within 11 tau; with the 20 tau, wakeread's ss_cold decks that had stopped at 1.15 and 2.60 mV start at 0.000 mV at SK (scratch reruns 22:10); the earlier readings (a two-state cell, the transient's own error) are corrected in docs/failures.md; in the fleckmap run of 22:41 every read's start held (worst 0.848 mV at SK, fs 1.62 V 0 C); README |
| D6 row power-up kick | 13 mV at SK | VDDRB in fm_header, MPD per cell; bitcell_kick | met: at most 0.5 mV |
| D7 bit set by M3/M4 | sk_gain about 370 | bitcell_mc prints var_share_m12_pct and var_share_m34_pct; one attempt with M1/M2 on pfet_01v8 (docs/failures.md) | open (pending cell-mechanism): the attempt settles in tens of seconds |
| D8 simulation four times over budget | 202-324 s a read | cpu_s in every reading bench; README, Simulation cost | unmet (pending read-cost, ci-time); optran's steps at most 0.5 s cut a cold start from 25157 to 2501 Newton iterations (one read of the CI deck at ss_cold, 1.62 V, 0 C: 766 s of ngspice time against 308 s, side by side, 2026-12-23) |
| E1 header droop not seen by one cell | 1-3 mV at SK | bitcell_point.py and bitcell_mc.py simulate rows with their fm_header; droop printed | met: droop 9.8 to 21.5 mV, inside the point shift |
| E2 complement through a capacitor does not track | -1.9/+2.3 mV residual | MPD of MP's kind; kick read with VDDR switched at every extreme | met: kick 0.1 to 0.5 mV |
| E3 read-time voided by a weak cell | one cell near its point voids the figure | readtime.py enrolls its own seed and judges unmasked bits; masked differences counted apart | done; figures in CI |
| E4 nothing checks settling | a 3x longer tau leaves -3.7 mV | check_waits: every cell near its point within 1 mV at SK at WAIT's fall, the end of each wait | the ff_hot stops of the CI run of 10:30 (10.06, 9.44 mV) were the check's own fault: its time went through `$&` (6 digits) and fell 300 ns inside the next row's read (docs/failures.md); fixed, figures in the next CI run |
| E5 CPU over cores hides the longest job | two waves of flips | README records the longest job and CI's total | open: CI 81 min 47 s with every read running (23:50, clean clone), longest job 2409 s of CPU (fs flips, a deck run three times); reltol 2e-3 in the macro decks kept it under the 100 minutes; aim 30 (pending ci-time) |

## Findings of the second cut's review (F1 to F6) and of the third-round plan (G1 to G5)

| finding | failing case | covered by | status |
|---|---|---|---|
| F1 CI within minutes of its limit | 44,000 s of ngspice CPU, CI 114 min 22 s on a clean clone against 120 | README, Simulation cost (CI's time and its longest job, run by run); pending ci-time | open: 105 min 51 s on a clean clone of aad1203 (2026-12-24 22:48; CI's own run 110 min 37 s); the run of d3685c1 (00:44) spoilt by a memory trial beside its tail (README, Simulation cost); since then the deck cache (5,637 s of CPU a run), two conditions at once in bitcell_point and model_fit, and -j 10 for the macro, not yet run whole; pending ci-time |
| F2 a read's cost is its read window | a tt read: 19002 equations, 5.3 Newton iterations a point, 1628 of 1772 points in the 48 us read | each lever measured alone on one deck (docs/failures.md, "A read at half the CPU"); the tied dummy ring kept; the read against today's deck side by side (README, Simulation cost); the guard recorded once (README) | open: a read costs 1.02 of ed2bd57's (287.5 against 282.6 s side by side, 2026-12-25 00:37; the tied ring's 0.93 spent again on two repairs and the longer settle); the scans that readtime and model shared with flips run once a signoff run; pending read-cost |
| F3, G2 a reset leaves the dividers settling; a wait after reset loses START and can hang | RST_N in a scan's wait, START 200 ns later: rows strobed 625 ns after DEN fell, no WAIT (769 bench failures); a reset in a wait with SETTLED already high | controller bench (benches/ctrl.py, failures): RST_N in each of the scan's four waits with SETTLED high and low, then a read or a scan; START in a scan's wait; every SEL and STB against the handshake and the model's settling; tests/test_ctrl_handshake.py (SETTLED stuck high) | fixed in fm_ctrl: failures 0, reset_unknowns 0 (2026-12-24 15:10); the reading benches find the wait before each scan pass by its tap and DEN (macro_bench.pass_waits), answer a read deck's wait after reset at 0.4 us and count the scan's extra wait in its stop time; margin scans through the new controller at all five corners (scratch, 2026-12-24 16:05 to 17:10) |
| F4, G3 the bitlines kick SK in every read | SK +25 / -10 mV at each SEL, +14 mV at each STB; 0.18 to 1.56 mV from its tap at the scan's strobes | fm_array's row sk_switching_coupling (benches/sk_coupling.py: SK to each net that moves between RD and STB, <= 0.03 fF on the extraction); flips' scan_sk_hold at every corner; the third attempt drawn in layout/fm_array.tcl (bitlines on m4 over VSS m3 strips on the SK rails, VSS guards, SK's strap in a dummy column) and measured (docs/failures.md) | open: the shielded array met both (0.0175 fF; 0.011 to 0.028 mV in margin scans at every corner and sample) but made the cold settles Newton-bound, so it is not kept; today 13.3 fF (BL0) and 0.21 to 1.70 mV (pending scan_sk_hold, sk_switching_coupling); on the whole macro SK's worst coupling is still BL0, 13.48 fF against 13.33 on the array alone (the 0.15 fF more where SK crosses BL0 on metal4 in column 0's top band), STB 0.003, PRE_N 0.004 and the columns' inner nodes 0.007 fF (sk_coupling_macro, pending) |
| F5 the datasheet names a temporary folder | its first line named /tmp/ciRun.../values.csv | docs/gen_datasheet.py names the run by the date and time of its values and the commit; tests/test_datasheet.py fails on a folder in that line | fixed: docs/datasheet.md regenerated from the run on a clean clone of commit 9a438f2 (values of 2026-12-25 21:29); its flow rows read not measured, as that run's flow bench passed its 20-minute time-out (docs/failures.md) |
| F6 the reading rows are judged on schematic periphery | fm_header, fm_column, fm_dac not drawn; no GDS or LEF of the macro | layout/fm_header.tcl, fm_column.tcl, fm_dac.tcl (each checked alone by layout/leaf.sh) and layout/fm_macro.tcl; `make layout` runs DRC, LVS and C extraction of fm_macro and writes its LEF; each leaf's bench simulates its extraction in its own configuration (signoff/fm_header.toml, fm_column.toml, fm_dac.toml) and signoff/fm_macro.toml judges the macro's DRC, LVS and LEF | done for the drawing (make layout of 2026-12-25 05:58: DRC 0 in both decks, LVS matched, 3378 devices and 20283 capacitors); the reading benches still run on the leaves' schematics (G5, pending reading-rows-flat) |
| G4 deep n-well spacing forbids abutment | the header's n-wells 4.5 um from the rows' deep n-wells; the DAC's isolated p-well needs its own deep n-well | a keep-out frame in each leaf: no n-well within 4.2 um of the side that faces the array (its deep n-wells start 0.4 um inside), n-well and deep n-well 2.3 um from every other edge that faces another cell, pins strapped to the frame's edge; layout/fm_macro.tcl checks Magic's full DRC over each pair of neighbours' seam (65 windows) before it keeps the macro's GDS and LEF | done: 0 faults over the seams, and 0 in both decks on the whole macro (2026-12-25 05:58); the seam check found LU.2 on a row of 16 columns (docs/failures.md) |
| G5 the extracted macro is flat; the benches expect its hierarchy | a flat fm_macro drops the 4 x 256 + 2 x 16 junctions or is shadowed by the hand-written level; LVS does not compare resistor bodies | fm_header, fm_column, fm_dac and fm_macro each in a configuration of its own with its layout (the leaves' benches on their extractions; the macro's DRC, LVS, LEF and SK's couplings); macro_bench.array_netlist fails on a second fm_macro definition; layout/resistors.py holds each drawn resistor body's W and L to the schematic (in `make layout`), and the planted fault of a segment drawn 0.8 um long is caught by dac_step_max (signoff/fm_dac.toml) | open: two tries at the reading benches on drawn periphery stopped CI runs (the flat extraction: fs sample 1's scan in optran past 39 minutes, run of 06:23; the extracted leaves under the hand-written level: fs sample 2's scan wait check 1.364 mV, run of 07:14), so they run on the leaves' schematics (pending reading-rows-flat, docs/failures.md) |
| G1 a capacitance threshold deletes SK's couplings; a DC guard cannot see it | 16 crossings of 0.02 to 0.05 fF a bitline on SK lumped away by a 0.1 fF threshold | no threshold (ext2spice cthresh 0); the only lumping lever (850 capacitors between nets that carry no signal) measured and not kept; abstol not changed; the guard included a scan deck's sk_stray_mv and SEL/STB glitch | done: the guard's figures in README, Simulation cost |
| issue 21 waits, power_down | fs 1.62 V 0 C fails 7.8 s after EN; t_settle alone leaves a cell unsettled; power_down taken before VDDC discharged | datasheet words; idle windows 10-20 ms after EN | done: 4.74 nA (signoff sim 2026-12-25 18:53) |
| CI past 120 minutes (stop 22) | a slower machine: eight decks side by side each 1.5 times one alone; then chgtol's floor holding a read's steps after each controller edge | huge pages; tied dummy FETs out; equal decks shared across benches; uniq, bitcell_point in parallel; chgtol 1e-13 in the macro decks (idle, current and retries at 1e-14), measured against 1e-14, 3e-13, 1e-12 and reltol 1e-3 on the CI run's decks | open: 111 min 40 s (clean clone of 767a8c1, 2026-12-26 07:33) against 115 min 11 s (1b0ad9b); 63 min 23 s (clean clone of 5ef69a0, 12:35, the same decks at about half the CPU time); one false flip at 1e-13 (sf sample 2), pending chgtol-false-flip |
