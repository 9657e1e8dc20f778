"""Sweeps too long for CI, run by make and recorded in doc/records/.

python3 -m hokan.records RECORD [--jobs N]

A record is written whatever its runs gave, and the command then fails if any figure
has no value, so that a target never ends 0 on a table with holes.
"""
import argparse
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

from hokan.measure import MeasureError
from hokan.spice import figures as printed

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build/records"
RECORDS = ROOT / "doc/records"
SAMPLES = 30

# DEVICE GROUPS OF THE SPREAD
# Each group keeps its own mismatch; every other kit device gets mm_ok=0.
KIT_DEVICES = {"npn13g2", "rppd", "rhigh", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim"}
GROUPS = {
    "hbt": r"^XQ_",
    "collector loads": r"^XR_RC",
    "emitter string": r"^XR_R[123]_",
    "divider": r"^XR_R[TB]_",
    "input pair": r"^XM[12D]",
    "rest of the macro": None,
}
CELLS = ["core.spice", "core_array.spice", "core_res.spice", "ota.spice", "trimdac.spice",
         "upshift.spice", "follower.spice", "startup.spice", "iso.spice", "latch.spice"]

TREE = ["an unknown tree"]  # set when the run starts
MISSING = []  # figures without a value, named as the record names them
CROSSING_BENCHES = ["psrr", "loop", "noise", "startup", "cal", "powerup", "tc"]


def run(command):
    """Run a signoff command. Its exit 1 is a missed or unmeasured row, which the record's
    table shows and MISSING fails; anything else stops the record."""
    print("+", " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT)
    if done.returncode not in (0, 1):
        raise MeasureError(f"{command[0]} exited with {done.returncode}")


def figures(folder):
    """Every 'name = number' that one run printed, from its logs."""
    found = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if path.exists():
            found.update(printed(path.read_text()))
    return found


def sample_values(out, bench, name):
    """name from every mismatch sample of bench under out, by seed, and the seeds that gave none."""
    values, missing = {}, []
    for seed in range(1, SAMPLES + 1):
        found = figures(out / "spec" / bench / f"tt_sample_{seed}")
        if name in found:
            values[seed] = found[name]
        else:
            missing.append(seed)
    return values, missing


def sigma(values):
    values = list(values)
    if len(values) < 2:
        raise MeasureError("a sigma needs two values")
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def tree():
    """The commit that the run simulated, marked when the working tree differed from it
    outside doc/records, which the records themselves write."""
    done = subprocess.run(["git", "describe", "--always"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        return "an unknown tree"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                              ":(exclude)doc/records"], cwd=ROOT, capture_output=True, text=True)
    if changed.returncode != 0:
        return "an unknown tree"
    return done.stdout.strip() + ("-dirty" if changed.stdout.strip() else "")


def write_record(name, title, command, lines):
    RECORDS.mkdir(parents=True, exist_ok=True)
    text = [f"# {title}", "",
            f"Written by `{command}` (hokan/records.py) on {date.today().isoformat()} from commit "
            f"{TREE[0]}, from the schematic unless a line says otherwise. Do not edit by hand.", ""] + lines
    (RECORDS / f"{name}.md").write_text("\n".join(text) + "\n")
    print("\n".join(text))


# SPREAD BY GROUP

def in_group(group, instance):
    if GROUPS[group] is not None:
        return re.match(GROUPS[group], instance) is not None
    return not any(re.match(pattern, instance) for pattern in GROUPS.values() if pattern)


def group_cells(group, folder):
    """Copies of the cells with mismatch off on every kit device outside the group."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in CELLS:
        lines = []
        for line in (ROOT / "cells" / name).read_text().splitlines():
            body = re.split(r"\s[;$]", line)[0].rstrip()
            words = body.split()
            model = next((w for w in reversed(words) if "=" not in w), "").lower() if words else ""
            if line[:1] in "Xx" and model in KIT_DEVICES and not in_group(group, words[0]):
                line = body + " mm_ok=0"
            lines.append(line)
        (folder / name).write_text("\n".join(lines) + "\n")


def spread_config(folder):
    cells = ", ".join(f'"{(folder / name).relative_to(ROOT)}"' for name in CELLS)
    setup = (ROOT / "signoff/macro/setup.toml").read_text()
    options = re.search(r'(?m)^options = ".*"$', setup)[0]
    text = f'''kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "operating points of the macro only"

[spice]
{options}

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {{vddd = 1.2}}

[[cell]]
name = "hokan_analog"
schematic = ["cells/hokan_analog.spice", {cells}]
bench = "spread"
reason = "operating points of the macro only"

# The operating point starts from the node voltages of a 40 us power-up, because with
# gmin at 1e-12 a few samples found no DC solution from the deck's nodesets alone.
[[bench]]
name = "spread"
command = "python3 -m hokan.bench benches/spread.sp --settle 40"
cell = ["hokan_analog"]

[[spec]]
name = "spread"
figure = "spread.vref_mv"
statistic = "sigma"
samples = {SAMPLES}
unit = "mV"
stretch = true
about = "sigma of VREF at a fixed trim code, this group's mismatch alone"
'''
    path = folder / "spread.toml"
    path.write_text(text)
    return path


def spread(jobs):
    rows, shares = [], {}
    for group in list(GROUPS) + ["every device"]:
        folder = BUILD / "spread" / group.replace(" ", "_")
        shutil.rmtree(folder, ignore_errors=True)
        if group == "every device":
            folder.mkdir(parents=True)
            for name in CELLS:
                shutil.copy(ROOT / "cells" / name, folder / name)
        else:
            group_cells(group, folder)
        config = spread_config(folder)
        out = folder / "run"
        run(["signoff", "sim", str(config.relative_to(ROOT)), "spread", "--corner", "tt",
             "--samples", str(SAMPLES), "-j", str(jobs), "--out", str(out)])
        values, missing = sample_values(out, "spread", "vref_mv")
        MISSING.extend(f"spread {group} seed {seed}" for seed in missing)
        shares[group] = sigma(values.values())
        gaps = f"{len(missing)} (seeds {', '.join(map(str, missing))})" if missing else "0"
        rows.append(f"| {group} | {shares[group]:.2f} | {min(values.values()):.1f} | "
                    f"{max(values.values()):.1f} | {gaps} |")
    core = ["hbt", "collector loads", "emitter string", "divider"]
    rss = math.sqrt(sum(shares[g] ** 2 for g in core))
    lines = ["VREF at trim code 32 (no calibration), DC operating point at tt, 30 fixed seeds, "
             "mismatch of one device group at a time.", "",
             "| Group | sigma (mV) | least (mV) | greatest (mV) | samples without a value |",
             "|---|---|---|---|---|"] + rows + [
             "", f"The root sum of squares of the core's groups ({', '.join(core)}) is {rss:.2f} mV. The "
             "offset of the input pair and of the rest of the macro is trimmed away by the calibration, "
             "so the calibrated spread is judged by the vref_spread row of the whole power-up."]
    write_record("spread", "Spread of VREF by device group", "make spread", lines)


# TC OVER MISMATCH

def tc_mismatch(jobs):
    out = BUILD / "tc_mismatch"
    shutil.rmtree(out, ignore_errors=True)
    run(["signoff", "sim", "signoff/hokan.toml", "tc", "--corner", "tt", "--samples", str(SAMPLES),
         "-j", str(jobs), "--out", str(out)])
    rows, tcs = [], []
    for seed in range(1, SAMPLES + 1):
        found = figures(out / "spec/tc" / f"tt_sample_{seed}")
        if "tc_ppm" not in found:
            rows.append(f"| {seed} | no value | | | |")
            MISSING.append(f"tc-mismatch seed {seed}")
            continue
        tcs.append(found["tc_ppm"])
        rows.append(f"| {seed} | {found['tc_ppm']:.2f} | {found.get('bow_ppm', float('nan')):.2f} | "
                    f"{found.get('code', float('nan')):.0f} | {found.get('vref_27c', float('nan')):.5f} |")
    summary = (f"{len(tcs)} of {SAMPLES} samples gave a value; box TC {min(tcs):.2f} to {max(tcs):.2f} ppm/C, "
               f"{sum(t > 40 for t in tcs)} above the specification's 40 ppm/C.") if tcs else "No sample gave a value."
    lines = ["The tc bench (calibrate at 27 C, hold the code, sweep -40 to 125 C in 1 C steps) over the "
             "mismatch samples at tt, with the extracted core.", "", summary, "",
             "| Seed | tc_ppm | bow_ppm | code | VREF at 27 C (V) |", "|---|---|---|---|---|"] + rows
    write_record("tc_mismatch", "Temperature coefficient over mismatch", "make tc-mismatch", lines)


# CROSSINGS

def crossings(jobs):
    lines = ["Each bench run once at each crossing of passives against transistors "
             "(signoff/crossings.toml corners), extracted core, no mismatch.", ""]
    runs = {}
    for corner in ("cross_cold", "cross_hot"):
        for bench in CROSSING_BENCHES:
            out = BUILD / "crossings" / corner / bench
            shutil.rmtree(out, ignore_errors=True)
            command = ["signoff", "sim", "signoff/crossings.toml", bench, "--corner", corner,
                       "--samples", "0", "-j", "1", "--out", str(out)]
            if bench == "startup":
                command += ["--at", "ramp_us=10"]
            runs[corner, bench] = command
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(run, runs.values()))
    for corner in ("cross_cold", "cross_hot"):
        lines += [f"## {corner}", "", "| Bench | Figures |", "|---|---|"]
        for bench in CROSSING_BENCHES:
            folders = sorted((BUILD / "crossings" / corner / bench / "spec" / bench).glob(f"{corner}*"))
            found = {}
            for folder in folders:
                found.update(figures(folder))
            text = ", ".join(f"{name} {value:.5g}" for name, value in found.items()) or "no value (see its log)"
            if not found:
                MISSING.append(f"crossings {corner} {bench}")
            lines.append(f"| {bench} | {text} |")
        lines.append("")
    write_record("crossings", "Blocks at the crossings", "make crossings", lines)


# SAMPLING LOAD

SAMPLING_CAPACITORS = ["0.5p", "1p", "2p"]
SAMPLING_FIGURES = {
    "droop_mv": "deepest dip of VREF below its quiet level",
    "sample_error_mv": "VREF less its quiet level at the end of the sample phase",
    "before_mv": "VREF less its quiet level just before the next sample",
    "shift_mv": "mean VREF less its quiet level",
}


def sampling_config(folder):
    """The macro's cells, corners and options with the sampling bench as the only bench."""
    setup = (ROOT / "signoff/macro/setup.toml").read_text()
    limits = (ROOT / "signoff/hokan.limits.toml").read_text()
    spice_section = re.search(r"(?ms)^\[spice\].*?(?=^#|^\[\[)", setup)[0]
    cells = re.search(r"(?ms)^\[\[cell\]\].*?(?=^# ---- Benches)", setup)[0]
    cells = cells.replace('bench = "powerup"', 'bench = "sampling"')
    corners = re.search(r"(?ms)^\[\[corner\]\].*?(?=^# ---- The specification)", limits)[0]
    names = re.findall(r'(?m)^name = "(\w+)"', cells)
    capacitors = ", ".join(f'"{c}"' for c in SAMPLING_CAPACITORS)
    rows = "".join(f'''
[[spec]]
name = "{figure}"
figure = "sampling.{figure}"
unit = "mV"
stretch = true
at = {{csample = [{capacitors}]}}
about = "{about}, 1 MHz sampling (extracted core)"
''' for figure, about in SAMPLING_FIGURES.items())
    text = f'''kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "VREF under a sampling load only"

{spice_section}
{corners}
{cells}
[[bench]]
name = "sampling"
command = "python3 -m hokan.bench benches/sampling.sp --settle 60"
cell = [{", ".join(f'"{n}"' for n in names)}]
{rows}'''
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sampling.toml"
    path.write_text(text)
    return path


def sampling(jobs):
    folder = BUILD / "sampling"
    shutil.rmtree(folder, ignore_errors=True)
    config = sampling_config(folder)
    out = folder / "run"
    run(["signoff", "sim", str(config.relative_to(ROOT)), "sampling", "--samples", "0",
         "-j", str(jobs), "--out", str(out)])
    lines = ["VREF with its 10 pF load and a capacitor that is charged from VREF for 400 ns of every "
             "1 us and emptied to ground for 400 ns (benches/sampling.sp), trim held at 32, extracted "
             "core, no mismatch. The quiet level is VREF before sampling starts, and every figure is in mV. "
             "The dip is the charge shared between 10 pF and the sampling capacitor when its switch "
             "closes.", "",
             "| Corner | csample | " + " | ".join(SAMPLING_FIGURES) + " |",
             "|---|---|" + "---|" * len(SAMPLING_FIGURES)]
    runs = sorted(p for p in (out / "spec" / "sampling").iterdir() if p.is_dir())
    if not runs:
        raise MeasureError("the sampling bench left no run")
    for path in runs:
        found = figures(path)
        values = " | ".join(f"{found[f]:.3f}" if f in found else "no value" for f in SAMPLING_FIGURES)
        MISSING.extend(f"sampling {path.name} {f}" for f in SAMPLING_FIGURES if f not in found)
        corner, _, capacitor = path.name.partition("_csample_")
        lines.append(f"| {corner} | {capacitor}F | {values} |")
    write_record("sampling", "VREF under a sampling load", "make sampling", lines)


# CORNER VARIANTS
# The kit's corners move rhigh together with rppd and never move the npn13G2
# collector-substrate leakage. These records run a command bench once through signoff
# at a base corner, then again in folders of their own with that run's header
# rewritten and its netlist and ngspice start-up file kept.
KIT_MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"


def base_run(bench, corner, at, out):
    """One signoff run of bench at corner and the settings in at; its run folder."""
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", "signoff/hokan.toml", bench, "--corner", corner, "--samples", "0",
               "-j", "1", "--out", str(out)]
    for name, value in at.items():
        command += ["--at", f"{name}={value}"]
    run(command)
    folders = [p for p in (out / "spec" / bench).iterdir() if p.is_dir()]
    if len(folders) != 1:
        raise MeasureError(f"{out}: expected one run of {bench}, found {len(folders)}")
    return folders[0]


def variant_run(command, base, folder, header):
    """command again in folder, with base's netlist and the header text given; its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    shutil.copy(base.parent.parent.parent / "spice/.spiceinit", folder / ".spiceinit")
    levels = dict(re.findall(r"(?m)^\.param (\w+)=(\S+)$", header))
    temp = re.search(r"(?m)^\.temp (\S+)$", header)
    if not temp or "vddd" not in levels or "vdd" not in levels:
        raise MeasureError(f"{base}/header.spice has no .temp, vdd or vddd line")
    env = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(base / "cells.spice"), SIGNOFF_DIR=str(folder),
               SIGNOFF_VDD=levels["vdd"], SIGNOFF_VDDD=levels["vddd"], SIGNOFF_TEMP=temp[1])
    with open(folder / "command.log", "w") as log:
        done = subprocess.run(command, cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        print(f"{folder}: {' '.join(command)} exited with {done.returncode}", flush=True)
    return figures(folder)


def split_header(header, rhigh, rppd):
    """The header with the kit's resistor corner replaced by these sheet resistances."""
    models = os.path.expandvars(KIT_MODELS)
    line = re.search(r"(?m)^\.lib \S+/cornerRES\.lib res_(typ|bcs|wcs)$", header)
    if not line:
        raise MeasureError("the header has no resistor corner line")
    rsil = {"typ": 7.0, "bcs": 6.02, "wcs": 7.98}[line[1]]
    replacement = (f".param rsh_rhigh={rhigh} rsh_rppd={rppd} rsh_rsil={rsil} res_area=1.0 res_rpara=1.0\n"
                   f".include {models}/resistors_mod.lib")
    return header[:line.start()] + replacement + header[line.end():]


RES_CASES = [(-40, 3.0), (125, 3.6)]
RES_SPLITS = [(1700, 234.0), (1020, 286.0)]
RES_FIGURES = ["vref_v", "vce_max_v", "code", "ready_us", "idd_ua"]


def res_split(jobs):
    """The power-up at tt with rhigh and rppd at opposite ends of their corner ranges."""
    command = ["python3", "-m", "hokan.bench", "benches/powerup.sp", "--post", "powerup", "--latch"]

    def one(case):
        temp, vdd = case
        folder = BUILD / "res_split" / f"t{temp}_v{vdd}"
        base = base_run("powerup", "tt", {"temp": temp, "vdd": vdd}, folder / "base")
        rows = [("1360 and 260 (kit typical)", figures(base))]
        header = (base / "header.spice").read_text()
        for rhigh, rppd in RES_SPLITS:
            variant = folder / f"rhigh{rhigh}_rppd{rppd:g}"
            shutil.rmtree(variant, ignore_errors=True)
            rows.append((f"{rhigh} and {rppd:g}", variant_run(command, base, variant,
                                                               split_header(header, rhigh, rppd))))
        return temp, vdd, rows

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, RES_CASES))
    lines = ["The power-up bench (10 us ramp, calibration, 10 pF) with the tt corner's MOS, HBT and "
             "capacitor models and the resistor corner line of the header replaced by `.param "
             "rsh_rhigh=... rsh_rppd=...` and the kit's resistors_mod.lib, so that rhigh and rppd sit at "
             "opposite ends of their corner ranges (rhigh 1020 to 1700, rppd 234 to 286 ohm/sq). "
             "Extracted core.", "",
             "| Temperature, VDD | rhigh and rppd (ohm/sq) | " + " | ".join(RES_FIGURES) + " |",
             "|---|---|" + "---|" * len(RES_FIGURES)]
    for temp, vdd, rows in results:
        for label, found in rows:
            values = " | ".join(f"{found[f]:.5g}" if f in found else "no value" for f in RES_FIGURES)
            MISSING.extend(f"res-split {temp} C {label} {f}" for f in RES_FIGURES if f not in found)
            lines.append(f"| {temp} C, {vdd} V | {label} | {values} |")
    write_record("res_split", "Resistor types at opposite corners", "make res-split", lines)


LEAK_SCALES = [0.5, 3.0]
LEAK_PARAMETERS = ("ibcip", "ibcnp")


def leakage_header(header, scale, folder):
    """The header with the HBT corner's model file replaced by a copy whose
    collector-substrate saturation currents are scaled."""
    models = os.path.expandvars(KIT_MODELS)
    line = re.search(r"(?m)^\.lib \S+/cornerHBT\.lib (hbt_\w+)$", header)
    if not line:
        raise MeasureError("the header has no HBT corner line")
    # The kit's model files carry Latin-1 characters (a micro sign) in comments.
    text = Path(models, "sg13g2_hbt_mod.lib").read_text(encoding="latin-1")
    text, count = re.subn(rf"(?im)^(\+\s*(?:{'|'.join(LEAK_PARAMETERS)})\s*=\s*')([^']*)'",
                          lambda m: f"{m[1]}({m[2]})*{scale}'", text)
    if count < len(LEAK_PARAMETERS):
        raise MeasureError("the HBT model file no longer has ibcip and ibcnp")
    (folder / "sg13g2_hbt_mod.lib").write_text(text, encoding="latin-1")
    corner = Path(models, "cornerHBT.lib").read_text(encoding="latin-1")
    if ".include sg13g2_hbt_mod.lib" not in corner:
        raise MeasureError("cornerHBT.lib no longer includes sg13g2_hbt_mod.lib")
    corner = corner.replace(".include sg13g2_hbt_mod.lib", f".include {folder / 'sg13g2_hbt_mod.lib'}")
    (folder / "cornerHBT.lib").write_text(corner, encoding="latin-1")
    return header[:line.start()] + f".lib {folder / 'cornerHBT.lib'} {line[1]}" + header[line.end():]


def leakage(jobs):
    """The tc bench at tt with the npn13G2 collector-substrate leakage scaled."""
    folder = BUILD / "leakage"
    base = base_run("tc", "tt", {}, folder / "base")
    header = (base / "header.spice").read_text()

    def one(scale):
        variant = folder / f"scale_{scale:g}"
        shutil.rmtree(variant, ignore_errors=True)
        variant.mkdir(parents=True)
        text = leakage_header(header, scale, variant)
        return scale, variant_run(["python3", "-m", "hokan.tcbench"], base, variant, text)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        rows = [(1.0, figures(base))] + list(pool.map(one, LEAK_SCALES))
    names = ["tc_ppm", "bow_ppm", "tc_ppm_no_q6", "vref_27c", "vref_100c", "vref_125c"]
    lines = ["The tc bench at tt (calibrate at 27 C, hold the code, sweep -40 to 125 C) with every "
             f"npn13G2 collector-substrate saturation current ({' and '.join(LEAK_PARAMETERS)} of the kit's "
             "VBIC cards in sg13g2_hbt_mod.lib) multiplied by the scale, in a copy of the model file that "
             "the header names in place of the kit's. The kit's corners never move these parameters. "
             "Extracted core.", "",
             "| Scale | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for scale, found in rows:
        values = " | ".join(f"{found[n]:.4f}" if n in found else "no value" for n in names)
        MISSING.extend(f"leakage {scale:g} {n}" for n in names if n not in found)
        lines.append(f"| {scale:g} | {values} |")
    write_record("leakage", "Collector-substrate leakage scaled", "make leakage", lines)


# POWER-UP OVER MISMATCH
POWERUP_FIGURES = {"ready_us": "us", "idd_ua": "uA", "vref_mv": "mV", "glitch_mv": "mV", "code": ""}
POWERUP_ROW = """
[[spec]]
name = "{name}_mismatch"
figure = "powerup.{name}"
stretch = true
samples = {samples}
corners = ["tt"]
reason = "recorded over the mismatch run at typical"
"""


def powerup_mismatch(jobs):
    """The 10 us power-up over the mismatch samples at tt, for the datasheet."""
    folder = BUILD / "powerup_mismatch"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    config = folder / "powerup.toml"
    config.write_text('include = ["signoff/hokan.toml"]\n' + "".join(
        POWERUP_ROW.format(name=name, samples=SAMPLES) for name in POWERUP_FIGURES))
    out = folder / "run"
    run(["signoff", "sim", str(config.relative_to(ROOT)), "powerup", "--corner", "tt",
         "--samples", str(SAMPLES), "-j", str(jobs), "--out", str(out)])
    lines = ["The power-up bench (10 us ramp with VDDD up first, calibration, 10 pF) over the "
             f"{SAMPLES} fixed-seed mismatch samples at tt, extracted core.", "",
             "| Figure | least | greatest | mean | sigma | samples without a value |",
             "|---|---|---|---|---|---|"]
    for name, unit in POWERUP_FIGURES.items():
        values, missing = sample_values(out, "powerup", name)
        MISSING.extend(f"powerup-mismatch seed {seed} {name}" for seed in missing)
        label = f"{name} ({unit})" if unit else name
        if len(values) < 2:
            lines.append(f"| {label} | no value | | | | {len(missing)} |")
            continue
        numbers = list(values.values())
        lines.append(f"| {label} | {min(numbers):.4g} | {max(numbers):.4g} | "
                     f"{sum(numbers) / len(numbers):.4g} | {sigma(numbers):.3g} | {len(missing)} |")
    write_record("powerup_mismatch", "Power-up over mismatch", "make powerup-mismatch", lines)


# RESTART WITH A HELD CODE
# CI runs the restart rows on a 10 us ramp with 10 pF; this record adds the 1 ms ramp and
# 100 pF that the datasheet also allows, at the same corners and codes.
RESTART_RAMPS_US = [10, 1000]
RESTART_LOADS = ["10p", "100p"]
RESTART_CODES = [0, 16, 40, 48, 63]


def run_settings(folder):
    """Corner and settings of a run folder, from its header: the first line names them, and
    the supply is the .param line, which holds the corner's own where no setting moves it."""
    header = (folder / "header.spice").read_text()
    words = header.split("\n", 1)[0].lstrip("* ").split()
    supply = re.search(r"(?m)^\.param vdd=(\S+)$", header)
    if not words or "=" in words[0] or not supply or not all("=" in word for word in words[1:]):
        raise MeasureError(f"{folder}/header.spice names no corner, settings or supply")
    settings = dict(word.split("=", 1) for word in words[1:])
    settings["vdd"] = supply[1]
    return words[0], settings


def restart(jobs):
    out = BUILD / "restart"
    shutil.rmtree(out, ignore_errors=True)
    run(["signoff", "sim", "signoff/hokan.toml", "restart", "--samples", "0", "-j", str(jobs),
         "--out", str(out),
         "--at", "code=" + ",".join(map(str, RESTART_CODES)),
         "--at", "ramp_us=" + ",".join(map(str, RESTART_RAMPS_US)),
         "--at", "cload=" + ",".join(RESTART_LOADS)])
    cells = {}
    for folder in (out / "spec/restart").iterdir():
        corner, settings = run_settings(folder)
        case = (corner, float(settings["vdd"]), float(settings["ramp_us"]),
                settings["cload"], float(settings["code"]))
        cells[case] = figures(folder)
    lines = ["The restart bench (VDD from zero with VDDD up, trim code held, calibration controls low) "
             "at the corners of its rows, extracted core. Each cell gives VREF averaged over the last "
             "10 us (V) and the time from VDD at 3.0 V until VREF stays within 1 mV of that (us).", "",
             "| Corner | VDD (V) | Ramp (us) | Load | " + " | ".join(f"code {c}" for c in RESTART_CODES) + " |",
             "|---|---|---|---|" + "---|" * len(RESTART_CODES)]
    supplies = sorted({case[:2] for case in cells}, key=str)
    for (corner, vdd), ramp, load in itertools.product(supplies, RESTART_RAMPS_US, RESTART_LOADS):
        text = []
        for code in RESTART_CODES:
            found = cells.get((corner, vdd, float(ramp), load, float(code)), {})
            if "vref_v" not in found or "ready_us" not in found:
                MISSING.append(f"restart {corner} {vdd:g} V {ramp} us {load} code {code}")
            vref = f"{found['vref_v']:.4f}" if "vref_v" in found else "no value"
            ready = f"{found['ready_us']:.1f}" if "ready_us" in found else "no value"
            text.append(f"{vref} / {ready}")
        lines.append(f"| {corner} | {vdd:g} | {ramp} | {load} | " + " | ".join(text) + " |")
    write_record("restart", "Restart with a held code", "make restart", lines)


RECORDS_BY_NAME = {"spread": spread, "tc-mismatch": tc_mismatch, "crossings": crossings,
                   "sampling": sampling, "res-split": res_split, "leakage": leakage,
                   "powerup-mismatch": powerup_mismatch, "restart": restart}


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m hokan.records")
    parser.add_argument("record", choices=list(RECORDS_BY_NAME))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv[1:])
    TREE[0] = tree()
    RECORDS_BY_NAME[args.record](args.jobs)
    if MISSING:
        print(f"error: {len(MISSING)} figures have no value: {', '.join(MISSING[:10])}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
