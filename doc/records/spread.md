# Spread of VREF by device group

Written by `make spread` (hokan/records.py) on 2026-12-25 from commit 707c8f8, from the schematic unless a line says otherwise. Do not edit by hand.

VREF at trim code 32 (no calibration), DC operating point at tt, 30 fixed seeds, mismatch of one device group at a time.

| Group | sigma (mV) | least (mV) | greatest (mV) | samples without a value |
|---|---|---|---|---|
| hbt | 2.97 | 1224.0 | 1236.4 | 0 |
| collector loads | 1.24 | 1229.0 | 1234.2 | 0 |
| emitter string | 0.87 | 1228.9 | 1232.8 | 0 |
| divider | 0.45 | 1230.4 | 1232.3 | 0 |
| input pair | 1.68 | 1228.5 | 1235.7 | 0 |
| rest of the macro | 1.53 | 1228.1 | 1233.7 | 0 |
| every device | 15.17 | 1223.3 | 1311.2 | 0 |

The root sum of squares of the core's groups (hbt, collector loads, emitter string, divider) is 3.37 mV. The offset of the input pair and of the rest of the macro is trimmed away by the calibration, so the calibrated spread is judged by the vref_spread row of the whole power-up.
