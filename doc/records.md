# corlap longer records

These records are too long for CI. Each is a make target, and its result is recorded here with the command, the commit and the date, failures included.

## 1. Model response at each corner

The model is fitted at each corner by the agree testbench, and its response from 100 Hz to 45 kHz is then run in Icarus and set against the design script's response of the capacitors as written (no extraction). The run was `make model-response` on commit daffc47, on 24 December 2026, with the OTA and `integ1_sc` extracted in the fit. It passed at every corner.

The table below gives the gain of VOUT sampled once a period, in dB.

| frequency (Hz) | design script | model, tt | model, slow | model, fast |
|---|---|---|---|---|
| 100.0 | 0.0001 | 0.0600 | 0.0547 | 0.0600 |
| 129.6 | 0.0000 | 0.0600 | 0.0546 | 0.0600 |
| 167.8 | -0.0001 | 0.0599 | 0.0546 | 0.0599 |
| 217.5 | -0.0002 | 0.0597 | 0.0544 | 0.0597 |
| 281.7 | -0.0005 | 0.0595 | 0.0542 | 0.0595 |
| 365.0 | -0.0009 | 0.0591 | 0.0537 | 0.0590 |
| 472.9 | -0.0016 | 0.0584 | 0.0530 | 0.0583 |
| 612.6 | -0.0027 | 0.0572 | 0.0518 | 0.0571 |
| 793.7 | -0.0047 | 0.0552 | 0.0498 | 0.0551 |
| 1028.3 | -0.0079 | 0.0519 | 0.0466 | 0.0519 |
| 1332.2 | -0.0131 | 0.0466 | 0.0413 | 0.0465 |
| 1725.9 | -0.0215 | 0.0380 | 0.0327 | 0.0380 |
| 2236.1 | -0.0344 | 0.0249 | 0.0196 | 0.0248 |
| 2897.0 | -0.0531 | 0.0058 | 0.0006 | 0.0058 |
| 3753.2 | -0.0765 | -0.0183 | -0.0235 | -0.0183 |
| 4862.5 | -0.0969 | -0.0397 | -0.0448 | -0.0398 |
| 6299.6 | -0.0919 | -0.0365 | -0.0414 | -0.0368 |
| 8161.5 | -0.0323 | 0.0193 | 0.0147 | 0.0181 |
| 10573.7 | -0.0465 | -0.0065 | -0.0102 | -0.0108 |
| 13698.9 | -1.2467 | -1.2378 | -1.2388 | -1.2494 |
| 17747.7 | -5.5593 | -5.5748 | -5.5737 | -5.5900 |
| 22993.2 | -11.5504 | -11.5646 | -11.5636 | -11.5777 |
| 29789.0 | -17.1205 | -17.1297 | -17.1292 | -17.1407 |
| 38593.4 | -21.3463 | -21.3524 | -21.3522 | -21.3623 |

The model lies 0.055 to 0.060 dB above the design script in the passband and within 0.03 dB of it beyond 13 kHz. The fit reads the capacitors of the extracted `integ1_sc`, whose wiring adds 2.5 % to the input branch (1.747 pF against 1.705 pF at tt), and that raises the passband. The agree testbench sets the model against the transistors at 5 kHz in the same runs: -0.0055, -0.0073 and -0.0013 dB at tt, slow and fast.

## 2. Calibration over 300 mismatch samples

`make calibration-300` fits the model at each of 300 mismatch samples at tt and runs its calibration by calsar. It was run on commit 8253df1 on 24 December 2026 (the fit as in the CI run of 51e416f). Of the 300 runs, 297 gave a residual, none over the 5 mV limit, and 3 failed.

| figure | value |
|---|---|
| samples with a residual | 297 of 300 |
| worst residual | 2.220 mV |
| mean and sigma | 0.629 mV, 0.476 mV |
| median, 90th and 99th percentiles | 0.552, 1.317 and 1.916 mV |
| samples over 2 mV | 3 |

Samples 31, 37 and 123 failed in the fit's comparator search, whose run at one level stopped on 'timestep too small' at the strobe. The search now takes such a run again with a 1 ns step ceiling, and the three samples were rerun by hand with it through `model/calmodel.py` (residuals 0.397, 1.260 and 0.347 mV). The slow and fast corners were not run over 300 samples, since each takes about two CPU-hours.
