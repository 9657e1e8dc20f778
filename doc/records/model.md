# Model of the macro

Written by `make model-records` (hokan/modelbench.py) on 2026-12-25 from commit 94fed00-dirty. Every figure is from the model, fitted at tt from the schematic with the extracted core, unless a line says otherwise. Do not edit by hand.

## Fit

The model bench at tt: VREF of the model against the transistors' (calibrated code 32, -40 to 125 C) differs by at most 0.374 mV, at 125 C. Q6's term at VREF at 125 C is 4.750 mV (model).

## VREF spread after calibration

Model, 100000 draws with seed 1. Each core group is drawn with the sigma that the record "Spread of VREF by device group" measured on the schematic at tt. The offset of the input pair and the rest of the macro is trimmed, so it is replaced by the residual of the trim, spread evenly over half a step (0.1758 mV at the input) times the model's offset gain of 2.589.

| Source | sigma (mV) | Draw |
|---|---|---|
| hbt | 2.97 | normal |
| collector loads | 1.24 | normal |
| emitter string | 0.87 | normal |
| divider | 0.45 | normal |
| residual of the trim | 0.263 | even over +-0.455 mV |

Model: sigma 3.36 mV, 3 sigma 10.09 mV against the specification's 12 mV; 99.73 % of the draws lie from -10.09 to +10.14 mV about the mean. The spread is about the sample mean, as in the mismatch run.

## Offset and quantisation over every code

Model, at 27 C. The step at the OTA input is 0.3516 mV and the held collector difference at code 32 is -0.0269 mV (both fitted from the closed loop at tt). With the rounding unit the SAR ends on the code nearest to zero held difference, so each code in the table below trims one band of untrimmed input offsets, and the residual lies within +-0.1758 mV at the input, +-0.455 mV at VREF, for untrimmed offsets from -11.08 to +11.43 mV. Beyond them the end codes leave the excess in place. The last column is the model's VREF at that code with no untrimmed offset, which shows the trim's reach.

| Code | band from (mV) | band to (mV) | VREF, no untrimmed offset (mV) |
|---|---|---|---|
| 0 | +11.076 | above | 1260.912 |
| 1 | +10.725 | +11.076 | 1260.020 |
| 2 | +10.373 | +10.725 | 1259.127 |
| 3 | +10.021 | +10.373 | 1258.234 |
| 4 | +9.670 | +10.021 | 1257.340 |
| 5 | +9.318 | +9.670 | 1256.446 |
| 6 | +8.967 | +9.318 | 1255.551 |
| 7 | +8.615 | +8.967 | 1254.656 |
| 8 | +8.263 | +8.615 | 1253.760 |
| 9 | +7.912 | +8.263 | 1252.863 |
| 10 | +7.560 | +7.912 | 1251.966 |
| 11 | +7.208 | +7.560 | 1251.068 |
| 12 | +6.857 | +7.208 | 1250.170 |
| 13 | +6.505 | +6.857 | 1249.271 |
| 14 | +6.153 | +6.505 | 1248.372 |
| 15 | +5.802 | +6.153 | 1247.472 |
| 16 | +5.450 | +5.802 | 1246.572 |
| 17 | +5.099 | +5.450 | 1245.671 |
| 18 | +4.747 | +5.099 | 1244.769 |
| 19 | +4.395 | +4.747 | 1243.867 |
| 20 | +4.044 | +4.395 | 1242.964 |
| 21 | +3.692 | +4.044 | 1242.060 |
| 22 | +3.340 | +3.692 | 1241.156 |
| 23 | +2.989 | +3.340 | 1240.252 |
| 24 | +2.637 | +2.989 | 1239.347 |
| 25 | +2.286 | +2.637 | 1238.441 |
| 26 | +1.934 | +2.286 | 1237.534 |
| 27 | +1.582 | +1.934 | 1236.627 |
| 28 | +1.231 | +1.582 | 1235.720 |
| 29 | +0.879 | +1.231 | 1234.811 |
| 30 | +0.527 | +0.879 | 1233.903 |
| 31 | +0.176 | +0.527 | 1232.993 |
| 32 | -0.176 | +0.176 | 1232.083 |
| 33 | -0.527 | -0.176 | 1231.172 |
| 34 | -0.879 | -0.527 | 1230.261 |
| 35 | -1.231 | -0.879 | 1229.349 |
| 36 | -1.582 | -1.231 | 1228.436 |
| 37 | -1.934 | -1.582 | 1227.523 |
| 38 | -2.286 | -1.934 | 1226.609 |
| 39 | -2.637 | -2.286 | 1225.694 |
| 40 | -2.989 | -2.637 | 1224.779 |
| 41 | -3.340 | -2.989 | 1223.863 |
| 42 | -3.692 | -3.340 | 1222.947 |
| 43 | -4.044 | -3.692 | 1222.029 |
| 44 | -4.395 | -4.044 | 1221.112 |
| 45 | -4.747 | -4.395 | 1220.193 |
| 46 | -5.099 | -4.747 | 1219.274 |
| 47 | -5.450 | -5.099 | 1218.354 |
| 48 | -5.802 | -5.450 | 1217.433 |
| 49 | -6.153 | -5.802 | 1216.512 |
| 50 | -6.505 | -6.153 | 1215.590 |
| 51 | -6.857 | -6.505 | 1214.667 |
| 52 | -7.208 | -6.857 | 1213.744 |
| 53 | -7.560 | -7.208 | 1212.820 |
| 54 | -7.912 | -7.560 | 1211.895 |
| 55 | -8.263 | -7.912 | 1210.970 |
| 56 | -8.615 | -8.263 | 1210.044 |
| 57 | -8.967 | -8.615 | 1209.117 |
| 58 | -9.318 | -8.967 | 1208.189 |
| 59 | -9.670 | -9.318 | 1207.261 |
| 60 | -10.021 | -9.670 | 1206.332 |
| 61 | -10.373 | -10.021 | 1205.402 |
| 62 | -10.725 | -10.373 | 1204.471 |
| 63 | below | -10.725 | 1203.540 |

## Output noise

Estimate from .noise of the closed loop at code 32 at tt (benches/noise.sp, extracted core), because ngspice has no periodic noise analysis. The model integrates the squared density by trapezoids.

| Frequency (Hz) | density (uV/rtHz) |
|---|---|
| 0.1 | 55.910 |
| 0.316 | 31.068 |
| 1 | 17.294 |
| 3.16 | 9.643 |
| 10 | 5.387 |

Model: 37.202 uV rms from 0.1 to 10 Hz. The noise bench printed 37.160 uV for the same band.

