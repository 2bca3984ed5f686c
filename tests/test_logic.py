# ==============================================================================
# test_logic.py                 Result reading of the logic benches
# ==============================================================================

import os
import subprocess
import sys

import pytest

import logic
from logic import LogicError

ROOT = os.path.join(os.path.dirname(__file__), "..")

GOOD = """\
mismatch at 508.819 ns, 1 ns after a rising clock edge: int_reset is 0, model 1
mismatch at 547.882 ns, 1 ns after a falling clock edge: int_reset is 0, model 1
checks = 13704
failures = 2
benches/logic/dsm_ctrl_tb.sv:192: $finish called at 128014451 (1ps)
"""


# ------------------------------------------------------------------------------
# Result lines
# ------------------------------------------------------------------------------

def test_good_output():
    assert logic.read_results(GOOD, ["checks", "failures"]) == {"checks": 13704, "failures": 2}
    assert logic.judge(GOOD, "failures", "checks", "mismatch ") == 2


def test_missing_line():
    text = GOOD.replace("failures = 2\n", "")
    with pytest.raises(LogicError, match="no 'failures ='"):
        logic.judge(text, "failures", "checks", "mismatch ")
    with pytest.raises(LogicError):
        logic.read_results("", ["unknown_outputs"])


@pytest.mark.parametrize("value", ["x", "", "-1", "1.5", "2 3", "0x2", "nan"])
def test_garbled_value(value):
    text = GOOD.replace("failures = 2", f"failures = {value}")
    with pytest.raises(LogicError):
        logic.judge(text, "failures", "checks", "mismatch ")


def test_repeated_line():
    with pytest.raises(LogicError, match="printed 2 times"):
        logic.read_results(GOOD + "failures = 0\n", ["failures"])


def test_figure_must_match_listed_lines():
    with pytest.raises(LogicError, match="lines begin"):
        logic.judge(GOOD.replace("failures = 2", "failures = 0"), "failures", "checks", "mismatch ")


def test_nothing_compared():
    text = "checks = 0\nfailures = 0\n"
    with pytest.raises(LogicError, match="compared nothing"):
        logic.judge(text, "failures", "checks", "mismatch ")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_run_that_does_not_finish(tmp_path):
    command = [sys.executable, "-c", "import time; print('started', flush=True); time.sleep(30)"]
    with pytest.raises(LogicError, match="did not finish"):
        logic.run(command, str(tmp_path / "sleep.log"), timeout=0.5)


def test_run_that_fails(tmp_path):
    with pytest.raises(LogicError, match="exited with 3"):
        logic.run([sys.executable, "-c", "raise SystemExit(3)"], str(tmp_path / "exit.log"))


def test_missing_simulator_prints_no_figure(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    environment = dict(os.environ, PATH=str(empty))
    environment.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, "benches/logic.py", str(tmp_path / "run")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "iverilog not found" in result.stderr


# ------------------------------------------------------------------------------
# Benches on the current RTL
# ------------------------------------------------------------------------------

def test_benches_pass_on_current_rtl(tmp_path):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, "benches/logic.py", str(tmp_path)], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\nunknown_outputs = 0\n"
