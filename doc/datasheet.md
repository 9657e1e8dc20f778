# hokan-ref datasheet

hokan-ref is a 1.2 V class bandgap voltage reference hard macro on IHP SG13G2 for the reference input of a sensor ADC. It runs from a 3.0 to 3.6 V analog supply, drives a static load of 10 to 100 pF, and holds its temperature coefficient without a production temperature trim. At power-up it trims the offset of its own error amplifier with a 6-bit successive approximation, after which the loop runs with the trim code held. The chip's 1.2 V digital supply powers the calibration logic only.

The core is a Brokaw pair of npn13G2 unit transistors (Q1 192 units, Q2 48 units) in one common-centroid array, with every ratio resistor in rppd. A curvature transistor Q6 of 48 units takes its base current from the foot of the emitter string toward the hot end, where the falling beta of npn13G2 makes the term grow faster than its collector current. A two-stage Miller OTA with a 6-bit offset-trim current DAC drives an sg13_hv NMOS source follower whose source is VREF. The core, with the OTA input pair, is drawn and extracted, and every figure below that names the extracted core comes from benches that simulate it.

## Block diagram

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
                               VDDD, CLK, RST_N --> sar (SystemVerilog) --> CODE[5:0], DONE
```

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VSS | ground | | ground and substrate |
| VDDD | supply | 1.08 to 1.32 V | digital supply of the calibration logic |
| CLK | input | VDDD | 1 MHz clock |
| RST_N | input | VDDD | reset, low active, asynchronous assert |
| VREF | output | analog | reference output, 10 to 100 pF static load |
| CODE[5:0] | output | VDDD | final trim code, 32 while idle |
| DONE | output | VDDD | high when calibration has finished and the loop is closed |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 125 | C |
| CLK frequency | | 1 | | MHz |
| Load capacitance on VREF | | 10 | 100 | pF |
| VDD ramp | 10 us | | 1 ms | |

VDD and VDDD may come up in either order, and VDDD, CLK and RST_N may be up before VDD starts to rise. A load above 100 pF, a decoupling capacitor included, is outside the conditions: the loop's phase margin falls below 45 deg beyond it (23 deg at 1 nF at tt with the earlier 8 pF compensation, in the design review's run on the schematic core; the present compensation was not run above 100 pF).

## Electrical characteristics

Unless a line says otherwise, every figure is from one whole `.ci/run` on a clean clone of commit b1b5670 on 2026-12-26 (run D below). The analog blocks are simulated as schematic with the drawn core extracted, and the logic runs in Icarus through d_cosim. The corners are tt (3.3 V, 27 C, VDDD 1.2 V), ss_cold (3.0 V, -40 C, passives and HBT wcs, VDDD 1.08 V) and ff_hot (3.6 V, 125 C, bcs, VDDD 1.32 V). The crossings are cross_cold (ss, 3.0 V, -40 C, HBT wcs with passives bcs) and cross_hot (ff, 3.0 V, 125 C, HBT bcs with passives wcs). Minimum and maximum are taken over the three corners, the two crossings where the bench ran there, and the 30 fixed-seed mismatch samples at tt where the row has them.

| Parameter | Conditions | Min | Typ (tt) | Max | Unit | Source |
|---|---|---|---|---|---|---|
| VREF | after calibration, 10 us ramp | 1.2180 | 1.2316 | 1.2405 | V | run D, corners and crossings |
| VREF spread, sigma | 30 mismatch samples at tt, calibration bench | | 2.56 | | mV | run D |
| Temperature coefficient, box | -40 to 125 C, code held | 9.17 | 9.17 | 30.08 | ppm/C | run D, corners and crossings |
| Temperature coefficient over mismatch | 26 of 30 samples at tt gave a value | 5.80 | | 25.74 | ppm/C | record B |
| Residual OTA input offset | after calibration | 0.037 | 0.044 | 0.090 | mV | run D, corners |
| Residual offset over mismatch | 30 samples at tt | 0.010 | | 0.291 | mV | run D |
| Trim step at the OTA input | | 0.307 | 0.351 | 0.367 | mV | run D, corners |
| Trim range at the OTA input | 6 bits | | -11.0 to +11.4 | | mV | model, record D |
| PSRR | 1 kHz, code 32 | 72.5 | 76.5 | 81.0 | dB | run D, corners |
| Supply current from VDD | after calibration | 34.8 | 59.6 | 218.2 | uA | run D, corners |
| Supply current over mismatch | 30 samples at tt | 57.4 | | 62.6 | uA | record E |
| Ready time | from VDD at 3.0 V on a 10 us ramp to DONE and VREF within 1 mV | 35.7 | 38.9 | 50.0 | us | run D, corners |
| Ready time over mismatch | 30 samples at tt | 37.6 | | 40.5 | us | record E |
| Restart time with a held code | VDD back from zero on a 10 us ramp, VDDD up, code 0, 16, 40, 48 or 63 held, from VDD at 3.0 V to VREF within 1 mV | 2.5 | 13.4 to 14.6 | 32.5 | us | run D, corners and ss_cold at 3.6 V |
| VREF above its final value before DONE | 10 us ramp | 2.8 | 8.3 | 12.2 | mV | run D, corners and crossings |
| VREF disturbance at the hand-back | after DONE | 1.39 | 1.39 | 3.81 | mV | run D, corners |
| Phase margin | least of the main loop and the trim DAC's loop, 10 pF | 67.2 | 69.1 | 70.6 | deg | run D, corners |
| Phase margin | as above, 100 pF | 64.6 | 69.1 | 70.6 | deg | run D, corners |
| Output noise | 0.1 to 10 Hz, estimate from .noise | | 15.8 | | uV rms | run D |
| Highest npn13G2 VCE | ramp included | 1.050 | 1.055 | 1.199 | V | run D, corners and ss_cold at 3.6 V |
| Lowest VDD with POKL high | 10 us to 1 ms ramps, VDDD up first | 2.925 | 2.939 (1 ms) | 3.299 | V | run D, startup bench |
| Trim DAC step at the major carry, sigma | DAC alone, 30 samples at ss_cold | | 0.193 | | LSB | run D |
| Model against transistors | VREF, -40 to 125 C at tt | | 0.193 | | mV | run D |

- Run D: `.ci/run` on a clean clone of b1b5670 with an empty HOME, `signoff run` on `signoff/core.toml`, `signoff/crossings.toml` and `signoff/hokan.toml`.
- Record B: `make tc-mismatch`, "Temperature coefficient over mismatch" in `doc/records/tc_mismatch.md`, extracted core, commit named there.
- Record D: `make model-records`, "Model of the macro" in `doc/records/model.md`, commit named there.
- Record E: `make powerup-mismatch`, the whole power-up over the mismatch samples in `doc/records/powerup_mismatch.md`, commit named there.
- Record F: `make restart`, "Restart with a held code" in `doc/records/restart.md`, extracted core, commit named there.

The residual offset over mismatch and the VREF spread are from the calibration-only bench (cal). The spread is judged about the sample mean.

### By corner

| Figure | tt | ss_cold | ff_hot | cross_cold | cross_hot |
|---|---|---|---|---|---|
| VREF (V) | 1.2316 | 1.2356 | 1.2263 | 1.2405 | 1.2180 |
| Box TC (ppm/C) | 9.17 | 13.28 | 15.66 | 29.02 | 30.08 |
| Box TC with Q6's base on its emitter (ppm/C) | no value (not judged at tt) | no value | 21.16 | | |
| Supply current (uA) | 59.6 | 34.8 | 218.2 | 63.1 | 144.2 |
| Ready time (us) | 38.9 | 50.0 | 35.7 | 39.0 | 35.2 |
| VREF overshoot before DONE, 10 us ramp (mV) | 8.3 | 2.8 | 12.2 | 5.6 | 8.2 |
| VREF overshoot before DONE, 1 ms ramp (mV) | 49.7 | 72.1 | 20.5 | | |
| Hand-back disturbance (mV) | 1.39 | 3.81 | 2.53 | | |
| PSRR at 1 kHz (dB) | 76.5 | 72.5 | 81.0 | 79.4 | 75.8 |
| Phase margin, 10 pF (deg) | 69.1 | 70.6 | 67.2 | 67.5 | 70.5 |

The supply current at ff_hot and cross_hot includes the collector current of Q6, which is zero at 27 C and 58.5 uA at 125 C in the model at tt (run D). At ss_cold with VDD at 3.6 V the supply current is 36.1 uA and VREF 1.2358 V (run D). The crossings' supply current, ready time, PSRR and phase margin are from `make crossings` ("Blocks at the crossings" in `doc/records/crossings.md`, commit named there), and their VREF, TC and overshoot from run D.

## Curves

![VREF against temperature](vref_temperature.png)

VREF over temperature with the code held after calibration at the corner's temperature (tc bench, run D). Q6 bends the hot end down against the collector-substrate leakage of the Q1 array, which lifts VREF above 100 C. That leakage is the kit's, and the kit's corners never move it: with it halved the box TC at tt is 19.7 ppm/C, and with it tripled 63.0 ppm/C, above the specification's 40 ("Collector-substrate leakage scaled", `doc/records/leakage.md`, extracted core).

![Spread of VREF](vref_spread.png)

Calibrated VREF of the 30 mismatch samples at tt about their mean (cal bench, run D).

![Power-up](powerup_tt.png)

Power-up from a 10 us ramp at tt with calibration (powerup bench, run D). VREF is within 1 mV of its final value when DONE rises.

![PSRR](psrr.png)

Supply rejection of VREF with the trim at code 32 (psrr bench, run D).

![Noise](noise_tt.png)

Output noise density at tt (noise bench, run D). It is an estimate from .noise of the closed loop with the clock stopped, as after DONE, because ngspice has no periodic noise analysis.

![Layout of the core](core_layout.png)

The drawn core (172.5 x 307.6 um): the HBT array with Q1, Q2 and Q6 units in common centroid, the rppd ratio rows and the OTA input pair, from `layout/core.py` by `make layout-picture`. The other blocks are not drawn yet, and the SAR has been placed and routed on its own (116.9 um square die, `doc/sar_flow.md`).

## Calibration and start-up

After VDD rises, the start-up block kicks the core and raises POK once the bias runs, the core current runs and VDD is inside the VDD-good window. POK is held low while the bias is dead, so with VDDD, CLK and RST_N up first the lowest VDD at which POKL was high was 2.925 V over 10 us, 100 us and 1 ms ramps at the three corners (startup bench, run D; 2.741 V at cross_hot on a 10 us ramp in the record "Blocks at the crossings"). The SAR synchronises POK in 2 cycles, waits 12 cycles of settling, isolates the OTA from the follower gate, trims the OTA offset in six steps of three cycles and hands the loop back in two cycles. DONE rises 36 rising CLK edges after POK. CODE holds the final code.

On a 1 ms ramp with the clock running from the start, the trim started at VDD 2.979 to 2.996 V and ended on the code of the 10 us ramp at every corner (powerup_slow bench, run D).

Before DONE the loop runs untrimmed. On a 10 us ramp VREF rose at most 12.2 mV above its final value at the corners and crossings of run D, and on a 1 ms ramp at most 72 mV. The rating for the integrator is 500 mV above the final value before DONE (row overshoot). The chip must not use VREF before DONE.

## Integration rules

- Supplies. VDD and VDDD may rise in either order. With VDDD off, the level shifters are designed to hold the loop closed at code 32, so that VREF is valid but untrimmed. No bench runs the macro with VDDD off.
- RST_N. Hold RST_N low until VDDD and CLK are valid, and pulse it low after any loss of VDDD. The logic leaves an illegal state for idle at the next clock edge, but a code corrupted by a VDDD dip cannot be told from a good one. After RST_N rises, the sequence starts once POK is high. RST_N low at any time returns the logic to idle with code 32 and the loop closed untrimmed.
- CLK. A 1 MHz clock must run from the release of RST_N until DONE. The latch clock stops at DONE, and CLK may be stopped after it.
- DONE. Use VREF only after DONE has risen. The ready time above counts to the later of DONE and VREF's last exit from 1 mV of its final value.
- Brown-out. A loss of POK before DONE returns the logic to idle, and calibration starts again when POK comes back. After DONE, POK is ignored and the code is held, so a dip of VDD leaves the trim in place. When VDD returns, the analog part starts from zero with the held code. With VDDD up and codes 0, 16, 40, 48 and 63 held, VREF was within 1 mV of its final value at most 32.5 us after VDD passed 3.0 V on a 10 us ramp, at the three corners and at ss, -40 C and 3.6 V (restart rows, run D), and also on 1 ms ramps and with 100 pF (record F). The code is lost only with VDDD or on RST_N, after which the macro calibrates again.
- Load. VREF is designed for a static load of 10 to 100 pF to VSS. Do not add decoupling beyond 100 pF. It must be buffered before it drives a switched load (see below).

## Driving a sampling load

VREF comes from an NMOS source follower that sources current well and sinks only its bias. A capacitor that is charged from VREF and emptied to ground once every cycle pulls VREF down by charge sharing when its switch closes, after which VREF recovers past its quiet level and stays above it until the next sample. `make sampling` measures this with a capacitor that is charged from VREF for 400 ns and emptied for 400 ns of every 1 us cycle (record "VREF under a sampling load", `doc/records/sampling.md`, extracted core, code 32):

| csample | dip when the switch closes (mV) | VREF at the end of the charge phase (mV) | VREF just before the next sample (mV) |
|---|---|---|---|
| 0.5 pF | 57 to 58 | +2.9 to +3.7 | +1.7 to +2.2 |
| 1 pF | 108 to 109 | +5.3 to +6.8 | +3.1 to +4.0 |
| 2 pF | 191 to 193 | +9.0 to +11.9 | +5.2 to +6.9 |

The figures are relative to the quiet VREF and span the three corners. A 1 pF sampling capacitor thus sees an error of several mV, far beyond a reference's error budget, so a switched-capacitor ADC needs its own reference buffer. A large decoupling capacitor on VREF is not a remedy: above 100 pF the loop is outside its stated conditions.

## What is not covered

- The thermal-shutdown flag is not built.
- Only the core and the SAR are laid out. The other analog blocks are simulated as schematic with estimated wire loads.
- The tc row is judged with the code held after calibration at each corner's temperature. A calibration at one temperature followed by a sweep over the mismatch samples is in record B.
- The TC depends on the kit's collector-substrate leakage of npn13G2, which no corner moves (see Curves).
- No bench runs the macro with VDDD off, and no load above 100 pF was simulated with the present compensation.
