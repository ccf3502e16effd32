"""Linearity and swing of the charge-to-voltage transfer from reads at known charge levels."""

from . import results

FULL_SCALE_V = 0.7


def line_through(first, second):
    (x1, y1), (x2, y2) = first, second
    if x1 == x2:
        raise results.MissingResult("the two reference reads are at one level")
    slope = (y2 - y1) / (x2 - x1)
    return lambda level: y1 + slope * (level - x1)


def inl_percent(levels, outputs, full_scale=FULL_SCALE_V):
    """Largest deviation from the line through the lowest and highest reads, in % of full scale."""
    if len(levels) != len(outputs) or len(levels) < 3:
        raise results.MissingResult("INL needs three or more reads, one output for each level")
    pairs = sorted(zip(levels, outputs))
    line = line_through(pairs[0], pairs[-1])
    return max(abs(output - line(level)) for level, output in pairs) / full_scale * 100


def linear_swing(levels, outputs, full_scale=FULL_SCALE_V, tolerance=0.01):
    """Largest output above the dark read of the reads that, from the bottom up, stay within
    tolerance x full scale of the line through the 0 and 50% reads."""
    pairs = dict(zip(levels, outputs))
    if 0 not in pairs or 0.5 not in pairs or len(pairs) != len(levels):
        raise results.MissingResult("swing needs one read at 0 and one at 50% of full scale")
    line = line_through((0, pairs[0]), (0.5, pairs[0.5]))
    top = pairs[0]
    for level in sorted(pairs):
        if abs(pairs[level] - line(level)) > tolerance * full_scale:
            break
        top = max(top, pairs[level])
    return top - pairs[0]


def reads(folder, prefix, count):
    """The levels and outputs printed as PREFIX_level_K and PREFIX_out_K."""
    names = [f"{prefix}_{kind}_{index}" for index in range(count) for kind in ("level", "out")]
    found = results.log_figures(folder, names)
    return ([found[f"{prefix}_level_{index}"] for index in range(count)],
            [found[f"{prefix}_out_{index}"] for index in range(count)])
