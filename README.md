# fleckmap

fleckmap is a 256-bit chip-identity macro (a physical unclonable function) for a low-power SoC on
SKY130. It is read like a 16 x 16 ROM, but each bit comes from transistor mismatch in a 4T subthreshold
voltage divider instead of a fuse. The dividers stay powered while the macro is enabled; a row read powers
only that row's output inverters and read path. A resistor-string skew DAC shifts every divider by -5, 0
and +5 mV in a margin scan, run once in production test, so that the controller marks the weak bits as
public helper data (MASK). The binding specification is the fleckmap specification (shared project
documents); the limits are in signoff/fleckmap.limits.toml, an equal copy of the project's lock.

Status: third cut. The cell, its row header and the read path were corrected after the first cut's
review (design review, findings D1 to D8 and E1 to E5; docs/review.md); the 16 x 16 array
(layout/fm_array.tcl), the row header, the column and the DAC (layout/fm_header.tcl, fm_column.tcl,
fm_dac.tcl) are drawn and assembled into fm_macro (layout/fm_macro.tcl), which is checked by DRC and LVS and
extracted. Each leaf's bench simulates its extraction in its own configuration (signoff/fm_header.toml,
fm_column.toml, fm_dac.toml); the reading benches still simulate the extracted array under the hand-written
fm_macro level with the leaves' schematics (pending reading-rows-flat). What is not met or not built yet is
listed in signoff/pending, which `make check` prints.

## Block diagram

```
 RUN RST_N START SCAN SETTLED                    EN  VDD VSS VRP VRN (bench reference pair)
   |                                             |    |           |
 +-v-----------------------------+   TAP[16:0] DEN  +---v-----------v----+
 | fm_ctrl  (SystemVerilog,      |----------------->| fm_dac             |--SK---+ (M4 gate, all cells)
 | Icarus through d_cosim,       |                  | res_high_po string |       |
 | rtl/fm_ctrl.sv)               |   SEL[15:0] RD   +--------------------+       |
 |                               |-----------+  +-- EN (from the SoC)            |
 |                               |           v  v                                v
 |                               |   16 x fm_header --VDDC VDDR VDDRB RWL--> fm_array: 16 x 16 fm_bitcell
 |                               |   (pfet_01v8 headers, RWL driver)             | BL[15:0]
 |                               |  PRE_N STB                                    v
 |                               |------------------------------> 16 x fm_column (precharge + latch)
 |  DOUT[15:0] MASK[15:0] ROW    |<-------------------- Q[15:0] -----------------+
 |  VALID BUSY WAIT              |
 +-------------------------------+
```

| block | file | what it is |
|---|---|---|
| fm_bitcell | xschem/fm_bitcell.sch (from fm_bitcell.sizes.json by gen_fm_bitcell.py) | the 4T divider (lvt devices, bodies and wells at their sources, isolated p-wells) on VDDC, a long-channel inverter on VDDR, an NMOS access device to BL, MPD (MP's kind) on VDDRB cancelling the row's power-up kick; well-junction diodes sized from the layout |
| fm_header | xschem/fm_header.sch | pfet_01v8 core header (EN) and read header (SEL, VDDR discharged when off), RWL = SEL and RD, VDDRB = EN and not SEL (the kick canceller's rail, one a row) |
| fm_column | xschem/fm_column.sch | bitline precharge and a master-slave latch clocked by STB |
| fm_dac | xschem/fm_dac.sch | 16 res_high_po segments of 1 mV, middle tap at VSS, one-hot TAP onto SK, DEN opens both reference ends; MHOLD ties SK to VSS while DEN is low |
| fm_row, fm_array, fm_macro | spice/ | the levels above, written by spice/gen_levels.py (fm_array with its ring of dummy cells, as drawn) |
| fm_array layout | layout/ | layout/fm_array.tcl (Magic) draws fm_bitcell once and tiles it 16 x 16 in a ring of dummies whose VX, A, B and Y are tied to VSS in metal (fm_dummy in the LVS reference); benches/sk_coupling.py prints SK's coupling to each net that moves between RD and STB from the extraction (row sk_switching_coupling, 0.03 fF: unmet, the shields that met it are not kept, docs/failures.md); layout/run.sh runs DRC (Magic and KLayout), LVS (netgen), C extraction and measures the wells (`make layout`); picture: docs/fm_array_layout.png, docs/fm_bitcell_layout.png |
| periphery layouts | layout/ | fm_header.tcl (9.71 x 16.32 um, the row pitch), fm_column.tcl (5.82 x 12.7 um, the column pitch) and fm_dac.tcl (101.36 x 299.61 um; segments alike in one row with tied dummies, end strings alike) each draw one leaf with a keep-out frame for the deep n-well rules (no n-well within 4.2 um of the side that faces the array, 2.3 um from the others); layout/leaf.sh checks each alone (both DRC decks, LVS, C extraction); layout/resistors.py holds the DAC's drawn resistor bodies to the schematic's W and L, which LVS does not compare |
| fm_macro layout | layout/ | layout/fm_macro.tcl places the array, 16 headers, 16 columns and the DAC by abutment and joins them by short straps; it checks Magic's full DRC over the seam of each pair of neighbours (65 windows) before it keeps the GDS and LEF; layout/run.sh then runs both DRC decks, LVS and C extraction of the whole (`make layout`); picture: docs/fm_macro_layout.png |
| fm_ctrl, fm_ctrl_cosim | rtl/ | read and margin-scan sequencer with a four-phase SETTLED handshake; the d_cosim wrapper (ports of at most 17 bits, the 20 MHz clock made in Icarus) |
| fleckmap | fleckmap/ | bit maps and their measures: ones fraction, Hamming distance, flips |
| fm_array_model | model/fm_array_model.sv | real-number model of the array, DAC and columns behind fm_macro's ports: each cell's decision point at SK is point + mean + sigma x a normal draw, or, for the array of a given seed (+draws), the offset law c0 + c1..c4 x the delvto of M1..M4 on that array's own draws; shifted by the temperature and supply coefficients and the kick; a cell within its noise of the skew reads either way |
| benches/model.py | benches/, tb/fm_model_sweep_tb.sv | fits the model from this run's block simulations (Monte Carlo of 208 cells and the offset law of their M1-M4 threshold draws, the mismatch-free point at enrollment and the four extremes), runs 64 model arrays through the fine sweep (+-1 to +-8 mV), and compares the weak fraction at +-5 mV of the model's array of the same seed (the kit's draws of the transistor scan's deck, which ngspice prints without an analysis) with that scan |
| controller bench, reset test | tb/fm_ctrl_model_tb.sv, tb/fm_ctrl_reset_tb.sv, benches/ctrl.py | fm_ctrl around the model: reads, the scan with its SETTLED timer, SETTLED held high, RST_N in a scan and in each of its waits (SETTLED high and low, START 200 ns after), START in a wait; every strobe after an answered wait; DOUT and MASK against the model's points; outputs known in and after reset |
| datasheet | docs/gen_datasheet.py | docs/datasheet.md and its plots from a signoff run (`make datasheet`) |
| flow | flow/run.sh, flow/config.mk, flow/constraint.sdc | fm_ctrl through the kit's stock OpenROAD flow on sky130hd, then OpenSTA at the slow and the fast Liberty with a 5% derate (`make flow`); the flow's `make lvs` fails as installed and is left out |

## Results

Runs named below (all 2026-12-23, UTC):

- **sim**: `signoff sim signoff/fleckmap.toml BENCH --corner ... ` on the schematic cells, the run's time
  beside each figure; **crossings**: `make crossings`, 02:46 to 03:07 (docs/crossings.md).
- **fm_array**: `signoff run signoff/fm_array.toml` (DRC, LVS, extraction, array_bl_load, sk_switching_coupling)
  on the array with its dummies tied, 2026-12-24 20:42. The shielded array of scan_sk_hold's third attempt
  (15:41) is not kept (docs/failures.md); its figures are marked as such below.
- CI's own figures for every row, corner and sample are in its log and in build/signoff/fleckmap/report.json;
  they are not copied here.

The reading benches settle each start by 30 one-cell time constants of real transient after optran (20 until
the CI run of 2026-12-24 22:48):
optran's end had left single cells tens of mV from their states, which stopped every cold start
(docs/failures.md). The CI run on a clean clone of commit d3685c1 (`.ci/run`, started 2026-12-25 00:44; the
tied array, the controller of issue 14, 30 tau of settle, the deck cache), flips bench:

| corner, sample | weak_pct | flip_pct | valid bits (min) | SK at SEL/STB (mV) | CPU s |
|---|---|---|---|---|---|
| tt, 1 / 2 | 16.80 / 16.41 | 0.00 / 0.00 | 256 / 256 | 0.242 / 1.380 | 2272 / 2263 |
| ss_cold, 1 / 2 | 17.19 / 15.23 | 0.00 / 0.00 | 256 / 256 | 0.921 / 1.541 | 3140 / 2399 |
| ff_hot, 1 / 2 | 16.02 / 16.80 | 0.00 / 0.00 | 256 / 256 | 1.174 / 0.897 | 2223 / 2302 |
| sf, 1 / 2 | 16.80 / 14.45 | 0.00 / 0.00 | 256 / 256 | 1.497 / 0.334 | 2392 / 2357 |
| fs, 1 / 2 | 15.23 / 16.80 | 0.00 / - | 256 / 256 | 1.477 / 0.591 | 2586 / - |

fs sample 2 has no flip figure in that run: its fourth read (1.98 V, 0 C, run again for a controller edge
off its clock) was killed by the kernel for memory when a trial of ten macro decks was started beside the
run's tail (02:13; Makefile, signoff); its scan and its first two reads are in the table. In the run on
a clean clone of commit 9a438f2 (2026-12-25 19:09; docs/datasheet.md is generated from it) flip_rate is 0%
and whole_circuit 256 in all ten samples, fs sample 2 included. The CI run
before it (commit aad1203, 2026-12-24 22:48) stopped at fs, where the start check found cells 1.022 and
1.037 mV at SK after 20 tau; the same decks after 30 tau gave 0.63 and 0.56 mV (docs/failures.md), and in
the run of 00:44 every start held (worst 0.759 mV, fs sample 1, 1.62 V 0 C). The same run of 00:44:
ones_fraction 52.7, 43.0, 51.2, 54.7% (sample 1) and 54.7, 44.1, 52.3, 47.7% (sample 2),
hamming_distance 49.87 and 51.11% (uniq; limits 40-60 and 42-58%); read_current 1.61 and 1.78 uA at tt
(current; limit 150 uA); read_time 300.88 and 300.85 ns at ss_cold, no unmasked bit differing from the
late strobe (readtime, its scan and production read taken from flips' equal decks); power_down 4.74 and
4.62 nA at ff_hot (idle, 10 to 20 ms after EN falls, from signoff sim 2026-12-25 18:53; limit 200 nA); model_agreement 0.23 and 0.36 pp, model_ones_fraction 48.72 and
52.22% (model, model_fit); controller_bench 0, controller_reset 0, flow_violations 0, setup slack 4.128
ns, hold slack 0.178 ns (ctrl, flow); repeat_read 0 and skew_pass_moves 0 (bitcell_repeat); the three
planted faults caught. Unmet and pending: wake_read 125 and 151 bits differ 100 ms after EN (wakeread;
t_wake at ss_cold is 7803 ms), scan_sk_hold (R8, 0.1 mV) at every corner, bitcell_offset_mean,
bitcell_wake_time and bitcell_settle_time.

Cell, header, column and DAC rows (schematic cells; limits in signoff/fleckmap.toml):

| row (limit) | figure | run |
|---|---|---|
| bitcell_point_shift, worst extreme (<= 2 mV) | tt 1.4, ss_cold 1.5, ff_hot 1.4, sf 1.1, fs 1.6 | sim 16:00 (the cell with M1/M2 at W 3 and 1.9 um p-wells; the bench sets its own supply and temperature, so the process alone acts) |
| bitcell_kick, switched minus static point (<= 1 mV) | tt 0.3, ss_cold 0.3, ff_hot 0.5, sf 0.4, fs 0.4 | as above |
| mismatch-free switched point at enrollment, tt | -0.10 mV at SK | sim 03:55 |
| bitcell_offset_sigma (>= 20 mV) | 23.34, 23.33 (tt); 23.18, 23.21 (sf) | sim 16:00 (tt), 15:30 (sf, W 3 with 1.27 um p-wells) |
| bitcell_offset_mean / sigma (+-0.03) | +0.038, -0.054 (tt) | sim 16:00: unmet, 208 cells cannot resolve it |
| bitcell_gmin (<= 1 %) | 0.0045, 0.0013 % (tt) | sim 16:00 |
| variance shares M1/M2, M3/M4 (D7) | 0.00001 %, 110 % (tt); 1.4 %, 109 % (sf) | sim 16:00 (tt), 15:30 (sf): the bit comes from M3/M4 (pending cell-mechanism) |
| bitcell_drift, 3 sigma (<= 3 mV) | 0.16, 0.14 (tt); 0.38, 0.29 (ss_cold); 2.49, 2.71 (sf) | sim 16:00; sf was 118 and 134 with M1/M2 at W 0.42 (sim 05:29, docs/failures.md) |
| bitcell_wake_ok (1) | 1 at tt, ss_cold, ff_hot, sf, fs | sim 16:00 |
| t_wake at ss_cold (aim 100 ms) | 7803 ms | as above: unmet |
| t_settle (aim 20 ms) | 333 (tt), 38 (sf), 3169 (fs) ms | as above: unmet |
| bitcell_crowbar at tt (2-4 uA) | 2.58 uA | sim 16:00 |
| header droop / VDDR rise / RWL rise | 18.2, 23.4, 15.6 mV; 0.65, 0.83, 0.54 ns; 0.47, 0.73, 0.32 ns (tt, ss_cold, ff_hot) | crossings helper's copy of benches/header.sp with VDDRB (docs/crossings.md) |
| column latch / threshold (ss_cold, tt) | 0.98, 0.60 ns / 43.7, 48.0 % VDD | sim 03:50, operating point by optran |
| array_bl_load, drawn bitline (<= 45 fF) | 43.68 fF at ss_cold (42.83 to 43.68 fF at ff_hot, tt, ss_cold); SK 503 fF at tt | fm_array (benches/array_load.sp) |
| sk_switching_coupling, SK to one net that moves between RD and STB (<= 0.03 fF) | 13.33 fF (BL0), VDDR0 2.10, RWL0 0.092, Y 0.012 fF; SK's wiring 424 fF: unmet. The shielded array (not kept): 0.0175 fF (VDDR0), BL 0.0154 fF, SK's wiring 529 fF | fm_array (benches/sk_coupling.py) |
| margin scans on the shielded array (not kept), every corner at 1.8 V 27 C, seeds 1 and 2: SK from its tap at SEL and STB (R8, <= 0.1 mV) / worst between SEL and STB | 0.011 to 0.028 mV / 1.31 to 1.72 mV | `python3 benches/run_read.py bench --script scan.py`, 2026-12-24 15:32 to 17:30 (777 to 870 s of CPU each) |
| DRC (Magic full, KLayout) / LVS | 0 / 0 / match | fm_array |

At the crossings (ss 1.98 V 0 C, ff 1.62 V 70 C, sf and fs at both) every block row with a figure holds
(docs/crossings.md).

Model and logic (2026-12-24; `signoff sim` at tt, samples 1 and 2, schematic cells for the fit and the
extracted array for the scan):

| row (limit) | figure | run |
|---|---|---|
| model_agreement, weak fraction at +-5 mV of the model's array of the seed minus the transistor scan's (<= 5 pp) | 0.00, 0.40 pp (model 19.53 and 22.27 %, scan 19.53 and 21.88 %; the mean of 64 drawn model arrays 17.03 and 16.77 %) | `make model-check-8`, 2026-12-26 12:18 to 12:32 (687 and 726 s of CPU; 0.00 to 1.17 pp over its 8 seeds, docs/model_check.md) |
| model_ones_fraction, the model's 64 arrays (40 to 60 %) | 48.72, 52.22 % | sim of model_fit, 03:08; the planted M4 fault moves it to about 79 % (offset mean -23 mV) |
| model weak fraction at +-1 to +-8 mV | 3.2, 6.6, 10.0, 13.4, 17.0, 20.5, 23.6, 26.9 % (sample 1) | as above; docs/datasheet plots it |
| controller_bench, failures (0) / controller_reset, unknown outputs (0) | 0 / 0; 212 failures with the planted MASK fault; 769 with the controller before its wait after reset (F3, G2), 16 to 768 with wrong fixes of it (scratch copies, docs/failures.md) | `python3 benches/ctrl.py`, 15:10 |
| flow_violations (0) / flow_setup_slack, flow_hold_slack (>= 0 ns) | 0 / 4.137 ns (slow Liberty) / 0.193 ns (fast Liberty), 5% derate, one corner loaded at a time | `bash flow/run.sh`, 15:11, 6 min 9 s on 2 threads (fm_ctrl with its wait after reset, 598 flops) |
| repeat_read, bits that differ between two reads of a row (0) / skew_pass_moves (0) | 0 / 0: the 8 cells of a 2 mV ladder inside +-8 mV move, the 8 outside stay | sim of bitcell_repeat at tt, 03:30 (R7) |

## Two commands

On a fresh machine of this kind (Debian, with the tools below), from the project's root:

    make typical     # the main job: all 16 rows at tt through the controller; prints the map and ones_pct
    make check       # the tests: build from source, pytest, `signoff run` on every configuration in
                     # signoff/, then signoff/pending

`make check` is what CI runs (.ci/run installs pytest and matplotlib first and works with an empty HOME);
after `signoff run` it builds the datasheet from that run into build/datasheet, so the generator is run on
every CI run. Other targets: `make corners` (the flips bench at every corner, a table of flips against
enrollment), `make array-mc SEED=N` (one mismatch instance), `make margin-scan` (the scan at tt: mask and
weak fraction), `make layout` (draw, DRC, LVS, extract), `make crossings` (block benches at the crossing
corners), `make model-check` (the model bench at tt, both samples: the model's weak fraction at +-5 mV, the
transistor scan's and their difference; about 20 minutes), `make datasheet` (docs/datasheet.md and its
plots from the last `signoff run signoff/fleckmap.toml`, by docs/gen_datasheet.py; on a clean clone it
runs `make signoff` first), `make netlist`, `make rtl`, `make models`, `make levels-check`.

## Macro views

`make gds` and `make lef` write build/layout/fm_macro.gds and build/layout/fm_macro.lef (not committed;
`make layout` also checks them). From `make layout` of 2026-12-25 05:58 (commit 70def28):

| what | value |
|---|---|
| size | 231.63 x 314.76 um (72,908 um2), origin at the array's lower left; CLASS BLOCK |
| top edge | SEL[15:0], EN, RD (metal3), VDD, VSS (metal3, the header stack's rails) |
| left edge | VRP, VRN, DEN, TAP[16:0] (metal2, at 0.6 um steps, near the bottom corner) |
| right edge | PRE_N (metal1), STB (metal2), near the bottom corner |
| bottom edge | Q[15:0] (metal3, one at each column) |
| layers | local interconnect and metal1 to metal4; metal4 only for the rows' VDDR, VDDRB and RWL, SK's way to the DAC and the supply buses under the DAC; metal5 free; pins on metal1 to metal3; the LEF covers every other shape with obstructions |
| checks | DRC 0 in Magic's full rules and the kit's KLayout deck, LVS matched (3378 devices), C extraction 20283 capacitors; signoff's lef, drc and lvs pass in signoff/fm_macro.toml (`signoff run`, 2026-12-25 06:19) |

![fm_macro layout](docs/fm_macro_layout.png)

## Tools

The project needs, on PATH: `signoff` (the project's sign-off command; `signoff help`), ngspice 45 with
XSPICE and d_cosim, Icarus Verilog 13 (iverilog, vvp, with the ngspice shim), xschem, Magic, netgen,
KLayout (and its Python module in $PYTHON_EXE), yosys, python3 (3.11, with pytest and matplotlib), make; and the SKY130
kit at $PDK_ROOT/sky130A. The last line of `signoff run` is the verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on signoff/pending.

## Simulation cost

One thread an ngspice run; figures are ngspice's CPU seconds, which move by up to 20% with the machine's
load, so a comparison is made side by side.

- **A read against today's** (issue 14, F1, F2): the deck of `make typical` (tt, 1.8 V, 27 C, seed 1,
  with its settle and start check) took 287.5 s on commit 0ac4c74 against 282.6 s on commit ed2bd57, both
  started together on one machine (2026-12-25 00:37; 6 and 13 co-simulation time reversals; the same 256
  bits): a ratio of **1.02**. Half was asked, and 110 s is the aim: unmet (signoff/pending, read-cost;
  0.86 since the tied dummy FETs are out, below).
  The tied dummy ring took 7% off (0.93 at 17:20, on the tied array before the two repairs below); the
  precharge one clock after STB (a hold race at ff, docs/failures.md: about 9% more time points), the RC
  guard on STB (3%) and 30 tau of settle instead of 20 put it back.
  Each lever was measured alone on one deck (docs/failures.md, "A read at half the CPU"): the dummy
  ring's floating nodes tied to VSS in metal (0.93, 272 fewer equations, a factor time of 58.5 against
  69.1 s) is kept; the tied dummies' devices left out (0.84) changed every later mismatch draw, and are
  left out since 2026-12-26 for CI's time (below); device
  bypass (0.88) moves the settled dividers, and switched on for the read alone it broke the
  co-simulation's time base; abstol 1e-16 (0.97), the DOUT group kept digital (0.96), lumping the 850
  couplings between nets that carry no signal (1.01), gear, itl4, xtrtol and reltol gave nothing. A read
  point is about 20 ms: 60% the evaluation of 3304 instances of the kit's FETs (half the 18730 equations
  are their internal nodes), 25% the factoring, whose fill-in comes from the extracted couplings of the
  divider nodes; 5.8 Newton iterations a point remain with the controller replaced by PWL sources.
- **Memory-bound decks** (docs/failures.md, "CI past its 120 minutes on a slower machine"; scratch runs of
  2026-12-26 00:25 to 01:10): a macro deck's CPU grows with the decks beside it (one pre-start deck 61.4 s
  alone, 68.1 s each four at a time, 90.5 s each eight at a time): each FET instance carries its own
  mismatch model, 1.87 GB a deck. glibc's transparent huge pages (GLIBC_TUNABLES, Makefile and
  macro_bench.NGSPICE_ENV) give the same data at 90.5 against 106.5 s eight at a time; leaving out the 448
  tied dummy FETs whose four terminals are all on VSS (macro_bench.null_devices) brings it to 68.9 s; a
  whole read of that deck with both took 379.5 s of CPU against 440.9 s, the two side by side alone on the
  machine (0.86; 03:19).
- **The charge floor** (docs/failures.md, "CI past its 120 minutes again"; scratch runs of 2026-12-26 05:40
  to 07:00 on the CI run's own decks): a read's Newton iterations sit in the rows' active 500 ns, where
  ngspice's chgtol floor (1e-14 C) held the array's fF charges to 0.4 ns steps after every controller edge.
  The macro decks take chgtol 1e-13 (macro_bench.CHGTOL; idle, current and every retry keep 1e-14): 0.82 of a
  tt read's iterations, 0.84 of a cold read's and 0.83 of a scan's, the same bits and scan mask on those decks, the start
  within 0.014 mV of VX; 3e-13 and 1e-12 moved a cold start by about 3 mV of VX and are not kept. The read current is a small
  difference of large charges (2.92 against 1.81 uA at 1e-13 on the same tt read), so current reads its own
  deck at 1e-14.
- **Decks run once a signoff run**: the read-time and model benches scan their sample with the flips
  bench's own enrollment scan (same corner, seed and deck), and readtime's production read and wakeread's
  settled read are flips' 1.62 V, 0 C read at ss_cold; a deck whose text, included files and controller
  equal one already run in the same signoff run takes that run's data and log (macro_bench.run,
  tests/test_deck_cache.py). The CI run of 2026-12-24 22:48 ran those four scans twice, with byte-equal
  data: 4,116 s of CPU (readtime 1069 and 1031 s, model 1011 and 1004 s); the run of 00:44 took the scans
  from the cache and ran the four reads twice, byte-equal again (1,521 s).
- **The guard** (recorded once, not a CI row; 2026-12-24 16:05 to 17:20): the tied array against today's
  decks (same benches, commits 48fe49e and ed2bd57), reads at tt and ss_cold and scans at 1.8 V 27 C, samples
  1 and 2. At tt the reads gave the same bits and every VX within 0.011 mV at SK. The first round failed
  at ss_cold (one bit a sample, VX up to 1.16 mV at SK) and on one tt scan (sk_stray_mv 0.183 against
  0.246, two weak bits): the cold decks do not reproduce to 0.05 mV even against themselves (1.33 mV at SK
  with the largest step 0.7 times as long), and one bit was a column latch's false decision inside a
  time step over STB (docs/failures.md). With the STB guard and 16-digit wrdata in both trees: the same
  bits at ss_cold in both samples, VX within 0.50 and 0.40 mV at SK (above the 0.05 asked, inside the
  decks' own 1.33), the scans' sk_stray_mv 0.2018 / 0.2093 (tt, sample 1, +3.7%) and 1.5381 / 1.4883
  (ss_cold, sample 2, -3.2%), their SEL/STB glitch within 0.1%, the same enrollment and mask.
- **CI** (`.ci/run` on a clean clone, 8 cores): commit aad1203, 2026-12-24 22:48: 105 min 51 s (CI's own run
  of it 110 min 37 s), the spec 90 min with every flips run but fs sample 2 started at once, then the planted
  faults 14 min, which signoff runs after the spec (bitcell_point at fs, 9 to 14 minutes of cold point decks
  in a row, is the last job of both). Commit d3685c1, 2026-12-25 00:44: 122 min 17 s and SIGNOFF FAIL, both
  from a memory trial of ten macro decks started beside its tail (02:11 to 02:33): the kernel killed fs sample
  2's fourth read, the one error, and the planted faults, caught, took 1945 s beside the trial; its spec ran
  5314 s until the kill, the tenth flips run (fs sample 2) having started 43 minutes in. The longest job is a
  flips run, 43 to 60 minutes. Since then bitcell_point and model_fit run two conditions side by side, the
  deck cache (above) also takes flips' 1.62 V, 0 C read at ss_cold for readtime's production read and
  wakeread's settled read (5,637 s of CPU a run in all), and the macro's run takes -j 10, so that all ten
  flips runs start at once, with the block configurations at one job each beside it for memory (Makefile: 20.3
  GB of 23.5 in a trial of 02:50). The run on a clean clone of commit 0c00745 (started 02:54) was not finished
  here; CI's own run of commit aaeba8f, which holds all of these, passed in 4997 s (83 min 17 s). Unmet: 60
  minutes were asked (pending ci-time). The run on a clean clone of commit 68f45b9 (the drawn periphery and
  macro checked in `make layout` and in their own configurations; 2026-12-25 08:20): `make check` exited 0
  after 74 min 57 s; fleckmap's spec 3957 s, its planted faults 400 s; two earlier runs of that session were
  stopped (pending reading-rows-flat). CI's own run of commit 8fad560 (the same with three documents changed)
  passed in 5663 s (94 min 23 s). A clean clone of commit 9a438f2 (2026-12-25 19:09) ran 156 min 7 s on a
  machine where a read at tt took 580 s of CPU (uniq, instance seed 1), about twice the 287.5 s above: fleckmap's spec 8051 s,
  its planted faults 935 s, all caught, and SIGNOFF FAIL only because the flow bench passed its 20-minute
  time-out beside the flips runs (docs/failures.md; alone it took 15 min 8 s there and gave 0 violations,
  slacks 4.1277 and 0.1775 ns, signoff sim 21:47). CI's own run of commit 48d4c65 did not finish in its 120
  minutes. With huge pages, the null dummy FETs left out, equal decks waited for across benches (current's
  read is uniq's; model_fit, bitcell_mc and bitcell_point share row decks), uniq two reads at a time and
  bitcell_point five conditions at a time, a clean clone of commit 1b0ad9b (2026-12-26 01:13) ran 115 min
  11 s here: the spec 5876 s (its benches 41,800 s of CPU against 58,400, the ten flips runs 60 to 75
  minutes), the planted faults 783 s; SIGNOFF FAIL on model_agreement alone (5.105 pp at tt sample 2 with
  the new draws; docs/failures.md). With chgtol 1e-13 in the macro decks and pytest beside the sign-off, a clean
  clone of commit 767a8c1 (2026-12-26 07:33) ran 111 min 40 s: the spec 5545 s (its benches 39,300 s of
  CPU; the ten flips runs 60 to 71 minutes), the planted faults 710 s, SIGNOFF OPEN. The reads took 15 to 18%
  less CPU than in the run of 1b0ad9b and readtime needed no retry, but the machine was slower for the same
  iterations that morning (the scans took 11% more CPU for 17% fewer iterations). One unmasked flip in that
  run (sf sample 2, 1.98 V, 0 C, cell 2,12; flip_rate 0.49% against 1) is the 1e-13 deck's latch decision:
  at 1e-14 and at reltol 1e-3 the cell reads 0 with its bitline at 0.022 V at STB (pending chgtol-false-flip).
  A clean clone of commit 5ef69a0 (the model's array of the scan's own seed; 2026-12-26 12:35) ran 63 min
  23 s: the spec 3200 s (its benches 21,538 s of CPU, the ten flips runs 16,442 s), the planted faults
  339 s, SIGNOFF OPEN, every figure of the run of 767a8c1 but model_agreement the same; the machine ran the
  same decks in about half the CPU time that day (the tt scans 671 and 709 s of CPU against about
  1350 in the run of 767a8c1).
- Older records: a cold start was Newton-bound, not time-bound (optran at most 0.5 s a step: 2501 against
  25157 iterations at ss_cold, 1.62 V, 0 C); XSPICE lowers trtol to 1 in a deck with A devices, and
  `set xtrtol=7` halved a read (docs/failures.md).
