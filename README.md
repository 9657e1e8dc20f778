# hokan-ref

hokan-ref is a 1.2 V class bandgap reference hard macro for the reference input of a sensor ADC on IHP SG13G2. It runs from 3.0 to 3.6 V on sg13_hv MOS and npn13G2 HBTs, drives 10 pF, and trims its own error amplifier at power-up with a 6-bit SAR written in SystemVerilog. The core is a Brokaw pair whose base currents, drawn through the top resistor of the VREF divider, add the curvature term of a transistor whose beta varies exponentially with temperature. The fitted dEG of npn13G2 is negative (beta falls as it heats), so the term adds rather than subtracts.

```
 VDD --+----------------------------+-------------------------+
       |                            |                         |
   +---+---+ VCORE +----------------+--------+ C1,C2 +--------+----+ GATE +----------+
   |  iso  +------>| core: Q1 128 u, Q2 32 u  +------>|  ota        +----->| follower +--> VREF (10 pF)
   +---+---+       | R1 R2 R3, Q6 R0, Rc1 Rc2 |       |  + trimdac  |      +----+-----+
       | bias      | Rt/Rb -> VB, pair M1 M2  |<--D1--+  (lv->hv)   |   VLREF |
   +---+-----+     +--------------------------+       +--+-------+--+         |
   | startup +--kick into D1, POK                        |OUT    ^ code, hold, short, preset
   +---------+----------------------------------> latch <+-------+---- VLREF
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

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, Python 3 (with pytest and matplotlib, which the Makefile installs from PyPI when missing), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool of this workplace. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.

- `make` runs the main job: the SAR is built for Icarus, the macro powers up and calibrates at typical (`signoff sim signoff/hokan.toml powerup --corner tt`), VREF, the code and the ready time are printed, and `doc/powerup_tt.png` is plotted.
- `make test` runs the tests of the measurement code and then `signoff run` whole on each configuration in `signoff/`.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells | one block a file, hand-written SPICE; `core_array.spice` is typed out by `scripts/gen_core_array.py` |
| rtl | the SAR state machine and its d_cosim wrapper |
| benches | plain ngspice decks, one a bench |
| hokan | measurement code (box TC, ready time, glitch, beta fit) and the tc command bench |
| signoff | the configuration, the copied locked limits and the pending list |
| doc | design notes, the design review table, first measurements, design failures, plots |
