"""Figures of the sequencer's OpenROAD run, read from the flow's own reports."""

import math
import pathlib
import re

from hawser.results import NUMBER, MissingResult, main

DESIGN = "sky130hd/readout_sequencer/base"
CORNERS = ("slow", "fast")
DERATE = 0.05

# no corner reports a slack this large unless nothing is constrained
UNCONSTRAINED_NS = 1e6


def last_count(text, pattern, what):
    """The integer of the last line that matches pattern."""
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise MissingResult(f"{what}: no count in the report")
    return int(counts[-1])


def routing_drc(route_log, drc_report):
    """Violations left by the detailed router; its log and its DRC report must agree."""
    count = last_count(route_log, r"DRT-0199\]\s+Number of violations = (\d+)\.",
                       "routing DRC")
    listed = len(re.findall(r"^violation type:", drc_report, re.MULTILINE))
    if drc_report.strip() and not listed:
        raise MissingResult("routing DRC: the report lists no violation in a form it knows")
    if listed != count:
        raise MissingResult(f"routing DRC: the report lists {listed} violations, "
                            f"the router's log {count}")
    return count


def antenna_nets(route_log):
    """Nets that break the antenna rule in the check after detailed routing."""
    return last_count(route_log, r"ANT-0002\]\s+Found (\d+) net violations\.",
                      "antenna check")


def electrical(finish_report):
    """Max slew, capacitance and fanout violations in the flow's final report."""
    found = {}
    for name, label in (("max_slew", "max slew"), ("max_capacitance", "max cap"),
                        ("max_fanout", "max fanout")):
        found[name] = last_count(finish_report, rf"^{label} violation count (\d+)\s*$",
                                 f"{label} check")
    return found


def corner_slacks(report):
    """{corner: {"setup": ns, "hold": ns}} from the report of corner_slack.tcl."""
    slacks = {}
    corner = None
    for number, line in enumerate(report.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) == 2 and words[0] == "corner":
            corner = words[1]
            if corner in slacks:
                raise MissingResult(f"corner {corner} is reported twice")
            slacks[corner] = {}
            continue
        match = re.fullmatch(rf"(setup|hold)_slack_ns\s+({NUMBER})", line.strip())
        if not match or corner is None:
            raise MissingResult(f"slack report line {number} is garbled: {line[:60]!r}")
        value = float(match.group(2))
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
            raise MissingResult(f"{match.group(1)} slack at {corner} is {match.group(2)}, "
                                "so nothing is constrained")
        slacks[corner][match.group(1)] = value
    for corner in CORNERS:
        if set(slacks.get(corner, ())) != {"setup", "hold"}:
            raise MissingResult(f"the slack report lacks the setup or hold slack at {corner}")
    return slacks


def worst(slacks, check):
    """The least slack of one check over the corners."""
    return min(slacks[corner][check] for corner in CORNERS)


def derated(sdc):
    """Require global early and late derates of at least 5% on cell and net delays."""
    factors = {}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {word for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if not word.startswith("-")]
        # a derate that covers part of the design or one edge proves nothing global
        if len(values) != 1 or flags & {"-rise", "-fall", "-clock", "-data", "-cell_check"}:
            continue
        try:
            value = float(values[0])
        except ValueError:
            raise MissingResult(f"unreadable derate: {line.strip()!r}") from None
        kinds = flags & {"-cell_delay", "-net_delay"} or {"-cell_delay", "-net_delay"}
        sides = flags & {"-early", "-late"} or {"-early", "-late"}
        for kind in kinds:
            for side in sides:
                factors[side, kind] = value
    for kind in ("-cell_delay", "-net_delay"):
        early = factors.get(("-early", kind))
        late = factors.get(("-late", kind))
        if early is None or late is None or early > 1 - DERATE + 1e-9 or late < 1 + DERATE - 1e-9:
            raise MissingResult(f"the SDC of the timing run derates {kind[1:]} by "
                                f"early {early}, late {late}, not 5%")


def read(path):
    if not path.is_file():
        raise MissingResult(f"{path} is missing")
    return path.read_text(errors="replace")


def measure(folder):
    folder = pathlib.Path(folder)
    reports = folder / "reports" / DESIGN
    route_log = read(folder / "logs" / DESIGN / "5_2_route.log")
    read(reports / "drt_antennas.log")
    derated(read(folder / "results" / DESIGN / "6_1_fill.sdc"))

    parts = {"routing_drc": routing_drc(route_log, read(reports / "5_route_drc.rpt")),
             "antenna_nets": antenna_nets(route_log)}
    parts.update(electrical(read(reports / "6_finish.rpt")))
    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))

    figures = {"violations": sum(parts.values()),
               "setup_slack_ns": worst(slacks, "setup"),
               "hold_slack_ns": worst(slacks, "hold")}
    figures.update(parts)
    for corner in CORNERS:
        for check in ("setup", "hold"):
            figures[f"{check}_slack_{corner}_ns"] = slacks[corner][check]
    return figures


if __name__ == "__main__":
    main(measure)
