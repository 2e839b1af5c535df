"""Block benches at the crossings of the specification's ranges, outside sign-off."""

import csv
import shlex
import subprocess
import sys
import time
import tomllib
from pathlib import Path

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

# the decap deck has no supply, so it takes no supply sweep
RUNS = [
    ("blocks", ["startup", "kick", "ptat", "stab_buf", "headroom", "stab_ctat", "main", "psrr"], list(CORNERS), SUPPLIES),
    ("decap", ["decap"], list(CORNERS), None),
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


def verdict(row, value):
    if value is None:
        return "failed, no figure"
    if row.get("min", value) <= value <= row.get("max", value):
        return "met"
    return "missed stretch" if row.get("stretch") else "missed"


def run(name, benches, corners, supplies):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners),
               "--at", "temp=" + ",".join(map(str, TEMPS))]
    if supplies:
        command += ["--at", "vdd=" + ",".join(map(str, supplies))]
    command += ["-j", str(CORES), "--out", str(OUT / name)]
    start = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (OUT / f"{name}.log").write_text(result.stdout + result.stderr)

    # signoff exits 1 on any missed row, so only a missing table means that the run itself broke
    figures = {}
    values = OUT / name / "spec" / "values.csv"
    if not values.exists():
        print(f"{shlex.join(command)} wrote no figures, see {OUT / name}.log", file=sys.stderr)
        return command, seconds, figures
    with open(values) as stream:
        for line in csv.DictReader(stream):
            if line["value"]:
                figures[line["row"], line["where"]] = float(line["value"])
    return command, seconds, figures


def simple_table(table):
    widths = [max(len(line[column]) for line in table) for column in range(len(table[0]))]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in table]
    return [rule, body[0], rule, *body[1:], rule]


def git(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, text=True).stdout.rstrip()


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    points = [(corner, temp, vdd) for corner in CORNERS for temp in TEMPS for vdd in SUPPLIES
              if (corner, temp, vdd) not in SIGNOFF_POINTS]
    tables = {point: [("bench", "row", "figure", "limit", "verdict")] for point in points}
    misses = [("crossing", "row", "figure", "limit", "verdict")]
    commands, total = [], 0.0

    for name, benches, corners, supplies in RUNS:
        command, seconds, figures = run(name, benches, corners, supplies)
        total += seconds
        commands += [f"{name}, {seconds:.0f} s::", "", "    " + shlex.join(command), ""]
        rows = specification(benches)
        for corner, temp, vdd in (point for point in points if point[0] in corners):
            where = f"{corner} temp={float(temp)}" + (f" vdd={vdd}" if supplies else "")
            for row in rows:
                value = figures.get((row["name"], where))
                shown = "none" if value is None else f"{value:.4g} {row.get('unit', '')}".rstrip()
                line = (row["figure"].split(".")[0], row["name"], shown, limit_text(row), verdict(row, value))
                tables[corner, temp, vdd].append(line)
                if line[-1] != "met":
                    misses.append((f"{corner}, {temp} C, {vdd} V", *line[1:]))

    changes = git("status", "--short", "cells", "layout", "benches") or "none"
    lines = [f"Commit {git('log', '-1', '--format=%h')}, changes under cells, layout and benches "
             "(git status --short cells layout benches)::", "",
             *("    " + line for line in changes.splitlines()), "",
             f"Total wall time {total:.0f} s.", "", *commands]
    lines += ["Missed and failed", "~" * 17, "", *(simple_table(misses) if len(misses) > 1 else ["none"]), ""]
    for (corner, temp, vdd), table in tables.items():
        title = f"{CORNERS[corner]}, {temp} C, {vdd} V ({corner})"
        lines += [title, "~" * len(title), "", *simple_table(table), ""]
    (OUT / "figures.rst").write_text("\n".join(lines))
    print(f"{OUT / 'figures.rst'}: {total:.0f} s, {len(misses) - 1} rows missed or failed")


if __name__ == "__main__":
    main()
