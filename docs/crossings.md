# Block benches at the crossing corners

Run 2026-12-23 on commit cc91df6, schematic netlists, outside CI: 02:46-03:07 UTC with the configuration now committed as signoff/crossings/crossings.toml (`make crossings`; the same figures as a first run with the lock included, 02:22-02:45). The header rows come from a copy of benches/header.sp with the VDDRB port and its load, which the committed deck now has (02:43); the committed deck was not rerun at the crossings.

## Corners

The signoff corners pair 0 C with 1.62 V (ss_cold) and 70 C with 1.98 V (ff_hot). The crossings pair each temperature
with the other supply, and set res/cap against the nfet, which makes 20 of the DAC's 23 switches. Only fm_dac has
resistors or capacitors from the kit.

| corner | process | VDD | temp | res/cap | why |
|---|---|---|---|---|---|
| ss_1v98_0c | ss | 1.98 V | 0 C | low | slow and cold at the high supply; low res gives the largest reference current and switch-to-string ratio |
| ff_1v62_70c | ff | 1.62 V | 70 C | high | fast and hot at the low supply: most leakage against the weakest drive; high res/cap gives the slowest DAC RC |
| sf_1v98_0c | sf | 1.98 V | 0 C | low | slow nfet (latch pull-down, DAC switches) with fast pfet (headers, precharge), cold crossing |
| sf_1v62_70c | sf | 1.62 V | 70 C | low | the same skew, hot crossing; slow DAC switches on the low string |
| fs_1v98_0c | fs | 1.98 V | 0 C | high | fast nfet with slow pfet, cold crossing (the slowest dividers) |
| fs_1v62_70c | fs | 1.62 V | 70 C | high | the same skew, hot crossing |

## Figures

Rows and limits are those of signoff/fleckmap.toml. Where a row has `samples = 2`, the value given is the worse of
samples 1 and 2. Where a bench prints two values under one name (the column's H and L cases), the value given is the
worse of the two.

| row | figure | limit | ss 1.98 V 0 C | ff 1.62 V 70 C | sf 1.98 V 0 C | sf 1.62 V 70 C | fs 1.98 V 0 C | fs 1.62 V 70 C |
|---|---|---|---|---|---|---|---|---|
| bitcell_point_shift | point_shift_mv | <= 2 mV | 1.0 | 1.4 | 1.0 | as sf 1.98 V 0 C | 0.9 | as fs 1.98 V 0 C |
| bitcell_kick | kick_mv | <= 1 mV | 0.4 | 0.5 | 0.5 | as sf 1.98 V 0 C | 0.5 | as fs 1.98 V 0 C |
| (no row) | point_mv | | +1.0 | -1.0 | +3.9 | | -4.1 | |
| (no row) | droop_mv | | 16.7 | 27.3 | 19.0 | | 23.8 | |
| header_droop * | droop_mv | <= 100 mV | 16.1 | 20.8 | 16.4 | 23.8 | 14.6 | 20.5 |
| header_off * | off_na | <= 6.25 nA | 0.0054 | 0.025 | 0.0052 | 0.027 | 0.0050 | 0.0048 |
| header_vddr_off * | vddr_off_mv | <= 10 mV | 0.0017 | 0.0076 | 0.0015 | 0.0070 | 0.015 | 0.0022 |
| header_vddr_rise * | vddr_rise_ns | <= 50 ns | 0.61 | 0.69 | 0.53 | 0.74 | 0.58 | 0.80 |
| header_core_drop * | on_core_mv | <= 5 mV | 0.51 | 0.61 | 0.51 | 0.69 | 0.46 | 0.60 |
| header_rwl_rise * | rwl_rise_ns | <= 10 ns | 0.42 | 0.53 | 0.37 | 0.62 | 0.38 | 0.59 |
| column_latch | latch_ns | <= 10 ns | 0.59 | 0.63 | 0.44 | 0.72 | 0.53 | 0.80 |
| column_hold | hold_ok | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| column_q_mid | q_mid | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| column_off | off_na | <= 2.5 nA | 0.0077 | 0.32 | 0.012 | 0.24 | 0.0086 | 0.020 |
| column_threshold | bl_threshold_pct | 40 to 60 % | 48.3 | 49.3 | 45.8 | 45.7 | 51.4 | 52.4 |
| dac_step_min | step_mv_min | >= 0.95 mV | 0.992 | 0.985 | 0.992 | 0.988 | 0.989 | 0.985 |
| dac_step_max | step_mv_max | <= 1.05 mV | 1.023 | 1.015 | 1.023 | 1.019 | 1.020 | 1.015 |
| dac_inl | inl_mv | <= 0.2 mV | 0.027 | 0.026 | 0.027 | 0.026 | 0.027 | 0.026 |
| dac_sk_rest | sk_mid_mv | -0.1 to 0.1 mV | -2e-18 | -4e-12 | -9e-18 | -4e-12 | -1e-18 | -1e-12 |
| dac_sk_off | sk_off_mv | <= 0.1 mV | 1.4e-7 | 6.7e-5 | 6.9e-7 | 6.8e-5 | 1.2e-7 | 2.2e-5 |
| dac_settle | settle_us | <= 10 us | 0.31 | 0.59 | 0.31 | 0.32 | 0.56 | 0.59 |
| dac_power_down | off_na | <= 20 nA | 5.6e-5 | 0.0096 | 1.9e-4 | 0.014 | 6.6e-5 | 0.0033 |
| dac_ref | ref_ua | <= 5 uA | 2.64 | 1.68 | 2.59 | 2.28 | 1.94 | 1.71 |
| dac_noise | noise_uv | <= 50 uV | 15.3 | 20.1 | 15.2 | 17.8 | 17.3 | 20.2 |
| dac_resistor_noise | noise_res_uv | >= 1 uV | 14.4 | 18.9 | 14.5 | 16.5 | 16.6 | 18.8 |

Every row that has a figure holds at every crossing. The column, DAC and bitcell rows hold on the project's own benches.

\* The header rows come from a copy of benches/header.sp that wired the VDDRB port (added with the kick
canceller) and loaded it with 30 fF; the deck at that commit stopped on the missing port. The committed deck now wires
VDDRB with 100 fF (16 MPD channels and the wire) and was not rerun at the crossings. The copy gives, at tt, ss_cold and
ff_hot: droop 18.2, 23.4 and 15.6 mV; VDDR rise 0.65, 0.83 and 0.54 ns; RWL rise 0.47, 0.73 and 0.32 ns.

## Notes

- fm_bitcell: benches/bitcell_point.py sets its own supply and temperature. It runs enrollment at 1.8 V and 27 C,
  then the four extremes, at the corner's process, so the crossing's VDD and temperature do not act. It was run once
  for each process. Its 1.98 V 0 C and 1.62 V 70 C extremes are the crossings. Shifts at 1.62/0, 1.62/70, 1.98/0
  and 1.98/70, in mV: ss -0.2, -1.0, +0.8, -0.4; ff -0.1, -1.4, +0.9, -0.5; sf -0.1, -1.0, +0.7, -0.5;
  fs -0.2, -0.8, +0.9, +0.1. The ladder resolves points to 0.1 mV. Each run took 2 to 9 min of ngspice CPU (fs was
  the slowest).
- fm_column: at ss and sf 1.98 V 0 C, the operating point of the main run and of some of the 16 threshold runs
  converged only by ngspice's transient fallback. The logs show "gmin stepping failed" and "source stepping failed", and
  signoff notes it. The same happens at ss_cold (31 such warnings) and not at tt. The crossings do not cause it. All
  the column's rows still hold there.
- fm_dac: the project's `samples = 2` matter for dac_inl. A run without mismatch prints an INL of 0.3 to 0.7 uV, and
  signoff fails it as a figure that seems to lack its unit's prefix. With the two samples, the INL is 26 to 27 uV.
- header_off, column_off and dac_power_down are the project's rows at ff_hot alone. Here they were held to the same
  limits at every crossing.
- Not covered: sf and fs at their aligned extremes (1.62 V 0 C, 1.98 V 70 C), and tt at a crossing.
