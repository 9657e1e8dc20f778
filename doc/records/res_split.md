# Resistor types at opposite corners

Written by `make res-split` (hokan/records.py) on 2026-12-25 from commit cb67d4f, from the schematic unless a line says otherwise. Do not edit by hand.

The power-up bench (10 us ramp, calibration, 10 pF) with the tt corner's MOS, HBT and capacitor models and the resistor corner line of the header replaced by `.param rsh_rhigh=... rsh_rppd=...` and the kit's resistors_mod.lib, so that rhigh and rppd sit at opposite ends of their corner ranges (rhigh 1020 to 1700, rppd 234 to 286 ohm/sq). Extracted core.

| Temperature, VDD | rhigh and rppd (ohm/sq) | vref_v | vce_max_v | code | ready_us | idd_ua |
|---|---|---|---|---|---|---|
| -40 C, 3.0 V | 1360 and 260 (kit typical) | 1.2308 | 1.0713 | 32 | 42 | 44.378 |
| -40 C, 3.0 V | 1700 and 234 | 1.233 | 1.0366 | 32 | 47.202 | 36.682 |
| -40 C, 3.0 V | 1020 and 286 | 1.2287 | 1.1269 | 32 | 38.028 | 60.376 |
| 125 C, 3.6 V | 1360 and 260 (kit typical) | 1.23 | 1.1351 | 33 | 34.327 | 155.69 |
| 125 C, 3.6 V | 1700 and 234 | 1.2339 | 1.0464 | 33 | 36.367 | 133.74 |
| 125 C, 3.6 V | 1020 and 286 | 1.2272 | 1.2732 | 32 | 36.283 | 201.25 |
