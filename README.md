# fleckmap

fleckmap is a 256-bit chip-identity macro (a physical unclonable function) for a low-power SoC on
SKY130. It is read like a 16 x 16 ROM, but each bit comes from transistor mismatch in a 4T subthreshold
voltage divider instead of a fuse. The dividers stay powered while the macro is enabled; a row read powers
only that row's output inverters and read path. A resistor-string skew DAC shifts every divider by -5, 0
and +5 mV in a margin scan, run once in production test, so that the controller marks the weak bits as
public helper data (MASK). The binding specification is the fleckmap specification (shared project
documents); the limits are in signoff/fleckmap.limits.toml, an equal copy of the project's lock.

Status: first cut. Every block is a first-cut transistor circuit, read through its SystemVerilog
controller in ngspice; the figures below are what the runs named beside them measured. What is not met or
not built yet is listed in signoff/pending, which `make check` prints.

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
 |                               |   16 x fm_header --VDDC[r] VDDR[r] RWL[r]--> fm_array: 16 x 16 fm_bitcell
 |                               |   (pfet_01v8 headers, RWL driver)             | BL[15:0]
 |                               |  PRE_N STB                                    v
 |                               |------------------------------> 16 x fm_column (precharge + latch)
 |  DOUT[15:0] MASK[15:0] ROW    |<-------------------- Q[15:0] -----------------+
 |  VALID BUSY WAIT              |
 +-------------------------------+
```

| block | file | what it is |
|---|---|---|
| fm_bitcell | xschem/fm_bitcell.sch | the 4T divider (lvt devices, bodies and wells at their sources, isolated p-wells) on VDDC, a long-channel inverter on VDDR, an NMOS access device to BL; well-junction diodes |
| fm_header | xschem/fm_header.sch | pfet_01v8 core header (EN) and read header (SEL, VDDR discharged when off), RWL = SEL and RD |
| fm_column | xschem/fm_column.sch | bitline precharge and a master-slave latch clocked by STB |
| fm_dac | xschem/fm_dac.sch | 16 res_high_po segments of 1 mV, middle tap at VSS, one-hot TAP onto SK, DEN opens both reference ends |
| fm_row, fm_array, fm_macro | spice/ | the levels above, written by spice/gen_levels.py, with the architecture's estimated wire loads |
| fm_ctrl, fm_ctrl_cosim | rtl/ | read and margin-scan sequencer with a four-phase SETTLED handshake; the d_cosim wrapper (ports of at most 17 bits, the 20 MHz clock made in Icarus) |
| fleckmap | fleckmap/ | bit maps and their measures: ones fraction, Hamming distance, flips |

## Results

Figures of the schematic (no layout is drawn yet; every row marked "extracted" in the specification is
judged on the schematic with the architecture's estimated wire loads). Runs: **CI 1** is the first run of
.ci/run on a clean clone (2026-12-22, 15:36 UTC); **CI 3** the last (16:14 UTC; a second run was stopped after a change, and CI 3 ran beside `make corners`); `make` targets name
themselves. Mismatch rows are judged on signoff's samples 1 and 2 at tt (signoff runs samples at the
typical corner).

| row (limit) | figure | run | status |
|---|---|---|---|
| whole_circuit: all 256 bits latched through the controller in every read (256) | 256, 256 | CI 3, flips | met |
| weak_fraction at +-5 mV, tt (<= 30%) | 7.42%, 8.20% | CI 3, flips | met (the scan waits 20 ms, short of the cells' t_settle) |
| flip_rate of unmasked bits, worst extreme (<= 1%) | 25.7%, 26.4% (1.62 V, 70 C) | CI 3, flips | unmet (pending) |
| ones_fraction, 4 instances a sample, tt (40-60%) | 22.3 to 27.3% | CI 1, uniq | unmet (pending): the row power-up kick biases every cell one way |
| hamming_distance, tt (42-58%) | 35.4%, 37.7% | CI 1, uniq | unmet (pending) |
| read_time, ss_cold (<= 3 us) | no figure: 14 and 10 bits differ between the production and the late strobe (read_strobe_agreement) | CI 1, readtime | unmet (pending): the read path is too weak at 1.62 V, 0 C |
| power_down, ff_hot (<= 200 nA) | 71.0, 80.9 nA | CI 1, idle | met |
| read_current, tt (<= 150 uA) | 3.08, 3.03 uA | CI 1, current | met |
| wake_read, ss_cold: bits wrong 100 ms after EN (0) | 18, 21 | CI 1, wakeread | unmet (pending) |
| cell offset sigma at SK, tt (>= 20 mV) | 23.7, 24.9 mV | CI 1, bitcell_mc | met |
| cell offset mean / sigma, tt (+-0.03) | +0.062, -0.137 | CI 1, bitcell_mc | unmet (pending; 200 cells cannot resolve it) |
| gain from SK to the M1/M2 gate-tie offset | 369, 395 | CI 1, bitcell_mc | recorded (R2 expected 0.25-0.4: the bit is set by M3/M4) |
| mismatch-free point shift, worst extreme (<= 2 mV) | 15.5 mV tt, 4.9 ff_hot, 8.6 sf | CI 1, bitcell_point | unmet (pending) |
| row power-up kick at SK (<= 1 mV) | 13.0 tt, 9.4 ss_cold, 20.7 ff_hot, 14.0 fs | CI 1, bitcell_wake | unmet (pending) |
| t_wake, ss_cold (aim <= 100 ms) / t_settle, tt (aim <= 20 ms) | 3042 ms / 105.7 ms | CI 1, bitcell_wake | unmet (pending) |
| inverter crowbar, tt (about 3 uA) | 2.66 uA | CI 1, bitcell_wake | met |
| header droop, ss_cold (<= 100 mV) / header off, ff_hot | 23.3 mV / 0.035 nA | CI 1, header | met |
| column latch / threshold | 0.98 ns / 43.7-54.3% VDD | CI 1, column | met |
| DAC step / INL / settle | 0.989-1.019 mV / 0.027 mV / 0.57 us | CI 1, dac | met |
| one 16-row read at tt through fm_ctrl | 256 valid bits, 22.3% ones (seed 1) | make typical | see ones_fraction |
| the margin scan at tt (seed 1) | weak 7.42%, 256 valid bits, SK within 0.022 mV of its tap | make margin-scan (clean clone) | met |

At every corner, `make corners` (a clean clone, 2026-12-22 16:14 UTC, mismatch seed 1; the flips bench
at each corner's own enrollment):

| corner | weak_pct | flip_pct | unmasked flips | valid bits (min) |
|---|---|---|---|---|
| tt | 7.42 | 25.74 | 61 | 256 |
| ss_cold | 1.95 | 69.72 | 175 | 256 |
| ff_hot | 8.98 | 5.58 | 13 | 256 |
| sf | 2.73 | 8.43 | 21 | 256 |
| fs | 0.78 | 57.87 | 147 | 256 |

The controller passes its Icarus benches (tests/test_ctrl_handshake.py: read, scan, SETTLED stuck high)
and the co-simulation smoke test (tests/test_cosim_smoke.py). Not built yet (signoff/pending): the model,
the controller's bench around the model, its reset test and flow, the layout, the four planted faults and
the datasheet.

## Two commands

On a fresh machine of this kind (Debian, with the tools below), from the project's root:

    make typical     # the main job: all 16 rows at tt through the controller; prints the map and ones_pct
    make check       # the tests: build from source, pytest, `signoff run` on every configuration in
                     # signoff/, then signoff/pending

`make check` is what CI runs (.ci/run installs pytest first and works with an empty HOME). Other targets:
`make corners` (the flips bench at every corner, a table of flips against enrollment), `make array-mc
SEED=N` (one mismatch instance), `make margin-scan` (the scan at tt: mask and weak fraction), `make
netlist`, `make rtl`, `make models`, `make levels-check`. `make layout`, `make model-check` and `make
datasheet` are not built yet and fail saying so.

## Tools

The project needs, on PATH: `signoff` (the project's sign-off command; `signoff help`), ngspice 45 with
XSPICE and d_cosim, Icarus Verilog 13 (iverilog, vvp, with the ngspice shim), xschem, yosys, python3
(3.11, with pytest), make; and the SKY130 kit at $PDK_ROOT/sky130A. The last line of `signoff run` is the
verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending; that is the state of this first cut.

## Simulation cost

Measured in CI 1 (one thread an ngspice run, 8 cores shared by the whole check):

- One 16-row read of fm_macro through fm_ctrl at tt: 216 to 324 s of ngspice CPU (the uniq bench's eight
  reads); 202 s in `make typical` on a quieter machine. The architecture's budget is 1 minute: missed.
- At ss_cold: 226 and 238 s (wakeread's settled reads), 299 and 300 s (readtime's production strobe).
- The scan at tt (three settles with the clock stopped and 48 rows): 862 s.
- CI's total: 33 min 1 s in CI 1; 48 min 58 s in CI 3, which shared the 8 cores with `make corners` for .ci/run (CI 1: 33 min 1 s, of which `signoff run` 32 min); the issue's bound
  is 100 minutes, the specification's aim 30.
