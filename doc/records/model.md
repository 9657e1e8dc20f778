# Model of the macro

Written by `make model-records` (hokan/modelbench.py) on 2026-12-25 from commit 707c8f8. Every figure is from the model, fitted at tt from the schematic with the extracted core, unless a line says otherwise. Do not edit by hand.

## Fit

The model bench at tt: VREF of the model against the transistors' (calibrated code 32, -40 to 125 C) differs by at most 0.193 mV, at 125 C. Q6's term at VREF at 125 C is 4.704 mV (model).

## VREF spread after calibration

Model, 100000 draws with seed 1. Each core group is drawn with the sigma that the record "Spread of VREF by device group" (commit 707c8f8) measured on the schematic at tt. The offset of the input pair and the rest of the macro is trimmed, so it is replaced by the residual of the trim, spread evenly over half a step (0.1751 mV at the input) times the model's offset gain of 2.591.

| Source | sigma (mV) | Draw |
|---|---|---|
| hbt | 2.97 | normal |
| collector loads | 1.24 | normal |
| emitter string | 0.87 | normal |
| divider | 0.45 | normal |
| residual of the trim | 0.262 | even over +-0.454 mV |

Model: sigma 3.36 mV, 3 sigma 10.09 mV against the specification's 12 mV; 99.73 % of the draws lie from -10.09 to +10.14 mV about the mean. The spread is about the sample mean, as in the mismatch run.

## Offset and quantisation over every code

Model, at 27 C. The step at the OTA input is 0.3503 mV and the held collector difference at code 32 is -0.0396 mV (both fitted from the closed loop at tt). With the rounding unit the SAR ends on the code nearest to zero held difference, so each code in the table below trims one band of untrimmed input offsets, and the residual lies within +-0.1751 mV at the input, +-0.454 mV at VREF, for untrimmed offsets from -11.03 to +11.38 mV. Beyond them the end codes leave the excess in place. The last column is the model's VREF at that code with no untrimmed offset, which shows the trim's reach.

| Code | band from (mV) | band to (mV) | VREF, no untrimmed offset (mV) |
|---|---|---|---|
| 0 | +11.034 | above | 1260.322 |
| 1 | +10.684 | +11.034 | 1259.433 |
| 2 | +10.334 | +10.684 | 1258.543 |
| 3 | +9.984 | +10.334 | 1257.653 |
| 4 | +9.633 | +9.984 | 1256.762 |
| 5 | +9.283 | +9.633 | 1255.871 |
| 6 | +8.933 | +9.283 | 1254.979 |
| 7 | +8.582 | +8.933 | 1254.086 |
| 8 | +8.232 | +8.582 | 1253.193 |
| 9 | +7.882 | +8.232 | 1252.300 |
| 10 | +7.531 | +7.882 | 1251.406 |
| 11 | +7.181 | +7.531 | 1250.511 |
| 12 | +6.831 | +7.181 | 1249.616 |
| 13 | +6.481 | +6.831 | 1248.720 |
| 14 | +6.130 | +6.481 | 1247.823 |
| 15 | +5.780 | +6.130 | 1246.926 |
| 16 | +5.430 | +5.780 | 1246.029 |
| 17 | +5.079 | +5.430 | 1245.131 |
| 18 | +4.729 | +5.079 | 1244.232 |
| 19 | +4.379 | +4.729 | 1243.333 |
| 20 | +4.028 | +4.379 | 1242.433 |
| 21 | +3.678 | +4.028 | 1241.532 |
| 22 | +3.328 | +3.678 | 1240.631 |
| 23 | +2.978 | +3.328 | 1239.730 |
| 24 | +2.627 | +2.978 | 1238.828 |
| 25 | +2.277 | +2.627 | 1237.925 |
| 26 | +1.927 | +2.277 | 1237.021 |
| 27 | +1.576 | +1.927 | 1236.117 |
| 28 | +1.226 | +1.576 | 1235.213 |
| 29 | +0.876 | +1.226 | 1234.307 |
| 30 | +0.525 | +0.876 | 1233.401 |
| 31 | +0.175 | +0.525 | 1232.495 |
| 32 | -0.175 | +0.175 | 1231.588 |
| 33 | -0.525 | -0.175 | 1230.680 |
| 34 | -0.876 | -0.525 | 1229.772 |
| 35 | -1.226 | -0.876 | 1228.862 |
| 36 | -1.576 | -1.226 | 1227.953 |
| 37 | -1.927 | -1.576 | 1227.043 |
| 38 | -2.277 | -1.927 | 1226.132 |
| 39 | -2.627 | -2.277 | 1225.220 |
| 40 | -2.978 | -2.627 | 1224.308 |
| 41 | -3.328 | -2.978 | 1223.395 |
| 42 | -3.678 | -3.328 | 1222.481 |
| 43 | -4.028 | -3.678 | 1221.567 |
| 44 | -4.379 | -4.028 | 1220.652 |
| 45 | -4.729 | -4.379 | 1219.737 |
| 46 | -5.079 | -4.729 | 1218.820 |
| 47 | -5.430 | -5.079 | 1217.904 |
| 48 | -5.780 | -5.430 | 1216.986 |
| 49 | -6.130 | -5.780 | 1216.068 |
| 50 | -6.481 | -6.130 | 1215.149 |
| 51 | -6.831 | -6.481 | 1214.229 |
| 52 | -7.181 | -6.831 | 1213.309 |
| 53 | -7.531 | -7.181 | 1212.388 |
| 54 | -7.882 | -7.531 | 1211.466 |
| 55 | -8.232 | -7.882 | 1210.544 |
| 56 | -8.582 | -8.232 | 1209.620 |
| 57 | -8.933 | -8.582 | 1208.697 |
| 58 | -9.283 | -8.933 | 1207.772 |
| 59 | -9.633 | -9.283 | 1206.847 |
| 60 | -9.984 | -9.633 | 1205.921 |
| 61 | -10.334 | -9.984 | 1204.994 |
| 62 | -10.684 | -10.334 | 1204.067 |
| 63 | below | -10.684 | 1203.138 |

## Output noise

Estimate from .noise of the closed loop at code 32 at tt (benches/noise.sp, extracted core), because ngspice has no periodic noise analysis. The model integrates the squared density by trapezoids.

| Frequency (Hz) | density (uV/rtHz) |
|---|---|
| 0.1 | 25.746 |
| 0.316 | 13.678 |
| 1 | 7.296 |
| 3.16 | 3.910 |
| 10 | 2.113 |

Model: 15.783 uV rms from 0.1 to 10 Hz. The noise bench printed 15.763 uV for the same band.

