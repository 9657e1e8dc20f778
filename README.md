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

The macro's datasheet is `doc/datasheet.md`. Every figure below is from one whole run of `.ci/run` on a clean clone of commit b1b5670 with an empty HOME (run D of the datasheet), that is `signoff run` on `signoff/core.toml`, `signoff/crossings.toml` and `signoff/hokan.toml`, whose last lines were:

```
SIGNOFF PASS core: 6 passed; not applicable: lef, rebuilt, goals
SIGNOFF PASS crossings: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
SIGNOFF PASS hokan: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

Every bench of the macro simulates the extracted core (Magic's netlist with self-heating off and the all-VSS dummies left out), with the other blocks as schematic. The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, passives and HBT wcs) and ff_hot (3.6 V, 125 C, bcs). The mismatch column is over 30 fixed-seed samples at tt. Rows marked "design" are the project's own limits; the others are the specification's.

| Figure | Limit | tt | ss_cold | ff_hot | Mismatch at tt |
|---|---|---|---|---|---|
| VREF after calibration, 10 us ramp (V) | 1.10 to 1.30 | 1.2316 | 1.2356 | 1.2263 | |
| VREF after calibration, calibration bench (mV) | sigma at most 4 | 1231.6 | 1236.0 | 1226.3 | sigma 2.56 |
| Box TC, -40 to 125 C (ppm/C) | at most 40, 15 stretch at tt | 9.17 | 13.28 | 15.66 | |
| Bow with Q6, box less its line (ppm/C) | printed | 7.89 | 8.00 | 11.45 | |
| Box TC with Q6's base on its emitter (ppm/C) | printed | no value (not judged at tt) | no value | 21.16 | |
| Residual OTA input offset (mV) | at most 0.5 | 0.044 | 0.037 | 0.090 | 0.010 to 0.291 |
| Trim step at the OTA input (mV) | 0.28 to 0.40 | 0.351 | 0.367 | 0.307 | |
| Known offset of +2 and -2 mV, code error (codes) | at most 1 (design) | 0, 1 | 1, 1 | 0, 0 | |
| Trim DAC step at the major carry, sigma (LSB) | at most 0.25 (design) | | 0.193 | | |
| Ready time from VDD at 3.0 V, 10 us ramp (us) | at most 100 | 38.9 | 50.0 | 35.7 | |
| VREF above its final value before DONE, 10 us ramp (mV) | at most 500 (design) | 8.3 | 2.8 | 12.2 | |
| Hand-back disturbance of VREF (mV) | printed | 1.39 | 3.81 | 2.53 | |
| Supply current (uA) | at most 70 at tt | 59.6 | 34.8 | 218.2 | |
| PSRR at 1 kHz (dB) | at least 55 | 76.5 | 72.5 | 81.0 | |
| Least phase margin, main and trim DAC loops, 10 pF (deg) | at least 45 | 69.1 | 70.6 | 67.2 | |
| Least phase margin with 100 pF on VREF (deg) | at least 45 (design) | 69.1 | 70.6 | 64.6 | |
| Output noise 0.1 to 10 Hz, estimate from .noise (uV rms) | at most 20 (design), printed stretch | 15.8 | | | |
| Highest npn13G2 VCE, ramp included (V) | at most 1.5 | 1.055 | 1.050 (1.054 at 3.6 V) | 1.199 | |
| VREF 20 us after a 10 us and a 1 ms ramp, trim at 32 (V) | 1.10 to 1.30 | 1.2315, 1.2316 | 1.2161, 1.2359 | 1.2263, 1.2263 | |
| VDD back from zero on a 10 us ramp with the code held at 0, 16, 40, 48 or 63: VREF (V) | 1.10 to 1.30 (design) | 1.2036 to 1.2612 | 1.2064 to 1.2671 | 1.2031 to 1.2505 | |
| Same restart: VREF within 1 mV of its final value, from VDD at 3.0 V (us) | at most 100 (design) | 13.4 to 14.6 | 29.0 to 32.5 | 2.5 to 3.9 | |
| Lowest VDD with POKL high, 10 us, 100 us and 1 ms ramps, VDDD first (V) | at least 2.75 (design) | 3.299, 2.979, 2.939 | 3.000, 2.999, 2.952 | 3.031, 2.954, 2.925 | |
| 1 ms ramp, clock from the start: VREF (V), VDD at the trim's start (V), code against the 10 us ramp | 1.10 to 1.30; at least 2.75; same (design) | 1.2317, 2.988, same | 1.2360, 2.996, same | 1.2264, 2.979, same | |
| Model against transistors, VREF -40 to 125 C (mV) | at most 1 | 0.193 | | | |
| Q6's term at VREF at 125 C, model (mV) | 3.5 to 6 (design) | 4.70 | | | |
| SAR testbench: failures, cases; unknown outputs after reset | 0, at least 64; 0 | 0, 202; 0 | | | |
| SAR flow: route violations, slack slow and fast with 5 % derate (ns) | 0; at least 0 | 0; 0.0000, 0.0000 | | | |

At the crossings of passives against transistors (`signoff/crossings.toml`) the box TC is 29.02 ppm/C at cross_cold and 30.08 ppm/C at cross_hot, VREF 1.2405 and 1.2180 V and the overshoot before DONE 5.6 and 8.2 mV. The drawn core passes the kit's DRC deck and LVS and the project's own rule script. The rows without Q6 are judged at ss_cold and ff_hot only: at tt the tc bench's sweep with Q6's bases tied off finds no operating point on the calibrated branch since the start-up kick got its diode (doc/failures.md); before that change it gave 26.50 ppm/C at tt (clean-clone run of commit 3650c49). At ss_cold that sweep's fresh operating point at 27 C lands on another DC solution (VREF 1.019 V) since the trim DAC's start-up pull changed, so those printed rows have no value there (`signoff/pending`); it gave 48.15 ppm/C in the clean-clone run of e6a3d7d. At ss_cold with VDD at 3.6 V VREF is 1.2358 V and the supply current 36.1 uA, and the restart with a held code gives VREF 1.2073 to 1.2661 V, within 1 mV 28.2 to 31.1 us after VDD passes 3.0 V. The supply current at ff_hot includes Q6's collector current (58.5 uA at 125 C in the model at tt). The SAR's slack is exactly zero because the clock gate's latch borrows (`doc/sar_flow.md`).

Run D took 75.5 minutes (4532 s) of wall time and 272 minutes of CPU (user) on 8 cores, against the 30 minutes and 200 minutes that CI is meant to keep. The three 1 ms ramps with the clock running from the start (design review S1) are the cause: each takes 25 to 35 minutes, the run starts them only after the locked rows, about 17 minutes in, and at ff_hot ngspice stops the first attempt at 815 us, near the trim's start, so that the repeat at a tighter tolerance doubles it. Moving the power-up over mismatch out of CI, running the configurations side by side with the macro on all cores but one, and running the 10 us power-up that the slow ramp must match beside it did not bring the run under 30 minutes, and including the slow-ramp rows ahead of the locked ones did not change the order. Both targets stay unmet.

The records in `doc/records/` name the commit each ran on. The restart record ran on ed26230, whose circuit is that of run D. The others ran before that commit made the trim DAC's start-up pull on PG a switched copy of the OTA's bias (design review S15): res_split, leakage, crossings, powerup_mismatch and tc_mismatch on cb67d4f, the spread and model records on 707c8f8 and the sampling record on 3650c49, the last three also before the start-up kick got its diode (design review S14). Both are off in the steady state. At the three corners the new pull left the step, loop, known-offset, carry, PSRR and noise benches and the tc bench with Q6 at the figures of the earlier circuit to the printed digits (run D against the clean-clone run of e6a3d7d). It moved start-up transients slightly: at ss_cold the overshoot before DONE went from 2.85 to 2.82 mV and the hand-back disturbance from 3.77 to 3.81 mV (powerup bench of e6a3d7d run alone), and the startup bench's VREF moved by 0.1 mV and two of its POKL figures by a few mV. Its two devices do shift the kit's mismatch draws, which follow the order of the netlist, so the records over mismatch simulated other samples than run D ("-dirty" on the sampling record marks only records written earlier in the same checkout). `make leakage` ends with an error because the sweep without Q6 has no value at tt (see the rows without Q6); its box TC with Q6 has a value at every scale. In the tc_mismatch record 26 of 30 samples gave a value (box TC 5.80 to 25.74 ppm/C) and the target exits 1; seeds 4, 6, 7 and 8 gave none and were not traced. In the spread record, the row of every device holds one sample (seed 23) whose operating point landed at 1311 mV, a DC solution that its 40 us power-up did not reach, so that row's sigma is not a spread.

What is unmet or not built is listed in `signoff/pending`, which CI prints. The datasheet's plots are made by `make plots` from the runs of a whole sign-off; those in `doc/` are from run D.

## Tools and commands

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, Yosys with its slang frontend, OpenROAD with OpenSTA and the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 (with pytest and matplotlib, which the Makefile installs from PyPI when missing), a Python with the klayout module named by `$PYTHON_EXE`, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool of this workplace. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.

- `make` runs the main job: the SAR is built for Icarus, the core is drawn and extracted, the macro powers up from a 10 us ramp and calibrates at typical and 3.3 V (`signoff sim signoff/hokan.toml powerup --corner tt --samples 0 --at vdd=3.3`), and the power-up is plotted into `build/powerup_tt.png`.
- `make test` runs the tests of the measurement code, the model and the rule script, the rule script on the drawn core (`make rules`), and then `signoff run` whole on each configuration in `signoff/`: `core.toml` (the drawn core, kind analog), `crossings.toml` (the two crossings of passives against transistors) and `hokan.toml` (the macro). The three runs share the machine's cores, and their logs are printed in turn once all have ended.
- `make layout` draws the core into `build/layout/core.gds`, and `make extracted` writes the extracted netlist that the macro's benches simulate.
- `make sar-tb` runs the SAR's testbench and reset test in Icarus, and `make sar-flow` takes the SAR through the kit's OpenROAD flow into `build/sar_flow`.
- The sweeps that are too long for CI write their tables to `doc/records/`, each naming the commit it ran, and fail when a figure has no value: `make spread` (VREF by device group), `make tc-mismatch` (box TC over 30 mismatch samples), `make crossings` (each block's bench at the two crossings), `make sampling` (VREF under a sampling load), `make res-split` (rhigh and rppd at opposite ends of their ranges), `make leakage` (box TC with the collector-substrate leakage scaled), `make powerup-mismatch` (the whole power-up over 30 mismatch samples), `make restart` (VDD back from zero with a held code on 10 us and 1 ms ramps with 10 and 100 pF) and `make model-records` (the model's spread, trim and noise). `JOBS` sets how many simulations run at once. `make threshold` runs the known-offset bench around the code 32/33 boundary at each corner, and its results are in `doc/ota.md`.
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
