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

RESULTS_TABLE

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
