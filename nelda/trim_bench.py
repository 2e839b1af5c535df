import math
import re
import sys

import numpy as np

from nelda import spice, trim
from nelda.measure import MeasureError, Table, settling_time
from nelda.model import PINS, VR1_LOW, VR1_HIGH, ModelError, command_setup, deck, report

TEMP_LOW, TEMP_HIGH = -40.0, 85.0
SWEEP_POINTS = 13
SUPPLIES = (1.62, 1.98)

# a step just under 125/12 C, so that ngspice's sweep keeps 85 C as its last point
TEMP_STEP = math.floor((TEMP_HIGH - TEMP_LOW) / (SWEEP_POINTS - 1) * 1e10) / 1e10

# At the default reltol a sweep point can land 0.3 mV off the curve. A deck line, so that it outlives
# every reset.
RELTOL = 1e-5

# code changes of trim_codes
CODE_TIME = 5e-6
EDGE = 1e-9
STEP_STOP = 165e-6
RANGE_STOP = 505e-6
TRAN_STEP = 0.2e-6
TRAN_RELTOL = 1e-4
SETTLE_BAND = 0.5e-3
SETTLE_STILL = 0.1e-3
STILL_TIME = 20e-6
LEVEL_SLACK = 0.3e-3

# the inner nets of the core that the decks probe, by their schematic and flat extraction names
CORE_NETS = {"vr1": ("xptat", "sr1"), "vnc": ("xptat", "vnc")}


class TrimBenchError(RuntimeError):
    pass


def subcircuit(netlist, cell):
    lines, inside = [], False
    for line in netlist.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside:
            lines.append(line)
    raise TrimBenchError(f"the netlist holds no complete subcircuit {cell}")


def core_nets(netlist):
    """Probe names of the core's inner nets: flat in the extraction, through xptat in the schematic."""
    body = "\n".join(subcircuit(netlist, "nelda_core")).lower()
    instances = {line.split()[0] for line in body.splitlines() if line.strip()[:1] == "x"}
    names = {}
    for key, (instance, net) in CORE_NETS.items():
        if re.search(rf"(?<![\w.]){instance}_{net}(?![\w.])", body):
            names[key] = f"xdut.xcore.{instance}_{net}"
        elif instance in instances:
            names[key] = f"xdut.xcore.{instance}.{net}"
        else:
            raise TrimBenchError(f"nelda_core holds neither the net {instance}_{net} nor the instance {instance}")
    if len({name.count(".") for name in names.values()}) != 1:
        raise TrimBenchError("nelda_core mixes flat and hierarchical names")
    return names


def conditions(setup):
    """Production conditions, which the bench's row must set."""
    temp = setup.temperature()
    found = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", setup.header.read_text(), re.IGNORECASE | re.MULTILINE)
    try:
        vdd = float(found[-1])
    except (IndexError, ValueError):
        raise TrimBenchError(f"{setup.header} sets no numeric vdd") from None
    if abs(temp - trim.TEMP) > 1e-9 or abs(vdd - trim.VDD) > 1e-9:
        raise TrimBenchError(f"trim runs at {trim.TEMP:g} C and {trim.VDD:g} V, "
                             f"not at {temp:g} C and {vdd:g} V")


def body(nets):
    """Pins on the 0.9 V range, the code decoded into the six TRIM pins, and first guesses.

    Each TRIM pin is a bit of the code source plus its own step source, so that an operating point moves the
    code with one alter and a transient moves every pin with its own 1 ns edge. One of the two stays at zero.
    """
    params = ["range=1", f"code={trim.MIDDLE}"]
    params += [f"before{bit}=0 after{bit}=0" for bit in range(trim.BITS)]
    lines = [".param " + " ".join(params), PINS.rstrip(), "vcode code 0 {code}"]
    for bit in range(trim.BITS):
        lines += [
            f"vstep{bit} step{bit} 0 pwl(0 {{before{bit}}} {CODE_TIME:g} {{before{bit}}} "
            f"{CODE_TIME + EDGE:g} {{after{bit}}})",
            f"btrim{bit} trims{bit} 0 v = v(vsup) * ({trim.bit_level(bit)} + v(step{bit}))",
            f"rtrim{bit} trims{bit} trim{bit} 1k",
        ]
    pins = " ".join(f"trim{bit}" for bit in range(trim.BITS))
    lines.append(f"xdut vdd 0 en range {pins} vref nelda_ref")
    lines.append(".nodeset v(xdut.xcore.vbn)=0.5 v(xdut.xcore.vbp)={vdd-1.15} v(xdut.vg)=0.52 "
                 "v(xdut.xcore.na)=0.9 v(xdut.xcore.vcp)={vdd-1.15} v(xdut.xcore.vbpc)={vdd-1.3} "
                 f"v({nets['vnc']})=0.85 v(xdut.vcore)=0.45 v(vref)=0.9")
    lines.append(f".options reltol={RELTOL:g}")
    return "\n".join(lines)


def set_temperature():
    return f"option temp={trim.TEMP:g}"


def measure_code(nets, index, code):
    """One operating point at a code, kept at index of the trial vectors in the const plot."""
    return [
        f"alter vcode dc = {code}",
        "op",
        f"let const.trial_code[{index}] = v(code)",
        f"let const.trial_vref[{index}] = v(vref)",
        f"let const.trial_vr1[{index}] = v({nets['vr1']})",
        "setplot const",
    ]


def trial_vectors(count):
    return ["setplot const"] + [f"let {name} = vector({count})"
                                for name in ("trial_index", "trial_code", "trial_vref", "trial_vr1")]


def write_trials(name):
    return ["setplot const", "setscale trial_index", f"wrdata {name} trial_code trial_vref trial_vr1"]


def code_sweep(nets):
    control = [set_temperature()] + trial_vectors(trim.CODES)
    control += ["let k = 0", f"while k lt {trim.CODES}"]
    control += ["  " + line for line in measure_code(nets, "k", "$&k")]
    control += ["  let k = k + 1", "end"]
    return control + write_trials("codes.dat")


# Successive approximation from the top bit, then the nearer of the last code below the target and the next.
# Every code change falls back to gmin stepping (about 0.7 s at tt, where the first op takes 0.15 s), so the
# search visits 8 codes rather than sweeping all 64.
SEARCH_TRIALS = trim.BITS + 2


def search_deck(setup, nets):
    control = [set_temperature()] + trial_vectors(SEARCH_TRIALS) + ["let code = 0", "let n = 0",
                                                                    f"let bit = {trim.MIDDLE}", "while bit ge 1",
                                                                    "  let trial = code + bit"]
    control += ["  " + line for line in measure_code(nets, "n", "$&trial")]
    control += [f"  if trial_vref[n] le {trim.TARGET:g}", "    let code = trial", "  end",
                "  let n = n + 1", "  let bit = bit / 2", "end"]
    control += measure_code(nets, trim.BITS, "$&code")
    control += [f"let upper = code + (code lt {trim.CODES - 1})"]
    control += measure_code(nets, trim.BITS + 1, "$&upper")
    control += [f"let best = code",
                f"if abs(trial_vref[{trim.BITS + 1}] - {trim.TARGET:g}) lt abs(trial_vref[{trim.BITS}] - {trim.TARGET:g})",
                "  let best = upper", "end"]
    control += write_trials("trials.dat") + ["alterparam code = $&best"]
    for supply in SUPPLIES:
        control += [
            f"alterparam vdd = {supply:g}",
            "reset",
            set_temperature(),
            f"dc temp {TEMP_LOW:g} {TEMP_HIGH:g} {TEMP_STEP!r}",
            f"wrdata supply_{supply:g}.dat v(vref) v({nets['vr1']}) v(code) v(vsup)",
        ]
    return deck(f"nelda trim search at {trim.TEMP:g} C and {trim.VDD:g} V, one mismatch sample",
                setup.includes(True), body(nets), control)


def step_params(before, after):
    lines = ["alterparam code = 0"]
    for bit, (old, new) in enumerate(zip(trim.pins(before), trim.pins(after))):
        lines += [f"alterparam before{bit} = {old}", f"alterparam after{bit} = {new}"]
    return lines


CHANGES = {"step": (trim.MIDDLE, trim.MIDDLE + 1, STEP_STOP), "range": (0, trim.CODES - 1, RANGE_STOP)}


def codes_deck(setup, nets):
    return deck(f"nelda trim codes at {trim.TEMP:g} C and {trim.VDD:g} V", setup.includes(True), body(nets),
                code_sweep(nets))


# the codes that the settling runs start and end at
ENDS = sorted({code for before, after, stop in CHANGES.values() for code in (before, after)})


def settle_deck(setup, nets):
    control = [set_temperature()] + trial_vectors(len(ENDS))
    for index, code in enumerate(ENDS):
        control += measure_code(nets, index, code)
    control += write_trials("ends.dat")
    for name, (before, after, stop) in CHANGES.items():
        control += step_params(before, after) + [
            "reset",
            set_temperature(),
            f"option reltol={TRAN_RELTOL:g}",
            f"tran {TRAN_STEP:g} {stop:g}",
            f"wrdata {name}.dat v(vref) v({nets['vr1']})",
        ]
    return deck(f"nelda trim code changes at {trim.TEMP:g} C and {trim.VDD:g} V", setup.includes(True),
                body(nets), control)


# checks of a run

def check_core(what, vr1):
    vr1 = np.atleast_1d(vr1)
    if not (np.all(vr1 >= VR1_LOW) and np.all(vr1 <= VR1_HIGH)):
        raise TrimBenchError(f"{what}: V(R1) spans {vr1.min() * 1e3:.1f} to {vr1.max() * 1e3:.1f} mV, outside "
                             f"{VR1_LOW * 1e3:g} to {VR1_HIGH * 1e3:g} mV, so the core is not running")


def read_trials(path, count):
    """Codes, VREF and V(R1) of the operating points, after the core check of every one."""
    data = spice.read(path)
    codes = data["trial_code"]
    if len(codes) != count:
        raise TrimBenchError(f"{path.name} holds {len(codes)} operating points, not {count}")
    check_core(f"operating points of {path.name}", data["trial_vr1"])
    return np.rint(codes).astype(int), data["trial_vref"]


def read_codes(folder):
    codes, vref = read_trials(folder / "codes.dat", trim.CODES)
    if not np.array_equal(codes, np.arange(trim.CODES)):
        raise TrimBenchError(f"the code sweep ran the codes {codes.tolist()}, not 0 to {trim.CODES - 1}")
    return vref


def successive(codes, vref, target=trim.TARGET):
    """The code nearest the target, from the search's operating points in their order.

    The bits are tried from the top, each kept while VREF stays at or below the target, and the code so found
    is then weighed against the next one up.
    """
    codes = np.asarray(codes)
    vref = np.asarray(vref, float)
    if codes.shape != (SEARCH_TRIALS,) or vref.shape != (SEARCH_TRIALS,) or not np.all(np.isfinite(vref)):
        raise TrimBenchError(f"the search holds no {SEARCH_TRIALS} operating points")
    code = 0
    for index in range(trim.BITS):
        trial = code + (trim.MIDDLE >> index)
        if codes[index] != trial:
            raise TrimBenchError(f"search step {index} ran code {codes[index]}, not {trial}")
        if vref[index] <= target:
            code = trial
    upper = min(code + 1, trim.CODES - 1)
    if codes[trim.BITS] != code or codes[trim.BITS + 1] != upper:
        raise TrimBenchError(f"the search ended on codes {codes[trim.BITS]} and {codes[trim.BITS + 1]}, "
                             f"not {code} and {upper}")
    if abs(vref[trim.BITS + 1] - target) < abs(vref[trim.BITS] - target):
        return upper, float(vref[trim.BITS + 1])
    return code, float(vref[trim.BITS])


def read_supply(folder, nets, supply, code):
    data = spice.read(folder / f"supply_{supply:g}.dat")
    temps = data["temp-sweep"]
    if (len(temps) != SWEEP_POINTS or abs(temps[0] - TEMP_LOW) > 1e-6 or abs(temps[-1] - TEMP_HIGH) > 1e-6):
        raise TrimBenchError(f"the sweep at {supply:g} V runs over {len(temps)} points from {temps[0]:g} to "
                             f"{temps[-1]:g} C, not {SWEEP_POINTS} from {TEMP_LOW:g} to {TEMP_HIGH:g} C")
    if not np.allclose(data["v(code)"], code) or not np.allclose(data["v(vsup)"], supply):
        raise TrimBenchError(f"the sweep at {supply:g} V held code {data['v(code)'][0]:g} at "
                             f"{data['v(vsup)'][0]:g} V, not code {code} at {supply:g} V")
    check_core(f"sweep at {supply:g} V", data[f"v({nets['vr1']})"])
    return data["v(vref)"]


def step_figures(vref):
    """Largest and smallest step between adjacent codes, in % of VREF at the lower code."""
    vref = np.asarray(vref, float)
    if vref.ndim != 1 or vref.size < 2 or not np.all(np.isfinite(vref)) or np.any(vref <= 0):
        raise TrimBenchError("VREF over the codes is missing, not a number or not positive")
    steps = np.diff(vref) / vref[:-1] * 100
    return float(steps.max()), float(steps.min())


def range_figures(vref):
    """VREF at the lowest and highest code against the middle code, in %, below and above."""
    vref = np.asarray(vref, float)
    if vref.shape != (trim.CODES,) or not np.all(np.isfinite(vref)) or vref[trim.MIDDLE] <= 0:
        raise TrimBenchError(f"VREF is not given at the {trim.CODES} codes")
    middle = vref[trim.MIDDLE]
    return float((middle - vref[0]) / middle * 100), float((vref[-1] - middle) / middle * 100)


def settle_after_change(folder, nets, name, vref_codes):
    before, after, stop = CHANGES[name]
    data = spice.read(folder / f"{name}.dat")
    check_core(f"start of the {name} transient", data[f"v({nets['vr1']})"][0])
    table = Table(["time", "v(vref)"], np.column_stack([data["time"], data["v(vref)"]]), f"{name}.dat")

    # the run must start at the old code's VREF and end at the new one's
    start = table.at("v(vref)", CODE_TIME)
    if abs(start - vref_codes[before]) > LEVEL_SLACK:
        raise TrimBenchError(f"{name}: VREF is {start * 1e3:.2f} mV at the code change, not the "
                             f"{vref_codes[before] * 1e3:.2f} mV of code {before}")
    # settled against the new code's operating point, so that the run's own tail cannot shorten the figure
    final = vref_codes[after]
    bounds = (trim.TARGET * 0.9, trim.TARGET * 1.1)
    return settling_time(table, "v(vref)", CODE_TIME, stop, SETTLE_BAND, bounds, SETTLE_STILL, STILL_TIME,
                         absolute=True, final=final)


# the two benches

def search(setup):
    conditions(setup)
    nets = core_nets(setup.netlist.read_text())
    folder = setup.folder / "search"
    outputs = ["trials.dat"] + [f"supply_{supply:g}.dat" for supply in SUPPLIES]
    log = spice.run(search_deck(setup, nets), folder, outputs=outputs)
    spice.check_temperatures(log, trim.TEMP, SEARCH_TRIALS + len(SUPPLIES), "trim search", TrimBenchError)

    codes, vref = read_trials(folder / "trials.dat", SEARCH_TRIALS)
    code, found = successive(codes, vref)
    sweeps = [read_supply(folder, nets, supply, code) for supply in SUPPLIES]
    middle = float(vref[0])
    return {
        "trim_code": code,
        "trim_error_mv": abs(found - trim.TARGET) * 1e3,
        "trim_accuracy_mv": max(np.abs(sweep - trim.TARGET).max() for sweep in sweeps) * 1e3,
        "trim_margin_steps": min(code, trim.CODES - 1 - code),
        "trim_oneshot_steps": abs(trim.one_shot(middle) - code),
        "vref_mid_mv": middle * 1e3,
    }


def codes(setup):
    conditions(setup)
    nets = core_nets(setup.netlist.read_text())
    folder = setup.folder / "codes"
    log = spice.run(codes_deck(setup, nets), folder, outputs=["codes.dat"])
    spice.check_temperatures(log, trim.TEMP, trim.CODES, "trim codes", TrimBenchError)

    vref = read_codes(folder)
    largest, least = step_figures(vref)
    below, above = range_figures(vref)
    return {
        "trim_step_max_pct": largest,
        "trim_step_min_pct": least,
        "trim_range_lo_pct": below,
        "trim_range_hi_pct": above,
    }


def settle(setup):
    conditions(setup)
    nets = core_nets(setup.netlist.read_text())
    folder = setup.folder / "settle"
    log = spice.run(settle_deck(setup, nets), folder, outputs=["ends.dat", "step.dat", "range.dat"])
    spice.check_temperatures(log, trim.TEMP, len(ENDS) + len(CHANGES), "trim code changes", TrimBenchError)

    codes, values = read_trials(folder / "ends.dat", len(ENDS))
    if codes.tolist() != ENDS:
        raise TrimBenchError(f"the code changes' operating points ran the codes {codes.tolist()}, not {ENDS}")
    vref = dict(zip(ENDS, values))
    return {
        "settle_step_us": settle_after_change(folder, nets, "step", vref) * 1e6,
        "settle_range_us": settle_after_change(folder, nets, "range", vref) * 1e6,
    }


BENCHES = {"search": search, "codes": codes, "settle": settle}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"trim bench: give one of {', '.join(BENCHES)} first", file=sys.stderr)
        return 2
    try:
        setup = command_setup(f"trim {argv[0]} of nelda_ref", argv[1:])
        figures = BENCHES[argv[0]](setup)
    except (TrimBenchError, ModelError, spice.SpiceError, MeasureError, trim.TrimError) as error:
        print(f"trim {argv[0]} failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"trim {argv[0]} failed: {name} is not a number", file=sys.stderr)
            return 1
    for name, value in figures.items():
        report(name, value, 6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
