import argparse
import math
from pathlib import Path

import numpy as np

from nelda import spice

RESISTORS = {
    "res_high_po": {"cell": "sky130_fd_pr__res_high_po_0p35", "width": 0.35, "body": True},
    "res_generic_po": {"cell": "sky130_fd_pr__res_generic_po", "width": 1.0, "body": False},
    "res_xhigh_po": {"cell": "sky130_fd_pr__res_xhigh_po_0p35", "width": 0.35, "body": True},
    "res_high_po_1p41": {"cell": "sky130_fd_pr__res_high_po_1p41", "width": 1.41, "body": True},
}
PAIR_TYPES = ("res_high_po", "res_generic_po")
CORNERS = ("tt", "ss_cold", "ff_hot")
LENGTHS = (20.0, 40.0)
BIAS = 0.1
FORCED_CURRENT = 10e-6
TEMP_REF = 27.0
TEMP_LOW, TEMP_HIGH = -40.0, 85.0

# the loop limits are set explicitly so that a slow or stuck solve fails by count
ITERATION_LIMITS = ".option itl1=100 itl2=50"

PTAT_RATIO = 8
M6_CURRENT = 0.75e-6
M6_WIDTH, M6_LENGTH = 10.0, 1.0
BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19


def fit_tc(temps, resistance, tref=TEMP_REF):
    """R(tref), tc1 and tc2 of R = R(tref) (1 + tc1 dT + tc2 dT^2)."""
    delta = np.asarray(temps, float) - tref
    second, first, constant = np.polyfit(delta, np.asarray(resistance, float), 2)
    return constant, first / constant, second / constant


def sheet_and_end(short_ohm, long_ohm, width, lengths=LENGTHS):
    """Sheet resistance per drawn square and the summed end resistance from two lengths."""
    squares = np.asarray(lengths, float) / width
    sheet = (long_ohm - short_ohm) / (squares[1] - squares[0])
    return sheet, short_ohm - sheet * squares[0]


def resistor_deck(kind, corner):
    entry = RESISTORS[kind]
    lines = [f"R(T) of {kind} at {corner}", spice.header(corner), ITERATION_LIMITS]
    substrate = " 0" if entry["body"] else ""
    width = "" if entry["body"] else f" w={entry['width']:g}"

    vectors = []
    for index, length in enumerate(LENGTHS):
        lines.append(f"xr{index} n{index} 0{substrate} {entry['cell']}{width} l={length:g}")
        lines.append(f"v{index} n{index} 0 {BIAS:g}")
        vectors.append(f"i(v{index})")

    # a current-forced copy shows a false operating point if the solver finds one
    lines.append(f"xrf nf 0{substrate} {entry['cell']}{width} l={LENGTHS[0]:g}")
    lines.append(f"if 0 nf {FORCED_CURRENT:g}")
    vectors.append("v(nf)")

    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc temp {TEMP_LOW:g} {TEMP_HIGH:g} 5",
        "wrdata rt.dat " + " ".join(vectors),
        "rusage totiter",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def iterations(log):
    for line in log.splitlines():
        if line.strip().startswith("Total iterations"):
            return int(line.split("=")[1])
    return None


def measure_resistor(kind, corner, folder):
    run_folder = Path(folder) / f"{kind}_{corner}"
    log = spice.run(resistor_deck(kind, corner), run_folder, outputs=["rt.dat"])
    data = spice.read(run_folder / "rt.dat")
    temps = data["temp-sweep"]

    fits = [fit_tc(temps, BIAS / np.abs(data[f"i(v{index})"])) for index in range(len(LENGTHS))]
    sheet, end = sheet_and_end(fits[0][0], fits[1][0], RESISTORS[kind]["width"])
    forced = fit_tc(temps, np.abs(data["v(nf)"]) / FORCED_CURRENT)
    return {
        "kind": kind,
        "corner": corner,
        "r_ohm": fits[0][0],
        "tc1": fits[0][1],
        "tc2": fits[0][2],
        "sheet": sheet,
        "end": end,
        "forced_ohm": forced[0],
        "forced_tc1": forced[1],
        "iterations": iterations(log),
        "points": len(temps),
    }


def vgs_deck(corner, coefficients):
    """Diode-connected M6 at a fixed current and at IPTAT through each R1 type."""
    area = 0.29 * M6_WIDTH
    perimeter = 2 * (M6_WIDTH + 0.29)
    device = (f"sky130_fd_pr__nfet_01v8 w={M6_WIDTH:g} l={M6_LENGTH:g} "
              f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
    lines = [f"VGS6(T) at {corner}", spice.header(corner), ITERATION_LIMITS]
    lines.append(f"xm0 g0 g0 0 0 {device}")
    lines.append(f"i0 0 g0 {M6_CURRENT:g}")

    # temper scales the bias as VT/R1(T) with R1 normalised to 27 C
    for index, kind in enumerate(PAIR_TYPES, start=1):
        tc1, tc2 = coefficients[kind]
        delta = f"(temper-{TEMP_REF:g})"
        lines.append(f"xm{index} g{index} g{index} 0 0 {device}")
        lines.append(f"b{index} 0 g{index} i={M6_CURRENT:g}*(temper+273.15)/{TEMP_REF + 273.15:g}"
                     f"/(1+{tc1:.6g}*{delta}+{tc2:.6g}*{delta}*{delta})")

    vectors = [f"v(g{index})" for index in range(len(PAIR_TYPES) + 1)]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc temp {TEMP_LOW:g} {TEMP_HIGH:g} 1",
        "wrdata vgs.dat " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure_vgs(corner, coefficients, folder):
    run_folder = Path(folder) / f"vgs6_{corner}"
    spice.run(vgs_deck(corner, coefficients), run_folder, outputs=["vgs.dat"])
    data = spice.read(run_folder / "vgs.dat")
    temps = data["temp-sweep"]
    fixed = data["v(g0)"]
    value, slope, curvature = np.polyfit(temps - TEMP_REF, fixed, 2)[::-1]
    return {
        "temps": temps,
        "fixed": fixed,
        "ptat": {kind: data[f"v(g{index})"] for index, kind in enumerate(PAIR_TYPES, start=1)},
        "vgs": value,
        "slope": slope,
        "curvature": curvature,
        "ptat_slope": {kind: slope_at(temps, data[f"v(g{index})"])
                       for index, kind in enumerate(PAIR_TYPES, start=1)},
    }


def resistance_factor(temps, tc1, tc2):
    delta = np.asarray(temps) - TEMP_REF
    return 1 + tc1 * delta + tc2 * delta ** 2


def slope_at(temps, values, tref=TEMP_REF):
    return float(np.polyval(np.polyder(np.polyfit(temps - tref, values, 3)), 0.0))


def cancel(temps, vgs6, factor_r1, factor_r2, ratio=None):
    """Weights of VCORE = x VT ln(N) R2/R1 + VGS6 for zero slope at 27 C, and the box spread."""
    temps = np.asarray(temps, float)
    ptat = BOLTZMANN_OVER_Q * (temps + 273.15) * math.log(PTAT_RATIO) * factor_r2 / factor_r1
    if ratio is None:
        ratio = -slope_at(temps, vgs6) / slope_at(temps, ptat)
    vcore = ratio * ptat + vgs6
    reference = float(np.interp(TEMP_REF, temps, vcore))
    box = (vcore.max() - vcore.min()) / (reference * (temps.max() - temps.min())) * 1e6
    share = float(np.interp(TEMP_REF, temps, ratio * ptat)) / reference
    return ratio, share, box


def pair_table(results, vgs_runs):
    rows = []
    for r1 in PAIR_TYPES:
        for r2 in PAIR_TYPES:
            row = {"r1": r1, "r2": r2}
            for corner in CORNERS:
                run = vgs_runs[corner]
                fit1 = results[(r1, corner)]
                fit2 = results[(r2, corner)]
                factor1 = resistance_factor(run["temps"], fit1["tc1"], fit1["tc2"])
                factor2 = resistance_factor(run["temps"], fit2["tc1"], fit2["tc2"])
                ratio = row.get("ratio")
                ratio, share, box = cancel(run["temps"], run["ptat"][r1], factor1, factor2, ratio)
                row.setdefault("ratio", ratio)
                row.setdefault("share", share)
                row[corner] = box
            rows.append(row)
    return rows


def print_tables(results, vgs_runs, rows):
    print("resistors, L = 20 um, -40 to 85 C, tc about 27 C")
    print(f"{'device':<15} {'corner':<8} {'R(27) ohm':>10} {'tc1 1/K':>10} {'tc2 1/K2':>10} "
          f"{'ohm/sq':>8} {'end ohm':>8} {'spread':>7} {'iter':>5}")
    for kind in RESISTORS:
        nominal = results[(kind, "tt")]["r_ohm"]
        for corner in CORNERS:
            fit = results[(kind, corner)]
            spread = (fit["r_ohm"] / nominal - 1) * 100
            print(f"{kind:<16} {corner:<8} {fit['r_ohm']:10.1f} {fit['tc1']:10.3e} {fit['tc2']:10.3e} "
                  f"{fit['sheet']:8.1f} {fit['end']:8.1f} {spread:+6.1f}% {fit['iterations']:>5}")

    print(f"\ncurrent-forced check at {FORCED_CURRENT * 1e6:g} uA, R(27) and tc1")
    for kind in RESISTORS:
        for corner in CORNERS:
            fit = results[(kind, corner)]
            print(f"{kind:<16} {corner:<8} {fit['forced_ohm']:10.1f} {fit['forced_tc1']:10.3e}")

    print(f"\nVGS6, nfet_01v8 W = {M6_WIDTH:g} um, L = {M6_LENGTH:g} um, {M6_CURRENT * 1e6:g} uA fixed")
    for corner in CORNERS:
        run = vgs_runs[corner]
        print(f"{corner:<8} VGS(27) = {run['vgs'] * 1e3:.1f} mV, slope = {run['slope'] * 1e3:.3f} mV/K, "
              f"curvature = {run['curvature'] * 1e6:.3f} uV/K2")
        for kind, slope in run["ptat_slope"].items():
            print(f"{'':<8} slope at IPTAT through {kind} = {slope * 1e3:.3f} mV/K")

    print("\nVCORE cancellation, ratio set for zero slope at 27 C at tt, box spread in ppm/C")
    print(f"{'R1':<15} {'R2 = R3':<15} {'PTAT share':>10} {'tt':>7} {'ss_cold':>8} {'ff_hot':>7}")
    for row in rows:
        print(f"{row['r1']:<15} {row['r2']:<15} {row['share']:10.3f} {row['tt']:7.1f} "
              f"{row['ss_cold']:8.1f} {row['ff_hot']:7.1f}")


def main():
    parser = argparse.ArgumentParser(description="resistor temperature coefficients and VCORE cancellation")
    parser.add_argument("--folder", default="build/resistors", help="where ngspice runs")
    arguments = parser.parse_args()

    results = {}
    for kind in RESISTORS:
        for corner in CORNERS:
            results[(kind, corner)] = measure_resistor(kind, corner, arguments.folder)

    vgs_runs = {}
    for corner in CORNERS:
        coefficients = {kind: (results[(kind, corner)]["tc1"], results[(kind, corner)]["tc2"])
                        for kind in PAIR_TYPES}
        vgs_runs[corner] = measure_vgs(corner, coefficients, arguments.folder)

    print_tables(results, vgs_runs, pair_table(results, vgs_runs))


if __name__ == "__main__":
    main()
