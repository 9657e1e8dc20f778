# Error amplifier and trim DAC

The error amplifier is a two-stage Miller OTA. Its PMOS input pair sits in the drawn core, and the `ota` cell holds everything else: the first-stage loads, the tail, the second stage, the calibration switches and the hold capacitor on the follower gate. The `trimdac` cell holds the 6-bit offset trim DAC, its reference current and the level shifters for the code and the three calibration controls. Both cells are hand-written SPICE in `cells/`.

## Input pair

The pair works in weak inversion (about 5 nA/sq at 27 C) on a 2 uA PTAT tail, so its gm follows the tail over temperature and the trim step stays put. Its lines for the core cell, with nets D1, INP, D2, INN and TAIL, are:

| Device | Type | W/L | Fingers | Bulk | Role |
|---|---|---|---|---|---|
| M1 | sg13_hv_pmos | 200u/1u | 20 | TAIL | gate INP, drain D1 |
| M2 | sg13_hv_pmos | 200u/1u | 20 | TAIL | gate INN, drain D2 |
| two dummies | sg13_hv_pmos | 10u/1u | 1 | TAIL | all terminals on TAIL, one at each end |

The pair loads C2 with about 0.24 pF (tt, schematic, scratch deck `cin_tt`, not kept in the repository, recorded with commit 5ee82e8).

## OTA

The OTA is a plain two-stage Miller amplifier. The NMOS mirror ML1/ML2 loads the pair, D1 is the first-stage output, and MN2 with the PMOS source MP2 (4 uA) is the second stage. MN2 has three times a load's W/L at three times its current, so D1 balances at D2's level and the systematic offset stays small. The loads are 8u/8u because their flicker noise set 85 % of the 0.1 to 10 Hz noise at 4u/2u (37.2 uV rms at tt, noise bench on the earlier cell, recorded with commit 94fed00); MN2 stays 2 um long (see the design failure notes). Compensation is a 16 pF MIM capacitor with a 60 kohm rppd zero resistor, so that the main loop crosses near 0.1 MHz at tt, below the follower's pole with up to 100 pF on VREF, and the zero sits near that pole. The extracted core carries about 450 fF of wiring on each collector node, which puts a pole near 1.3 MHz on C1; with the first 8 pF and 20 kohm the main loop kept only 44.2 deg at ff_hot (loop bench, extracted core, recorded with commit 3614f3b).

The loop figures of the current cells are in the README and the datasheet (loop bench at 10 pF and 100 pF on VREF, every corner, and noise bench at tt, from the whole clean-clone run quoted there).

The core's gain from VREF to C1 - C2 is only about 0.36 V/V (scratch deck at tt on the first core, schematic, not kept in the repository). With 16 pF and the 2 uA tail, the first stage slews at 0.125 V/us. The start-up kick therefore pulls D1 only to a diode's VGS just under MN2's balance (`cells/startup.spice`): pulled to ground, D1 jumped by 0.7 V at the kick's release, the Miller capacitor carried the jump onto the gate, and the 16 pF took over 5 us to bring it back. An earlier cut of this cell fed only 1/16 of the pair current to a clamped high-impedance node. It met its own block decks with a stand-in core of gain 1 to 10, but in the macro it could not follow the start-up kick and the loop relaxed (see the design failure notes).

| Mode | HOLD | SHORT | PRESET | State |
|---|---|---|---|---|
| normal | low | low | low | INN on C1, Miller capacitor in, OUT drives GATE |
| hold | high | low | low | GATE held on the 3 pF capacitor CH, Miller capacitor open on the OUT side |
| calibration trial, preset | high | high | high | INN on C2, second stage off, OUT tied to VLREF, D1 tied to D2 |
| calibration trial, amplify | high | high | low | second stage on without compensation, OUT free to swing |
| hand-back | high | low | high | INN back on C1, Miller capacitor's D1 side back on D1, OUT still at VLREF |

### Calibration switches

In calibration the OTA is an uncompensated preamplifier whose output is compared with VLREF. Before each trial, PRESET switches both halves of the second stage off (MN2S in MN2's source, MP2S in MP2's source) and ties OUT to VLREF through a transmission gate and 200 kohm of rhigh. With nothing to fight, OUT settles on VLREF within a few tens of ns and the preset draws no DC current from VLREF, so VREF is not lifted during the calibration. D1 is tied to D2 at the same time, so every trial starts from a balanced first stage. When PRESET falls, the second stage comes back and OUT moves away from VLREF in the direction of the residual offset. In normal mode MN2S and MP2S are fully on and drop a few mV.

The Miller capacitor keeps its normal-mode voltage through the calibration. Its OUT side opens with HOLD and its D1 side moves onto D2 with SHORT, so neither plate floats at a level that junction leakage could move at 125 C. The OUT side closes again at the last edge, together with the second stage, so D1 lands on its closed-loop level from the capacitor's stored voltage. The hold switch follows HOLD through an RC of about 40 ns (1 Mohm, 37 fF), so it opens after the Miller switch at entry and closes some 40 ns after the second stage is back at the hand-back. By then OUT has settled on the capacitor's voltage, which is the held gate's level. COUT (96 fF) brings OUT to the capacitance that the latch's balance assumes.

The hand-back therefore no longer depends on VLREF matching the closed-loop gate (VLREF sat 32 mV above it at tt and 68 mV at ff_hot on the schematic with the first core, in runs that are not recorded).

### OTA ports

| Port | Level | Function |
|---|---|---|
| VDD, VSS | 3.0 to 3.6 V | supply |
| C1, C2 | about 1.2 V | core collector nodes, INN picks one of them |
| INN | about 1.2 V | gate of M2 in the core |
| D1, D2 | 0.5 to 0.8 V | pair drains, also the DAC outputs; the start-up kick pulls D1 low |
| TAIL | 1.5 to 2.1 V | pair sources and bulk |
| OUT | 0 V to VDD | amplifier output, read by the latch |
| GATE | 2.0 to 2.2 V | follower gate, held on CH |
| VLREF | 30 to 70 mV above GATE | preset level |
| HOLD, SHORT, PRESET and complements | 0 or VDD | controls from the trim DAC's shifters |
| IBIAS | 1 uA in at 27 C | bias, PTAT, ends in the diode MB1 |

## Trim DAC

The reference current is VREF over a 3.4 Mohm rhigh. A small amplifier holds the resistor's top at VREF, and the current is mirrored from MREF, 64 units of 0.5u/4u, to binary sources of 1 to 32 units. A set bit steers its source into D1, a clear bit into D2, and one fixed unit always goes to D2. Code 32 thus puts 32 units on each side, and a higher code moves OUT down, like a higher INN. One more unit goes into D2 during the trials only (while SHORT is high) and is dumped to VSS otherwise. It sets the tried code half a step lower, so the SAR, which keeps the highest code whose trial still asks for more, ends on the code nearest to zero offset, and the residual is within half a step plus the DAC's non-linearity at that code (see the design failure note on the major carry). The step at the input is 2 Iu/gm of one pair device. Since both Iu and the PTAT tail come from rhigh, the step is VREF times a ratio of like resistors. The start-up device MSTART conducts only while the resistor's top is a threshold below VREF, and its current also ends in the resistor. Until the amplifier's output GA is up, PG is also pulled by MPK, a 2:1 copy of the OTA's bias diode, which MPKS switches off once GA rises. The bank carries that pull's 1.2 to 3.6 uA while the reference is dead, and a held code steers up to all of it into D1, which the start-up kick can still hold down, so VREF restarts with any code after a loss of VDD.

The resistor was 4.1 Mohm in the first circuit, which gave a step of 0.288 mV at tt and 0.254 mV at ff_hot against the 0.28 to 0.40 mV window (step bench, schematic, in runs that are not recorded). At 3.4 Mohm the step is 1.2 times larger at every corner (see the results).

The reference amplifier is a cell of its own (`dacamp`), and `trimdac` holds it and the rest of the DAC (`dacbank`). The loop bench wires the two cells individually and breaks the reference loop between RT and the amplifier's input. Code bits 0 to 4 and the controls go through `upshift` cells. Bit 5 passes an inverter on VDDD first and is taken from OUTB, so that with VDDD off the DAC sits at code 32 and the OTA in normal mode.

| Port | Level | Function |
|---|---|---|
| VDD, VSS | 3.0 to 3.6 V | supply |
| VDDD | 1.08 to 1.32 V | logic supply, may be off |
| VREF | 1.2 V | reference input, gate load only |
| CODE0 to CODE5, HOLD, SHORT, PRESET | VDDD logic | trim code and controls |
| HOLDH, HOLDHB, SHORTH, SHORTHB, PRESETH, PRESETHB | 0 or VDD | controls for the OTA |
| D1, D2 | 0.5 to 0.8 V | current outputs into the first-stage loads |
| IB | bias | gate of the OTA's bias diode, for the start-up pull on PG |

## Verification

Each bench is a plain deck in `benches/`:

| Bench | Deck | Prints |
|---|---|---|
| step | hokan_analog, code lines from kit buffers, DC sweep from code 31 to 33 | step_mv |
| cal | hokan from a settled supply | done_us, offset_mv, code, glitch_mv |
| cal_known | blocks wired as hokan, known offset vk_mv in series with INP, codes 31 and 33 forced through kit multiplexers before the SAR takes over | done_us, step_mv, offset33_mv, code, predicted, code_error |
| loop | blocks wired as hokan_analog with its wire loads, both loops broken | pm_deg, pm_main_deg, pm_dac_deg, ugf_hz, dc_sign |
| restart | hokan_analog from a VDD ramp with VDDD up, a held code and the controls low | vref_v, ready_us |

In cal and cal_known the residual and the code are read in windows that start at DONE's rise, so a run without DONE has no figures and fails. The offset that a trial sees at code n is V(C1) - V(C2) in the closed loop at that code, the known source included, plus half a step from the rounding unit, and the SAR must end on the highest code at which that is still positive. The predicted code is therefore 32 + ceil(offset33_mv / step_mv + 1/2). cal_known runs at +2 and -2 mV. The step deck sweeps the code in DC because an operating point solved afresh at code 33 does not converge at ss_cold, and cal_known forces the codes in the transient because the co-simulation runs only once in an ngspice process.

`make threshold` (`mk/threshold.mk`, `scripts/threshold.py`) runs cal_known at each corner with the known offset swept so that the offset at code 33 runs from -0.075 to +0.075 mV in 0.025 mV steps, plus one probe point at vk_mv = 0.3. With the rounding unit the ideal decision threshold is an offset at code 33 of minus half a step, and the target fails if the code change lies more than 0.05 mV from it. Results go to `build/threshold`.

## Results

Every figure below is from the schematic, one bench at one corner with `signoff sim signoff/hokan.toml BENCH --corner CORNER --samples 0 -j 1`, recorded with commit 5290182. The cells were those of that commit, that is the OTA and the trim DAC before the rounding unit, around the first core (rhigh ratio resistors, 32 Q2 units, nulling resistor 20 kohm), before the core was rebuilt and drawn. The figures of the macro with the rebuilt, extracted core are in the README. The powerup runs add `--at vdd=` at the corner's own supply.

| Figure | Window | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Trim step at the input (mV) | 0.28 to 0.40 | 0.344 | 0.360 | 0.304 | step |
| Residual offset after calibration (mV) | at most 0.5 | 0.030 | 0.361 | 0.103 | cal |
| Final code, no mismatch | | 32 | 31 | 32 | cal |
| DONE after the start of the run (us) | | 36.505 | 36.506 | 36.505 | cal |
| VREF glitch after DONE, settled supply (mV) | at most 50 | 0.65 | 1.08 | 1.49 | cal |
| Known offset +2 mV: code, predicted | | 37, 37 | 37, 37 | 38, 38 | cal_known |
| Known offset -2 mV: code, predicted | | 26, 26 | 26, 26 | 25, 25 | cal_known |
| Phase margin, main loop (deg) | at least 45 | 78.1 | 79.1 | 78.6 | loop |
| Phase margin, DAC reference loop (deg) | at least 45 | 68.8 | 70.3 | 66.8 | loop |
| Unity-gain frequency, main loop (kHz) | | 171 | 103 | 364 | loop |
| Sign of the DC loop gain, main loop | +1 | +1 | +1 | +1 | loop |
| VREF 20 us after a 10 us ramp (V) | 1.10 to 1.30 | 1.2059 | 1.2090 | 1.2104 | startup, `--at ramp_us=10` |

The cal_known runs were made before the Miller switch was split into halves, which touches only the entry and hand-back edges and not the code. At ss_cold the offset at code 32 is within a few uV of zero, so code 31 and 32 are equally right and the residual is one step. The main loop's margin was 79.1 deg at tt in the first circuit without wire loads and is 78.1 deg with them.

The powerup bench on the cells of commit 5290182 gives the figures below. At ff_hot it stopped in the solver during the supply ramp (see the design failure notes), so the ff_hot column is from `cells/ota.spice` of commit 63e54e0, which differs only in the Miller switch being one device on HOLD rather than two halves.

| Figure | Limit | tt | ss_cold | ff_hot (previous commit) |
|---|---|---|---|---|
| glitch_mv | at most 50 | 0.64 | 1.09 | 1.48 |
| ready_us | at most 100 | 38.4 | 50.1 | 35.5 |
| vref_v | 1.10 to 1.30 | 1.2059 | 1.2098 | 1.2104 |
| gate_droop_mv | | 0.79 | 0.89 | 0.88 |
| code | | 32 | 31 | 32 |

The decision threshold below was taken with `make threshold` (tt and ff_hot) and `python3 scripts/threshold.py ss_cold` on the rebuilt core with the rounding unit, cal_known at each corner, extracted core and schematic blocks, recorded with commit 18cc53a. The threshold lies between the last offset at code 33 that gave code 32 and the first that gave 33, and the ideal is minus half a step.

| Corner | Code 32 up to (mV) | Code 33 from (mV) | Ideal, minus half a step (mV) | Threshold from the ideal (mV) |
|---|---|---|---|---|
| tt | -0.2009 | -0.1509 | -0.1761 | -0.025 to +0.025, middle +0.000 |
| ss_cold | -0.2056 | -0.1307 | -0.1807 | -0.025 to +0.050, middle +0.013 |
| ff_hot | -0.2038 | -0.1789 | -0.1540 | -0.050 to -0.025, middle -0.037 |

At ss_cold three of the eight runs stopped at their initial operating point in every one of their five tolerances (known offsets of +0.2115, +0.2615 and +0.3 mV), so its interval is three points wide. The threshold lies within 0.05 mV of the ideal at every corner, with the upper edge of the ss_cold interval and the lower edge of the ff_hot interval at 0.05 mV. The table taken on the first core before the rounding unit, with the ideal at 0 mV, gave -0.020, 0.000 and -0.037 mV (recorded with commit 5290182).
