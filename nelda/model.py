import argparse
import re
import sys
from pathlib import Path

import numpy as np

from nelda import spice
from nelda import trim as trim_code
from nelda.resistors import fit_tc, resistance_factor
from nelda.measure import MeasureError, Table, box_tc

TEMP_LOW, TEMP_HIGH, TEMP_REF = -40.0, 85.0, 27.0
BLOCK_TEMPS = (-40.0, -10.0, 27.0, 55.0, 85.0)
SWEEP_STEP = 1.0
WHOLE_STEP = 5.0
KELVIN = 273.15
THERMAL_VOLTAGE_PER_K = 1.380649e-23 / 1.602176634e-19

# trim code of R3, TRIM5 the most significant bit
TRIM_BITS, CODES, MIDDLE_CODE, TARGET = trim_code.BITS, trim_code.CODES, trim_code.MIDDLE, trim_code.TARGET

# ops of a block run: core, buffer on the 0.9 V range, buffer on the 0.6 V range, and at 27 C the code sweep
BLOCK_ANALYSES = 3

# core check: the drop across r1 within a factor of 2 of its design value
VR1_LOW, VR1_HIGH = 0.042, 0.108

# nets inside nelda_core, by their names in the block runs
CORE_NETS = ["vbn", "vbp", "vbpc", "vcp", "na", "xptat.sr1", "xptat.d2", "xptat.d3", "xptat.d4", "xptat.vnc",
             "xptat.cbd", "xctat.s7", "xctat.d5", "xctat.d8", "xctat.d9", "xsum.d10", "xsum.d11", "xsum.vr3"]

# nets of nelda_ref outside the core, by their names in the whole circuit and in the block runs
REF_NETS = {"xdut.vg": "vg", "xdut.vcore": "vcore", "xdut.ibp": "ibp", "xdut.fb": "fb", "vref": "vref"}

# first guesses for the whole circuit, as in the benches
WHOLE_GUESS = {"vbn": "0.5", "vbp": "{vdd-1.15}", "na": "0.9", "vcp": "{vdd-1.15}", "vbpc": "{vdd-1.3}",
               "xptat.vnc": "0.85"}
REF_GUESS = {"xdut.vg": "0.52", "xdut.vcore": "0.45", "vref": "0.9"}

# resistor networks: block, instance prefixes, top net
STRINGS = {"r1": ("nelda_ptat", ("xr1_",), "SR1"), "r2": ("nelda_ctat", ("xr2_",), "VX"),
           "r3": ("nelda_sum", ("xr3_", "xrt_"), "VR3")}

PINS = """vsup vsup 0 {vdd}
rsup vsup vdd 10
ven ens 0 {vdd}
ren ens en 1k
vrange rgs 0 {range*vdd}
rrange rgs range 1k
vin vins 0 0.45
rin vins vin 1k
vsmp smp 0 1
xdac vref 0 vin smp 0 0 0 0 0 0 sar_dac
"""

CONTROL_START = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]


class ModelError(RuntimeError):
    pass


def deck(title, includes, body, control):
    lines = [title] + [f".include {path}" for path in includes] + [body]
    lines += [".control"] + CONTROL_START + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


# temperature terms

def kelvin(temps):
    return np.asarray(temps, float) + KELVIN


def smooth(temps, values):
    """Least-squares parabola through the block runs, for the mirror ratios, tap and buffer terms."""
    return np.poly1d(np.polyfit(np.asarray(temps, float), np.asarray(values, float), 2))


def ptat_basis(temps):
    return np.column_stack([kelvin(temps), np.ones(len(np.atleast_1d(temps)))])


def ctat_basis(temps):
    absolute = kelvin(temps)
    curvature = THERMAL_VOLTAGE_PER_K * absolute * np.log(absolute / kelvin(TEMP_REF))
    return np.column_stack([np.ones(len(absolute)), absolute, curvature])


def least_squares(basis, values, what):
    values = np.asarray(values, float)
    if basis.shape[0] != len(values) or len(values) < basis.shape[1] or not np.all(np.isfinite(values)):
        raise ModelError(f"{what} needs {basis.shape[1]} finite block-run values or more, got {len(values)}")
    return np.linalg.lstsq(basis, values, rcond=None)[0]


def fit_ptat(temps, values):
    """a (V/K) and b (V) of V_R1 = a T + b, T in kelvin."""
    return least_squares(ptat_basis(temps), values, "the PTAT fit")


def fit_ctat(temps, values):
    """a (V), b (V/K) and c of VGS6 = a + b T + c (kT/q) ln(T/T0), T in kelvin and T0 at 27 C."""
    return least_squares(ctat_basis(temps), values, "the CTAT fit")


def ptat_value(fit, temps):
    return ptat_basis(np.atleast_1d(temps)) @ fit


def ctat_value(fit, temps):
    return ctat_basis(np.atleast_1d(temps)) @ fit


# nets

def core_is_flat(netlist):
    """True when nelda_core is a flat extraction, False when it is the schematic of its blocks."""
    lines, inside = [], False
    for line in netlist.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "nelda_core"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside:
            lines.append(words)
    if not inside:
        raise ModelError("the netlist holds no nelda_core")
    return not any(words and words[0].startswith("x") and words[-1] == "nelda_ptat" for words in lines)


def whole_nets(flat):
    """Whole-circuit name of each net of the block runs, keyed by the former.

    The extraction names an inner net of the core xptat_sr1, the schematic xptat.sr1.
    """
    separator = "_" if flat else "."
    nets = {f"xdut.xcore.{net.replace('.', separator)}": net for net in CORE_NETS}
    nets.update(REF_NETS)
    return nets


def whole_name(nets, net):
    return next(whole for whole, block in nets.items() if block == net)


# whole circuit

# TRIM0 is driven from a source so that one short sweep steps the code from 32 to 33
WHOLE_PINS = "vtrim0 trims0 0 0\nrtrim0 trims0 trim0 1k\nxdut vdd 0 en range trim0 0 0 0 0 vdd vref nelda_ref\n"


def whole_body(nets):
    guesses = {whole_name(nets, net): value for net, value in WHOLE_GUESS.items()}
    guesses.update(REF_GUESS)
    nodeset = ".nodeset " + " ".join(f"v({net})={value}" for net, value in guesses.items())
    return ".param range=1\n" + PINS + WHOLE_PINS + nodeset


# At the default reltol a sweep point can land 0.3 mV off the curve after gmin stepping. A deck line
# rather than an option in .control, so that it outlives the reset between the ranges.
WHOLE_OPTIONS = ".options reltol=1e-5"

# analyses of the whole run: the 0.9 V sweep, the code step at 27 C and the 0.6 V sweep
WHOLE_ANALYSES = 3
STEP_ANALYSIS = 1


def whole_deck(setup):
    nets = setup.nets()
    vr1 = whole_name(nets, "xptat.sr1")
    vectors = " ".join(f"v({node})" for node in nets)
    control = [
        f"dc temp {TEMP_LOW:g} {TEMP_HIGH:g} {WHOLE_STEP:g}",
        f"wrdata whole_hi.dat {vectors}",

        # codes 32 and 33 at 27 C, TRIM0 low then at the supply
        "let supply = v(vsup)[0]",
        set_temperature(TEMP_REF),
        "dc vtrim0 0 $&supply $&supply",
        f"wrdata whole_step.dat v(vref) v(xdut.vcore) v({vr1})",

        "alterparam range=0",
        "reset",
        f"dc temp {TEMP_LOW:g} {TEMP_HIGH:g} {WHOLE_STEP:g}",
        f"wrdata whole_lo.dat v(vref) v(xdut.vcore) v({vr1})",
    ]
    return deck("nelda_ref over temperature, transistors with the extracted core", setup.includes(True),
                whole_body(nets) + "\n" + WHOLE_OPTIONS, control)


def run_whole(setup):
    folder = setup.folder / "whole"
    log = spice.run(whole_deck(setup), folder, outputs=["whole_hi.dat", "whole_step.dat", "whole_lo.dat"])
    temps = spice.analysis_temperatures(log)
    if len(temps) != WHOLE_ANALYSES or abs(temps[STEP_ANALYSIS] - TEMP_REF) > 1e-6:
        raise ModelError(f"whole circuit: the code step must be the second of {WHOLE_ANALYSES} analyses and run "
                         f"at {TEMP_REF:g} C, the log gives {temps}")
    high = spice.read(folder / "whole_hi.dat")
    step = spice.read(folder / "whole_step.dat")
    low = spice.read(folder / "whole_lo.dat")
    vr1 = f"v({whole_name(setup.nets(), 'xptat.sr1')})"

    # a kick that never releases raises the core current, so only the zero-current side fails here
    for name, data in (("0.9 V", high), ("0.6 V", low), ("0.9 V code step", step)):
        least = data[vr1].min()
        if least < VR1_LOW:
            raise ModelError(f"whole circuit on the {name} range: V(R1) falls to {least * 1e3:.1f} mV, "
                             f"under {VR1_LOW * 1e3:g} mV, so the core is not running")
    high["vr1"], low["vr1"] = high[vr1], low[vr1]
    return high, low, code_step(step)


def code_step(step):
    """VREF at codes 32 and 33 from the two points of the TRIM0 sweep."""
    sweep = step["v-sweep"]
    if len(sweep) != 2 or sweep[0] != 0 or sweep[1] <= 1.0:
        raise ModelError(f"the code step holds TRIM0 at {list(sweep)} V, not at 0 V and the supply")
    return {MIDDLE_CODE: float(step["v(vref)"][0]), MIDDLE_CODE + 1: float(step["v(vref)"][1])}


# block runs

# the core's blocks without the start-up, with the bypass released, and the buffer with its input forced
BLOCKS = """xptat vdd 0 en vbp vbpc vbn ibp nelda_ptat
xctat vdd 0 en vbp vbpc vg vg vcp na nelda_ctat
xsum vdd 0 vbp vbpc vcp 0 vdd trim0 trim1 trim2 trim3 trim4 trim5 vcore nelda_sum
vinp inp 0 {vinp}
xamp vdd 0 en ibp inp fb vref nelda_amp
xdiv vdd 0 range vref fb nelda_fbdiv
xdecap vref 0 nelda_decap
"""


def set_temperature(temp):
    return f"option temp={temp:g}"


def force_input(temp):
    """The buffer's input forced to the summing block's own output, after a first op.

    reset drops an option temp set in .control and falls back to the header's .temp, so the
    temperature is set again before the op.
    """
    return ["let vcore_block = v(vcore)", "alterparam vinp = $&vcore_block", "reset", set_temperature(temp), "op"]


def code_pins():
    """The bench code source vcode, decoded bit by bit into TRIM0 to TRIM5 at the supply's level."""
    lines = [f"vcode code 0 {MIDDLE_CODE}"]
    for bit in range(TRIM_BITS):
        lines += [f"btrim{bit} trims{bit} 0 v = {{vdd}} * {trim_code.bit_level(bit)}", f"rtrim{bit} trims{bit} trim{bit} 1k"]
    return "\n".join(lines) + "\n"


def nodeset_line(nodesets):
    """Node sets held in parameters guess0, guess1 ..., so that a later op can start from an earlier one's solution."""
    values = " ".join(f"guess{k}={value:.6g}" for k, value in enumerate(nodesets.values()))
    sets = " ".join(f"v({net})={{guess{k}}}" for k, net in enumerate(nodesets))
    return f".param {values}\n.nodeset {sets}"


def keep_solution(nodesets):
    """Carry the last op's node voltages into the node sets of the ops after the next reset.

    With the whole circuit's node sets alone, an op after reset could land on the zero-current state while
    the first op of the same block run held the running state (ff_hot, 55 C, with the kick held on).
    """
    lines = []
    for k, net in enumerate(nodesets):
        lines += [f"let solved{k} = v({net})", f"alterparam guess{k} = $&solved{k}"]
    return lines


def block_body(nodesets):
    return ".param range=1 vinp=0.45\n" + PINS + BLOCKS + code_pins() + nodeset_line(nodesets)


def block_deck(setup, temp, nodesets, taps=False):
    control = [
        set_temperature(temp),
        "op",
        "let i10 = @m.xsum.xm10c.msky130_fd_pr__pfet_01v8[id]",
        "let i11 = @m.xsum.xm11c.msky130_fd_pr__pfet_01v8[id]",
        "wrdata core.dat v(xptat.sr1) v(vg) v(vcore) v(xsum.vr3) i10 i11",
        *keep_solution(nodesets),
        *force_input(temp),
        "wrdata buffer_hi.dat v(inp) v(fb) v(vref) v(xptat.sr1)",
        "alterparam range = 0",
        "reset",
        set_temperature(temp),
        "op",
        "wrdata buffer_lo.dat v(inp) v(fb) v(vref) v(xptat.sr1)",
    ]
    if taps:
        control += [f"dc vcode 0 {CODES - 1} 1", "wrdata taps.dat v(vcore) v(xsum.vr3) v(xptat.sr1)"]
    return deck(f"nelda blocks at {temp:g} C, no start-up, node sets from the whole circuit",
                setup.includes(False), block_body(nodesets), control)


def check_running(what, vr1):
    if not VR1_LOW <= vr1 <= VR1_HIGH:
        raise ModelError(f"{what}: V(R1) is {vr1 * 1e3:.1f} mV, outside {VR1_LOW * 1e3:g} to "
                         f"{VR1_HIGH * 1e3:g} mV, so the core is not in its running state")


def single(path):
    data = spice.read(path)
    return {name: float(values[0]) for name, values in data.items()}


def tap_ratios(data):
    """Share of VR3 at VT for each code, from the code sweep of a block run."""
    codes = data["v-sweep"]
    if len(codes) != CODES or not np.allclose(codes, np.arange(CODES)):
        raise ModelError(f"the code sweep holds {len(codes)} points, not the codes 0 to {CODES - 1}")
    ratios = data["v(vcore)"] / data["v(xsum.vr3)"]
    if not np.all((ratios > 0) & (ratios <= 1 + 1e-6)):
        raise ModelError("a tap of R3 lies outside VSS to VR3")
    return ratios


def run_blocks(setup, whole, temp):
    nodesets = {block: float(np.interp(temp, whole["temp-sweep"], whole[f"v({net})"]))
                for net, block in setup.nets().items()}

    taps = temp == TEMP_REF
    folder = setup.folder / f"blocks_{temp:g}"
    outputs = ["core.dat", "buffer_hi.dat", "buffer_lo.dat"] + (["taps.dat"] if taps else [])
    log = spice.run(block_deck(setup, temp, nodesets, taps), folder, outputs=outputs)
    spice.check_temperatures(log, temp, BLOCK_ANALYSES + taps, f"block run at {temp:g} C", ModelError)
    core = single(folder / "core.dat")
    high = single(folder / "buffer_hi.dat")
    low = single(folder / "buffer_lo.dat")

    # every op of the block run must hold the running state
    for what, value in (("core", core["v(xptat.sr1)"]), ("0.9 V buffer", high["v(xptat.sr1)"]),
                        ("0.6 V buffer", low["v(xptat.sr1)"])):
        check_running(f"block run at {temp:g} C ({what})", value)
    run = {
        "vr1": core["v(xptat.sr1)"],
        "vgs6": core["v(vg)"],
        "vr3": core["v(xsum.vr3)"],
        "tap": core["v(vcore)"] / core["v(xsum.vr3)"],
        "i10": abs(core["i10"]),
        "i11": abs(core["i11"]),
        "high": high,
        "low": low,
    }
    if taps:
        sweep = spice.read(folder / "taps.dat")
        for value in (sweep["v(xptat.sr1)"].min(), sweep["v(xptat.sr1)"].max()):
            check_running(f"code sweep at {temp:g} C", value)
        run["taps"] = tap_ratios(sweep)
    return run


# resistor runs

def resistor_string(netlist, cell, prefixes, top):
    """Instance lines of the resistor network of a listed cell between its top net and VSS."""
    lines, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0].lower().startswith(tuple(prefixes)):
            lines.append(line)
    name = " and ".join(f"{prefix}*" for prefix in prefixes)
    if not lines:
        raise ModelError(f"no {name} instances in {cell}")

    # every inner net joins two units or more, and one path of units reaches VSS from the top
    ends = [line.split()[1:3] for line in lines]
    nets = [net for pair in ends for net in pair]
    loose = sorted({net for net in nets if nets.count(net) == 1 and net not in (top, "VSS")})
    if loose or top not in nets or "VSS" not in nets:
        raise ModelError(f"{name} of {cell} is not one network from {top} to VSS (loose ends {loose})")
    reached = {top}
    for _ in range(len(ends)):
        for first, second in ends:
            if first in reached or second in reached:
                reached |= {first, second}
    if "VSS" not in reached or reached != set(nets):
        raise ModelError(f"{name} of {cell} does not join {top} to VSS in one network")
    return lines


def resistor_deck(setup, strings, bias):
    body = []
    for name, (lines, top) in strings.items():
        body += [f".subckt string_{name} {top} VSS"] + lines + [".ends"]
        body += [f"x{name} {name} 0 string_{name}", f"v{name} {name} 0 {bias[name]:.6g}"]
    control = [
        f"dc temp {TEMP_LOW:g} {TEMP_HIGH:g} 5",
        "wrdata resistors.dat " + " ".join(f"i(v{name})" for name in strings),
    ]
    return deck("resistor strings of the core over temperature", setup.models(), "\n".join(body), control)


def run_resistors(setup, bias):
    netlist = Path(setup.netlist).read_text()
    strings = {name: (resistor_string(netlist, cell, prefixes, top), top)
               for name, (cell, prefixes, top) in STRINGS.items()}
    folder = setup.folder / "resistors"
    spice.run(resistor_deck(setup, strings, bias), folder, outputs=["resistors.dat"])
    data = spice.read(folder / "resistors.dat")

    return {name: fit_tc(data["temp-sweep"], bias[name] / np.abs(data[f"i(v{name})"]), TEMP_REF)
            for name in strings}


def resistance(fit, temps):
    value, tc1, tc2 = fit
    return value * resistance_factor(temps, tc1, tc2)


# the model

def parameters(blocks, fits):
    """Block-run quantities at each block temperature, as arrays in BLOCK_TEMPS order."""
    if len(blocks) != len(BLOCK_TEMPS):
        raise ModelError(f"{len(blocks)} block runs for {len(BLOCK_TEMPS)} block temperatures")
    temps = np.array(BLOCK_TEMPS)
    r1 = resistance(fits["r1"], temps)
    r2 = resistance(fits["r2"], temps)
    vr1 = np.array([run["vr1"] for run in blocks])
    vgs6 = np.array([run["vgs6"] for run in blocks])
    table = {
        "vr1": vr1,
        "vgs6": vgs6,
        "a_p": np.array([run["i10"] for run in blocks]) / (vr1 / r1),
        "a_c": np.array([run["i11"] for run in blocks]) / (vgs6 / r2),
        "tap": np.array([run["tap"] for run in blocks]),
    }
    for key in ("high", "low"):
        gain = np.array([run[key]["v(vref)"] / run[key]["v(fb)"] for run in blocks])
        table[f"gain_{key}"] = gain
        table[f"offset_{key}"] = np.array([run[key]["v(vref)"] for run in blocks]) - gain * np.array(
            [run[key]["v(inp)"] for run in blocks])
    return table


def check_code(code, taps):
    if len(taps) != CODES:
        raise ModelError(f"{len(taps)} tap ratios, not {CODES}")
    if not (isinstance(code, (int, np.integer)) and 0 <= code < CODES):
        raise ModelError(f"trim code {code!r} is not one of 0 to {CODES - 1}")


def evaluate(table, taps, fits, temps, code=MIDDLE_CODE):
    """VR3 = R3 (a_P V_R1/R1 + a_C VGS6/R2), VCORE = tap(code) VR3 and VREF = G VCORE + offset on each range.

    The block runs give the middle tap over temperature, and the code sweep at 27 C scales it to the code.
    """
    check_code(code, taps)
    temps = np.asarray(temps, float)
    curve = {name: smooth(BLOCK_TEMPS, values)(temps) for name, values in table.items()
             if name not in ("vr1", "vgs6")}
    iptat = ptat_value(fit_ptat(BLOCK_TEMPS, table["vr1"]), temps) / resistance(fits["r1"], temps)
    ictat = ctat_value(fit_ctat(BLOCK_TEMPS, table["vgs6"]), temps) / resistance(fits["r2"], temps)
    vr3 = resistance(fits["r3"], temps) * (curve["a_p"] * iptat + curve["a_c"] * ictat)
    vcore = curve["tap"] * taps[code] / taps[MIDDLE_CODE] * vr3
    return {
        "vr3": vr3,
        "vcore": vcore,
        "high": curve["gain_high"] * vcore + curve["offset_high"],
        "low": curve["gain_low"] * vcore + curve["offset_low"],
    }


# trim

def code_curve(table, taps, fits, temp=TEMP_REF):
    """VREF on the 0.9 V range at every code, at one temperature."""
    return np.array([evaluate(table, taps, fits, [temp], code)["high"][0] for code in range(CODES)])


def steps(vrefs):
    """Steps in % of VREF: code 32 to 33, the mean over all codes and the least and largest single step.

    Each single step is taken as a share of VREF at its lower code, the mean as a share of VREF at code 32.
    """
    vrefs = np.asarray(vrefs, float)
    if len(vrefs) != CODES or not np.all(vrefs > 0):
        raise ModelError(f"needs {CODES} positive output values, one for each code")
    middle = vrefs[MIDDLE_CODE]
    each = np.diff(vrefs) / vrefs[:-1] * 100
    return {
        "step": each[MIDDLE_CODE],
        "mean": (vrefs[-1] - vrefs[0]) / (CODES - 1) / middle * 100,
        "least": each.min(),
        "most": each.max(),
        "low": (vrefs[0] / middle - 1) * 100,
        "high": (vrefs[-1] / middle - 1) * 100,
    }


def predicted_vrefs(measured, taps, offset):
    """VREF at every code from one measured at code 32, the tap ratios and the buffer's offset."""
    taps = np.asarray(taps, float)
    check_code(MIDDLE_CODE, taps)
    return offset + (measured - offset) * taps / taps[MIDDLE_CODE]


def nearest_code(vrefs, target=TARGET):
    """The code whose VREF lies nearest the target, the lower code on a tie."""
    vrefs = np.asarray(vrefs, float)
    if len(vrefs) != CODES or not np.all(np.isfinite(vrefs)):
        raise ModelError(f"needs {CODES} finite output values, one for each code")
    return int(np.argmin(np.abs(vrefs - target)))


def shape(temps, values):
    """Box TC in ppm/C, curvature in uV/C2 and the zero-slope temperature of a quadratic fit."""
    box = box_tc(Table(["temp", "v"], np.column_stack([temps, values]), "model sweep"), "v")
    second, first, _ = np.polyfit(np.asarray(temps) - TEMP_REF, values, 2)
    zero = TEMP_REF - first / (2 * second) if second != 0 else float("nan")
    return box, second * 1e6, zero


def slope(temps, values):
    return (values[-1] - values[0]) / (temps[-1] - temps[0])


def write_csv(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(path, rows, delimiter=",", header=",".join(names), comments="", fmt="%.8g")


class Setup:
    def __init__(self, header, netlist, folder, root):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.root = Path(root)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"missing {path}")

    def temperature(self):
        """The corner's temperature, the last .temp line of the header."""
        temps = re.findall(r"^\.temp\s+(\S+)", self.header.read_text(), re.IGNORECASE | re.MULTILINE)
        if not temps:
            raise ModelError(f"{self.header} sets no .temp")
        try:
            return float(temps[-1])
        except ValueError:
            raise ModelError(f"{self.header} sets .temp {temps[-1]!r}") from None

    def models(self):
        return [str(self.header.resolve())]

    def nets(self):
        if not hasattr(self, "_nets"):
            self._nets = whole_nets(core_is_flat(self.netlist.read_text()))
        return self._nets

    def includes(self, whole):
        paths = [self.header, self.netlist]
        if whole:
            paths.append(self.root / "cells" / "nelda_ref.spice")
        paths.append(self.root / "benches" / "sar_dac.spice")
        return [str(path.resolve()) for path in paths]


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def command_setup(description, argv):
    """Arguments of a sign-off command bench."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--header", required=True, help="model lines of the corner ($SIGNOFF_HEADER)")
    parser.add_argument("--netlist", required=True, help="listed cells ($SIGNOFF_NETLIST)")
    parser.add_argument("--folder", required=True, help="run folder ($SIGNOFF_DIR)")
    parser.add_argument("--root", default=".", help="project root")
    arguments = parser.parse_args(argv)
    return Setup(arguments.header, arguments.netlist, arguments.folder, arguments.root)


def one_shot_code(measured, taps, offset, target=TARGET):
    """Trim code from VREF measured at code 32, by the model's tap ratios."""
    return nearest_code(predicted_vrefs(measured, taps, offset), target)


def main(argv=None):
    try:
        setup = command_setup("model of the reference from block runs, against the transistors", argv)
        whole_high, whole_low, whole_codes = run_whole(setup)
        blocks = [run_blocks(setup, whole_high, temp) for temp in BLOCK_TEMPS]

        # resistor networks biased at the block run's own drops at 27 C
        middle = blocks[BLOCK_TEMPS.index(TEMP_REF)]
        fits = run_resistors(setup, {"r1": middle["vr1"], "r2": middle["vgs6"], "r3": middle["vr3"]})

        table = parameters(blocks, fits)
        taps = middle["taps"]
        temps = np.arange(TEMP_LOW, TEMP_HIGH + SWEEP_STEP / 2, SWEEP_STEP)
        model = evaluate(table, taps, fits, temps)
        codes = code_curve(table, taps, fits)
        trim = steps(codes)
        ptat = fit_ptat(BLOCK_TEMPS, table["vr1"])
        ctat = fit_ctat(BLOCK_TEMPS, table["vgs6"])
    except (ModelError, spice.SpiceError, MeasureError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1

    whole_temps = whole_high["temp-sweep"]
    points = np.searchsorted(temps, whole_temps)
    if points.max() >= len(temps) or not np.allclose(temps[points], whole_temps):
        print("model failed: the whole-circuit sweep is off the model's grid", file=sys.stderr)
        return 1

    write_csv(setup.folder / "model.csv", {"temp_c": temps, "vref_mv": model["high"] * 1e3,
                                           "vref_lo_mv": model["low"] * 1e3, "vcore_mv": model["vcore"] * 1e3})
    write_csv(setup.folder / "transistors.csv", {"temp_c": whole_temps,
                                                 "vref_mv": whole_high["v(vref)"] * 1e3,
                                                 "vref_lo_mv": whole_low["v(vref)"] * 1e3,
                                                 "vcore_mv": whole_high["v(xdut.vcore)"] * 1e3})
    write_csv(setup.folder / "codes.csv", {"code": np.arange(CODES), "tap": taps, "vref_mv": codes * 1e3})

    # parameters from the block runs
    for name, fit in fits.items():
        report(f"{name}_kohm", fit[0] / 1e3, 5)
        report(f"{name}_tc1_ppm", fit[1] * 1e6)
        report(f"{name}_tc2_ppm", fit[2] * 1e6)
    reference = BLOCK_TEMPS.index(TEMP_REF)
    report("a_p", table["a_p"][reference], 7)
    report("a_c", table["a_c"][reference], 7)
    report("offset_mv", table["offset_high"][reference] * 1e3)
    report("offset_lo_mv", table["offset_low"][reference] * 1e3)
    report("tap_middle", table["tap"][reference], 6)

    # temperature terms and what their fits leave at the block temperatures
    report("ptat_a_uv_k", ptat[0] * 1e6)
    report("ptat_b_mv", ptat[1] * 1e3)
    report("ptat_fit_uv", np.abs(ptat_value(ptat, BLOCK_TEMPS) - table["vr1"]).max() * 1e6)
    report("ctat_a_mv", ctat[0] * 1e3)
    report("ctat_b_uv_k", ctat[1] * 1e6)
    report("ctat_c", ctat[2])
    report("ctat_fit_uv", np.abs(ctat_value(ctat, BLOCK_TEMPS) - table["vgs6"]).max() * 1e6)

    # model curves
    for key, suffix in (("high", ""), ("low", "_lo")):
        box, curvature, zero = shape(temps, model[key])
        report(f"vref{suffix}_model_mv", float(np.interp(TEMP_REF, temps, model[key])) * 1e3, 5)
        report(f"tc{suffix}_model_ppm", box)
        report(f"curvature{suffix}_uv_c2", curvature)
        report(f"tzero{suffix}_c", zero)

    # trim at 27 C on the 0.9 V range
    report("model_step_pct", trim["step"])
    report("model_step_mean_pct", trim["mean"])
    report("model_step_least_pct", trim["least"])
    report("model_step_most_pct", trim["most"])
    report("model_range_low_pct", trim["low"])
    report("model_range_high_pct", trim["high"])
    report("model_code", nearest_code(codes))

    # the transistors' step, and the code that the model gives for their output at code 32
    whole_step = (whole_codes[MIDDLE_CODE + 1] / whole_codes[MIDDLE_CODE] - 1) * 100
    report("whole_vref_mid_mv", whole_codes[MIDDLE_CODE] * 1e3, 5)
    report("whole_step_pct", whole_step)
    report("step_err_pct", (trim["step"] - whole_step) / whole_step * 100)
    report("one_shot_code", one_shot_code(whole_codes[MIDDLE_CODE], taps, table["offset_high"][reference]))
    report("procedure_code", trim_code.one_shot(whole_codes[MIDDLE_CODE]))

    # block ptat slope against the whole circuit's
    block_slope = slope(BLOCK_TEMPS, table["vr1"])
    whole_slope = slope(whole_temps, whole_high["vr1"])
    report("ptat_slope_err_pct", abs(block_slope / whole_slope - 1) * 100)

    # against the transistors
    report("err_lo_mv", np.abs(model["low"][points] - whole_low["v(vref)"]).max() * 1e3)
    report("err_mv", np.abs(model["high"][points] - whole_high["v(vref)"]).max() * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
