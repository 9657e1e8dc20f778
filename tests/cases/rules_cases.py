import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("TOP")


def box(layout, top, layer, left, bottom, right, top_edge):
    top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top_edge))


def ptap(layout, top, x, y):
    box(layout, top, ACTIV, x, y, x + 1, y + 1)
    box(layout, top, PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)


def nmos_active(layout, top, x, y):
    box(layout, top, ACTIV, x, y, x + 2, y + 1)
    box(layout, top, NSD, x - 0.2, y - 0.2, x + 2.2, y + 1.2)


def wide_pair(layout, top, layer, x, width, space, run, neighbour_width):
    box(layout, top, layer, x, 0, x + width, run)
    box(layout, top, layer, x + width + space, 0, x + width + space + neighbour_width, run)


# BREAKING CASES

def lu_b_far(layout, top):
    ptap(layout, top, 0, 0)
    nmos_active(layout, top, 26, 0)  # 25 um from the tie


def lu_b_partial(layout, top):
    ptap(layout, top, 0, 0)
    box(layout, top, ACTIV, 6, 0, 36, 1)  # runs on past 20 um from the tie


def metal_wide_close(n):
    # legal to the ordinary space rule, closer than the wide-line space
    space = 0.20 if n == 1 else 0.22
    narrow = 0.16 if n == 1 else 0.20

    def build(layout, top):
        wide_pair(layout, top, METAL[n], 0, 1.0, space, 5.0, narrow)
    return build


def metal_very_wide_close(n):
    # clear of the 0.22/0.24 um rule, inside the 0.6 um one
    def build(layout, top):
        wide_pair(layout, top, METAL[n], 0, 12.0, 0.4, 12.0, 12.0)
    return build


def topmetal2_wide_close(layout, top):
    wide_pair(layout, top, TOPMETAL2, 0, 6.0, 3.0, 60.0, 2.0)


# KEEPING CASE

def clean(layout, top):
    ptap(layout, top, 0, 0)
    nmos_active(layout, top, 16, 0)  # 15 um from the tie

    # N+ inside NWell is a well tie, not subject to LU.b
    box(layout, top, NWELL, 40, -2, 50, 4)
    nmos_active(layout, top, 42, 0)
    box(layout, top, ACTIV, 46, 0, 48, 1)
    box(layout, top, PSD, 45.8, -0.2, 48.2, 1.2)

    for n, layer in METAL.items():
        ordinary = 0.18 if n == 1 else 0.21
        narrow = 0.16 if n == 1 else 0.20
        wide_space = 0.22 if n == 1 else 0.24
        x = 100 * n

        wide_pair(layout, top, layer, x, 1.0, wide_space, 5.0, narrow)
        wide_pair(layout, top, layer, x + 10, narrow, ordinary, 20.0, narrow)

        # short runs beside a wide line, 0.8 um and exactly 1 um
        box(layout, top, layer, x + 20, 0, x + 21, 5)
        box(layout, top, layer, x + 21 + ordinary, 0, x + 21 + ordinary + narrow, 0.8)
        box(layout, top, layer, x + 21 + ordinary, 2, x + 21 + ordinary + narrow, 3)

        # very wide lines, at 0.6 um and at the wide space over a 9.5 um run
        wide_pair(layout, top, layer, x + 30, 12.0, 0.6, 12.0, 12.0)
        box(layout, top, layer, x + 60, 0, x + 72, 20)
        box(layout, top, layer, x + 72 + wide_space, 10.5, x + 84 + wide_space, 30.5)

    # TopMetal2 wide, narrow, and wide over a run of exactly 50 um
    wide_pair(layout, top, TOPMETAL2, 700, 6.0, 5.0, 60.0, 6.0)
    wide_pair(layout, top, TOPMETAL2, 730, 2.0, 2.0, 60.0, 2.0)
    wide_pair(layout, top, TOPMETAL2, 750, 6.0, 2.0, 50.0, 6.0)


# TOP CELL CHOICE

def two_tops(layout, top):
    top.name = "FAR"
    lu_b_far(layout, top)
    near = layout.create_cell("NEAR")
    ptap(layout, near, 0, 0)
    nmos_active(layout, near, 16, 0)


CASES = {
    "lu_b_far": lu_b_far,
    "lu_b_partial": lu_b_partial,
    **{f"m{n}_wide_close": metal_wide_close(n) for n in METAL},
    **{f"m{n}_very_wide_close": metal_very_wide_close(n) for n in METAL},
    "topmetal2_wide_close": topmetal2_wide_close,
    "clean": clean,
    "two_tops": two_tops,
}


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in CASES:
        sys.exit(f"usage: rules_cases.py {{{','.join(CASES)}}} OUTDIR")
    name, folder = sys.argv[1], Path(sys.argv[2])
    layout, top = new_layout()
    CASES[name](layout, top)
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / f"{name}.gds"))


if __name__ == "__main__":
    main()
