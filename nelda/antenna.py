import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

GDS_FOLDER = Path("build/gds")
OUT = Path("build/antenna")
TIMEOUT = 600

VIOLATION = re.compile(r"Antenna violation detected at plane (\S+)\s*$")
RATIO = re.compile(r"Effective antenna ratio (\S+) > limit (\S+)\s*$")
GATE = re.compile(r"Gate rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)\s*$")
STARTED = "Running antenna checks."
FINISHED = "antennacheck finished."

# magic's answers when the cell was not in the GDS, after which it checks an empty cell
NO_CELL = ("couldn't be read", "Creating new cell", "There is nothing here to extract")


class AntennaError(RuntimeError):
    pass


@dataclass
class Violation:
    plane: str
    ratio: float
    limit: float
    gate: str = ""

    def __str__(self):
        text = f"{self.plane}: ratio {self.ratio:g} > limit {self.limit:g}"
        return text + (f", gate rect {self.gate} (magic internal units)" if self.gate else "")


def script(cell, gds):
    lines = ["crashbackups stop", "drc off", f"gds read {gds}", f"load {cell}", "select top cell",
             "extract do local", "extract all", "antennacheck debug", "antennacheck", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def number(text, line):
    try:
        return float(text)
    except ValueError:
        raise AntennaError(f"cannot read the figures of {line!r}") from None


def parse(log):
    """Violations of one antennacheck debug run, from its log."""
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    for mark in NO_CELL:
        if any(mark in line for line in lines):
            raise AntennaError(f"magic did not check the drawn cell ({mark!r} in its log)")
    if lines.count(STARTED) != 1:
        raise AntennaError("the antenna check never started")
    if lines.count(FINISHED) != 1:
        raise AntennaError(f"the antenna check never finished (no {FINISHED!r} line)")

    violations = []
    for index, line in enumerate(lines):
        lowered = line.lower()
        if "antenna violation" in lowered:
            found = VIOLATION.match(line)
            if not found:
                raise AntennaError(f"cannot read {line!r}")
            following = lines[index + 1] if index + 1 < len(lines) else ""
            ratio = RATIO.match(following)
            if not ratio:
                raise AntennaError(f"the violation at plane {found[1]} gives no ratio and limit")
            violation = Violation(found[1], number(ratio[1], following), number(ratio[2], following))
            if not violation.ratio > violation.limit:
                raise AntennaError(f"the violation at plane {violation.plane} gives a ratio under its limit")
            violations.append(violation)
        elif "antenna ratio" in lowered:
            if index == 0 or not VIOLATION.match(lines[index - 1]):
                raise AntennaError(f"a ratio line follows no violation: {line!r}")
        elif lowered.startswith("gate rect"):
            if not (violations and GATE.match(line)):
                raise AntennaError(f"cannot read {line!r}")
            violations[-1].gate = line.partition("rect ")[2]
    return violations


def check(cell, gds, out, timeout=TIMEOUT):
    """Run magic's antenna check on one cell, and return its violations."""
    gds = Path(gds)
    if not gds.is_file():
        raise AntennaError(f"missing {gds}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AntennaError("PDK_ROOT is not set")
    rcfile = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise AntennaError(f"missing {rcfile}")

    folder = Path(out) / cell
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "script.tcl").write_text(script(cell, gds.resolve()))
    log = folder / "magic.log"
    log.unlink(missing_ok=True)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "script.tcl"]

    # stdin is closed so that magic ends, rather than waiting for input, when the script stops early
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise AntennaError(f"magic ran past {timeout} s on {cell}") from None
    except OSError as error:
        raise AntennaError(f"cannot run magic: {error}") from None
    # magic prints its progress on stdout and the violations on stderr, so the two are read one after the other
    text = result.stdout + "\n" + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise AntennaError(f"magic exited with {result.returncode}, see {log}")
    try:
        return parse(text)
    except AntennaError as error:
        raise AntennaError(f"{error}, see {log}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="magic's antenna check on every drawn GDS")
    parser.add_argument("--gds", type=Path, default=GDS_FOLDER, help="folder of the drawn GDS, one cell a file")
    parser.add_argument("--out", type=Path, default=OUT, help="run folders, one a cell")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="seconds a cell")
    arguments = parser.parse_args(argv)

    files = sorted(arguments.gds.glob("*.gds"))
    if not files:
        print(f"antenna: no GDS under {arguments.gds}", file=sys.stderr)
        return 1

    failed = 0
    for gds in files:
        cell = gds.stem
        try:
            violations = check(cell, gds, arguments.out, arguments.timeout)
        except AntennaError as error:
            print(f"{cell}: antenna check failed: {error}")
            failed += 1
            continue
        for violation in violations:
            print(f"{cell}: violation at {violation}")
        count = len(violations)
        print(f"{cell}: {count} antenna violation{'s' * (count != 1)}")
        failed += bool(violations)

    print(f"antenna: {len(files)} cells checked, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
