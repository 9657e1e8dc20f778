# SAR calibration logic

The SAR is the macro's only logic. It waits for POK, isolates the OTA from the follower gate, trims the OTA offset with a 6-bit successive approximation and hands the loop back with the final code. It is written in SystemVerilog (`rtl/sar.sv`, module `sar`, with the latch clock gate in `rtl/sar_clock_gate.sv`) and runs inside ngspice through d_cosim and Icarus, wrapped by the cell `sar_logic` in `cells/sar_logic.spice`.

## Operation

One clock cycle is 1 us. RST_N resets every flip-flop asynchronously. The wait after POK is 2 cycles of synchroniser and 12 of settling. The sequence below counts edges from the one at which the synchronised POK goes high (edge 0).

| Edge | Phase | Action |
|---|---|---|
| 1 to 12 | settle | wait for VREF and the OTA |
| 13 | entry | hold rises |
| 14 | entry | short and preset rise, code stays 32 |
| 15 + 3k | trial (e0) | apply the previous decision, set trial bit 5 - k, preset high |
| 16 + 3k | amplify (e1) | preset low |
| 17 + 3k | compare (e2) | latch_en high, lclk pulses in the low half of this cycle |
| 33 | hand-back | apply the bit 0 decision, preset high, short low, latch_en low |
| 34 | done | preset and hold low, done high |

Here k runs from 0 (bit 5) to 5 (bit 0). The comparator result is sampled at the e0 edge that follows each compare, which is also where latch_en falls. A trial bit is kept when cmp is high, since cmp high means the OTA output is above VLREF and more code is needed. This rule is the localparam `KEEP_LEVEL` and follows the loop sign chain in the core's file.

DONE therefore rises 34 cycles after the synchronised POK, which is the 36th rising CLK edge after POK rises when the first edge that samples POK high is counted as edge 1. After DONE the code and DONE hold until RST_N falls, and POK is ignored.

Two cases need a rule of their own, and we chose as follows:

- A loss of the synchronised POK at any time before DONE (settling wait, entry, steps or the first hand-back edge) returns the machine to idle with code 32 and hold, short and preset low. It restarts when POK comes back.
- No reset synchroniser is used on RST_N. After release every flip-flop either stays in its reset state or samples POK, so recovery timing on RST_N cannot corrupt the state.

## State encoding and recovery

The controls hold, short, preset, latch_en and done are bits of the 6-bit state register, so each comes straight from a flip-flop and every state carries exactly its own combination. The lowest bit only separates IDLE from SETTLE and ENTRY_SHORT from TRIAL, whose controls are equal.

| State | Encoding | Controls high |
|---|---|---|
| IDLE | 000000 | none |
| SETTLE | 000001 | none |
| ENTRY_HOLD | 000010 | hold |
| ENTRY_SHORT | 001110 | hold, short, preset |
| TRIAL | 001111 | hold, short, preset |
| AMPLIFY | 000110 | hold, short |
| COMPARE | 010110 | hold, short, latch_en |
| HANDBACK | 001010 | hold, preset |
| CALIBRATED | 100000 | done |

The bits are read from the top as done, latch_en, preset, short, hold and the low bit. The other 55 codes are illegal. A dip of VDDD without RST_N can leave any value in the registers, and we recover as follows:

- An illegal code goes to IDLE at the next rising edge, with code 32 and every control low. Until that edge its controls can be any combination, and a latch_en bit can give one lclk pulse, which is harmless because cmp is sampled only in COMPARE. With POK high the SAR then calibrates afresh and DONE rises 34 edges after the recovery edge.
- IDLE sets code, count and bit index again at every edge, so a corrupted code does not outlast one cycle in idle.
- A named state with a corrupted count, bit index or code runs on through the sequence while POK is high. It reaches CALIBRATED within 37 edges (the worst case is SETTLE with count 12), so the loop is closed again by then, but the final code can be wrong. With POK low the abort returns every state but CALIBRATED to idle.
- CALIBRATED keeps whatever code it holds, and a corrupted state that lands on it raises DONE with that code.
- DONE can fall after a dip and rise again when the new calibration ends, so logic that reads DONE must not assume it stays high.

RST_N is therefore still required after any loss of VDDD. The recovery guarantees only that no illegal combination of controls lasts beyond one clock cycle and that the loop is closed again within 37 cycles. It cannot tell a corrupted code from a good one.

The state is a plain vector with named codes rather than an enum, so that the testbench can write an illegal code into it. Yosys does not recode it as an FSM because its bits drive ports, so the encoding and the default branch survive synthesis.

## Latch clock

The comparator latch is clocked by lclk, which is !CLK AND latch_en. It is made in the logic by `sar_clock_gate`, so it is synthesised and timed with the rest of the SAR. The gate is the kit's lgcp arrangement on the inverted clock: a latch that is transparent while CLK is high catches latch_en, and its output is ANDed with !CLK. The latch therefore evaluates on the falling CLK edge in the middle of the compare cycle, 1.5 cycles after the preset is released, and lclk falls at the rising edge where the SAR samples cmp. latch_en changes only just after a rising edge, while CLK is high and the gate's output is low, so every lclk pulse spans a whole low half of CLK.

The enable latch is cleared by RST_N. Without this, a clock held low through reset would leave lclk unknown until the first rising edge, and in the co-simulation the dac_bridge would put its 0.6 V unknown level on the latch clock.

## Ports

| Port | Dir | Function |
|---|---|---|
| clk | in | 1 MHz clock |
| rst_n | in | reset, low active, asynchronous assert |
| pok | in | power good, asynchronous |
| cmp | in | latch output, high when OUT is above VLREF |
| code[5:0] | out | trim code, 32 in idle |
| hold | out | OTA output released from the follower gate |
| short | out | INN on C2 and Miller capacitor out |
| preset | out | OTA output preset to VLREF |
| latch_en | out | latch clock enable |
| lclk | out | latch clock, !CLK AND latch_en from the clock gate |
| done | out | calibration finished |

Every output but lclk comes straight from a flip-flop. The wrapper `sar_cosim` in `rtl/sar_cosim.sv` has one input vector `in[3:0] = {cmp, pok, rst_n, clk}` and one output vector `out[11:0] = {done, lclk, latch_en, preset, short, hold, code}`, so that no simulator can reorder the ports.

The cell's port order is:

```
sar_logic VDDD VSS CLK RST_N POK CMP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD SHORT PRESET LATCH_EN LCLK DONE
```

In `hokan` the LCLK pin drives the latch's clock directly. LATCH_EN stays connected to a net of the same name and has no load there.

## Build

`mk/sar.mk` is included from the top Makefile and run from the repository root:

```
make sar
```

It compiles the three RTL files with `iverilog -g2012 -Wall -s sar_cosim` into `build/sar/sar.vvp`, which is what d_cosim loads. `make sar-tb` runs the testbench and the reset test (below), and `make sar-clean` removes `build/sar`.

## Co-simulation cell

Inputs enter through one `sg13g2_buf_1` each on VDDD, then an adc_bridge. The logic drives a dac_bridge, and every output pin is driven by a standard cell on VDDD (`sg13g2_buf_4` for CODE and DONE, `sg13g2_buf_2` for the rest, LCLK included), so the outputs have real edges and drive strength.

| Element | Setting |
|---|---|
| adc_bridge | in_low = in_high = 0.54 V, rise and fall delay 100 ps |
| d_cosim | simulation = "ivlng", sim_args = ["$ROOT/build/sar/sar.vvp"], delay 1 ns |
| dac_bridge | out_low 0 V, out_high 1.2 V, out_undef 0.6 V, t_rise = t_fall = 2 ns |

Notes on these settings:

- The input threshold is a single fixed number at half of the lowest VDDD (1.08 V). The bridges cannot follow VDDD, and the receivers give rail-to-rail edges, so one threshold serves 1.08 to 1.32 V. We leave no unknown band because an X on clk reaches Icarus as two rising edges (0 to x, then x to 1).
- The dac_bridge high level is fixed at 1.2 V, within 0.12 V of VDDD at every corner. It only drives the gates of the output buffers. The quiet VDDD current of the cell bench, cell included, was about 3 nA at 1.2 V and 13 nA at 1.32 V (recorded with commit 5ee82e8), where the output buffers' PMOS see only 0.12 V of gate drive to turn off.
- `$ROOT` is replaced by the repository root by the sign-off tool. A deck run by hand needs a copy of the cell with the path filled in.
- `ivlng` is given by name. d_cosim looks it up in ngspice's library directory, fixed when ngspice was built (`/usr/local/lib/ngspice` on our machines), and ivlng.so finds `libvvp.so` and `ivlng.vpi` there too. The cell therefore carries no absolute path, but it needs an ngspice built with that library directory.
- d_cosim vectors are MSB first, so `d_in[0]` is `in[3]` (cmp) and `d_out[0]` is `out[11]` (done).
- LCLK passes through the input receiver, the bridges, the d_cosim delay and its driver, so it follows CLK by about 6 ns where the kit NOR2B that made it before took about 1 ns (runs not recorded). Both of its edges are far from the compare edge and the latch's decision window.

## Verification

We checked the RTL alone in Icarus with an edge-by-edge reference of all outputs, and the cell in ngspice at typical with the kit standard cells. The comparator stand-in fires on CLK AND LATCH_EN and returns cmp high while the code is at most a target code.

The rows marked RTL and the testbench figures are from `bash benches/sar/run.sh` on commit e2cc7b6. The other rows are from a cell bench in ngspice that is not kept in the repository, recorded with commit 5ee82e8, before the latch clock gate moved into the RTL and the controls into the state register. No later run of them is recorded.

| Check | Result |
|---|---|
| final code for targets 0, 17, 32, 45, 63 (RTL and cell) | equal to the target |
| DONE edge after POK rises | 36th rising edge, 40.506 us with POK at 5.3 us |
| LATCH_EN pulses | exactly 6 |
| POK glitch of 2 us after DONE | code, DONE, hold, preset unchanged |
| POK lost while settling or stepping, reset while stepping (RTL) | back to idle, then a normal calibration |
| each of the 55 illegal state codes, written with POK high at every phase from the first settling edge to DONE (RTL) | idle at the next edge, then a normal calibration to a new target |
| the same codes written after DONE with POK low (RTL) | idle at the next edge, then a normal calibration once POK is back |
| idle with count, bit index and code corrupted (RTL) | code 32 at the next edge, then a normal calibration |
| SETTLE with count 12, COMPARE with bit index 7, TRIAL with bit index 6, CALIBRATED early (RTL) | CALIBRATED within 37 edges and held there, then a normal calibration after RST_N |
| testbench figures (`bash benches/sar/run.sh`) | failures 0, cases 202, unknown outputs after reset 0 |
| cell at VDDD 1.08 and 1.32 V, target 45 | code 45, same DONE edge |
| 60 us transient of the cell bench | about 3.5 s on one thread |

## Hazards and failures met

- Every deck must hold RST_N low at time zero. The RTL has no initial blocks, so without a reset the state stays X and the dac_bridge drives its 0.6 V unknown level. We saw exactly this when RST_N started high.
- A latch clock of CLK AND latch_en carried a short pulse at every e0 edge after a compare, because latch_en falls one clock-to-output delay after CLK rises (3.4 ns in the cell bench, recorded with commit 5ee82e8), and that pulse once flipped the SR latch while the SAR sampled it (doc/failures.md). The gate is now !CLK AND latch_en: the latch evaluates on the falling edge in the middle of the compare cycle, and latch_en changes only while CLK is high, when the gate's output is low anyway.
- XSPICE lowers trtol to 1 when A devices are present, which made the cell bench about three times slower. `set xtrtol=7` before `run` restores the normal value and left every result unchanged.
- Icarus 13 evaluates `$isunknown` of a concatenation as true inside a condition even when every bit is known. Our testbench counts unknown outputs with `^{...} === 1'bx` instead.
- Verilator's lint warns that the port name `short` is a C++ keyword (SYMRSVDWORD). The wrapper keeps it off the co-simulation interface.
