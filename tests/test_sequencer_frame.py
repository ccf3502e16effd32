import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl/readout_sequencer.sv", ROOT / "tb/sequencer_frame_tb.sv"]


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("frame") / "frame.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "sequencer_frame_tb", "-o", str(path), *map(str, SOURCES)],
                   check=True, capture_output=True, text=True)
    return path


def figures(log):
    found = dict(re.findall(r"(?m)^(reads|exposures|failures) = (\d+)$", log))
    if set(found) != {"reads", "exposures", "failures"}:
        raise AssertionError("the frame test did not finish:\n" + log[-2000:])
    return {name: int(value) for name, value in found.items()}


def run(image, *plusargs):
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return done.stdout


# two frames and more of four rows: exposure of a whole frame, and the reset pointer two rows ahead
@pytest.mark.parametrize("exposure", [0, 2])
def test_every_row_exposed_alike_and_edges_apart(image, exposure):
    log = run(image, f"+exposure={exposure}")
    found = figures(log)
    assert found["failures"] == 0, log
    assert found["reads"] >= 12
    assert found["exposures"] >= 8


def test_global_reset_request_taken_at_a_row_boundary(image):
    log = run(image, "+exposure=2", "+global_at=5")
    found = figures(log)
    assert found["failures"] == 0, log
    assert found["reads"] >= 16


def test_unfinished_log_fails():
    with pytest.raises(AssertionError):
        figures("reads = 4\nfailures = 0\n")
