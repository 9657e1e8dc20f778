# Temperature coefficient over mismatch

Written by `make tc-mismatch` (hokan/records.py) on 2026-12-26 from commit cb67d4f, from the schematic unless a line says otherwise. Do not edit by hand.

The tc bench (calibrate at 27 C, hold the code, sweep -40 to 125 C in 1 C steps) over the mismatch samples at tt, with the extracted core.

26 of 30 samples gave a value; box TC 5.80 to 25.74 ppm/C, 0 above the specification's 40 ppm/C.

| Seed | tc_ppm | bow_ppm | code | VREF at 27 C (V) |
|---|---|---|---|---|
| 1 | 25.74 | 10.18 | 32 | 1.22249 |
| 2 | 11.63 | 7.00 | 35 | 1.23546 |
| 3 | 8.40 | 7.87 | 33 | 1.23187 |
| 4 | no value | | | |
| 5 | 15.65 | 7.70 | 31 | 1.23815 |
| 6 | no value | | | |
| 7 | no value | | | |
| 8 | no value | | | |
| 9 | 9.35 | 7.83 | 35 | 1.23027 |
| 10 | 9.03 | 7.33 | 31 | 1.23525 |
| 11 | 5.80 | 7.35 | 34 | 1.23319 |
| 12 | 6.79 | 6.99 | 34 | 1.23393 |
| 13 | 9.41 | 7.22 | 33 | 1.23504 |
| 14 | 12.13 | 8.27 | 35 | 1.22972 |
| 15 | 20.09 | 9.18 | 31 | 1.22635 |
| 16 | 7.77 | 7.91 | 31 | 1.23152 |
| 17 | 6.80 | 7.17 | 30 | 1.23281 |
| 18 | 12.84 | 8.91 | 31 | 1.22937 |
| 19 | 12.33 | 8.33 | 33 | 1.22869 |
| 20 | 6.26 | 7.45 | 35 | 1.23349 |
| 21 | 13.07 | 8.68 | 33 | 1.22929 |
| 22 | 8.93 | 8.30 | 29 | 1.23112 |
| 23 | 7.51 | 7.38 | 35 | 1.23241 |
| 24 | 14.03 | 9.08 | 36 | 1.22947 |
| 25 | 10.31 | 6.71 | 34 | 1.23573 |
| 26 | 7.27 | 7.39 | 29 | 1.23321 |
| 27 | 6.63 | 7.77 | 34 | 1.23261 |
| 28 | 8.07 | 7.20 | 33 | 1.23541 |
| 29 | 13.43 | 8.58 | 33 | 1.22839 |
| 30 | 7.71 | 6.90 | 34 | 1.23441 |
