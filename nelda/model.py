import argparse
import re
import sys
from pathlib import Path

import numpy as np

from nelda import spice
from nelda.resistors import fit_tc, resistance_factor
from nelda.measure import MeasureError, Table, box_tc

TEMP_LOW, TEMP_HIGH, TEMP_REF = -40.0, 85.0, 27.0
BLOCK_TEMPS = (-40.0, 27.0, 85.0)
SWEEP_STEP = 1.0
WHOLE_STEP = 5.0

# ops of a block run: core, buffer on the 0.9 V range, buffer on the 0.6 V range
BLOCK_ANALYSES = 3

# core check: the drop across r1 within a factor of 2 of its design value
VR1_LOW, VR1_HIGH = 0.042, 0.108

# nets of the whole circuit, where the drawn core is flat, and the same nets in the block runs
NODESETS = {
    "xdut.xcore.vbn": "vbn",
    "xdut.xcore.vbp": "vbp",
    "xdut.xcore.vbpc": "vbpc",
    "xdut.xcore.vcp": "vcp",
    "xdut.vg": "vg",
    "xdut.vcore": "vcore",
    "xdut.ibp": "ibp",
    "xdut.fb": "fb",
    "vref": "vref",
    "xdut.xcore.xptat_sr1": "xptat.sr1",
    "xdut.xcore.xptat_d2": "xptat.d2",
    "xdut.xcore.xptat_d3": "xptat.d3",
    "xdut.xcore.xptat_d4": "xptat.d4",
    "xdut.xcore.xptat_vnc": "xptat.vnc",
    "xdut.xcore.xptat_cbd": "xptat.cbd",
    "xdut.xcore.na": "na",
    "xdut.xcore.xctat_s7": "xctat.s7",
    "xdut.xcore.xctat_d5": "xctat.d5",
    "xdut.xcore.xctat_d8": "xctat.d8",
    "xdut.xcore.xctat_d9": "xctat.d9",
    "xdut.xcore.xsum_d10": "xsum.d10",
    "xdut.xcore.xsum_d11": "xsum.d11",
    "xdut.xcore.xsum_vr3": "xsum.vr3",
}

# first guesses for the whole circuit, as in the benches
WHOLE_GUESS = (".nodeset v(xdut.xcore.vbn)=0.5 v(xdut.xcore.vbp)={vdd-1.15} v(xdut.vg)=0.52 "
               "v(xdut.xcore.na)=0.9 v(xdut.xcore.vcp)={vdd-1.15} v(xdut.xcore.vbpc)={vdd-1.3} "
               "v(xdut.xcore.xptat_vnc)=0.85 v(xdut.vcore)=0.45 v(vref)=0.9")

# resistor strings: block, instance prefix
STRINGS = {"r1": ("nelda_ptat", "xr1_"), "r2": ("nelda_ctat", "xr2_"), "r3": ("nelda_sum", "xr3_")}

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


def quadratic(temps, values):
    """Parabola through the block runs' three temperatures."""
    return np.poly1d(np.polyfit(np.asarray(temps, float), np.asarray(values, float), 2))


# whole circuit

WHOLE = ".param range=1\n" + PINS + "xdut vdd 0 en range vref nelda_ref\n" + WHOLE_GUESS

# At the default reltol a sweep point can land 0.3 mV off the curve after gmin stepping. A deck line
# rather than an option in .control, so that it outlives the reset between the ranges.
WHOLE_OPTIONS = ".options reltol=1e-5"


def whole_deck(setup):
    vectors = " ".join(f"v({node})" for node in NODESETS)
    control = [
        f"dc temp {TEMP_LOW:g} {TEMP_HIGH:g} {WHOLE_STEP:g}",
        f"wrdata whole_hi.dat {vectors}",
        "alterparam range=0",
        "reset",
        f"dc temp {TEMP_LOW:g} {TEMP_HIGH:g} {WHOLE_STEP:g}",
        "wrdata whole_lo.dat v(vref) v(xdut.vcore) v(xdut.xcore.xptat_sr1)",
    ]
    return deck("nelda_ref over temperature, transistors with the extracted core", setup.includes(True),
                WHOLE + "\n" + WHOLE_OPTIONS, control)


def run_whole(setup):
    spice.run(whole_deck(setup), setup.folder / "whole", outputs=["whole_hi.dat", "whole_lo.dat"])
    high = spice.read(setup.folder / "whole" / "whole_hi.dat")
    low = spice.read(setup.folder / "whole" / "whole_lo.dat")

    # a kick that never releases raises the core current, so only the zero-current side fails here
    for name, data in (("0.9 V", high), ("0.6 V", low)):
        least = data["v(xdut.xcore.xptat_sr1)"].min()
        if least < VR1_LOW:
            raise ModelError(f"whole circuit on the {name} range: V(R1) falls to {least * 1e3:.1f} mV, "
                             f"under {VR1_LOW * 1e3:g} mV, so the core is not running")
    return high, low


# block runs

# the core's blocks without the start-up, and the buffer with its input forced from a source
BLOCKS = """xptat vdd 0 en vbp vbpc vbn ibp nelda_ptat
xctat vdd 0 en vbp vbpc vg vg vcp na nelda_ctat
xsum vdd 0 vbp vbpc vcp 0 vcore nelda_sum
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


def nodeset_line(nodesets):
    return ".nodeset " + " ".join(f"v({net})={value:.6g}" for net, value in nodesets.items())


def block_body(nodesets):
    return ".param range=1 vinp=0.45\n" + PINS + BLOCKS + nodeset_line(nodesets)


def block_deck(setup, temp, nodesets):
    control = [
        set_temperature(temp),
        "op",
        "let i10 = @m.xsum.xm10c.msky130_fd_pr__pfet_01v8[id]",
        "let i11 = @m.xsum.xm11c.msky130_fd_pr__pfet_01v8[id]",
        "wrdata core.dat v(xptat.sr1) v(vg) v(vcore) i10 i11",
        *force_input(temp),
        "wrdata buffer_hi.dat v(inp) v(fb) v(vref) v(xptat.sr1)",
        "alterparam range = 0",
        "reset",
        set_temperature(temp),
        "op",
        "wrdata buffer_lo.dat v(inp) v(fb) v(vref) v(xptat.sr1)",
    ]
    return deck(f"nelda blocks at {temp:g} C, no start-up, node sets from the whole circuit",
                setup.includes(False), block_body(nodesets), control)


def check_running(what, vr1):
    if not VR1_LOW <= vr1 <= VR1_HIGH:
        raise ModelError(f"{what}: V(R1) is {vr1 * 1e3:.1f} mV, outside {VR1_LOW * 1e3:g} to "
                         f"{VR1_HIGH * 1e3:g} mV, so the core is not in its running state")


def single(path):
    data = spice.read(path)
    return {name: float(values[0]) for name, values in data.items()}


def run_blocks(setup, whole, temp):
    nodesets = {block: float(np.interp(temp, whole["temp-sweep"], whole[f"v({net})"]))
                for net, block in NODESETS.items()}

    folder = setup.folder / f"blocks_{temp:g}"
    log = spice.run(block_deck(setup, temp, nodesets), folder,
                    outputs=["core.dat", "buffer_hi.dat", "buffer_lo.dat"])
    spice.check_temperatures(log, temp, BLOCK_ANALYSES, f"block run at {temp:g} C", ModelError)
    core = single(folder / "core.dat")
    high = single(folder / "buffer_hi.dat")
    low = single(folder / "buffer_lo.dat")

    # every op of the block run must hold the running state
    for what, value in (("core", core["v(xptat.sr1)"]), ("0.9 V buffer", high["v(xptat.sr1)"]),
                        ("0.6 V buffer", low["v(xptat.sr1)"])):
        check_running(f"block run at {temp:g} C ({what})", value)
    return {
        "vr1": core["v(xptat.sr1)"],
        "vgs6": core["v(vg)"],
        "vcore": core["v(vcore)"],
        "i10": abs(core["i10"]),
        "i11": abs(core["i11"]),
        "high": high,
        "low": low,
    }


# resistor runs

def resistor_string(netlist, cell, prefix):
    """Instance lines of one series string of a listed cell, and its top net."""
    lines, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0].lower().startswith(prefix):
            lines.append(line)
    if not lines:
        raise ModelError(f"no {prefix}* instances in {cell}")

    ends = [word for line in lines for word in line.split()[1:3]]
    tops = [net for net in ends if ends.count(net) == 1 and net != "VSS"]
    if len(tops) != 1 or "VSS" not in ends:
        raise ModelError(f"{prefix}* of {cell} is not one string to VSS")
    return lines, tops[0]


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
    strings = {name: resistor_string(netlist, cell, prefix) for name, (cell, prefix) in STRINGS.items()}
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
    }
    for key in ("high", "low"):
        gain = np.array([run[key]["v(vref)"] / run[key]["v(fb)"] for run in blocks])
        table[f"gain_{key}"] = gain
        table[f"offset_{key}"] = np.array([run[key]["v(vref)"] for run in blocks]) - gain * np.array(
            [run[key]["v(inp)"] for run in blocks])
    return table


def evaluate(table, fits, temps):
    """VCORE = R3 (a_P V_R1/R1 + a_C V_GS6/R2) and VREF = G VCORE + offset on each range."""
    curve = {name: quadratic(BLOCK_TEMPS, values)(temps) for name, values in table.items()}
    iptat = curve["vr1"] / resistance(fits["r1"], temps)
    ictat = curve["vgs6"] / resistance(fits["r2"], temps)
    vcore = resistance(fits["r3"], temps) * (curve["a_p"] * iptat + curve["a_c"] * ictat)
    return {
        "vcore": vcore,
        "high": curve["gain_high"] * vcore + curve["offset_high"],
        "low": curve["gain_low"] * vcore + curve["offset_low"],
    }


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


def main(argv=None):
    try:
        setup = command_setup("model of the reference from block runs, against the transistors", argv)
        whole_high, whole_low = run_whole(setup)
        blocks = [run_blocks(setup, whole_high, temp) for temp in BLOCK_TEMPS]

        # resistor strings biased at the block run's own drops at 27 C
        middle = blocks[BLOCK_TEMPS.index(TEMP_REF)]
        fits = run_resistors(setup, {"r1": middle["vr1"], "r2": middle["vgs6"], "r3": middle["vcore"]})

        table = parameters(blocks, fits)
        temps = np.arange(TEMP_LOW, TEMP_HIGH + SWEEP_STEP / 2, SWEEP_STEP)
        model = evaluate(table, fits, temps)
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

    # model curves
    for key, suffix in (("high", ""), ("low", "_lo")):
        box, curvature, zero = shape(temps, model[key])
        report(f"vref{suffix}_model_mv", float(np.interp(TEMP_REF, temps, model[key])) * 1e3, 5)
        report(f"tc{suffix}_model_ppm", box)
        report(f"curvature{suffix}_uv_c2", curvature)
        report(f"tzero{suffix}_c", zero)

    # block ptat slope against the whole circuit's
    block_slope = slope(BLOCK_TEMPS, table["vr1"])
    whole_slope = slope(whole_temps, whole_high["v(xdut.xcore.xptat_sr1)"])
    report("ptat_slope_err_pct", abs(block_slope / whole_slope - 1) * 100)

    # against the transistors
    report("err_lo_mv", np.abs(model["low"][points] - whole_low["v(vref)"]).max() * 1e3)
    report("err_mv", np.abs(model["high"][points] - whole_high["v(vref)"]).max() * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
