# hokan-ref datasheet

hokan-ref is a 1.2 V class bandgap voltage reference hard macro on IHP SG13G2 for the reference input of a sensor ADC. It runs from a 3.0 to 3.6 V analog supply, drives a 10 pF load, and holds its temperature coefficient without a production temperature trim. At power-up it trims the offset of its own error amplifier with a 6-bit successive approximation, after which the loop runs with the trim code held. The chip's 1.2 V digital supply powers the calibration logic only.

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
| VREF | output | analog | reference output, 10 pF load |
| CODE[5:0] | output | VDDD | final trim code, 32 while idle |
| DONE | output | VDDD | high when calibration has finished and the loop is closed |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 125 | C |
| CLK frequency | | 1 | | MHz |
| Load on VREF | | 10 | | pF |
| VDD ramp | 10 us | | 1 ms | |

VDD and VDDD may come up in either order.

## Electrical characteristics

Unless a line says otherwise, every figure is from one whole `.ci/run` on a clean clone of commit 6dd2435 on 2026-12-25 (run A below). The analog blocks are simulated as schematic with the drawn core extracted, and the logic runs in Icarus through d_cosim. The corners are tt (3.3 V, 27 C, VDDD 1.2 V), ss_cold (3.0 V, -40 C, passives and HBT wcs, VDDD 1.08 V) and ff_hot (3.6 V, 125 C, bcs, VDDD 1.32 V). The crossings are cross_cold (ss, 3.0 V, -40 C, HBT wcs with passives bcs) and cross_hot (ff, 3.0 V, 125 C, HBT bcs with passives wcs). Minimum and maximum are taken over the three corners, the two crossings where the bench ran there, and the 30 fixed-seed mismatch samples at tt where the row has them.

| Parameter | Conditions | Min | Typ (tt) | Max | Unit | Source |
|---|---|---|---|---|---|---|
| VREF | after calibration, 10 us ramp | 1.2196 | 1.2321 | 1.2410 | V | run A, corners and crossings |
| VREF spread, sigma | 30 mismatch samples at tt | | 2.54 | | mV | run A |
| VREF over mismatch | 30 samples at tt | 1228 | 1232 | 1238 | mV | run A |
| Temperature coefficient, box | -40 to 125 C, code held | 7.47 | 7.47 | 32.09 | ppm/C | run A, corners and crossings |
| Temperature coefficient over mismatch | 30 samples at tt | 6.09 | | 21.94 | ppm/C | record B |
| Residual OTA input offset | after calibration | 0.002 | 0.027 | 0.100 | mV | run A, corners |
| Residual offset over mismatch | 30 samples at tt | 0.003 | | 0.274 | mV | run A |
| Trim step at the OTA input | | 0.308 | 0.352 | 0.368 | mV | run A, corners |
| Trim range at the OTA input | 6 bits | | -11.1 to +11.4 | | mV | model, record C |
| PSRR | 1 kHz, code 32 | 73.4 | 80.2 | 84.2 | dB | run A, corners |
| Supply current from VDD | after calibration | 31.8 | 54.2 | 205.8 | uA | run A, corners |
| Supply current over mismatch | 30 samples at tt | 51.4 | | 56.3 | uA | run A |
| Ready time | from VDD at 3.0 V on a 10 us ramp to DONE and VREF within 1 mV | 35.7 | 38.4 | 60.5 | us | run A, corners |
| Ready time over mismatch | 30 samples at tt | 38.4 | | 40.8 | us | run A |
| VREF disturbance at the hand-back | after DONE | 0.76 | 0.78 | 13.5 | mV | run A, corners and samples |
| Phase margin | least of the main loop and the trim DAC's loop, 10 pF | 55.6 | 70.1 | 71.2 | deg | run A, corners |
| Output noise | 0.1 to 10 Hz, estimate from .noise | | 37.2 | | uV rms | run D |
| Highest npn13G2 VCE | ramp included | 1.010 | 1.010 | 1.135 | V | run A, corners and ss_cold at 3.6 V |
| POK threshold on VDD | 1 ms ramp | 2.93 | 2.94 | 2.95 | V | run A, startup bench |
| Model against transistors | VREF, -40 to 125 C at tt | | 0.374 | | mV | run E |

- Run A: `.ci/run` on a clean clone of 6dd2435 with an empty HOME, `signoff run` on `signoff/core.toml`, `signoff/crossings.toml` and `signoff/hokan.toml`.
- Record B: `make tc-mismatch`, "Temperature coefficient over mismatch" in `doc/records/tc_mismatch.md`, commit 89bfcfa, extracted core.
- Record C: `make model-records`, "Model of the macro" in `doc/records/model.md`.
- Run D: `signoff sim signoff/hokan.toml noise --corner tt --samples 0` on the tree after 94fed00 with the noise bench's table fixed. The circuit is that of run A.
- Run E: `signoff sim signoff/hokan.toml model --corner tt --samples 0`, same tree as run D.

The residual offset over mismatch is the calibration-only bench (cal), and the VREF spread is the whole power-up (powerup). The spread is judged about the sample mean.

### By corner

| Figure | tt | ss_cold | ff_hot | cross_cold | cross_hot |
|---|---|---|---|---|---|
| VREF (V) | 1.2321 | 1.2361 | 1.2274 | 1.2410 | 1.2196 |
| Box TC (ppm/C) | 7.47 | 15.34 | 13.44 | 32.09 | 27.54 |
| Supply current (uA) | 54.2 | 31.8 | 205.8 | 57.6 | 139.7 |
| Ready time (us) | 38.4 | 60.5 | 35.7 | 39.5 | 37.5 |
| VREF overshoot before DONE, 10 us ramp (mV) | 285 | 297 | 186 | 398 | 165 |
| VREF overshoot before DONE, 1 ms ramp (mV) | 31 | 39 | 9 | | |
| Hand-back disturbance (mV) | 0.78 | 0.84 | 1.00 | 0.98 | 0.77 |
| PSRR at 1 kHz (dB) | 80.2 | 73.4 | 84.2 | 83.3 | 80.0 |
| Phase margin (deg) | 70.1 | 71.2 | 55.6 | 67.6 | 71.3 |

The supply current at ff_hot and cross_hot includes the collector current of Q6, which is zero at 27 C and about 60 uA at 125 C (model, run E). At ss_cold with VDD at 3.6 V the supply current is 37.8 uA and VREF 1.2363 V. The crossings' PSRR and phase margin are from `make crossings` ("Blocks at the crossings" in `doc/records/crossings.md`, commit 18cc53a, same circuit), and the overshoot figures were taken from run A's power-up waveforms by `hokan.measure.overshoot`, which the powerup bench prints as overshoot_mv from the next commit on.

## Curves

![VREF against temperature](vref_temperature.png)

VREF over temperature with the code held after calibration at the corner's temperature (tc bench, run A). Q6 bends the hot end down against the collector-substrate leakage of the Q1 array, which lifts VREF above 100 C.

![Spread of VREF](vref_spread.png)

Calibrated VREF of the 30 mismatch samples at tt about their mean (powerup bench, run A).

![Power-up](powerup_tt.png)

Power-up from a 10 us ramp at tt with calibration (powerup bench, run A). While the follower gate is held for the trim, VREF moves by up to 8 mV, and it is back within 1 mV of its final value when DONE rises.

![PSRR](psrr.png)

Supply rejection of VREF with the trim at code 32 (psrr bench, run A).

![Noise](noise_tt.png)

Output noise density at tt (noise bench, run D). It is an estimate from .noise of the closed loop with the clock stopped, as after DONE, because ngspice has no periodic noise analysis.

![Layout of the core](core_layout.png)

The drawn core (172.5 x 307.6 um): the HBT array with Q1, Q2 and Q6 units in common centroid, the rppd ratio rows and the OTA input pair, from `layout/core.py` by `make layout-picture`. The other blocks are not drawn yet, and the SAR has been placed and routed on its own (116.9 um square die, `doc/sar_flow.md`).

## Calibration and start-up

After VDD rises, the start-up block kicks the core and raises POK once the core current runs and VDD is above about 2.9 V (2.93 to 2.95 V on a 1 ms ramp). The SAR synchronises POK, waits 12 cycles, isolates the OTA from the follower gate, trims the OTA offset in six steps of three cycles and hands the loop back in two cycles. DONE rises 36 rising CLK edges after POK. CODE holds the final code, which ranged from 18 to 45 over the 30 mismatch samples of run A.

VREF was within 1 mV of its final value when DONE rose, or at most 0.5 us later (ff_hot), at every corner and crossing of run A. On a 10 us ramp at ss_cold and cross_cold POK rose while VDD was still at 1.50 V, and the cause has not been traced yet. The 14-cycle wait still started the trim at full supply there (3.0 V), and on a 1 ms ramp the trim started at 2.98 to 3.00 V at every corner.

During the first part of a fast ramp the loop starts untrimmed, and VREF overshoots its final value by up to 0.4 V (1.64 V at cross_cold) before it settles and the trim starts. On a 1 ms ramp the overshoot stays below 40 mV. The chip must not use VREF before DONE.

## Integration rules

- Supplies. VDD and VDDD may rise in either order. With VDDD off, the level shifters are designed to hold the loop closed at code 32, so that VREF is valid but untrimmed. No bench runs the macro with VDDD off.
- RST_N. Hold RST_N low until VDDD and CLK are valid. After RST_N rises, the sequence starts once POK is high. RST_N low at any time returns the logic to idle with code 32 and the loop closed untrimmed.
- CLK. A 1 MHz clock must run from the release of RST_N until DONE. The latch clock stops at DONE, and CLK may be stopped after it.
- DONE. Use VREF only after DONE has risen. The ready time above counts to the later of DONE and VREF's last exit from 1 mV of its final value.
- Brown-out. A loss of POK before DONE returns the logic to idle, and calibration starts again when POK comes back. After DONE, POK is ignored and the code is held, so a dip of VDD leaves the trim in place. The code is lost only with VDDD or on RST_N, after which the macro calibrates again.
- Load. VREF is designed for a static load of 10 pF to VSS. It must be buffered before it drives a switched load (see below).

## Driving a sampling load

VREF comes from an NMOS source follower that sources current well and sinks only its bias. A capacitor that is charged from VREF and emptied to ground once every cycle pulls VREF down by charge sharing when its switch closes, after which VREF recovers past its quiet level and stays above it until the next sample. `make sampling` measures this with a capacitor that is charged from VREF for 400 ns and emptied for 400 ns of every 1 us cycle (record "VREF under a sampling load", `doc/records/sampling.md`, extracted core, code 32):

| csample | dip when the switch closes (mV) | VREF at the end of the charge phase (mV) | VREF just before the next sample (mV) |
|---|---|---|---|
| 0.5 pF | 57 to 58 | +2.9 to +3.7 | +1.7 to +2.2 |
| 1 pF | 108 to 109 | +5.3 to +6.8 | +3.1 to +4.0 |
| 2 pF | 191 to 193 | +9.0 to +11.9 | +5.2 to +6.9 |

The figures are relative to the quiet VREF and span the three corners. A 1 pF sampling capacitor thus sees an error of several mV, far beyond a reference's error budget, so a switched-capacitor ADC needs its own reference buffer or a large external decoupling capacitor on VREF.

## What is not covered

- The thermal-shutdown flag is not built.
- Only the core and the SAR are laid out. The other analog blocks are simulated as schematic with estimated wire loads.
- The tc row is judged with the code held after calibration at each corner's temperature. A calibration at one temperature followed by a sweep over the mismatch samples is in record B.
