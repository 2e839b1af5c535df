import numpy as np
import pytest

from nelda import model

CHAIN = """.subckt nelda_sum VDD VSS VBP VBPC VCP VCORE
xm10 D10 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8
xr3_1 VCORE R3_1 VSS sky130_fd_pr__res_high_po_1p41 l=30
xr3_2 R3_1 R3_2 VSS sky130_fd_pr__res_high_po_1p41 l=30
xr3_3 R3_2 VSS VSS sky130_fd_pr__res_high_po_1p41 l=30
.ends nelda_sum
.subckt nelda_ctat VDD VSS VX
xr3_1 VX VSS VSS sky130_fd_pr__res_high_po_1p41 l=30
.ends nelda_ctat
"""

TEMPS = np.arange(-40.0, 86.0, 1.0)


def flat_fits(r1=30e3, r2=200e3, r3=60e3):
    return {"r1": (r1, 0.0, 0.0), "r2": (r2, 0.0, 0.0), "r3": (r3, 0.0, 0.0)}


def flat_table(vr1=0.06, vgs6=0.5, a_p=1.0, a_c=2.0, gain=2.0, offset=0.0):
    constant = np.ones(len(model.BLOCK_TEMPS))
    return {"vr1": vr1 * constant, "vgs6": vgs6 * constant, "a_p": a_p * constant, "a_c": a_c * constant,
            "gain_high": gain * constant, "offset_high": offset * constant,
            "gain_low": 4 / 3 * constant, "offset_low": 0 * constant}


def test_string_of_a_cell_and_its_top_net():
    lines, top = model.resistor_string(CHAIN, "nelda_sum", "xr3_")
    assert top == "VCORE"
    assert len(lines) == 3
    assert all("xm10" not in line for line in lines)


def test_string_missing_or_broken_fails():
    with pytest.raises(model.ModelError):
        model.resistor_string(CHAIN, "nelda_sum", "xr9_")
    broken = CHAIN.replace("xr3_2 R3_1 R3_2", "xr3_2 R3_9 R3_2")
    with pytest.raises(model.ModelError):
        model.resistor_string(broken, "nelda_sum", "xr3_")


def test_resistance_from_its_coefficients():
    fit = (1000.0, 1e-3, 1e-6)
    assert model.resistance(fit, [27.0])[0] == pytest.approx(1000.0)
    assert model.resistance(fit, [127.0])[0] == pytest.approx(1000.0 * (1 + 0.1 + 0.01))


def test_equation_with_known_currents():
    # 2 uA ptat and 2 x 2.5 uA ctat into 60 kohm give 0.42 V
    result = model.evaluate(flat_table(), flat_fits(), TEMPS)
    assert result["vcore"] == pytest.approx(np.full(len(TEMPS), 0.42))
    assert result["high"] == pytest.approx(np.full(len(TEMPS), 0.84))
    assert result["low"] == pytest.approx(np.full(len(TEMPS), 0.56))


def test_equation_weights_each_term_by_its_own_ratio():
    ptat_doubled = model.evaluate(flat_table(a_p=2.0), flat_fits(), TEMPS)["vcore"][0]
    ctat_doubled = model.evaluate(flat_table(a_c=4.0), flat_fits(), TEMPS)["vcore"][0]
    assert ptat_doubled == pytest.approx(0.42 + 0.12)
    assert ctat_doubled == pytest.approx(0.42 + 0.30)


def test_offset_adds_at_the_output():
    result = model.evaluate(flat_table(offset=0.003), flat_fits(), TEMPS)
    assert result["high"][0] == pytest.approx(0.843)


def test_parameters_interpolate_through_the_block_temperatures():
    table = flat_table()
    table["vr1"] = 0.06 * (np.array(model.BLOCK_TEMPS) + 273.15) / 300.15
    result = model.evaluate(table, flat_fits(), np.array([-40.0, 27.0, 85.0, 0.0]))
    ptat = 60e3 * 0.06 * (np.array([-40.0, 27.0, 85.0, 0.0]) + 273.15) / 300.15 / 30e3
    assert result["vcore"] == pytest.approx(ptat + 60e3 * 2 * 0.5 / 200e3)


def test_shape_of_a_known_parabola():
    values = 0.9 + 2e-6 * (TEMPS - 10.0) ** 2
    box, curvature, zero = model.shape(TEMPS, values)
    assert curvature == pytest.approx(2.0)
    assert zero == pytest.approx(10.0)
    assert box == pytest.approx((values.max() - values.min()) / (values.mean() * 125) * 1e6, rel=1e-3)


def test_shape_of_a_falling_parabola():
    values = 0.9 - 1e-6 * (TEMPS - 60.0) ** 2
    _, curvature, zero = model.shape(TEMPS, values)
    assert curvature == pytest.approx(-1.0)
    assert zero == pytest.approx(60.0)


def test_slope_sign():
    assert model.slope(TEMPS, 1e-3 * TEMPS) == pytest.approx(1e-3)
    assert model.slope(TEMPS, -1e-3 * TEMPS) == pytest.approx(-1e-3)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.Setup(tmp_path / "none.spice", tmp_path / "none.spice", tmp_path, tmp_path)
    assert model.main(["--header", str(tmp_path / "h"), "--netlist", str(tmp_path / "n"),
                       "--folder", str(tmp_path)]) == 1


def test_core_check_window():
    model.check_running("design value", 0.068)
    for value in (0.0, 0.02, 0.2, -0.06):
        with pytest.raises(model.ModelError):
            model.check_running("off the window", value)


def test_node_sets_carry_every_value():
    line = model.nodeset_line({"vbn": 0.5, "xptat.sr1": 0.0677})
    assert line == ".nodeset v(vbn)=0.5 v(xptat.sr1)=0.0677"


# block runs into the model's parameters

def block_run(vr1, vgs6, a_p=1.0, a_c=2.0, fits=None, offset=0.001):
    fits = fits or flat_fits()
    high = {"v(vref)": 0.9, "v(fb)": 0.45, "v(inp)": (0.9 - offset) / 2}
    low = {"v(vref)": 0.6, "v(fb)": 0.45, "v(inp)": (0.6 - offset) * 3 / 4}
    return {"vr1": vr1, "vgs6": vgs6, "vcore": 0.45, "i10": a_p * vr1 / fits["r1"][0],
            "i11": a_c * vgs6 / fits["r2"][0], "high": high, "low": low}


def test_parameters_of_known_block_runs():
    blocks = [block_run(0.05, 0.55), block_run(0.068, 0.5), block_run(0.08, 0.46)]
    table = model.parameters(blocks, flat_fits())
    assert table["vr1"] == pytest.approx([0.05, 0.068, 0.08])
    assert table["vgs6"] == pytest.approx([0.55, 0.5, 0.46])
    assert table["a_p"] == pytest.approx(np.ones(3))
    assert table["a_c"] == pytest.approx(np.full(3, 2.0))
    assert table["gain_high"] == pytest.approx(np.full(3, 2.0))
    assert table["gain_low"] == pytest.approx(np.full(3, 4 / 3))
    assert table["offset_high"] == pytest.approx(np.full(3, 0.001))
    assert table["offset_low"] == pytest.approx(np.full(3, 0.001))


def test_model_returns_the_block_runs_output():
    # vcore = r3 (a_p vr1 / r1 + a_c vgs6 / r2) at each block temperature, and vref = 2 vcore + offset
    fits = flat_fits()
    blocks = [block_run(vr1, vgs6, a_p=0.98, a_c=2.03, fits=fits)
              for vr1, vgs6 in ((0.05, 0.55), (0.068, 0.5), (0.08, 0.46))]
    result = model.evaluate(model.parameters(blocks, fits), fits, np.array(model.BLOCK_TEMPS))
    vcore = [60e3 * (0.98 * run["vr1"] / 30e3 + 2.03 * run["vgs6"] / 200e3) for run in blocks]
    assert result["vcore"] == pytest.approx(vcore)
    assert result["high"] == pytest.approx(2 * np.array(vcore) + 0.001)
    assert result["low"] == pytest.approx(4 / 3 * np.array(vcore) + 0.001)


# block deck as written

def fake_whole():
    temps = np.arange(-40.0, 86.0, 5.0)
    whole = {"temp-sweep": temps}
    for index, net in enumerate(model.NODESETS):
        whole[f"v({net})"] = 0.1 + 0.05 * index + 1e-4 * temps
    return whole


def fake_run(temps, captured):
    def run(text, folder, outputs=()):
        captured.append(text)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "core.dat").write_text("v(xptat.sr1) v(vg) v(vcore) i10 i11\n0.068 0.5 0.45 2.3e-6 5e-6\n")
        for name in ("buffer_hi.dat", "buffer_lo.dat"):
            (folder / name).write_text("v(inp) v(fb) v(vref) v(xptat.sr1)\n0.45 0.45 0.9 0.068\n")
        return "".join(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000\n" for temp in temps)
    return run


@pytest.fixture
def setup(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text(".temp 27\n")
    return model.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run", tmp_path)


def test_node_sets_reach_the_block_deck(setup, monkeypatch):
    captured = []
    monkeypatch.setattr(model.spice, "run", fake_run([-40.0] * model.BLOCK_ANALYSES, captured))
    whole = fake_whole()
    model.run_blocks(setup, whole, -40.0)

    lines = [line for line in captured[0].splitlines() if line.startswith(".nodeset")]
    assert len(lines) == 1
    written = dict(pair.split("=") for pair in lines[0].split()[1:])
    assert len(written) == len(model.NODESETS)
    for net, block in model.NODESETS.items():
        expected = float(np.interp(-40.0, whole["temp-sweep"], whole[f"v({net})"]))
        assert float(written[f"v({block})"]) == pytest.approx(expected, rel=1e-5)


def test_block_deck_sets_its_temperature_after_every_reset(setup):
    text = model.block_deck(setup, 85.0, {"vbn": 0.5})
    control = text.split(".control")[1].splitlines()
    resets = [index for index, line in enumerate(control) if line == "reset"]
    assert len(resets) == 2
    assert control.count("option temp=85") == 3
    for index in resets:
        assert control[index + 1] == "option temp=85"


def test_block_run_at_the_header_temperature_fails(setup, monkeypatch):
    # the buffer's ops after a reset at the header's 27 C in place of -40 C
    monkeypatch.setattr(model.spice, "run", fake_run([-40.0, 27.0, 27.0], []))
    with pytest.raises(model.ModelError, match="ran at 27, 27 C, not at -40 C"):
        model.run_blocks(setup, fake_whole(), -40.0)


def test_header_temperature(setup, tmp_path):
    assert setup.temperature() == 27.0
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    with pytest.raises(model.ModelError, match="sets no .temp"):
        setup.temperature()
