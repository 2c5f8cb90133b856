import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402

OUTPUT = """case normal_lock        pass  lock_us = 22.83  count = 256
case fbq_dead           FAIL  failed_us = 7.10  calibration_failed = 1
case band_range         pass  calibration_failed = 1  count = 247
failures = 1
- benches/logic/tb_canlock_control.sv:337: Verilog $finish
"""


def test_figure_reads_a_count():
    assert logic.figure("sampled 10 edges\nreset_unknowns = 3\n", "reset_unknowns") == 3
    assert logic.figure(OUTPUT, "failures") == 1


def test_case_lines_pass_through_with_the_count():
    lines = logic.read_verilator(OUTPUT)
    assert lines[0].startswith("case normal_lock")
    assert lines[-1] == "failures = 1"
    assert len(lines) == 4


@pytest.mark.parametrize("text", [
    "",
    "failures =\n",
    "failures = 2.5\n",
    "failures = -1\n",
    "failures = nan\n",
    "failures = 1\nfailures = 0\n",
    "failure = 0\n",
])
def test_a_missing_or_garbled_figure_fails(text):
    with pytest.raises(logic.BenchError):
        logic.figure(text, "failures")


def test_a_count_that_disagrees_with_the_case_lines_fails():
    with pytest.raises(logic.BenchError):
        logic.read_verilator(OUTPUT.replace("failures = 1", "failures = 0"))


def test_no_case_line_fails():
    with pytest.raises(logic.BenchError):
        logic.read_verilator("failures = 0\n")


def test_an_unreadable_case_line_fails():
    with pytest.raises(logic.BenchError):
        logic.read_verilator(OUTPUT.replace("FAIL ", "maybe "))
