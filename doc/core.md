# Core

The core is a Brokaw pair of npn13G2 units with its ratio resistors, the curvature transistor Q6 and the OTA input pair. It is drawn by `layout/core.py`, extracted by Magic and simulated extracted in every bench of the macro. The regular parts (the HBT array and the rows of rppd units) are typed out by `scripts/gen_core_array.py`, and the layout script reads the same tables, so the drawn core follows any change of count.

## Operation

The OTA holds the two collector drops equal, so the collector current ratio is M = Rc1/Rc2 = 8 and dVBE = VT ln(N.M) = VT ln 32 stands across R1. The emitter string carries I = (1 + M).dVBE/R1, and the base node is

VB = VBE2 + I.(R2 + R3) - IB6.R3

The divider Rt/Rb from VREF sets VB, so VREF = VB.(1 + Rt/Rb) + IB.Rt, where IB is the base current of Q1 and Q2. Rt is 18.6 kohm, so that term is about 0.3 mV.

| Part | Units | Unit | Value | Reason |
|---|---|---|---|---|
| Q2 | 48 | npn13G2, Nx = 1 | | HBT share of the VREF spread near 2.7 mV |
| Q1 | 192 | npn13G2, Nx = 1 | N = 4 | |
| Q6 | 48 | npn13G2, Nx = 1 | | turns on near 0.5 V at 125 C |
| Rc2, Rc1 | 8, 64 | rppd 1u x 10u | 21 and 170 kohm | M = 8, ratio sigma 0.18 % |
| R1 | 48 | rppd 1u x 5u | 65 kohm | I1 = 1.36 uA at 27 C |
| R2, R3 | 1, 23 | rppd 1u x 5u | 1.4 and 31 kohm | X at 23/24 of the emitter node |
| R0 | 1 | rppd 10u x 3u | 85 ohm | size of the Q6 term |
| Rt, Rb | 7, 38 | rppd 1u x 10u | 18.6 and 101 kohm | VREF = 1.184 VB, 10 uA |

The values are nominal, and the reasons are design estimates. The HBT share of the spread came out at 2.97 mV, the hbt group of the record "Spread of VREF by device group" (`make spread`, schematic, commit 89bfcfa).

Every ratio resistor is a row of equal units, mirrored about the row's centre and ended by dummies, so each resistor's units share one centroid. The HBT array is 16 x 18 active units in a point-symmetric pattern with a ring of dummies. The OTA input pair is ten units a side in ABBA order with a dummy at each end.

## Curvature

With rppd the core current is PTAT, so the VBE curvature shows as a concave bow of about 1.2 mV. The collector-substrate leakage of the 192 Q1 units adds a rise of about 4 mV between 100 and 125 C, because the loop holds the collector drops equal and the leakage raises the effective M. The bow without Q6 is therefore S-shaped. The run that gave the 1.2 mV and the 4 mV is not recorded.

Q6's base sits on the foot node X of the emitter string and its emitter returns through R0. It stays off until I.R3 nears its own VBE, near 100 C, and then takes IB6 out of R3's current, which bends VB down at the hot end only. The kit's beta falls with temperature (dEG near -52 meV for one unit, beta bench at tt, schematic, commit 5ee82e8), so IB6 grows faster than Q6's collector current. Its collector is fed from VDD by a second NMOS follower whose gate is on VCORE, so the collector current never loads VREF, VCORE or the main follower. That current is 58.5 uA at 125 C in the model at tt (q6_collector_125c_ua of the model bench in the clean-clone CI run quoted in the README).

| Figure (tc bench, tt, extracted core) | With Q6 | Q6's base on its emitter |
|---|---|---|
| Box TC (ppm/C) | 9.17 | 26.50 |
| Bow, box less the least-squares line (ppm/C) | 7.89 | 26.14 |
| VREF at -40, 27 and 125 C (V) | 1.2308, 1.2316, 1.2308 | |

Run: the tc bench at tt in the clean-clone CI run quoted in the README (`signoff sim signoff/hokan.toml tc --corner tt --samples 0` runs it alone), extracted core and schematic blocks, calibrated code 32, gmin 1e-12. In that run the sweep with Q6's bases on their emitter found no operating point at tt (doc/failures.md), so that column is from the same bench in the clean-clone CI run of commit 3650c49, before the start-up kick got its diode; the figures with Q6 were the same in both runs. With gmin at 1e-11 the same bench gave 7.47 and 27.52 ppm/C (recorded with commit 5d5e46a): the solver's shunt then carried more than half of the modelled collector-substrate leakage at 100 C. The record "Collector-substrate leakage scaled" (`make leakage`) gives the box TC at tt with that leakage halved and tripled.

## Layout

The drawn core measures 172.5 x 307.6 um (53,064 um2). It passes the kit's DRC deck and matches the schematic in LVS (`signoff run signoff/core.toml`), and the project's own rule script (`make rules`) finds no LU.b or wide-metal spacing violation on it. All three checks passed in the clean-clone CI run quoted in the README.

Magic's extraction gives 3.17 pF of wiring in all (recorded with commit 18f704f), far above the 15 to 20 fF a net that the schematic estimates assumed. About 450 fF of it sits on each of C1 and C2. The extraction that gave the per-net figure is not recorded.

The core's own row (bench core_dc of `signoff/core.toml`) is the VREF at which the collectors balance with VREF forced. On the extracted core it is 1.2315 V at tt, 1.2359 V at ss_cold and 1.2353 V at ff_hot (clean-clone CI run quoted in the README).

![Core layout](core_layout.png)
