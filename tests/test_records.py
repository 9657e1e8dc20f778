import pytest

from hokan.measure import MeasureError
from hokan.records import run_settings

HEADER = """* ss_cold cload=100p code=63.0 ramp_us=1000.0 vdd=3.6
.lib cornerMOShv.lib mos_ss
.temp -40
.param vdd=3.6
.param vddd=1.08
"""


def _folder(tmp_path, text):
    (tmp_path / "header.spice").write_text(text)
    return tmp_path


def test_settings_of_a_run_folder(tmp_path):
    corner, settings = run_settings(_folder(tmp_path, HEADER))
    assert corner == "ss_cold"
    assert settings == {"cload": "100p", "code": "63.0", "ramp_us": "1000.0", "vdd": "3.6"}


def test_supply_comes_from_the_param_line(tmp_path):
    text = "* tt code=40\n.param vdd=3.3\n.param vddd=1.2\n"
    assert run_settings(_folder(tmp_path, text)) == ("tt", {"code": "40", "vdd": "3.3"})


@pytest.mark.parametrize("text", [
    "",                                            # empty header
    "* tt code=40\n.param vddd=1.2\n",             # no supply line
    "* code=40\n.param vdd=3.3\n",                 # no corner
    "* tt code 40\n.param vdd=3.3\n",              # a setting without its value
])
def test_garbled_header_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        run_settings(_folder(tmp_path, text))
