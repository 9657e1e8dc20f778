# Design failures met on the way

Each note gives what was seen, the cause and the fix. All are from the schematic or the benches. A scratch deck or scratch run is one that is not kept in the repository.

## VCORE at 3.1 V in the first start-up run

The first run of core, iso, follower and start-up (scratch deck at tt) settled with VCORE at 3.13 V and both collectors near 2.9 V, so VCE of Q2 was about 2.5 V. The beta multiplier ran at 1.9 uA instead of 1 uA, because the pair is only moderately in weak inversion (n near 1.8) and a 70 kohm Rs was too small. The iso source, a 16:1 mirror of it, then pushed 30 uA into VCORE, more than a 1u/4u shunt could sink. We raised Rs to 66 um of rhigh (99 kohm, 1.1 uA) and widened the shunt.

## VCORE 0.64 V above VREF

With the shunt at 2u/2u and 5 uA, its |VGS| was 1.29 V against 0.64 V for the 10u/1u reference device, so VCORE sat at 1.85 V, 0.8 V above VB. The shunt is now the same size as MR at ten times its current, which puts VCORE 0.18 V above VREF (1.40 V, VB + 0.37 V at tt).

## Curvature of the npn13G2 Brokaw core is convex at the hot end

With Q6 out, the swept core (ideal loop, code free, scratch deck) gave VREF falling slowly to 100 C and then rising by 2.8 mV to 125 C, a convex bow and a box of about 14 ppm/C at tt. The rhigh resistors fall by 2000 ppm/K, so the core current grows faster than T, and collector-substrate leakage of the 128 Q1 units (about 14 nA at 125 C) adds to Rc1's drop. Q6 with its base on VB, its base current added through Rt, added a near-linear term and left the box at 15 ppm/C, so it did not correct this bow. The core was then rebuilt in rppd with Q6's base on the foot node X of the emitter string (see the note on the collector-substrate leakage below).

## Power-up stalled at 55 us

The first whole power-up at tt stopped with 'timestep too small' in a Q1 unit after 7 minutes of CPU. Self-heating of the unit HBTs was on. It is now off (a unit dissipates about 0.2 uW), and reltol is 1e-3, which halved the Newton iterations. About 420 PSP transistors (through OSDI) take three quarters of the load time, so the level shifters and standard cells, not the 217 HBTs, set the run time.

## OTA could not follow the start-up kick

The first OTA cut divided the pair current by 16 into a node clamped near the second stage's threshold, for a loop gain that suits a core gain of 1 to 10. The core's real gain from VREF to C1 - C2 is about 0.36 (scratch deck at tt). In the macro at tt the kick lifted the gate, the gate then fell back as soon as the kick stopped, and VREF relaxed between 0.8 and 1.1 V with the kick firing again and again. We replaced the cell with a plain Miller OTA (D1 the high-impedance node, 8 pF) whose D1 can integrate.

## Kick into the gate dragged the OTA the wrong way

With the plain OTA, a kick into the follower gate still dragged D1 up through the Miller capacitor. When cold, the gate fell by 0.7 V after the kick stopped and the kick fired again. The kick now pulls D1 low, so the OTA's own second stage lifts the gate, and it has hysteresis (on below about 0.55 V once it has turned off).

## Timestep too small in the HBT array

Power-up and tc runs stopped at random points with 'timestep too small' reported in the first Q1 unit, usually within a few ns of a clock or supply-ramp edge, at some corners and not others. Tighter reltol, gmin, rshunt and KLU alone each cured one case and not the next. A truncation-error tolerance of trtol=1 (with abstol 1e-10, vntol 1e-5, KLU) carried a failing ff_hot power-up through at about twice the run time, but a whole run still stalled in 19 of 30 mismatch samples. Adding cshunt=1e-15 (1 fF from every node to ground, far below the wire loads) carried the failing ss_cold power-up and mismatch sample 1 through. The tc sweep still stalled during its ramps, so it now sweeps in DC outward from 27 C. The cause inside the solver was not found.

## Collector-substrate leakage of the larger Q1 array

With 192 Q1 units, each carrying about 7 nA, the collector-substrate leakage of the array at 125 C is a few percent of Q1's current. The loop holds the collector drops equal, so the leakage raises the effective collector ratio M, and VREF rose by about 4 mV between 100 and 125 C with Q6's base tied off. Q6 was sized against this rise rather than against the concave bow alone: 48 units on the foot node X of the emitter string, with R2 one unit of 24, so X reaches 0.535 V at 125 C. The runs that gave the 4 mV rise and the 0.535 V are not recorded. The tc bench at tt (`signoff sim signoff/hokan.toml tc --corner tt --samples 0`, extracted core, recorded with commit 5d5e46a) gave 7.47 ppm/C with Q6 and 27.52 ppm/C with its base tied off.

## VCE of Q6 during the start-up overshoot

The first cut of the second follower had its gate on GATE. In the power-up at ss_cold with VDD at 3.6 V, VREF overshoots to about 1.6 V some 5 us after the kick releases D1, and GATE with it, so Q6's collector went to 1.61 V while Q6 was off (powerup bench, schematic). The follower's gate is now on VCORE, which the iso stage holds a fixed step above VREF and which collapses during that overshoot because the core then draws more than the iso source gives. VCE6 is 0.57 to 0.73 V from -40 to 125 C in a DC sweep at tt.

## Timestep too small with the rebuilt core

With the rebuilt core (360 HBT instances and 202 rppd units) the power-up stopped with 'timestep too small' at tt, ss_cold and ff_hot, at different times for each solver setting (trtol=1 with the trapezoidal rule, gear with reltol 1e-3, gear with gmin 1e-11), mostly a few ns after a clock edge and once while the kick's inverter chain flipped. The node that ngspice names is always the first HBT in the netlist, because only the built-in VBIC model reports its own convergence. A 10 fF shunt on every node (cshunt=1e-14) carried tt, ss_cold and ff_hot through. 100 fF carried the last failing case too, but it cut the phase margin of the main loop from 67 to 8 degrees, so it was not kept. The extracted core runs with self-heating off, as the schematic does, and without its 72 HBT and 12 resistor dummies, which have every terminal on VSS.

## Loop phase margin with a 100 fF shunt on every node

A shunt of 100 fF on every node, tried as a solver aid, put a pole on a high-impedance node of the loop and left 8 degrees of phase margin at tt (loop bench, extracted core). With 10 fF the margin is 67 degrees, with 1 fF 74 degrees.

## Preset lost to the second stage

In the first circuit the OTA's output was preset to VLREF through 2 Mohm while the second stage stayed on. OUT ended each preset at 2.85 V (tt) and 3.28 V (ff_hot) against a VLREF near 2.14 V, every decision became a slew race, and the preset current lifted VREF by about 7 mV. The second stage is now switched off while PRESET is high and OUT is tied to VLREF through a transmission gate and 200 kohm. OUT now ends every preset within 0.1 mV of VLREF (scratch copies of the cal deck at tt and ff_hot, schematic).

## Hand-back kick through the Miller capacitor

With the preset fixed, the powerup bench gave a glitch of 41.0 mV at ff_hot. The Miller capacitor was reconnected at the hand-back cycle, with its OUT side on OUT preset at VLREF and its D1 side on D1 tied to D2. It took on VLREF - GATE (68 mV at ff_hot) plus D2 - D1, and once OUT rejoined the gate, D1 was dragged down and the gate pushed up by 54 mV. The OUT side now closes only at the last edge, when HOLD falls, so D1 lands at its closed-loop level from the stored voltage. The glitch fell to 14.3 mV.

## Miller capacitor drifted while floating

With both plates open through the calibration, both drifted down by 0.26 V at ff_hot (junction leakage at 125 C), and the jump back at reconnection changed the stored voltage by 8 mV. The D1 side now sits on D2 while SHORT is high. A later cut gated the OUT side by SHORT and PRESET in series, and at the hand-back edge, where SHORT falls as PRESET rises, both switches were on for a few ns and a railed OUT took 6.7 mV off the capacitor. The OUT side is now gated by HOLD alone, which does not change at that edge.

## Second stage halves came back a few ns apart

PRESETHB rises about 5 ns before PRESETH falls, so MN2 came back before MP2 and took about 80 fC from the gate at ff_hot (gate down 27 mV, VREF glitch 14 mV). The hold switch now closes about 40 ns after PRESET falls, behind an RC on its gates, and by then OUT has settled on the Miller capacitor's voltage. The powerup glitch at ff_hot fell to 1.5 mV. The same RC made the Miller switch open 40 ns before the hold switch at entry, and the gate droop grew to 1.34 mV at tt. The Miller switch is now two halves in parallel, on HOLD and on its delayed copy, so it opens after the hold switch and closes at once (droop 0.79 mV at tt).

## Trim step below its window at ff_hot

The step bench gave 0.288 mV at tt, 0.301 mV at ss_cold and 0.254 mV at ff_hot against 0.28 to 0.40 mV. The DAC reference resistor went from 4.1 to 3.4 Mohm, which scales the step by 1.2 at every corner.

## Operating point at code 33 did not converge at ss_cold

A second `op` at code 33 after one at code 31 ended in NaN at ss_cold, and so did a first `op` at code 33, with the first circuit's OTA and DAC as well. The step bench now sweeps a code source in DC from code 31 to 33, so each point starts from the last one.

## Co-simulation runs once in an ngspice process

In cal_known, an `op` or a `dc` sweep before the transient made the SAR's Icarus simulation refuse the transient ("This VVP simulation has already run and can not be reused"). The forced codes are now applied at the start of the transient, during the SAR's settling wait.

## Timestep too small in the HBT array, again

With the new OTA the solver stopped in the first Q1 unit in several runs, mostly at compare edges of the calibration: cal at ff_hot, cal_known at ss_cold (at the code edge at 0.5 us, which also fell on a clock edge). cal and cal_known now set method=gear, with which every run since has gone through. The powerup bench stopped at ff_hot at 35.0 us before COUT was added, at 18.3 us at ss_cold after it, and at 10.4 us at ff_hot (still in the supply ramp) after a change that only splits the Miller switch in two halves. That deck does not set method=gear. Small netlist changes move the stop from one corner to another, so the cause lies in the solver rather than in any one edge of the OTA.

## Wrong trim codes from the latch clock gate

With the output preset repaired, a power-up at tt (tc bench's calibration, extracted core) ended on code 40 instead of 32, and mismatch sample 13 of the power-up on code 7. The latch clock was CLK AND LATCH_EN. LATCH_EN falls a flip-flop delay after the rising CLK edge at which the SAR samples CMP, so the gate gave a pulse of a few ns there. That pulse reset and re-armed the StrongARM while the SAR read CMP, and in one trial it flipped the SR latch without a decision (RP and RQ both high), so the SAR kept a bit that OUT, sitting at the lower rail, had refused. The gate is now a kit NOR2B with LCLK = !CLK AND LATCH_EN: the latch evaluates on the falling edge in the middle of the compare cycle, 1.5 cycles after the preset is released, and has no pulse at the edge where the SAR samples.

## Wrong codes after some power-ups

In the closing CI run of the rebuilt core (whole `.ci/run`, extracted core, results recorded with commit 9aaac1e), mismatch seeds 24 and 28 ended the 10 us power-up on codes 15 and 7, while the cal bench, which calibrates from a settled supply, ended on 31 and 26. VREF then sat 15 to 18 mV high, and sigma over the 30 samples came to 4.93 mV against 4 mV, or 2.68 mV without those two. Rerun alone with every latch node saved (seed 24, extracted core, scratch deck), the StrongARM had decided the second trial correctly (CMP high 14 ns after the latch clock, OUT at the upper rail, 1.1 V above VLREF), held it for 490 ns, and then, on the first time step after the clock source's breakpoint at 36.5 us, ngspice accepted a solution with RP at 2.1 V and RQ at 1.2 V, from which the latch regenerated to the other side. Nothing in the circuit had moved: the clock buffer's input was still at 0.2 V. The SR latch followed, and the SAR read the reversed bit 3 ns later. The same deck with reltol 7e-4, or with a 20 ns time step limit, kept the decision. Seed 28 lost two decisions the same way, each 3 ns after a rising clock edge.

A decision cannot reverse while the sampling switches hold the latch's inputs, so the benches that calibrate (powerup, powerup_slow, cal, cal_known and the tc bench's calibration) now write the latch clock and CMP, and `hokan.bench --latch` repeats a run in which CMP changed later than 100 ns after a rise of the latch clock, at reltol 1e-4. On the repeat, seeds 24 and 28 end on the cal bench's codes (below).

A latch that ends its evaluation after 40 to 90 ns, from an RC delay of its own clock, was tried first, so that the StrongARM would not sit regenerated across a clock edge. It made things worse: as the RC node crossed its inverter's threshold, the solver flipped the StrongARM or even the SR latch, and the cal bench at tt ended on code 7. A bench of the latch alone (OUT 0.3 V above and below VLREF in turn, 100 decisions) lost 8 of 24 decisions with that latch at reltol 1e-3, some at 2e-4 to 5e-4 and none of 100 at 1e-4, and none of 100 with the product's latch at reltol 1e-3. The product's latch was kept.

## Residual offset of a whole step at the major carry

Seed 12 ended the cal bench on code 31 with 0.623 mV of residual offset (cal bench over mismatch in the closing CI run, extracted core). Its first trial, at code 32, sat almost exactly on the balance (D1 7.1 mV above D2 and steady, OUT drifting 0.1 V/us), so the SAR rightly kept 31, the highest code whose trial still asked for more. The residual at the kept code is then anything from zero to a whole step, and at this sample's major carry (31 to 32, all 31 lower units against the 32-unit source) the step was about 0.6 mV rather than 0.35, since 32 balanced and 31 left 0.623 mV. That is above the 0.5 mV limit of the residual offset row. The trim DAC now has a rounding unit: one more unit into D2 during the trials sets the tried code half a step lower, so the SAR ends on the code nearest to zero and the residual is within half a step. Seed 12 then ends on code 32 with 0.017 mV (cal bench, extracted core, scratch run of the committed cells). The known-offset bench predicts the code as 32 + ceil(offset33 / step + 1/2) accordingly.

## tc bench swept a different mismatch sample than it calibrated

The tc bench calibrates in one ngspice run and sweeps the held code in another. The calibration deck had the clock and reset buffers ahead of the macro, the sweep deck ten tie cells, and the kit draws each device's mismatch in the order in which the netlist instantiates it. So the sweep of a mismatch sample simulated other draws than the calibration: in the first `make tc-mismatch` of this tree, sample 1 had VREF 1.2336 V at the end of its calibration and 1.2166 V at 27 C in its sweep, samples 2 and 3 differed by 3.1 and 2.2 mV. The corners, which have no mismatch, agreed to a microvolt. The macro now comes first in every deck of the tc bench, and the bench fails when the sweep's VREF at the corner's temperature differs from the calibrated one by more than 1 mV; with the macro first, seed 1's calibration and sweep agreed to 0.5 uV (scratch run of that folder). The earlier partial record of 10 samples (6.6 to 17.0 ppm/C) came from the unmatched decks and was not kept.

## Operating point with Q6 turned off

The comparison without Q6 needs the macro's operating point with Q6's bases on its emitter. Solved afresh from the calibrated state's node voltages, it failed at tt in the closing CI run of the rebuilt core, whose results were recorded with commit 9aaac1e (gmin and source stepping, then 11 minutes of transient operating point, then a repeat), and in two of nine mismatch samples it landed on VREF 1.4 to 2.1 V. The tc bench now turns Q6 off by a source between X and the bases (knob times V(Q6E) - V(X)), swept from 0 to 1 at 27 C from the calibrated state, which converges in seconds, and starts the sweep without Q6 from that state's node voltages. At ss_cold even that fresh operating point lands on 1.345 V instead of 1.2387 V (`signoff sim signoff/hokan.toml tc --corner ss_cold`), so each sweep first checks its operating point at 27 C against the state it starts from and stops at once when it misses; the sweep without Q6 is tried once, and the printed rows without Q6 then have no value at that corner. Two sweeps in one ngspice analysis (knob inside temperature) solved a fresh operating point at every temperature, about 40 s each.

## Noise bench wrote no table

Once the noise bench wrote its spectrum to a table, it stopped at tt with "no such vector onoise_spectrum", so the noise row had no value in a whole run (commit 6dd2435). After `noise` ngspice leaves the integrated plot (noise2) current, and the spectrum lies in noise1. The deck now selects noise1 before writing the table and noise2 before the total.

## Every sampling capacitor gave the same figures

The first `make sampling` gave identical figures at 0.5, 1 and 2 pF. The deck set `.param csample=1p` after the header of the run, so it overrode the value of each run. The deck now takes csample from the run only.

## CI over its CPU budget

With the model bench and its planted fault added, the whole `.ci/run` took 200.2 minutes of CPU on 8 cores (commit 67b30f6), against 200 allowed. With the first two cuts below, a later whole run took 208.7 minutes (commit 5e0ccd9), and the same benches with the same number of repeated runs took up to 8 % longer in it (the cal bench over mismatch 55.2 minutes against 50.9). Three cuts were kept:

- The model bench's trim deck starts its operating point from the tc bench's calibrated state instead of a 60 us power-up of its own. The bench went from 224 to 168 s of CPU at tt with every printed figure unchanged.
- The psrr, loop and noise benches start their operating point from a 40 us power-up instead of 60 us. loop and psrr at ss_cold and loop at ff_hot printed the same figures as before. The step bench keeps 60 us, because at ss_cold its operating point failed in every tolerance from 40 us.
- After that run, the power-up ends 8 us after DONE instead of 12 us and averages the supply current over the last 6 us. The figures of a power-up at tt did not change in their fourth digit.

Two others were tried and dropped:

- A tc calibration with VDD already at its level, as in the cal bench, saved only 8 s of the 103 s at tt, while the model bench's trim deck then took 68 s instead of 11 s to converge from that state.
- The truncation-error factor of the transient runs (xtrtol) was raised from 7 to 10 in one whole run (commit ae3bfd0). A single calibration at tt took a fifth fewer time points with the same offset, but 12 of the 30 power-ups at tt were repeated instead of 2 (the one we opened for a reversed latch decision), and the repeats run at reltol 1e-4. That whole run took 203.6 minutes of CPU, so the factor went back to 7.

## Operating point with Q6 turned off, at gmin 1e-12

With gmin at ngspice's default the sweep without Q6 again gave no value at tt: its operating point at 27 C landed 1.0 mV above the state that the knob sweep had reached (tc bench at tt, extracted core). The two solutions differed by 0.7 mV across the nulling resistor RZ, which carries no current in DC, so the fresh solution had stopped within the transient's reltol of 1e-3 (0.7 mV at 0.7 V). At reltol 1e-4 the same deck landed within 20 nV of the continued state, and the sweep with Q6 gave 9.040 ppm/C at 1e-4, 1e-5 and 1e-6 against 8.859 ppm/C at 1e-3. The tc bench's DC decks now run at reltol 1e-4 and a repeat tightens it. At 1e-5 the fresh operating point failed in gmin stepping instead, so 1e-4 is kept.

## Trim DAC tail mirror left at the old units

With the DAC units at 1u/16u, the reference amplifier's tail source MTP still had the old 0.5u/4u units, so it carried the whole reference current instead of half. The DAC loop's crossover moved from 1.8 to 3.8 MHz and its margin at ss_cold fell from 71 to 62 deg (loop bench, extracted core). MTP is now 32 units of the new size.

## Trim DAC reference off for 40 us at ss_cold

The larger DAC units put about 8 pF of gate on PG. At start-up only MSTART pulls PG down, with about 0.14 uA through RREF, so PG fell by 19 mV/us and the reference was still off at the end of the loop bench's 40 us settling run at ss_cold (GA 0.25 V, RT 0.47 V). The bench's operating point then landed on VREF 0.877 V. A start-up pull-down (MPK, 1u/20u) now pulls PG while the amplifier's output GA is low and is held off by GA once the reference runs; the loop bench at ss_cold gives 70.6 deg with the reference up.

## POK start-up node stuck at 3.6 V and -40 C

The first fix of the power-good flag used the start-up node SU as its "bias dead" signal. At ss_cold with VDD at 3.6 V, SU settled at 1.63 V with the bias running, because the two long pull-ups then carried more than the single copy of MN1 could sink. SU kept the kick on, D1 was held low and VREF ran away to 2.28 V with the follower gate at VDD (powerup and startup benches, ss_cold at 3.6 V). MSD is now four copies of MN1, and SU falls to ground once the bias runs at every corner.

## Step bench operating point at ss_cold

With gmin at 1e-12 and the 16 pF Miller capacitor, the step bench's operating point from the node voltages of an 80 us power-up failed at ss_cold in gmin stepping, source stepping and the transient operating point, at every rerun tolerance, although those node voltages were settled. The bench now stays in one transient: a 10 us ramp, code 31 to 80 us and code 33 after, with the input difference averaged over 5 us before the change and 25 to 30 us after it. It gives 0.351, 0.367 and 0.307 mV at tt, ss_cold and ff_hot, as the DC bench did before.

## A run's setting lost to the deck's default

The loop bench's load became `.param cload=10p` so that a row can run it at other loads. The command benches put the corner's header, which carries the run's settings, ahead of the deck, and ngspice keeps the last definition of a parameter, so every run measured 10 pF whatever the row asked. The bench runner now drops a deck's `.param` line for a name that the header sets, and the loop bench prints cload_pf.

## Second-stage NMOS at 8 um

With the 8u/8u loads, a second-stage NMOS of three 16u/8u fingers kept the first stage balanced in DC, but the trim then ended two codes high at tt (code 34, 0.68 mV of residual offset, cal bench, extracted core) and one code high with 24u/8u (code 33, 0.30 mV). The cause was not traced; the long device adds a large gate capacitance on D1, the node that the trials preset and release. MN2 stays 2 um long at three times a load's W/L, which gives code 32 and 0.04 mV.

## Start-up overshoot at ss_cold with the 16 pF Miller capacitor

The first whole run after the OTA's Miller capacitor went from 8 to 16 pF (clean-clone CI run of commit 3650c49) missed the startup row at ss_cold on the 10 us ramp: VREF was 1.352 V 20 us after the ramp ended. The kick pulled D1 to ground while the gate rose. When VREF passed the kick's trip, D1 jumped from 0.01 to 0.82 V, and since MN2 was still off the Miller capacitor carried the jump onto the output: the gate went from 1.97 to 2.60 V in 2 us and VREF to 1.48 V. VCORE then sagged to 0.70 V under the core's larger current, and with 16 pF the first stage took over 5 us to bring the gate back. The kick now pulls D1 only down to the VGS of a wide diode (MKDI), just under MN2's balance, and the same bench gives 1.216 V with no overshoot (startup bench, ss_cold, extracted core).

## Sweep without Q6 at tt after the kick's diode

After the start-up kick got its diode (MKDI), the tc bench's sweep with Q6's bases tied off gave no value at tt in the clean-clone CI run of commit cb67d4f, while it ran at ss_cold (48.15 ppm/C) and ff_hot (21.16 ppm/C). Its operating point at 27 C, solved afresh from the nodesets of the knob sweep, stopped in the transient operating point. The tc bench then tried the tighter tolerances that its comment promised only when a sweep completed on the wrong branch, not when the solver stopped it; it now tries them in both cases. At tt the tighter attempts still stopped or landed on VREF 1.2004 V, 31 mV below the calibrated state (tc bench at tt on commit cb67d4f with that change, run alone). The cause was not traced; the new node KD, which only a diode at zero current holds while the kick is off, is the first suspect. The rows without Q6 are therefore judged at ss_cold and ff_hot only, with that reason. At tt, before the diode, the same sweep gave 26.50 ppm/C box TC and 26.14 ppm/C bow (clean-clone CI run of commit 3650c49).

## Spread record's operating points at gmin 1e-12

With gmin at 1e-12 the spread record's plain operating point at code 32 found no DC solution for three samples (seed 23 of the emitter string, seed 1 of the divider and of every device), stopping in the transient operating point from the deck's nodesets, which date from before the OTA's new sizes (make spread on commit 3650c49). The record's bench now starts the operating point from the node voltages of a 40 us power-up, and every sample gave a value on commit 707c8f8. One sample of every device (seed 23) then landed at 1311 mV, a DC solution that its power-up did not reach; that row's sigma is therefore not a spread, as the README says.

## VREF dead after a loss of VDD with a held code above mid-scale

After DONE the logic holds the code through a loss of VDD, but no bench brought VDD back with a code other than 32. With VDDD up, the code held and the calibration controls low, a 10 us ramp left VREF at 23 to 34 mV for codes from 40 at ss, -40 C, 3.6 V, from 48 at ss_cold and at 63 at tt, and at 0.58 V for code 40 at ss, -40 C, 3.6 V (restart bench on commit 1c2a7f9, extracted core). The trim DAC's start-up pull (MPK, 1u/20u) took PG towards VSS while GA was low, so MREF carried 23 uA at ss, -40 C, 3.6 V. Every source conducted a share of it, and the held code steered 48 units into D1 against 17 into D2. The kick sank the excess of 11.5 uA, but only with D1 at 0.865 V, above MN2's balance, so MN2 held OUT at 0.04 V, VREF and GA stayed low and the pull stayed on. MPK is now a 2:1 copy of the OTA's bias diode, switched by KD through MPKS, and pulls 1.2 uA at ss_cold and 2.4 uA at tt. Every code of the restart rows then starts at each corner and at 3.6 V when cold, with VREF within 1 mV 32.5 us or less after VDD passes 3.0 V (same bench on commit ed26230). The step, loop, known-offset and carry benches gave the figures of the clean-clone run of e6a3d7d, and the start-up transients moved only slightly (overshoot before DONE at ss_cold 2.82 instead of 2.85 mV).

## tc bench at cross_hot after the DAC's start-up pull changed

The first whole run with the new start-up pull on PG (clean-clone CI run of commit 9fcbb94) missed the tc row at cross_hot: every attempt of the DC sweep stopped the solver at -34 C in a Q1 unit, and at reltol 1e-4 the first point at 27 C had landed on VREF 1.005 V. The sweep without Q6 gave no value at ss_cold (its fresh operating point at 27 C landed on 1.019 V) or at ff_hot. The circuit's DC state was not the cause: with the old MPK in the same netlist and nodesets the point at 27 C landed on 1.024 V as well. A sweep point that Newton does not solve within ngspice's default of 50 iterations (itl2) is solved afresh, and the macro has several DC solutions for that to land on. The DC decks of the tc bench now allow 200 iterations. At cross_hot the sweep then gives 30.075 ppm/C at reltol 1e-4 and at 2e-5 alike, as in the clean-clone run of e6a3d7d, and ff_hot's sweep without Q6 gives 21.155 ppm/C again. At tt the sweep without Q6 then completed but jumped between branches at -27 to -23 C (steps of up to 165 mV, box 815 ppm/C), so the bench now also rejects a sweep with a step above 1 mV between neighbouring degrees, where the real sweeps step at most 0.57 mV. At ss_cold the sweep without Q6 still starts on the 1.019 V solution and has no value (tc bench at each corner and crossing, run alone on the working tree after 9fcbb94).
