import math

import numpy as np
import pytest

from nelda import model

CHAIN = """.subckt nelda_sum VDD VSS VBP VBPC VCP VCORE
xm10 D10 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8
xr3_1 S0 R3_1 VSS sky130_fd_pr__res_high_po_1p41 l=30
xr3_2 R3_1 VSS VSS sky130_fd_pr__res_high_po_1p41 l=30
xr3_3 VR3 S0 VSS sky130_fd_pr__res_high_po_1p41 l=30
xrt_1 S0 S1 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_2 S1 VR3 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xt0_0 S0 TRIMB0 VT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends nelda_sum
.subckt nelda_ctat VDD VSS VX
xr3_1 VX VSS VSS sky130_fd_pr__res_high_po_1p41 l=30
.ends nelda_ctat
"""

SCHEMATIC_CORE = """.subckt nelda_core VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VCORE IBP VG VX
xstart VDD VSS EN VBP VBPC VBN VX NA VCP BYP BYPB nelda_startup
xptat VDD VSS EN VBP VBPC VBN IBP nelda_ptat
.ends nelda_core
"""

FLAT_CORE = """.subckt nelda_core VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VCORE IBP VG VX
X0 xptat_sr1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8
X1 xptat_sr1 xptat_R1_1 sky130_fd_pr__res_generic_po w=2 l=195
.ends
.subckt nelda_ptat VDD VSS EN VBP VBPC VBN IBP
xm1 VBN VBN SR1 VSS sky130_fd_pr__nfet_01v8 w=2 l=8
.ends nelda_ptat
"""

TEMPS = np.arange(-40.0, 86.0, 1.0)
KELVIN = np.array(model.BLOCK_TEMPS) + 273.15


def flat_fits(r1=30e3, r2=200e3, r3=60e3):
    return {"r1": (r1, 0.0, 0.0), "r2": (r2, 0.0, 0.0), "r3": (r3, 0.0, 0.0)}


def flat_table(vr1=0.06, vgs6=0.5, a_p=1.0, a_c=2.0, gain=2.0, offset=0.0, tap=1.0):
    constant = np.ones(len(model.BLOCK_TEMPS))
    return {"vr1": vr1 * constant, "vgs6": vgs6 * constant, "a_p": a_p * constant, "a_c": a_c * constant,
            "tap": tap * constant, "gain_high": gain * constant, "offset_high": offset * constant,
            "gain_low": 4 / 3 * constant, "offset_low": 0 * constant}


def linear_taps(step=0.0015):
    """Tap ratios that rise by one step a code and reach 1 at the top code."""
    return 1 - step * (model.CODES - 1 - np.arange(model.CODES))


def ctat(temps, a=0.8, b=-0.9e-3, c=2.0):
    absolute = np.asarray(temps, float) + 273.15
    return a + b * absolute + c * model.THERMAL_VOLTAGE_PER_K * absolute * np.log(absolute / 300.15)


def test_network_of_a_cell():
    lines = model.resistor_string(CHAIN, "nelda_sum", ("xr3_", "xrt_"), "VR3")
    assert [line.split()[0] for line in lines] == ["xr3_1", "xr3_2", "xr3_3", "xrt_1", "xrt_2"]
    lines = model.resistor_string(CHAIN, "nelda_sum", ("xr3_",), "VR3")
    assert len(lines) == 3
    assert all("xm10" not in line and "xt0_0" not in line for line in lines)


def test_network_missing_or_broken_fails():
    with pytest.raises(model.ModelError, match="no xr9_"):
        model.resistor_string(CHAIN, "nelda_sum", ("xr9_",), "VR3")
    broken = CHAIN.replace("xr3_2 R3_1 VSS", "xr3_2 R3_9 VSS")
    with pytest.raises(model.ModelError, match="loose ends"):
        model.resistor_string(broken, "nelda_sum", ("xr3_", "xrt_"), "VR3")
    with pytest.raises(model.ModelError):
        model.resistor_string(CHAIN, "nelda_sum", ("xr3_", "xrt_"), "VCORE")


def test_network_in_two_pieces_fails():
    island = CHAIN.replace("xrt_1 S0 S1", "xrt_1 S7 S1").replace("xrt_2 S1 VR3", "xrt_2 S1 S7")
    with pytest.raises(model.ModelError, match="one network"):
        model.resistor_string(island, "nelda_sum", ("xr3_", "xrt_"), "VR3")


def test_resistance_from_its_coefficients():
    fit = (1000.0, 1e-3, 1e-6)
    assert model.resistance(fit, [27.0])[0] == pytest.approx(1000.0)
    assert model.resistance(fit, [127.0])[0] == pytest.approx(1000.0 * (1 + 0.1 + 0.01))


def test_equation_with_known_currents():
    # 2 uA ptat and 2 x 2.5 uA ctat into 60 kohm give 0.42 V at VR3 and at the top tap
    taps = linear_taps()
    result = model.evaluate(flat_table(), taps, flat_fits(), TEMPS, code=model.CODES - 1)
    assert result["vr3"] == pytest.approx(np.full(len(TEMPS), 0.42))
    assert result["vcore"] == pytest.approx(np.full(len(TEMPS), 0.42 / taps[model.MIDDLE_CODE]))

    result = model.evaluate(flat_table(tap=0.9), taps, flat_fits(), TEMPS)
    assert result["vcore"] == pytest.approx(np.full(len(TEMPS), 0.378))
    assert result["high"] == pytest.approx(np.full(len(TEMPS), 0.756))
    assert result["low"] == pytest.approx(np.full(len(TEMPS), 0.504))


def test_equation_weights_each_term_by_its_own_ratio():
    taps = linear_taps()
    ptat_doubled = model.evaluate(flat_table(a_p=2.0), taps, flat_fits(), TEMPS)["vcore"][0]
    ctat_doubled = model.evaluate(flat_table(a_c=4.0), taps, flat_fits(), TEMPS)["vcore"][0]
    assert ptat_doubled == pytest.approx(0.42 + 0.12)
    assert ctat_doubled == pytest.approx(0.42 + 0.30)


def test_offset_adds_at_the_output():
    result = model.evaluate(flat_table(offset=0.003), linear_taps(), flat_fits(), TEMPS)
    assert result["high"][0] == pytest.approx(0.843)


def test_code_scales_the_middle_tap():
    # the middle tap of the block runs at 0.95, and codes 0 and 63 a step of 0.15 % each way from it
    taps = linear_taps()
    table = flat_table(tap=0.95)
    for code in (0, 31, model.MIDDLE_CODE, 33, model.CODES - 1):
        vcore = model.evaluate(table, taps, flat_fits(), [27.0], code)["vcore"][0]
        assert vcore == pytest.approx(0.42 * 0.95 * taps[code] / taps[model.MIDDLE_CODE], rel=1e-12)
    lowest = model.evaluate(table, taps, flat_fits(), [27.0], 0)["vcore"][0]
    highest = model.evaluate(table, taps, flat_fits(), [27.0], model.CODES - 1)["vcore"][0]
    assert highest / lowest == pytest.approx(1 / taps[0])
    assert highest > lowest


@pytest.mark.parametrize("code", [-1, model.CODES, 32.0, "32", None])
def test_code_outside_the_trim_fails(code):
    with pytest.raises(model.ModelError, match="trim code"):
        model.evaluate(flat_table(), linear_taps(), flat_fits(), TEMPS, code)


def test_short_taps_fail():
    with pytest.raises(model.ModelError, match="tap ratios"):
        model.evaluate(flat_table(), linear_taps()[:-1], flat_fits(), TEMPS)


def test_parameters_interpolate_through_the_block_temperatures():
    table = flat_table()
    table["vr1"] = 0.06 * KELVIN / 300.15
    temps = np.array([-40.0, 27.0, 85.0, 0.0])
    result = model.evaluate(table, linear_taps(), flat_fits(), temps)
    ptat = 60e3 * 0.06 * (temps + 273.15) / 300.15 / 30e3
    assert result["vcore"] == pytest.approx(ptat + 60e3 * 2 * 0.5 / 200e3)


def test_ctat_curvature_reaches_the_output():
    # VGS6 with a strong ln T term, between the block temperatures, against a straight line through its ends
    table = flat_table()
    table["vgs6"] = ctat(model.BLOCK_TEMPS, c=4.0)
    temps = np.array([-25.0, 10.0, 40.0, 70.0])
    result = model.evaluate(table, linear_taps(), flat_fits(), temps)
    expected = 60e3 * (0.06 / 30e3 + 2 * ctat(temps, c=4.0) / 200e3)
    assert result["vcore"] == pytest.approx(expected, rel=1e-9)
    line = np.interp(temps, [-40.0, 85.0], ctat([-40.0, 85.0], c=4.0))
    assert np.abs(ctat(temps, c=4.0) - line).max() > 1e-3


# temperature fits

def test_ptat_fit_of_a_proportional_voltage():
    a, b = model.fit_ptat(model.BLOCK_TEMPS, 2.2e-4 * KELVIN)
    assert a == pytest.approx(2.2e-4, rel=1e-9)
    assert b == pytest.approx(0, abs=1e-12)


def test_ptat_fit_with_an_offset():
    a, b = model.fit_ptat(model.BLOCK_TEMPS, 2.2e-4 * KELVIN - 0.003)
    assert a == pytest.approx(2.2e-4, rel=1e-9)
    assert b == pytest.approx(-0.003, rel=1e-6)
    assert model.ptat_value((a, b), [27.0])[0] == pytest.approx(2.2e-4 * 300.15 - 0.003)


def test_ctat_fit_returns_its_terms():
    for c in (2.0, -1.5, 0.0):
        a, b, fitted = model.fit_ctat(model.BLOCK_TEMPS, ctat(model.BLOCK_TEMPS, c=c))
        assert a == pytest.approx(0.8, rel=1e-9)
        assert b == pytest.approx(-0.9e-3, rel=1e-9)
        assert fitted == pytest.approx(c, abs=1e-9)
    assert model.ctat_value((0.8, -0.9e-3, 2.0), [27.0])[0] == pytest.approx(0.8 - 0.9e-3 * 300.15)


def test_fits_need_enough_finite_points():
    with pytest.raises(model.ModelError, match="CTAT"):
        model.fit_ctat([-40.0, 85.0], [0.6, 0.45])
    with pytest.raises(model.ModelError, match="PTAT"):
        model.fit_ptat(model.BLOCK_TEMPS, [0.05, 0.06, np.nan, 0.07, 0.08])
    with pytest.raises(model.ModelError, match="PTAT"):
        model.fit_ptat(model.BLOCK_TEMPS, [0.05, 0.06])


# trim

def test_steps_of_a_known_curve():
    taps = linear_taps(0.0015)
    vrefs = 0.9 * taps / taps[model.MIDDLE_CODE]
    figures = model.steps(vrefs)
    assert figures["step"] == pytest.approx(0.0015 / taps[model.MIDDLE_CODE] * 100)
    assert figures["mean"] == pytest.approx(0.0015 / taps[model.MIDDLE_CODE] * 100)
    assert figures["least"] == pytest.approx(0.0015 / taps[-2] * 100)
    assert figures["most"] == pytest.approx(0.0015 / taps[0] * 100)
    assert figures["low"] == pytest.approx((taps[0] / taps[model.MIDDLE_CODE] - 1) * 100)
    assert figures["high"] == pytest.approx((1 / taps[model.MIDDLE_CODE] - 1) * 100)


def test_steps_pick_the_least_and_largest_in_either_order():
    rising = 0.9 + 0.001 * np.arange(model.CODES)
    rising[10:] += 0.002
    figures = model.steps(rising)
    assert figures["most"] == pytest.approx(0.003 / rising[9] * 100)
    falling = rising[::-1]
    figures = model.steps(falling)
    assert figures["least"] == pytest.approx(-0.003 / falling[53] * 100)
    assert figures["most"] < 0


def test_steps_need_every_code():
    with pytest.raises(model.ModelError):
        model.steps(np.full(model.CODES - 1, 0.9))
    with pytest.raises(model.ModelError):
        model.steps(np.zeros(model.CODES))


def test_nearest_code():
    vrefs = 0.885 + 0.0014 * np.arange(model.CODES)
    assert model.nearest_code(vrefs) == 11
    assert model.nearest_code(vrefs[::-1]) == model.CODES - 1 - 11
    assert model.nearest_code(vrefs, target=0.0) == 0
    with pytest.raises(model.ModelError):
        model.nearest_code(vrefs[:-1])


def test_one_shot_code_from_a_measured_output():
    # 1.5 mV a code near 0.9 V: 891 mV at code 32 wants six codes up, 909 mV twelve codes down
    taps = linear_taps(0.0015)
    assert model.one_shot_code(0.9, taps, -0.003) == model.MIDDLE_CODE
    assert model.one_shot_code(0.891, taps, 0.0) == model.MIDDLE_CODE + 6
    assert model.one_shot_code(0.909, taps, 0.0) == model.MIDDLE_CODE - 6
    predicted = model.predicted_vrefs(0.891, taps, -0.003)
    assert predicted[model.MIDDLE_CODE] == pytest.approx(0.891)
    assert predicted[0] == pytest.approx(-0.003 + 0.894 * taps[0] / taps[model.MIDDLE_CODE])


def test_code_step_of_the_whole_circuit():
    step = {"v-sweep": np.array([0.0, 1.8]), "v(vref)": np.array([0.8987, 0.9001])}
    assert model.code_step(step) == {32: 0.8987, 33: 0.9001}
    for sweep in ([0.0, 0.0], [0.0, 0.9, 1.8], [1.8, 0.0]):
        with pytest.raises(model.ModelError, match="TRIM0"):
            model.code_step({"v-sweep": np.array(sweep), "v(vref)": np.full(len(sweep), 0.9)})


def test_tap_ratios_of_a_sweep():
    taps = linear_taps()
    data = {"v-sweep": np.arange(model.CODES, dtype=float), "v(vcore)": 0.47 * taps,
            "v(xsum.vr3)": np.full(model.CODES, 0.47)}
    assert model.tap_ratios(data) == pytest.approx(taps)
    with pytest.raises(model.ModelError, match="codes"):
        model.tap_ratios({name: values[:-1] for name, values in data.items()})
    data["v(vcore)"] = data["v(vcore)"] * 1.1
    with pytest.raises(model.ModelError, match="outside"):
        model.tap_ratios(data)


def decoded(code, line):
    """The level of one btrim line of the code pins at a given code, with the supply at 1 V."""
    expression = line.split("v = ", 1)[1].replace("{vdd}", "1").replace("v(code)", repr(float(code)))
    return eval(expression, {"floor": math.floor})


def test_code_pins_decode_every_code():
    lines = [line for line in model.code_pins().splitlines() if line.startswith("btrim")]
    assert [line.split()[0] for line in lines] == [f"btrim{bit}" for bit in range(model.TRIM_BITS)]
    for code in range(model.CODES):
        bits = [decoded(code, line) for line in lines]
        assert sum(int(bit) << index for index, bit in enumerate(bits)) == code
        assert set(bits) <= {0, 1}
    assert f"vcode code 0 {model.MIDDLE_CODE}" in model.code_pins()


# nets of the whole circuit

def test_core_kind_from_the_netlist():
    assert model.core_is_flat(SCHEMATIC_CORE) is False
    assert model.core_is_flat(FLAT_CORE) is True
    assert model.core_is_flat(SCHEMATIC_CORE.upper()) is False
    with pytest.raises(model.ModelError, match="no nelda_core"):
        model.core_is_flat(CHAIN)


def test_whole_nets_follow_the_core():
    flat = model.whole_nets(True)
    schematic = model.whole_nets(False)
    assert flat["xdut.xcore.xptat_sr1"] == "xptat.sr1"
    assert schematic["xdut.xcore.xptat.sr1"] == "xptat.sr1"
    assert flat["xdut.xcore.vbn"] == schematic["xdut.xcore.vbn"] == "vbn"
    assert flat["xdut.vcore"] == schematic["xdut.vcore"] == "vcore"
    assert sorted(flat.values()) == sorted(schematic.values())
    assert model.whole_name(flat, "xsum.vr3") == "xdut.xcore.xsum_vr3"
    assert "v(xdut.xcore.xptat.vnc)=0.85" in model.whole_body(schematic)
    assert "v(xdut.xcore.xptat_vnc)=0.85" in model.whole_body(flat)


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
    assert line == ".param guess0=0.5 guess1=0.0677\n.nodeset v(vbn)={guess0} v(xptat.sr1)={guess1}"


def test_later_ops_start_from_the_block_solution():
    lines = model.keep_solution({"vbn": 0.5, "xptat.sr1": 0.0677})
    assert lines == ["let solved0 = v(vbn)", "alterparam guess0 = $&solved0",
                     "let solved1 = v(xptat.sr1)", "alterparam guess1 = $&solved1"]


# block runs into the model's parameters

def block_run(vr1, vgs6, a_p=1.0, a_c=2.0, fits=None, offset=0.001, tap=0.95):
    fits = fits or flat_fits()
    high = {"v(vref)": 0.9, "v(fb)": 0.45, "v(inp)": (0.9 - offset) / 2}
    low = {"v(vref)": 0.6, "v(fb)": 0.45, "v(inp)": (0.6 - offset) * 3 / 4}
    return {"vr1": vr1, "vgs6": vgs6, "vr3": 0.47, "tap": tap, "i10": a_p * vr1 / fits["r1"][0],
            "i11": a_c * vgs6 / fits["r2"][0], "high": high, "low": low}


def physical_runs(fits, **options):
    return [block_run(vr1, vgs6, fits=fits, **options)
            for vr1, vgs6 in zip(2.25e-4 * KELVIN, ctat(model.BLOCK_TEMPS))]


def test_parameters_of_known_block_runs():
    blocks = physical_runs(flat_fits())
    table = model.parameters(blocks, flat_fits())
    count = len(model.BLOCK_TEMPS)
    assert table["vr1"] == pytest.approx(2.25e-4 * KELVIN)
    assert table["vgs6"] == pytest.approx(ctat(model.BLOCK_TEMPS))
    assert table["a_p"] == pytest.approx(np.ones(count))
    assert table["a_c"] == pytest.approx(np.full(count, 2.0))
    assert table["tap"] == pytest.approx(np.full(count, 0.95))
    assert table["gain_high"] == pytest.approx(np.full(count, 2.0))
    assert table["gain_low"] == pytest.approx(np.full(count, 4 / 3))
    assert table["offset_high"] == pytest.approx(np.full(count, 0.001))
    assert table["offset_low"] == pytest.approx(np.full(count, 0.001))
    with pytest.raises(model.ModelError, match="block runs"):
        model.parameters(blocks[:3], flat_fits())


def test_model_returns_the_block_runs_output():
    # vcore = tap r3 (a_p vr1 / r1 + a_c vgs6 / r2) at each block temperature, and vref = 2 vcore + offset
    fits = flat_fits()
    blocks = physical_runs(fits, a_p=0.98, a_c=2.03)
    result = model.evaluate(model.parameters(blocks, fits), linear_taps(), fits, np.array(model.BLOCK_TEMPS))
    vcore = [0.95 * 60e3 * (0.98 * run["vr1"] / 30e3 + 2.03 * run["vgs6"] / 200e3) for run in blocks]
    assert result["vcore"] == pytest.approx(vcore, rel=1e-9)
    assert result["high"] == pytest.approx(2 * np.array(vcore) + 0.001, rel=1e-9)
    assert result["low"] == pytest.approx(4 / 3 * np.array(vcore) + 0.001, rel=1e-9)


# block deck as written

def fake_whole():
    temps = np.arange(-40.0, 86.0, 5.0)
    whole = {"temp-sweep": temps}
    for index, net in enumerate(model.whole_nets(False)):
        whole[f"v({net})"] = 0.1 + 0.05 * index + 1e-4 * temps
    return whole


def fake_run(temps, captured):
    def run(text, folder, outputs=()):
        captured.append(text)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "core.dat").write_text("v(xptat.sr1) v(vg) v(vcore) v(xsum.vr3) i10 i11\n"
                                         "0.068 0.5 0.45 0.47 2.3e-6 5e-6\n")
        for name in ("buffer_hi.dat", "buffer_lo.dat"):
            (folder / name).write_text("v(inp) v(fb) v(vref) v(xptat.sr1)\n0.45 0.45 0.9 0.068\n")
        rows = [f"{code} {0.47 * tap} 0.47 0.068" for code, tap in enumerate(linear_taps())]
        (folder / "taps.dat").write_text("v-sweep v(vcore) v(xsum.vr3) v(xptat.sr1)\n" + "\n".join(rows) + "\n")
        return "".join(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000\n" for temp in temps)
    return run


@pytest.fixture
def setup(tmp_path):
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "cells.spice").write_text(SCHEMATIC_CORE)
    return model.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run", tmp_path)


def test_node_sets_reach_the_block_deck(setup, monkeypatch):
    captured = []
    monkeypatch.setattr(model.spice, "run", fake_run([-40.0] * model.BLOCK_ANALYSES, captured))
    whole = fake_whole()
    model.run_blocks(setup, whole, -40.0)

    lines = [line for line in captured[0].splitlines() if line.startswith(".nodeset")]
    assert len(lines) == 1
    guesses = {}
    for line in captured[0].splitlines():
        if line.startswith(".param guess"):
            guesses.update(pair.split("=") for pair in line.split()[1:])
    written = {key: guesses[value.strip("{}")] for key, value in (pair.split("=") for pair in lines[0].split()[1:])}
    assert len(written) == len(setup.nets())
    for net, block in setup.nets().items():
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


def test_code_sweep_only_at_27_c(setup, monkeypatch):
    captured = []
    monkeypatch.setattr(model.spice, "run", fake_run([27.0] * (model.BLOCK_ANALYSES + 1), captured))
    run = model.run_blocks(setup, fake_whole(), 27.0)
    assert run["taps"] == pytest.approx(linear_taps())
    assert run["tap"] == pytest.approx(0.45 / 0.47)
    control = captured[0].split(".control")[1].split(".endc")[0].splitlines()
    assert control[-2:] == [f"dc vcode 0 {model.CODES - 1} 1", "wrdata taps.dat v(vcore) v(xsum.vr3) v(xptat.sr1)"]
    assert "dc vcode" not in model.block_deck(setup, 85.0, {"vbn": 0.5})

    # the code sweep after a reset at the header's temperature
    monkeypatch.setattr(model.spice, "run", fake_run([27.0, 27.0, 27.0, -40.0], []))
    with pytest.raises(model.ModelError, match="not at 27 C"):
        model.run_blocks(setup, fake_whole(), 27.0)


def whole_files(folder, vr1=0.068):
    folder.mkdir(parents=True, exist_ok=True)
    names = " ".join(f"v({net})" for net in model.whole_nets(False))
    values = " ".join("0.45" for _ in model.whole_nets(False))
    (folder / "whole_hi.dat").write_text(f"temp-sweep {names}\n-40 {values}\n85 {values}\n")
    for name in ("whole_step.dat", "whole_lo.dat"):
        (folder / name).write_text(f"v-sweep v(vref) v(xdut.vcore) v(xdut.xcore.xptat.sr1)\n"
                                   f"0 0.8987 0.45 {vr1}\n1.8 0.9001 0.45 {vr1}\n")


def test_whole_code_step_at_27_c(setup, monkeypatch):
    def run(temps):
        def fake(text, folder, outputs=()):
            whole_files(folder)
            return "".join(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000\n" for temp in temps)
        return fake

    monkeypatch.setattr(model.spice, "run", run([-40.0, 27.0, -40.0]))
    high, low, codes = model.run_whole(setup)
    assert codes == {32: 0.8987, 33: 0.9001}
    assert high["vr1"] == pytest.approx([0.45, 0.45])
    monkeypatch.setattr(model.spice, "run", run([-40.0, -40.0, -40.0]))
    with pytest.raises(model.ModelError, match="code step"):
        model.run_whole(setup)
    monkeypatch.setattr(model.spice, "run", run([-40.0, 27.0]))
    with pytest.raises(model.ModelError, match="code step"):
        model.run_whole(setup)


def test_whole_deck_sets_27_c_before_the_code_step(setup):
    control = model.whole_deck(setup).split(".control")[1].splitlines()
    step = control.index("dc vtrim0 0 $&supply $&supply")
    assert control[step - 1] == "option temp=27"
    assert control.index("reset") > step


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


def test_block_deck_keeps_its_first_solution_before_the_reset(setup):
    text = model.block_deck(setup, 27.0, {"vbn": 0.5, "vcp": 0.7})
    control = text.split(".control")[1].splitlines()
    first_reset = control.index("reset")
    assert control.index("alterparam guess0 = $&solved0") < first_reset
    assert control.index("alterparam guess1 = $&solved1") < first_reset
    assert control.index("let solved0 = v(vbn)") > control.index("op")
