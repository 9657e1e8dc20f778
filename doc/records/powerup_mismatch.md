# Power-up over mismatch

Written by `make powerup-mismatch` (hokan/records.py) on 2026-12-26 from commit cb67d4f, from the schematic unless a line says otherwise. Do not edit by hand.

The power-up bench (10 us ramp with VDDD up first, calibration, 10 pF) over the 30 fixed-seed mismatch samples at tt, extracted core.

| Figure | least | greatest | mean | sigma | samples without a value |
|---|---|---|---|---|---|
| ready_us (us) | 37.57 | 40.54 | 38.88 | 0.796 | 0 |
| idd_ua (uA) | 57.36 | 62.62 | 59.39 | 1.36 | 0 |
| vref_mv (mV) | 1227 | 1237 | 1231 | 2.54 | 0 |
| glitch_mv (mV) | 1.245 | 5.141 | 2.461 | 1.09 | 0 |
| code | 28 | 37 | 32.17 | 2.28 | 0 |
