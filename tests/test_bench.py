import pytest

from hokan.bench import settle_deck
from hokan.measure import MeasureError
from hokan.spice import figures, final_voltages, with_options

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
