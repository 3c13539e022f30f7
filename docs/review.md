# Design review: the project's answers

The design review of the plan found fourteen faults, R1 to R14 (the review record in the shared project
documents). Each has a test or run here, named with its status today. "tt" means the run was made at the
typical corner only; the status names the run whose figure it quotes (figures: README's table and
signoff/pending). R10 belongs to the model, a later issue.

| finding | answered by | status |
|---|---|---|
| R1 a power-gated divider cannot resolve in 3 us | dividers on VDDC while EN is high; benches/bitcell_wake.sp prints t_wake_ms, wake_ok, cell_current_fa, vx_cap_ff from EN rising, at every corner (rows wake_*) | bench done; wake_ok 1 at tt and ss_cold, t_wake 70.6 ms at tt and 4340 ms at ss_cold (aim 100 ms: unmet, pending), cell current 8.9 fA at ss_cold (first cut, cell helper runs with signoff sim) |
| R2 the skew reaches M4's gate | all skew in mV at SK; benches/bitcell_mc.sp prints sk_gain (SK to an ideal M1/M2 gate-tie offset) | bench done; sk_gain about 355 at tt: the bit is set by M3/M4, whose threshold mismatch reaches SK 1:1, not by M1/M2 as the plan assumed (R2 expected 0.25-0.4 at the gate ties) |
| R3 the decision point moves with supply and temperature | benches/bitcell_point.sp, no mismatch: point_shift_mv, the flipping SK bisected at enrollment and the four extremes, well diodes included (row bitcell_point_shift, every corner) | bench done; unmet: 15.5 mV at tt, worst at 70 C (pending); prints nothing at ss_cold (its servo saturates at 70 C) |
| R4 mean and drift budgets | benches/bitcell_mc.sp (200 cells a sample, 2 samples): offset_sigma_mv, offset_mean_over_sigma; benches/bitcell_drift.sp (64 cells): drift_sigma3_mv, drift_mean_mv | offset sigma 26.0 / 27.3 mV and mean/sigma -0.003 / 0.031 at tt, 200 cells a sample (cell helper runs); drift prints nothing (0 C operating point fails), at 70 C its info lines give 3 sigma 36.5 mV: unmet, pending; 1,000 cells not built (pending) |
| R5 d_cosim passes 32 bits a port | rtl/fm_ctrl_cosim.sv has no port wider than 16 bits; tests/test_cosim_smoke.py steps 16 rows and the scan's taps through d_cosim and holds Q15 at vdd/2: DOUT shows X and the valid bits are 240 | done (pytest) |
| R6 read time could not see an unresolved cell | benches/readtime.py: production strobe against the late strobe (clock 56); prints strobe_mismatch_bits and no read time if any bit differs | bench done; it found the first cut unresolved at ss_cold (14 and 10 bits, first CI run: pending); its planted fault (half-width access device) not built: pending |
| R7 state could carry from one read to the next | read header discharges VDDR (benches/header.sp, header.vddr_off_mv); repeated reads of a row and the +8/-8 mV pass are not built yet | pending |
| R8 the DAC could move while cells decide | TAP/DEN change only with no row selected (rtl/fm_ctrl.sv); benches/flips.py measures SK as each row is selected (2 ns before SEL) and at each STB of the scan and fails beyond 0.1 mV (the excursion caused by the row's own power-up, 0.33 mV between SEL and STB at tt, is printed apart); benches/dac.sp: settle_us, and an open reference fails dac_step_min | done; the planted open reference as a [[fault]] is pending |
| R9 the simulation budget had no count | per-read CPU time printed by every reading bench; README records a read at tt and ss_cold and CI's total | one 16-row read at tt: 202 s of CPU (make typical), 216-324 s inside the first CI run; at ss_cold 226-300 s (first CI run); over the 1 minute budget; .ci/run took 33 min 1 s (first CI run) and 48 min 58 s beside make corners (last CI run), against the issue's 100 minutes |
| R10 the model row's sampling noise | model bench: a later issue | pending |
| R11 header droop against leakage | benches/header.sp: droop_mv at every corner (ss_cold the worst), off_na at ff_hot | bench done; met in the header helper runs (droop 23.6 mV at ss_cold, off 0.030 nA at ff_hot) |
| R12 the idle bench had no power-down state | benches/idle.py: one read, EN low, two windows within 5%, fails on a mid-rail Q or bitline or a transient operating point | bench done; the fault that skips the first read is pending |
| R13 ngspice defaults exceed the cell current | gmin = abstol = 1e-19 in signoff/fleckmap.toml; benches/bitcell_mc.sp prints gmin_shift_pct (both 10x lower) | bench done; gmin_shift_pct about 2e-4 at tt (met) |
| R14 powering a row kicks VX | benches/bitcell_wake.sp prints kick_mv, referred to SK | bench done; unmet: about 13 mV at SK at tt (pending); a per-cell canceller stalled the macro and was reverted (docs/failures.md) |

## Cases of the second review (issue 4)

| case | held for the plan? | answer |
|---|---|---|
| 1 SETTLED left high skips the settling waits | yes | fm_ctrl runs a four-phase handshake: after each TAP or DEN change it raises WAIT and needs SETTLED seen low, then high, through a two-flop synchroniser that resets high. tests/test_ctrl_handshake.py holds SETTLED high and checks that no row is ever selected. The tester (benches/fm_tester.inc) drops SETTLED 1 ns after WAIT falls. |
| 2 wake-up takes far longer than budgeted, no read bench includes it | yes | still open, listed: t_wake and t_settle are rows of the project (bitcell_wake_time at ss_cold, bitcell_settle_time at 1.8 V 27 C), timed on a mask-edge cell (its own decision point +-5 mV); benches/wakeread.py reads at ss_cold with the controller started 100 ms after EN rises and counts the bits that differ from the settled read (wake_read). Measured: t_wake 4340 ms at ss_cold, t_settle 114 ms at tt, 18 bits wrong at 100 ms. The minimum divider current is not yet set from them (pending). |
| 3 no configuration checks the drawn array | yes, for the plan; the array is not drawn yet | not built yet: the array layout, its configuration of kind analog and the reading benches on its extracted netlist are on signoff/pending (key fm_array-analog). Rule kept for that part: flips, uniq and readtime will load the netlist extracted in the same CI run and fail if it is missing. |
| 4 well-junction leakage missing from the cell | yes | fixed in the cell: fm_bitcell carries the p-well/deep n-well diodes of M3 and M4 (the kit's pw2dn junction, its series resistance left out: docs/failures.md), the n-well and deep n-well diodes (ps2dn), with areas of an estimated drawn cell; the drift and point benches include them. What they show is open: the mismatch-free point moves 15.5 mV at SK at tt by 70 C (pending, bitcell_point_shift). |
