import pytest

from nelda import spice

LOG = "\n".join(["Doing analysis at TEMP = -40.000000 and TNOM = 27.000000", "No. of Data Rows : 1",
                 "Reset re-loads circuit nelda blocks", "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000"])


def test_temperature_of_each_analysis():
    assert spice.analysis_temperatures(LOG) == [-40, -40]
    assert spice.check_temperatures(LOG, -40, 2, "run") == [-40, -40]


def test_analysis_after_a_reset_at_the_header_temperature():
    head, reset, tail = LOG.rpartition("TEMP = -40.000000")
    with pytest.raises(spice.SpiceError, match="ran at 27 C, not at -40 C"):
        spice.check_temperatures(head + "TEMP = 27.000000" + tail, -40, 2, "run")


def test_analysis_missing_or_extra():
    with pytest.raises(spice.SpiceError, match="temperature of 0 analyses"):
        spice.check_temperatures("No. of Data Rows : 1\n", 27, 1, "run")
    with pytest.raises(spice.SpiceError, match="temperature of 2 analyses, not 3"):
        spice.check_temperatures(LOG, -40, 3, "run")


def test_error_class_of_the_caller():
    class Failure(RuntimeError):
        pass

    with pytest.raises(Failure, match="block run"):
        spice.check_temperatures(LOG, 85, 2, "block run", Failure)
