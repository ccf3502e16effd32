"""Output error after an AVDD droop at four instants of the read, against the clean read."""

from . import results
from .ripple import worst_change_mv

INSTANTS = ("reset", "transfer", "sample", "column")


def measure(folder):
    found = results.log_figures(folder, ["clean_dark", "clean_full", "late_full"]
                                + [f"droop_full_{instant}" for instant in INSTANTS]
                                + [f"after_dark_{instant}" for instant in INSTANTS])
    clean = {"dark": found["clean_dark"], "full": found["clean_full"]}
    figures = {"error_mv": worst_change_mv(clean, {"full": [found[f"droop_full_{instant}"] for instant in INSTANTS]}),
               "recovery_mv": worst_change_mv(clean, {"dark": [found[f"after_dark_{instant}"] for instant in INSTANTS],
                                                      "full": [found["late_full"]]})}
    for instant in INSTANTS:
        figures[f"error_{instant}_mv"] = (found[f"droop_full_{instant}"] - clean["full"]) * 1e3
    return figures


if __name__ == "__main__":
    results.main(measure)
