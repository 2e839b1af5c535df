from nelda import crossings

ROW = {"name": "pm_buf", "figure": "stab_buf.pm_deg", "min": 60, "unit": "deg"}


def write_sample(folder, number, text, post=None):
    run = folder / f"ss_rc_low_temp_-40.0_vdd_1.62_sample_{number}"
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)
    if post is not None:
        (run / "post.log").write_text(post)


def test_figures_of_each_sample(tmp_path):
    write_sample(tmp_path, 1, "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\npm_hi               =  7.49e+01\n"
                              "pm_deg = 66.2273\n")
    write_sample(tmp_path, 2, "pm_deg = 62.5\n", post="settle_us = 12.5\n")
    write_sample(tmp_path, 3, "tc_ppm = failed\n")
    write_sample(tmp_path, 4, "pm_deg = 66.1\nError: no such vector pm_lo\n")
    (tmp_path / "ss_rc_low_temp_-40.0_vdd_1.62").mkdir()
    samples = crossings.sample_figures(tmp_path)
    assert samples == {1: {"pm_hi": 74.9, "pm_deg": 66.2273}, 2: {"pm_deg": 62.5, "settle_us": 12.5}, 3: {},
                       4: {}}


def test_worst_sample_by_its_margin():
    samples = {1: {"pm_deg": 66.2}, 2: {"pm_deg": 61.0}, 3: {"pm_deg": 70.4}}
    assert crossings.worst_sample(ROW, samples) == (2, 61.0)
    settle = {"name": "ramp_1us", "figure": "ramp.settle_1us_us", "max": 50}
    assert crossings.worst_sample(settle, {1: {"settle_1us_us": 32.6}, 2: {"settle_1us_us": 40.4}}) == (2, 40.4)
    window = {"name": "vref", "figure": "main.vref_mv", "min": 810, "max": 990}
    assert crossings.worst_sample(window, {1: {"vref_mv": 900}, 2: {"vref_mv": 980}, 3: {"vref_mv": 830}}) == (2, 980)


def test_sample_without_its_figure_is_worst():
    assert crossings.worst_sample(ROW, {1: {"pm_deg": 66.2}, 2: {}}) == (2, None)
    assert crossings.verdict(ROW, None) == "failed, no figure"


def test_interruptions_judged_by_the_interrupt_rows(monkeypatch):
    runs = {
        "interrupt_long": {("return_1us", "ss_cold toff=1m vdd=1.62"): 13.3, ("return_10us", "ss_cold toff=1m vdd=1.62"): 61.0,
                           ("vref", "ss_cold"): 900.0},
        "interrupt_cold": {("return_1us", "tt temp=-40.0 toff=20u vdd=1.62"): None},
    }
    monkeypatch.setattr(crossings, "run", lambda name, benches, corners, at, jobs: (["signoff"], 1.0, runs[name]))
    table, commands, total = crossings.interruptions(jobs=1)
    assert total == 2.0
    assert table[1:] == [
        ("ss_cold toff=1m vdd=1.62", "return_10us", "61 us", "at most 50 us", "missed"),
        ("ss_cold toff=1m vdd=1.62", "return_1us", "13.3 us", "at most 50 us", "met"),
        ("tt temp=-40.0 toff=20u vdd=1.62", "return_1us", "none", "at most 50 us", "failed, no figure"),
    ]


def test_interruption_run_without_figures_fails(monkeypatch):
    monkeypatch.setattr(crossings, "run", lambda name, benches, corners, at, jobs: (["signoff"], 1.0, {}))
    table, commands, total = crossings.interruptions(jobs=1)
    assert [line[-1] for line in table[1:]] == ["failed, no figure", "failed, no figure"]


def test_interruption_run_without_its_rows_fails(monkeypatch):
    figures = {("vref", "ss_cold"): 900.0}
    monkeypatch.setattr(crossings, "run", lambda name, benches, corners, at, jobs: (["signoff"], 1.0, figures))
    table, commands, total = crossings.interruptions(jobs=1)
    assert [line[-1] for line in table[1:]] == ["failed, no figure", "failed, no figure"]
