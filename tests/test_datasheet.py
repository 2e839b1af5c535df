import numpy as np
import pytest

from nelda import datasheet, measure


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def dac_run(path, sag):
    """VREF steady at 0.9 V, then sagging by sag (V) from 100 us, with a strobe every 50 ns."""
    time = np.concatenate((np.linspace(0, 99.9e-6, 1000), 100e-6 + np.arange(2000) * 1e-9))
    vref = np.where(time < 100.005e-6, 0.9, 0.9 - sag)
    strobe = np.where((time > 100.01e-6) & (np.round((time - 100e-6) * 1e9) % 50 > 40), 1.0, 0.0)
    return write(path, {"time": time, "vref": vref, "strobe": strobe})


# dac trace

def test_dac_trace_deviation_and_decisions(tmp_path):
    run = measure.read_table(str(dac_run(tmp_path / "dac.txt", 1e-3)))
    deviation, decisions, errors = datasheet.dac_trace(run)
    assert deviation[0] == pytest.approx(0, abs=1e-12)
    assert deviation[-1] == pytest.approx(-1e-3, rel=1e-9)
    assert decisions.size == 40
    assert np.all(decisions > 100e-6)
    assert errors == pytest.approx(np.full(decisions.size, -1e-3), rel=1e-9)


def test_dac_trace_without_strobe(tmp_path):
    time = np.linspace(0, 110e-6, 1101)
    path = write(tmp_path / "dac.txt", {"time": time, "vref": np.full(time.size, 0.9),
                                        "strobe": np.zeros(time.size)})
    with pytest.raises(datasheet.DatasheetError, match="never rises"):
        datasheet.dac_trace(measure.read_table(str(path)))


def test_worst_dac_corner(tmp_path):
    spec = tmp_path / "spec"
    dac_run(spec / "dac" / "tt" / "dac.txt", 1e-3)
    dac_run(spec / "dac" / "ss_cold" / "dac.txt", 0.5e-3)
    dac_run(spec / "dac" / "ff_hot" / "dac.txt", 2e-3)
    assert datasheet.worst_dac_corner(spec) == "ff_hot"


def test_worst_dac_corner_unreadable(tmp_path):
    spec = tmp_path / "spec"
    dac_run(spec / "dac" / "tt" / "dac.txt", 1e-3)
    assert datasheet.worst_dac_corner(spec) is None


# inputs

def test_supply_runs_sorted(tmp_path):
    for name in ["tt_vdd_1.98", "tt_vdd_1.62", "tt_temp_-40", "ss_cold_vdd_1.62"]:
        (tmp_path / "startup" / name).mkdir(parents=True)
    runs = datasheet.supply_runs(tmp_path, "startup", "tt")
    assert [vdd for vdd, _ in runs] == [1.62, 1.98]
    assert runs[0][1].name == "tt_vdd_1.62"


def test_supply_runs_missing(tmp_path):
    (tmp_path / "startup").mkdir()
    with pytest.raises(datasheet.DatasheetError, match="no run of bench startup at tt"):
        datasheet.supply_runs(tmp_path, "startup", "tt")


def test_read_csv(tmp_path):
    path = tmp_path / "model.csv"
    path.write_text("temp_c,vref_mv,vcore_mv\n-40,901.5,450.2\n85,903.0,451.0\n")
    columns = datasheet.read_csv(path, ["temp_c", "vref_mv"])
    assert list(columns) == ["temp_c", "vref_mv"]
    assert columns["vref_mv"] == pytest.approx([901.5, 903.0])


def test_read_csv_missing_column(tmp_path):
    path = tmp_path / "noise.csv"
    path.write_text("freq_hz,whole_v_rthz\n1,1e-6\n10,5e-7\n")
    with pytest.raises(datasheet.DatasheetError, match="no column estimate_v_rthz"):
        datasheet.read_csv(path, ["freq_hz", "whole_v_rthz", "estimate_v_rthz"])


def test_missing_file(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no file"):
        datasheet.table(tmp_path / "psrr.txt")


def test_run_without_spec_fails(tmp_path, capsys):
    assert datasheet.main(["--run", str(tmp_path), "--out", str(tmp_path / "plots")]) == 1
    assert "no spec folder" in capsys.readouterr().err


# pin spans

def test_low_spans():
    time = np.arange(0, 100.0)
    level = np.where((time < 10) | ((time >= 40) & (time < 60)) | (time >= 90), 0.0, 1.8)
    assert datasheet.low_spans(time, level) == [(40, 60), (90, 99)]


def test_low_spans_never_high():
    time = np.arange(0, 10.0)
    assert datasheet.low_spans(time, np.zeros(10)) == []
