"""tc bench: calibrate hokan at the corner's temperature, then hold the code and sweep
-40 to 125 C in 1 C steps, once as built and once with Q6's bases held at its emitter.
Runs as a signoff command bench: reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in
$SIGNOFF_DIR."""
import os
import re
import sys
from pathlib import Path

from hokan.measure import MeasureError, bow_ppm, box_tc_ppm, read_table
from hokan.spice import (ROOT, STDCELLS, environment, final_voltages, nodesets, run, sar_model,
                         value, with_options)

PRINTED = [-40, 0, 27, 75, 100, 125]
Q6_UNITS = 48

SUPPLIES = """
VVDD VDDSRC 0 PWL(0 0 2u 0 12u {vdd})
RVDD VDDSRC VDD 10
VVDDD VDDDSRC 0 {vddd}
RVDDD VDDDSRC VDDD 10
"""

CALIBRATE = """* tc bench: calibration at the corner
.include "{header}"
.include "{netlist}"
.include "{analog}"
.include "{stdcells}"
.include "{sar}"
{supplies}
{analog_line}
VCLK CLKSRC 0 PULSE(0 {{vddd}} 0.5u 5n 5n 495n 1u)
RCLK CLKSRC CLKIN 1k
XCLKBUF CLK CLKIN VDDD 0 sg13g2_buf_1
VRST RSTSRC 0 PWL(0 0 1u 0 1.005u {{vddd}})
RRST RSTSRC RSTIN 1k
XRSTBUF RST_N RSTIN VDDD 0 sg13g2_buf_1
XSAR VDDD 0 CLK RST_N POKL CMP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD SHORT PRESET LATCH_EN LCLK DONE sar_logic
CLOAD VREF 0 10p
.control
set xtrtol=7
save all
stop when v(done) > 0.54
tran 100n 90u
let done_time = time[length(time) - 1]
delete all
let end_time = done_time + 5u
stop when time > $&end_time
resume
write calibrate.raw
wrdata latch.txt v(lclk) v(cmp)
let done_v = v(done)[length(v(done)) - 1]
let c0 = v(code0)[length(v(done)) - 1]
let c1 = v(code1)[length(v(done)) - 1]
let c2 = v(code2)[length(v(done)) - 1]
let c3 = v(code3)[length(v(done)) - 1]
let c4 = v(code4)[length(v(done)) - 1]
let c5 = v(code5)[length(v(done)) - 1]
print done_v c0 c1 c2 c3 c4 c5
.endc
.end
"""

SWEEP = """* tc bench: code held, {what}
.global knob
.include "{header}"
.include "{netlist}"
.include "{analog}"
.include "{stdcells}"
VKNOB knob 0 {knob}
VVDD VDDSRC 0 {{vdd}}
RVDD VDDSRC VDD 10
VVDDD VDDDSRC 0 {{vddd}}
RVDDD VDDDSRC VDDD 10
{analog_line}
{ties}
CLOAD VREF 0 10p
{nodesets}
{dc_options}
.control
{control}
.endc
.end
"""

# DC TOLERANCE
# The loop's DC solution carries high-impedance nodes (the Miller capacitor's plate
# behind RZ) that the Newton iteration leaves up to reltol away from their level. At
# the transient's reltol of 1e-3 a fresh operating point landed 1 mV above the same
# state reached by continuation, and the box TC at tt read 8.86 instead of 9.04 ppm/C.
# At 1e-4, 1e-5 and 1e-6 the sweep at tt gives 9.040 ppm/C. The DC decks therefore run
# at reltol 1e-4, and a repeat tightens rather than loosens.
# A sweep point that Newton does not solve within itl2 iterations is solved afresh, and
# that lands on other DC solutions of the macro (VREF 1.005 V at cross_hot) or stops the
# solver. At ngspice's default of 50 iterations this happened at a few temperatures of
# several sweeps; 200 lets the continuation converge, and the converged points are the same.
DC_TOLERANCE = ".option reltol=1e-4 vntol=1e-7 itl2=200"
DC_ATTEMPTS = ["", ".option reltol=5e-5", ".option reltol=2e-5"]

# The kit draws each device's mismatch in the order in which the netlist instantiates
# it, so the macro comes first in every deck of one run: the sweeps then simulate the
# sample that was calibrated. With the tie cells ahead of it, a mismatch sample's sweep
# gave VREF at 27 C up to 17 mV away from the calibrated power-up's. A sweep whose
# operating point lands elsewhere (seen without Q6 in 2 of 9 samples) is repeated.
ANALOG_LINE = ("XANALOG VDD VDDD 0 VREF LCLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD SHORT PRESET "
               "CMP POKL hokan_analog")
SAME_STATE_MV = 1.0  # a sweep's VREF against that of the state it starts from; also the
                     # largest step between neighbouring degrees on one branch

# The sweeps run only from an operating point at 27 C that meets the expected VREF, so
# that a run which lands elsewhere ends at once rather than sweeping a wrong state.
TEMPERATURES = """save v(vref)
dc temp 27 27 1
let start = mean(v(vref))
echo start_v = $&start
if abs(start - {level}) < {tolerance}
dc temp 27 125 1
wrdata {name}_up.txt v(vref)
dc temp 27 -40 -1
wrdata {name}_down.txt v(vref)
end"""

HOLD_OFF = """save all
dc vknob 0 1 0.25 temp 27 27 1
write knob.raw"""


def with_knob(netlist):
    """A copy of the netlist in which every Q6 unit's base hangs from X through a source of
    knob times V(Q6E) - V(X): knob 0 is the core as built, knob 1 holds the bases at the
    emitter, and X still carries the base current either way."""
    text = Path(netlist).read_text()
    pattern = r"(?im)^(x\S+\s+q6c\s+)(\S+)(\s+(\S+)\s+\S+\s+npn13g2\b.*)$"
    units = list(re.finditer(pattern, text))
    if len(units) != Q6_UNITS:
        raise MeasureError(f"{len(units)} Q6 units found in the netlist, {Q6_UNITS} expected")
    base, emitter = units[0][2], units[0][4]
    if any(unit[2] != base or unit[4] != emitter for unit in units):
        raise MeasureError("the Q6 units do not share one base and one emitter node")
    end = units[-1].end()
    source = f"\nBQ6 Q6B {base} V = V(knob) * (V({emitter}) - V({base}))"
    text = text[:end] + source + text[end:]
    text = re.sub(pattern, r"\1Q6B\3", text)
    path = Path("knob.spice").resolve()
    path.write_text(text)
    return str(path)


def sweep(common, name, expected, attempts=DC_ATTEMPTS):
    """VREF at every 1 C from -40 to 125 C, stepping out from 27 C in DC. expected is the
    temperature and VREF of the state that the sweep starts from. A sweep whose DC
    continuation falls to the zero-current state or jumps to another branch between two
    degrees, or whose operating point misses that state, is repeated with the next of
    attempts (tighter tolerances)."""
    at, level = expected
    gate = level if at == 27 else 0.0
    tolerance = SAME_STATE_MV * 1e-3 if at == 27 else 10.0
    control = TEMPERATURES.format(level=f"{gate:.7f}", tolerance=f"{tolerance:g}", name=name)
    stopped = None
    for extra in attempts:
        for half in ("up", "down"):
            Path(f"{name}_{half}.txt").unlink(missing_ok=True)
        try:
            run(with_options(SWEEP.format(what="temperature swept", control=control, **common), extra), name,
                reruns=[""])
        except MeasureError as error:
            stopped = error  # the solver stopped this sweep; the next attempt is tighter
            continue
        if not Path(f"{name}_up.txt").exists():
            continue
        up_t, (up_v,) = read_table(f"{name}_up.txt", 1)
        down_t, (down_v,) = read_table(f"{name}_down.txt", 1)
        temps = [round(t) for t in down_t[::-1] + up_t[1:]]
        vrefs = down_v[::-1] + up_v[1:]
        if temps != list(range(-40, 126)):
            raise MeasureError(f"{name}: the sweep did not cover -40 to 125 C in 1 C steps")
        step = max(abs(b - a) for a, b in zip(vrefs, vrefs[1:]))
        on_branch = min(vrefs) >= 1.0 and step * 1e3 <= SAME_STATE_MV
        if on_branch and abs(vrefs[at + 40] - level) * 1e3 <= SAME_STATE_MV:
            Path(f"{name}.txt").write_text("".join(f"{t} {v:.7f}\n" for t, v in zip(temps, vrefs)))
            return temps, vrefs
    if stopped:
        raise MeasureError(f"{name}: every sweep was stopped by the solver, left the operating branch or "
                           f"missed VREF {level:.6f} V at {at} C (last stop: {stopped})")
    raise MeasureError(f"{name}: every sweep left the operating branch or missed VREF {level:.6f} V at {at} C")


def sweep_without_q6(common):
    """The same sweep with Q6's bases held at its emitter. Its operating point at 27 C is
    carried over from the calibrated state by a DC sweep of knob from 0 to 1, because one
    solved afresh with the bases tied off failed at tt."""
    run(SWEEP.format(what="Q6 turned off at 27 C", control=HOLD_OFF, **common), "hold_off", reruns=[""])
    nodes = final_voltages("knob.raw")
    held = dict(common, knob=1, nodesets=nodesets(
        {name: level for name, level in nodes.items() if name.startswith("xanalog.") or name == "vref"}))
    return sweep(held, "sweep_no_q6", (27, nodes["vref"]))


def main(argv, without_q6=True):
    header, netlist, vddd = environment()
    sar = sar_model()
    common = dict(header=header, netlist=netlist, analog=ROOT / "cells/hokan_analog.spice",
                  stdcells=os.path.expandvars(STDCELLS), supplies=SUPPLIES, analog_line=ANALOG_LINE,
                  dc_options=DC_TOLERANCE)

    # CALIBRATION
    log, repeats = run(CALIBRATE.format(sar=sar, **common), "calibrate", vddd)
    if value(log, "done_v") < vddd / 2:
        raise MeasureError("calibration did not finish")
    code = sum(1 << bit for bit in range(6) if value(log, f"c{bit}") > vddd / 2)
    ties = [f"XTIE{bit} CODE{bit} VDDD 0 sg13g2_tie{'hi' if code >> bit & 1 else 'lo'}" for bit in range(6)]
    ties += [f"XTIE{name} {name} VDDD 0 sg13g2_tielo" for name in ("HOLD", "SHORT", "PRESET", "LCLK")]
    ties = "\n".join(ties)

    # The sweep's operating point at 27 C starts from the calibrated state, because the
    # macro's DC solution does not converge from scratch at every corner.
    nodes = final_voltages("calibrate.raw")
    common["nodesets"] = nodesets({name: level for name, level in nodes.items()
                                   if name.startswith("xanalog.") or name == "vref"})

    # SWEEPS AT THE HELD CODE
    # DC steps out from 27 C, each point starting from the last, so the loop stays on
    # its operating branch. A fresh transient for every temperature stalled the solver.
    # Each sweep must meet the VREF of the state it starts from at the corner's temperature,
    # which also shows that it simulates the calibrated sample.
    at = round(float(os.environ["SIGNOFF_TEMP"]))
    common.update(netlist=with_knob(netlist), knob=0, ties=ties)
    temps, vrefs = sweep(common, "sweep", (at, nodes["vref"]))
    # The comparison with Q6 held off feeds printed rows only, so its failure is reported
    # and leaves those rows without a value rather than voiding the tc row.
    bare = None
    if without_q6:
        try:
            _, bare = sweep_without_q6(common)
        except MeasureError as error:
            print(f"no comparison without Q6: {error}", file=sys.stderr)

    print(f"code = {code}")
    print(f"reruns = {repeats}")
    print(f"tc_ppm = {box_tc_ppm(temps, vrefs):.3f}")
    print(f"bow_ppm = {bow_ppm(temps, vrefs):.3f}")
    if bare:
        print(f"tc_ppm_no_q6 = {box_tc_ppm(temps, bare):.3f}")
        print(f"bow_ppm_no_q6 = {bow_ppm(temps, bare):.3f}")
    for temp in PRINTED:
        print(f"vref_{'m' if temp < 0 else ''}{abs(temp)}c = {vrefs[temp + 40]:.6f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (MeasureError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
