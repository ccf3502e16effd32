import subprocess
import sys
from pathlib import Path

import pytest

from hawser import sequencer_reset
from hawser.sequencer_reset import OUTPUTS, unknown_outputs

ROOT = Path(__file__).resolve().parents[1]

KNOWN = "0" * len(OUTPUTS)
IDLE = "11111" + "0" * (len(OUTPUTS) - 5)


def log(*vectors, total=None):
    lines = [f"sample {index} {vector}" for index, vector in enumerate(vectors)]
    count = len(vectors) if total is None else total
    return "\n".join(lines + [f"samples {count}", "tb.sv:90: $finish called"])


def test_clean_log():
    assert unknown_outputs(log(KNOWN, KNOWN, IDLE, IDLE)) == []


def test_unknowns_are_counted_once_per_output():
    first = "x" + KNOWN[1:]
    later = KNOWN[:6] + "zzzzzzz" + KNOWN[13:-1] + "X"
    found = unknown_outputs(log(first, KNOWN, later, first))
    assert found == ["rst"] + [f"row_addr[{bit}]" for bit in range(6, -1, -1)] + ["busy"]
    assert len(found) == 9


def test_unknowns_in_either_order():
    early = "x" + KNOWN[1:]
    late = KNOWN[:-1] + "x"
    assert unknown_outputs(log(early, late)) == unknown_outputs(log(late, early))
    assert len(unknown_outputs(log(early, late))) == 2


@pytest.mark.parametrize("text", [
    "",
    "sample 0 000\nsamples 1",
    log(KNOWN, KNOWN, total=3),
    log(KNOWN, IDLE).replace("samples 2", ""),
    "sample 0 " + KNOWN + "\nsample 2 " + KNOWN + "\nsamples 2",
    "sample 0 0101q" + KNOWN[5:] + "\nsamples 1",
    "samples 0",
])
def test_bad_log_fails(text):
    with pytest.raises(ValueError):
        unknown_outputs(text)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    run = subprocess.run([sys.executable, "-m", "hawser.sequencer_reset"],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode != 0
    assert "unknown_outputs" not in run.stdout


def test_compile_failure_fails(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken(; endmodule\n")
    monkeypatch.setattr(sequencer_reset, "SOURCES", [str(broken)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sequencer_reset.main() != 0
    assert "unknown_outputs" not in capsys.readouterr().out


def test_reset_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sequencer_reset.main() == 0
    assert "unknown_outputs = 0" in capsys.readouterr().out
