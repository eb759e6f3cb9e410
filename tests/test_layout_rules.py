# LU.b and wide-line spacing checks on small generated layouts
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "scripts" / "rules"
LAYOUTS = ROOT / "tests" / "cases" / "rule_layouts.py"


# KLayout's module lives only in the interpreter named by PYTHON_EXE, not in the test
# virtualenv, so every step runs there as a subprocess.
@pytest.fixture(scope="module")
def python_exe():
    exe = os.environ.get("PYTHON_EXE")
    assert exe, "PYTHON_EXE is not set; the layout checks need the Python that has klayout"
    probe = subprocess.run([exe, "-c", "import klayout.db"], capture_output=True, text=True)
    assert probe.returncode == 0, f"{exe} cannot import klayout.db: {probe.stderr.strip()}"
    return exe


@pytest.fixture(scope="module")
def cases(python_exe, tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_layouts")
    subprocess.run([python_exe, str(LAYOUTS), str(folder)], check=True, timeout=120)
    return folder


def check(python_exe, script, *arguments):
    command = [python_exe, str(RULES / script), *map(str, arguments)]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


SUMMARY = {"lu_b.py": "LU.b", "wide_space.py": "wide-space"}


@pytest.mark.parametrize("script, layout, rule", [
    ("lu_b.py", "lu_b_far", "LU.b"),
    ("lu_b.py", "lu_b_diagonal", "LU.b"),
    ("wide_space.py", "m1_e", "M1.e"),
    ("wide_space.py", "m2_e", "M2.e"),
    ("wide_space.py", "m3_f", "M3.f"),
    ("wide_space.py", "tm2_br", "TM2.bR"),
])
def test_one_violation(python_exe, cases, script, layout, rule):
    result = check(python_exe, script, cases / f"{layout}.gds", layout)
    lines = result.stdout.splitlines()
    assert result.returncode == 1, result.stdout + result.stderr
    assert lines[-1] == f"{SUMMARY[script]} violations = 1"
    assert [line.split()[0] for line in lines[:-1]] == [rule]


@pytest.mark.parametrize("script", SUMMARY)
def test_clean_layout_passes(python_exe, cases, script):
    result = check(python_exe, script, cases / "clean.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == [f"{SUMMARY[script]} violations = 0"]


@pytest.mark.parametrize("script", SUMMARY)
@pytest.mark.parametrize("name, cell", [
    ("missing.gds", None),
    ("garbage.gds", None),
    ("clean.gds", "no_such_cell"),
    ("two_tops.gds", None),
])
def test_check_that_cannot_run_fails(python_exe, cases, script, name, cell):
    arguments = [cases / name] + ([cell] if cell else [])
    result = check(python_exe, script, *arguments)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "violations =" not in result.stdout
    assert result.stderr.strip()
