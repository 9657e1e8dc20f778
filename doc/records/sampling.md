# VREF under a sampling load

Written by `make sampling` (hokan/records.py) on 2026-12-25 from commit 94fed00-dirty, from the schematic unless a line says otherwise. Do not edit by hand.

VREF with its 10 pF load and a capacitor that is charged from VREF for 400 ns of every 1 us and emptied to ground for 400 ns (benches/sampling.sp), trim held at 32, extracted core, no mismatch. The quiet level is VREF before sampling starts, and every figure is in mV. The dip is the charge shared between 10 pF and the sampling capacitor when its switch closes.

| Corner | csample | droop_mv | sample_error_mv | before_mv | shift_mv |
|---|---|---|---|---|---|
| ff_hot | 0.5pF | 57.870 | 3.725 | 1.693 | 0.014 |
| ff_hot | 1pF | 108.905 | 6.806 | 3.095 | 0.055 |
| ff_hot | 2pF | 193.470 | 11.929 | 5.485 | 0.194 |
| ss_cold | 0.5pF | 57.646 | 3.101 | 1.675 | 0.020 |
| ss_cold | 1pF | 108.499 | 5.433 | 3.053 | 0.040 |
| ss_cold | 2pF | 192.366 | 9.002 | 5.237 | 0.004 |
| tt | 0.5pF | 57.121 | 2.891 | 2.183 | 0.064 |
| tt | 1pF | 107.616 | 5.255 | 3.956 | 0.204 |
| tt | 2pF | 191.123 | 9.161 | 6.883 | 0.573 |
