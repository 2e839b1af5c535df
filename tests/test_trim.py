import math
import re
from pathlib import Path

import numpy as np
import pytest

from nelda import trim, trim_bench
from nelda.model import Setup

ROOT = Path(__file__).resolve().parents[1]


def middle_for(steps, step=trim.STEP):
    """Middle-code VREF that is exactly this many steps from 900 mV."""
    return trim.TARGET / (1 + steps * step)


# the procedure

def test_step_from_the_cell():
    text = (ROOT / "cells" / "nelda_sum.spice").read_text()
    below = re.findall(r"^xr3_[1-8] .* l=(\S+)$", text, re.MULTILINE)
    across = re.findall(r"^xr3_9 VR3 S0 .* l=(\S+)$", text, re.MULTILINE)
    string = re.findall(r"^xrt_\d+ .* l=(\S+)$", text, re.MULTILINE)
    assert [float(length) for length in below] == [trim.UNIT_LENGTH] * trim.UNITS_BELOW
    assert [float(length) for length in across] == [trim.UNIT_LENGTH]
    assert [float(length) for length in string] == [trim.STRING_LENGTH] * (trim.CODES - 1)
    assert trim.STEP == pytest.approx(0.001556, abs=5e-7)


def test_step_of_known_resistors():
    # 63 units of 1 kohm across 63 kohm carry half its current, so a tap adds 500 ohm; 32 taps above 8 x 63 kohm
    assert trim.tap_step(63e3, 1e3) == pytest.approx(500)
    assert trim.step_share(63e3, 1e3) == pytest.approx(500 / (8 * 63e3 + 32 * 500))


@pytest.mark.parametrize("steps, expected", [(5, 37), (-7, 25), (0, 32), (1, 33)])
def test_one_shot_known_answer(steps, expected):
    # a part low by 5 steps needs 5 codes up, not 10 or 2, and not down
    assert trim.one_shot(middle_for(steps)) == expected


def test_one_shot_follows_the_predicted_line():
    for code in (3, 20, 32, 47, 60):
        middle = trim.TARGET / trim.predicted(1.0, code)
        assert trim.one_shot(middle) == code


@pytest.mark.parametrize("middle, expected", [(0.80, 63), (1.00, 0), (middle_for(31.4), 63), (middle_for(-32.4), 0)])
def test_one_shot_clamped_at_both_ends(middle, expected):
    assert trim.one_shot(middle) == expected


@pytest.mark.parametrize("steps, expected", [(2.5 + 1e-6, 35), (2.5 - 1e-6, 34), (-2.5 - 1e-6, 29),
                                             (-2.5 + 1e-6, 30)])
def test_one_shot_rounds_at_half_a_step(steps, expected):
    assert trim.one_shot(middle_for(steps)) == expected


def test_half_rounds_away_from_the_middle():
    assert trim.round_half_away(2.5) == 3
    assert trim.round_half_away(-2.5) == -3
    assert trim.round_half_away(0.49) == 0
    assert trim.round_half_away(-0.51) == -1


@pytest.mark.parametrize("middle", [0, -0.9, float("nan"), float("inf"), "0.9", None])
def test_one_shot_garbled_measurement_fails(middle):
    with pytest.raises(trim.TrimError):
        trim.one_shot(middle)


def test_bits_in_both_orders():
    assert trim.bits(32) == "100000"
    assert trim.bits(1) == "000001"
    assert trim.bits(37) == "100101"
    assert trim.code("100000") == 32
    assert trim.code("000001") == 1
    assert trim.pins(1) == [1, 0, 0, 0, 0, 0]
    assert trim.pins(32) == [0, 0, 0, 0, 0, 1]
    for code in range(trim.CODES):
        assert trim.code(trim.bits(code)) == code


@pytest.mark.parametrize("written", ["10000", "1000000", "10000x", "1 0000", 100000, None])
def test_garbled_bits_fail(written):
    with pytest.raises(trim.TrimError):
        trim.code(written)


@pytest.mark.parametrize("code", [-1, 64, 3.0, True, "32", None])
def test_code_out_of_range_fails(code):
    with pytest.raises(trim.TrimError):
        trim.bits(code)
    with pytest.raises(trim.TrimError):
        trim.pins(code)


# the bench's pins and probes

def test_code_source_decodes_into_pin_order():
    for code in range(trim.CODES):
        levels = []
        for bit in range(trim.BITS):
            expression = trim.bit_level(bit).replace("v(code)", repr(float(code)))
            levels.append(eval(expression, {"floor": math.floor}))
        assert levels == trim.pins(code)


CORE_SCHEMATIC = """.subckt nelda_core VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VCORE IBP VG VX
xstart VDD VSS EN VBP VBPC VBN VX NA VCP BYP BYPB nelda_startup
xptat VDD VSS EN VBP VBPC VBN IBP nelda_ptat
.ends nelda_core
.subckt nelda_ptat VDD VSS EN VBP VBPC VBN IBP
xr1_1 SR1 VSS VSS sky130_fd_pr__res_generic_po w=2 l=195
.ends nelda_ptat
"""

CORE_EXTRACTED = """.subckt nelda_core VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VCORE IBP VG VX
X0 xptat_sr1 VSS VSS sky130_fd_pr__res_generic_po w=2 l=195
X1 xptat_vnc xptat_vnc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""


def test_probes_of_the_schematic_and_the_extraction():
    assert trim_bench.core_nets(CORE_SCHEMATIC) == {"vr1": "xdut.xcore.xptat.sr1", "vnc": "xdut.xcore.xptat.vnc"}
    assert trim_bench.core_nets(CORE_EXTRACTED) == {"vr1": "xdut.xcore.xptat_sr1", "vnc": "xdut.xcore.xptat_vnc"}


def test_probes_of_an_unknown_core_fail():
    with pytest.raises(trim_bench.TrimBenchError, match="neither"):
        trim_bench.core_nets(CORE_SCHEMATIC.replace("xptat VDD", "xbias VDD"))
    with pytest.raises(trim_bench.TrimBenchError, match="no complete subcircuit"):
        trim_bench.core_nets(CORE_SCHEMATIC.split(".ends")[0])
    with pytest.raises(trim_bench.TrimBenchError, match="no complete subcircuit"):
        trim_bench.core_nets(CORE_SCHEMATIC.replace("nelda_core", "nelda_other"))
    with pytest.raises(trim_bench.TrimBenchError, match="mixes"):
        trim_bench.core_nets(CORE_SCHEMATIC.replace(".ends nelda_core", "R9 xptat_sr1 VSS 1\n.ends nelda_core"))


# figures of the code sweep

def search_trials(vref, target=trim.TARGET):
    """Operating points that the deck's search visits on a part with VREF given at every code."""
    codes, code = [], 0
    for bit in range(trim.BITS - 1, -1, -1):
        codes.append(code + (1 << bit))
        if vref[codes[-1]] <= target:
            code = codes[-1]
    codes += [code, min(code + 1, trim.CODES - 1)]
    return np.array(codes), np.asarray(vref)[codes]


@pytest.mark.parametrize("offset, expected", [(0.0, 33), (1.0e-3, 33), (-1.0e-3, 34), (-0.2, 63), (0.2, 0)])
def test_search_finds_the_nearest_code_either_side(offset, expected):
    # codes 33 and 34 sit 0.5 mV below and 1 mV above 900 mV, and the offset moves the whole line
    vref = 0.85 + 1.5e-3 * np.arange(trim.CODES) + offset
    code, found = trim_bench.successive(*search_trials(vref))
    assert code == expected
    assert found == vref[expected]


def test_search_out_of_order_fails():
    vref = 0.85 + 1.5e-3 * np.arange(trim.CODES)
    codes, values = search_trials(vref)
    swapped = codes.copy()
    swapped[[1, 2]] = swapped[[2, 1]]
    with pytest.raises(trim_bench.TrimBenchError, match="search step 1"):
        trim_bench.successive(swapped, values)
    with pytest.raises(trim_bench.TrimBenchError, match="ended on"):
        trim_bench.successive(np.concatenate([codes[:-1], [codes[-1] + 1]]), values)
    with pytest.raises(trim_bench.TrimBenchError, match="no 8 operating points"):
        trim_bench.successive(codes[:-1], values[:-1])
    with pytest.raises(trim_bench.TrimBenchError, match="no 8 operating points"):
        trim_bench.successive(codes, np.where(codes == 32, np.nan, values))


def test_steps_of_a_uniform_trim():
    vref = 0.85 * 1.0015 ** np.arange(trim.CODES)
    largest, least = trim_bench.step_figures(vref)
    assert largest == pytest.approx(0.15)
    assert least == pytest.approx(0.15)


@pytest.mark.parametrize("where", [5, 50])
def test_steps_largest_and_a_negative_least_anywhere(where):
    vref = 0.85 * 1.0015 ** np.arange(trim.CODES)
    vref[where], vref[where + 1] = vref[where + 1], vref[where]
    largest, least = trim_bench.step_figures(vref)
    assert largest == pytest.approx(0.30, rel=1e-3)
    assert least == pytest.approx(-0.15 / 1.0015, rel=1e-6)


def test_range_below_and_above_the_middle():
    vref = 0.9 + 1.4e-3 * (np.arange(trim.CODES) - 32)
    below, above = trim_bench.range_figures(vref)
    assert below == pytest.approx(32 * 1.4e-3 / 0.9 * 100)
    assert above == pytest.approx(31 * 1.4e-3 / 0.9 * 100)
    below, above = trim_bench.range_figures(vref[::-1].copy())
    assert below < 0 and above < 0


@pytest.mark.parametrize("vref", [np.array([0.9]), np.array([0.9, float("nan"), 0.91]), np.zeros(64)])
def test_step_and_range_of_garbled_sweeps_fail(vref):
    with pytest.raises(trim_bench.TrimBenchError):
        trim_bench.step_figures(vref)
    with pytest.raises(trim_bench.TrimBenchError):
        trim_bench.range_figures(vref)


# the search, on files written as ngspice would

NETS = {"vr1": "xdut.xcore.xptat.sr1", "vnc": "xdut.xcore.xptat.vnc"}


@pytest.fixture
def setup(tmp_path):
    (tmp_path / "header.spice").write_text(".temp 27\n.param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(CORE_SCHEMATIC)
    return Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run", tmp_path)


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([np.broadcast_to(np.asarray(columns[name], float), (len(columns[names[0]]),))
                            for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row)
                                                   for row in rows) + "\n")


def fake_search(vref, supply_errors, code=33, temps=(27.0,) * 10, vr1=0.068, held=None):
    def run(text, folder, outputs=()):
        folder.mkdir(parents=True, exist_ok=True)
        codes, values = search_trials(vref)
        write(folder / "trials.dat", {"trial_index": np.arange(len(codes)), "trial_code": codes,
                                      "trial_vref": values, "trial_vr1": np.full(len(codes), vr1)})
        sweep = np.linspace(-40, 84.99999999992, 13)
        for supply, errors in zip(trim_bench.SUPPLIES, supply_errors):
            write(folder / f"supply_{supply:g}.dat", {
                "temp-sweep": sweep, "v(vref)": trim.TARGET + np.asarray(errors),
                f"v({NETS['vr1']})": np.full(13, vr1), "v(code)": np.full(13, code if held is None else held),
                "v(vsup)": np.full(13, supply)})
        return "".join(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000\n" for temp in temps)
    return run


LINE = 0.85 + 1.5e-3 * np.arange(trim.CODES)


def errors(at, value):
    values = np.zeros(13)
    values[at] = value
    return values


@pytest.mark.parametrize("first, second", [(2e-3, -3e-3), (-3e-3, 2e-3)])
def test_search_figures_of_a_known_part(setup, monkeypatch, first, second):
    monkeypatch.setattr(trim_bench.spice, "run", fake_search(LINE, (errors(0, first), errors(12, second))))
    figures = trim_bench.search(setup)
    assert figures["trim_code"] == 33
    assert figures["trim_error_mv"] == pytest.approx(0.5)
    assert figures["trim_accuracy_mv"] == pytest.approx(3.0)
    assert figures["trim_margin_steps"] == 30
    assert figures["vref_mid_mv"] == pytest.approx(898.0)
    # 898 mV is 1.43 steps low, so the one-shot code is 33 as well
    assert figures["trim_oneshot_steps"] == 0


@pytest.mark.parametrize("offset, code, margin", [(-0.04, 60, 3), (0.045, 3, 3), (0.0, 33, 30)])
def test_search_margin_from_the_nearer_end(setup, monkeypatch, offset, code, margin):
    line = LINE + offset
    monkeypatch.setattr(trim_bench.spice, "run", fake_search(line, (np.zeros(13), np.zeros(13)), code=code))
    figures = trim_bench.search(setup)
    assert figures["trim_code"] == code
    assert figures["trim_margin_steps"] == margin
    assert figures["trim_oneshot_steps"] == abs(trim.one_shot(line[32]) - code)


def test_search_with_a_dead_core_fails(setup, monkeypatch):
    monkeypatch.setattr(trim_bench.spice, "run", fake_search(LINE, (np.zeros(13), np.zeros(13)), vr1=0.002))
    with pytest.raises(trim_bench.TrimBenchError, match="not running"):
        trim_bench.search(setup)


def test_search_holding_another_code_fails(setup, monkeypatch):
    monkeypatch.setattr(trim_bench.spice, "run", fake_search(LINE, (np.zeros(13), np.zeros(13)), held=32))
    with pytest.raises(trim_bench.TrimBenchError, match="not code 33"):
        trim_bench.search(setup)


def test_search_after_a_reset_at_another_temperature_fails(setup, monkeypatch):
    monkeypatch.setattr(trim_bench.spice, "run", fake_search(LINE, (np.zeros(13), np.zeros(13)),
                                                             temps=(27.0,) * 8 + (-40.0, 27.0)))
    with pytest.raises(trim_bench.TrimBenchError, match="not at 27 C"):
        trim_bench.search(setup)


def test_search_away_from_the_trim_conditions_fails(setup, monkeypatch):
    monkeypatch.setattr(trim_bench.spice, "run", fake_search(LINE, (np.zeros(13), np.zeros(13))))
    setup.header.write_text(".temp -40\n.param vdd=1.8\n")
    with pytest.raises(trim_bench.TrimBenchError, match="not at -40 C"):
        trim_bench.search(setup)
    setup.header.write_text(".temp 27\n")
    with pytest.raises(trim_bench.TrimBenchError, match="no numeric vdd"):
        trim_bench.search(setup)


def test_search_deck_sets_its_temperature_after_every_reset(setup):
    text = trim_bench.search_deck(setup, NETS)
    control = text.split(".control")[1].splitlines()
    resets = [index for index, line in enumerate(control) if line == "reset"]
    assert len(resets) == len(trim_bench.SUPPLIES)
    for index in resets:
        assert control[index + 1] == "option temp=27"
    assert control.index("option temp=27") < control.index("op")
    assert "alterparam vdd = 1.62" in control and "alterparam vdd = 1.98" in control


# settling after a code change

def write_change(folder, name, before, after, tau, stop):
    time = np.linspace(0, stop, 5001)
    value = np.where(time < trim_bench.CODE_TIME, before,
                     after + (before - after) * np.exp(-(time - trim_bench.CODE_TIME) / tau))
    write(folder / f"{name}.dat", {"time": time, "v(vref)": value, f"v({NETS['vr1']})": np.full(5001, 0.068)})


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_after_a_step_known_answer(tmp_path, sign):
    vref = 0.9 + sign * 1.4e-3 * (np.arange(trim.CODES) - 32)
    write_change(tmp_path, "step", vref[32], vref[33], 30e-6, trim_bench.STEP_STOP)
    settle = trim_bench.settle_after_change(tmp_path, NETS, "step", vref)
    assert settle == pytest.approx(30e-6 * math.log(1.4 / 0.5), rel=2e-3)


def test_settle_when_the_code_never_changed_fails(tmp_path):
    vref = 0.9 + 1.4e-3 * (np.arange(trim.CODES) - 32)
    write_change(tmp_path, "step", vref[32], vref[32], 30e-6, trim_bench.STEP_STOP)
    with pytest.raises(Exception, match="outside the band"):
        trim_bench.settle_after_change(tmp_path, NETS, "step", vref)


def test_settle_from_the_wrong_code_fails(tmp_path):
    vref = 0.9 + 1.4e-3 * (np.arange(trim.CODES) - 32)
    write_change(tmp_path, "range", vref[32], vref[63], 60e-6, trim_bench.RANGE_STOP)
    with pytest.raises(trim_bench.TrimBenchError, match="not the"):
        trim_bench.settle_after_change(tmp_path, NETS, "range", vref)


def write_codes(folder, codes, vr1=0.068):
    write(folder / "codes.dat", {"trial_index": np.arange(len(codes)), "trial_code": codes,
                                 "trial_vref": 0.85 + 1.5e-3 * np.asarray(codes, float),
                                 "trial_vr1": np.full(len(codes), vr1)})


def test_code_sweep_read_in_code_order(tmp_path):
    write_codes(tmp_path, np.arange(trim.CODES))
    assert trim_bench.read_codes(tmp_path) == pytest.approx(0.85 + 1.5e-3 * np.arange(trim.CODES))


@pytest.mark.parametrize("codes, match", [(np.arange(trim.CODES)[::-1], "not 0 to 63"),
                                          (np.arange(trim.CODES - 1), "not 64")])
def test_code_sweep_out_of_order_or_short_fails(tmp_path, codes, match):
    write_codes(tmp_path, codes)
    with pytest.raises(trim_bench.TrimBenchError, match=match):
        trim_bench.read_codes(tmp_path)


def test_code_sweep_with_a_dead_core_fails(tmp_path):
    write_codes(tmp_path, np.arange(trim.CODES), vr1=0.0)
    with pytest.raises(trim_bench.TrimBenchError, match="not running"):
        trim_bench.read_codes(tmp_path)


def test_code_sweep_garbled_fails(tmp_path):
    (tmp_path / "codes.dat").write_text("trial_index trial_code trial_vref trial_vr1\n0 0 0.85 x\n")
    with pytest.raises(Exception, match="not numeric"):
        trim_bench.read_codes(tmp_path)
