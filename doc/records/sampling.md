# VREF under a sampling load

Written by `make sampling` (hokan/records.py) on 2026-12-25 from commit 3650c49-dirty, from the schematic unless a line says otherwise. Do not edit by hand.

VREF with its 10 pF load and a capacitor that is charged from VREF for 400 ns of every 1 us and emptied to ground for 400 ns (benches/sampling.sp), trim held at 32, extracted core, no mismatch. The quiet level is VREF before sampling starts, and every figure is in mV. The dip is the charge shared between 10 pF and the sampling capacitor when its switch closes.

| Corner | csample | droop_mv | sample_error_mv | before_mv | shift_mv |
|---|---|---|---|---|---|
| ff_hot | 0.5pF | 58.606 | 4.897 | 0.843 | 0.012 |
| ff_hot | 1pF | 110.175 | 8.927 | 1.543 | 0.046 |
| ff_hot | 2pF | 195.478 | 15.566 | 2.781 | 0.167 |
| ss_cold | 0.5pF | 57.147 | 2.711 | 2.218 | 0.050 |
| ss_cold | 1pF | 107.687 | 4.873 | 3.983 | 0.172 |
| ss_cold | 2pF | 191.104 | 8.344 | 6.814 | 0.459 |
| tt | 0.5pF | 57.100 | 3.032 | 2.213 | 0.066 |
| tt | 1pF | 107.586 | 5.511 | 3.995 | 0.212 |
| tt | 2pF | 191.082 | 9.585 | 6.922 | 0.598 |
