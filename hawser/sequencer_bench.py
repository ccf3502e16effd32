"""Self-checking sequencer bench: builds it in Verilator around the channel model and counts its failures."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/readout_sequencer.sv", "model/hawser_channel_model.sv", "tb/sequencer_bench.sv"]
TOP = "sequencer_bench"

CASE = re.compile(r"^case (.+): (\d+) reads, (\d+) exposures, (\d+) checks, (\d+) failed, "
                  r"model within (\d+\.\d) mV$")
MISS = re.compile(r"^MISS (.+)$")
TOTAL = re.compile(r"^(cases|checks|failures) = (\d+)$")


def summary(log):
    """Cases, miss lines and failure count of a bench log; ValueError if it is incomplete or garbled."""
    cases = []
    misses = []
    totals = {}
    for line in log.splitlines():
        line = line.strip()
        case = CASE.match(line)
        if case:
            if totals:
                raise ValueError(f"case after the totals: {line!r}")
            cases.append({"name": case.group(1), "reads": int(case.group(2)),
                          "exposures": int(case.group(3)), "checks": int(case.group(4)),
                          "failures": int(case.group(5)), "model_mv": float(case.group(6))})
            continue
        miss = MISS.match(line)
        if miss:
            misses.append(miss.group(1))
            continue
        total = TOTAL.match(line)
        if total:
            if total.group(1) in totals:
                raise ValueError(f"{total.group(1)} printed twice")
            totals[total.group(1)] = int(total.group(2))
        elif line.startswith(("case", "cases", "checks", "failures")):
            raise ValueError(f"garbled line: {line!r}")

    if set(totals) != {"cases", "checks", "failures"}:
        raise ValueError("the bench did not finish: " + ", ".join(sorted(totals)) + " of its totals printed")
    if not cases or totals["cases"] != len(cases):
        raise ValueError(f"{len(cases)} case lines, the bench reports {totals['cases']}")
    if totals["checks"] == 0 or any(case["checks"] == 0 for case in cases):
        raise ValueError("a case made no checks")
    if sum(case["checks"] for case in cases) != totals["checks"]:
        raise ValueError("the case checks do not add up to the total")
    if sum(case["failures"] for case in cases) != totals["failures"]:
        raise ValueError("the case failures do not add up to the total")
    if totals["failures"] > 0 and not misses:
        raise ValueError("failures counted but none printed")
    return {"cases": cases, "misses": misses, "failures": totals["failures"]}


def simulate(folder):
    """Build the bench in folder with Verilator, run it, and return its output."""
    objects = Path(folder) / "obj"
    command = ["verilator", "--binary", "--timing", "-j", "1", "--top-module", TOP,
               "-Mdir", str(objects)] + [str(ROOT / source) for source in SOURCES]
    subprocess.run(command, check=True, capture_output=True, text=True, cwd=folder)
    run = subprocess.run([str(objects / f"V{TOP}")], check=True, capture_output=True,
                         text=True, cwd=folder, timeout=600)
    (Path(folder) / "sequencer_bench.log").write_text(run.stdout)
    return run.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            log = simulate(folder)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                log = simulate(scratch)
        found = summary(log)
    except subprocess.CalledProcessError as error:
        print(f"sequencer_bench: {' '.join(error.cmd[:2])} failed\n"
              f"{error.stderr[-4000:]}{error.stdout[-4000:]}", file=sys.stderr)
        return 1
    except (OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"sequencer_bench: {error}", file=sys.stderr)
        return 1
    for case in found["cases"]:
        print(f"case {case['name']}: {case['checks']} checks, {case['failures']} failed, "
              f"model within {case['model_mv']:.1f} mV")
    for miss in found["misses"]:
        print(f"miss: {miss}")
    print(f"failures = {found['failures']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
