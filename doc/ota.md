# Error amplifier and trim DAC

The error amplifier is a two-stage Miller OTA. Its PMOS input pair sits in the drawn core, and the `ota` cell holds everything else: the first-stage loads, the tail, the second stage, the calibration switches and the hold capacitor on the follower gate. The `trimdac` cell holds the 6-bit offset trim DAC, its reference current and the level shifters for the code and the three calibration controls. Both cells are hand-written SPICE in `cells/`.

## Input pair

The pair works in weak inversion (about 5 nA/sq at 27 C) on a 2 uA PTAT tail, so its gm follows the tail over temperature and the trim step stays put. Its lines for the core cell, with nets D1, INP, D2, INN and TAIL, are:

| Device | Type | W/L | Fingers | Bulk | Role |
|---|---|---|---|---|---|
| M1 | sg13_hv_pmos | 200u/1u | 20 | TAIL | gate INP, drain D1 |
| M2 | sg13_hv_pmos | 200u/1u | 20 | TAIL | gate INN, drain D2 |
| two dummies | sg13_hv_pmos | 10u/1u | 1 | TAIL | all terminals on TAIL, one at each end |

The pair loads C2 with about 0.24 pF (tt, schematic, deck `cin_tt`).

## OTA

We split the first stage in two on purpose. The pair needs a large gm, because the DAC step is the DAC unit current over gm. The loop needs a small Gm, because with a core gain of 10 the crossover must stay well below the follower pole near 1 MHz. The diode loads ML1 and ML2 therefore carry the full pair current, and only 1/16 of it reaches the high-impedance node X. The D2 path copies it through four units in series. The D1 path flips it through a PMOS mirror at full current and divides it there. Every ratio is a count of identical 4u/4u units, which keeps the systematic offset nearly constant over temperature.

X is held near VR, a replica of the second stage's input threshold, by a class-AB follower pair (MCU, MCD). This sets the first-stage gain to about 7 and the time constant of X to 0.13 to 0.20 us. X therefore forgets a trial that railed the output before the next decision, which an integrating first stage would not. The cascoded second stage (MN2, MC2, MP2) gives the rest of the gain. Its replica (MDR, MCR) also biases the cascode, so the driver works at the replica's operating point.

Compensation is an 8 pF MIM capacitor with a 50 kohm rppd zero resistor. Its zero sits near the follower pole.

| Mode | HOLD | SHORT | PRESET | State |
|---|---|---|---|---|
| normal | low | low | low | INN on C1, Miller capacitor in, OUT drives GATE |
| hold | high | low | low | GATE held on the 3 pF capacitor CH |
| calibration trial | high | high | pulsed | INN on C2, Miller capacitor out, OUT preset to VLREF through 2 Mohm |
| hand-back | high | low | high | capacitor back in, OUT returns to the held gate level |

With SHORT high, both plates of the Miller capacitor are disconnected. The capacitor keeps its normal-mode charge through the calibration, and at the hand-back it puts OUT and X back at their closed-loop levels. OUT therefore rejoins the gate from the held gate level rather than from VLREF. The preset draws under 1 uA from VLREF. MFL keeps OUT above about 0.8 V during calibration. Without it a railed trial disturbs X through the driver's gate capacitance.

### OTA ports

| Port | Level | Function |
|---|---|---|
| VDD, VSS | 3.0 to 3.6 V | supply |
| C1, C2 | about 1.2 V | core collector nodes, INN picks one of them |
| INN | about 1.2 V | gate of M2 in the core |
| D1, D2 | 0.5 to 0.8 V | pair drains, also the DAC outputs |
| TAIL | 1.5 to 2.1 V | pair sources and bulk |
| OUT | 0.6 V to VDD | amplifier output, read by the latch |
| GATE | 2.0 to 2.2 V | follower gate, held on CH |
| VLREF | about GATE | preset level |
| HOLD, SHORT, PRESET and complements | 0 or VDD | controls from the trim DAC's shifters |
| IBIAS | 1 uA in at 27 C | bias, PTAT, ends in the diode MB1 |

## Trim DAC

The reference current is VREF over a 4.1 Mohm rhigh. A small amplifier holds the resistor's top at VREF, and the current is mirrored from MREF, 64 units of 0.5u/4u, to binary sources of 1 to 32 units. A set bit steers its source into D1, a clear bit into D2, and one fixed unit always goes to D2. Code 32 thus puts 32 units on each side, and a higher code moves OUT down, like a higher INN. The step at the input is 2 Iu/gm of one pair device. Since both Iu and the PTAT tail come from rhigh, the step is VREF times a ratio of like resistors. The start-up device MSTART conducts only while the resistor's top is a threshold below VREF, and its current also ends in the resistor.

Code bits 0 to 4 and the controls go through `upshift` cells. Bit 5 passes an inverter on VDDD first and is taken from OUTB, so that with VDDD off the DAC sits at code 32 and the OTA in normal mode.

| Port | Level | Function |
|---|---|---|
| VDD, VSS | 3.0 to 3.6 V | supply |
| VDDD | 1.08 to 1.32 V | logic supply, may be off |
| VREF | 1.2 V | reference input, gate load only |
| CODE0 to CODE5, HOLD, SHORT, PRESET | VDDD logic | trim code and controls |
| HOLDH, HOLDHB, SHORTH, SHORTHB, PRESETH, PRESETHB | 0 or VDD | controls for the OTA |
| D1, D2 | 0.5 to 0.8 V | current outputs into the first-stage loads |

## Results

All figures are from schematic simulation in scratch decks named in the table. In the loop decks the follower is an sg13_hv NMOS of 20u/1u with a 5 uA PTAT sink and 10 pF on VREF, and the core is a controlled source with C1 - C2 = G (VREF - 1.2 V). The bias is 1 uA at 27 C, proportional to T over an rhigh resistance like the bias generator's. Corners are tt (3.3 V, 27 C), ss (3.0 V, -40 C) and ff (3.6 V, 125 C). Rows that name a temperature keep the process and supply of the corner.

| Quantity | tt | ss | ff | Deck |
|---|---|---|---|---|
| OTA supply current, IBIAS included (uA) | 9.4 | 5.0 | 20.8 | `op_*` |
| loop DC gain, G = 1 (dB) | 82.2 | 82.8 | 79.9 | `loop_*_g1` |
| UGF and phase margin, G = 1 | 26 kHz, 90 deg | 17 kHz, 90 deg | 46 kHz, 91 deg | `loop_*_g1` |
| UGF and phase margin, G = 10 | 289 kHz, 89 deg | 175 kHz, 89 deg | 610 kHz, 89 deg | `loop_*_g10` |
| gain margin, G = 10 (dB) | 16 | 18 | 12 | `loop_*_g10` |
| OUT after 0.9 us from preset, +0.3 mV (mV) | +977 | +683 | +1181 | `cal_*_p` |
| OUT after 0.9 us from preset, -0.3 mV (mV) | -1347 | -1381 | -1277 | `cal_*_n` |
| systematic offset at 27 C (mV) | 1.02 | 1.10 | 0.92 | `sysoff_*_27` |
| its change from -40 to 125 C (mV) | -0.39 | -0.39 | -0.38 | `sysoff_*` |
| DAC step at the input, 27 C (mV) | 0.331 | 0.333 | 0.330 | `dac_*_27` |
| DAC step, -40 C and 125 C (mV) | 0.321, 0.351 | 0.324, 0.353 | 0.320, 0.352 | `dac_*_-40`, `dac_*_125` |
| trim DAC supply current at code 32 (uA) | 0.86 | 0.57 | 1.46 | `dacup_*_on` |

At G = 1 the finite gain moves VREF by under 5 uV over the gate's temperature range at any corner. The static error at VREF is therefore the calibrated offset alone. At ff the gate droops 0.045 mV in 25 us of hold with OUT at either rail (`hold_ff_p`, `hold_ff_n`), after a 0.55 mV step when the hold switch opens. A calibration sequence of six trials ending with a 20 mV residual hands back with a VREF glitch under 2.8 mV at every corner and G of 1 or 10 (`seq_*`). The mismatch run at tt gives an untrimmed offset of 1.1 mV mean and 1.5 mV sigma over 40 samples (`mc_offset`), inside the trim range of -10.6 to +10.2 mV around code 32.

With VDDD off, the trim DAC puts equal currents into D1 and D2 and holds every control low at all three corners (`dacup_*_off`). Its reference settles within 7.6 us of VREF at ss and 2.1 us at tt.

A residual of 30 uV is decided right after a trial with 20 mV of the opposite sign at tt and ff (`memfine_*`). At ss the threshold moves by up to 50 uV after such a trial.

We also closed the loop with the project's `follower` cell and with a 1 MHz pole on each core node (`loopx_*`). At G = 10 the margin is 71 to 73 deg with the follower cell, 64 to 79 deg with the core pole, and 49 to 63 deg with both. At G = 3 with both it is 78 to 82 deg.

## Problems met

- The first division used mirrors of different W and L. Their thresholds differ by a few mV with a different temperature slope, and the systematic offset moved by 2.4 mV from -40 to 125 C. Ratios are now counts of one unit device, in series and in parallel, and the drift is 0.4 mV.
- With a plain high-impedance X, a trial that railed the output left X at a rail, and the next decision followed the last one. The class-AB pair on X removes it. A 5-transistor clamp in its place saturated at 9 nA and let X rail again for residuals over 10 mV.
- With the Miller capacitor cut on the X side only, its floating plate followed OUT below ground and turned on the open switch, which leaked into X. Both sides are now cut.
- Tying that plate to VR during the preset charged the capacitor from VR and disturbed the reference of X. The plate now simply floats.
- A trial that railed OUT to ground pulled Z down, and the driver's gate capacitance carried the step into X, which then recovered too slowly at ss. MFL now holds OUT above about 0.8 V.
- The first mismatch run gave 4 mV sigma, mostly from a 0.25 um2 replica and a small clamp on X. The replica now has four 0.5u/1u fingers, and the tail and with it the first-stage Gm were doubled, with a larger Miller capacitor to match.
- At ss the trim DAC reference took 28 us to settle after VREF. A small amplifier tail had to charge GA, and the large gate capacitance on PG settled on the start-up current alone. Smaller units, a wider MSTART and a larger amplifier tail bring it to 7.6 us (`dacup_ss_on`).
- Operating points of the trim DAC with the level shifters often fail to converge in ngspice. The DAC decks step the code in a transient instead.
