# hokan-ref

hokan-ref is a 1.2 V class bandgap reference hard macro for the reference input of a sensor ADC on IHP SG13G2. It runs from 3.0 to 3.6 V on sg13_hv MOS and npn13G2 HBTs, drives 10 pF, and trims its own error amplifier at power-up with a 6-bit SAR written in SystemVerilog. The core is a Brokaw pair of unit HBTs with every ratio resistor in rppd. Its curvature term is the base current of Q6, a 48-unit transistor whose base sits on the foot node of the emitter string: Q6 turns on toward the hot end and takes its base current out of R3's current, and since the fitted dEG of npn13G2 is negative (beta falls as it heats) the term grows faster than Q6's collector current. The core is drawn by a klayout.db script, and every bench of the macro simulates it extracted.

```
 VDD --+----------------------------+-------------------------+
       |                            |                         |
   +---+---+ VCORE +----------------+---------+ C1,C2 +-------+-----+ GATE +-----------+
   |  iso  +------>| core (drawn): Q1 192 u,   +------>|  ota        +----->| follower  +--> VREF (10 pF)
   +---+---+       | Q2 48 u, Q6 48 u, rppd     |       |  + trimdac  |      | + Q6 feed |
       | bias      | rows, pair M1 M2, Rt/Rb    |<--D1--+  (lv->hv)   |      +--+-----+--+
   +---+-----+     +----------------------------+       +--+-------+--+   VLREF |  Q6C |
   | startup +--kick into D1, POK                          |OUT    ^ code, hold, short, preset
   +---------+------------------------------------> latch <+-------+---- VLREF
                      lclk (clock gate in the SAR) -->|  cmp, pokl (hv->lv)
                                                         v
                               VDDD, CLK, RST_N --> sar (SystemVerilog, d_cosim) --> CODE[5:0], DONE
```

## Ports

| Port | Dir | Domain | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VSS | ground | | ground and substrate |
| VDDD | supply | 1.08 to 1.32 V | digital supply |
| CLK | in | VDDD | 1 MHz clock |
| RST_N | in | VDDD | reset, low active |
| VREF | out | analog | reference, 10 pF load |
| CODE[5:0] | out | VDDD | final trim code |
| DONE | out | VDDD | calibration finished, loop closed |

## Results

The macro's datasheet is `doc/datasheet.md`. Every figure below is from one whole run of `.ci/run` on a clean clone of commit 6dd2435 (run A of the datasheet), that is `signoff run` on `signoff/core.toml`, `signoff/crossings.toml` and `signoff/hokan.toml`. Every bench of the macro simulates the extracted core (Magic's netlist with self-heating off and the all-VSS dummies left out), with the other blocks as schematic. The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, passives and HBT wcs) and ff_hot (3.6 V, 125 C, bcs). The mismatch column is over 30 fixed-seed samples at tt.

| Figure | Specification | tt | ss_cold | ff_hot | Mismatch at tt |
|---|---|---|---|---|---|
| VREF after calibration, 10 us ramp (V) | 1.10 to 1.30 | 1.2321 | 1.2361 | 1.2274 | sigma 2.54 mV (at most 4) |
| Box TC, -40 to 125 C (ppm/C) | at most 40, 15 stretch | 7.47 | 15.34 | 13.44 | |
| Bow with Q6, box less its line (ppm/C) | printed | 7.33 | 7.47 | 11.17 | |
| Box TC with Q6's base on its emitter (ppm/C) | printed | 27.58 | no value | no value | |
| Residual OTA input offset (mV) | at most 0.5 | 0.027 | 0.002 | 0.100 | 0.003 to 0.274 |
| Trim step at the OTA input (mV) | 0.28 to 0.40 (design) | 0.352 | 0.368 | 0.308 | |
| Known offset of +2 and -2 mV, code error (codes) | at most 1 (design) | 0, 1 | 0, 0 | 0, 0 | |
| Ready time from VDD at 3.0 V, 10 us ramp (us) | at most 100 | 38.4 | 60.5 | 35.7 | 38.4 to 40.8 |
| Hand-back disturbance of VREF (mV) | at most 50 (design) | 0.78 | 0.84 | 1.00 | 0.76 to 13.5 |
| Supply current (uA) | at most 70 at tt | 54.2 | 31.8 | 205.8 | 51.4 to 56.3 |
| PSRR at 1 kHz (dB) | at least 55 | 80.2 | 73.4 | 84.2 | |
| Least phase margin, main and trim DAC loops (deg) | at least 45 | 70.1 | 71.2 | 55.6 | |
| Highest npn13G2 VCE, ramp included (V) | at most 1.5 | 1.010 | 1.020 (1.045 at 3.6 V) | 1.135 | |
| VREF 20 us after a 10 us and a 1 ms ramp, trim at 32 (V) | 1.10 to 1.30 | 1.2321, 1.2321 | 1.2614, 1.2361 | 1.2274, 1.2274 | |
| VREF after a 1 ms ramp with calibration (V) | 1.10 to 1.30 | 1.2321 | 1.2361 | 1.2274 | |
| VDD when the trim starts on a 1 ms ramp (V) | at least 2.75 (design) | 2.989 | 2.996 | 2.983 | |
| Output noise 0.1 to 10 Hz, estimate from .noise (uV rms) | printed | 37.2 (run D) | | | |
| Model against transistors, VREF -40 to 125 C (mV) | at most 1 | 0.374 (run E) | | | |
| SAR testbench: failures, cases; unknown outputs after reset | 0, at least 64; 0 | 0, 84; 0 | | | |
| SAR flow: route violations, slack slow and fast with 5 % derate (ns) | 0; at least 0 | 0; 0.0000, 0.0000 | | | |

At the crossings of passives against transistors (`signoff/crossings.toml`) the box TC is 32.09 ppm/C at cross_cold and 27.54 ppm/C at cross_hot, and VREF 1.2410 and 1.2196 V. The drawn core passes the kit's DRC deck and LVS. The supply current at ff_hot includes Q6's collector current. Run A took 40 minutes of wall time and 197 minutes of CPU on 8 cores while other simulations shared the machine. The noise figure (run D) is from the noise bench after its table was fixed, and the model's figure (run E) from the model bench, both on the same circuit at tt. The SAR's slack is exactly zero because the clock gate's latch borrows (`doc/sar_flow.md`).

What is unmet or not built is listed in `signoff/pending`, which CI prints. The datasheet's plots are made by `make plots` from the runs of a whole sign-off.

## Tools and commands

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, Yosys with its slang frontend, OpenROAD with OpenSTA and the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 (with pytest and matplotlib, which the Makefile installs from PyPI when missing), a Python with the klayout module named by `$PYTHON_EXE`, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool of this workplace. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.

- `make` runs the main job: the SAR is built for Icarus, the core is drawn and extracted, the macro powers up from a 10 us ramp and calibrates at typical and 3.3 V (`signoff sim signoff/hokan.toml powerup --corner tt --samples 0 --at vdd=3.3`), and the power-up is plotted into `build/powerup_tt.png`.
- `make test` runs the tests of the measurement code, the model and the rule script, the rule script on the drawn core (`make rules`), and then `signoff run` whole on each configuration in `signoff/`: `core.toml` (the drawn core, kind analog), `crossings.toml` (the two crossings of passives against transistors) and `hokan.toml` (the macro). The three runs share the machine's cores, and their logs are printed in turn once all have ended.
- `make layout` draws the core into `build/layout/core.gds`, and `make extracted` writes the extracted netlist that the macro's benches simulate.
- `make sar-tb` runs the SAR's testbench and reset test in Icarus, and `make sar-flow` takes the SAR through the kit's OpenROAD flow into `build/sar_flow`.
- The sweeps that are too long for CI write their tables to `doc/records/`, each naming the commit it ran, and fail when a figure has no value: `make spread` (VREF by device group), `make tc-mismatch` (box TC over 30 mismatch samples), `make crossings` (each block's bench at the two crossings), `make sampling` (VREF under a sampling load), `make res-split` (rhigh and rppd at opposite ends of their ranges), `make leakage` (box TC with the collector-substrate leakage scaled), `make powerup-mismatch` (the whole power-up over 30 mismatch samples) and `make model-records` (the model's spread, trim and noise). `JOBS` sets how many simulations run at once. `make threshold` runs the known-offset bench around the code 32/33 boundary at each corner, and its results are in `doc/ota.md`.
- `make plots` draws the datasheet's plots from the runs that a whole `make signoff` leaves in `build/signoff`.

The macro's benches are plain ngspice decks in `benches/`. Signoff runs them through `hokan.bench`, which puts the corner's header and netlist ahead of the deck, repeats a run that ngspice stops with 'timestep too small' with a tighter Newton tolerance, and starts an operating point from a short power-up where the circuit's DC solution does not converge from scratch.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells | one block a file, hand-written SPICE; `core_array.spice` and `core_res.spice` are typed out by `scripts/gen_core_array.py` |
| layout | `core.py`, the klayout.db script that draws the core, and `rules.py`, the project's own check of LU.b and the wide-metal spacings |
| rtl | the SAR state machine, its latch clock gate and its d_cosim wrapper |
| flow | the SAR's design configuration for the OpenROAD flow |
| benches | plain ngspice decks, one a bench; `sar/` holds the SAR's testbenches and `model/` the model's fit decks |
| hokan | measurement code (box TC, bow, ready time, glitch, beta fit), the model of the macro, the command benches and the recorded sweeps |
| signoff | the configurations, the copied locked limits, the shared cell and bench list in `macro/` and the pending list |
| tests | tests of the measurement code, the model and the rule script; `cases/` holds the rule script's test layouts and the planted faults |
| doc | design notes, the design review table, design failures, records of the long sweeps, plots |
