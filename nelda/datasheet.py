"""Datasheet plots from the runs of a sign-off of signoff/nelda_ref.toml.

Run as ``python -m nelda.datasheet --run build/signoff/nelda_ref --out doc``.
"""

import argparse
import csv
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from nelda import measure

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
SUPPLY_STYLES = ["-", "--"]
RANGE_STYLES = {"0.9 V": "-", "0.6 V": "--"}

EXTRACTED = "extracted core"

# edges of the startup and dac benches
ENABLE_EDGE = 20e-6
DAC_REFERENCE = (90e-6, 100e-6)
DAC_START = 100e-6
DAC_SHOWN = 11e-6
STROBE_LEVEL = 0.5


class DatasheetError(Exception):
    pass


def table(path):
    if not Path(path).is_file():
        raise DatasheetError(f"no file {path}")
    try:
        return measure.read_table(str(path))
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None


def read_csv(path, columns):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no file {path}")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3:
        raise DatasheetError(f"{path} holds fewer than two rows of data")
    names = [name.strip() for name in rows[0]]
    missing = [name for name in columns if name not in names]
    if missing:
        raise DatasheetError(f"{path} has no column {', '.join(missing)} (it has {', '.join(names)})")
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:] if row])
    except ValueError:
        raise DatasheetError(f"{path} is not numeric") from None
    if data.shape[1] != len(names):
        raise DatasheetError(f"{path} has rows of the wrong length")
    return {name: data[:, names.index(name)] for name in columns}


def tree_label():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=Path(__file__).parents[1],
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "signoff run signoff/nelda_ref.toml"
    return f"signoff run signoff/nelda_ref.toml, {result.stdout.strip()}"


def figure():
    return plt.subplots(figsize=(5, 3.2), dpi=120)


def finish(fig, axes, path, label, source):
    axes.grid(True, which="both", linewidth=0.3, alpha=0.5)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    fig.text(0.01, 0.01, f"{label}\n{source}", fontsize=5.5, color="0.3")
    fig.savefig(path)
    plt.close(fig)


def legend(axes, **options):
    axes.legend(fontsize=6, frameon=False, **options)


# vref over temperature

def vref_temp(spec, path, label):
    curves = {}
    for corner in CORNERS:
        model_file = spec / "model" / corner / "model.csv"
        if model_file.is_file():
            model = read_csv(model_file, ["temp_c", "vref_mv"])
            circuit = read_csv(spec / "model" / corner / "transistors.csv", ["temp_c", "vref_mv"])
            curves[corner] = (model, circuit)
        else:
            sweep = table(spec / "tc" / corner / "tc.txt")
            curves[corner] = (None, {"temp_c": sweep.scale, "vref_mv": sweep.column("v(vref)") * 1e3})

    fig, axes = figure()
    for corner, (model, circuit) in curves.items():
        colour = COLOURS[corner]
        if model is None:
            axes.plot(circuit["temp_c"], circuit["vref_mv"], "o-", color=colour, markersize=3,
                      linewidth=0.8, label=f"{corner}, transistors")
        else:
            axes.plot(model["temp_c"], model["vref_mv"], "-", color=colour, linewidth=1,
                      label=f"{corner}, model")
            axes.plot(circuit["temp_c"], circuit["vref_mv"], "o", color=colour, markersize=3,
                      fillstyle="none", label=f"{corner}, transistors")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("VREF over temperature, 0.9 V range", fontsize=9)
    legend(axes, ncol=2)

    without = [corner for corner, (model, _) in curves.items() if model is None]
    if not without:
        source = f"model from schematic block runs, transistors on the {EXTRACTED}"
    elif len(without) == len(curves):
        source = f"{EXTRACTED}, bench tc only (no model run)"
    else:
        source = f"model from block runs, transistors on the {EXTRACTED}, bench tc only at {', '.join(without)}"
    finish(fig, axes, path, label, source)


# supply rejection

def psrr(spec, path, label):
    curves = []
    for corner in CORNERS:
        for range_name, file_name, column in (("0.9 V", "psrr.txt", "rej"),
                                              ("0.6 V", "psrr_lo.txt", "rej_lo")):
            sweep = table(spec / "psrr" / corner / file_name)
            curves.append((corner, range_name, sweep.scale, sweep.column(column)))

    fig, axes = figure()
    for corner, range_name, frequency, rejection in curves:
        axes.semilogx(frequency, rejection, RANGE_STYLES[range_name], color=COLOURS[corner],
                      linewidth=1, label=f"{corner}, {range_name}")
    axes.set_xlim(1, 100e6)
    axes.axhline(38, color="0.5", linewidth=0.6, linestyle=":")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Supply rejection at VREF", fontsize=9)
    legend(axes, ncol=2)
    finish(fig, axes, path, label, EXTRACTED)


# start-up from the enable edge

def supply_runs(spec, bench, corner):
    runs = []
    for folder in (spec / bench).glob(f"{corner}_vdd_*"):
        try:
            runs.append((float(folder.name.rsplit("_", 1)[1]), folder))
        except ValueError:
            continue
    if not runs:
        raise DatasheetError(f"no run of bench {bench} at {corner} in {spec / bench} (folders {corner}_vdd_V)")
    return sorted(runs)


def startup(spec, path, label):
    curves = []
    for corner in CORNERS:
        for number, (vdd, folder) in enumerate(supply_runs(spec, "startup", corner)):
            run = table(folder / "startup_en.txt")
            curves.append((corner, vdd, number, run.scale - ENABLE_EDGE, run.column("v(vref)")))

    fig, axes = figure()
    for corner, vdd, number, time, vref in curves:
        axes.plot(time * 1e6, vref * 1e3, SUPPLY_STYLES[number % 2], color=COLOURS[corner],
                  linewidth=1, label=f"{corner}, {vdd:g} V")
    axes.set_xlim(-5, 80)
    axes.set_xlabel("time from the enable edge (us)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("Start-up from the enable edge, 0.9 V range", fontsize=9)
    legend(axes, ncol=2, loc="lower right")
    finish(fig, axes, path, label, EXTRACTED)


# dac conversions

def dac_trace(run):
    """Deviation from the settled VREF, and the deviation at each bit decision (s, V)."""
    base = run.mean("vref", *DAC_REFERENCE)
    decisions = measure.rising_edges(run, "strobe", STROBE_LEVEL)
    if decisions.size == 0:
        raise DatasheetError(f"strobe never rises in {run.path}")
    deviation = run.column("vref") - base
    return deviation, decisions, np.interp(decisions, run.scale, deviation)


def worst_dac_corner(spec):
    """The corner other than tt with the largest error at a decision, or None if none is readable."""
    worst, largest = None, -1.0
    for corner in CORNERS[1:]:
        try:
            _, _, errors = dac_trace(table(spec / "dac" / corner / "dac.txt"))
        except DatasheetError:
            continue
        if np.max(np.abs(errors)) > largest:
            worst, largest = corner, np.max(np.abs(errors))
    return worst


def dac(spec, path, label):
    corners = ["tt"]
    worst = worst_dac_corner(spec)
    if worst is not None:
        corners.append(worst)

    fig, axes = figure()
    for corner in corners:
        run = table(spec / "dac" / corner / "dac.txt")
        deviation, decisions, errors = dac_trace(run)
        shown = (run.scale >= DAC_START - 2e-6) & (run.scale <= DAC_START + DAC_SHOWN)
        axes.plot((run.scale[shown] - DAC_START) * 1e6, deviation[shown] * 1e3, "-",
                  color=COLOURS[corner], linewidth=0.5, alpha=0.6, label=f"{corner}, VREF")
        axes.plot((decisions - DAC_START) * 1e6, errors * 1e3, ".", color=COLOURS[corner],
                  markersize=2, label=f"{corner}, at the decisions")
    axes.set_xlim(-1, DAC_SHOWN * 1e6)
    axes.set_xlabel("time from the first conversion (us)")
    axes.set_ylabel("VREF deviation (mV)")
    axes.set_title("VREF during the first SAR conversions, 0.9 V range", fontsize=9)
    legend(axes, ncol=2, loc="upper right")
    finish(fig, axes, path, label, EXTRACTED)


# output noise

def noise(spec, path, label):
    density = read_csv(spec / "noise" / "tt" / "noise.csv",
                       ["freq_hz", "whole_v_rthz", "estimate_v_rthz"])

    fig, axes = figure()
    axes.loglog(density["freq_hz"], density["whole_v_rthz"], "-", color=COLOURS["tt"],
                linewidth=1, label="tt, whole circuit, .noise estimate")
    axes.loglog(density["freq_hz"], density["estimate_v_rthz"], "--", color="tab:green",
                linewidth=1, label="tt, sum of block runs, .noise estimate")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (V/sqrt(Hz))")
    axes.set_title("Output noise density at VREF", fontsize=9)
    legend(axes)
    finish(fig, axes, path, label, f"whole on the {EXTRACTED}, estimate from schematics, ngspice .noise")


# range change and enable pulse

def low_spans(time, level):
    """Spans (s) where a pin is low after it first went high, judged at half its highest level."""
    high = level > level.max() / 2
    if not high.any():
        return []
    first = np.argmax(high)
    change = np.diff(high[first:].astype(int))
    falls = np.nonzero(change < 0)[0] + first + 1
    rises = list(np.nonzero(change > 0)[0] + first + 1)
    if len(rises) < len(falls):
        rises.append(len(time) - 1)
    return [(time[fall], time[rise]) for fall, rise in zip(falls, rises)]


def modes(spec, path, label):
    runs = {corner: table(spec / "modes" / corner / "modes.txt") for corner in CORNERS}
    pins = runs["tt"]

    fig, axes = figure()
    for column, name, colour, alpha in (("v(range)", "RANGE low", "tab:orange", 0.1),
                                        ("v(en)", "EN low", "0.5", 0.2)):
        for number, (start, stop) in enumerate(low_spans(pins.scale, pins.column(column))):
            axes.axvspan(start * 1e6, stop * 1e6, color=colour, alpha=alpha, linewidth=0,
                         label=name if number == 0 else None)
    for corner, run in runs.items():
        axes.plot(run.scale * 1e6, run.column("v(vref)") * 1e3, "-", color=COLOURS[corner],
                  linewidth=1, label=corner)
    axes.set_xlim(0, pins.scale[-1] * 1e6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("VREF through a range change and an enable pulse", fontsize=9)
    legend(axes, loc="center", bbox_to_anchor=(0.6, 0.45))
    finish(fig, axes, path, label, EXTRACTED)


PLOTS = {
    "vref_temp.png": vref_temp,
    "psrr.png": psrr,
    "startup.png": startup,
    "dac.png": dac,
    "noise.png": noise,
    "modes.png": modes,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nelda.datasheet")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/nelda_ref"),
                        help="output folder of the sign-off run")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--label", help="run named in each footnote (default: the configuration and git describe)")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), metavar="PLOT")
    arguments = parser.parse_args(argv)

    spec = arguments.run / "spec"
    if not spec.is_dir():
        print(f"datasheet: {arguments.run} holds no spec folder, so it is no sign-off run", file=sys.stderr)
        return 1
    label = arguments.label or tree_label()
    arguments.out.mkdir(parents=True, exist_ok=True)

    # draw what can be drawn, then fail on the rest
    failed = 0
    for name, draw in PLOTS.items():
        if arguments.only and name not in arguments.only:
            continue
        try:
            draw(spec, arguments.out / name, label)
        except DatasheetError as error:
            plt.close("all")
            print(f"datasheet: {name} not drawn: {error}", file=sys.stderr)
            failed += 1
        else:
            print(arguments.out / name)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
