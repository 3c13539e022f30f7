# fleckmap

fleckmap is a 256-bit chip-identity macro (a physical unclonable function) for a low-power SoC on
SKY130. It is read like a 16 x 16 ROM, but each bit comes from transistor mismatch in a 4T subthreshold
voltage divider instead of a fuse. The dividers stay powered while the macro is enabled; a row read powers
only that row's output inverters and read path. A resistor-string skew DAC shifts every divider by -5, 0
and +5 mV in a margin scan, run once in production test, so that the controller marks the weak bits as
public helper data (MASK). The binding specification is the fleckmap specification (shared project
documents); the limits are in signoff/fleckmap.limits.toml, an equal copy of the project's lock.

Status: second cut. The cell, its row header and the read path were corrected after the first cut's
review (design review, findings D1 to D8 and E1 to E5; docs/review.md), and the 16 x 16 array is drawn
(layout/fm_array.tcl), checked by DRC and LVS and extracted; the reading benches simulate that
extraction. What is not met or not built yet is listed in signoff/pending, which `make check` prints.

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
| fm_array layout | layout/ | layout/fm_array.tcl (Magic) draws fm_bitcell once and tiles it 16 x 16 in a dummy ring; layout/run.sh runs DRC (Magic and KLayout), LVS (netgen), C extraction and measures the wells (`make layout`); picture: docs/fm_array_layout.png, docs/fm_bitcell_layout.png |
| fm_ctrl, fm_ctrl_cosim | rtl/ | read and margin-scan sequencer with a four-phase SETTLED handshake; the d_cosim wrapper (ports of at most 17 bits, the 20 MHz clock made in Icarus) |
| fleckmap | fleckmap/ | bit maps and their measures: ones fraction, Hamming distance, flips |

## Results

Runs named below (all 2026-12-23, UTC):

- **corners**: `make corners` (flips bench at every corner, mismatch seed 1, the extracted array), 02:13 to
  04:20, on a machine shared with helper runs; the bench then stopped on an SK stray above 0.1 mV or an
  unsettled start, so weak and flip figures were recounted from the maps it printed (build/runs/).
- **sim**: `signoff sim signoff/fleckmap.toml BENCH --corner ... ` on the schematic cells, the run's time
  beside each figure; **crossings**: `make crossings`, 02:46 to 03:07 (docs/crossings.md).
- **fm_array**: `signoff run signoff/fm_array.toml`, 02:15 (DRC, LVS, extraction).
- CI's own figures for every row, corner and sample are in its log and in build/signoff/fleckmap/report.json;
  they are not copied here.

The macro through its controller, extracted array (corners, seed 1):

| corner | weak_pct | unmasked flips (flip_pct) | valid bits (min) | SK at SEL/STB in the scan | SK glitch SEL to STB |
|---|---|---|---|---|---|
| tt | 13.28 | 0 (0.00%), 4 extremes | 256 | 0.998 mV | 41.8 mV |
| ss_cold | 14.84 | 0, 2 extremes read; 1.98 V 0 C stopped: start 2.73 mV from settled | 256 | 1.085 mV | 39.4 mV |
| ff_hot | 13.67 | 0 (0.00%), 4 extremes | 256 | 0.734 mV | 42.1 mV |
| sf | 8.98 | 16 (6.87%), 4 extremes | 256 | 1.135 mV | 58.8 mV |
| fs | 14.06 | no read: 1.62 V 0 C start 2.25 mV from settled | 256 (scan) | 0.674 mV | 37.6 mV |

The starts that failed were settled for 30 one-cell time constants; the benches now settle for 100 (at
most 0.5 s a step), SK is held while the DAC is off (MHOLD), and the cold starts still fail: some slow
cells drift away from the operating point that optran and op give (docs/failures.md). The flips at sf
came from M1/M2, which set the half's current there at W 0.42 (drift 3 sigma 118 and 134 mV, sim 05:29);
M1/M2 are now W 3 and the drift at sf is 2.49 and 2.71 mV (sim 16:00); a flips run at sf, sample 1, with M1/M2 at W 3 and
the 1.27 um p-wells gave 0 unmasked flips at the four extremes, weak_pct 14.45 (signoff sim 2026-12-23 15:30).
scan_sk_hold (R8, 0.1 mV) is unmet everywhere (docs/failures.md). `make typical` on the extracted array
at tt, seed 1 (01:27, W 0.42): 256 valid bits, 54.7% ones.

The CI run of 2026-12-23 17:59 on a clean clone (`.ci/run`, M1/M2 at W 3 and 1.9 um p-wells), flips
bench; the longest jobs were the flips runs of sf (3167 and 3222 s of CPU):

| corner, sample | weak_pct | flip_pct | valid bits (min) | SK at SEL/STB |
|---|---|---|---|---|
| tt, 1 / 2 | 16.02 / 16.41 | 0.00 / 0.00 | 256 / 256 | 0.269 / 1.575 mV |
| sf, 1 / 2 | 17.19 / 14.45 | 0.00 / 0.46 (1 flip) | 256 / 256 | 1.561 / 0.491 mV |
| ff_hot, 1 / 2 | stopped at the 1.98 V 0 C start (2.35 mV) / 16.80 | - / 0.00 | - / 256 | - / 1.100 mV |
| ss_cold, 1 / 2 | stopped at the 1.62 V 0 C start (1.15 / 2.60 mV) | - | - | - |
| fs, 1 / 2 | see CI's log / stopped at the enrollment start (1.11 mV) | - | - | - |

The CI run of 2026-12-23 10:30 (W 0.42) had 10.59% at sf sample 2 and no figure at ff_hot (the wait
check's own fault, docs/failures.md). Other rows of the CI run of 10:30 (W 0.42): ones_fraction 54.7, 51.2, 50.4, 46.1% (sample 1) and 49.2, 47.7, 46.1,
48.4% (sample 2), hamming_distance 49.1 and 50.7% (uniq; limits 40-60 and 42-58%); power_down 46.8 and
18.4 nA at ff_hot (idle; limit 200 nA); read_current 2.18 and 2.28 uA at tt (current; limit 150 uA).
wakeread and readtime stopped in both samples at the same ss_cold start check (2.18 and 1.36 mV).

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
| array_bl_load, drawn bitline (<= 45 fF) | 43.66 fF at ss_cold (42.82 to 43.66 fF at tt, ss_cold, ff_hot); SK 503 fF at tt | fm_array (benches/array_load.sp, signoff run 2026-12-23 22:17) |
| DRC (Magic full, KLayout) / LVS | 0 / 0 / match | fm_array |

At the crossings (ss 1.98 V 0 C, ff 1.62 V 70 C, sf and fs at both) every block row with a figure holds
(docs/crossings.md).

## Two commands

On a fresh machine of this kind (Debian, with the tools below), from the project's root:

    make typical     # the main job: all 16 rows at tt through the controller; prints the map and ones_pct
    make check       # the tests: build from source, pytest, `signoff run` on every configuration in
                     # signoff/, then signoff/pending

`make check` is what CI runs (.ci/run installs pytest first and works with an empty HOME). Other targets:
`make corners` (the flips bench at every corner, a table of flips against enrollment), `make array-mc
SEED=N` (one mismatch instance), `make margin-scan` (the scan at tt: mask and weak fraction), `make
layout` (draw, DRC, LVS, extract), `make crossings` (block benches at the crossing corners), `make
netlist`, `make rtl`, `make models`, `make levels-check`. `make model-check` and `make datasheet` are not
built yet and fail saying so.

## Tools

The project needs, on PATH: `signoff` (the project's sign-off command; `signoff help`), ngspice 45 with
XSPICE and d_cosim, Icarus Verilog 13 (iverilog, vvp, with the ngspice shim), xschem, Magic, netgen,
KLayout (and its Python module in $PYTHON_EXE), yosys, python3 (3.11, with pytest), make; and the SKY130
kit at $PDK_ROOT/sky130A. The last line of `signoff run` is the verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on signoff/pending.

## Simulation cost

One thread an ngspice run; figures are ngspice's CPU (or its analysis time on an idle machine):

- One 16-row read of the extracted macro through fm_ctrl at tt, 1.8 V, 27 C, with its settle and start
  check: 381 s with `set xtrtol=7` (2527 time points) and 628 s with XSPICE's own trtol of 1 (5443 time
  points; two runs of the same deck side by side on an idle machine, 2026-12-23 04:14; both read the map of
  `make typical`). The aim is 110 s (D8): unmet (signoff/pending, read-cost).
- In corners (trtol 1, a loaded machine): the scan 1697 to 1804 s, a read at an extreme 628 to 740 s, and
  1256 s at fs, 1.62 V, 0 C. A scan pass has about 230 time points a row, a read at 1.8 V about 90 and at
  0 C about 240.
- A cold start was Newton-bound, not time-bound: optran's 2 s steps at ss_cold, 1.62 V, 0 C failed and were
  cut (25157 iterations for the start); at most 0.5 s a step it took 2501, and the CI read deck of that
  condition ran in 308 s against 766 s (fs: the start 91 s of CPU; side by side, 2026-12-23).
- The longest CI job is a flips run (a scan and four reads). In the CI run of 2026-12-23 10:30 the runs
  that read at every extreme (tt, sf sample 2) took 2199 to 2229 s of CPU: scans of 1027 to 1048 s and
  reads of 264 to 320 s. CI took 64 min 27 s; the runs that stopped at a start or wait check ended
  sooner, and a run in which every check holds needs two waves of such jobs on 8 cores, about 75 minutes
  by these figures. The bound is 100 minutes, the aim 30 (signoff/pending, ci-time).
