import subprocess
import sys
from pathlib import Path

import pytest

from hawser import sequencer_bench
from hawser.sequencer_bench import summary

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
PASSING = (CASES / "sequencer_bench_pass.log").read_text()
FAULT = (CASES / "sequencer_bench_fault.log").read_text()


def test_passing_log():
    found = summary(PASSING)
    assert found["failures"] == 0
    assert found["misses"] == []
    assert len(found["cases"]) == 7
    assert all(case["checks"] > 0 for case in found["cases"])


def test_planted_fault_log_counts_every_miss():
    found = summary(FAULT)
    assert found["failures"] == 11
    assert [case["failures"] for case in found["cases"]] == [0, 3, 3, 0, 0, 3, 2]
    assert len(found["misses"]) == 11
    assert found["misses"][0].startswith("four columns, exposure 2, clock ")


def test_case_order_does_not_matter():
    lines = FAULT.splitlines()
    blocks, block = [], []
    for line in lines:
        block.append(line)
        if line.startswith("case "):
            blocks.append(block)
            block = []
    reordered = "\n".join(sum(reversed(blocks), []) + block)
    assert summary(reordered)["failures"] == summary(FAULT)["failures"] == 11


def replace(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("text", [
    "",
    PASSING.split("failures = ")[0],
    "\n".join(line for line in PASSING.splitlines() if not line.startswith("case one column")),
    replace(FAULT, "failures = 11", "failures = 10"),
    replace(PASSING, "cases = 7", "cases = 8"),
    replace(FAULT, "3 failed", "three failed"),
    replace(PASSING, "failures = 0", "failures = 0\nfailures = 0"),
    "\n".join(line for line in FAULT.splitlines() if not line.startswith("MISS")),
    PASSING + "\ncase late: 1 reads, 0 exposures, 4 checks, 0 failed, model within 0.0 mV\n",
])
def test_bad_log_fails(text):
    with pytest.raises(ValueError):
        summary(text)


def test_no_checks_fails():
    checks = summary(PASSING)["cases"][0]["checks"]
    text = replace(PASSING, f"{checks} checks", "0 checks")
    with pytest.raises(ValueError):
        summary(text)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    run = subprocess.run([sys.executable, "-m", "hawser.sequencer_bench"],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode != 0
    assert "failures =" not in run.stdout


def test_compile_failure_fails(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken(; endmodule\n")
    monkeypatch.setattr(sequencer_bench, "SOURCES", [str(broken)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sequencer_bench.main() != 0
    assert "failures =" not in capsys.readouterr().out
