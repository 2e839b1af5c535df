"""Block benches at the crossings of the specification's ranges, outside sign-off."""

import argparse
import csv
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from nelda.spice import ERROR_LINE

CONFIG = "crossings/nelda_crossings.toml"
OUT = Path("build/crossings")
CORES = 3
TEMPS = [-40, 85]
SUPPLIES = [1.62, 1.98]

CORNERS = {
    "ss_cold": "ss, res and cap high",
    "ff_hot": "ff, res and cap low",
    "ss_rc_low": "ss, res and cap low",
    "ff_rc_high": "ff, res and cap high",
}

# the sign-off corners themselves come with the sweeps and are left out of the tables
SIGNOFF_POINTS = {("ss_cold", -40, 1.62), ("ff_hot", 85, 1.98)}

# a figure as a bench or its post prints it
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# the decap deck has no supply, so it takes no supply sweep
RUNS = [
    ("blocks", ["startup", "kick", "ptat", "stab_buf", "headroom", "core_headroom", "stab_ctat", "main", "psrr", "ramp"], list(CORNERS),
     SUPPLIES),
    ("decap", ["decap"], list(CORNERS), None),
]

# supply interruptions that CI leaves out: 1 ms off at ss_cold, and tt and ff at -40 C and 1.62 V
INTERRUPTIONS = [
    ("interrupt_long", ["ss_cold"], ["toff=1m"]),
    ("interrupt_cold", ["tt", "ff_hot"], ["temp=-40", "vdd=1.62", "toff=20u,200u"]),
]


def specification(benches):
    """Rows judged by these benches, less those held to the typical corner, mismatch rows and repeats."""
    rows, seen = [], set()
    for path in ("signoff/nelda_ref.limits.toml", "signoff/nelda_ref.toml"):
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            key = (row["figure"], row.get("min"), row.get("max"))
            if row["figure"].split(".")[0] not in benches or row.get("corners") == ["tt"] or "samples" in row or key in seen:
                continue
            seen.add(key)
            rows.append(row)
    return rows


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g} {unit}"
    elif "min" in row:
        text = f"at least {row['min']:g} {unit}"
    else:
        text = f"at most {row['max']:g} {unit}"
    return text + " (stretch)" * row.get("stretch", False)


def figure_text(row, value):
    return "none" if value is None else f"{value:.4g} {row.get('unit', '')}".rstrip()


def verdict(row, value):
    if value is None:
        return "failed, no figure"
    if row.get("min", value) <= value <= row.get("max", value):
        return "met"
    return "missed stretch" if row.get("stretch") else "missed"


def simulate(name, command):
    start = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (OUT / f"{name}.log").write_text(result.stdout + result.stderr)
    return seconds


def sweep(supplies):
    at = ["temp=" + ",".join(map(str, TEMPS))]
    return at + ["vdd=" + ",".join(map(str, supplies))] if supplies else at


def run(name, benches, corners, at, jobs=CORES):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners)]
    for setting in at:
        command += ["--at", setting]
    command += ["-j", str(jobs), "--out", str(OUT / name)]
    seconds = simulate(name, command)

    # signoff exits 1 on any missed row, so only a missing table means that the run itself broke;
    # a run that gave no value stays in as None
    figures = {}
    values = OUT / name / "spec" / "values.csv"
    if not values.exists():
        print(f"{shlex.join(command)} wrote no figures, see {OUT / name}.log", file=sys.stderr)
        return command, seconds, figures
    with open(values) as stream:
        for line in csv.DictReader(stream):
            figures[line["row"], line["where"]] = float(line["value"]) if line["value"] else None
    return command, seconds, figures


def interruptions(jobs):
    """The supply interruptions of INTERRUPTIONS, judged by the rows of bench interrupt."""
    rows = {row["name"]: row for row in specification(["interrupt"])}
    table = [("where", "row", "figure", "limit", "verdict")]
    commands, total = [], 0.0
    for name, corners, at in INTERRUPTIONS:
        command, seconds, figures = run(name, ["interrupt"], corners, at, jobs)
        total += seconds
        commands += [f"{name}, {seconds:.0f} s::", "", "    " + shlex.join(command), ""]
        judged = [(where, row_name, value) for (row_name, where), value in sorted(figures.items()) if row_name in rows]
        if not judged:
            table.append((" ".join(corners + at), "every row", "none", "", "failed, no figure"))
        for where, row_name, value in judged:
            row = rows[row_name]
            table.append((where, row_name, figure_text(row, value), limit_text(row), verdict(row, value)))
    return table, commands, total


def simple_table(table):
    widths = [max(len(line[column]) for line in table) for column in range(len(table[0]))]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in table]
    return [rule, body[0], rule, *body[1:], rule]


def git(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, text=True).stdout.rstrip()


# mismatch samples at one crossing

def sample_figures(folder):
    """Figures that each mismatch sample printed, by sample number."""
    samples = {}
    for run_folder in folder.glob("*_sample_*"):
        figures = {}
        for name in ("run.log", "post.log"):
            path = run_folder / name
            if not path.is_file():
                continue
            text = path.read_text(errors="replace")

            # an ngspice error voids the sample, whatever it printed before
            if any(ERROR_LINE.match(line) for line in text.splitlines()):
                figures = {}
                break
            for line in text.splitlines():
                found = FIGURE_LINE.match(line)
                if not found:
                    continue
                try:
                    figures[found[1]] = float(found[2])
                except ValueError:
                    figures.pop(found[1], None)
        samples[int(run_folder.name.rpartition("_sample_")[2])] = figures
    return samples


def margin(row, value):
    """Distance of a figure inside its limits, negative outside."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def worst_sample(row, samples):
    """The sample with the least margin, or one that printed no figure, with its value."""
    figure = row["figure"].split(".")[1]
    missing = [number for number, figures in sorted(samples.items()) if figure not in figures]
    if missing:
        return missing[0], None
    return min(((number, figures[figure]) for number, figures in samples.items()),
               key=lambda item: margin(row, item[1]))


def sampled(bench, corner, temp, vdd, samples, jobs):
    name = f"samples_{bench}_{corner}"
    folder = OUT / name

    # samples of an earlier, longer run would be counted with these
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"temp={temp:g}", "--at", f"vdd={vdd:g}",
               "--samples", str(samples), "-j", str(jobs), "--out", str(folder)]
    seconds = simulate(name, command)

    runs = sample_figures(folder / "spec" / bench)
    if sorted(runs) != list(range(1, samples + 1)):
        print(f"{shlex.join(command)} left {len(runs)} of {samples} samples, see {OUT / name}.log", file=sys.stderr)
        return 1
    rows = specification([bench])
    if not rows:
        print(f"no row is judged on {bench}", file=sys.stderr)
        return 1

    table = [("row", "worst sample", "figure", "limit", "verdict")]
    for row in rows:
        number, value = worst_sample(row, runs)
        table.append((row["name"], str(number), figure_text(row, value), limit_text(row), verdict(row, value)))
    title = f"{bench}, {samples} mismatch samples, {CORNERS[corner]}, {temp:g} C, {vdd:g} V ({corner})"
    lines = [title, "~" * len(title), "", "::", "", "    " + shlex.join(command), "",
             f"Wall time {seconds:.0f} s.", "", *simple_table(table), ""]
    (OUT / f"{name}.rst").write_text("\n".join(lines))
    print("\n".join(lines))
    return 0 if all(line[-1] in ("met", "missed stretch") for line in table[1:]) else 1


def arguments(argv):
    parser = argparse.ArgumentParser(description="block benches at the crossings of the specification's ranges")
    parser.add_argument("--bench", help="run this bench alone, with mismatch, at one crossing")
    parser.add_argument("--corner", default="ss_rc_low", choices=list(CORNERS))
    parser.add_argument("--temp", type=float, default=-40.0)
    parser.add_argument("--vdd", type=float, default=1.62)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=CORES, help="parallel ngspice runs")
    parser.add_argument("--interrupt", action="store_true", help="run the supply interruptions alone")
    return parser.parse_args(argv)


def interruptions_only(jobs):
    table, commands, total = interruptions(jobs)
    lines = [f"Commit {git('log', '-1', '--format=%h')}.", "", f"Total wall time {total:.0f} s.", "", *commands,
             *simple_table(table), ""]
    (OUT / "interruptions.rst").write_text("\n".join(lines))
    print("\n".join(lines))
    return 0 if all(line[-1] == "met" for line in table[1:]) else 1


def main(argv=None):
    options = arguments(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    if options.bench:
        return sampled(options.bench, options.corner, options.temp, options.vdd, options.samples, options.jobs)
    if options.interrupt:
        return interruptions_only(options.jobs)

    points = [(corner, temp, vdd) for corner in CORNERS for temp in TEMPS for vdd in SUPPLIES
              if (corner, temp, vdd) not in SIGNOFF_POINTS]
    tables = {point: [("bench", "row", "figure", "limit", "verdict")] for point in points}
    misses = [("crossing", "row", "figure", "limit", "verdict")]
    commands, total = [], 0.0

    for name, benches, corners, supplies in RUNS:
        command, seconds, figures = run(name, benches, corners, sweep(supplies), jobs=options.jobs)
        total += seconds
        commands += [f"{name}, {seconds:.0f} s::", "", "    " + shlex.join(command), ""]
        rows = specification(benches)
        for corner, temp, vdd in (point for point in points if point[0] in corners):
            where = f"{corner} temp={float(temp)}" + (f" vdd={vdd}" if supplies else "")
            for row in rows:
                value = figures.get((row["name"], where))
                line = (row["figure"].split(".")[0], row["name"], figure_text(row, value), limit_text(row),
                        verdict(row, value))
                tables[corner, temp, vdd].append(line)
                if line[-1] != "met":
                    misses.append((f"{corner}, {temp} C, {vdd} V", *line[1:]))

    table, interruption_commands, seconds = interruptions(options.jobs)
    total += seconds
    commands += interruption_commands
    misses += [line for line in table[1:] if line[-1] != "met"]

    changes = git("status", "--short", "cells", "layout", "benches") or "none"
    lines = [f"Commit {git('log', '-1', '--format=%h')}, changes under cells, layout and benches "
             "(git status --short cells layout benches)::", "",
             *("    " + line for line in changes.splitlines()), "",
             f"Total wall time {total:.0f} s.", "", *commands]
    lines += ["Missed and failed", "~" * 17, "", *(simple_table(misses) if len(misses) > 1 else ["none"]), ""]
    for (corner, temp, vdd), point_table in tables.items():
        title = f"{CORNERS[corner]}, {temp} C, {vdd} V ({corner})"
        lines += [title, "~" * len(title), "", *simple_table(point_table), ""]
    title = "Supply interruptions"
    lines += [title, "~" * len(title), "", *simple_table(table), ""]
    (OUT / "figures.rst").write_text("\n".join(lines))
    print(f"{OUT / 'figures.rst'}: {total:.0f} s, {len(misses) - 1} rows missed or failed")
    return 1 if any(line[-1] in ("missed", "failed, no figure") for line in misses[1:]) else 0


if __name__ == "__main__":
    sys.exit(main())
