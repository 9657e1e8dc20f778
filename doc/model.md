# Model of the macro

The model (`hokan/model.py`) writes VREF of the calibrated macro as the core's equations, with every parameter fitted from small decks of the blocks at the corner. The model bench (`python3 -m hokan.modelbench`, bench `model`) runs those decks, fits the model, calibrates and sweeps the transistors through the tc bench in the same run, and prints the largest difference between the two over every 1 C point from -40 to 125 C. The transistor figures are from the schematic with the extracted core, and every other figure in this note is from the model. Unless a line names another run, every figure is from the model bench at tt in the clean-clone CI run quoted in the README, with gmin at 1e-12. Figures from the earlier run on the tree committed as 67b30f6, with gmin at 1e-11, say so.

## Equations

Each line is a named function or term in `hokan/model.py`. T0 is 27 C, VT = kT/q, and units are per npn13G2 unit (Q1 192, Q2 48, Q6 48).

- Junction: VBE(T, IC) = n(T).[VG0 - (VG0 - V0).T/T0 - eta.VT.ln(T/T0) + VT.ln(IC/I0)], with the emission coefficient n(T) = n0 + n1.(T - T0) of the kit's VBIC card. At 27 C n(T) puts dVBE 2.3 % above VT ln 32. The usual form without the scaling misses VBE by 0.08 mV, from a fit whose run is not recorded.
- Current gain: beta(T) = beta_inf.exp(-dEG/kT), fitted on its own for a Q1 unit, a Q2 unit and a Q6 unit, since beta depends on the density.
- Resistors: R(T) = R27.(1 + tc1.dT + tc2.dT^2) for each resistor of the core, measured in the core itself.
- Collector-substrate leakage of one unit: iL(T) = iL,floor + iL,125.exp(-EA/k.(1/T - 1/T125)). The floor is the solver's junction shunt (gmin, 1e-12 S), which the transistors carry as well.
- Loop: Rc1.(IC1 + 192.iL) - Rc2.(IC2 + 48.iL) = dC, where dC = V(C2) - V(C1) = dC32 + (code - 32).step is the residual offset that the loop holds.
- PTAT pair: IC1.(1 + 1/beta1).R1 = n(T).VT.ln(4.IC2/IC1), and I = IC1.(1 + 1/beta1) + IC2.(1 + 1/beta2).
- Curvature: IB6 = (I - VBE6/R3)/(1 + (beta6 + 1).R0/R3), solved with IB6 = 48.IC(VBE6)/beta6 by bisection on VBE6.
- Base node: VB = VBE2(IC2/48) + I.(R2 + R3) - IB6.R3.
- Output: VREF = VB.(1 + Rt/Rb) + (IC1/beta1 + IC2/beta2).Rt. The figure q6_term_mv is IB6.R3.(1 + Rt/Rb) at 125 C.
- Trim: the SAR ends on the code nearest to zero dC, so the residual at the input lies within half a step.
- Noise: vn = sqrt(integral of S(f) df) over the .noise spectrum of the closed loop, by trapezoids.

## Decks of the fit

The decks are in `benches/model/`. Each includes the corner's header and netlist, so the core is the one under test, and none of them is the sweep that the model is compared with.

| Deck | Circuit | Gives |
|---|---|---|
| unit.sp | a Q2 unit at 0.235 uA, a Q1 unit at 7.33 nA and a Q6 unit at 1 uA, DC sweep -40 to 125 C, collectors 1.17 V above the substrate | VG0, V0, eta, n0, n1, beta of each density, leakage |
| resistors.sp | the core with its transistors held off, three passes with the junctions at or near zero bias | R27, tc1 and tc2 of Rc1, Rc2, R1, R2, R3, R0, Rt, Rb |
| trim.sp | hokan_analog closed at code 32, its operating point started from the tc bench's calibrated state, then carried to code 33 by a DC sweep of bit 0 | dC32 and the step |

The unit and resistor decks are solved at reltol 1e-7 and the trim deck at 1e-6, because at the macro's 1e-3 the DC temperature sweep of a unit scatters VBE by up to 0.2 mV about a smooth curve. We hold every junction near zero bias in the resistor deck, because gmin across 192 units otherwise reads as a 0.1 % resistor error, which is 0.4 mV at VB. The trial runs that showed the 0.2 mV scatter and the 0.1 % error are not recorded.

## Parameters at tt

Run: the model bench at tt in the clean-clone CI run quoted in the README (`signoff sim signoff/hokan.toml model --corner tt --samples 0 -j 1` runs it alone), calibrated code 32. The values are those of the fitted macro that the run writes to model.json.

| Parameter | Value |
|---|---|
| VG0, V0.n0, eta | 1.0376 V, 0.6270 V, 2.240 |
| n0, n1 | 1.0234, 171 ppm/K |
| beta_inf and dEG of Q1, Q2, Q6 units | 95.8 and -39.7 meV, 98.0 and -48.2 meV, 86.0 and -57.9 meV |
| leakage floor, at 125 C, EA | 1.17 pA, 81.4 pA, 1.18 eV |
| Rc1, Rc2 | 168.9 and 21.11 kohm |
| R1, R2, R3, R0 | 65.02 kohm, 1354.6 ohm, 31.16 kohm, 84.91 ohm |
| Rt, Rb | 18.47 and 100.29 kohm |
| rppd tc1, tc2 (string units) | 112 ppm/K, 0.38 ppm/K2 |
| R0 tc1 | 78 ppm/K |
| dC32, step | -0.040 mV, 0.350 mV |
| offset gain dVREF/d(dC) | -2.59 |

The run on 67b30f6 (gmin 1e-11) gave the same VBE and resistor parameters within one in the last digit shown, but beta_inf and dEG of 165.7 and -16.0 meV for the Q1 unit, 102.3 and -46.4 meV for Q2 and 86.7 and -57.7 meV for Q6. The Q1 unit runs at 7.33 nA, where the shunt of 1e-11 S took a visible share of its base current. In that run the VBE fit missed by at most 1.7 uV, n(T) by 7e-5 and the resistor fits by 20 ppm; the CI run does not print the misfits.

## Agreement

The model's VREF differs from the transistors' by at most 0.193 mV (vref_err_mv), at 125 C, against the limit of 1 mV of the row model_vref. The model's box TC is 9.13 ppm/C, where the transistors give 9.17 ppm/C in the same run.

In the run on 67b30f6 (gmin 1e-11) the difference was 0.374 mV at 125 C, with the model 0.1 to 0.25 mV high from -40 to 20 C and 0.05 to 0.14 mV low from 50 to 115 C. Of that, the model's dC held at its 27 C value accounted for about 0.05 mV of the cold difference and 0.12 mV of the hot one (a separate DC sweep of the closed loop, not recorded), and the rest of the cold difference was not traced. The CI run prints only the largest difference and where it lies.

The model's Q6 term at 125 C is 4.70 mV at 58.5 uA of Q6 collector current (q6_term_mv and q6_collector_125c_ua). The model bench does not sweep without Q6; the tc bench's sweep with Q6's base on its emitter is the transistors' comparison (box TC 26.50 against 9.17 ppm/C at tt in the clean-clone CI run of commit 3650c49; in the run quoted in the README the sweep without Q6 had no value at tt, see the design failure notes).

## Curvature window

Scaling the model's Q6 term and taking the box TC of its VREF at tt gives the table below. The model is the one fitted in the run on 67b30f6, with gmin at 1e-11. No committed code scales the term, and the run that made this table is not recorded.

| Q6 term at 125 C (mV) | 0 | 2.4 | 3.3 | 3.8 | 4.75 | 5.7 | 6.7 | 7.6 |
|---|---|---|---|---|---|---|---|---|
| Box TC (ppm/C, model) | 24.7 | 13.9 | 9.8 | 7.9 | 8.5 | 10.2 | 13.6 | 18.2 |

The row model_q6_term therefore holds the term from 3.5 to 6.0 mV. A term sized for the concave bow alone is too small, because the collector-substrate leakage of the Q1 array lifts the hot end as well. At 2.4 mV the model leaves 13.9 ppm/C at typical, and 24.7 ppm/C without the term.

## Planted fault

fault_circuit_model splits the emitter string as 2 units of R2 and 22 of R3, instead of 1 and 23, in the table of `scripts/gen_core_array.py` that types out the resistor rows and drives the layout. The PTAT share is unchanged, but the foot node X ends 4 % lower. The model then gives a Q6 term of 2.63 mV at 125 C, outside the window, and still agrees with the transistors within 0.47 mV. Both figures are from the model bench on the patched tree, and that run is not recorded.

## Records

`make model-records` writes `doc/records/model.md` from the model: the VREF spread after calibration over many draws, the offset and quantisation over every code, and the noise spectrum of the noise bench at tt.
