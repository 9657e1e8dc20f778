from pathlib import Path

import pytest

from hokan import modelbench, powerup
from hokan.bench import deck_text, finish_against, settle_deck
from hokan.measure import MeasureError
from hokan.spice import ROOT, figures, final_voltages, with_options
from hokan.tcbench import with_knob

DECK = """title
VVDD VDDSRC 0 {vdd} AC 1
R1 VDDSRC 0 1k
.control
op
print v(vddsrc)
.endc
.end
"""


# OPTIONS OF A REPEATED RUN

def test_options_go_before_the_end():
    text = with_options(DECK, ".option reltol=7e-4")
    assert text.splitlines()[-2:] == [".option reltol=7e-4", ".end"]
    assert with_options(DECK, "") == DECK


# PARAMETERS SET BY THE RUN

def test_deck_default_gives_way_to_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=3.3\n.param cload=1n\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param cload=10p\n.param other=2\nC1 VREF 0 {cload}\n.end\n")
    text = deck_text(deck, header, tmp_path / "cells.spice", tmp_path / "sar.spice")
    assert ".param cload=10p" not in text
    assert ".param other=2" in text
    assert text.splitlines()[1] == f'.include "{header}"'


# SETTLING RUN

def test_settle_ramps_vdd_and_replaces_the_control_block():
    text = settle_deck(DECK, 60)
    assert "VVDD VDDSRC 0 PWL(0 0 2u 0 12u {vdd})" in text
    assert "tran 100n 60u" in text and "print v(vddsrc)" not in text
    assert text.rstrip().endswith(".end")


@pytest.mark.parametrize("deck", [DECK.replace(".control\nop\nprint v(vddsrc)\n.endc\n", ""),
                                  DECK.replace("VVDD", "VSUP")])
def test_settle_refuses_a_deck_it_cannot_change(deck):
    with pytest.raises(MeasureError):
        settle_deck(deck, 60)


def test_raw_file_that_is_not_binary_fails(tmp_path):
    raw = tmp_path / "settle.raw"
    raw.write_text("Title: x\nValues:\n 0 0\n")
    with pytest.raises(MeasureError):
        final_voltages(raw)


# PRINTED FIGURES

def test_figures_keep_plain_names_only():
    log = "v(vref) = 1.2\nstep_mv = 3.5e-01\nNo. of Data Rows : 61\npm_deg = -4\n"
    assert figures(log) == [("step_mv", 0.35), ("pm_deg", -4.0)]


# TC BENCH: Q6 HELD OFF BY A KNOB

def _core(units, emitter="Q6E"):
    lines = [".subckt core Q6C X Q6E VSS", "X1 C1 VB E1 VSS npn13g2 nx=1"]
    lines += [f"X{10 + k} Q6C X {emitter if k else 'Q6E'} VSS npn13g2 nx=1" for k in range(units)]
    return "\n".join(lines + [".ends core", ""])


def test_knob_moves_every_q6_base_and_adds_one_source(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "cells.spice").write_text(_core(48))
    text = Path(with_knob(tmp_path / "cells.spice")).read_text()
    assert text.count("Q6C Q6B Q6E VSS") == 48 and text.count("Q6C X Q6E") == 1  # the port list
    assert text.count("BQ6 Q6B X V = V(knob) * (V(Q6E) - V(X))") == 1
    assert text.index("BQ6") < text.index(".ends core") and "X1 C1 VB E1" in text


@pytest.mark.parametrize("text", [_core(47), _core(48, emitter="E2")])
def test_knob_refuses_a_netlist_it_does_not_know(tmp_path, monkeypatch, text):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(MeasureError):
        with_knob(tmp_path / "cells.spice")


# COLUMN ORDER OF THE TABLES
# The readers take each table's columns by position, so the decks that write them must
# list the vectors in the readers' order.

def written(deck, table):
    for line in (ROOT / deck).read_text().splitlines():
        words = line.split()
        if words[:2] == ["wrdata", table]:
            return [word.removeprefix("v(").removesuffix(")").split(".")[-1] for word in words[2:]]
    raise AssertionError(f"{deck} writes no {table}")


def test_powerup_table_order():
    assert written("benches/powerup.inc", "powerup.txt") == powerup.COLUMNS


def test_model_table_order():
    assert written("benches/model/unit.sp", "unit.txt") == modelbench.UNIT_COLUMNS
    for table, names in modelbench.TABLES.items():
        assert written("benches/model/resistors.sp", table) == names


def test_beta_table_order():
    # hokan.betafit reads the collector current first and the base current second
    assert written("benches/beta.sp", "beta.txt") == ["ic", "ib"]


class _Done:
    def __init__(self, returncode):
        self.returncode = returncode
        self.pid = 0

    def wait(self):
        return self.returncode


def _side(tmp_path, text, returncode=0):
    path = tmp_path / "bench.log"
    path.write_text(text)
    return _Done(returncode), open(path, "a")


def test_run_beside_gives_its_code_and_repeats(tmp_path):
    code, repeats = finish_against(_side(tmp_path, "ready_us = 40.8\ncode = 33\nreruns = 2\n"))
    assert (code, repeats) == (33, 2)


@pytest.mark.parametrize("text, returncode", [
    ("ready_us = 40.8\ncode = 33\nreruns = 0\n", 1),   # the run beside failed
    ("ready_us = 40.8\nreruns = 0\n", 0),              # no code printed
    ("code = 33\n", 0),                                # no repeat count printed
])
def test_run_beside_that_fails_or_prints_no_code_fails(tmp_path, text, returncode):
    with pytest.raises(MeasureError):
        finish_against(_side(tmp_path, text, returncode))
