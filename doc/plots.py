"""Datasheet plots from the sign-off run's folders (make plots, after make check)."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hawser import results, settle, transfer  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
NOISE_PARTS = [
    ("pixel_reset_noise_e", "photodiode reset"),
    ("ctia_noise_e", "CTIA"),
    ("readout_noise_e", "readout amplifier"),
    ("bus_reset_noise_e", "bus-reset sample"),
    ("stored_noise_e", "stored on the pixel"),
    ("sample_ktc_e", "sample kT/C"),
]


def settling_plot(spec, out):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        folder = spec / "settle" / corner
        edge = results.log_figures(folder, ["t_row_edge"])["t_row_edge"]
        rows = results.table(folder / "stored.txt", 2)
        times = [row[0] for row in rows]
        values = [row[1] for row in rows]
        slope, intercept = settle.fitted_line(*zip(*[
            (time, value) for time, value in zip(times, values)
            if edge + settle.FIT_FROM_S <= time <= edge + settle.FIT_TO_S]))
        points = [((time - edge) * 1e6, (value - slope * time - intercept) * 1e3)
                  for time, value in zip(times, values) if edge <= time <= edge + settle.FIT_TO_S]
        axis.plot(*zip(*points), label=corner, linewidth=1)
    axis.axhspan(-0.5, 0.5, color="0.85", zorder=0)
    axis.set_ylim(-5, 5)
    axis.set_xlabel("time after the row-select edge (us)")
    axis.set_ylabel("stored signal - final (mV)")
    axis.set_title("Settling of a full-scale read, core extracted (settle bench)", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def noise_plot(spec, out):
    names = [name for name, _ in NOISE_PARTS]
    figure, axis = plt.subplots(figsize=(6, 3.4))
    width = 0.8 / len(CORNERS)
    for offset, corner in enumerate(CORNERS):
        parts = results.log_figures(spec / "noise" / f"{corner}_temp_70", names, log="post.log")
        axis.bar([index + offset * width for index in range(len(names))], [parts[name] for name in names],
                 width, label=corner)
    axis.set_xticks([index + 0.4 - width / 2 for index in range(len(names))])
    axis.set_xticklabels([label for _, label in NOISE_PARTS], rotation=20, fontsize=7, ha="right")
    axis.set_ylabel("input-referred noise (e- rms)")
    axis.set_title("Parts of the read noise at 70 C, estimate from .noise and kT/C (noise bench)", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def model_sweep(path):
    """(share of full scale, output) of each read of the model's sweep, from its CSV."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or lines[0] != "charge_fc,vout_v":
        raise results.MissingResult(f"{path} is not a model sweep")
    rows = [line.split(",") for line in lines[1:] if line.strip()]
    return [(float(charge) / 70.0, float(output)) for charge, output in rows]


def inl_plot(spec, sweep, out):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    reads = model_sweep(sweep)
    inside = [(level, output) for level, output in reads if 0.05 - 1e-9 <= level <= 0.95 + 1e-9]
    line = transfer.line_through(inside[0], inside[-1])
    axis.plot([level * 100 for level, _ in reads],
              [(output - line(level)) / transfer.FULL_SCALE_V * 100 for level, output in reads],
              label="model, 1301 reads (make linearity, tt)", linewidth=1)
    tran_levels, tran_outputs = transfer.reads(spec / "inl" / "tt", "inl", 11)
    pairs = sorted(zip(tran_levels, tran_outputs))
    tran_line = transfer.line_through(pairs[0], pairs[-1])
    axis.plot([level * 100 for level, _ in pairs],
              [(output - tran_line(level)) / transfer.FULL_SCALE_V * 100 for level, output in pairs],
              "o", label="transistors, eleven reads (inl bench, tt, core extracted)")
    axis.set_ylim(-0.4, 0.4)
    axis.set_xlabel("charge (% of full scale)")
    axis.set_ylabel("deviation from the 5-95% line (% of FS)")
    axis.set_title("Charge-to-voltage linearity, model sweep and transistor reads", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=pathlib.Path, help="the sign-off run's spec folder")
    parser.add_argument("out", type=pathlib.Path, help="folder for the PNG files")
    parser.add_argument("--sweep", type=pathlib.Path, help="the model's linearity sweep (make linearity)")
    parser.add_argument("--only-inl", action="store_true", help="make the INL plot alone")
    arguments = parser.parse_args()
    if not arguments.only_inl:
        settling_plot(arguments.spec, arguments.out / "settling.png")
        noise_plot(arguments.spec, arguments.out / "noise_parts.png")
    if arguments.sweep:
        inl_plot(arguments.spec, arguments.sweep, arguments.out / "inl.png")


if __name__ == "__main__":
    main()
