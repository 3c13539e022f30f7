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

@RESULTS@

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

@COST@
