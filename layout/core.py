import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
sys.path += [str(ROOT / "scripts"), str(KIT / "libs.tech/klayout/python"),
             str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: F401,E402  registers SG13_dev
from gen_core_array import HBT_NETS, RES_ROWS, hbt_placement, resistor_units  # noqa: E402

# LAYERS
ACTIV, GATPOLY, NWELL, TGO, CONT = (1, 0), (5, 0), (31, 0), (44, 0), (6, 0)
M1, VIA1, M2, VIA2, M3, M3_PIN, M3_TEXT = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (30, 2), (30, 25)

# PITCHES (um)
SITE_X, SITE_Y = 5.8, 13.0          # npn13G2 rings overlap in x; a routing channel between rows
TRACK = 0.7                         # Metal2 track pitch, 0.3 wide
TRUNK = 1.0                         # Metal3 trunk pitch, 0.4 wide
RES_X = 2.0                         # rppd unit pitch
MOS_X = 4.2                         # pair unit pitch

ARRAY_PORTS = {"B": "VB"}            # core_array port names that differ in core
CHANNEL = ["C1", "C2", "Q6C", "VB", "X", "E1", "E2", "Q6E"]
TRUNKS = ["VSS", "VCORE", "C1", "C2", "Q6C", "VB", "X", "E1", "E2", "Q6E", "VREF", "TAIL", "INP", "INN", "D1", "D2"]
PORTS = ["VCORE", "VREF", "VB", "C1", "C2", "INP", "INN", "TAIL", "D1", "D2", "Q6C", "E1", "E2", "X", "Q6E", "VSS"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
vias = {name: [] for name in TRUNKS}   # y of every Metal2 track on each trunk
variants = {}


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contacts(x0, y0, x1, y1):
    """Contacts at 0.36 um pitch along a strip of diffusion or poly, 0.07 um inside it."""
    if x1 - x0 > y1 - y0:
        count = int((x1 - x0 - 0.3) / 0.36) + 1
        start = (x0 + x1) / 2 - (count - 1) * 0.18
        for index in range(count):
            square(CONT, start + index * 0.36, (y0 + y1) / 2, 0.16)
    else:
        count = int((y1 - y0 - 0.3) / 0.36) + 1
        start = (y0 + y1) / 2 - (count - 1) * 0.18
        for index in range(count):
            square(CONT, (x0 + x1) / 2, start + index * 0.36, 0.16)


def trunk_x(net):
    return -6.0 - TRUNK * TRUNKS.index(net)


def track(net, y, x1):
    """A Metal2 track from its net's trunk to x1."""
    x0 = trunk_x(net)
    box(M2, x0 - 0.3, y - 0.15, x1, y + 0.15)
    square(VIA2, x0, y, 0.19)
    vias[net].append(y)


def channel_y(row, net):
    """Track of a net in the channel above an array row."""
    return row * SITE_Y + 4.25 + TRACK * CHANNEL.index(net)


def stub(x, y0, y1, width=0.3):
    """A Metal1 drop from a terminal to a track at y1, with its via."""
    box(M1, x - width / 2, y0, x + width / 2, y1 + (0.15 if y1 > y0 else -0.15))
    square(VIA1, x, y1, 0.19)


def pcell(name, x, y, **params):
    variant = (name, *sorted(params.items()))
    if variant not in variants:
        proxy = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        variants[variant] = layout.convert_cell_to_static(proxy.cell_index())
    top.insert(db.DCellInstArray(variants[variant], db.DTrans(x, y)))


def kit_cell(name):
    kit = db.Layout()
    kit.read(str(KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(kit.cell(name))
    return cell


# HBT ARRAY
# The kit's npn13G2 cell, never turned: each unit's substrate ring is contacted on its
# left and right sides, and those Metal1 columns run the full height as VSS. The
# emitter is reached on the cell's own Metal2 plate.
grid = hbt_placement()
rows, cols = len(grid), len(grid[0])
npn = kit_cell("npn13G2")
reach = {}                          # (channel, net): rightmost drop
for row, kinds in enumerate(grid):
    y = row * SITE_Y
    for col, kind in enumerate(kinds):
        x = col * SITE_X
        top.insert(db.DCellInstArray(npn.cell_index(), db.DTrans(x, y)))
        if kind == "dummy":
            box(M1, x - 2.9, y - 1.26, x + 2.9, y + 1.25)
            continue
        collector, base, emitter = (ARRAY_PORTS.get(net, net) for net in HBT_NETS[kind].split()[:3])
        for channel, net in [(row, collector), (row - 1, base), (row - 1, emitter)]:
            reach[channel, net] = x
        stub(x + 0.35, y + 1.1, channel_y(row, collector))
        stub(x + 0.35, y - 1.1, channel_y(row - 1, base))
        box(M2, x - 1.7, y - 0.15, x, y + 0.15)
        square(VIA1, x - 1.55, y, 0.19)
        stub(x - 1.55, y + 0.15, channel_y(row - 1, emitter))
    for col in range(cols + 1):
        contacts(col * SITE_X - 3.15, y - 3.13, col * SITE_X - 2.65, y + 3.58)

for (channel, net), x in reach.items():
    track(net, channel_y(channel, net), x + 0.65)

bar = -4.6
for col in range(cols + 1):
    box(M1, col * SITE_X - 3.15, bar - 0.3, col * SITE_X - 2.65, (rows - 1) * SITE_Y + 3.58)
box(M1, trunk_x("VSS") - 0.3, bar - 0.3, cols * SITE_X - 2.65, bar + 0.3)
square(VIA1, trunk_x("VSS"), bar, 0.19)
box(M2, trunk_x("VSS") - 0.3, bar - 0.3, trunk_x("VSS") + 0.3, bar + 0.3)
square(VIA2, trunk_x("VSS"), bar, 0.19)
vias["VSS"].append(bar)


# RESISTOR ROWS
# Every unit is symmetric, so a chain alternates which head takes its first net and
# each link lies along one side of the row. Links and nets share tracks by interval.
def plan(heads):
    """Tracks for {net: stub xs} along one side: [(net, x0, x1, xs, slot)] and the count."""
    links = sorted((trunk_x(net) if net in TRUNKS else min(xs) - 0.3, max(xs) + 0.3, net, xs) for net, xs in heads.items())
    ends, planned = [], []
    for x0, x1, net, xs in links:
        slot = next((index for index, end in enumerate(ends) if end + 0.6 < x0), len(ends))
        ends[slot:slot + 1] = [x1]
        planned.append((net, x0, x1, xs, slot))
    return planned, len(ends)


def draw_side(planned, head, first, direction):
    for net, x0, x1, xs, slot in planned:
        y = first + direction * TRACK * slot
        if net in TRUNKS:
            track(net, y, x1)
        else:
            box(M2, x0, y - 0.15, x1, y + 0.15)
        for x in xs:
            stub(x, head, y)


def resistor_row(units, w, l, top_y):
    """Units as (top net, bottom net), hung below top_y. Returns the row's lowest y."""
    width, length = float(w.rstrip("u")), float(l.rstrip("u"))
    upper, lower = {}, {}
    for index, (up, down) in enumerate(units):
        upper.setdefault(up, []).append(index * RES_X + width / 2)
        lower.setdefault(down, []).append(index * RES_X + width / 2)
    (above, n_above), (below, n_below) = plan(upper), plan(lower)
    y = top_y - 0.15 - TRACK * (n_above - 1) - 1.03 - length
    for index in range(len(units)):
        pcell("rppd", index * RES_X, y, w=w, l=l, b=0)
    draw_side(above, y + length + 0.43, y + length + 1.03, 1)
    draw_side(below, y - 0.43, y - 1.03, -1)
    return y - 1.03 - TRACK * (n_below - 1) - 0.15


def oriented(units):
    """(top, bottom) nets of each unit, each chain's links alternating sides."""
    placed, seen = [], {}
    for name, first, second in units:
        chain = name.rsplit("_", 1)[0]
        index = seen.get(chain, 0)
        seen[chain] = index + 1
        placed.append((second, first) if index % 2 else (first, second))
    return placed


y = bar - 2.0
for row in RES_ROWS:
    y = resistor_row(oriented(resistor_units(row)), row["w"], row["l"], y) - 1.5
y = resistor_row([("Q6E", "VSS")], "10u", "3u", y)        # R0


# OTA INPUT PAIR
# M1 and M2 as ten ng=2 units each in ABBA order, with an ng=1 dummy at each end, in one
# NWell ringed by an n+ tie on TAIL. The gates get their own poly bars and contacts,
# since the PCell draws none.
order = ["dummy"] + ["M1" if index % 4 in (0, 3) else "M2" for index in range(20)] + ["dummy"]
pair_nets = {"M1": ("INP", "D1"), "M2": ("INN", "D2")}
base = y - 18.0
tracks_below = {"TAIL": base - 1.0, "D1": base - 1.7, "D2": base - 2.4}
tracks_above = {"INP": base + 11.5, "INN": base + 12.2}
right = len(order) * MOS_X
for index, unit in enumerate(order):
    x = index * MOS_X
    fingers = 1 if unit == "dummy" else 2
    pcell("pmosHV", x, base, w=f"{10 * fingers}u", l="1u", ng=fingers)
    gates = [x + 0.34 + 1.38 * finger for finger in range(fingers)]
    for gate in gates:
        box(GATPOLY, gate, base + 10.0, gate + 1.0, base + 10.9)
    box(GATPOLY, gates[0], base + 10.4, gates[-1] + 1.0, base + 10.9)
    pad = (gates[0] + gates[-1] + 1.0) / 2
    square(CONT, pad, base + 10.65, 0.16)
    box(M1, pad - 0.2, base + 10.5, pad + 0.2, base + 10.8)
    columns = [x + 0.15 + 1.38 * column for column in range(fingers + 1)]
    if unit == "dummy":
        box(M1, columns[0] - 0.08, base + 9.0, columns[0] + 0.08, base + 10.8)
        box(M1, columns[0] - 0.08, base + 10.5, pad, base + 10.8)
        for column in columns:
            stub(column, base + 0.3, tracks_below["TAIL"])
        continue
    gate_net, drain_net = pair_nets[unit]
    stub(pad, base + 10.8, tracks_above[gate_net])
    for number, column in enumerate(columns):
        stub(column, base + 0.3, tracks_below["TAIL" if number % 2 == 0 else drain_net])

ring = (-2.0, base - 3.4, right + 0.6, base + 13.2)
for net, track_y in {**tracks_below, **tracks_above}.items():
    track(net, track_y, right - 1.0)
for x0, y0, x1, y1 in [(ring[0], ring[1], ring[2], ring[1] + 0.6), (ring[0], ring[3] - 0.6, ring[2], ring[3]),
                       (ring[0], ring[1], ring[0] + 0.6, ring[3]), (ring[2] - 0.6, ring[1], ring[2], ring[3])]:
    box(ACTIV, x0, y0, x1, y1)
    box(M1, x0, y0, x1, y1)
    if x1 - x0 > y1 - y0:
        contacts(x0, y0, x1, y1)
    else:
        contacts(x0, y0 + 0.7, x1, y1 - 0.7)
square(VIA1, ring[0] + 0.3, tracks_below["TAIL"], 0.19)
box(NWELL, ring[0] - 0.7, ring[1] - 0.7, ring[2] + 0.7, ring[3] + 0.7)
box(TGO, ring[0] - 1.0, ring[1] - 1.0, ring[2] + 1.0, ring[3] + 1.0)


# TRUNKS AND PORTS
for net, ys in vias.items():
    if ys:
        box(M3, trunk_x(net) - 0.2, min(ys) - 0.3, trunk_x(net) + 0.2, max(ys) + 0.3)
for net in PORTS:
    middle = (min(vias[net]) + max(vias[net])) / 2
    box(M3_PIN, trunk_x(net) - 0.2, middle - 0.3, trunk_x(net) + 0.2, middle + 0.3)
    top.shapes(layout.layer(*M3_TEXT)).insert(db.DText(net, trunk_x(net), middle))

out = ROOT / "build/layout/core.gds"
out.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(out))
print(f"{out.relative_to(ROOT)}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
