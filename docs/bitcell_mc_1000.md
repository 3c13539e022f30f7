# Bitcell Monte Carlo, 1040 cells a sample (R4)

`make bitcell-mc-1000`: benches/bitcell_mc.py with BITCELL_MC_ROWS=65 through `signoff sim` at tt
(1.8 V, 27 C), samples 1 and 2 (rows seeded 100 to 164 and 200 to 264), schematic cells; run of
2026-12-24 03:16 to 03:26 UTC, 151 s of ngspice CPU a sample. CI runs the same bench on 208 cells a sample.

| sample | cells | offset sigma at SK | offset mean at SK | mean / sigma | standard error of the mean |
|---|---|---|---|---|---|
| 1 | 1040 | 23.723 mV | -0.535 mV | -0.0226 | 0.031 sigma |
| 2 | 1040 | 24.282 mV | -0.895 mV | -0.0369 | 0.031 sigma |
| both | 2080 | | -0.715 mV | -0.030 | 0.022 sigma |

bitcell_offset_mean (within +-0.03 sigma) holds in sample 1 and misses in sample 2, and both are within
1.2 standard errors of zero. 2080 cells give -0.030 +- 0.022 sigma, so they cannot show whether the cell's
mean lies inside +-0.03 sigma. Showing that would take about 10,000 cells and a known-good mismatch-free
point. The mismatch-free switched point is -0.10 mV at SK at tt (bitcell_point), 0.004 sigma.

The same runs: bitcell_gmin 0.0045 and 0.0013 % (limit 1 %). The variance shares on the first 6 rows
(bitcell_mc's own check) are M1/M2 below 0.00002 % and M3/M4 96 to 107 % (pending cell-mechanism).
