"""tc bench: calibrate hokan at the corner's temperature, then hold the code and sweep
-40 to 125 C. Runs as a signoff command bench: reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST
and works in $SIGNOFF_DIR. With --no-q6, Q6's base is tied to its emitter, for comparison."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from hokan.measure import MeasureError, box_tc_ppm

TEMPS = [-40, -20, 0, 27, 50, 75, 100, 125]
ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

SUPPLIES = """
VVDD VDDSRC 0 PWL(0 0 2u 0 12u {vdd})
RVDD VDDSRC VDD 10
VVDDD VDDDSRC 0 {vddd}
RVDDD VDDDSRC VDDD 10
"""

CALIBRATE = """* tc bench: calibration at the corner
.include "{header}"
.include "{netlist}"
.include "{stdcells}"
.include "{sar}"
{supplies}
VCLK CLKSRC 0 PULSE(0 {{vddd}} 0.5u 5n 5n 495n 1u)
RCLK CLKSRC CLKIN 1k
XCLKBUF CLK CLKIN VDDD 0 sg13g2_buf_1
VRST RSTSRC 0 PWL(0 0 1u 0 1.005u {{vddd}})
RRST RSTSRC RSTIN 1k
XRSTBUF RST_N RSTIN VDDD 0 sg13g2_buf_1
XANALOG VDD VDDD 0 VREF LCLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD SHORT PRESET CMP POKL hokan_analog
XSAR VDDD 0 CLK RST_N POKL CMP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD SHORT PRESET LATCH_EN DONE sar_logic
XGATE LCLK CLK LATCH_EN VDDD 0 sg13g2_and2_1
CLOAD VREF 0 10p
.control
set xtrtol=7
save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 20n 70u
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

SWEEP = """* tc bench: code held, temperature swept
.include "{header}"
.include "{netlist}"
.include "{stdcells}"
VVDD VDDSRC 0 {{vdd}}
RVDD VDDSRC VDD 10
VVDDD VDDDSRC 0 {{vddd}}
RVDDD VDDDSRC VDDD 10
{ties}
XANALOG VDD VDDD 0 VREF LCLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD SHORT PRESET CMP POKL hokan_analog
CLOAD VREF 0 10p
.control
save v(vref)
{runs}
.endc
.end
"""


def run(deck, name):
    path = Path(name)
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    log = done.stdout + done.stderr
    Path(name).with_suffix(".log").write_text(log)
    if done.returncode or re.search(r"(?m)^\s*(Error|error:)|Timestep too small|aborted", log):
        raise MeasureError(f"ngspice failed on {name}")
    return log


def value(log, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not match:
        raise MeasureError(f"{name} not printed")
    return float(match[1])


def main(argv):
    no_q6 = "--no-q6" in argv
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vddd = float(os.environ["SIGNOFF_VDDD"])
    os.chdir(os.environ.get("SIGNOFF_DIR", "."))
    if no_q6:
        text = Path(netlist).read_text()
        text, count = re.subn(r"(?im)^(x\S*q6\s+\S+\s+)\S+(\s+(\S+))", r"\1\3\2", text)
        if count != 1:
            raise MeasureError("Q6 not found once in the netlist")
        netlist = str(Path("no_q6.spice").resolve())
        Path(netlist).write_text(text)
    # ngspice lowercases the netlist, so the built logic is copied in under a
    # lowercase name and reached by a relative path.
    shutil.copyfile(ROOT / "build/sar/sar.vvp", "sar_cosim.vvp")
    sar = Path("sar_logic.spice")
    text = (ROOT / "cells/sar_logic.spice").read_text()
    if "$ROOT/build/sar/sar.vvp" not in text:
        raise MeasureError("sar_logic.spice no longer names $ROOT/build/sar/sar.vvp")
    sar.write_text(text.replace("$ROOT/build/sar/sar.vvp", "./sar_cosim.vvp"))
    common = dict(header=header, netlist=netlist, stdcells=os.path.expandvars(STDCELLS),
                  supplies=SUPPLIES)
    log = run(CALIBRATE.format(sar=sar.resolve(), **common), "calibrate.sp")
    if value(log, "done_v") < vddd / 2:
        raise MeasureError("calibration did not finish")
    code = sum(1 << bit for bit in range(6) if value(log, f"c{bit}") > vddd / 2)
    ties = [f"XTIE{bit} CODE{bit} VDDD 0 sg13g2_tie{'hi' if code >> bit & 1 else 'lo'}" for bit in range(6)]
    ties += [f"XTIE{name} {name} VDDD 0 sg13g2_tielo" for name in ("HOLD", "SHORT", "PRESET", "LCLK")]
    # DC sweeps out from 27 C, each point starting from the last, so the loop stays
    # on its operating branch. A fresh transient for every temperature stalled the
    # solver in the HBT array during the ramp.
    runs = ["dc temp 27 125 1"]
    runs += [f"meas dc vref_{temp + 40} find v(vref) at={temp}" for temp in TEMPS if temp >= 27]
    runs += ["dc temp 27 -40 -1"]
    runs += [f"meas dc vref_{temp + 40} find v(vref) at={temp}" for temp in TEMPS if temp < 27]
    log = run(SWEEP.format(ties="\n".join(ties), runs="\n".join(runs), **common), "sweep.sp")
    vrefs = [value(log, f"vref_{temp + 40}") for temp in TEMPS]
    if min(vrefs) < 1.0:
        raise MeasureError("the sweep left the operating branch (VREF under 1 V)")
    suffix = "_no_q6" if no_q6 else ""
    Path(f"tc{suffix}.txt").write_text("".join(f"{t} {v:.7f}\n" for t, v in zip(TEMPS, vrefs)))
    print(f"code{suffix} = {code}")
    print(f"tc_ppm{suffix} = {box_tc_ppm(TEMPS, vrefs):.3f}")
    for temp, vref in zip(TEMPS, vrefs):
        print(f"vref_{'m' if temp < 0 else ''}{abs(temp)}c{suffix} = {vref:.6f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (MeasureError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
