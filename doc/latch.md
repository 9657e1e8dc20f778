# Latch and level shifters

The latch cell decides the sign of the OTA output against VLREF once per calibration clock and hands it to the SAR at VDDD level. It contains a clock up-shifter, a StrongARM comparator on sg13_hv devices with sampled inputs, an SR latch that holds the decision between pulses, and two hv to lv shifters for CMP and POK. The up-shifter is a cell of its own (`upshift`) and is meant for the lv to hv shifters of the trim DAC as well.

Both cells are plain subcircuits. A deck that instantiates `latch` must include `cells/upshift.spice` and the kit's standard-cell netlist as well as `cells/latch.spice`.

## Ports

`upshift VDD VDDD VSS IN OUT OUTB`

| Port | Dir | Domain | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | output side |
| VDDD | supply | 1.08 to 1.32 V | input inverter, and the sink of the default pull |
| VSS | ground | | |
| IN | in | VDDD | logic input from a standard cell |
| OUT | out | VDD | follows IN, low while VDDD is off |
| OUTB | out | VDD | complement of OUT, high while VDDD is off |

`latch VDD VDDD CLK OUT VLREF POK CMP POKL VSS`

| Port | Dir | Domain | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | comparator, SR latch, clock up-shifter |
| VDDD | supply | 1.08 to 1.32 V | output shifters |
| CLK | in | VDDD | gated latch clock, evaluates on the rising edge, low when idle |
| OUT | in | analog | OTA output, 1.9 to 2.4 V |
| VLREF | in | analog | replica of the follower gate, 1.9 to 2.4 V |
| POK | in | VDD | power good |
| CMP | out | VDDD | 1 when V(OUT) > V(VLREF) at the last rising edge of CLK |
| POKL | out | VDDD | copy of POK |
| VSS | ground | | |

## Up-shifter

The core is the usual cross-coupled pair. The NMOS pull-downs (1/0.45 um) are driven by IN and by its complement from a `sg13g2_inv_1` on VDDD. The PMOS loads are long (0.3/4 um), so the pull-downs still win with 1.08 V of gate drive against 3.6 V on the loads at ss and -40 C. The output inverters are deliberately weak (0.3/1 and 0.6/1 um). They drive 200 fF in about 10 ns and keep the crowbar charge of the slow X and Y edges small, which matters for the latch's average current.

A cross-coupled pair with both inputs low keeps whatever state it has, so the cell has its own default for VDDD off. Three long diode-connected PMOS (0.3/150 um) put GB at a third of VDD, 1.0 to 1.2 V. Each has its bulk on its source, so MPB and MPC need wells of their own. MN3 has its gate on GB and its source on VDDD. While VDDD is at 1.08 V or more its gate-source voltage is at most 0.12 V and it is off. Once VDDD has gone it conducts and drains Y through the diode MN4, which makes X high and OUT low, and the keeper MN5 then pulls Y to ground. MN4 blocks the reverse path from VDDD into a low Y. The divider is the only static current of the cell.

We first looked for a default with no static current at all. Every such device would have to tell VDDD at 0 V from VDDD at 1.08 V without a VDD-level copy of VDDD, which is the shifter problem again, so a few nA in the divider were accepted.

## Comparator

The comparator does not load OUT with its evaluation charge. OUT and VLREF are sampled onto 37 fF MIM capacitors (GP, GN) through small PMOS switches, which open before the evaluation starts and close after the reset. PMOS switches are used because an NMOS gate at VDD 3.0 V does not pass 2.4 V. Half-size dummy PMOS on the port side take back the channel charge of each switch. VLREF carries 96 fF inside the cell, so that the switch charge splits the same way on both sides when OUT is a high-impedance node with capacitance and VLREF is a low-impedance source.

The clock phases need no extra logic. The up-shifter raises CK before it lowers CKB and raises CKB before it lowers CK, because each slow PMOS pull-up waits for the fast pull-down on the other side. The switches follow CK through two inverters (SW), and the tail and the reset devices follow CKB inverted (EV). The switches therefore open 2.5 to 3.8 ns before the tail turns on and close 3.2 to 4.3 ns after the reset (schematic, the four cases below).

The StrongARM has an NMOS input pair (1/0.5 um), because 2.4 V of common mode at VDD 3.0 V leaves no room for a PMOS pair. The tail is long (0.5/2 um), so the pair works near weak inversion and the integration phase has gain. The regeneration nodes RP and RQ are reset to VDD while CLK is low. Each drives one inverter, so both see the same load whatever state the SR latch holds. A NOR SR latch follows and holds the decision until the next evaluation. In the macro the latch clock is !CLK AND LATCH_EN (a kit NOR2B in `hokan`), so the latch evaluates on the falling edge of the chip clock in the middle of the SAR's compare cycle, and nothing clocks it at the rising edge where the SAR samples CMP.

The hv to lv shifters are sg13_hv inverters on VDDD (PMOS 1/0.45 um, NMOS 0.3/0.45 um). A VDD-level high on the gate simply turns the PMOS off. A `sg13g2_inv_1` on VDDD follows each one, so no thin-oxide device sees VDD.

## Results

All figures are schematic simulations (ngspice, kit models, no mismatch) of scratch decks, one deck a case, which are not kept in the repository. The figures were recorded with commit 04781b8, and the decks were rerun on the same cells for commit 1fc8f76. `cells/latch.spice` and `cells/upshift.spice` have not changed since 04781b8. The diode models stay at dio_tt in every case.

| Case | Models | VDD | VDDD | Temperature |
|---|---|---|---|---|
| tt | mos_tt, res/cap/hbt typical | 3.3 V | 1.2 V | 27 C |
| ss30 | mos_ss, res/cap/hbt wcs | 3.0 V | 1.08 V | -40 C |
| ff | mos_ff, res/cap/hbt bcs | 3.6 V | 1.32 V | 125 C |
| ss36 | mos_ss, res/cap/hbt wcs | 3.6 V | 1.08 V | -40 C |

### Up-shifter

IN comes from two `sg13g2_inv_1` on a separate VDDD source. Delays are from IN at VDDD/2 to the output at VDD/2.

| Figure | tt | ss30 | ff | ss36 |
|---|---|---|---|---|
| Delay, 200 fF, worst of four edges | 9.7 ns | 9.7 ns | 10.7 ns | 8.5 ns |
| Delay, 50 fF, worst of four edges | 6.3 ns | 6.5 ns | 6.9 ns | 5.7 ns |
| Static current from VDD, either state | 6.8 nA | 2.7 nA | 11.6 nA | 8.4 nA |
| Static current into the VDDD pin | 0.05 nA | 0.003 nA | 17 nA | 0.003 nA |
| OUT peak, VDD ramped 0 to 3.3 V in 10 us, VDDD at 0 | 1.8 mV | 1.8 mV | 4.0 mV | 1.8 mV |
| OUT low after VDDD falls from 1.2 V to 0 in 0.2 us, IN high | 0.19 us | 0.22 us | 0.17 us | 0.19 us |
| Flip from a forced wrong state, VDDD at 0 | 15 ns | 25 ns | 15 ns | 12 ns |

The VDDD pin current at ff is leakage of the kit's `sg13g2_inv_1`. In the ramp decks VDDD arrives 30 us after the VDD ramp. OUT then follows IN high, and a second instance with IN low shows no glitch (at most 4 mV on OUT). With VDDD on and VDD ramping, both outputs end at the levels IN asks for. At ss36 the shifter still works with VDDD at 0.90 V, with 31 ns of delay at 200 fF.

### Latch

OUT is driven through 1 Mohm with 100 fF to ground, VLREF through 10 kohm, and CLK through two `sg13g2_inv_1`. The clock has nine 500 ns pulses at 1 MHz, and OUT - VLREF alternates between +1 mV and -1 mV in the pattern -1 +1 -1 +1 +1 -1 -1 +1 -1.

| Figure | tt | ss30 | ff | ss36 |
|---|---|---|---|---|
| +-1 mV at 1.9, 2.1 and 2.4 V, decisions correct | 9 of 9 | 9 of 9 | 9 of 9 | 9 of 9 |
| Decision threshold of OUT - VLREF, 1.9 to 2.4 V | -0.07 to -0.02 mV | -0.07 to +0.07 mV | -0.10 to -0.03 mV | -0.05 to -0.01 mV |
| CMP valid after CLK rises (50 % to 50 %) | 5.6 ns | 6.0 ns | 6.1 ns | 5.5 ns |
| POKL after POK crosses VDD/2 | 0.7 ns | 1.1 ns | 0.6 ns | 1.1 ns |
| Static current from VDD, CLK low and stopped | 6.8 nA | 2.7 nA | 12.9 nA | 8.4 nA |
| Average current from VDD with 1 MHz pulses | 0.34 uA | 0.28 uA | 0.44 uA | 0.38 uA |

The threshold is found by bisection to 8 uV, with the first decision forced the other way so that the SR latch has to flip. With the same 1 Mohm and 100 fF on both inputs it is +0.04 to +0.07 mV at 2.1 V. Nearly all the static current is the up-shifter's divider. The CMP delay is far inside the 100 ns that the SAR's timing constraints allow after the falling clock edge, and CMP holds its level through the whole clock period in every deck.

Kickback was taken with OUT and VLREF at 2.1 V and six clock pulses. Peak values are the largest deviation from the source voltage during a cycle.

| Condition on OUT | tt | Worst case |
|---|---|---|
| 100 fF, 1 Gohm source, peak within a cycle | +2.9 / -1.7 mV | +1.9 / -2.3 mV (ss30), +0.5 / -3.4 mV (ss36) |
| 100 fF, 1 Gohm source, step left by the first pulse | -0.75 mV | -2.5 mV (ss36) |
| 100 fF, 1 Gohm source, drift per later pulse | +0.01 mV | +0.02 mV (ss36) |
| 100 fF, 1 Mohm source, peak | +4.1 / -0.9 mV | +4.6 / -0.9 mV (ff) |
| 100 fF, 1 Mohm source, left at the next decision | 0.04 mV | 0.05 mV (ff) |
| latch pins only, 1 Mohm source, peak | +288 mV | +310 mV (ff) |
| latch pins only, 1 Mohm source, left at the next decision | 0.02 mV | 0.03 mV (ff) |
| VLREF through 10 kohm, peak | +3.8 / -0.9 mV | +4.5 / -1.0 mV (ff) |

The peaks come from the switch edges. The large one with only the latch's pins on a 1 Mohm source lasts a few ns, because that node has about 1 fF. The evaluation charge itself stays on GP and GN. The first pulse after a long idle leaves a step on a floating OUT, because the tail node comes back to 1.51 V between pulses instead of the 1.77 V it has at rest (tt). After that the net charge per cycle is close to zero. At ff the floating node is first moved by +3.9 mV of junction leakage (about 4 pA at 125 C) before any clock.

The input capacitance with CLK low is 40.6 fF on OUT and 138 fF on VLREF (tt). With CLK high the switches are open and OUT sees only their junctions.

### Supply order

The supply-order deck ramps VDD with VDDD off, turns VDDD on, clocks four pulses, stops the clock and then removes VDD with VDDD still on. With VDDD off, CMP and POKL stay at VDDD (0 V) and the current from VDD is the divider's. With VDD off and VDDD on, the hv inverters pull CMPN and POKN to VDDD, so CMP and POKL are low. The VDDD current in that state is at most 61 nA at ff, mostly leakage of the bench's and the cell's standard cells.

CMP is undefined until the first evaluation after VDD comes up. While VDD is below about 1.2 V the up-shifter does not yet hold CKB high, and EV follows VDD (up to 1.19 V at ss). The comparator may then make one decision at low supply. The SAR must not use CMP before it has clocked the latch once.

## Failures met during the design

The figures in this list are schematic results of earlier versions of the cells from scratch decks that are not kept in the repository, at tt unless a case is named. The decks of the results above were rerun on the current cells for commit 1fc8f76.

- The first comparator took OUT and VLREF straight onto the input gates. It gave the same decision every cycle even with 50 mV at the input (tt). The channel charge of the input pair, about 7.5 fC, moved OUT on its 100 fF by 75 mV during the decision, while VLREF on 10 kohm recovered in picoseconds. We added the sampling switches and capacitors.
- A separate phase generator (NAND and NOR after two inverters) gave only 0.3 ns between the switch edge and the tail edge. With longer inverters it drew 0.13 pC a cycle. The ordering of the up-shifter's own edges now sets the phases with 2.5 ns or more.
- Switches driven straight from CK, whose edges are slow, split their charge unevenly, and +-1 mV was decided wrongly at tt and ff. Two inverters now sharpen the edge.
- With 1 Mohm and 100 fF on OUT against 10 kohm on VLREF, the threshold was -0.3 to -0.4 mV at 2.1 V and -1.0 mV at 2.4 V (ss30), because the switch charge split differently between port and sampling capacitor on the two sides. The 96 fF on VLREF brought it within 0.1 mV. If OUT carries much less than 100 fF in the real OTA, part of this offset will return.
- With its first output inverters (0.5/0.45 and 1.2/0.45 um) the up-shifter drew 0.41 pC a cycle at tt with 10 fF loads, most of the latch's average current at the time. The weaker inverters conduct less while X and Y cross slowly and bring it to 0.27 pC.
- ngspice stopped with "timestep too small" on the VDD node in the latch decks. The decks place 10 pF at each supply pin behind the 10 ohm source resistance.

Mismatch is not simulated yet. The input pair and the sampling capacitors are small, and the calibration relies on the preamplifier's gain in its amplifying cycle to make the comparator's offset negligible.
