import math

import numpy as np
import pytest

from nelda import noise


def grid(start=0.1, stop=10e6, per_decade=20):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


def raw_text(names, rows, plot="Noise Spectral Density Curves - (V^2 or A^2)/Hz"):
    lines = ["Title: noise check", "Date: Fri Dec 25 15:00:24  2026", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


# integration

def test_white_density():
    freq = grid()
    density = np.full(len(freq), 4e-16)
    assert noise.integrate(freq, density, 10, 1e6) == pytest.approx(4e-16 * (1e6 - 10), rel=1e-9)
    assert noise.rms(freq, density, (10, 1e6)) == pytest.approx(math.sqrt(4e-16 * (1e6 - 10)), rel=1e-9)


def test_flicker_density():
    freq = grid()
    density = 3e-12 / freq
    assert noise.integrate(freq, density, 0.1, 10) == pytest.approx(3e-12 * math.log(100), rel=1e-9)
    assert noise.integrate(freq, density, 10, 1e6) == pytest.approx(3e-12 * math.log(1e5), rel=1e-9)


def test_band_between_grid_points():
    freq = grid()
    white = np.full(len(freq), 1e-14)
    assert noise.integrate(freq, white, 15, 150e3) == pytest.approx(1e-14 * (150e3 - 15), rel=1e-9)
    assert noise.integrate(freq, 1e-12 / freq, 0.13, 7.7) == pytest.approx(1e-12 * math.log(7.7 / 0.13), rel=1e-9)


def test_single_pole_density():
    # a white density through one pole at 1 kHz integrates to fc (atan(f2/fc) - atan(f1/fc))
    freq = grid()
    corner = 1e3
    density = 1e-14 / (1 + (freq / corner) ** 2)
    expected = 1e-14 * corner * (math.atan(1e6 / corner) - math.atan(10 / corner))
    assert noise.integrate(freq, density, 10, 1e6) == pytest.approx(expected, rel=2e-3)


def test_bands_add():
    freq = grid()
    density = 1e-12 / freq + 1e-15
    whole = noise.integrate(freq, density, 0.1, 1e6)
    assert noise.integrate(freq, density, 0.1, 10) + noise.integrate(freq, density, 10, 1e6) == pytest.approx(whole)


def test_zero_density():
    freq = grid(1, 100, 10)
    density = np.where(freq < 10, 0.0, 1e-16)
    assert noise.integrate(freq, density, 10, 100) == pytest.approx(1e-16 * 90, rel=1e-9)


def test_swapped_limits():
    freq = grid()
    with pytest.raises(noise.NoiseError, match="swapped"):
        noise.integrate(freq, np.ones(len(freq)), 1e6, 10)
    with pytest.raises(noise.NoiseError, match="swapped"):
        noise.integrate(freq, np.ones(len(freq)), 10, 10)


def test_band_outside_sweep():
    freq = grid(1, 1e5)
    with pytest.raises(noise.NoiseError, match="outside the sweep"):
        noise.integrate(freq, np.ones(len(freq)), 0.1, 10)
    with pytest.raises(noise.NoiseError, match="outside the sweep"):
        noise.integrate(freq, np.ones(len(freq)), 10, 1e6)


def test_bad_spectra():
    freq = grid(1, 1e3)
    with pytest.raises(noise.NoiseError, match="negative"):
        noise.integrate(freq, -np.ones(len(freq)), 1, 10)
    with pytest.raises(noise.NoiseError, match="not finite"):
        noise.integrate(freq, np.full(len(freq), np.nan), 1, 10)
    with pytest.raises(noise.NoiseError, match="rising"):
        noise.integrate(freq[::-1], np.ones(len(freq)), 1, 10)
    with pytest.raises(noise.NoiseError, match="matching"):
        noise.integrate(freq, np.ones(len(freq) - 1), 1, 10)


# spot densities

def test_spot_density_power_law():
    freq = grid()
    density = 2e-13 * freq ** -0.7
    spots = [10, 1e3, 1e5, 37.0]
    assert noise.interpolate(freq, density, spots) == pytest.approx(2e-13 * np.array(spots) ** -0.7, rel=1e-9)


def test_spot_density_outside():
    freq = grid(1, 1e3)
    with pytest.raises(noise.NoiseError, match="outside the sweep"):
        noise.interpolate(freq, np.ones(len(freq)), 1e5)


def test_thermal_ratio():
    freq = grid(10, 1e5, 10)
    resistance, temp = 7187.0, -40.0
    density = np.full(len(freq), 4 * 1.380649e-23 * (temp + 273.15) * resistance)
    assert noise.thermal_ratio(freq, density, resistance, temp) == pytest.approx(1, rel=1e-9)
    assert noise.thermal_ratio(freq, density / 2, resistance, temp) == pytest.approx(0.5, rel=1e-9)


# rawfiles

def test_read_raw(tmp_path):
    path = tmp_path / "noise.raw"
    rows = [[1.0, 2e-16, 3e-16], [10.0, 4e-16, 5e-16]]
    path.write_text(raw_text(["frequency", "onoise_spectrum", "onoise_rsup"], rows))
    vectors = noise.read_raw(path)
    assert list(vectors) == ["frequency", "onoise_spectrum", "onoise_rsup"]
    assert vectors["frequency"] == pytest.approx([1, 10])
    assert vectors["onoise_rsup"] == pytest.approx([3e-16, 5e-16])


def test_read_raw_missing(tmp_path):
    with pytest.raises(noise.NoiseError, match="no rawfile"):
        noise.read_raw(tmp_path / "noise.raw")


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.rsplit("\n", 2)[0], "numbers"),
    (lambda text: text.replace("4.000000000000000e-16", "4.0e-1x"), "not numeric"),
    (lambda text: text.replace("No. Points: 2", "No. Points: two"), "counts"),
    (lambda text: text.replace("Flags: real", "Flags: complex"), "not a real plot"),
    (lambda text: text.replace("Values:", "Value:"), "no values"),
    (lambda text: text.replace("Variables:", "Vars:"), "no variable list"),
    (lambda text: text.replace("\t1\tonoise_spectrum", "\t7\tonoise_spectrum"), "garbled"),
    (lambda text: text.replace("Noise Spectral Density Curves", "Integrated Noise"), "not 'Noise Spectral"),
    (lambda text: "", "no variable list"),
])
def test_read_raw_garbled(tmp_path, garble, message):
    path = tmp_path / "noise.raw"
    rows = [[1.0, 2e-16, 3e-16], [10.0, 4e-16, 5e-16]]
    path.write_text(garble(raw_text(["frequency", "onoise_spectrum", "onoise_rsup"], rows)))
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_raw(path)


# device groups

def summary(devices):
    """A noise plot with a summary: each device's total and two of its sources."""
    vectors = {"frequency": np.array([1.0, 10.0]), "inoise_spectrum": np.ones(2)}
    spectrum = np.zeros(2)
    for name, (separator, density) in devices.items():
        vectors[f"onoise{separator}{name}"] = density
        vectors[f"onoise{separator}{name}{separator}thermal"] = density * 0.75
        vectors[f"onoise{separator}{name}{separator}1overf"] = density * 0.25
        spectrum = spectrum + density
    vectors["onoise_spectrum"] = spectrum
    return vectors


def test_device_totals():
    vectors = summary({
        "m.xptat.xm1.msky130_fd_pr__nfet_01v8": (".", np.array([4e-16, 2e-16])),
        "r.xptat.xr1_1.rsky130_fd_pr__res_generic_po": ("_", np.array([1e-16, 1e-16])),
        "rsup": ("_", np.array([1e-20, 1e-20])),
    })
    totals = noise.device_totals(vectors)
    assert sorted(totals) == ["m.xptat.xm1.msky130_fd_pr__nfet_01v8",
                              "r.xptat.xr1_1.rsky130_fd_pr__res_generic_po", "rsup"]


def test_device_totals_short():
    vectors = summary({"m.xsum.xm10.msky130_fd_pr__pfet_01v8": (".", np.array([4e-16, 2e-16]))})
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 2
    with pytest.raises(noise.NoiseError, match="add up"):
        noise.device_totals(vectors)


def test_device_totals_without_summary():
    with pytest.raises(noise.NoiseError, match="per-device"):
        noise.device_totals({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


@pytest.mark.parametrize("device, group", [
    ("m.xptat.xm1.msky130_fd_pr__nfet_01v8", "ptat_gen"),
    ("m.xptat.xm2h.msky130_fd_pr__nfet_01v8", "ptat_gen"),
    ("r.xptat.xr1_6.rsky130_fd_pr__res_generic_po", "ptat_gen"),
    ("m.xptat.xm2cas.msky130_fd_pr__nfet_01v8", "ptat_bias"),
    ("m.xptat.xm3c.msky130_fd_pr__pfet_01v8", "ptat_bias"),
    ("r.xptat.xrb_16.x0.rbody", "ptat_bias"),
    ("m.xctat.xm6.msky130_fd_pr__nfet_01v8", "ctat"),
    ("r.xctat.xr2_31.x0.rhead", "ctat"),
    ("m.xsum.xm10c.msky130_fd_pr__pfet_01v8", "mirrors"),
    ("m.xsum.xm11a.msky130_fd_pr__pfet_01v8", "mirrors"),
    ("r.xsum.xr3_9.x0.rbody", "r3"),
    ("r.xsum.xrf_12.x0.rbody", "filter"),
    ("m.xsum.xmbyp.msky130_fd_pr__pfet_01v8", "filter"),
    ("m.xsum.xmbypb.msky130_fd_pr__nfet_01v8", "filter"),
    ("m.xsum.xcf3.msky130_fd_pr__nfet_01v8", "filter"),
    ("r.xsum.xrt_17.x0.rbody", "filter"),
    ("r.xsum.xrt_63.x0.rhead", "filter"),
    ("m.xsum.xt0_63.msky130_fd_pr__nfet_01v8", "filter"),
    ("m.xsum.xt5_1.msky130_fd_pr__nfet_01v8", "filter"),
    ("m.xsum.xtb5p.msky130_fd_pr__pfet_01v8", "filter"),
    ("r.xsum.xr3_8.x0.rbody", "r3"),
    ("r.xsum.xr3f_1.x0.rbody", "bench"),
    ("m.xamp.xminp1.msky130_fd_pr__pfet_01v8", "buffer"),
    ("r.xdiv.xru4.x0.rbody", "buffer"),
    ("m.xdecap.xmcap.msky130_fd_pr__nfet_01v8", "buffer"),
    ("m.xdac.xn1.msky130_fd_pr__nfet_01v8", "bench"),
    ("rsup", "bench"),
])
def test_group_of(device, group):
    assert noise.group_of(device) == group


def test_whole_group_of():
    assert noise.whole_group_of("m.xdut.xcore.x46.msky130_fd_pr__pfet_01v8") == "core"
    assert noise.whole_group_of("r.xdut.xdiv.xru3.x0.rbody") == "buffer"
    assert noise.whole_group_of("m.xdac.xp1.msky130_fd_pr__pfet_01v8") == "bench"
    assert noise.whole_group_of("rrange") == "bench"


def test_estimate():
    core = summary({
        "m.xptat.xm1.msky130_fd_pr__nfet_01v8": (".", np.array([4e-14, 1e-15])),
        "r.xsum.xr3_1.x0.rbody": ("_", np.array([1e-15, 1e-15])),
    })
    buffer = summary({
        "m.xamp.xminp1.msky130_fd_pr__pfet_01v8": (".", np.array([2e-14, 5e-16])),
        "m.xptat.xm1.msky130_fd_pr__nfet_01v8": (".", np.array([1e-17, 1e-17])),
    })
    gain = np.array([2.0, 1.5])
    density, groups = noise.estimate(core, buffer, gain)
    assert density == pytest.approx(gain ** 2 * core["onoise_spectrum"] + buffer["onoise_spectrum"])
    assert sum(groups.values()) == pytest.approx(density)
    assert groups["ptat_gen"] == pytest.approx(gain ** 2 * np.array([4e-14, 1e-15]) + 1e-17)
    assert groups["buffer"] == pytest.approx([2e-14, 5e-16])
    assert groups["ctat"] == pytest.approx([0, 0])


def test_shares_in_percent_and_rms():
    freq = grid()
    white = np.full(len(freq), 1e-16)
    groups = {name: white * 0 for name in noise.GROUP_NAMES}
    groups["r3"] = white * 3
    groups["filter"] = white
    total = sum(groups.values())
    point = {"vr1": 0.068}
    block = {"v(xptat.sr1)": 0.068}
    values = dict(noise.figures({}, point, block, freq, total, {"core": total}, total, groups))

    band = 1e6 - 10
    assert values["share_r3_pct"] == pytest.approx(75)
    assert values["share_filter_pct"] == pytest.approx(25)
    assert values["share_mirrors_pct"] == 0
    assert values["share_r3_uv"] == pytest.approx(math.sqrt(3e-16 * band) * 1e6)
    assert values["share_filter_uv"] == pytest.approx(math.sqrt(1e-16 * band) * 1e6)
    assert sum(values[f"share_{name}_uv"] ** 2 for name in noise.GROUP_NAMES) == pytest.approx(
        values["noise_est_10_1m_uv"] ** 2)
    assert values["whole_share_core_pct"] == pytest.approx(100)


# deck and command

def test_same_grid():
    freq = grid(1, 1e3)
    noise.same_grid(freq, freq * (1 + 1e-8), "two runs")
    with pytest.raises(noise.NoiseError, match="two runs"):
        noise.same_grid(freq, freq[:-1], "two runs")


def test_missing_inputs(tmp_path, capsys):
    status = noise.main(["--header", str(tmp_path / "header.spice"), "--netlist", str(tmp_path / "cells.spice"),
                         "--folder", str(tmp_path)])
    out, err = capsys.readouterr()
    assert status == 1
    assert out == ""
    assert err.startswith("noise failed: missing")


def test_klu_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(noise.spice, "run", lambda *args, **kwargs: "Using KLU as Direct Linear Solver\n")
    with pytest.raises(noise.NoiseError, match="KLU"):
        noise.simulate("deck", tmp_path, [])


def test_silent_resistor(tmp_path, monkeypatch, capsys):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setattr(noise, "run_resistors", lambda setup: {"high": 1.02, "generic": 0.0})
    status = noise.main(["--header", str(tmp_path / "header.spice"), "--netlist", str(tmp_path / "cells.spice"),
                         "--folder", str(tmp_path)])
    out, err = capsys.readouterr()
    assert status == 1
    assert out == ""
    assert "generic poly unit gives 0 times 4kTR" in err
