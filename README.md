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
                                     CLK AND latch_en -->|  cmp, pokl (hv->lv)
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

Every figure below is from the schematic (no layout is drawn yet) in one whole `signoff run signoff/hokan.toml` of this tree. The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, passives and HBT wcs) and ff_hot (3.6 V, 125 C, bcs). The mismatch column is over 30 fixed-seed samples at tt. Nothing here comes from the model, which is not built yet.

| Figure | Specification | tt | ss_cold | ff_hot | Mismatch at tt | Source |
|---|---|---|---|---|---|---|
| VREF after calibration (V) | 1.10 to 1.30 | 1.2059 | 1.2089 | 1.2104 | sigma 14.0 mV over 22 samples (limit 4 mV), unmet | schematic |
| Box TC, -40 to 125 C (ppm/C) | at most 40 | 16.7 | 30.3 | 12.7 | | schematic |
| Residual OTA input offset (mV) | at most 0.5 | 0.037 | 0.010 | 0.102 | 0.000 to 0.181 over 25 samples, 5 samples did not run | schematic |
| Ready time from VDD at 3.0 V, 10 us ramp (us) | at most 100 | 39.7 | 50.8 | 37.0 | | schematic |
| Supply current at 3.3 V (uA) | at most 70 | 43.4 | | | | schematic |
| PSRR at 1 kHz (dB) | at least 55 | 84.3 | 80.3 | 89.9 | | schematic |
| Phase margin, main loop, 10 pF (deg) | at least 45 | 79.1 | 80.1 | 80.2 | | schematic |
| Highest npn13G2 VCE, ramp included (V) | at most 1.5 | 1.072 | 1.080 (1.109 at 3.6 V) | 1.173 | | schematic |
| VREF 20 us after a 10 us and a 1 ms ramp, trim at 32 (V) | 1.10 to 1.30 | 1.2059, 1.2059 | 1.2090, 1.2089 | 1.2104, 1.2104 | | schematic |
| Output noise 0.1 to 10 Hz, estimate from .noise (uV rms) | printed | 41.5 | | | | schematic |
| sigma(dVBE) of two unit HBTs (mV) | printed | | | | 3.50 | schematic |
| dEG of the beta(T) fit (meV) | printed | -52.1 | -50.9 | -55.1 | | schematic, `signoff sim ... beta` |

What is unmet or not built is listed in `signoff/pending`, which CI prints. The power-up at typical and VREF over temperature are plotted in `doc/powerup_tt.png` and `doc/vref_temperature_tt.png` from the same run.

## Tools and commands

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, Python 3 (with pytest and matplotlib, which the Makefile installs from PyPI when missing), a Python with the klayout module named by `$PYTHON_EXE`, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool of this workplace. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.

- `make` runs the main job: the SAR is built for Icarus, the core is drawn and extracted, the macro powers up and calibrates at typical (`signoff sim signoff/hokan.toml powerup --corner tt --samples 0`), and `doc/powerup_tt.png` is plotted.
- `make test` runs the tests of the measurement code and of the rule script, the rule script on the drawn core (`make rules`), and then `signoff run` whole on each configuration in `signoff/`: `core.toml` (the drawn core, kind analog), `crossings.toml` (the two crossings of passives against transistors) and `hokan.toml` (the macro).
- `make layout` draws the core into `build/layout/core.gds`, and `make extracted` writes the extracted netlist that the macro's benches simulate.
- `make spread`, `make tc-mismatch`, `make crossings` and `make threshold` run the sweeps that are too long for CI and write their tables to `doc/records/` and `doc/ota.md`.

The macro's benches are plain ngspice decks in `benches/`. Signoff runs them through `hokan.bench`, which puts the corner's header and netlist ahead of the deck, repeats a run that ngspice stops with 'timestep too small' with a tighter Newton tolerance, and starts an operating point from a short power-up where the circuit's DC solution does not converge from scratch.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells | one block a file, hand-written SPICE; `core_array.spice` and `core_res.spice` are typed out by `scripts/gen_core_array.py` |
| layout | `core.py`, the klayout.db script that draws the core, and `rules.py`, the project's own check of LU.b and the wide-metal spacings |
| rtl | the SAR state machine and its d_cosim wrapper |
| benches | plain ngspice decks, one a bench |
| hokan | measurement code (box TC, bow, ready time, glitch, beta fit), the command benches and the recorded sweeps |
| signoff | the configurations, the copied locked limits, the shared cell and bench list in `macro/` and the pending list |
| tests | tests of the measurement code and the rule script; `cases/` holds the rule script's test layouts and the planted faults |
| doc | design notes, the design review table, design failures, records of the long sweeps, plots |
