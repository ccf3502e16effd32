"""Read noise of the channel from the spectra and capacitances that benches/noise.sp leaves.

Each part is referred to the input as charge at the CTIA's gain q/Cf, with the corner's own Cf,
and the parts add as uncorrelated noise.
"""

import math
import os
import re

from . import results

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

# time between the reset sample (shr falls) and the signal sample (shs falls)
CDS_INTERVAL_S = 1.58e-6

# Above this many periods of the CDS weight the spectrum is smooth against it,
# so the weight is taken at its mean of 2.
CDS_AVERAGED_PERIODS = 50

# The transfer deck holds Cf with an inductor that resonates near 16 Hz, and
# the bus is reset 1 us before it is read, so these spectra start here.
CTIA_FROM_HZ = 1e3
READOUT_FROM_HZ = 1e4

CAPACITANCES = ["cf_f", "cpd_f", "cs_f", "cr_f", "cbl_f", "cbus_f"]
MOS_THERMAL = {"id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
CTIA_DEVICES = ("xota.", "xbias.")
CTIA_INSTANCE = "xota"


def power_law_integral(f1, s1, f2, s2):
    """Integral of a density that runs as a power of f from (f1, s1) to (f2, s2)."""
    if s1 <= 0 or s2 <= 0:
        return 0.5 * (s1 + s2) * (f2 - f1)
    slope = math.log(s2 / s1) / math.log(f2 / f1)
    if abs(slope + 1) < 1e-9:
        return s1 * f1 * math.log(f2 / f1)
    return s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)


def density_at(f, f1, s1, f2, s2):
    if s1 <= 0 or s2 <= 0:
        return s1 + (s2 - s1) * (f - f1) / (f2 - f1)
    return s1 * (f / f1) ** (math.log(s2 / s1) / math.log(f2 / f1))


def cds_weight(f, interval=CDS_INTERVAL_S):
    return 4 * math.sin(math.pi * f * interval) ** 2


def integrate(spectrum, start=0.0, interval=None):
    """Mean square of a noise spectrum [(f, V/sqrt(Hz))] from start up, CDS-weighted if an interval is given."""
    points = [(f, v * v) for f, v in spectrum if f >= start]
    if len(points) < 2:
        raise results.MissingResult(f"the spectrum has fewer than two points above {start:g} Hz")
    if any(f2 <= f1 for (f1, _), (f2, _) in zip(points, points[1:])):
        raise results.MissingResult("the spectrum's frequencies do not rise")
    total = 0.0
    for (f1, s1), (f2, s2) in zip(points, points[1:]):
        if interval is None:
            total += power_law_integral(f1, s1, f2, s2)
            continue
        averaged_from = CDS_AVERAGED_PERIODS / interval
        if f1 >= averaged_from:
            total += 2 * power_law_integral(f1, s1, f2, s2)
            continue
        # Sub-steps of a 32nd of the weight's period, so the sine is sampled finely.
        steps = max(8, math.ceil((f2 - f1) * interval * 32))
        grid = [f1 + (f2 - f1) * index / steps for index in range(steps + 1)]
        values = [density_at(f, f1, s1, f2, s2) * cds_weight(f, interval) for f in grid]
        total += sum((a + b) / 2 * (fb - fa) for fa, fb, a, b in zip(grid, grid[1:], values, values[1:]))
    return total


def without_switch(rows):
    """The photodiode's spectrum less the access switch's own part, from rows (f, total, f, switch)."""
    spectrum = []
    for f, total, f_switch, switch in rows:
        if f != f_switch or switch > total * (1 + 1e-9):
            raise results.MissingResult(f"the stored spectrum's two columns disagree at {f:g} Hz")
        spectrum.append((f, math.sqrt(max(total * total - switch * switch, 0.0))))
    return spectrum


def electrons(volts_rms, capacitance):
    return volts_rms * capacitance / ELECTRON


def input_pair(cells):
    """Instance names of the CTIA's input devices: the MOSFETs of ctia_ota whose gate is its inp or inn.
    Works on the schematic and on an extracted netlist, whose devices are renumbered."""
    lines = []
    for line in cells.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside, ports, pair = False, None, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 3 and words[1].lower() == "ctia_ota":
            inside, ports = True, [word.lower() for word in words[2:4]]
            continue
        if inside and words[0].lower().startswith(".ends"):
            break
        if inside and words[0][0] in "xXmM" and len(words) > 5 and "fet" in words[5].lower():
            if words[2].lower() in ports:
                pair.append(words[0].lower())
    if ports is None:
        raise results.MissingResult("no ctia_ota subcircuit among the cells")
    if not pair:
        raise results.MissingResult("no device of ctia_ota has its gate on inp or inn")
    return pair


def noise_factor(text, pair_devices):
    """Thermal noise of the CTIA and its bias over that of the input pair, from 'print all' of one noise point."""
    pair_prefixes = tuple(f"{CTIA_INSTANCE}.{name}." for name in pair_devices)
    total = pair = 0.0
    for name, value in re.findall(rf"(?m)^\s*onoise(?:_r)?\.(\S+)\s*=\s*({results.NUMBER})\s*$", text):
        path = name[2:] if name.startswith("m.") else name
        if not path.startswith(CTIA_DEVICES):
            continue
        part = path.rsplit(".", 1)[-1] if name.startswith("m.") else path.rsplit("_", 1)[-1]
        thermal = part in MOS_THERMAL if name.startswith("m.") else part == "thermal"
        if not thermal:
            continue
        total += float(value) ** 2
        if path.startswith(pair_prefixes):
            pair += float(value) ** 2
    if pair <= 0:
        raise results.MissingResult("no thermal noise of the input pair among the noise parts")
    return total / pair


def temperature_k():
    celsius = os.environ.get("SIGNOFF_TEMP")
    if celsius is None:
        raise results.MissingResult("SIGNOFF_TEMP is not set")
    try:
        return float(celsius) + 273.15
    except ValueError:
        raise results.MissingResult(f"SIGNOFF_TEMP is not a number: {celsius!r}") from None


def read_noise(spectra, capacitances, kelvin):
    """The parts in electrons, from the three spectra and the measured capacitances (F)."""
    cf, cpd, cs, cr, cbl, cbus = (capacitances[name] for name in CAPACITANCES)
    if min(cf, cpd, cs, cr, cbl, cbus) <= 0:
        raise results.MissingResult("a measured capacitance is not positive")
    kt = BOLTZMANN * kelvin

    # the photodiode in series with the bitline side when its access switch opens
    series = cpd * cbl / (cpd + cbl)

    parts = {
        "ctia_noise_e": electrons(math.sqrt(integrate(spectra["ctia"], CTIA_FROM_HZ, CDS_INTERVAL_S)), cf),
        "pixel_reset_noise_e": math.sqrt(kt * series) / ELECTRON,
        "stored_noise_e": electrons(math.sqrt(integrate(spectra["stored"])), cpd),
        "sample_ktc_e": electrons(math.sqrt(kt / cr + kt / cs), cf),
        "readout_noise_e": electrons(math.sqrt(integrate(spectra["readout"], READOUT_FROM_HZ)), cf),
        # the bus keeps the loop's noise when its reset opens, and col hands it to the output at C_bus/C_S
        "bus_reset_noise_e": electrons(math.sqrt(integrate(spectra["bus_reset"], READOUT_FROM_HZ)) * cbus / cs, cf),
    }
    parts["read_noise_e"] = math.sqrt(sum(value ** 2 for value in parts.values()))
    parts["cser_ff"] = series * 1e15
    return parts


def measure(folder):
    capacitances = results.log_figures(folder, CAPACITANCES)
    spectra = {name: [tuple(row) for row in results.table(folder / f"{name}_spectrum.txt", 2)]
               for name in ("ctia", "readout", "bus_reset")}
    spectra["stored"] = without_switch(results.table(folder / "stored_spectrum.txt", 4))
    parts_file = folder / "noise_parts.txt"
    if not parts_file.is_file():
        raise results.MissingResult(f"{parts_file} is missing")
    cells_file = folder / "cells.spice"
    if not cells_file.is_file():
        raise results.MissingResult(f"{cells_file} is missing")
    figures = read_noise(spectra, capacitances, temperature_k())
    figures["noise_factor"] = noise_factor(parts_file.read_text(errors="replace"),
                                           input_pair(cells_file.read_text(errors="replace")))
    return figures


if __name__ == "__main__":
    results.main(measure)
