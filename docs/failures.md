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
