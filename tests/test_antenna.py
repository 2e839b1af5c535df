import pytest

from nelda import antenna

HEAD = """Loading "script.tcl" from command line.
Reading "nelda_core".
Extracting nelda_core into nelda_core.ext:
nelda_core: 23 warnings
Reading extract file.
Building flattened netlist.
Running antenna checks.
Cell: nelda_core
"""
VIOLATION = """Antenna violation detected at plane metal3
Effective antenna ratio 3741.36 > limit 2720.56
Gate rect (14370 -34550) to (14400 -34466)
Antenna rect (13560 -36250) to (13640 -36218)
"""
FINISHED = "antennacheck finished.\n"


def test_clean_log():
    assert antenna.parse(HEAD + FINISHED) == []


def test_violation_with_ratio_and_limit():
    violations = antenna.parse(HEAD + VIOLATION + FINISHED)
    assert len(violations) == 1
    assert violations[0].plane == "metal3"
    assert violations[0].ratio == pytest.approx(3741.36)
    assert violations[0].limit == pytest.approx(2720.56)
    assert "ratio 3741.36 > limit 2720.56" in str(violations[0])
    assert "(14370 -34550)" in str(violations[0])


def test_violations_after_the_finish_line():
    # the violations come on stderr, after all of stdout
    violations = antenna.parse(HEAD + FINISHED + "Total of 23 warnings.\n" + VIOLATION)
    assert [item.plane for item in violations] == ["metal3"]


def test_two_violations():
    second = VIOLATION.replace("metal3", "metal1").replace("3741.36", "4200")
    assert [item.plane for item in antenna.parse(HEAD + VIOLATION + second + FINISHED)] == ["metal3", "metal1"]


@pytest.mark.parametrize("log, message", [
    (HEAD + VIOLATION, "never finished"),
    (HEAD.replace("Running antenna checks.\n", "") + FINISHED, "never started"),
    ("", "never started"),
    (HEAD + VIOLATION.replace("plane metal3", "plane") + FINISHED, "cannot read"),
    (HEAD + VIOLATION.replace("Effective antenna ratio 3741.36 > limit 2720.56\n", "") + FINISHED, "no ratio and limit"),
    (HEAD + VIOLATION.replace("3741.36 > limit", "3741.36 >= limit") + FINISHED, "no ratio and limit"),
    (HEAD + VIOLATION.replace("3741.36", "3.7e3x") + FINISHED, "cannot read the figures"),
    (HEAD + VIOLATION.replace("3741.36", "2000") + FINISHED, "under its limit"),
    (HEAD + "Effective antenna ratio 3741.36 > limit 2720.56\n" + FINISHED, "follows no violation"),
    (HEAD + "Gate rect (14370 -34550)\n" + FINISHED, "cannot read"),
    (HEAD.replace('Reading "nelda_core".', "Cell nelda_cor couldn't be read\nCreating new cell") + FINISHED,
     "did not check the drawn cell"),
])
def test_unreadable_log_fails(log, message):
    with pytest.raises(antenna.AntennaError, match=message):
        antenna.parse(log)


def test_script_reads_the_cell():
    text = antenna.script("nelda_core", "/tmp/nelda_core.gds")
    assert text.splitlines()[2:4] == ["gds read /tmp/nelda_core.gds", "load nelda_core"]
    assert text.splitlines()[-3:] == ["antennacheck debug", "antennacheck", "quit -noprompt"]


def test_missing_gds_fails(tmp_path, capsys):
    with pytest.raises(antenna.AntennaError, match="missing"):
        antenna.check("nelda_core", tmp_path / "nelda_core.gds", tmp_path)
    assert antenna.main(["--gds", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "no GDS" in capsys.readouterr().err
