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
