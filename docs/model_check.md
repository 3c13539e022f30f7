# Model against transistors over 8 seeds (R10)

`make model-check-8`: the model bench (benches/model.py) through `signoff sim` at tt, samples 1 to 8, all
at once; run of 2026-12-26 12:18 to 12:32 UTC, 666 to 798 s of ngspice CPU a sample. Each sample fits the
model to its own 208-cell Monte Carlo and point rows, with the offset law of those cells' M1-M4 threshold
draws. The model then runs the array of the sample's own seed: the kit's draws of the transistor scan's
deck through that law. The transistor scan at 1.8 V, 27 C uses the same deck, on the extracted array.
Beside it stands the mean of 64 drawn model arrays (seeds 1001 to 1064), the model's figure before.

| sample | offset law (mV) | model's array of the seed | transistor scan | weak_error_pp (limit 5) | cells whose mask differs | mean of 64 drawn arrays |
|---|---|---|---|---|---|---|
| 1 | -0.213 - 0.9982 dVT3 + 0.9967 dVT4 | 19.53 % | 19.53 % | 0.00 | 1 | 17.03 % |
| 2 | -0.210 - 0.9983 dVT3 + 0.9968 dVT4 | 22.27 % | 21.88 % | 0.40 | 3 | 16.77 % |
| 3 | -0.209 - 0.9976 dVT3 + 0.9966 dVT4 | 15.62 % | 14.45 % | 1.17 | 3 | 17.24 % |
| 4 | -0.209 - 0.9976 dVT3 + 0.9963 dVT4 | 16.41 % | 16.80 % | 0.39 | 1 | 17.82 % |
| 5 | -0.212 - 0.9986 dVT3 + 0.9965 dVT4 | 19.53 % | 20.31 % | 0.78 | 3 | 16.67 % |
| 6 | -0.212 - 0.9980 dVT3 + 0.9970 dVT4 | 18.36 % | 19.14 % | 0.78 | 4 | 16.06 % |
| 7 | -0.208 - 0.9974 dVT3 + 0.9967 dVT4 | 17.19 % | 17.58 % | 0.39 | 1 | 16.90 % |
| 8 | -0.215 - 0.9984 dVT3 + 0.9970 dVT4 | 10.94 % | 10.94 % | 0.00 | 2 | 15.99 % |

All 8 are inside 5 pp; the worst is 1.17 pp (sample 3), and the model's arrays average 0.10 pp below the
scans. The M1 and M2 terms are below 0.001 and left out of the column; the law's residual is 0.027 to
0.055 mV rms against offsets of 22.3 to 24.5 mV sigma. Cells whose mask differs: the law's point of each
cell (no noise) inside or outside +-5 mV against the scan's MASK (a scratch comparison of the run's
draws.txt and command.log). They are 18 cells in 2048, 9 of them masked outside +-5 mV and 9 unmasked
inside, and every one lies within 0.3 mV of +-5 mV except one at +5.61 mV (sample 6). So the scan's window is
+-5 mV to about 0.3 mV, and SK's 0.2 to 1.7 mV off its tap at the strobes (scan_sk_hold) does not widen it.

The mean of 64 drawn arrays misses two of these scans by more than 5 pp: 5.11 pp at sample 2 and 5.05
pp at sample 8. The scans spread by 2.4 pp (binomial at 18 %), and a model mean cannot follow one
array's draws (docs/failures.md, "model_agreement missed at tt sample 2").
