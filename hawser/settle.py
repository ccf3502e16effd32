"""Settling of the stored signal after the row edge, against a line fitted to its tail."""

from . import results

BAND_V = 0.5e-3
FIT_FROM_S = 3e-6
FIT_TO_S = 5e-6


def fitted_line(times, values):
    count = len(times)
    if count < 2:
        raise results.MissingResult("too few points to fit the final line")
    mean_time, mean_value = sum(times) / count, sum(values) / count
    spread = sum((time - mean_time) ** 2 for time in times)
    if spread == 0:
        raise results.MissingResult("the fit window has no extent")
    slope = sum((time - mean_time) * (value - mean_value) for time, value in zip(times, values)) / spread
    return slope, mean_value - slope * mean_time


def settling(times, values, edge, band=BAND_V, fit_from=FIT_FROM_S, fit_to=FIT_TO_S):
    """(settling time after the edge, drift slope in V/s). The line is fitted from edge + fit_from to edge + fit_to,
    and whatever the waveform does after edge + fit_to (the sample opening, a later read) is not judged."""
    window = [(time, value) for time, value in zip(times, values) if edge + fit_from <= time <= edge + fit_to]
    if not window or times[-1] < edge + fit_to * 0.999:
        raise results.MissingResult("the waveform ends before the fit window does")
    slope, intercept = fitted_line(*zip(*window))
    last_out = edge
    for time, value in zip(times, values):
        if edge <= time <= edge + fit_to and abs(value - (slope * time + intercept)) > band:
            last_out = time
    return last_out - edge, slope


def measure(folder):
    edge = results.log_figures(folder, ["t_row_edge"])["t_row_edge"]
    rows = results.table(folder / "stored.txt", 2)
    settle_time, slope = settling([row[0] for row in rows], [row[1] for row in rows], edge)
    return {"t_settle_us": settle_time * 1e6, "drift_mv_per_us": slope * 1e3 * 1e-6}


if __name__ == "__main__":
    results.main(measure)
