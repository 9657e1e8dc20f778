# SAR place and route

The SAR logic (module `sar` with its latch-clock gate `sar_clock_gate`) is taken through the kit's stock OpenROAD-flow-scripts flow for ihp-sg13g2, from synthesis to detailed routing and extraction. The flow is run where it is installed (`$FLOW_HOME`), and we keep only its design configuration in `flow/sar/`:

| File | Content |
|---|---|
| `config.mk` | design, corners, floorplan, clock tree, routing and fill settings |
| `constraint.sdc` | clock, derates, port delays and loads |
| `make_tracks.tcl` | routing tracks on the standard-cell grid |
| `fastroute.tcl` | global-routing layer adjustment |

`scripts/sar_flow.py` runs the flow and reads its reports, and is the command of the bench `sar_flow`. Everything it builds goes to `build/sar_flow/`, which is emptied at the start of each run. `make sar-flow` (`mk/flow.mk`) runs the same script. The flow uses `NUM_CORES` threads, 2 when the variable is unset.

## Flow

Yosys reads the SystemVerilog through its built-in slang frontend (`SYNTH_HDL_FRONTEND = slang`) and maps for area. The platform's own scripts then floorplan, place, build the clock tree, route and extract with OpenRCX. The make target is the final report (`6_report.log`), so the GDS merge and the flow's `make lvs` are not run.

The run on the current RTL (results below) gives 21 flip-flops. The earlier run recorded with commit 6dd2435 gave 24, because the controls were not yet bits of the state register. That run had one latch and 118 multi-input cells, with 11 clock buffers and 20 repair buffers, 2647 um2 of cells in all. The other cell counts and the cell area of the current run were not recorded.

## Floorplan

- The core utilisation is 35 %, which gave a core of 81.6 x 79.4 um (21 rows) in the run recorded with commit 6dd2435. The die was 116.9 um square there, because the platform's power ring on TopMetal1 and TopMetal2 needs the 17.5 um core margin.
- The stock power grid is used: Metal1 rails and TopMetal1 and TopMetal2 stripes.
- Pins are placed on the top and bottom edges only. The Metal1 rails meet the ring on the left and right through a via stack in every row. A clk pin placed among them kept one Metal3 spacing error (clk against VDD) until the router's 16th iteration, which added more than two minutes. With the pins moved, the router was clean after its fourth iteration. Neither trial run is recorded.
- Tracks use pitches of 0.48 um in x and 0.42 um in y on Metal1 to Metal5, which is the cells' site grid. The global router's layer adjustment is 0.3.
- Fill uses `sg13g2_fill_1` and `sg13g2_fill_2` only. The flow fills after detailed routing, and the decap cells' inner Metal1 could meet the routes.
- The clock tree is built with clusters of at most 8 sinks, because the Liberty fanout limit of 8 applies to the clock nets too, and a buffer distance of 100 um.

## Constraints

| Item | Setting |
|---|---|
| clk | 1000 ns period, uncertainty 0.2 ns for setup and 0.05 ns for hold |
| derate | 0.95 early and 1.05 late, on cells and nets |
| cmp | from the falling clock edge, 0 to 100 ns |
| pok, rst_n | at most 20 ns to any register pin, clock latency ignored, no hold check |
| code, hold, short, preset, latch_en, done | 0 to 100 ns before the next rising edge |
| lclk | none, it is a clock output |
| drivers and loads | `sg13g2_buf_1` on every input, 10 fF on every output |

The latch fires on the falling edge of the compare cycle and cmp is sampled at the next rising edge, so cmp is constrained from the falling edge. pok passes the two-stage synchroniser and rst_n resets the registers directly, so neither input has a clock relation. Each keeps a delay bound instead. The port delays count from the clock port, not from the mean arrival at the registers, because the 1 us cycle is three orders of magnitude above the tree's latency.

## Corners and derate

The flow runs with `CORNERS = slow fast` and the platform's `SLOW_LIB_FILES` (`sg13g2_stdcell_slow_1p08V_125C`) and `FAST_LIB_FILES` (`sg13g2_stdcell_fast_1p32V_m40C`). Timing repair after the clock tree and after global routing works on both corners, with a hold margin of 0.1 ns. The 5 % derate is part of the SDC, so every OpenROAD stage and the final timing see it. Extraction uses the platform's single OpenRCX rule set, so both corners share one set of parasitics.

## Where the figures are read

| Figure | Source |
|---|---|
| `route_violations` | last violation count of the detailed router in `logs/ihp-sg13g2/sar/base/5_2_route.log`, which must equal the number of entries in `reports/ihp-sg13g2/sar/base/5_route_drc.rpt` |
| `slack_slow_ns` | OpenSTA (`sta`) on `results/.../6_final.v` and `6_final.spef` with the slow Liberty alone and `flow/sar/constraint.sdc`, the lower of `report_worst_slack -max` and `-min` |
| `slack_fast_ns` | the same with the fast Liberty alone |

The flow loads both corners into one session, and its reports give only the worse of the two. Each corner is therefore timed again in `sta` with its own Liberty, clocks propagated. Its logs and full path reports are in `build/sar_flow/sta/`. The script stops with an error, and prints no figure, when the flow fails, a report or line is missing, a loaded net has no parasitics, or `sta` prints any warning or error. The warnings matter, because a constraint whose name matches nothing is only a warning to `sta`. Only an output with no net at all may lack parasitics, such as that of the clock tree's dummy load `clkload0`.

## Results

The figures below are from `NUM_CORES=2 python3 scripts/sar_flow.py` on commit e2cc7b6, the current RTL. They are figures of the synthesised and routed logic. The violation count is from the flow's own reports, and the slacks are from OpenSTA on the flow's routed netlist with its OpenRCX parasitics of the routed layout.

| Figure | slow | fast |
|---|---|---|
| worst setup slack | 0.0000 ns | 0.0000 ns |
| worst hold slack | 0.4079 ns | 0.1423 ns |
| bench figure | `slack_slow_ns = 0.0000` | `slack_fast_ns = 0.0000` |

`route_violations = 0`, and all three rows are met. The run took 74 s of wall time on 2 threads.

## Notes

- The worst setup slack is exactly zero at both corners because the clock gate's latch borrows. latch_en is launched by the rising edge that opens the latch, so it arrives while the latch is transparent, and OpenSTA gives such an end zero slack. A failure would still show as a negative figure, but the setup side never shows positive margin. In the run recorded with commit 6dd2435 the latch borrowed 0.78 ns at slow and 0.44 ns at fast. Apart from that end, the lowest setup slack was on the 20 ns bound from rst_n (19.04 ns at slow, 19.60 ns at fast), and the lowest on a clocked path was 399.4 ns (cmp). These paths were not reported for the run on e2cc7b6.
- OpenSTA infers no clock-gating check on the `sg13g2_nor2b_1` that synthesis chose for `!clk && en_latched`, because one of its inputs is inverted. The enable's timing at that gate (stable while clk is low, changing only after clk has risen there) is therefore outside both figures. A data check (`set_data_check`) from the gate's clock pin was tried, but `sta` counted it from the wrong cycle (-501 ns setup, +1000 ns hold, in a trial run that is not recorded), so it is not used.
- In the run recorded with commit 6dd2435 the worst hold path at fast was a flip-flop holding its own value (`short`), 0.13 ns after repair with the 0.1 ns margin. The path behind the 0.1423 ns of the run on e2cc7b6 was not recorded.
- The flow's `make lvs` fails as installed and is not part of this bench.
