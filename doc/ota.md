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

The OTA is a plain two-stage Miller amplifier. The NMOS mirror ML1/ML2 loads the pair, D1 is the first-stage output, and MN2 with the PMOS source MP2 (4 uA) is the second stage. MN2 is three loads wide at three times their current, so D1 balances at D2's level and the systematic offset stays small. Compensation is an 8 pF MIM capacitor with a 20 kohm rppd zero resistor.

The core's gain from VREF to C1 - C2 is only about 0.36 V/V (scratch deck at tt, schematic), so the loop crosses near 170 kHz with 8 pF and keeps a slew rate of 0.25 V/us at D1. An earlier cut of this cell fed only 1/16 of the pair current to a clamped high-impedance node. It met its own block decks with a stand-in core of gain 1 to 10, but in the macro it could not follow the start-up kick and the loop relaxed (see the design failure notes).

| Mode | HOLD | SHORT | PRESET | State |
|---|---|---|---|---|
| normal | low | low | low | INN on C1, Miller capacitor in, OUT drives GATE |
| hold | high | low | low | GATE held on the 3 pF capacitor CH |
| calibration trial | high | high | pulsed | INN on C2, Miller capacitor out, OUT preset to VLREF through 2 Mohm, D1 tied to D2 |
| hand-back | high | low | high | capacitor back in, OUT returns to the held gate level |

With SHORT high, both plates of the Miller capacitor are disconnected, and the capacitor keeps its normal-mode charge through the calibration. During a preset, D1 is also tied to D2, so every trial starts from a balanced first stage rather than from the rail that the last trial left.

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

The figures below are from scratch decks of the earlier OTA cut and hold for the trim DAC only: the step at the input is 0.331 mV at tt, 0.333 mV at ss and 0.330 mV at ff at 27 C, and 0.321 to 0.353 mV from -40 to 125 C (decks `dac_<corner>_<temp>`, schematic). The OTA's figures in the macro come from the loop, cal and powerup benches and are listed in the README.
