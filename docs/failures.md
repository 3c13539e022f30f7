# Design failures

Each failure met while building fleckmap: what was seen, its cause and the fix. Newest last.

## fm_ctrl: a reset SETTLED synchroniser counted as a seen low
Seen: in the controller bench (tb/fm_ctrl_handshake_tb.sv) with SETTLED stuck high, the first scan pass
read at once. Cause: the two-flop synchroniser of SETTLED reset to 00, so the handshake's "SETTLED seen low
while WAIT is high" step was met by the reset value, not by the tester. Fix: the synchroniser resets to 11;
a low must come from the pin. The stuck-high case is a test (tests/test_ctrl_handshake.py).

## Sources that feed only gates fail the convergence test at abstol 1e-19
Seen: "Timestep too small" or a failed initial timepoint on ven#branch, vdd#branch and the bridges'
ad2a#branch in every bench once gmin and abstol were set near 1e-19. Cause: the branch current of a source
that feeds only gates is femtoamps, below what the convergence test can resolve against its own noise.
Fix: logic inputs of the block benches are Norton sources (a current into 1 kOhm); the macro benches put a
1 GOhm bleeder on each such source and subtract V/1G from the measured currents; the controller's output
bridges carry 10 MOhm bleeders to vdd/2 (they draw from the bridges, not from the macro).

## An analog clock into d_cosim gave double rising edges
Seen: the controller advanced two states on some clock edges. Cause: a clock made as an analog source and
taken through adc_bridge passes 0 -> X -> 1, which Icarus counts as two posedges. Fix: the tester makes the
clock in the digital domain (a d_nand ring with 25 ns delays, stopped while the dividers settle).

## Deck parsing took minutes
Seen: about 2 minutes before the first time point of a macro deck. Cause: without ngspice's hsa
behaviour and with model checking on, the expansion of 2,000 kit instances is quadratic. Fix:
`set ngbehavior=hsa` and `set ng_nomodcheck` in .spiceinit ([spice] init of signoff/fleckmap.toml): 8 s.

## Macro transients too slow for CI
Seen: one 16-row read took well over 10 minutes with the default Sparse solver, and about 5 minutes with
KLU at reltol 1e-4 (stand-in bitcell, tt). Cause: the matrix load of about 2,000 BSIM4 devices dominates
(42 s of 55 s in a 9 us run), and about 450 time points cluster in the 10 ns after each read edge.
Fix: KLU, device bypass and reltol 1e-3 in the reading decks (the dividers do not move during a read; the
bitcell bench keeps reltol 1e-4): 28 s for the same 9 us, the same controller edges.

## d_cosim time reversals
Seen: "Error: time reversal ... in Icarus Shim VPI!" and "XSPICE time is behind vtime" a few times a row,
at clock edges where controller outputs change. Cause: d_cosim advances Icarus once a step is pending, and
ngspice can still reject that step; Icarus cannot step back, so it waits until ngspice catches up. A limit
on the time step (5 ns), slower bridge edges (3 ns), Gear integration and a longer d_cosim delay (5 or
20 ns) changed the count but did not remove it. Fix: the reading benches set these two diagnostics aside
and count them, and check what they could harm instead: every SEL, STB edge and row period of the run must
lie on its clock edge within 2 ns (benches/macro_bench.py, check_timing; a displaced edge
would be off by a clock or by the tens of ns of a rejected step), else the run fails. Every other
error still fails the run.

## A clock made in ngspice's event domain lost edges
Seen: with the first real bitcell, row 1 of a read strobed at clock 5 instead of 6 and the row period
shrank to 59 clocks; check_timing failed the read. Cause: a digital clock does not force analog time
points, so d_cosim queues its edges and replays them to Icarus only at the end of each analog step; a
200 ns step spanned four edges and was then rejected, and an edge was lost in the replay. Fix: the clock
is made inside the co-simulation wrapper, in Icarus (rtl/fm_ctrl_cosim.sv), and the tester only lets it
run (RUN); d_cosim cuts the analog step at each controller output. The same read then passed every edge
check; the shim's time-reversal messages fell from 161 to 55.

## The kit's p-well junction diode stalls ngspice on a divider node
Seen: with the kit's sky130_fd_pr__model__parasitic__diode_pw2dn on the cell's p-wells, one row of the
macro took over 5 minutes instead of 25 s (thousands of Newton iterations a time point, KLU or Sparse);
the bitcell helper saw false operating points. Cause: the model's series resistance sits on the anode, the
p-well, which is a femtoamp divider node; eliminating a 1/170 S branch next to 1e-15 S conductances
cancels about 13 digits. Fix: build/models/fm_junctions.spice, made at build time by
spice/gen_junctions.py, holds the kit's pw2dn with rs = 0 as fm_pw2dn (the resistor carries femtoamps and
drops about 1e-13 V); the cell's p-well diodes use it (34 s for the same 4 us of the macro).

## The scan ran out of time after two passes
Seen: the first flips run at tt strobed 32 rows, not 48, and failed its edge check. Cause: the tester's
settling timer is an event of ngspice's digital domain; it reaches the analog side (SETTLED, and so the
controller) only at the next analog time point, up to the deck's largest step later (100 us there), so
each settle lasted 20.1 ms and the run ended before the third pass. Fix: the largest step of the reading
decks is fixed at 1 ms and the scan's stop time allows 1 ms more for each settle (benches/flips.py); the
tester waits at least t_settle, never less.

## fm_bitcell: the divider latched with its n-wells at VDDC and VX
Seen: with M1's n-well at VDDC and M2's at VX (the first plan), each half's current fell as its voltage
rose (d ln I / dV about -0.9/V at tt, -1.7 to -4.5/V at ss 0 C and sf, for M1 widths of 0.42 to 10 um):
the middle operating point was unstable and the cell latched, the "three operating points" of the thesis.
Cause: the reverse body bias of M1/M2 grows with each half's voltage and outweighs M3/M4's DIBL. Fix: each
pfet's n-well at its own source (A, B): slope +0.3 to +1.3/V at every corner tried, one operating point,
dVX/dSK about 10 at tt.

## fm_bitcell: the inverter on pfet_01v8 tripped too low
Seen: the output inverter's trip point stayed below 0.78 V at tt for any width ratio up to 10 (VDD/2 is
0.9 V). Cause: pfet_01v8's threshold against nfet_01v8's at long channel. Fix: MP on pfet_01v8_lvt (W 1,
L 2): trip near 0.9 V, crowbar 2.66 uA at tt.

## fm_bitcell: DC sweeps of many cells converged to wrong points
Seen: ten identical cells gave a flipping point of 130 mV instead of about 0 at tt. Cause: the operating
point of many femtoamp dividers failed, ngspice fell back to a short transient operating point, and each
later sweep point passed the convergence test near that wrong start. Fix: the Monte Carlo benches find each
cell's flipping SK by slow SK ramps up and down in a transient (mean of the two crossings), which relax to
the true state.

## fm_bitcell: the row's power-up kicks VX
Seen: when VDDR rises at a read, VX moved by the equivalent of 46 mV at SK, left at the strobe (budget
1 mV). Cause: MP's gate couples to its rising source and n-well. Fix in part: MP's n-well on VDDC instead
of VDDR, 14.4 mV at tt; the rest is open (signoff/pending).

## fm_bitcell: a per-cell kick canceller stalled the macro
Seen: a complement of VDDR made in each cell from VDDC (MIP/MIN) drove a dummy twin of MP (MPD) whose
channel charge cancels MP's when the row powers up: in the cell bench the kick fell to 0.50 mV at SK at
tt, 0.06 at ff_hot, 0.05 at fs, 0.90 at sf and 1.07 at ss_cold (three recorded sizings: MPD W 1, the
complement switching later, MPD W 0.9). In the macro, every read then stopped with "Timestep too small" at
a row header's ENB node (current bench at row 5, scan at 20.1 ms). Cause: the sixteen complement inverters
of a row switch on VDDC, whose core header is sized for the dividers' femtoamps; their crowbar current
pulls VDDC and the header's gate node, and a VDDC droop would move every divider of the row. Fix: reverted
(the cell kept in build/ for the record); the kick stays open at about 13 mV at SK. The complement belongs
once per row in fm_header, with its own port to the cells (signoff/pending).

## The scan's SK check caught the row's own power-up
Seen: the first CI run's flips bench failed at tt in both samples with SK 0.19 mV from its tap (limit
0.1 mV), so none of its figures counted, whole_circuit included. The worst distance was always at a SEL
edge: SK jumped 0.28 mV 2 ns after SEL rose and was back within 0.02 mV long before the strobe. Cause: the
check sampled SK at SEL's mid-rail crossing, inside the kick that the selected row's power-up couples into
SK through the M4 gates; the DAC itself was settled. Fix: SK is taken 2 ns before SEL crosses (the DAC's
state as the row is selected) and at the strobe; the worst excursion between SEL and STB is printed for
the record (0.33 mV at tt). The kick itself is the open bitcell_kick row.

## fm_dac: the gate of the VRN switch was pulled up too weakly
Seen (the DAC helper's bench): with DEN high the gate node GN of the VRN switch MSWN did not rise far
enough. Cause: its pull-up was too weak against the 2 MOhm resistor that pulls GN to VRN. Fix: the pull-up
devices (MPU, MPC) resized (xschem/fm_dac.sch).

## fm_dac: every step 0.12% low
Seen: the steps came out 0.12% under 1 mV. Cause: the first length of the end resistors RP/RN set a string
current 0.12% low. Fix: their length retuned (dac.step_mv_min/max at 0.989-1.019 mV in the last CI run).

## fm_column: the master stage tripped too low
Seen: the latch's bitline threshold was below its band. Cause: the master's input nfet was too strong
against its pfet. Fix: a long, weak nfet (0.42/4) against a 3/0.35 pfet: 44-54% of VDD.

## fm_column: a false Q flip with a 1 ns time step
Seen: Q glitched to the wrong level in the column bench. Cause: a largest step of 1 ns under-resolved the
latch's decision. Fix: largest steps of 0.2 and 0.5 ns in the latch windows.

## fm_header, fm_column: power-down not settled in the bench window
Seen: the two averaging windows of the power-down current differed by more than 5%. Cause: the windows
began before the current had settled. Fix: longer windows; the benches print no figure unless the two
agree.

## fm_bitcell: the n-wells of M1/M2 leaked through the deep n-well's junction model (D1)
Seen: the mismatch-free VX fell from 0.900 to 0.795 V at 70 C (tt, 1.8 V), a point shift of 15.5 mV at
SK. Cause: the n-wells at A and B sit in the substrate, but the cell gave them ps2dn, whose sidewall
leakage is about 160 times that of the n-well junction. Fix: DW1/DW2 are pd2nw (the kit's n-well
junction), with areas and perimeters taken from the drawn cell (layout/wells.py); the p-well/deep n-well
and deep n-well diodes stay. The old model is a planted fault (tests/faults/circuit_nwell_ps2dn.patch).

## fm_bitcell: the inverter's trip point drifted against VDDC/2 (D2)
Seen: the output inverter tripped at 0.888, 0.899 and 0.918 V at 0, 27 and 70 C against a VX of 0.900 V,
moving the decision point by -2.5 to +1.9 mV at SK. Cause: the pfet_01v8_lvt threshold moves -1.87 mV/C
against -0.87 mV/C for the nfet, so the trip follows temperature while VX does not. Fix: the cell's gain
from SK to VX was raised from about 10 to 24 V/V (M3/M4 lvt at L 0.25), which divides the same trip drift
by 2.4 at SK; the point is now measured on a row read with its header (benches/bitcell_point.py).

## fm_bitcell: the row's power-up kick, fixed once per row (D6, E2)
Seen: 13 mV at SK at tt with VDDR switched on at SEL; a per-cell canceller on inverters at VDDC stalled
the macro (above). Fix: fm_header makes VDDRB = EN and not SEL once per row (a NOR of pfet_01v8 and
nfet_01v8); each cell carries MPD, a pfet_01v8_lvt of MP's kind (0.42/1.5) with its gate on VX and
source and drain on VDDRB, so VDDRB falls as VDDR rises and the charges cancel over supply and
temperature. The residual is bitcell_kick (benches/bitcell_point.py).

## ngspice's operating point converged to false states of the dividers
Seen: a plain `op` on rows of cells gave VX values that a following transient moved by tens of mV, or
fell back silently to a short transient after gmin and source stepping failed. Cause: femtoamp dividers
give a near-singular Newton problem; stepping ends at a nearby false root. Fix: every bench that settles
dividers uses ngspice's pseudo-transient operating point (`optran 0 0 0 STEP FINAL 0`, FINAL 12 to 30
one-cell time constants at the bench's own condition), and the reading benches check the start over a
window of two time constants with the clock stopped (check_start, D5).

## Device bypass with reltol 1e-3 moved the settled dividers
Seen: with ngspice's bypass on and reltol 1e-3, settled VX were up to 15 to 20 mV off (0.6 to 0.8 mV at
SK) and the start check saw false drift (4.19 mV at SK at 1.62 V, 0 C). Cause: bypass keeps a device's
last currents while its terminal voltages move less than reltol; a femtoamp node integrates those stale
currents over milliseconds. Fix: bypass=0 in every deck that settles dividers (13% more CPU a read).
Switching bypass on for the read part with `stop`, `option bypass=1` and `resume` did not take effect
(the same CPU as bypass=0), and gear integration made the co-simulation end the transient early.

## fm_bitcell: an attempt at a cell whose bit comes from M1/M2 (D7)
Seen: the Monte Carlo puts the whole offset variance on M3/M4 (var_share_m34_pct 110 and 104 at tt,
M1/M2 0.0002%; bitcell_mc through `signoff sim`, 2026-12-23): the zero-VGS pfets M1/M2 conduct more
than the nfets M3/M4 at negative VGS, so M3/M4 set the current and M1/M2 only drop a few mV. Attempt: M1
and M2 on pfet_01v8 (0.42/0.35), whose zero-VGS leakage is far below M3/M4's, so that M1/M2 limit the
current and M3/M4 act as cascodes. One-cell settle (macro_bench.cell_settle, mismatch-free): tau 23.8 s and
t_settle 39.5 s at ss, 1.62 V, 0 C (t_wake some minutes, against the 100 ms aim and 6.7 s of the lvt
cell); at tt, 1.8 V, 27 C tau 11 ms but no settling within the 40 s window (a slow tail), and the gain
from SK to VX changes sign (+20 V/V). No flips figure: with a t_settle beyond 40 s the scan's wait could
not be set from its own corner (E4), so the flips bench was not run on it. Kept: the lvt cell, which meets
more binding rows; the mechanism stays open (signoff/pending, cell-mechanism).

## The scan's SK is pulled off its tap by each row's power-up (open)
Seen: on the extracted array (make corners, 2026-12-23), SK moved 40 to 76 mV off its tap between a SEL
and its STB during the scan, and was still 0.67 to 1.14 mV off at the strobes (R8 allows 0.1 mV); the
schematic with estimated loads had shown 0.45 mV. Cause, as estimated and not yet split by simulation:
about 28 fC a row reach SK when the row powers up (the drawn SK lines cross every row's RWL, VDDR and
VDDRB), and the DAC drives SK from its string through about 50 kOhm. Tried: an SK reservoir of 18 pF (ten 30 x 30 um MIM) in fm_macro: the glitch fell
to 2.6 mV at sf, but SK sat 0.7 to 1.8 mV off its tap at the strobes, since the same charge now recovers
with a time constant of 0.9 us; reverted. Next: a buffered DAC output, or SK shielded from RWL in the
layout. The flips bench now judges SK through the row scan_sk_hold instead of stopping.

## XSPICE's trtol of 1 doubled every read
Seen: trtol in `.option` changed nothing in the macro decks, and a read at tt took 5443 time points. Cause:
ngspice lowers trtol to 1 in any deck with XSPICE A devices ("Reducing trtol to 1 for xspice 'A'
devices"); only the control variable xtrtol overrides it. Fix: `set xtrtol=7` (SPICE's default) in the
macro decks: 2527 time points and 381 s against 628 s, the same 256 bits (two runs of one deck at tt,
2026-12-23); check_timing still checks every controller edge.

## The controller did not start in a folder with capitals
Seen: in a CI clone under /tmp/ci.UiBD every scan ran to its end with SEL, DEN and TAP at 0 V, and three
others hung with ngspice and the Icarus shim both waiting on condition variables (gdb: cr_yield_to_sim
and run_vvp). Cause: ngspice lowercases the string parameters of a .model line, so d_cosim asked Icarus
for /tmp/ci.uibd/.../fm_ctrl_cosim.vvp ("Unable to open input file", which no check caught). Fix: the
benches link the controller into their run folder and name it there; "Unable to open" fails a deck; a
deck whose ngspice uses no CPU for 300 s is killed and run once more, and a second stall fails the bench.

## fm_bitcell: at sf the lvt pfets M1/M2 set the half's current (D4)
Seen: at sf, 15 and 16 unmasked bits flipped at the 70 C extremes (make corners, seed 1) and 25 in CI
(sample 2, 10:30); the drift bench gave a 3 sigma of 118 and 134 mV, with an offset sigma of 82 mV at
enrollment against 24 mV at tt. Cause: pfet_01v8_lvt leaks about 300 times less at sf than at tt at zero
VGS (3.7e-12 against 1.05e-9 A/um, W 0.42, 27 C) while nfet_01v8_lvt is not slower there, so at W 0.42 M1
carried 34, 45 and 20 mV at 27, 0 and 70 C and its threshold reached SK with a weight of 1.06, 1.67 and
0.50 (one cell, mismatch-free, SK per volt of each device's delvto; 0.001 at tt): the bit moved with
temperature. Fix: M1 and M2 W 3, one finger (W 3 leaks 4 times more a micron than W 0.42 at sf; W 4.2 and
8.4 leak less a micron in the kit's continuous model): 2.7, 3.7 and 1.8 mV across M1, weights 0.058,
0.090 and 0.033. bitcell_drift at sf 2.49 and 2.71 mV (3 sigma, limit 3), offset sigma 23.2 mV there
(`signoff sim`, 2026-12-23 16:00). The wider M1/M2 take the cell further from the specification's mechanism
(M1/M2's mismatch amplified by M3/M4): their share of the offset variance is now below 0.0001 % at tt and
1.4 % at sf (pending cell-mechanism).

## fm_bitcell: M1's wider n-well leaked A into the substrate (point shift at fs)
Seen: with M1/M2 at W 3 the n-well at A grew from 1.38 to 5.51 um2 and bitcell_point_shift at fs rose from
0.9 to 2.2 mV (limit 2; `signoff sim`, 2026-12-23 15:30). Cause: the n-well's junction takes current out of A at
about VDDC/2 of reverse bias and grows faster with temperature than the divider current, which at fs is
the smallest of the corners at 27 C (one-cell tau 665 ms): +0.59 mV at SK at 1.62 V 70 C for one
mismatch-free cell, against -0.73 mV before. Fix: the isolated p-wells 1.9 um tall instead of 1.27 (size
HPW): the p-well at A leaks from the deep n-well into A what the n-well leaks out of it, so the cell alone
moves +0.05 mV at fs and at most 0.03 mV elsewhere; M4's p-well is drawn alike. Point shift 1.4 (tt), 1.5
(ss_cold), 1.4 (ff_hot), 1.1 (sf), 1.6 mV (fs); drift at sf 2.49 and 2.71 mV (`signoff sim`, 16:00).

## The wait check read VX inside the next row's read
Seen: in the CI run of 10:30 both ff_hot samples stopped at the wait check (10.06 and 9.44 mV at SK), and
a scratch run at sf stopped at 13.9 mV; at the end of the last wait every cell of the array had moved,
row 0 by up to 94 mV of VX. Cause: the check took VX 2 ns before SEL through ngspice's `$&`, which prints
6 significant digits: at 0.518 s that time became 0.518409 s, 300 ns after SEL0 rose, inside row 0's
power-up. A rerun of the CI deck that saved row 0's VX showed no movement before SEL0. Fix: VX is taken
at WAIT's fall (`meas ... when v(wait) fall=p`), one clock before the pass's first SEL; the two earlier
times keep `$&`, which moves them by at most 0.5 us within a wait of 100 ms or more.

## Cold starts: cells move away from the start
Seen: the reads at ss_cold and fs stop at their 1.62 V, 0 C start check (CI run of 10:30: 2.18, 1.36,
2.32 and 4.29 mV at SK); in fs sample 2 a few cells move 5 to 10 mV of VX in the first one-cell time
constant (4.5 s) and 2 to 7 mV in the second. Tried, each on that CI deck (scratch, 2026-12-23 16:30 to
17:05): optran three times longer (1360 s) gives the same start (cell 4,0 at 0.9210 V against 0.9208) and
the same drift (+7.8 and +7.8 mV against +8.5 and +7.2); chgtol 1e-20 (the default 1e-14 C lets a node
of a few fF take any local error) gives the same cells and drift; a largest step ten times smaller
(18 ms) moves other cells (7,5 by -10.7 and -5.7 mV; 3,0 by -9.7 mV and then not at all). reltol 1e-5 did
not finish its operating point within an hour of CPU. Cause, as these runs point: the movement depends on
the transient's own steps, not on the cells' operating points, so it is an error of the trapezoidal
transient on femtoamp nodes at 0 C rather than a settle that is too short. Next: a transient whose error
on VX is bounded (gear where the co-simulation allows it, or a check window with its own step control).
That reading was wrong; see "optran's end is not a settled state" below.

## The planted ps2dn fault stopped its own bench
Seen: in CI the fault circuit_nwell_ps2dn was not caught: bitcell_point exited at ss_cold (one-cell gain
-0.97 V/V at 1.62 V, 70 C), so two of five runs gave no value and the row was an error, not a fail.
Cause: the one-cell settle refused a cell that no longer amplifies, and the point search refused a row with
no point within its ladders. Fix: bitcell_point takes the settle as measured and prints a point beyond its
ladders as the ladder's end (a bound). With the fault, `signoff sim` gave a shift of 70.6 mV at ss_cold and
4.9 mV at sf (2026-12-23, limit 2 mV).

## SK floated until the controller's first clock
Seen: at ss_cold, 1.62 V, 0 C the read's start check saw 190 cells drift the same way over the window
(VX down 1 to 8 mV a time constant) while SK crept from -0.064 mV to 0 with every TAP at 0 V. Cause:
d_cosim holds the controller's outputs at 0 through the operating point and steps Icarus only after the
first time step, and the reset acts at the first clock; with no tap selected, SK (256 gates) floated on
femtoamp leakage. Silicon has the same hazard before its first clock. Fix: MHOLD in fm_dac ties SK to VSS
(the middle tap) while DEN is low, so SK sat within 1e-11 V through the start. The drift that remains at
that condition belongs to single cells (worst 1.87 mV at SK in one rerun of the CI deck), see below.
With SK held and 0.5 s optran steps (CI decks of fs, 1.62 V, 0 C rerun 2026-12-23), the start check still
saw 2.33 and 4.30 mV at SK, and some cells sped up over the window (VX +3.15 then +3.93 mV a time
constant): they leave an unstable operating point. A pseudo-transient with steps long against a cell's
own growth time damps an unstable mode, so optran can end on the middle state of a cell that has two;
this points at positive feedback in some mismatch draws at 0 C, not at the settle's length.

## New stops in the CI run of 10:30 (open)
Seen: sf sample 1 stopped at check_timing ("row 3: SEL fall 360.355 ns after SEL, expected 350.0 ns";
18 co-simulation time reversals in its scan), and ff_hot sample 1, which had passed its waits at 0.56 mV
before MHOLD and the optran step cap, stopped at its wait check (10.06 mV; sample 2 9.44 mV). The ff_hot
stops were the wait check's own fault (above). The late SEL edge is not analysed.

## optran's end is not a settled state
Seen: the CI run of 17:59 failed on uniq at tt, sample 2: one mismatch instance (seed 5) stopped at its
start check, cell 7,15 3.38 mV at SK (VX +33.1 then +19.9 mV over the window of 2 one-cell tau, every other
cell under 0.3 mV). Tried on that deck, with the clock held in reset (scratch, 2026-12-23 21:50 to 22:00):
after optran's 7.33 s (100 one-cell tau, 73 ms steps) the cell stood at 1.2919 V; the real transient that
follows took it to 1.3739 V within 0.8 s (11 tau) and held it there to 0.1 mV for 3 s. A transient from
zero (uic) reached the same 1.3739 V within 1 s. optran of 22 s with 73 ms steps ended at 1.3343 V, of 7.33
s with 0.22 s steps at 1.3349 V; 22 s with 0.22 s steps and 73 s with 0.5 s steps ended settled. Cause:
optran's pseudo-transient moves some cells far slower than the real transient does, so its end can leave a
cell tens of mV from its state; why, inside ngspice, is not analysed. The cold-start stops at ss_cold and
fs were the same effect (a longer optran moved those cells little). Fix: every reading bench runs 20
one-cell tau of real transient after optran, with the clock stopped, before its check window
(macro_bench.PRE_TAUS). On wakeread's ss_cold decks (1.62 V, 0 C), which had stopped at 1.15 and 2.60 mV,
no cell then moves more than 0.13 mV of VX over the window: 0.000 mV at SK in both samples (scratch reruns
of the signoff sim decks, 2026-12-23 22:10); the start costs 379 against 352 s of CPU.

## array_bl_load over its limit after the cell grew
Seen: 45.18 fF at ss_cold against 45 (CI run of 2026-12-23 17:20): the cell is 3.15 um taller since M1/M2
went to W 3. Cause: each bitline's m3 strap, 0.4 um wide over the whole column, crosses every row's m2
rails. Fix: the strap is 0.3 um (m3's least width) between the cells' vias and 0.4 um only around each via:
the extracted wire load of BL5 fell from 35.33 to 34.10 fF, array_bl_load 42.82 to 43.66 fF at its three
corners (signoff run of fm_array, 2026-12-23 22:17).

## A CI run whose every read runs would pass 100 minutes
Seen: with the cold starts settled, all ten flips runs read at all four extremes. In a fleckmap run on a
clean clone (2026-12-23 22:18, stopped at 22:40) the eight first scans took 22 minutes each, so ten runs
of a scan and four reads on 8 cores, then the planted fault's 12 minutes, come to about 105 minutes against
CI's 100. A macro deck has 19002 equations and about 5 Newton iterations a time point (ngspice's rusage on
a tt read deck); each ngspice of a scan holds 1.9 GB, so the reads of one run can't go side by side.
Fix: reltol 2e-3 instead of 1e-3 in the macro decks (2 mV of VX, 0.08 mV at SK) and a largest step of a
tenth of the check window in the read decks (a fiftieth before). On the tt deck of uniq's seed 5 with its
20 tau settle (scratch, 2026-12-23 22:30, three runs side by side): 11811 Newton iterations against 15818,
1985 time points against 3049, the same 256 bits, every cell's VX within 0.72 mV at the start window and
0.000 mV at SK of start movement in all three.

## power_down read microamps at the reads' reltol
Seen: with reltol 2e-3 the idle bench read 3566 and 4571 nA at ff_hot (fleckmap run on a clean clone,
2026-12-23 22:41; limit 200 nA). Cause: the quiescent macro's supply current is nA, and the transient's
tolerance on node voltages lets the large supply nets wander by enough to carry microamps of C dV/dt.
Fix, partial: idle.py keeps reltol 1e-3 (130.7 nA in sample 1, windows 131.0 and 130.7 nA); sample 2 reads
windows of 46.7 and 44.1 nA, 5.8% apart, and the bench's settle test refuses it (signoff sim 23:32). The
CI run of 17:59 at 1e-3 had read 158.5 and 12.1 nA, so at 1e-3 the figure is not resolved either. A run
at reltol 1e-4 was started (scratch, 23:42) and stopped at 23:49, without a figure, to leave the machine
to CI. Cause, found later: trapezoidal ringing. After EN's 10 ns edge the supply current's samples
alternated between -51.6 and +38.6 nA at ff_hot while the steps doubled, so each 0.5 ms window held about
three samples. Summing each sample's magnitude (as idle.py did) read 131 nA, and the signed means of the two
windows came out 20.1 and -5.9 nA, depending on where the samples fell. Fix: the idle deck integrates with
gear (`deck(method=...)`), and the bench sums each source's mean magnitude after averaging. At ff_hot it
then reads 4.20 and 4.52 nA, windows 1% apart, at reltol 2e-3 and at 1e-3 alike (4.2036 and 4.2017 nA in
sample 1; signoff sim 2026-12-24 03:00).

## A controller edge off its clock after a time reversal
Seen: in the fleckmap run of 22:41 three decks of about 45 stopped at check_timing: flips at ss_cold
sample 1 (1.98 V, 0 C read: row 7's STB 315.259 ns after SEL instead of 300), flips at fs sample 1 (row 8's
SEL fall 360.000 ns instead of 350) and readtime at ss_cold sample 1 (late strobe: row 8's SEL fall 2866.259
ns instead of 2850); every other edge within 0.65 ns. The CI run of 10:30 had one (sf, SEL fall 360.355 ns).
Cause: when ngspice rejects a step after Icarus has advanced, d_cosim can't roll the controller back, and
an output change can reach the analog side 10 to 16 ns late (the comment on run() in
benches/macro_bench.py). Not analysed: whether the reads' larger steps at reltol 2e-3 or the later start
(20 tau of settle) make it more frequent. Fix, a workaround: a deck whose edges are off runs again with its
largest step 0.7, then 0.5 times as long, which gives other step sequences; the bench fails if an edge is
off every time (macro_bench.run_timed; flips, readtime, wakeread, uniq, idle, current). In a signoff sim of
flips at ss_cold (2026-12-23 23:14 to 00:06) sample 1's 1.98 V, 0 C deck ran again at 0.7 with every edge
on its clock, and the run gave 0 unmasked flips.

## scan_sk_hold: a DAC of a quarter the impedance (R8, second attempt)
Tried (scratch copy, 2026-12-24 03:35 to 03:50): every string segment four in parallel (mult 4), the end
pieces a quarter as long (L 70.39 um), the tap switches W 4 and the reference switches W 8, so the DAC
drives SK through a quarter of its resistance. dac at tt: steps 0.982 to 0.997 mV (the shorter end pieces
moved the ratio 1.2% low), INL 0.012 mV, dac_ref 4.87 uA against its 5 uA. flips at tt (signoff sim,
samples 1 and 2): SK 0.196 and 0.339 mV from its tap against 0.183 and 1.483 mV before, the glitch between
SEL and STB 26.6 and 23.2 mV against 38 to 59. Split by instant: 2 ns before each SEL, SK sits 0.068 mV off
at the +-5 mV taps (the step error alone); at the strobes it is a further 0.03 to 0.13 mV (sample 1) and
up to 0.34 mV (sample 2) off, and moves by tenths of a mV over the 100 ns from RD to STB. Cause: the
read's own bitlines fall between RD and STB, and the current they couple into SK crosses the DAC's
resistance; a quarter of the resistance gave a quarter of it at the worst strobe, not the 0.1 mV, and the
reference current is at its limit, so the string cannot go lower. Not kept. Next: SK shielded from the
bitlines in the layout (the SK strap runs beside them along every column), or a buffered DAC output.

## fm_ctrl: a reset left the dividers settling and could lose START (F3, G2)
Seen: the controller bench with RST_N inside each of the scan's four waits and START 200 ns after RST_N
rises (as the whole-macro benches give it): 769 failures on the old controller. No WAIT came after reset,
and the read that followed selected and strobed its rows before any SETTLED answer, the first strobe
625 ns after the reset had dropped DEN (the model reads X there). Cause: reset dropped DEN and set the
middle tap with no wait. A wait after reset alone would not do: START was taken only in IDLE, so the
benches' START would fall inside the wait and be lost; and with WAIT held through reset, a SETTLED already
high would never fall again, so the synchroniser would wait for a low that never comes. Fix: WAIT resets
low and rises on the first clock after reset (state RESET_END), with BUSY, for a fresh edge to the timer;
the synchroniser is set high each time WAIT rises, so only a low sampled after the rise counts and a stale
high is not taken as settled; START counts on its rising edge in any state and is kept until IDLE serves
it, and BUSY stays high while one is kept. The fixed controller: failures 0, reset_unknowns 0, the planted
MASK fault 212 failures. Wrong fixes tried in scratch copies, each caught: START not kept (16 failures),
BUSY low in the wait after reset (66), synchroniser reset low and not set as WAIT rises (487), WAIT held
high through reset (78, a hang), no wait after reset with START kept (768).

## The co-simulation smoke deck stopped inside the scan's last wait
Seen: with the wait after reset, the smoke deck's 230 us ended 5 us into the wait back to the middle tap;
its tests still passed, as none looked past the last VALID. Cause: a fifth wait of tsettle (20 us). Fix:
the deck runs 250 us, and a test checks the five waits with their DEN and TAP, and that no row is read in
a wait.

## scan_sk_hold: SK shielded from the read's switching nets in the array (R8, third attempt)
Drawn (layout/fm_array.tcl, 2026-12-24): the bitlines on m4 instead of m3, over a VSS m3 strip on each
row's SK rail; a VSS m2 guard between the SK and VDDR rails, with VSS m1 under it between each cell's VX
and B spines; a VSS m2 plate from the row below's VSS rail up to VDDC; SK's rail 0.14 um and VDDC's 0.2 um
wide, on their pads' far edges; SK's rails joined by a strap in the right dummy column, where no exit
crosses, behind an m3 fence and under an m4 cover; a jog on m2 under a VSS m3 plate in the bottom dummy
row takes SK to its port, still between BL0's and BL1's. SK's coupling on the extraction, each net summed
over the array (benches/sk_coupling.py, row sk_switching_coupling, at most 0.03 fF):

| net | before (fF) | after (fF) |
|---|---|---|
| BL0 / BL1 / the other bitlines | 13.33 / 5.93 / 1.09 to 1.13 | 0.0154 / 0.0128 / 0.0074 to 0.0097 |
| all 16 bitlines | 34.97 | 0.134 |
| VDDR, each row | 2.10 | 0.0175 |
| RWL, each row | 0.092 | 0.0027 |
| Y, worst cell | 0.0116 | 0.0082 |
| VDDRB, each row (static from SEL to STB) | 0.097 | 0.0168 |
| VDDC, each row (static) | 13.45 | 9.14 |
| SK's wiring / with M4's gates at tt (array_load) | 424 / 503 | 529 / 616 |

The bitline's load fell from 43.66 to 42.14 fF at ss_cold. The DAC's output resistance (fm_dac schematic,
ngspice AC at 1 kHz, tt) is 12.8 kOhm at the +-5 mV taps, 2.3 kOhm at the middle tap and 1.2 kOhm with
MHOLD on, so its time constant at the scan's taps went from 6.4 to 7.9 ns (the note above on SK's
power-up kick names about 50 kOhm, which is not today's DAC). The margin scan at tt, seed 1 (`make
margin-scan`, 777 s of CPU): SK 0.028 mV from its tap at the SELs and STBs (0.183 and 1.483 mV in the CI
flips at tt, samples 1 and 2; R8 allows 0.1), 1.31 mV at worst between a SEL and its STB (38 to 59 mV
in that CI run), weak_pct 16.41. The flips bench at every corner has not been run on this array.
Met on the way: the 2.1 fF from each VDDR was Magic's sidewall coupling between the SK and VDDR rails, 2 um
apart (its sidehalo is 8 um), which only the m2 guard took; the first plate sat 0.14 um from VDDC, and m2
wider than 3 um needs 0.28 (met2.3b in Magic, m2.3ab in KLayout): fixed.

## A read at half the CPU: each lever alone (F1, F2; read-cost, third attempt)
Measured on one read deck, the tt deck of `make typical` (seed 1, 1.8 V, 27 C; commit ed2bd57), each
variant a copy of that deck with one change, ngspice's `rusage all` appended; scratch runs, 2026-12-24
14:55 to 16:05. CPU is ngspice's user time, from runs side by side with others, so it moves by up to 20%
with the machine's load: the iterations, time points and matrix figures are the firmer measure.

| lever, alone | CPU against today's deck | Newton iterations / time points (rejected) | kept? |
|---|---|---|---|
| today's deck | 256.9 s | 11763 / 1984 (127); 19002 equations; factor 69.1 s | - |
| dummies' VX, A, B, Y tied to VSS (the nodes merged in the netlist, as the layout now draws it) | 0.93 | 11696 / 1987 (119); 18730 equations; factor 58.5 s | yes, in the layout |
| the tied dummies' devices left out (all four terminals on VSS) | 0.84 | 11460 / 1965 | not then: the kit draws mismatch in order of instance, so every later device drew another value (133 of 256 bits differed); kept since 2026-12-26 for CI's time ("CI past its 120 minutes on a slower machine") |
| rail-only well diodes merged per row | - | - | nothing to do: the macro decks already add the deep n-well and VDDC n-well junctions once a row (benches/macro_bench.py, array_netlist) |
| capacitors between nets that carry no signal lumped to ground (850: dummy nodes, VDDC) | 1.01 | 11411 / 1959 | no |
| abstol 1e-16 instead of 1e-19 | 0.97 | 11525 / 1958 | no: 3%, and it needs a macro deck at 0 C for its 10x check |
| DOUT, MASK, ROW, VALID, BUSY kept in the event domain (not bridged) | 0.96 (beside the tied deck) | 11145 / 1827 | no: 4%, the bench would read them from Icarus |
| device bypass | 0.88 (beside the tied deck) | 11527 / 1964 | no: it moves the settled dividers (above); switched on for the read alone by `stop`, `option` and `resume`, the co-simulation lost its time base ("output scheduled with impossible delay") |
| gear integration | 1.42 | 16316 / 2698 (463) | no |
| itl4 30 / xtrtol 14 / xtrtol 25 / reltol 5e-3 / vntol 1e-5 / 3 ns controller edges (each on the tied deck) | not comparable (a loaded machine); none below the tied deck's | 11696 / 1987; 11218 / 1732; 11686 / 1573; 10938 / 1721; 11529 / 1976; 11403 / 1920 | no: fewer points cost more iterations each |

What the diagnostics showed (variants that are not circuits of the product): with SK held by an ideal
source the iterations stay (12432), so SK's kicks do not set the cost; with the controller replaced by PWL
sources of the same edges (no co-simulation) the deck still needs 5.8 iterations a point (9503 / 1642),
so the co-simulation costs about 8% and the rest is the read's own switching (a row powers up, 16
bitlines discharge, 16 latches decide: about 95 points a row, 20 at each controller edge); with every
extracted coupling capacitor left out, the factor time falls from 58.5 to 23.6 s (fill-in 29.5k against
86k non-zeros), and with every well diode left out nothing changes. A cold read (1.62 V, 0 C, tt) costs
what a warm one does (282 s). Cause, as far as measured: a read point costs about 20 ms, 60% in the
evaluation of 3304 BSIM4 instances of the kit's core FETs (half the equations are their internal body and
source/drain nodes) and 25% in factoring, whose fill-in comes from the extracted couplings of the
divider nodes; neither can be lumped or left out (G1), and the model files stay as they are. Kept: the
tied dummies (layout). A read at half the CPU is not reached (pending read-cost).
The read side by side again after the repairs of the same issue (commit 0ac4c74 against ed2bd57,
2026-12-25 00:37): 287.5 against 282.6 s, a ratio of 1.02; the precharge a clock after STB (about 9% more
time points), the RC guard on STB (3%) and the 30-tau settle took back what the tied ring gave.

## A latch's false decision inside one time step over STB, and time points printed 1 ns apart
Seen: while recording the guard of the read's cost (a read of the tied array against today's deck, tt
and ss_cold, samples 1 and 2; scratch runs 2026-12-24 16:05 to 16:45), the tied deck at ss_cold sample 1
read cell 5,13 as 1 with VX at 1.29 V, where every other run reads 0. Its bitline was at 0 V for 90 ns
before STB, yet column 13's master node X fell from 1.62 to 0.24 V in the one time step that carried STB
from 0.89 to 1.62 V and STBN from 0.64 to 0 V (a step of about 2 ns over STB's 1 ns edge); no device of
the master can pull X low there (BL and Y are low), so the decision is the implicit step's, not the
circuit's. At 0 C every one of the 16 strobes of a read had a step of 2 to 28 ns over the edge. The same
tied deck run again with its largest step 0.7 times as long moved VX by up to 29 mV (1.33 mV at SK) at
the start window, so at ss_cold the decks do not reproduce to the guard's 0.05 mV. Also seen: wrdata
printed numdgt + 1 = 11 digits, so at 51 s (the 1.62 V, 0 C start) the time points came out 1 ns apart,
two of them at one time, under the edges that check_timing, sk_strays and the read time interpolate.
Fix: the tester puts a 1 kOhm, 0.2 pF RC on STB, whose truncation error makes ngspice resolve each edge
(the same deck then reads cell 5,13 as 0 and all 256 bits as today's deck; 2093 time points against 1987
at tt, about 3% more CPU); the benches write numdgt 15 into .spiceinit.

## A mismatched cell still moving at the end of a scan's wait at fs
Seen: the margin scan through the new controller on the tied and shielded array, fs, sample 2 (scratch,
2026-12-24 17:10): the wait check stopped the bench: cell 8,9, near its point, was 1.108 mV at SK from its
final state at the end of the wait before the -5 mV pass (limit 1.0; sample 1 0.282 mV, every other corner
and sample under 0.16 mV). Cause: the wait is a multiple of the one-cell t_settle of a mismatch-free
schematic cell (3.09 s at fs), and a mismatched cell is slower; the shields added 0.13 to 0.26 fF to each
divider node of the drawn cell. Fix: the tester waited 4 x the one-cell t_settle (macro_bench.WAIT_FACTOR);
with the shields taken out again (below) it is back at 3, under which every earlier CI run had passed.

## Latched 0s turned to 1 as STB fell with the precharge (ff, 1.98 V, 0 C)
Seen: the CI run on a clean clone of commit a6c813c (2026-12-24 18:01): flip_rate 1.41% at ff_hot,
sample 2 (limit 1%): in its 1.98 V, 0 C read, cells 3,4, 3,9 and 3,12 (VX 1.33 to 1.70 V, strong 0s)
read 1; at sf, sample 1, cell 2,11 (VX 1.03 V) read 1 at 1.62 V, 0 C. Column 4's waveforms (the CI deck
rerun with its nodes saved): Q fell to 0 at STB as it should, then at STB's fall the master node X went
from 1.98 to 0.22 V within 0.29 ns and the slave, whose STBN had not yet risen, passed it on, so Q rose
again. SEL, RD, STB and PRE_N all fell on that one clock, so the master reopened while the precharge
started to lift the bitline and the slave was still closing: a hold race between the columns' latches
and the precharge, which the simulation resolves either way (no device of the master pulls X low while
the bitline is still low). Fix: fm_ctrl restarts the precharge one clock after STB falls (clock STB_AT +
2); the controller bench checks PRE_N high in that clock; the row benches (bitcell_rows, bitcell_repeat)
follow. The same CI deck with the new controller reads the three cells as 0 (2106 time points against
1939); xtrtol 3 or reltol 1e-3 instead also read them as 0, at 2456 and 2318 points.

## A cold start at fs not settled after 20 one-cell time constants
Seen: the same CI run, flips at fs, sample 2: the 1.62 V, 0 C read stopped at its start check, a cell
that would still move 1.074 mV at SK (limit 1.0; the run before the shields had passed there). Cause: the
settle is counted in time constants of a mismatch-free schematic cell, and the drawn cell's divider nodes
carry 0.13 to 0.26 fF more since the shields (and a mismatched cell is slower still). Fix: 30 one-cell time
constants of real transient before the check window (macro_bench.PRE_TAUS); with the shields taken out again
(below) it is back at 20, under which every earlier CI run had passed.

## The shielded array made the cold settles Newton-bound: shields taken out (scan_sk_hold, third attempt)
Seen: the CI run on a clean clone of commit a6c813c (2026-12-24 18:01), the first with the shielded array
at every corner, passed 145 minutes and was stopped: every deck at ss, 1.62 V, 0 C of sample 1 (flips,
readtime and wakeread share it) took 1299 to 1397 s of CPU against about 300, and the wake bench's decks
ran for 30 and 67 minutes. The 1.62 V, 0 C read of sample 1 spent that time in optran's pseudo-transient
(still in it after 12 minutes; with steps of at most 0.25 s it finished in 214 s, with 0.1 s in 419 s).
The wake bench's power-down settle (sample 2, settle alone) finished in 44 s (1230 iterations) on the
unshielded tied array and was still in optran after 7 minutes on the shielded one, at 0.5 and at 0.25 s
steps. The two extractions hold the same devices and nets; the shields add capacitance to VSS on SK (15 to
279 fF), the bitlines (184 to 341 fF), VDDR, VDDC and every divider node (VX 177 to 274 fF over the array).
Cause: not found; the settle's convergence at 0 C depends on the array's capacitances in a way that the
warm decks (margin scans at all five corners, 777 to 870 s) did not show. Fix, for now: layout/fm_array.tcl
is back at the tied array without shields; scan_sk_hold and sk_switching_coupling stay pending with their
figures. The shields' figures stand in the note above as the third attempt's result.

## A cold start at fs not settled after 20 one-cell time constants
Seen: twice. The CI run of 2026-12-24 18:01 (the shielded array; fs, sample 2, 1.62 V, 0 C: 1.074 mV at
SK; 30 tau were tried and taken back with the shields) and the CI run on a clean clone of aad1203 (22:48;
the tied array, no shields; flips at fs, sample 1, 1.98 V, 0 C): the start check stopped the bench, cell
12,2 would still move 1.022 mV at SK (limit 1.0), its VX 1.7794, 1.7778, 1.7761 V at 20, 21 and 22
one-cell tau (5.17 s each). Cause: the settle is counted in time constants of a mismatch-free schematic
cell, and a mismatched cell far from its point is slower; on top of that the macro deck's reltol of 2e-3
leaves VX a noise of about a millivolt, which the check's geometric extrapolation reads as 0.4 to 0.6 mV
at SK. The same CI deck rerun without its read (scratch, 23:35 to 23:50): worst 0.63 mV at SK after 30
tau (cell 12,1; cell 12,2 moved 0.07 and 0.11 mV of VX), 0.55 mV after 40 tau (another cell): the floor
is the noise. Fix: 30 one-cell time constants of real transient before the check window
(macro_bench.PRE_TAUS); it costs points only in the settle, where a step is a fifth of a tau.

## The DAC's drawn resistors did not match their schematic (fm_dac, first cut of the layout)
Seen: `layout/leaf.sh fm_dac`, netgen: no matching element for any resistor, and two resistors too many.
Cause: Magic extracts a drawn res_high_po of a kit width by its fixed-width class (res_high_po_1p41 and
_0p35, length only), while the schematic uses the generic res_high_po with W and L; and the segment row's
two tied dummies were drawn but not in the schematic (netgen keeps a resistor with all three pins on VSS).
Fix: leaf.sh compares against a copy of the schematic netlist with the kit widths renamed to their classes;
the dummies RD0 and RD17 are in the schematic. The schematic keeps the generic model: on the extraction the
fixed-width model gives the same steps (1.0001 / 1.0002 mV at tt) and noise (17.32 uV at SK, 16.43 from the
resistors, `signoff sim` 2026-12-25 05:30), but the DAC bench had named its resistors' noise sources by the
schematic's instances (xrs1.rbody ...), which the extraction renumbers: benches/dac_noise.py now sums every
resistor inside the DAC from ngspice's noise totals.

## A row of 16 columns fails the latch-up rule (fm_column, first cut)
Seen: layout/fm_macro.tcl's seam check, and Magic's full DRC on the flat macro: LU.2 ("N-diff distance to
P-tap must be < 15.0um") on MIN1 and MIN2 of columns 1 to 14; the column alone and three side by side were
clean. Cause: the column's only p-tap was the strip at its bottom, below the VDD n-well that runs across
the cell; Magic measures LU.2 around the n-well, so with 16 columns the nearest way round is more than 15
um long. Fix: a p-tap strip over MIN1/MIN2 on MIN1's source (the column 12.7 um tall, was 12.0).

## Magic wrote the DAC without its rpm implant after a DRC run (fm_macro)
Seen: the macro's flat extraction gave 40 res_generic_po where the DAC alone gave res_high_po; netgen did
not match. Cause: after `drc check` in the same Magic session (the seam check), `gds write` left out most
of the DAC's rpm layer (16596 um2 of it drawn, 368 written); writing before the check keeps it all.
Workaround: layout/fm_macro.tcl writes the GDS and LEF first, under other names, runs the seam check, and
renames them only if no seam fails.

## The reading benches on the macro's flat extraction: fs sample 1's scan stuck in optran (G5)
Seen: the CI run on a clean clone of commit 07dacc8 (2026-12-25 06:23): the flips bench's enrollment scan
at fs, sample 1 (1.8 V, 27 C), was still in its pseudo-transient operating point after 39 minutes (29
minutes of CPU), while the other nine samples' scans took 19 to 21 minutes, as fs sample 1's did in the
run of aad1203 (19). The run was stopped. The same benches had read the flat macro at tt (319.6 s of CPU
against 287.5 s on the array's extraction, other bits: ones 53.91% against 52.73%, seed 1). Cause, not
yet shown: the flat extraction lists the devices in another order, so each sample's mismatch draws differ,
and this draw leaves optran Newton-bound. Fix for now: the reading benches simulate the extracted array
and leaves under the hand-written fm_macro level (pending reading-rows-flat); that read at tt gives the old
ones fraction again (52.73%, 279.7 s of CPU, 07:08), so the extracted leaves alone move no draw of the array.
The flat variant is macro_bench.macro_netlist of commit f0d2f60.

## The extracted leaves under the hand-written level: a scan's wait check missed at fs (G5)
Seen: the CI run on a clean clone of commit e1509fc (2026-12-25 07:14): flips at fs, sample 2, stopped on its
enrollment scan's wait check: a cell near its point (pass 1, row 15, column 11) was 1.364 mV at SK from its
final state at the end of a wait (limit 1.0). The scan had run twice: the first deck's STB of row 1 came
317.9 ns after SEL (300 expected), so it ran again with its largest step 0.7 times as long. The same sample
passed in the runs with the leaves' schematics. Cause: not found; the wait is 3 x the one-cell t_settle of a
schematic cell (9278 ms at fs, 1.8 V, 27 C), and the extracted header and DAC load VDDC, VDDR and SK a little
more. The run was stopped. Fix for now: the reading benches simulate the leaves' schematics, as in the landed
runs; each leaf's own bench simulates its extraction in its own configuration.

## The flow bench timed out beside the flips runs
Seen: the CI run on a clean clone of commit 9a438f2 (2026-12-25 19:09, on a machine where a tt read of
the macro took 580 s of CPU against 287.5 s before): `bash flow/run.sh` was stopped by signoff after its
20 minutes, in detailed routing, and the three flow rows gave no value (SIGNOFF FAIL). Cause: the flow
took 15 min 8 s alone on that machine (signoff sim 21:47; 6 min 9 s before) and ran beside ten ngspice
runs on eight cores. Fix: the flow bench's time-out is 60 minutes (signoff/fleckmap.toml).

## CI past its 120 minutes on a slower machine
Seen: CI's own run of commit 48d4c65 did not finish within its 7200 s, and a clean clone of commit 9a438f2
ran 156 min 7 s here (2026-12-25 19:09). Cause: the machine, not the work: one pre-start deck of a read
(flips, tt sample 1, 1.98 V, 70 C, cut before the clock starts) took 61.4 s of CPU alone and 90.5 s each
with eight side by side (68.1 s with four), so eight cores did the work of 5.4; the decks are bound by
memory (1.87 GB each: the kit gives each FET instance its own mismatch model). The spec's benches took
58,400 s of CPU in that run. Fix: (1) glibc's malloc takes transparent huge pages (GLIBC_TUNABLES in the
Makefile and in the benches' ngspice runs): the same data, 90.5 s each eight at a time against 106.5 s
without; (2) the 448 FETs of the tied dummy ring whose four terminals are all on VSS are left out of the
macro decks (macro_bench.null_devices): they carry no current and all their capacitances lie between VSS
and VSS; 68.9 s each eight at a time; (3) a bench waits for an equal deck that another bench of the run is
running and takes its data (macro_bench.claim): current's read is uniq's deck of the same seed, and
model_fit, bitcell_mc and bitcell_point share their mismatch-free and Monte Carlo row decks; (4) uniq reads
two instances at a time, bitcell_point and model_fit run five conditions at a time; (5) array_load's
largest step is 20 ns (the same figures, 180 against 293 s of CPU at tt). Scratch runs of 2026-12-26
00:25 to 01:10. The CI run on a clean clone of commit 1b0ad9b (2026-12-26 01:13): 115 min 11 s, the spec's
benches 41,800 s of CPU (flips 29,600 against 42,500), the spec 5876 s, the planted faults 783 s.
Left as found: (2) gives every kept device another mismatch draw (the kit draws them in netlist order),
and with the new draws model_agreement missed at tt sample 2 (5.105 pp against 5; pending); the last job
of the spec was readtime at ss_cold sample 1, whose late-strobe deck ran three times (row 6's SEL fall 18.5
ns late at scales 1 and 0.7), and the planted faults' bitcell_point at fs and ss_cold took 13 minutes after it.

## CI past its 120 minutes again: the charge floor set a read's steps
Seen: CI's own run of commit 938e33c did not finish within its 7200 s; it was still in the macro's spec
(a clean clone of 1b0ad9b had taken 115 min 11 s here). Cause: the spec is bound by CPU (about 46,600
core-seconds in its 98 minutes on 8 cores in that run: the benches' 41,800, the flow's two cores, the small
configurations), and a read's Newton iterations sit in the rows' active 500 ns: after each of the six
controller edges of a row ngspice took steps of about 0.4 ns for several ns, at 5.3 iterations each
(rusage of one CI deck cut after two rows). With abstol at 1e-19, the truncation test of a charge under
ngspice's chgtol (1e-14 C) is held to that floor, and the array's charges are fF. Measured on the CI run's
own decks with one option changed (rusage; scratch runs 2026-12-26 05:40 to 07:00; the decks reproduce
that run's data to the byte):

| option | read, tt, 1.98 V 70 C: iterations, points | its start / end VX against reltol 1e-3 | read, ss, 1.62 V 0 C: iterations, start VX against today's | scan, tt: iterations, SK stray, Q of 48 rows |
|---|---|---|---|---|
| today's (chgtol 1e-14) | 13351, 2405 | 0.016 / 0.335 mV | 13314, - | 41570, 0.261 mV, - |
| chgtol 1e-13 (kept) | 10999, 1825 (0.82) | 0.014 / 0.893 mV | 11212 (0.84), 0.000 mV | 34593 (0.83), 0.330 mV, the same |
| chgtol 3e-13 | 9827, 1593 | - | 9707, 3.316 mV | - |
| chgtol 1e-12 | 8887, 1392 | 0.015 / 2.617 mV | 8597, 3.084 mV | 28930, 0.457 mV, the same |
| reltol 1e-3 (reference) | 16633, 3116 | - | - | 48678, 0.244 mV, the same |
| chgtol 1e-15 (reference) | - | - | - | 48893, 0.720 mV (row 7's STB 4.2 ns late), the same |

Every variant read the tt deck's 256 bits as today's; at ss, 1.62 V, 0 C (sample 1), where today's deck
has row 6's SEL fall 18.5 ns late and CI took its first retry, the 1e-13 deck holds every edge and differs
from that retry only in 4 masked bits (today's deck, with its late edge, differs from the retry in three bits of row 6 and one masked bit). Other options
on the two-row cut: xmu 0.49 (trapezoidal damping) 0.92 of the iterations, reltol 3e-3 0.93, itl4 30 1.00,
vntol 1e-3 0.98, gear 1.19; abstol 1e-9 0.87 (far above a divider's current, not tried further). Also seen:
the mean supply current over a read moves with the tolerances: tt, 1.98 V, 70 C: 3.30 uA today, 3.56 at
chgtol 1e-13, 2.63 at reltol 1e-3; uniq's seed-1 read at tt (current's deck until now): 1.81 uA today,
2.92 at 1e-13 (signoff sim of uniq and current, 07:02). A row's net charge from VDD (2.2 to 9.3 pC today,
5.3 to 10.1 at 1e-13) is the small sum of slots of -0.8 to +3.2 pC, so read_current (against 150 uA)
carries a spread of tens of percent. Fix: chgtol 1e-13 in the macro decks (macro_bench.CHGTOL); idle
keeps 1e-14 for its power-down current, and current reads its own deck at 1e-14 instead of uniq's (the
deck its figure came from before); a retry of run_timed runs at 1e-14 as well, since the largest step hardly moves a
read's own steps (readtime's late-strobe deck at ss_cold, sample 1, kept row 6's SEL fall 18.5 ns late at
0.7: 2868.534 and 2868.543 ns). 3e-13 and 1e-12 are not kept: they
moved the cold start by 3.1 to 3.3 mV of VX (G1's guard is 0.05 mV) and the scan's SK stray to 0.457 mV.
pytest now runs beside the macro's sign-off (77 s).
The CI run on a clean clone of commit 767a8c1 (2026-12-26 07:33): 111 min 40 s, the spec 5545 s, the
planted faults 710 s, SIGNOFF OPEN; readtime ran no retry (419 and 400 s against 1471 and 501), the reads
took 15 to 18% less CPU, the scans 11% more for 17% fewer iterations (the machine was slower for the same
work that morning). Left as found: at sf, sample 2, the 1.98 V, 0 C read latched cell 2,12 as 1 (enrolled
0, unmasked; VX 1.153 V at the start, the same as in the run of 1b0ad9b, which read 0): flip_rate 0.49%
(limit 1, met) and the stretch row flip_zero missed. The same deck at chgtol 1e-14, and at reltol 1e-3 with
1e-14 (scratch runs 09:27 to 09:37), read it as 0, with bitline 12 at 0.022 V at STB: the 1 is the 1e-13
deck's latch decision, not the cell's, so that flip is the tolerance's (pending chgtol-false-flip).

## model_agreement missed at tt sample 2: the array's own draws, not SK's stray
Seen: since the macro decks left out the tied dummies' FETs, which gives every kept device another mismatch
draw, the model bench at tt sample 2 gave 5.105 pp against 5. The model's mean of 64 drawn arrays was
16.77 % weak at +-5 mV, the transistor scan 21.875 % (56 of 256). That was in the CI runs on clean clones
of 1b0ad9b and 767a8c1, and again in signoff sim of the model bench, 2026-12-26 11:56. The pending row
blamed SK's 0.2 to 1.7 mV off its tap at the strobes. Measured on that scan's logs (scratch analysis,
12:00 to 12:10):
1. The scan reads what the settled dividers hold. Each cell's VX at the end of the wait before each pass,
   against the mismatch-free read's flip level (0.9048 V), gives 56 weak cells, the same as MASK in 254
   of 256. The other two lie within 0.2 mV of +-5 mV. SK's 0.669 mV at the strobes moves no bit: VX
   follows SK over tens of milliseconds, and a strobe's stray reaches VX only through M4's gate
   capacitance.
2. The array holds more cells near its point than the model's mean. Each cell's M1-M4 delvto, the kit's
   draws in the scan deck (ngspice prints them without an analysis), go through the law that the Monte
   Carlo's 208 cells follow: offset = -0.210 mV - 0.998 dVT3 + 0.997 dVT4, residual 0.042 mV rms. On the
   138 cells whose VX lies in its linear range, that predicts the array's points within 0.065 mV rms. It
   puts 57 cells inside +-5 mV, 22.3 %, where a normal distribution of the array's own mean and sigma
   (-1.1 and 22.8 mV) holds 17.4 %. The Monte Carlo's own cells hold 16.35 %. So sample 2's array is a
   draw 2.1 binomial standard deviations above its mean: R10's case, which a model mean cannot follow.
Fix: the model bench compares the model's array of the same seed, the kit's draws of the scan deck through
the offset law fitted on this run's Monte Carlo (benches/model.py, macro_bench.cell_draws, the model's
+draws). The mean of 64 drawn arrays is still run and printed, and the datasheet's sweep is still from it.
Not tried: SK's stray into the model, or SK held at its tap through the scan, since the stray moves no bit
of the scan. Result (make model-check-8, 12:18 to 12:32): 0.00 to 1.17 pp
over 8 seeds. Samples 1 and 2 gave 0.00 and 0.40 pp; the mean of 64 arrays gave 2.50 and 5.11 pp there,
and 5.05 pp at sample 8. The masks differ in 1 to 4 cells a sample, each within 0.3 mV of +-5 mV but one at
+5.61 mV, as many masked outside as unmasked inside (docs/model_check.md).
