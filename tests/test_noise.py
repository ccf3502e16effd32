import math

import pytest

from hawser import noise, results

KT_300 = noise.BOLTZMANN * 300.0


def white(density, start=1.0, stop=1e9, per_decade=20):
    decades = math.log10(stop / start)
    count = int(decades * per_decade)
    return [(start * 10 ** (index / per_decade), density) for index in range(count + 1)]


def one_pole(density, corner, start=1e3, stop=1e9, per_decade=40):
    return [(f, density / math.sqrt(1 + (f / corner) ** 2)) for f, _ in white(1.0, start, stop, per_decade)]


def test_white_noise_integrates_to_density_squared_times_band():
    assert noise.integrate(white(1e-8, 1e3, 1e6)) == pytest.approx(1e-16 * (1e6 - 1e3), rel=1e-6)


def test_one_pole_matches_the_noise_bandwidth():
    corner = 1e6
    found = noise.integrate(one_pole(1e-7, corner, start=1.0))
    assert found == pytest.approx(1e-14 * corner * math.pi / 2, rel=0.01)


def test_cds_weight_doubles_wide_white_noise():
    # far above 1/T the weight averages 2
    found = noise.integrate(white(1e-8, 1e3, 1e9), interval=noise.CDS_INTERVAL_S)
    assert found == pytest.approx(2 * 1e-16 * 1e9, rel=0.01)


def test_cds_weight_of_slow_flicker_noise():
    # far below 1/T the weight is 4 (pi f T)^2, so K/f integrates to 2 (pi T)^2 K (f2^2 - f1^2)
    interval = noise.CDS_INTERVAL_S
    flicker = [(f, 1e-6 / math.sqrt(f)) for f, _ in white(1.0, 1e3, 1e4)]
    expected = 2 * (math.pi * interval) ** 2 * 1e-12 * (1e8 - 1e6)
    assert noise.integrate(flicker, interval=interval) == pytest.approx(expected, rel=0.01)


def test_cds_weight_of_a_one_pole_spectrum():
    corner, interval = 1e6, noise.CDS_INTERVAL_S
    # closed form: 2 S corner pi/2 (1 - exp(-2 pi corner T))
    expected = 2 * 1e-14 * corner * math.pi / 2 * (1 - math.exp(-2 * math.pi * corner * interval))
    assert noise.integrate(one_pole(1e-7, corner), 1e3, interval) == pytest.approx(expected, rel=0.01)


def capacitances(cf=100e-15, cpd=183e-15, cs=3e-12, cr=3e-12, cbl=650e-15, cbus=4.5e-12):
    return {"cf_f": cf, "cpd_f": cpd, "cs_f": cs, "cr_f": cr, "cbl_f": cbl, "cbus_f": cbus}


def quiet_spectra():
    return {"ctia": white(1e-12, 1e3), "stored": white(1e-12), "readout": white(1e-12, 1e3),
            "bus_reset": white(1e-12, 1e3)}


def test_ktc_parts_at_300_k():
    parts = noise.read_noise(quiet_spectra(), capacitances(), 300.0)
    series = 183e-15 * 650e-15 / (183e-15 + 650e-15)
    assert parts["cser_ff"] == pytest.approx(142.8, abs=0.1)
    assert parts["pixel_reset_noise_e"] == pytest.approx(math.sqrt(KT_300 * series) / noise.ELECTRON, rel=1e-6)
    assert parts["pixel_reset_noise_e"] == pytest.approx(152, abs=1)
    sampled = math.sqrt(2 * KT_300 / 3e-12) * 100e-15 / noise.ELECTRON
    assert parts["sample_ktc_e"] == pytest.approx(sampled, rel=1e-6)


def test_ctia_part_scales_with_cf():
    spectra = quiet_spectra()
    spectra["ctia"] = white(1e-7, 1e3)
    small = noise.read_noise(spectra, capacitances(cf=100e-15), 300.0)["ctia_noise_e"]
    large = noise.read_noise(spectra, capacitances(cf=200e-15), 300.0)["ctia_noise_e"]
    assert large == pytest.approx(2 * small, rel=1e-9)


def test_bus_reset_part_is_the_bus_sample_at_c_bus_over_c_s():
    # 1e-8 V/rtHz over 1 MHz is 10 uV rms on the bus; 1.5 times that at the output, 1.5 aC at 100 fF
    spectra = quiet_spectra()
    spectra["bus_reset"] = white(1e-8, 1e3, 1e6 + 1e3)
    parts = noise.read_noise(spectra, capacitances(cbus=4.5e-12, cs=3e-12), 300.0)
    assert parts["bus_reset_noise_e"] == pytest.approx(1.5e-18 / noise.ELECTRON, rel=0.01)
    bigger = noise.read_noise(spectra, capacitances(cbus=9e-12, cs=3e-12), 300.0)["bus_reset_noise_e"]
    assert bigger == pytest.approx(2 * parts["bus_reset_noise_e"], rel=1e-9)


def test_total_is_root_sum_of_squares():
    spectra = {"ctia": white(1e-7, 1e3), "stored": white(3e-9), "readout": white(2e-8, 1e3),
               "bus_reset": white(1e-8, 1e3)}
    parts = noise.read_noise(spectra, capacitances(), 343.15)
    names = ["ctia_noise_e", "pixel_reset_noise_e", "stored_noise_e", "sample_ktc_e", "readout_noise_e",
             "bus_reset_noise_e"]
    assert parts["read_noise_e"] == pytest.approx(math.sqrt(sum(parts[name] ** 2 for name in names)))


def test_switch_part_is_taken_out_of_the_stored_spectrum():
    rows = [[1e3, 5e-9, 1e3, 3e-9], [1e4, 5e-9, 1e4, 4e-9]]
    assert [value for _, value in noise.without_switch(rows)] == pytest.approx([4e-9, 3e-9])


def test_stored_spectrum_with_switch_above_total_fails():
    with pytest.raises(results.MissingResult):
        noise.without_switch([[1e3, 3e-9, 1e3, 5e-9]])


PARTS = """\
onoise.m.xota.xin_p.msky130_fd_pr__pfet_01v8_lvt.id = 3.0e-08
onoise.m.xota.xin_p.msky130_fd_pr__pfet_01v8_lvt.1overf = 9.0e-08
onoise.m.xota.xin_n.msky130_fd_pr__pfet_01v8_lvt.id = 4.0e-08
onoise.m.xota.xsink1.msky130_fd_pr__nfet_01v8.id = 2.0e-08
onoise.m.xota.xsink1.msky130_fd_pr__nfet_01v8 = 7.0e-08
onoise_r.xota.xrs1.rbody_thermal = 1.0e-08
onoise_r.xota.xrs1.rbody_1overf = 5.0e-08
onoise.m.xbias.xdvbp.msky130_fd_pr__pfet_01v8.id = 1.0e-08
onoise.m.xsample.xns.msky130_fd_pr__nfet_01v8_lvt.id = 6.0e-08
"""


SCHEMATIC_CELLS = """\
.subckt ctia_ota inp inn out vbn vbnc vbp vbpc avdd avss
xtail tcas vbp avdd avdd sky130_fd_pr__pfet_01v8 w=66 l=2 nf=33
xin_p f1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8
xin_n f2 inn tail tail sky130_fd_pr__pfet_01v8_lvt
+ w=80 l=1 nf=8
xsink1 f1 vbn s1 avss sky130_fd_pr__nfet_01v8 w=54 l=2 nf=4
xrs1 s1 avss avss sky130_fd_pr__res_high_po w=0.35 l=6
.ends ctia_ota
.subckt cds_sh in vref shr
xnr in shr cr_a avss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends cds_sh
"""

# an extracted netlist: devices renumbered, the pair drawn as two devices a side and a dummy
EXTRACTED_CELLS = """\
.subckt ctia_ota inp inn out vbn vbnc vbp vbpc avdd avss
X0 f1 inp tail tail sky130_fd_pr__pfet_01v8_lvt ad=1 as=1 pd=1 ps=1 w=40 l=1
X1 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt ad=1 as=1 pd=1 ps=1 w=5 l=1
X2 f2 inn tail tail sky130_fd_pr__pfet_01v8_lvt ad=1 as=1 pd=1 ps=1 w=40 l=1
X3 f1 inp tail tail sky130_fd_pr__pfet_01v8_lvt ad=1 as=1 pd=1 ps=1 w=40 l=1
X4 f2 inn tail tail sky130_fd_pr__pfet_01v8_lvt ad=1 as=1 pd=1 ps=1 w=40 l=1
X5 f1 vbn s1 avss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=54 l=2
C0 inn avss 1f
.ends
"""

EXTRACTED_PARTS = """\
onoise.m.xota.x0.msky130_fd_pr__pfet_01v8_lvt.id = 2.0e-08
onoise.m.xota.x2.msky130_fd_pr__pfet_01v8_lvt.id = 2.0e-08
onoise.m.xota.x3.msky130_fd_pr__pfet_01v8_lvt.id = 2.0e-08
onoise.m.xota.x4.msky130_fd_pr__pfet_01v8_lvt.id = 2.0e-08
onoise.m.xota.x1.msky130_fd_pr__pfet_01v8_lvt.id = 1.0e-08
onoise.m.xota.x5.msky130_fd_pr__nfet_01v8.id = 3.0e-08
"""


def test_input_pair_found_by_its_gates_in_a_schematic():
    assert noise.input_pair(SCHEMATIC_CELLS) == ["xin_p", "xin_n"]


def test_input_pair_found_in_an_extracted_netlist():
    assert noise.input_pair(EXTRACTED_CELLS) == ["x0", "x2", "x3", "x4"]


def test_netlist_without_the_ctia_fails():
    with pytest.raises(results.MissingResult):
        noise.input_pair(SCHEMATIC_CELLS.replace("ctia_ota", "other_amp"))


def test_ctia_without_input_devices_fails():
    with pytest.raises(results.MissingResult):
        noise.input_pair(SCHEMATIC_CELLS.replace("f1 inp", "f1 vbp").replace("f2 inn", "f2 vbp"))


def test_noise_factor_counts_thermal_parts_of_ctia_and_bias_only():
    # pair 9 + 16 = 25, others 4 + 1 + 1 = 6 (units of 1e-16)
    assert noise.noise_factor(PARTS, ["xin_p", "xin_n"]) == pytest.approx(31 / 25)


def test_noise_factor_of_an_extracted_pair():
    # pair 4 x 4 = 16, dummy 1 and sink 9 (units of 1e-16)
    assert noise.noise_factor(EXTRACTED_PARTS, noise.input_pair(EXTRACTED_CELLS)) == pytest.approx(26 / 16)


def test_noise_factor_without_input_pair_fails():
    text = "\n".join(line for line in PARTS.splitlines() if ".xin_" not in line)
    with pytest.raises(results.MissingResult):
        noise.noise_factor(text, ["xin_p", "xin_n"])


def write_run(folder, stored_columns=4, temperature="70"):
    (folder / "run.log").write_text("".join(f"{name} = {value:e}\n" for name, value in capacitances().items()))
    spectrum = "".join(f"{f:e} {v:e}\n" for f, v in white(1e-8, 1e3, 1e9))
    (folder / "ctia_spectrum.txt").write_text(spectrum)
    (folder / "readout_spectrum.txt").write_text(spectrum)
    (folder / "bus_reset_spectrum.txt").write_text(spectrum)
    stored = white(1e-8, 1.0, 1e9)
    if stored_columns == 4:
        (folder / "stored_spectrum.txt").write_text("".join(f"{f:e} {v:e} {f:e} {v / 2:e}\n" for f, v in stored))
    else:
        (folder / "stored_spectrum.txt").write_text("".join(f"{f:e} {v:e}\n" for f, v in stored))
    (folder / "noise_parts.txt").write_text(PARTS)
    (folder / "cells.spice").write_text(SCHEMATIC_CELLS)


def test_whole_run_gives_every_figure(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    write_run(tmp_path)
    figures = noise.measure(tmp_path)
    for name in ["ctia_noise_e", "pixel_reset_noise_e", "stored_noise_e", "sample_ktc_e",
                 "readout_noise_e", "bus_reset_noise_e", "read_noise_e", "noise_factor"]:
        assert figures[name] > 0


def test_hotter_run_is_noisier(tmp_path, monkeypatch):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_TEMP", "0")
    cold = noise.measure(tmp_path)["pixel_reset_noise_e"]
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    hot = noise.measure(tmp_path)["pixel_reset_noise_e"]
    assert hot / cold == pytest.approx(math.sqrt(343.15 / 273.15))


@pytest.mark.parametrize("missing", ["ctia_spectrum.txt", "stored_spectrum.txt", "readout_spectrum.txt",
                                     "bus_reset_spectrum.txt",
                                     "noise_parts.txt", "run.log"])
def test_missing_file_fails(tmp_path, monkeypatch, missing):
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    write_run(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(results.MissingResult):
        noise.measure(tmp_path)


def test_garbled_spectrum_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    write_run(tmp_path)
    (tmp_path / "ctia_spectrum.txt").write_text("1e3 2e-8\nnot a number\n")
    with pytest.raises(results.MissingResult):
        noise.measure(tmp_path)


def test_stored_spectrum_without_switch_column_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    write_run(tmp_path, stored_columns=2)
    with pytest.raises(results.MissingResult):
        noise.measure(tmp_path)


def test_missing_temperature_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    write_run(tmp_path)
    with pytest.raises(results.MissingResult):
        noise.measure(tmp_path)


def test_command_exits_non_zero_and_prints_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    write_run(tmp_path)
    (tmp_path / "noise_parts.txt").unlink()
    monkeypatch.setattr("sys.argv", ["noise", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        results.main(noise.measure)
    assert stop.value.code != 0
    assert "=" not in capsys.readouterr().out


def test_run_without_its_cells_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    write_run(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(results.MissingResult):
        noise.measure(tmp_path)
