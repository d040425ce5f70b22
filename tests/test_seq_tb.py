import sys

import pytest

from thoramp_meas.seq_tb import BenchError, counts, report_lines, run

PASSED = """model offset at mid-scale 0.0 LSB (levels are placed against it)
conversion time 5850 ns from the start edge to valid
66 conversions, 268314 checks
failures = 0
reset_x_outputs = 0
"""

FAILED = """FAIL 13251 ns, conversion 2, cycle 21: S_H 1, second half, sh_delay 1
FAIL 19201 ns, conversion 3, cycle 22: result of conversion 3: code 5 over 0 from k 1 and j 43
66 conversions, 268314 checks
failures = 46
reset_x_outputs = 3
"""


def test_counts_of_a_clean_run():
    assert counts(PASSED) == {"failures": 0, "reset_x_outputs": 0}


def test_counts_of_a_failing_run_are_not_swapped():
    assert counts(FAILED) == {"failures": 46, "reset_x_outputs": 3}
    swapped = FAILED.replace("failures = 46", "failures = 3").replace("reset_x_outputs = 3",
                                                                       "reset_x_outputs = 46")
    assert counts(swapped) == {"failures": 3, "reset_x_outputs": 46}


@pytest.mark.parametrize("name", ["failures", "reset_x_outputs"])
def test_missing_count_fails(name):
    output = "\n".join(line for line in PASSED.splitlines() if not line.startswith(name))
    with pytest.raises(BenchError, match=name):
        counts(output)


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = -1", "failures: 0",
                                  "failures = 0 of 12", "reset_x_outputs = 1.5"])
def test_garbled_count_fails(line):
    name = line.split()[0].rstrip(":")
    output = PASSED.replace(f"{name} = 0", line)
    with pytest.raises(BenchError):
        counts(output)


def test_repeated_count_fails():
    with pytest.raises(BenchError, match="twice"):
        counts(PASSED + "failures = 0\n")


def test_empty_output_fails():
    with pytest.raises(BenchError):
        counts("")


def test_report_lines_carry_no_figure():
    lines = report_lines(FAILED + "FAIL code = 5\n")
    assert lines[0].startswith("FAIL 13251 ns")
    assert "FAIL code : 5" in lines
    assert not any(line.startswith(("failures", "reset_x_outputs")) for line in lines)
    assert all("=" not in line for line in lines)


def test_crash_fails(tmp_path):
    with pytest.raises(BenchError, match="exited with 3"):
        run([sys.executable, "-c", "import sys; print('failures = 0'); sys.exit(3)"], tmp_path, 10)


def test_time_out_fails(tmp_path):
    with pytest.raises(BenchError, match="timed out"):
        run([sys.executable, "-c", "import time; time.sleep(5)"], tmp_path, 0.5)
