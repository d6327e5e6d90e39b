import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import run_sim  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"
FINISH = "tb/x.sv:9: $finish called at 100 (1ps)\n"


def test_known_answer():
    assert run_sim.read_figure((CASES / "bench_pass.log").read_text(), "failures") == 0
    assert run_sim.read_figure("FAIL cycle 3\nfailures = 17\n" + FINISH, "failures") == 17
    assert run_sim.read_figure("unknown_outputs = 1\n" + FINISH, "unknown_outputs") == 1


@pytest.mark.parametrize("output", [
    "",
    FINISH,
    "failures = 0\n",
    "failures = -1\n" + FINISH,
    "failures = 2.5\n" + FINISH,
    "failures = 3x\n" + FINISH,
    "failures =\n" + FINISH,
    "failures = 0\nfailures = 0\n" + FINISH,
    "unknown_outputs = 0\n" + FINISH,
])
def test_missing_or_garbled_fails(output):
    with pytest.raises(run_sim.BenchError):
        run_sim.read_figure(output, "failures")


def bench(tmp_path, top, *sources):
    return subprocess.run(
        [sys.executable, str(ROOT / "tb" / "run_sim.py"), "--top", top, "--figure", "failures",
         *sources],
        cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
        capture_output=True, text=True)


def test_bench_prints_its_figure(tmp_path):
    result = bench(tmp_path, "figure_tb", "tests/cases/logic/figure_tb.sv")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "failures = 2"


@pytest.mark.parametrize("top, source", [
    ("broken_tb", "tests/cases/logic/broken_tb.sv"),
    ("no_finish_tb", "tests/cases/logic/no_finish_tb.sv"),
    ("figure_tb", "tests/cases/logic/absent_tb.sv"),
])
def test_bench_that_cannot_run_fails(tmp_path, top, source):
    result = bench(tmp_path, top, source)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
