"""Output error under supply ripple, against the clean reads."""

from . import results

NAMES = ("dark", "full")
PHASES = 8


def worst_change_mv(clean, disturbed):
    """Largest change of a disturbed read from the clean read of its kind, in mV.

    clean maps a kind of read to its clean output, disturbed maps it to the
    outputs read under the disturbance."""
    if not disturbed:
        raise results.MissingResult("no disturbed read")
    changes = []
    for name, outputs in disturbed.items():
        if name not in clean:
            raise results.MissingResult(f"no clean {name} read")
        if not outputs:
            raise results.MissingResult(f"no disturbed {name} read")
        changes += [abs(output - clean[name]) for output in outputs]
    return max(changes) * 1e3


def measure(folder):
    found = results.log_figures(folder, [f"clean_{name}" for name in NAMES]
                                + [f"ripple_{name}_{phase}" for name in NAMES for phase in range(PHASES)])
    clean = {name: found[f"clean_{name}"] for name in NAMES}
    rippled = {name: [found[f"ripple_{name}_{phase}"] for phase in range(PHASES)] for name in NAMES}
    return {"error_mv": worst_change_mv(clean, rippled),
            "dark_error_mv": worst_change_mv(clean, {"dark": rippled["dark"]}),
            "full_error_mv": worst_change_mv(clean, {"full": rippled["full"]})}


if __name__ == "__main__":
    results.main(measure)
