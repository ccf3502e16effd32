"""Model bench: block simulations at the corner, the model's fit, and the model against one transistor read."""

import json
import os
import pathlib
import re
import subprocess
import sys

from . import model_fit, results, transfer

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL_SOURCES = ["rtl/readout_sequencer.sv", "model/hawser_channel_model.sv", "tb/model_read_tb.sv"]
MODEL_TOP = "model_read_tb"

# the transistor read's rows: a dark row, then the 50% row that is compared
MID_CHARGES_FC = [0.0, 0.5 * model_fit.FULL_SCALE_FC]

# the full sweep: 0 to 130% of full scale in steps of 0.1%, and the codes of 5 and 95%
SWEEP_CODES = 1301
SWEEP_CODES_PER_FS = 1000
INL_FROM, INL_TO = 50, 950

READ = re.compile(r"^read (\d+) (\S+) (\S+)$")


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise results.MissingResult("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def simulate(deck, folder, header, netlist):
    """Run one of benches/model_*.spice with the corner's models and cells; return its log."""
    text = (ROOT / "benches" / f"{deck}.spice").read_text()
    title, body = text.split("\n", 1)
    run = folder / f"{deck}.sp"
    run.write_text(f"{title}\n.include {header}\n.include {netlist}\n" + body.replace("$ROOT", str(ROOT)))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", run.name], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{deck}.log").write_text(log)
    failed = [line.strip() for line in log.splitlines() if line.strip().endswith("failed!")]
    if done.returncode != 0 or failed:
        raise results.MissingResult(f"{deck}: ngspice exit {done.returncode}" + "".join(f"; {line}" for line in failed[:3]))
    return log


def wave(path):
    rows = results.table(path, 2)
    return [row[0] for row in rows], [row[1] for row in rows]


def build_model(folder):
    objects = folder / "model_obj"
    command = ["verilator", "--binary", "--timing", "-j", "1", "--top-module", MODEL_TOP, "-Mdir", str(objects)]
    done = subprocess.run(command + [str(ROOT / source) for source in MODEL_SOURCES],
                          cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise results.MissingResult("the model did not build: " + (done.stderr or done.stdout)[-2000:])
    return objects / f"V{MODEL_TOP}"


def run_model(binary, folder, name, charges, args):
    """Outputs of the model for a list of charges, one row read each."""
    (folder / f"{name}_charges.txt").write_text("".join(f"{charge:.4f}\n" for charge in charges))
    done = subprocess.run([str(binary), f"+charges={name}_charges.txt"] + args,
                          cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise results.MissingResult(f"the model's {name} run ended with exit {done.returncode}")
    return model_reads(done.stdout, len(charges))


def model_reads(text, count):
    """(charge, output) of each 'read N Q V' line of a model run, which must give count reads in order."""
    reads = []
    for line in text.splitlines():
        found = READ.match(line.strip())
        if found:
            if int(found.group(1)) != len(reads):
                raise results.MissingResult(f"the model run skipped a read: {line!r}")
            try:
                reads.append((float(found.group(2)), float(found.group(3))))
            except ValueError:
                raise results.MissingResult(f"not a read: {line!r}") from None
        elif line.startswith("read "):
            raise results.MissingResult(f"garbled read line: {line!r}")
    if len(reads) != count:
        raise results.MissingResult(f"the model run gave {len(reads)} of {count} reads")
    return reads


def sweep_linearity(outputs):
    """INL over 5 to 95% and swing of the sweep's outputs, as the inl and swing benches define them."""
    if len(outputs) != SWEEP_CODES:
        raise results.MissingResult(f"the sweep gave {len(outputs)} of {SWEEP_CODES} reads")
    levels = [code / SWEEP_CODES_PER_FS for code in range(SWEEP_CODES)]
    return {"inl_pct_fs": transfer.inl_percent(levels[INL_FROM:INL_TO + 1], outputs[INL_FROM:INL_TO + 1]),
            "swing_v": transfer.linear_swing(levels, outputs)}


def measure():
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])

    # block simulations and the fit
    ctia = results.figures(simulate("model_ctia", folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]),
                           model_fit.CTIA_FIGURES)
    readout = results.figures(simulate("model_readout", folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]),
                              model_fit.READOUT_FIGURES)
    parameters = model_fit.fit(ctia, readout, wave(folder / "ctia_step.txt"), wave(folder / "readout_step.txt"))
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")

    # the model at 50%, and its full sweep
    binary = build_model(folder)
    args = model_fit.plusargs(parameters, float(env["SIGNOFF_TEMP"]))
    model_mid = run_model(binary, folder, "model_mid", MID_CHARGES_FC, args + ["+rows=2"])[1][1]
    charges = [code * model_fit.FULL_SCALE_FC / SWEEP_CODES_PER_FS for code in range(SWEEP_CODES)]
    sweep = run_model(binary, folder, "model_sweep", charges, args)
    (folder / "linearity.csv").write_text("charge_fc,vout_v\n" + "".join(f"{q:.4f},{v:.6f}\n" for q, v in sweep))
    linearity = sweep_linearity([v for _, v in sweep])

    # the same read on transistors
    read = results.figures(simulate("model_read", folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]),
                           ["dark_out", "mid_out"])

    figures = {name: parameters[name] for name in model_fit.MODEL_PARAMETERS}
    figures.update({
        "model_mid_v": model_mid,
        "transistor_mid_v": read["mid_out"],
        "transistor_dark_v": read["dark_out"],
        "model_inl_pct_fs": linearity["inl_pct_fs"],
        "model_swing_v": linearity["swing_v"],
        "mid_error_pct_fs": 100 * abs(model_mid - read["mid_out"]) / transfer.FULL_SCALE_V,
    })
    return figures


def main():
    try:
        results.report(measure())
    except (results.MissingResult, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
