"""The sequencer bench's runner (tests/seq/run_bench.py): its reading of the bench's output, and a
missing tool."""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "seq"))
import run_bench  # noqa: E402
from run_bench import BenchError, parse_output  # noqa: E402

CLEAN = """\
105 passed, 0 failed
tests/seq/tb_seq.sv:362: $finish called at 292200 (1ps)
probe: unknown_outputs = 0
"""

# three failures, one of them the bench's X check at reset, and two unknown outputs
FAILED = """\
FAIL at 7.500 ns: reset: no output X or Z
FAIL at 9.500 ns: PD held after reset: OFF state (HDR_WK_N HDR_N DIS ISO CKW CKK WLEN WREN MLEN MLPRE SAE VALID READY ERR = 1110000001000x)
FAIL at 292.200 ns: no output X or Z after reset (12 edges)
102 passed, 3 failed
probe: READY unknown at 1.500 ns
probe: ISO unknown at 1.500 ns
probe: unknown_outputs = 2
"""


def test_clean_run():
    assert parse_output(CLEAN) == (0, 0)


def test_failures_and_unknown_outputs_are_not_swapped():
    assert parse_output(FAILED) == (3, 2)


def test_failures_without_unknown_outputs():
    text = "FAIL at 20.000 ns: write: WREN rises after edge k\n104 passed, 1 failed\nprobe: unknown_outputs = 0\n"
    assert parse_output(text) == (1, 0)


@pytest.mark.parametrize("line", ["105 passed, O failed", "105 passed 0 failed", "105 passed, -1 failed",
                                  "105 passed, 0 failed, 3 skipped"])
def test_garbled_result_line_fails(line):
    with pytest.raises(BenchError):
        parse_output(CLEAN.replace("105 passed, 0 failed", line))


def test_missing_result_line_fails():
    with pytest.raises(BenchError, match="passed"):
        parse_output("tb_seq: timeout\nprobe: unknown_outputs = 0\n")


def test_two_result_lines_fail():
    with pytest.raises(BenchError):
        parse_output(CLEAN + "105 passed, 0 failed\n")


def test_no_check_run_fails():
    with pytest.raises(BenchError):
        parse_output(CLEAN.replace("105 passed", "0 passed"))


def test_fail_lines_must_match_the_count():
    with pytest.raises(BenchError, match="FAIL lines"):
        parse_output(FAILED.replace("3 failed", "2 failed"))


def test_missing_probe_count_fails():
    with pytest.raises(BenchError, match="probe"):
        parse_output(CLEAN.replace("probe: unknown_outputs = 0\n", ""))


def test_probe_and_bench_x_checks_must_agree():
    # the probe saw unknown outputs but the bench's X checks passed
    with pytest.raises(BenchError, match="agree|passed"):
        parse_output(CLEAN.replace("unknown_outputs = 0", "unknown_outputs = 1"))
    # the bench's X checks failed but the probe saw none
    with pytest.raises(BenchError):
        parse_output(FAILED.replace("unknown_outputs = 2", "unknown_outputs = 0"))


def test_more_unknown_outputs_than_outputs_fails():
    with pytest.raises(BenchError):
        parse_output(FAILED.replace("unknown_outputs = 2", "unknown_outputs = 15"))


def test_missing_tool_exits_non_zero_with_no_figure(monkeypatch, capsys):
    monkeypatch.setattr(run_bench.shutil, "which", lambda tool: None)
    assert run_bench.main(["--no-gate", "--out", "build/test_flow_bench"]) != 0
    assert "=" not in capsys.readouterr().out


def test_compile_error_exits_non_zero_with_no_figure(monkeypatch, capsys):
    monkeypatch.setattr(run_bench, "RTL", ["tests/seq/no_such_file.sv"])
    assert run_bench.main(["--no-gate", "--out", "build/test_flow_bench"]) != 0
    assert "=" not in capsys.readouterr().out


def test_bench_on_the_rtl():
    # the real bench in Icarus: a missing iverilog fails here too
    p = subprocess.run([sys.executable, run_bench.__file__, "--no-gate", "--out", "build/test_flow_bench"],
                       capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stderr
    assert p.stdout.split("\n")[:2] == ["failures = 0", "unknown_outputs = 0"]
