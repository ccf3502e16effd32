"""Output error under supply ripple, against the clean read."""

from . import results

NAMES = ("dark", "full")


def ripple_error_mv(clean, rippled):
    """Largest change of the dark and full-scale outputs, in mV."""
    missing = [name for name in NAMES if name not in clean or name not in rippled]
    if missing:
        raise results.MissingResult(f"no {', '.join(missing)} read in both runs")
    return max(abs(rippled[name] - clean[name]) for name in NAMES) * 1e3


def measure(folder):
    found = results.log_figures(folder, [f"{run}_{name}" for run in ("clean", "ripple") for name in NAMES])
    clean = {name: found[f"clean_{name}"] for name in NAMES}
    rippled = {name: found[f"ripple_{name}"] for name in NAMES}
    return {"error_mv": ripple_error_mv(clean, rippled)}


if __name__ == "__main__":
    results.main(measure)
