import re
import sys
from pathlib import Path

import numpy as np

from nelda import spice
from nelda.model import (ModelError, block_body, check_running, command_setup, deck, force_input,
                         set_temperature, single, whole_body, whole_name, write_csv)

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# sweep of every noise and ac run
SWEEP = "dec 20 0.1 10meg"
BANDS = {"0p1_10": (0.1, 10.0), "10_1m": (10.0, 1e6)}
SPOTS = {"10hz": 10.0, "1khz": 1e3, "100khz": 1e5}
SHARE_BAND = "10_1m"

# a poly resistor whose density is off 4kTR by more than this is taken as silent
RATIO_LOW, RATIO_HIGH = 0.5, 2.0
RESISTOR_SPOT = 1e3
RESISTOR_BIAS = 2e-6

# one unit of R2 and R3, one unit of R1
RESISTORS = {
    "high": "xhigh high 0 0 sky130_fd_pr__res_high_po_1p41 l=32.15",
    "generic": "xgeneric generic 0 sky130_fd_pr__res_generic_po w=2 l=195",
}

# groups of the block runs by block and instance name, None taking the rest of the block
# The trim string and tree, their inverters and the filter of nelda_sum (series resistor units, capacitors and
# bypass switches) form one group from the tap to VCORE, so that mirrors and r3 keep only the mirror outputs
# and R3's eight units and the one across the string.
GROUPS = [
    ("ptat_gen", "xptat", r"xm1|xm2[a-z]|xr1_\d+"),
    ("ptat_bias", "xptat", None),
    ("ctat", "xctat", None),
    ("mirrors", "xsum", r"xm1[01].*"),
    ("r3", "xsum", r"xr3_\d+"),
    ("filter", "xsum", r"xrf_\d+|xcf.*|xmbyp.*|xrt_\d+|xt\d_\d+|xtb\d[pn]"),
    ("buffer", "xamp", None),
    ("buffer", "xdiv", None),
    ("buffer", "xdecap", None),
]
GROUP_NAMES = ["ptat_gen", "ptat_bias", "ctat", "mirrors", "r3", "filter", "buffer", "bench"]
WHOLE_GROUPS = {"xcore": "core", "xamp": "buffer", "xdiv": "buffer", "xdecap": "buffer"}

CONTROL_NOISE = ["set sqrnoise", "set filetype=ascii"]

# analyses of each run, each of which must run at the corner's temperature
ANALYSES = {"resistors": 1 + len(RESISTORS), "whole": 2, "blocks": 5}

NOTE = ("note: noise figures are estimates from ngspice .noise (its devices are silent in transient and "
        "it has no periodic noise analysis)")


class NoiseError(RuntimeError):
    pass


# spectra

def check_spectrum(freq, density):
    freq = np.asarray(freq, float)
    density = np.asarray(density, float)
    if freq.ndim != 1 or freq.shape != density.shape or len(freq) < 2:
        raise NoiseError("a spectrum needs matching frequency and density columns of two points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise NoiseError("a spectrum holds a value that is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise NoiseError("spectrum frequencies must be positive and rising")
    if np.any(density < 0):
        raise NoiseError("a noise density is negative")
    return freq, density


def interpolate(freq, density, points):
    """Density at the given frequencies, a power law between neighbouring points."""
    freq, density = check_spectrum(freq, density)
    points = np.atleast_1d(np.asarray(points, float))
    if np.any(points < freq[0] * (1 - 1e-9)) or np.any(points > freq[-1] * (1 + 1e-9)):
        raise NoiseError(f"a frequency in {points} lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    points = np.clip(points, freq[0], freq[-1])

    upper = np.clip(np.searchsorted(freq, points), 1, len(freq) - 1)
    lower = upper - 1
    f1, f2 = freq[lower], freq[upper]
    s1, s2 = density[lower], density[upper]
    position = np.log(points / f1) / np.log(f2 / f1)
    positive = (s1 > 0) & (s2 > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        logarithmic = s1 * (s2 / s1) ** position
    return np.where(positive, logarithmic, s1 + (s2 - s1) * position)


def integrate(freq, density, low, high):
    """Integral of a density (V^2/Hz) from low to high, exact for a power law between points."""
    freq, density = check_spectrum(freq, density)
    if not low < high:
        raise NoiseError(f"the band {low:g} to {high:g} Hz is empty or its limits are swapped")

    inside = (freq > low) & (freq < high)
    points = np.concatenate(([low], freq[inside], [high]))
    ends = interpolate(freq, density, [low, high])
    values = np.concatenate((ends[:1], density[inside], ends[1:]))

    f1, f2 = points[:-1], points[1:]
    s1, s2 = values[:-1], values[1:]
    span = np.log(f2 / f1)
    positive = (s1 > 0) & (s2 > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.where(positive, np.log(s2 / s1) / span, 0.0)

        # s1 (f/f1)^slope integrates to s1 f1 ((f2/f1)^(slope+1) - 1) / (slope+1), or s1 f1 ln(f2/f1) for 1/f
        exponent = (slope + 1) * span
        factor = np.where(np.abs(exponent) < 1e-12, span, np.expm1(exponent) / (slope + 1))
    power_law = s1 * f1 * factor
    trapezoid = (s1 + s2) / 2 * (f2 - f1)
    return float(np.sum(np.where(positive, power_law, trapezoid)))


def rms(freq, density, band):
    return np.sqrt(integrate(freq, density, *band))


# ngspice output

def read_raw(path, plot="Noise Spectral Density Curves"):
    """Vectors of an ASCII rawfile with one real plot, by name."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no rawfile {path}")
    lines = path.read_text().splitlines()
    fields = {}
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            start = index + 1
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    else:
        raise NoiseError(f"{path} has no variable list")

    try:
        count = int(fields["No. Variables"])
        length = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path} does not give its variable and point counts") from None
    if not fields.get("Plotname", "").startswith(plot):
        raise NoiseError(f"{path} holds the plot {fields.get('Plotname')!r}, not {plot!r}")
    if fields.get("Flags", "").split() != ["real"]:
        raise NoiseError(f"{path} is not a real plot (flags {fields.get('Flags')!r})")

    names = []
    for number, line in enumerate(lines[start:start + count]):
        words = line.split()
        if len(words) < 3 or words[0] != str(number):
            raise NoiseError(f"{path}: variable {number} is garbled: {line!r}")
        names.append(words[1])
    if len(names) != count or len(set(names)) != count:
        raise NoiseError(f"{path}: the variable list is short or repeats a name")
    if start + count >= len(lines) or lines[start + count].strip() != "Values:":
        raise NoiseError(f"{path} has no values after its variable list")

    words = " ".join(lines[start + count + 1:]).split()
    if len(words) != length * (count + 1):
        raise NoiseError(f"{path} holds {len(words)} numbers, not {length} points of {count} variables")
    try:
        table = np.array(words, float).reshape(length, count + 1)
    except ValueError as error:
        raise NoiseError(f"{path} is not numeric: {error}") from None
    if not np.array_equal(table[:, 0], np.arange(length)):
        raise NoiseError(f"{path}: the point numbers are out of order")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def device_totals(vectors):
    """Each device's total output density, from a noise plot with a summary."""
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    known = set(names)
    totals = {}
    for name in names:
        # a source of one device is its total's name with one more suffix (.id, .1overf, _thermal)
        if any(name.rpartition(mark)[0] in known for mark in "._"):
            continue
        totals[name[len("onoise") + 1:]] = vectors[name]
    if not totals:
        raise NoiseError("the noise plot holds no per-device densities")

    spectrum = vectors.get("onoise_spectrum")
    if spectrum is None:
        raise NoiseError("the noise plot holds no onoise_spectrum")
    summed = np.sum(list(totals.values()), axis=0)
    if not np.allclose(summed, spectrum, rtol=1e-3, atol=0):
        worst = np.max(np.abs(summed / spectrum - 1))
        raise NoiseError(f"the device densities add up to the spectrum only within {worst:.2%}")
    return totals


def instance_path(device):
    """Subcircuit instances of an ngspice device name (m.xptat.xm1.msky130... gives xptat, xm1, ...)."""
    letter, dot, rest = device.partition(".")
    if not dot or len(letter) != 1:
        return []
    return rest.split(".")


def group_of(device):
    path = instance_path(device)
    if len(path) >= 2:
        for name, block, pattern in GROUPS:
            if path[0] == block and (pattern is None or re.fullmatch(pattern, path[1])):
                return name
    return "bench"


def whole_group_of(device):
    path = instance_path(device)
    if len(path) >= 2 and path[0] == "xdut":
        return WHOLE_GROUPS.get(path[1], "bench")
    return "bench"


def grouped(totals, classify, names):
    length = len(next(iter(totals.values())))
    groups = {name: np.zeros(length) for name in names}
    for device, density in totals.items():
        groups[classify(device)] += density
    return groups


def simulate(text, folder, outputs):
    log = spice.run(text, folder, outputs=outputs)

    # KLU gives wrong .noise results, so a run on it is refused rather than read
    if "Using KLU" in log:
        raise NoiseError(f"ngspice ran on KLU in {folder}, and its .noise results cannot be used")
    return log


def noise_line(output, source):
    return f"noise {output} {source} {SWEEP} 1"


def same_grid(first, second, what):
    if len(first) != len(second) or not np.allclose(first, second, rtol=1e-6, atol=0):
        raise NoiseError(f"{what} do not share one frequency grid")


# resistor check

def resistor_deck(setup):
    body = []
    for name, line in RESISTORS.items():
        body += [f"i{name} 0 {name} dc {RESISTOR_BIAS:g} ac 1", line]
    control = ["op", "wrdata resistor_op.dat " + " ".join(f"v({name})" for name in RESISTORS)]
    control += CONTROL_NOISE
    for name in RESISTORS:
        control += [f"noise v({name}) i{name} dec 10 10 100k", "setplot previous",
                    f"wrdata resistor_{name}.dat onoise_spectrum"]
    return deck("one unit of each poly resistor of the core, fed from a current source", setup.models(),
                "\n".join(body), control)


def thermal_ratio(freq, density, resistance, temp):
    expected = 4 * BOLTZMANN * (temp + KELVIN) * resistance
    return float(interpolate(freq, density, RESISTOR_SPOT)[0]) / expected


def run_resistors(setup):
    folder = setup.folder / "resistors"
    outputs = ["resistor_op.dat"] + [f"resistor_{name}.dat" for name in RESISTORS]
    temp = setup.temperature()
    log = simulate(resistor_deck(setup), folder, outputs)
    spice.check_temperatures(log, temp, ANALYSES["resistors"], "resistor run", NoiseError)
    bias = spice.read(folder / "resistor_op.dat")

    ratios = {}
    for name in RESISTORS:
        spectrum = spice.read(folder / f"resistor_{name}.dat")
        resistance = float(bias[f"v({name})"][0]) / RESISTOR_BIAS
        ratios[name] = thermal_ratio(spectrum["frequency"], spectrum["onoise_spectrum"], resistance, temp)
    return ratios


# whole circuit

def whole_deck(setup):
    control = [
        "op",
        "wrdata whole_op.dat " + " ".join(f"v({net})" for net in setup.nets()),
        "alter vsup acmag=1",
        *CONTROL_NOISE,
        noise_line("v(vref)", "vsup"),

        # noise leaves its integrated plot current, and the densities are the plot before it
        "wrdata whole_total.dat onoise_total",
        "setplot previous",
        "write whole_noise.raw",
    ]
    return deck("nelda_ref output noise, transistors with the extracted core", setup.includes(True),
                whole_body(setup.nets()), control)


def run_whole(setup):
    folder = setup.folder / "whole"
    log = simulate(whole_deck(setup), folder, ["whole_op.dat", "whole_noise.raw", "whole_total.dat"])
    spice.check_temperatures(log, setup.temperature(), ANALYSES["whole"], "whole-circuit run", NoiseError)
    point = single(folder / "whole_op.dat")
    point["vr1"] = point[f"v({whole_name(setup.nets(), 'xptat.sr1')})"]
    check_running("whole circuit", point["vr1"])

    vectors = read_raw(folder / "whole_noise.raw")
    freq, density = vectors["frequency"], vectors["onoise_spectrum"]

    # ngspice's own integral over the sweep guards the integration against a unit or grid mistake
    total = float(spice.read(folder / "whole_total.dat")["onoise_total"][0])
    own = integrate(freq, density, freq[0], freq[-1])
    if not abs(own / total - 1) < 0.01:
        raise NoiseError(f"the integral over the sweep is {own:.4g} V2, ngspice gives {total:.4g} V2")

    groups = grouped(device_totals(vectors), whole_group_of, ["core", "buffer", "bench"])
    return point, freq, density, groups


# block runs

def block_deck(setup, point, temp):
    nodesets = {block: point[f"v({net})"] for net, block in setup.nets().items()}
    control = [
        set_temperature(temp),
        "op",
        *force_input(temp),
        "wrdata blocks_op.dat v(xptat.sr1) v(vcore) v(inp) v(vref)",
        *CONTROL_NOISE,

        # core at vcore, then the buffer at vref with its input held
        "alter vsup acmag=1",
        noise_line("v(vcore)", "vsup"),
        "setplot previous",
        "write core_noise.raw",
        "alter vsup acmag=0",
        "alter vinp acmag=1",
        noise_line("v(vref)", "vinp"),
        "setplot previous",
        "write buffer_noise.raw",

        # closed-loop gain from the input to vref
        f"ac {SWEEP}",
        "let gain = mag(v(vref)/v(inp))",
        "wrdata gain.dat gain",
    ]
    return deck("nelda blocks without the start-up, node sets from the whole circuit", setup.includes(False),
                block_body(nodesets), control)


def run_blocks(setup, point):
    folder = setup.folder / "blocks"
    outputs = ["blocks_op.dat", "core_noise.raw", "buffer_noise.raw", "gain.dat"]
    temp = setup.temperature()
    log = simulate(block_deck(setup, point, temp), folder, outputs)
    spice.check_temperatures(log, temp, ANALYSES["blocks"], "block run", NoiseError)
    block = single(folder / "blocks_op.dat")
    check_running("block run", block["v(xptat.sr1)"])

    core = read_raw(folder / "core_noise.raw")
    buffer = read_raw(folder / "buffer_noise.raw")
    gain = spice.read(folder / "gain.dat")
    same_grid(core["frequency"], buffer["frequency"], "the core and buffer noise runs")
    same_grid(core["frequency"], gain["frequency"], "the noise runs and the gain")
    return block, core, buffer, gain["gain"]


def estimate(core, buffer, gain):
    """S_vref = |H|^2 S_vcore + S_buffer, in total and for each group."""
    square = np.asarray(gain, float) ** 2
    core_groups = grouped(device_totals(core), group_of, GROUP_NAMES)
    buffer_groups = grouped(device_totals(buffer), group_of, GROUP_NAMES)
    groups = {name: square * core_groups[name] + buffer_groups[name] for name in GROUP_NAMES}
    density = square * core["onoise_spectrum"] + buffer["onoise_spectrum"]
    return density, groups


# report

def figures(ratios, point, block, freq, whole, whole_groups, total, groups):
    values = [(f"res_{name}_noise_ratio", ratio) for name, ratio in ratios.items()]
    values.append(("core_vr1_mv", point["vr1"] * 1e3))
    values.append(("block_vr1_mv", block["v(xptat.sr1)"] * 1e3))

    for name, spot in SPOTS.items():
        values.append((f"noise_{name}_nv", np.sqrt(interpolate(freq, whole, spot)[0]) * 1e9))
        values.append((f"noise_est_{name}_nv", np.sqrt(interpolate(freq, total, spot)[0]) * 1e9))
    for name, band in BANDS.items():
        values.append((f"noise_{name}_uv", rms(freq, whole, band) * 1e6))
        values.append((f"noise_est_{name}_uv", rms(freq, total, band) * 1e6))
    band = BANDS[SHARE_BAND]
    values.append(("noise_est_ratio", rms(freq, total, band) / rms(freq, whole, band)))

    # shares of the 10 Hz to 1 MHz power and rms, of the estimate by group and of the whole circuit by block
    power = integrate(freq, total, *band)
    for name in GROUP_NAMES:
        part = integrate(freq, groups[name], *band)
        values.append((f"share_{name}_pct", part / power * 100))
        values.append((f"share_{name}_uv", np.sqrt(part) * 1e6))
    power = integrate(freq, whole, *band)
    values += [(f"whole_share_{name}_pct", integrate(freq, density, *band) / power * 100)
               for name, density in whole_groups.items()]

    for name, value in values:
        if not np.isfinite(value):
            raise NoiseError(f"{name} is not finite")
    return values


def main(argv=None):
    try:
        setup = command_setup("output noise of the reference from block runs, against the whole circuit", argv)
        ratios = run_resistors(setup)
        for name, ratio in ratios.items():
            if not RATIO_LOW <= ratio <= RATIO_HIGH:
                raise NoiseError(f"the {name} poly unit gives {ratio:.3g} times 4kTR, so its noise is not "
                                 f"modelled and the sum cannot be trusted")

        point, freq, whole, whole_groups = run_whole(setup)
        block, core, buffer, gain = run_blocks(setup, point)
        same_grid(freq, core["frequency"], "the whole circuit and the block runs")
        total, groups = estimate(core, buffer, gain)
        values = figures(ratios, point, block, freq, whole, whole_groups, total, groups)

        write_csv(setup.folder / "noise.csv", {
            "freq_hz": freq,
            "whole_v_rthz": np.sqrt(whole),
            "estimate_v_rthz": np.sqrt(total),
            "core_v_rthz": np.sqrt(core["onoise_spectrum"]) * gain,
            "buffer_v_rthz": np.sqrt(buffer["onoise_spectrum"]),
            "gain": gain,
        })
    except (NoiseError, ModelError, spice.SpiceError) as error:
        print(f"noise failed: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"noise failed: no vector {error} in a run's output", file=sys.stderr)
        return 1

    print(NOTE)
    for name, value in values:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
