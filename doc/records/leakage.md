# Collector-substrate leakage scaled

Written by `make leakage` (hokan/records.py) on 2026-12-25 from commit cb67d4f, from the schematic unless a line says otherwise. Do not edit by hand.

The tc bench at tt (calibrate at 27 C, hold the code, sweep -40 to 125 C) with every npn13G2 collector-substrate saturation current (ibcip and ibcnp of the kit's VBIC cards in sg13g2_hbt_mod.lib) multiplied by the scale, in a copy of the model file that the header names in place of the kit's. The kit's corners never move these parameters. Extracted core.

| Scale | tc_ppm | bow_ppm | tc_ppm_no_q6 | vref_27c | vref_100c | vref_125c |
|---|---|---|---|---|---|---|
| 1 | 9.1670 | 7.8860 | no value | 1.2316 | 1.2299 | 1.2308 |
| 0.5 | 19.6640 | 11.9540 | 10.5570 | 1.2316 | 1.2296 | 1.2276 |
| 3 | 62.9850 | 59.6690 | no value | 1.2316 | 1.2312 | 1.2435 |
