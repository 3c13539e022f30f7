# Model against transistors over 8 seeds (R10)

`make model-check-8`: the model bench (benches/model.py) through `signoff sim` at tt, samples 1 to 8,
four at a time; run of 2026-12-24 03:29 to 04:04 UTC, 908 to 919 s of ngspice CPU a sample (samples 1
to 4). Each sample fits the model to its own 208-cell Monte Carlo and point rows. It then runs 64 model
arrays, seeds 1001 to 1064. The transistor scan at 1.8 V, 27 C uses the sample's own seed and the extracted
array.

| sample | Monte Carlo mean / sigma at SK | model weak at +-5 mV | transistor scan weak | weak_error_pp (limit 5) |
|---|---|---|---|---|
| 1 | +0.889 / 23.341 mV | 17.03 % | 17.19 % | 0.16 |
| 2 | -1.267 / 23.330 mV | 16.77 % | 16.41 % | 0.36 |
| 3 | -0.299 / 22.810 mV | 17.24 % | 19.92 % | 2.68 |
| 4 | +0.313 / 22.280 mV | 17.82 % | 17.58 % | 0.24 |
| 5 | +0.660 / 23.907 mV | 16.67 % | 21.48 % | 4.81 |
| 6 | -0.935 / 24.528 mV | 16.06 % | 16.41 % | 0.35 |
| 7 | -0.431 / 23.301 mV | 16.90 % | 16.41 % | 0.49 |
| 8 | +2.579 / 24.546 mV | 15.99 % | 18.36 % | 2.37 |

All 8 are inside 5 pp; the worst is 4.81 pp (sample 5). Over the 8 seeds the scans average 17.97 % and
the model 16.81 %. A 256-bit scan spreads by 2.4 pp (binomial at 18 %), so the mean of 8 has a standard
error of 0.85 pp, and the 1.2 pp gap is 1.4 of those: the model may read a little low, but these runs
cannot say so. The scan sees two things that the model leaves out. First, SK stands 0.2 to 1.5 mV off its
tap at the strobes (scan_sk_hold, pending). Second, the fit takes sigma from 208 cells, which is good to
about 5 %.
