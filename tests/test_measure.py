import math

import numpy as np
import pytest

from nelda import measure


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return str(path)


def figures(capsys, *argv):
    status = measure.main([str(word) for word in argv])
    out, err = capsys.readouterr()
    values = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return status, values, err


def fails(capsys, *argv):
    status, values, err = figures(capsys, *argv)
    assert status != 0
    assert values == {}
    assert err.startswith("measure: ")
    return err


# box temperature coefficient

def test_tc_linear(tmp_path, capsys):
    temperature = np.arange(-40.0, 86.0, 5.0)
    slope = 50e-6
    vref = 0.9 * (1 + slope * (temperature - 27))
    path = write(tmp_path / "tc.txt", {"temp-sweep": temperature, "v(vref)": vref})
    status, values, _ = figures(capsys, "tc", path, "--column", "v(vref)")
    mean = 0.9 * (1 + slope * (22.5 - 27))
    expected = 0.9 * slope * 125 / (mean * 125) * 1e6
    assert status == 0
    assert values["tc_ppm"] == pytest.approx(expected, rel=1e-6)
    assert values["tc_ppm"] == pytest.approx(50, rel=1e-3)


def test_tc_negative_slope_and_name(tmp_path, capsys):
    temperature = np.linspace(-40, 85, 26)
    vref = 0.45 * (1 - 120e-6 * (temperature - 22.5))
    path = write(tmp_path / "tc.txt", {"temp": temperature, "vcore": vref})
    status, values, _ = figures(capsys, "tc", path, "--column", "vcore", "--name", "core_tc")
    assert status == 0
    assert values == {"core_tc": pytest.approx(120, rel=1e-6)}


def test_tc_curvature_uses_extremes(tmp_path, capsys):
    temperature = np.linspace(-40, 85, 126)
    vref = 0.9 + 2e-7 * (temperature - 22.5) ** 2
    path = write(tmp_path / "tc.txt", {"temp": temperature, "v": vref})
    status, values, _ = figures(capsys, "tc", path, "--column", "v")
    spread = 2e-7 * 62.5 ** 2
    mean = 0.9 + 2e-7 * 62.5 ** 2 / 3
    assert status == 0
    assert values["tc_ppm"] == pytest.approx(spread / (mean * 125) * 1e6, rel=1e-3)


# settling time

def ramp_trace(final=0.9, tau=5e-6, start=10e-6, stop=160e-6, points=160001):
    time = np.linspace(0, stop, points)
    value = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, value


def settle_args(path, *extra):
    return ("settle", path, "--column", "v(vref)", "--name", "settle_us", "--start", "0",
            "--final-time", "150e-6", "--range", "0.81", "0.99", *extra)


def test_settle_exponential(tmp_path, capsys):
    time, value = ramp_trace()
    path = write(tmp_path / "ramp.txt", {"time": time, "v(vref)": value})
    status, values, _ = figures(capsys, *settle_args(path))
    assert status == 0
    assert values["settle_us"] == pytest.approx(10 + 5 * math.log(100), rel=2e-3)


def test_settle_from_later_start(tmp_path, capsys):
    time, value = ramp_trace()
    path = write(tmp_path / "ramp.txt", {"time": time, "v(vref)": value})
    argv = list(settle_args(path))
    argv[argv.index("--start") + 1] = "10e-6"
    status, values, _ = figures(capsys, *argv)
    assert status == 0
    assert values["settle_us"] == pytest.approx(5 * math.log(100), rel=2e-3)


def test_settle_from_above(tmp_path, capsys):
    time = np.linspace(0, 160e-6, 160001)
    value = 0.9 * (1 + 0.5 * np.exp(-time / 4e-6))
    path = write(tmp_path / "ramp.txt", {"time": time, "v(vref)": value})
    status, values, _ = figures(capsys, *settle_args(path))
    assert status == 0
    assert values["settle_us"] == pytest.approx(4 * math.log(50), rel=2e-3)


def test_settle_takes_last_exit_either_order(tmp_path, capsys):
    time = np.linspace(0, 160e-6, 160001)
    base = np.full_like(time, 0.9)
    big = 0.1 * np.exp(-(((time - 20e-6) / 1e-6) ** 2))
    small = -0.02 * np.exp(-(((time - 40e-6) / 1e-6) ** 2))
    late = {}
    for label, trace in (("big first", base + big + small), ("small first", base - big * 0.2 - small * 5)):
        path = write(tmp_path / "ramp.txt", {"time": time, "v(vref)": trace})
        status, values, _ = figures(capsys, *settle_args(path))
        assert status == 0, label
        late[label] = values["settle_us"]
    # each leaves the band last near 40 us, whichever excursion is larger
    for value in late.values():
        assert 40 < value < 42


def test_settle_two_columns(tmp_path, capsys):
    time, fast = ramp_trace(tau=2e-6, start=0.0)
    _, slow = ramp_trace(tau=6e-6, start=0.0)
    path = write(tmp_path / "ramp.txt", {"time": time, "a": fast, "b": slow})
    status, values, _ = figures(capsys, "settle", path, "--column", "a", "--name", "fast_us",
                                "--column", "b", "--name", "slow_us", "--start", "0",
                                "--final-time", "150e-6", "--range", "0.81", "0.99")
    assert status == 0
    assert values["fast_us"] == pytest.approx(2 * math.log(100), rel=2e-3)
    assert values["slow_us"] == pytest.approx(6 * math.log(100), rel=2e-3)


def test_settle_already_in_band_gives_zero(tmp_path, capsys):
    time = np.linspace(0, 160e-6, 1601)
    value = 0.9 + 0.003 * np.sin(time / 7e-6) * np.exp(-time / 10e-6)
    path = write(tmp_path / "ramp.txt", {"time": time, "v(vref)": value})
    status, values, _ = figures(capsys, *settle_args(path))
    assert status == 0
    assert values["settle_us"] == 0


def test_settle_flat_zero_fails(tmp_path, capsys):
    time = np.linspace(0, 160e-6, 1601)
    path = write(tmp_path / "ramp.txt", {"time": time, "v(vref)": np.zeros_like(time)})
    assert "outside" in fails(capsys, *settle_args(path))


def test_settle_to_wrong_value_fails(tmp_path, capsys):
    time, value = ramp_trace(final=1.9)
    path = write(tmp_path / "ramp.txt", {"time": time, "v(vref)": value})
    assert "outside" in fails(capsys, *settle_args(path))


def test_settle_still_moving_fails(tmp_path, capsys):
    time, value = ramp_trace(tau=30e-6)
    path = write(tmp_path / "ramp.txt", {"time": time, "v(vref)": value})
    assert "still moves" in fails(capsys, *settle_args(path))


def test_settle_final_after_data_fails(tmp_path, capsys):
    time, value = ramp_trace(stop=100e-6, points=10001)
    path = write(tmp_path / "ramp.txt", {"time": time, "v(vref)": value})
    assert "outside the data" in fails(capsys, *settle_args(path))


def test_settle_name_count_must_match(tmp_path, capsys):
    time, value = ramp_trace()
    path = write(tmp_path / "ramp.txt", {"time": time, "v(vref)": value})
    fails(capsys, "settle", path, "--column", "v(vref)", "--start", "0", "--final-time", "150e-6",
          "--range", "0.81", "0.99")



def code_step(rise, tau=20e-6):
    """A 1.5 mV step from 0.9 V with a 20 us time constant, up or down, from 5 us."""
    time = np.linspace(0, 200e-6, 20001)
    value = 0.9 + np.where(time < 5e-6, 0.0, rise * (1 - np.exp(-(time - 5e-6) / tau)))
    return time, value


def band_args(path, band="0.5", still="0.05"):
    return ("settle", path, "--column", "v(vref)", "--name", "settle_step_us", "--start", "5e-6",
            "--final-time", "200e-6", "--range", "0.89", "0.91", "--band-mv", band, "--still-mv", still)


@pytest.mark.parametrize("rise", [1.5e-3, -1.5e-3])
def test_settle_band_in_millivolts(tmp_path, capsys, rise):
    path = write(tmp_path / "step.txt", dict(zip(("time", "v(vref)"), code_step(rise))))
    status, values, _ = figures(capsys, *band_args(path))
    assert status == 0
    assert values["settle_step_us"] == pytest.approx(20 * math.log(1.5 / 0.5), rel=2e-3)


def test_settle_band_in_millivolts_is_not_a_share(tmp_path, capsys):
    # as a share of 0.9 V a band of 0.5 would hold the whole step, and 1 mV halves the time
    path = write(tmp_path / "step.txt", dict(zip(("time", "v(vref)"), code_step(1.5e-3))))
    status, values, _ = figures(capsys, *band_args(path, band="1"))
    assert status == 0
    assert values["settle_step_us"] == pytest.approx(20 * math.log(1.5), rel=2e-3)


def test_settle_band_in_millivolts_still_moving_fails(tmp_path, capsys):
    path = write(tmp_path / "step.txt", dict(zip(("time", "v(vref)"), code_step(1.5e-3, tau=60e-6))))
    assert "still moves" in fails(capsys, *band_args(path, still="0.01"))


def test_settle_band_in_millivolts_alone_fails(tmp_path, capsys):
    path = write(tmp_path / "step.txt", dict(zip(("time", "v(vref)"), code_step(1.5e-3))))
    argv = list(band_args(path))
    del argv[-2:]
    assert "go together" in fails(capsys, *argv)



def step_table(rise, tau=20e-6):
    time, value = code_step(rise, tau)
    return measure.Table(["time", "v(vref)"], np.column_stack([time, value]), "step")


@pytest.mark.parametrize("rise", [1.5e-3, -1.5e-3])
def test_settle_to_a_given_final_value(rise):
    # the run stops 0.1 mV short of the final value, which a final read at its end would hide
    table = step_table(rise, tau=70e-6)
    final = 0.9 + rise
    time = measure.settling_time(table, "v(vref)", 5e-6, 200e-6, 0.5e-3, (0.89, 0.91), 0.2e-3, 20e-6,
                                 absolute=True, final=final)
    assert time == pytest.approx(70e-6 * math.log(1.5 / 0.5), rel=2e-3)
    short = measure.settling_time(table, "v(vref)", 5e-6, 200e-6, 0.5e-3, (0.89, 0.91), 0.2e-3, 20e-6,
                                  absolute=True)
    assert short < time - 10e-6


def test_settle_given_final_value_not_reached_fails():
    table = step_table(1.5e-3)
    with pytest.raises(measure.MeasureError, match="outside the band"):
        measure.settling_time(table, "v(vref)", 5e-6, 200e-6, 0.5e-3, (0.89, 0.91), 0.2e-3, 20e-6,
                              absolute=True, final=0.9 + 2.5e-3)


def test_settle_given_final_value_out_of_range_fails():
    table = step_table(1.5e-3)
    with pytest.raises(measure.MeasureError, match="outside 0.89 to 0.91"):
        measure.settling_time(table, "v(vref)", 5e-6, 200e-6, 0.5e-3, (0.89, 0.91), 0.2e-3, 20e-6,
                              absolute=True, final=0.0)


# peak deviation and peak-to-peak

def square(time, start, period, amplitude):
    phase = ((time - start) / period) % 1
    return np.where(time < start, 0.0, np.where(phase < 0.5, amplitude, -amplitude))


def ripple_trace(first, second):
    time = np.linspace(0, 10e-6, 100001)
    vdd = 1.8 + square(time, 5e-6, 100e-9, 0.025)
    vref = np.full_like(time, 0.9)
    vref += first * np.exp(-(((time - 6e-6) / 20e-9) ** 2))
    vref += second * np.exp(-(((time - 8e-6) / 20e-9) ** 2))
    return time, vdd, vref


def peak_args(path, *extra):
    return ("peak", path, "--column", "v(vref)", "--name", "ripple_mv", "--reference", "2e-6", "5e-6",
            "--window", "5e-6", "9e-6", "--pp-column", "v(vdd)", "--pp-name", "vdd_pp_mv", *extra)


@pytest.mark.parametrize("first, second", [(3e-3, -5e-3), (-5e-3, 3e-3), (5e-3, -3e-3), (-3e-3, 5e-3)])
def test_peak_largest_either_order_and_sign(tmp_path, capsys, first, second):
    time, vdd, vref = ripple_trace(first, second)
    path = write(tmp_path / "ripple.txt", {"time": time, "v(vdd)": vdd, "v(vref)": vref})
    status, values, _ = figures(capsys, *peak_args(path))
    assert status == 0
    assert values["ripple_mv"] == pytest.approx(5, rel=1e-3)
    assert values["vdd_pp_mv"] == pytest.approx(50, rel=1e-6)


def test_peak_measures_from_reference_mean(tmp_path, capsys):
    time, vdd, vref = ripple_trace(0.0, 0.0)
    vref = vref + np.where(time > 5e-6, 2e-3, 0.0)
    path = write(tmp_path / "ripple.txt", {"time": time, "v(vdd)": vdd, "v(vref)": vref})
    status, values, _ = figures(capsys, *peak_args(path))
    assert status == 0
    assert values["ripple_mv"] == pytest.approx(2, rel=1e-3)


def test_peak_drifting_mean_fails(tmp_path, capsys):
    time, vdd, vref = ripple_trace(0.0, 0.0)
    vref = vref - np.where(time > 5e-6, 5e-3 * (1 - np.exp(-(time - 5e-6) / 3e-6)), 0.0)
    path = write(tmp_path / "ripple.txt", {"time": time, "v(vdd)": vdd, "v(vref)": vref})
    assert "not steady" in fails(capsys, *peak_args(path, "--steady", "0.01", "--period", "100e-9"))


def test_peak_steady_mean_passes(tmp_path, capsys):
    time, vdd, vref = ripple_trace(3e-3, 0.0)
    vref = vref + 1e-3 * square(time, 5e-6, 100e-9, 1.0)
    path = write(tmp_path / "ripple.txt", {"time": time, "v(vdd)": vdd, "v(vref)": vref})
    status, values, _ = figures(capsys, *peak_args(path, "--steady", "0.01", "--period", "100e-9"))
    assert status == 0
    assert values["ripple_mv"] == pytest.approx(4, rel=1e-3)


def test_peak_dead_part_fails(tmp_path, capsys):
    time, vdd, vref = ripple_trace(3e-3, 0.0)
    path = write(tmp_path / "ripple.txt", {"time": time, "v(vdd)": vdd, "v(vref)": vref * 0})
    assert "outside" in fails(capsys, *peak_args(path, "--range", "0.81", "0.99"))
    path = write(tmp_path / "ripple.txt", {"time": time, "v(vdd)": vdd, "v(vref)": vref})
    status, values, _ = figures(capsys, *peak_args(path, "--range", "0.81", "0.99"))
    assert status == 0
    assert values["ripple_mv"] == pytest.approx(3, rel=1e-3)


def test_peak_window_outside_data_fails(tmp_path, capsys):
    time, vdd, vref = ripple_trace(0.0, 0.0)
    path = write(tmp_path / "ripple.txt", {"time": time, "v(vdd)": vdd, "v(vref)": vref})
    argv = list(peak_args(path))
    argv[argv.index("--window") + 2] = "12e-6"
    assert "outside the data" in fails(capsys, *argv)


# DAC decisions

BIT = 50e-9
CONVERSION = 11 * BIT
START = 10e-6


def dac_trace(errors, conversions=8, plate_offset=0.0, strobe_delay=0.0):
    """VREF takes errors[k] (V) at the k-th decision of every conversion; the plate is high for five."""
    step = 0.5e-9
    time = np.arange(0, START + conversions * CONVERSION + 200e-9, step)
    vref = np.full_like(time, 0.9)
    strobe = np.zeros_like(time)
    state = np.zeros_like(time)
    for conversion in range(conversions):
        origin = START + conversion * CONVERSION
        for bit in range(10):
            edge = origin + (bit + 2) * BIT - 2e-9 + strobe_delay
            strobe[(time >= edge) & (time < edge + 20e-9)] = 1.0
            hold = (time >= origin + (bit + 1) * BIT) & (time < origin + (bit + 2) * BIT)
            vref[hold] = 0.9 + errors[bit]
        state[(time >= origin + BIT) & (time < origin + 6 * BIT)] = 1.0
    plate = np.where(state > 0.5, vref, 0.0) + plate_offset
    return time, vref, strobe, state, plate


def decision_args(path, *extra):
    return ("decisions", path, "--column", "v(vref)", "--strobe", "strobe", "--reference", "5e-6", "9e-6",
            "--plate", "bot1", "sel1", "--repeat", "1", "--steady", "0.05", *extra)


@pytest.mark.parametrize("errors, expected", [
    ([0.4e-3, -1.5e-3, 0.2e-3, 0, 0, 0, 0, 0, 0, 0.1e-3], 1.5),
    ([0.1e-3, 0, 0, 0, 0, 0, 0, 0.2e-3, -0.4e-3, 1.5e-3], 1.5),
    ([-0.3e-3, 1.2e-3, 0, 0, 0, 0, 0, 0, -0.8e-3, 0], 1.2),
    ([0, -0.8e-3, 0, 0, 0, 0, 0, 0, 1.2e-3, -0.3e-3], 1.2),
    ([0, 0.8e-3, 0, 0, 0, 0, 0, 0, -1.2e-3, 0.3e-3], 1.2),
])
def test_decisions_largest_either_order_and_sign(tmp_path, capsys, errors, expected):
    time, vref, strobe, state, plate = dac_trace(errors)
    path = write(tmp_path / "dac.txt", {"time": time, "v(vref)": vref, "strobe": strobe,
                                        "sel1": state, "bot1": plate})
    status, values, _ = figures(capsys, *decision_args(path))
    assert status == 0
    assert values["dac_err_mv"] == pytest.approx(expected, rel=1e-6)


def test_decisions_sample_at_the_rising_edge(tmp_path, capsys):
    # vref is off by 3 mV only in the first half of each bit cycle, long before the decision
    time, vref, strobe, state, plate = dac_trace([0] * 10)
    phase = ((time - START) % BIT) / BIT
    vref = vref + np.where((time > START) & (phase < 0.5), 3e-3, 0.0)
    plate = np.where(state > 0.5, vref, 0.0)
    path = write(tmp_path / "dac.txt", {"time": time, "v(vref)": vref, "strobe": strobe,
                                        "sel1": state, "bot1": plate})
    status, values, _ = figures(capsys, *decision_args(path))
    assert status == 0
    assert values["dac_err_mv"] == pytest.approx(0, abs=1e-6)


def test_decisions_unsettled_plate_fails(tmp_path, capsys):
    time, vref, strobe, state, plate = dac_trace([0] * 10, plate_offset=-2e-3)
    path = write(tmp_path / "dac.txt", {"time": time, "v(vref)": vref, "strobe": strobe,
                                        "sel1": state, "bot1": plate})
    err = fails(capsys, *decision_args(path))
    assert "plate bot1" in err and "at 10.098" in err


def test_decisions_low_plate_must_sit_at_zero(tmp_path, capsys):
    time, vref, strobe, state, plate = dac_trace([0] * 10)
    plate = np.where(state > 0.5, vref, 1.5e-3)
    path = write(tmp_path / "dac.txt", {"time": time, "v(vref)": vref, "strobe": strobe,
                                        "sel1": state, "bot1": plate})
    assert "plate bot1" in fails(capsys, *decision_args(path))


def test_decisions_unsteady_run_fails(tmp_path, capsys):
    time, vref, strobe, state, plate = dac_trace([0] * 10)
    sag = np.where(time > START, -3e-3 * (1 - np.exp(-(time - START) / 3e-6)), 0.0)
    vref = vref + sag
    plate = np.where(state > 0.5, vref, 0.0)
    path = write(tmp_path / "dac.txt", {"time": time, "v(vref)": vref, "strobe": strobe,
                                        "sel1": state, "bot1": plate})
    assert "too short" in fails(capsys, *decision_args(path))


def test_decisions_compare_one_code_period_back(tmp_path, capsys):
    # two alternating codes with unequal errors are steady only when compared a period apart
    errors = [[0.6e-3] * 10, [-0.2e-3] * 10]
    time, vref, strobe, state, plate = dac_trace([0] * 10)
    for conversion in range(8):
        origin = START + conversion * CONVERSION
        span = (time >= origin + BIT) & (time < origin + CONVERSION)
        vref[span] = 0.9 + errors[conversion % 2][0]
    plate = np.where(state > 0.5, vref, 0.0)
    path = write(tmp_path / "dac.txt", {"time": time, "v(vref)": vref, "strobe": strobe,
                                        "sel1": state, "bot1": plate})
    assert "too short" in fails(capsys, *decision_args(path))
    argv = list(decision_args(path))
    argv[argv.index("--repeat") + 1] = "2"
    status, values, _ = figures(capsys, *argv)
    assert status == 0
    assert values["dac_err_mv"] == pytest.approx(0.6, rel=1e-6)


def test_decisions_dead_part_fails(tmp_path, capsys):
    time, vref, strobe, state, plate = dac_trace([0] * 10)
    path = write(tmp_path / "dac.txt", {"time": time, "v(vref)": vref * 0, "strobe": strobe,
                                        "sel1": state, "bot1": plate * 0})
    argv = decision_args(path, "--range", "0.81", "0.99")
    assert "outside" in fails(capsys, *argv)


def test_decisions_strobe_in_reference_fails(tmp_path, capsys):
    time, vref, strobe, state, plate = dac_trace([0] * 10)
    strobe[(time > 6e-6) & (time < 6.01e-6)] = 1.0
    path = write(tmp_path / "dac.txt", {"time": time, "v(vref)": vref, "strobe": strobe,
                                        "sel1": state, "bot1": plate})
    assert "reference window" in fails(capsys, *decision_args(path))


def test_decisions_partial_conversion_fails(tmp_path, capsys):
    time, vref, strobe, state, plate = dac_trace([0] * 10)
    keep = time < START + 7.5 * CONVERSION
    path = write(tmp_path / "dac.txt", {"time": time[keep], "v(vref)": vref[keep], "strobe": strobe[keep],
                                        "sel1": state[keep], "bot1": plate[keep]})
    assert "whole conversions" in fails(capsys, *decision_args(path))


# broken inputs

def test_missing_file_fails(tmp_path, capsys):
    fails(capsys, "tc", tmp_path / "absent.txt", "--column", "v")


def test_missing_column_fails(tmp_path, capsys):
    path = write(tmp_path / "tc.txt", {"temp": np.linspace(-40, 85, 6), "v": np.full(6, 0.9)})
    assert "no column" in fails(capsys, "tc", path, "--column", "v(vref)")


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "empty.txt"
    path.write_text("")
    assert "empty" in fails(capsys, "tc", path, "--column", "v")


def test_header_only_fails(tmp_path, capsys):
    path = tmp_path / "header.txt"
    path.write_text(" time v(vref)\n")
    fails(capsys, "tc", path, "--column", "v(vref)")


def test_nameless_file_fails(tmp_path, capsys):
    path = tmp_path / "nameless.txt"
    path.write_text("0 0.9\n1 0.9\n2 0.9\n")
    assert "wr_vecnames" in fails(capsys, "tc", path, "--column", "v")


@pytest.mark.parametrize("body", [
    b"temp v\n-40 0.9\n27 0.9 0.1\n85 0.9\n",
    b"temp v\n-40 0.9\n27 zero\n85 0.9\n",
    b"temp v\n-40 0.9\n27 nan\n85 0.9\n",
    b"temp v\n-40 0.9\n85 0.9\n27 0.9\n",
    b"\x00\x01\xff\xfe\n\x80\x81\n",
])
def test_garbled_file_fails(tmp_path, capsys, body):
    path = tmp_path / "garbled.txt"
    path.write_bytes(body)
    fails(capsys, "tc", path, "--column", "v")


def test_file_from_environment(tmp_path, capsys, monkeypatch):
    temperature = np.linspace(-40, 85, 6)
    write(tmp_path / "tc.txt", {"temp": temperature, "v": 0.9 * (1 + 1e-4 * (temperature - 22.5))})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status, values, _ = figures(capsys, "tc", "$SIGNOFF_DIR/tc.txt", "--column", "v")
    assert status == 0
    assert values["tc_ppm"] == pytest.approx(100, rel=1e-6)


# settling to an absolute band, as for the ten-bit ready time

def ready_args(path, *extra):
    return ("settle", path, "--column", "v(vref)", "--name", "ready_us", "--start", "20e-6",
            "--final-time", "330e-6", "--band-mv", "0.22", "--still-mv", "0.02", "--range", "0.81", "0.99",
            *extra)


def test_ready_exponential_absolute_band(tmp_path, capsys):
    time = np.linspace(0, 330e-6, 33001)
    vref = np.where(time < 20e-6, 0.0, 0.9 - 0.1 * np.exp(-(time - 20e-6) / 10e-6))
    path = write(tmp_path / "ready.txt", {"time": time, "v(vref)": vref})
    status, values, _ = figures(capsys, *ready_args(path))
    assert status == 0
    # the relative band of the 1 % settle would give 10 us times ln(0.1 / 9 mV), far shorter
    assert values["ready_us"] == pytest.approx(10 * math.log(0.1 / 0.22e-3), rel=2e-3)


def test_ready_fails_while_creeping(tmp_path, capsys):
    time = np.linspace(0, 330e-6, 33001)
    vref = 0.9 + 1.5 * time
    path = write(tmp_path / "ready.txt", {"time": time, "v(vref)": vref})
    assert "still moves" in fails(capsys, *ready_args(path))


def test_ready_needs_both_absolute_limits(tmp_path, capsys):
    time = np.linspace(0, 330e-6, 3301)
    path = write(tmp_path / "ready.txt", {"time": time, "v(vref)": np.full_like(time, 0.9)})
    argv = [word for word in ready_args(path)]
    cut = argv.index("--still-mv")
    del argv[cut:cut + 2]
    assert "go together" in fails(capsys, *argv)


def test_ready_worst_of_two_in_both_orders(tmp_path, capsys):
    time = np.linspace(0, 330e-6, 33001)
    fast = np.where(time < 20e-6, 0.0, 0.9 - 0.1 * np.exp(-(time - 20e-6) / 5e-6))
    slow = np.where(time < 20e-6, 0.0, 0.9 - 0.1 * np.exp(-(time - 20e-6) / 8e-6))
    for first, second in ((fast, slow), (slow, fast)):
        path = write(tmp_path / "ready.txt", {"time": time, "a": first, "b": second})
        status, values, _ = figures(capsys, "settle", path, "--column", "a", "--name", "a_us", "--column", "b",
                                    "--name", "b_us", "--start", "20e-6", "--final-time", "330e-6",
                                    "--band-mv", "0.22", "--still-mv", "0.02", "--range", "0.81", "0.99",
                                    "--worst", "worst_us")
        assert status == 0
        assert values["worst_us"] == pytest.approx(8 * math.log(0.1 / 0.22e-3), rel=2e-3)
        assert values["worst_us"] == max(values["a_us"], values["b_us"])


# release of the filter bypass

def release_trace(step, edge=50e-6, falls=1):
    time = np.linspace(0, 100e-6, 100001)
    switch = np.full_like(time, 1.8)
    for k in range(falls):
        switch[(time >= edge + 10e-6 * k) & (time < edge + 10e-6 * k + 5e-6 * (k + 1 < falls))] = 0.0
    switch[time >= edge + 10e-6 * (falls - 1)] = 0.0
    vref = np.where(time < edge, 0.9, 0.9 + step)
    return {"time": time, "vref": vref, "byp": switch}


def test_release_time_and_step(tmp_path, capsys):
    path = write(tmp_path / "release.txt", release_trace(-0.3e-3))
    status, values, _ = figures(capsys, "release", path, "--column", "vref", "--switch", "byp",
                                "--start", "20e-6")
    assert status == 0
    assert values["release_us"] == pytest.approx(30, abs=2e-3)
    assert values["release_step_mv"] == pytest.approx(0.3, rel=1e-3)


def test_release_step_either_sign(tmp_path, capsys):
    for step in (0.05e-3, -0.05e-3):
        path = write(tmp_path / "release.txt", release_trace(step))
        status, values, _ = figures(capsys, "release", path, "--column", "vref", "--switch", "byp",
                                    "--start", "20e-6")
        assert status == 0
        assert values["release_step_mv"] == pytest.approx(0.05, rel=1e-3)


def test_release_never_falls(tmp_path, capsys):
    columns = release_trace(0.0)
    columns["byp"] = np.full_like(columns["time"], 1.8)
    path = write(tmp_path / "release.txt", columns)
    assert "never falls" in fails(capsys, "release", path, "--column", "vref", "--switch", "byp", "--start", "20e-6")


def test_release_that_fires_twice_fails(tmp_path, capsys):
    path = write(tmp_path / "release.txt", release_trace(0.0, edge=40e-6, falls=2))
    assert "falls 2 times" in fails(capsys, "release", path, "--column", "vref", "--switch", "byp",
                                    "--start", "20e-6")
