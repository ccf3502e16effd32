"""Reset test of the readout sequencer in Icarus: counts outputs left unknown."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

SOURCES = ["rtl/readout_sequencer.sv", "tb/sequencer_reset_tb.sv"]

# bit order of the testbench's sample lines, most significant first
OUTPUTS = (["rst", "shr", "shr_bot", "shs", "shs_bot", "row_en"]
           + [f"row_addr[{bit}]" for bit in range(6, -1, -1)]
           + ["reset_en"]
           + [f"reset_addr[{bit}]" for bit in range(6, -1, -1)]
           + ["row_all", "bus_rst", "col"]
           + [f"col_addr[{bit}]" for bit in range(6, -1, -1)]
           + ["col_valid", "frame_start", "busy"])

SAMPLE = re.compile(r"^sample (\d+) ([01xzXZ]+)$")
TOTAL = re.compile(r"^samples (\d+)$")


def unknown_outputs(log):
    """Outputs that were X or Z at any sample; raises ValueError on a bad log."""
    samples = 0
    unknown = set()
    total = None
    for line in log.splitlines():
        line = line.strip()
        sample = SAMPLE.match(line)
        if sample:
            if total is not None:
                raise ValueError("sample after the closing count")
            if int(sample.group(1)) != samples:
                raise ValueError(f"sample {sample.group(1)} out of order")
            bits = sample.group(2).lower()
            if len(bits) != len(OUTPUTS):
                raise ValueError(f"sample {samples} has {len(bits)} bits, "
                                 f"expected {len(OUTPUTS)}")
            unknown.update(OUTPUTS[index] for index, bit in enumerate(bits)
                           if bit in "xz")
            samples += 1
            continue
        closing = TOTAL.match(line)
        if closing:
            total = int(closing.group(1))
        elif line.startswith("sample"):
            raise ValueError(f"garbled line: {line!r}")
    if total is None:
        raise ValueError("no closing sample count, the testbench did not finish")
    if samples == 0 or total != samples:
        raise ValueError(f"{samples} samples read, testbench reports {total}")
    return sorted(unknown, key=OUTPUTS.index)


def simulate(folder):
    """Compile and run the testbench in folder, returning its output."""
    root = Path.cwd()
    image = Path(folder) / "sequencer_reset.vvp"
    compile_command = ["iverilog", "-g2012", "-s", "sequencer_reset_tb",
                       "-o", str(image)]
    compile_command += [str(root / source) for source in SOURCES]
    subprocess.run(compile_command, check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True,
                         capture_output=True, text=True, cwd=folder)
    (Path(folder) / "sequencer_reset.log").write_text(run.stdout)
    return run.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            log = simulate(folder)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                log = simulate(scratch)
        unknown = unknown_outputs(log)
    except subprocess.CalledProcessError as error:
        print(f"sequencer_reset: {' '.join(error.cmd[:2])} failed\n"
              f"{error.stderr}{error.stdout}", file=sys.stderr)
        return 1
    except (OSError, ValueError) as error:
        print(f"sequencer_reset: {error}", file=sys.stderr)
        return 1
    if unknown:
        print("unknown outputs: " + " ".join(unknown))
    print(f"unknown_outputs = {len(unknown)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
