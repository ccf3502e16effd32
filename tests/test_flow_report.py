import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hawser import flow_report
from hawser.results import MissingResult

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "flow"

PLACES = {"5_2_route.log": "logs", "5_route_drc.rpt": "reports", "drt_antennas.log": "reports",
          "6_finish.rpt": "reports", "6_corner_slack.rpt": "reports", "6_1_fill.sdc": "results"}


def run_folder(tmp_path, **replaced):
    """The case laid out as the flow leaves it, with some files replaced (None removes one)."""
    for name, kind in PLACES.items():
        folder = tmp_path / kind / flow_report.DESIGN
        folder.mkdir(parents=True, exist_ok=True)
        text = replaced.get(name, (CASE / name).read_text())
        if text is not None:
            (folder / name).write_text(text)
    return tmp_path


def slack_report(*corners):
    lines = []
    for name, setup, hold in corners:
        lines += [f"corner {name}", f"setup_slack_ns {setup}", f"hold_slack_ns {hold}"]
    return "\n".join(lines) + "\n"


# known report

def test_known_run(tmp_path):
    figures = flow_report.measure(run_folder(tmp_path))
    assert figures["routing_drc"] == 2
    assert figures["antenna_nets"] == 1
    assert (figures["max_slew"], figures["max_capacitance"], figures["max_fanout"]) == (3, 1, 0)
    assert figures["violations"] == 7
    assert figures["setup_slack_ns"] == pytest.approx(7.3667)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0412)


def test_clean_run_counts_zero(tmp_path):
    route = (CASE / "5_2_route.log").read_text()
    route = route.replace("= 2.", "= 0.").replace("Found 1 net", "Found 0 net")
    folder = run_folder(tmp_path, **{"5_2_route.log": route, "5_route_drc.rpt": "",
                                     "6_finish.rpt": "max slew violation count 0\n"
                                                     "max fanout violation count 0\n"
                                                     "max cap violation count 0\n"})
    assert flow_report.measure(folder)["violations"] == 0


# worst of the corners

@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_in_both_orders(order):
    corners = [("slow", 7.25, 0.31), ("fast", 10.5, 0.12)][::order]
    slacks = flow_report.corner_slacks(slack_report(*corners))
    assert flow_report.worst(slacks, "setup") == 7.25
    assert flow_report.worst(slacks, "hold") == 0.12


@pytest.mark.parametrize("order", [1, -1])
def test_negative_slack_wins_in_both_orders(order):
    corners = [("slow", -0.4, 0.2), ("fast", 0.4, -0.2)][::order]
    slacks = flow_report.corner_slacks(slack_report(*corners))
    assert flow_report.worst(slacks, "setup") == -0.4
    assert flow_report.worst(slacks, "hold") == -0.2


# missing or garbled reports

@pytest.mark.parametrize("name", sorted(PLACES))
def test_missing_report_fails(tmp_path, name):
    with pytest.raises(MissingResult):
        flow_report.measure(run_folder(tmp_path, **{name: None}))


@pytest.mark.parametrize("text", [
    slack_report(("slow", 7.3, 0.1)),
    slack_report(("slow", 7.3, 0.1), ("fast", "nan", 0.2)),
    slack_report(("slow", 7.3, 0.1), ("fast", "1e+30", 0.2)),
    slack_report(("slow", 7.3, 0.1), ("fast", 10.3, 0.2), ("slow", 7.3, 0.1)),
    "corner slow\nsetup_slack_ns 7.3\ncorner fast\nsetup_slack_ns 10.3\nhold_slack_ns 0.2\n",
    "setup_slack_ns 7.3\n",
    slack_report(("slow", "7.3ps", 0.1), ("fast", 10.3, 0.2)),
    "",
])
def test_garbled_slack_report_fails(text):
    with pytest.raises(MissingResult):
        flow_report.corner_slacks(text)


def test_router_log_without_count_fails():
    with pytest.raises(MissingResult):
        flow_report.routing_drc("[INFO DRT-0198] Complete detail routing.\n", "")


def test_drc_report_that_disagrees_fails():
    log = "[INFO DRT-0199]   Number of violations = 3.\n"
    with pytest.raises(MissingResult):
        flow_report.routing_drc(log, (CASE / "5_route_drc.rpt").read_text())


def test_unreadable_drc_report_fails():
    log = "[INFO DRT-0199]   Number of violations = 0.\n"
    with pytest.raises(MissingResult):
        flow_report.routing_drc(log, "\x00\x00 truncated\n")


def test_finish_report_without_cap_count_fails():
    with pytest.raises(MissingResult):
        flow_report.electrical("max slew violation count 0\nmax fanout violation count 0\n")


@pytest.mark.parametrize("sdc", [
    "create_clock -name clk -period 20 [get_ports clk]\n",
    "set_timing_derate -early 0.95\n",
    "set_timing_derate -early 0.97\nset_timing_derate -late 1.03\n",
    "set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n",
    "set_timing_derate -early -rise 0.95\nset_timing_derate -late -rise 1.05\n",
])
def test_sdc_without_the_derate_fails(sdc):
    with pytest.raises(MissingResult):
        flow_report.derated(sdc)


def test_sdc_derates_by_kind():
    flow_report.derated("set_timing_derate -early -cell_delay 0.95\n"
                        "set_timing_derate -late -cell_delay 1.05\n"
                        "set_timing_derate -early -net_delay 0.93\n"
                        "set_timing_derate -late -net_delay 1.07\n")


def test_command_without_folder_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "hawser.flow_report", str(tmp_path / "absent")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "=" not in done.stdout


# the flow script

def script_copy(tmp_path):
    (tmp_path / "flow").mkdir()
    shutil.copy(ROOT / "flow" / "run.sh", tmp_path / "flow" / "run.sh")
    return tmp_path / "flow" / "run.sh"


def test_script_without_flow_home_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    done = subprocess.run(["bash", str(script_copy(tmp_path))], capture_output=True,
                          text=True, env=environment)
    assert done.returncode != 0
    assert "violations" not in done.stdout


def test_script_fails_when_the_flow_fails(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "nothing"))
    done = subprocess.run(["bash", str(script_copy(tmp_path))], capture_output=True,
                          text=True, env=environment)
    assert done.returncode != 0
    assert "violations" not in done.stdout
    assert (tmp_path / "build" / "flow" / "flow.log").is_file()
