import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"
CASES = ROOT / "tests" / "cases" / "rules_cases.py"

METALS = range(1, 6)
ITEMS = (["lu_b"] + [f"m{n}_wide_space" for n in METALS] + [f"m{n}_very_wide_space" for n in METALS]
         + ["topmetal2_wide_space"])

BREAKING = ([("lu_b_far", "lu_b"), ("lu_b_partial", "lu_b")]
            + [(f"m{n}_wide_close", f"m{n}_wide_space") for n in METALS]
            + [(f"m{n}_very_wide_close", f"m{n}_very_wide_space") for n in METALS]
            + [("topmetal2_wide_close", "topmetal2_wide_space")])


# HELPERS

def klayout_python():
    # Fail rather than skip, so a machine without klayout never reads as a clean run.
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        pytest.fail("PYTHON_EXE is not set")
    probe = subprocess.run([exe, "-c", "import klayout.db"], capture_output=True, text=True)
    if probe.returncode:
        pytest.fail(f"PYTHON_EXE cannot import klayout.db: {probe.stderr.strip()}")
    return exe


def build(case, folder):
    subprocess.run([klayout_python(), str(CASES), case, str(folder)], check=True)
    return folder / f"{case}.gds"


def check(gds, *options):
    result = subprocess.run([klayout_python(), str(RULES), str(gds), *options],
                            capture_output=True, text=True, timeout=300)
    result.counts = {name: int(count) for name, count
                     in re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE)}
    return result


def assert_refused(result):
    assert result.returncode == 2, result.stdout + result.stderr
    assert "error" in result.stderr
    assert not re.search(r"= 0$|^rules: 0 ", result.stdout, re.MULTILINE)


# BREAKING AND KEEPING CASES

@pytest.mark.parametrize("case, item", BREAKING)
def test_breaking_case_is_caught(tmp_path, case, item):
    result = check(build(case, tmp_path))
    assert result.returncode == 1, result.stdout + result.stderr
    assert list(result.counts) == ITEMS
    assert result.counts[item] >= 1
    assert {name: count for name, count in result.counts.items() if count} == {item: result.counts[item]}
    assert f"  {item} at (" in result.stdout
    assert result.stdout.splitlines()[-1] == f"rules: {result.counts[item]} violations"


def test_lu_b_reports_only_the_far_part(tmp_path):
    result = check(build("lu_b_partial", tmp_path))
    location = re.search(r"lu_b at \(([-\d.]+), ([-\d.]+)\) to \(([-\d.]+), ([-\d.]+)\)", result.stdout)
    left, bottom, right, top = map(float, location.groups())
    assert left == pytest.approx(21.0, abs=0.01)
    assert (bottom, right, top) == (0.0, 36.0, 1.0)


def test_clean_case_passes(tmp_path):
    result = check(build("clean", tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.counts == {name: 0 for name in ITEMS}
    assert result.stdout.splitlines()[-1] == "rules: 0 violations"


def test_top_cell_choice(tmp_path):
    gds = build("two_tops", tmp_path)
    assert_refused(check(gds))
    result = check(gds, "--top", "FAR")
    assert result.returncode == 1 and result.counts["lu_b"] == 1
    result = check(gds, "--top", "NEAR")
    assert result.returncode == 0 and result.counts["lu_b"] == 0
    assert_refused(check(gds, "--top", "MISSING"))


# INPUTS THAT CANNOT BE CHECKED

def test_missing_file(tmp_path):
    assert_refused(check(tmp_path / "absent.gds"))


def test_garbled_file(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"this is not a stream file\n" * 8)
    assert_refused(check(gds))


def test_truncated_file(tmp_path):
    whole = build("clean", tmp_path).read_bytes()
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(whole[:len(whole) // 2])
    assert_refused(check(gds))


def test_unknown_kit(tmp_path):
    assert_refused(check(build("clean", tmp_path), "--kit", "nokit"))


def test_no_pdk_root(tmp_path):
    gds = build("clean", tmp_path)
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run([klayout_python(), str(RULES), str(gds)], capture_output=True, text=True,
                            env=environment)
    result.counts = {}
    assert_refused(result)
