Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and again
afterwards from the specification alone. The table keeps each finding with its failing
case, its severity, the fix, and the bench, test or run that covers it in this tree. A
finding that only a later corner, mismatch or layout run can cover says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - With the Miller capacitor in, the open-loop OTA integrates over a trial, so each
       SAR decision follows the last trial's output and most mismatch samples end above
       0.5 mV.
     - high
     - Miller capacitor switched out in calibration, output preset to VLREF before each
       trial, three cycles a step.
     - cal bench, offset_mv (rows offset, offset_mismatch).
   * - M2
     - Reconnecting a railed OTA output to the held gate throws VREF far off, drops POK
       and restarts calibration.
     - high
     - Two-cycle hand-back from VLREF, VLREF a replica of the closed-loop gate, and the
       state machine ignores POK after DONE.
     - powerup bench, glitch_mv and ready_us (row ready); POK glitch after DONE in the
       SAR's own Icarus run (doc/sar.md).
   * - M3
     - A tail fixed in current makes the trim step follow kT/q, 1.7 times over
       temperature, so step and range cannot both hold.
     - high
     - PTAT tail with the pair in weak inversion, DAC unit of VREF over a resistor of the
       bias generator's type.
     - step bench (row trim_step): 0.352, 0.368 and 0.308 mV at tt, ss_cold and ff_hot
       (run A of the datasheet, commit 6dd2435, extracted core).
   * - M4
     - INP on C1 closes a positive loop, because d(C1 - C2)/dVREF is positive.
     - high
     - INP on C2, INN on C1; calibration moves INN to C2. The sign chain is written once,
       in the core's file, and the SAR's rule follows it.
     - loop bench, dc_sign and pm_deg (row stability); powerup settling at the intended
       VREF (function_tt).
   * - M5
     - With POK meaning only that the core runs, a 1 ms ramp calibrates near 2 V.
     - medium
     - POK also needs VDD above about 2.85 V.
     - startup bench at ramp_us 1000 (row startup): POK rose at 2.93 to 2.95 V. The
       powerup_slow bench (1 ms ramp with calibration) started the trim at 2.983 to
       2.996 V and ended on code 32 at every corner (run A, commit 6dd2435, extracted
       core).
   * - B1
     - The npn13G2 first-order bandgap is near 1.05 V, under the 1.10 V floor.
     - high
     - Bases on the tap of Rt/Rb from VREF.
     - function_tt and function rows (powerup.vref_v).
   * - B2
     - Two cycles a step leave no time to amplify after a preset.
     - high
     - Three cycles a step and a new timing budget.
     - powerup ready_us (row ready).
   * - B3
     - A step following kT/q turns the held code into 4.5 to 13 ppm/C of drift.
     - high
     - As M3.
     - tc bench (row tc) at every corner.
   * - B4
     - A design sigma of 3.4 mV fails the 30-sample run in 8 to 34 % of seed sets.
     - medium
     - Design for 3.0 mV: 32 Q2 and 128 Q1 units, Rc1 built of eight Rc2 units.
     - powerup vref_mv over 30 samples (row vref_spread); sigma(dVBE) of two units
       measured first (doc/first_measurements.md).
   * - B5
     - Handing back from the integrator state took about 121 us.
     - medium
     - As M2.
     - powerup ready_us.
   * - O1
     - With the wrong polarity the zero-current state was the stable one.
     - high
     - As M4, and a kick into the follower gate until VREF passes about 0.95 V.
     - loop bench dc_sign; startup bench at both ramps.
   * - O2
     - With Cc in, the latch saw a running sum of residuals (a +2.0 mV offset ended at code
       35, 1.01 mV off), and nothing drove VLREF.
     - high
     - As M1; VLREF is made in the follower cell.
     - cal bench offset_mv; cal_known (row cal_known): known offsets of +2 and -2 mV end
       within one code of the prediction at every corner (run A, commit 6dd2435).
   * - O3
     - The curvature term had the wrong sign for npn13G2, whose beta falls with
       temperature.
     - high
     - The beta bench fits dEG (-52 meV at tt), and the term is taken from base current so
       that it adds. The bases of Q1 and Q2 hang on VB; Q6's base was first on VB too and
       now sits on the foot node X of the emitter string (L1).
     - beta bench (deg_mev, deg_sign); tc bench at tt with and without Q6 (tc and
       tc_no_q6).
   * - O4
     - The trim step tied to the tail grows 1.71 times over temperature.
     - medium
     - As M3.
     - as M3.
   * - O5
     - VREF and the emitter window did not fit npn13G2.
     - medium
     - The divider of B1, the emitter node budgeted as a slope.
     - function rows; node voltages in the core notes.
   * - hbt tilt
     - The hbt corners move IS by 26 %, about 24 ppm/C of tilt with no trim.
     - high
     - Typical curvature residue budgeted at 12 ppm/C.
     - tc row at ss_cold and ff_hot.
   * - R1
     - The base-current term of Q6 alone, with beta halving over the range, is nearly a
       straight line, so it cannot correct the bow within the beta-corner budget.
     - high
     - Fixed with L1: Q6 now sits on the foot node of the emitter string and turns on near
       100 C, so its term acts at the hot end only.
     - tc bench, bow_ppm with and without Q6 (rows bow, bow_without_q6), as L1.
   * - R2
     - The TC budget omits the resistor corner. IS low with rhigh low reaches about
       44 ppm/C.
     - high
     - Every ratio resistor of the core is rppd, and both crossings are corners of
       signoff/crossings.toml, as L3.
     - tc row of signoff/crossings.toml at cross_cold and cross_hot (32.09 and 27.53 ppm/C).
   * - R3
     - The VCE limit is never checked at 3.6 V and -40 C, its worst case, nor the shifters at
       VDD 3.6 V with VDDD 1.08 V.
     - high
     - Rows vce_hv_cold and function_hv_cold of this configuration run the power-up at
       ss_cold with VDD 3.6 V.
     - powerup bench at ss_cold, vdd 3.6 (rows vce_hv_cold, function_hv_cold).
   * - R4
     - Without a script of the project's own for LU.b and the wide-metal spacings, a deck
       that misses either rule would pass a latch-up fault.
     - high
     - layout/rules.py measures both rules on the drawn core in CI (make rules), and its
       tests run it on small layouts in tests/cases/ that break each rule and one that
       keeps them.
     - make rules on build/layout/core.gds: 0 violations; tests/test_rules.py.
   * - L1
     - Q6 on VB with its emitter into R3 made no curvature term: 0.04 to 0.18 mV of base
       current term and a straight 19.7 uV/K from its emitter current.
     - high
     - Q6 rebuilt as 48 units in the common-centroid array, base on the foot node X of the
       emitter string (R2 one unit of 24), emitter through R0 (85 ohm), IB6 taken from R3's
       current, collector fed by a second follower. The bow was measured without Q6 first.
     - tc bench at tt, extracted core: bow 7.33 ppm/C with Q6 against 26.29 ppm/C with its
       base tied off, box TC 7.47 against 27.52 ppm/C (rows bow, bow_without_q6,
       tc_without_q6, tc_stretch; doc/core.md).
   * - L2
     - VREF spread 14 mV against 4 mV, dominated by the rhigh collector and ratio
       resistors.
     - high
     - Every ratio resistor of the core in rows of equal rppd units, mirrored about their
       centres; Q2 48 units, Q1 192 units.
     - make spread (doc/records/spread.md, schematic, code 32): HBT 2.97, collector loads
       1.24, emitter string 0.87, divider 0.45 mV, rss of the core's groups 3.36 mV. The
       calibrated spread, row vref_spread, is a sigma of 2.54 mV over 30 of 30 samples
       (run A of the datasheet, commit 6dd2435, extracted core).
   * - L3
     - The crossings of passives against transistors failed the TC limit (73 and
       49.5 ppm/C).
     - high
     - rppd for the core current, Q6's hot-end term, Rt cut to 18.6 kohm so the base
       currents of Q1 and Q2 add about 0.3 mV, and both crossings as corners of
       signoff/crossings.toml with the tc and function rows.
     - tc row of signoff/crossings.toml: 32.09 ppm/C at cross_cold and 27.53 ppm/C at
       cross_hot (closing CI run, extracted core).
   * - L4
     - Mismatch samples stopped with 'timestep too small', leaving two rows without a
       verdict.
     - high
     - gear with gmin 1e-11 and a 10 fF shunt on every node; self-heating off and the
       all-VSS dummies left out of the extracted core; the macro's benches run through
       hokan.bench, which repeats a stopped run with a tighter Newton tolerance and prints
       how many repeats it took (doc/failures.md). The benches that calibrate also write
       the latch clock and CMP, and a run in which the latch reversed a held decision (a
       solver artefact that cost mismatch seeds 24 and 28 a bit) is repeated at reltol 1e-4.
     - every corner and mismatch sample of signoff/hokan.toml gives a value (README,
       closing run).
   * - L5
     - The offset rows could not tell a calibration from none; step_mv was not printed.
     - medium
     - The cal bench reads the residual in a window that starts at DONE's rise, so a run
       without DONE fails; step bench (rows trim_step); known-offset bench with a source in
       series with INP in the deck (row cal_known at +2 and -2 mV).
     - step_mv, cal_known.code_error and cal.offset_mv at every corner (README, doc/ota.md).
   * - L6
     - The 2 Mohm output preset lost to the live second stage, so each decision was a slew
       race (threshold -0.06 to -0.13 mV) and the hand-back glitch reached 55.9 mV at ff_hot.
     - medium
     - Both halves of the second stage are switched off while PRESET is high and OUT is
       tied to VLREF; the Miller capacitor rejoins with HOLD and the hold switch closes
       about 40 ns after the second stage is back.
     - make threshold (doc/ota.md), rebuilt core with the trim DAC's rounding unit: the
       threshold lies within 0.05 mV of minus half a step at every corner (middles +0.000,
       +0.013 and -0.037 mV at tt, ss_cold and ff_hot); glitch_mv from the powerup bench
       at every corner (README).
   * - L7
     - The loop bench broke only the main loop and left out the wire loads.
     - medium
     - The loop bench carries hokan_analog's wire loads and breaks the trim DAC's reference
       loop too; pm_deg is the least margin. With the extracted core's collector wiring the
       main loop had 44.2 deg at ff_hot, so the nulling resistor went from 20 to 40 kohm.
     - row stability at every corner (README).
   * - L8
     - With each sample trimmed, the box TC reached 59 ppm/C in two of six seeds.
     - medium
     - As L2.
     - make tc-mismatch (doc/records/tc_mismatch.md, extracted core): 30 of 30 samples
       from 6.09 to 21.94 ppm/C, none above 40 ppm/C. An earlier partial run swept other
       draws than it calibrated (doc/failures.md) and was not kept.
   * - P1
     - Q6's collector current (33 to 40 uA at 125 C) had nowhere to go.
     - high
     - A second NMOS follower feeds Q6's collector from VDD. Its gate is on VCORE rather than
       GATE, because GATE rises with the start-up overshoot and took VCE6 to 1.61 V at
       ss_cold and 3.6 V.
     - vce rows (powerup vce_max_v) at every corner and at ss_cold with 3.6 V (README);
       idd at tt.
   * - P2
     - With rppd the bow turns concave, and a hot-end term cannot flatten all of it.
     - high
     - The bow was measured without Q6 first (26.2 ppm/C, S-shaped: a concave 1.2 mV and a
       4 mV rise from the Q1 array's collector-substrate leakage above 100 C); Q6 cancels
       the rise and the concave residue stays.
     - bow rows of the tc bench (7.33 against 26.29 ppm/C at tt, extracted core).
   * - P3
     - A unit Q6 never turns on, because the foot node reaches only 0.50 V at 125 C.
     - medium
     - Q6 is 48 units, R2 is one unit of the 24 in the string, so X reaches 0.535 V at
       125 C.
     - tc bench bow rows; doc/core.md.
   * - P4
     - Five corners in the main configuration did not fit CI's time.
     - medium
     - Each block's shortest bench at the crossings is a make target (make crossings,
       doc/records/crossings.md), and only tc and function stay in CI in
       signoff/crossings.toml.
     - CI's wall and CPU time, printed by .ci/run (README).
   * - S1
     - With VDDD, CLK and RST_N up before VDD, a 1 ms ramp raised POK at VDD 0.65 to 0.85 V
       (tt) and 0.85 to 1.16 V (ss_cold) while the bias was dead. The SAR calibrated there,
       held code 0 after DONE and VREF ended 30 mV high. The kick's sense node had no
       pull-up without bias, the VDD-good comparator read good with no tail current, and
       the slow-ramp bench started its clock at 2.7 V.
     - high
     - POK is pulled up only by a copy of the bias current and pulled down while the
       comparator's output or the start-up node SU says "not good"; SU (held up by a
       capacitor to VDD until four copies of MN1 discharge it) also forces the kick on
       while the bias is dead. The power-up on a 1 ms ramp runs the clock from the start.
     - startup bench, pokl_vdd_v on 10, 100 and 1000 us ramps with VDDD up first (row
       pokl_low_vdd, at least 2.75 V, every corner); powerup_slow clocked from the start
       (rows function_slow_ramp, trim_vdd_slow_ramp, code_slow_ramp against the 10 us
       ramp's code, every corner).
   * - S2
     - The isolation source follows rhigh and the core rppd. With rhigh at 1700 ohm/sq and
       rppd typical at -40 C and 3.0 V, VCORE fell to 0.62 V, Q1 and Q2 saturated and VREF
       moved 10 mV.
     - high
     - Isolation source from 16 to 20 uA at tt.
     - make res-split (doc/records/res_split.md, commit cb67d4f): the power-up with rhigh
       and rppd at opposite ends of their ranges, both ways, at -40 C and 3.0 V and at
       125 C and 3.6 V: VREF 1.2272 to 1.2339 V, highest VCE 1.273 V, code 32 or 33, ready
       by 47.2 us (extracted core).
   * - S3
     - Phase margin at tt fell to 23 deg at 1 nF and 2.4 deg at 100 nF, and the datasheet
       advised a large decoupling capacitor on VREF.
     - high
     - Miller capacitor from 8 to 16 pF and nulling resistor from 40 to 60 kohm, so the
       follower's pole stays above the crossover with up to 100 pF on VREF. The datasheet
       states 100 pF as the largest load and advises no decoupling beyond it.
     - loop bench at cload 100 pF (row stability_cload_max, at least 45 deg, every
       corner), beside the 10 pF row stability.
   * - S4
     - gmin at 1e-11 put about 11.7 pA on every junction, more than half of the modelled
       collector-substrate leakage at 100 C, and the tc moved with it (7.47 against
       8.86 ppm/C at tt); the sweep without Q6 gave no value.
     - medium
     - gmin at ngspice's default of 1e-12. The tc bench's DC sweeps run at reltol 1e-4
       (at 1e-3 a fresh operating point landed 1 mV off and the box TC read 8.86 instead
       of 9.04 ppm/C; 1e-4, 1e-5 and 1e-6 agree; tc bench at tt on commit a85d5eb). Q6
       stays at 48 units: with the device's own leakage its term at 125 C is 4.70 mV
       (model bench at tt), inside the row's window of 3.5 to 6 mV.
     - tc rows at every corner and crossing; rows without Q6 at ss_cold and ff_hot (at tt
       the sweep without Q6 lost its operating point after S14, doc/failures.md); make
       leakage (doc/records/leakage.md, commit cb67d4f): box TC at tt 9.17 ppm/C with the
       kit's leakage, 19.66 with ibcip and ibcnp halved and 62.99 with them tripled. The
       last is above the specification's 40 ppm/C: the TC leans on a leakage that no
       corner moves, which the datasheet states. Not repaired.
   * - S5
     - 37.2 uV rms from 0.1 to 10 Hz at tt, 85 % of it from the 4u/2u first-stage loads.
     - medium
     - Loads of 8u/8u, the second stage's NMOS at three times their W/L.
     - noise bench at tt (row noise_own, at most 20 uV rms); stability rows on the
       extracted core.
   * - S6
     - The trim DAC's 2 um2 units gave a carry-step sigma of 0.50 LSB at tt and 0.66 LSB
       when cold (hand calculation).
     - medium
     - Units of 1u/16u (16 um2), the amplifier's tail mirror scaled with them, and a
       start-up pull-down on PG while the amplifier's output is low, because the 8 pF that
       the units put on PG kept the reference off for over 40 us at ss_cold.
     - dac_carry bench, the DAC alone over 30 mismatch samples at ss_cold (row dac_carry,
       sigma at most 0.25 LSB): 0.193 LSB, against 0.647 LSB with the 2 um2 units (same
       bench on the earlier cell, 0.490 LSB at tt).
   * - S7
     - The SAR's default branch was empty and hold, short and preset were flops of their
       own, so after a VDDD dip without RST_N it could sit in CALIBRATED with the loop open.
     - medium
     - The controls are bits of the state register, the 55 illegal codes lead to IDLE at
       the next edge, and IDLE reloads the code and counters. RST_N is still required after
       any loss of VDDD, because a corrupted code cannot be told from a good one.
     - sar_tb (rows sar_bench and sar_cases): every illegal code forced at every phase and
       after DONE, and corrupted counters, 202 cases; sar_reset; sar_flow.
   * - S8
     - VREF overshoots by up to 0.4 V before DONE on a fast ramp (1.64 V at cross_cold).
     - medium
     - Stated in the datasheet as a rating of VREF before DONE (at most 500 mV above its
       final value); the chip keeps its reference switch open until DONE. The start-up
       kick's change of S14 then cut the overshoot itself to a few mV at the corners.
     - row overshoot (powerup overshoot_mv, at most 500 mV) at every corner and crossing.
   * - S9
     - `make` ran only the SAR build, because the included files set the default goal.
     - low
     - `all` is the first target; the main job runs the power-up at tt and 3.3 V only and
       writes its plot under build/.
     - `make` on a fresh clone.
   * - S10
     - The published figures came from an older commit, several notes disagreed, and some
       figures named no run.
     - medium
     - The README and datasheet quote one clean-clone CI run; every note names its runs.
     - README, datasheet.
   * - S11
     - hokan/powerup.py had no tests; the tc sweep, the unit and resistor fits, the beta
       fit and the offset gain had none that a swap or a factor of 2 would fail.
     - medium
     - Known-answer tests in tests/test_powerup.py, tests/test_tcbench.py,
       tests/test_model.py and tests/test_measure.py. They found that a column that is not
       a finite number still gave power-up figures; the figures now refuse it.
     - pytest in CI.
   * - S12
     - The record targets ended 0 on tables with "no value", and an empty configuration
       list passed `make signoff`.
     - medium
     - Every record writes its table and then fails when a figure has no value; `make
       signoff` fails without a configuration. The model reads the unit counts from the
       array generator and the group spreads from the spread record. The rows without Q6
       ran at every corner after the gmin repair (S4) and name their corners and reason
       since S14.
     - make crossings, tc-mismatch and the other record targets.
   * - S13
     - The power-up and the calibration over mismatch were 80 % of CI's CPU.
     - medium
     - The spread row reads VREF from the calibration-only bench, so the power-up no longer
       runs over mismatch in CI (make powerup-mismatch records it), and the configurations
       run side by side; the 10 us power-up that the slow ramp must match runs beside it.
       Not met: the 1 ms ramps with the clock from the start (S1) cost about 25 to 35
       minutes each, the run starts them only after the locked rows (including them first
       did not change that), and at ff_hot ngspice stops the first attempt at 815 us, so
       the repeat doubles it.
     - CI's wall and CPU time, printed by .ci/run: 75.5 minutes of wall time and 272 minutes of CPU in the clean-clone run of commit b1b5670, against 30 and 200, unmet (README).
   * - S14
     - After the Miller capacitor of S3 went to 16 pF, the whole run missed the startup
       row at ss_cold: VREF was 1.352 V 20 us after a 10 us ramp. The kick held D1 at
       ground while the gate rose, D1 jumped 0.7 V when the kick let go, and the Miller
       capacitor carried the jump onto the gate (VREF 1.48 V, VCORE sagging to 0.70 V).
     - high
     - The kick pulls D1 only to the VGS of a wide diode (MKDI, W/L 20), just under MN2's
       balance.
     - rows startup and overshoot at every corner and crossing (clean-clone CI run of
       commit 3650c49 before the fix; figures after it in the README).
   * - S15
     - VDD back after DONE with a held code above mid-scale left VREF dead (from code 40
       when cold): the start-up pull steered 23 uA into D1.
     - high
     - Pull is a switched copy of the OTA bias.
     - restart rows; make restart.
