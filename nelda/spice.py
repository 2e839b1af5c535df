import os
import re
import subprocess
from pathlib import Path

import numpy as np

CORNERS = {
    "tt": {"fet": "tt", "vdd": 1.8, "temp": 27.0, "res": "nom", "cap": "nom"},
    "ss_cold": {"fet": "ss", "vdd": 1.62, "temp": -40.0, "res": "high", "cap": "high"},
    "ff_hot": {"fet": "ff", "vdd": 1.98, "temp": 85.0, "res": "low", "cap": "low"},
}

# the rescap files call the nominal passive corner "typical"
RESCAP_NAMES = {"nom": "typical", "high": "high", "low": "low"}


class SpiceError(RuntimeError):
    pass


def library_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    return Path(root) / "sky130A" / "libs.tech" / "combined"


def library_section(name, lib_path):
    lines = Path(lib_path).read_text().splitlines()
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib" and words[1] == name:
            start = index + 1
        elif start is not None and words[:1] == [".endl"]:
            return lines[start:index]
    raise SpiceError(f"no section {name} in {lib_path}")


def format_number(value):
    return f"{value:g}"


def header(corner, temp=None, mismatch=False, seed=1):
    """Model lines for a corner, as the sign-off tool writes them."""
    if corner not in CORNERS:
        raise SpiceError(f"unknown corner {corner}")
    setting = CORNERS[corner]
    base = library_dir()
    section = setting["fet"] + ("_mm" if mismatch else "")
    text = []

    # the kit pairs res/cap corners with tt only, so swap them in here
    res, cap = setting["res"], setting["cap"]
    swaps = {
        "parameters_res_nom": f"parameters_res_{res}",
        "parameters_cap_nom": f"parameters_cap_{cap}",
        "res_typical__cap_typical": f"res_{RESCAP_NAMES[res]}__cap_{RESCAP_NAMES[cap]}",
    }

    for line in library_section(section, base / "sky130.lib.spice"):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".param":
            text.append(line.strip())
        elif keyword == ".include":
            path = words[1].strip("'\"")
            for old, new in swaps.items():
                path = path.replace(old, new)
            full = base / path
            if not full.exists():
                raise SpiceError(f"missing model file {full}")
            text.append(f".include {full}")

    text.append(f".option seed={seed}")
    text.append(f".temp {format_number(setting['temp'] if temp is None else temp)}")
    text.append(f".param vdd={format_number(setting['vdd'])}")
    return "\n".join(text) + "\n"


TEMPERATURE_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")

ERROR_LINE = re.compile(r"^\s*(error|.*simulation interrupted|.*could not find a valid modelname)",
                        re.IGNORECASE)


def run(deck_text, folder, name="deck", outputs=()):
    """Run a deck in ngspice batch mode and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.cir"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)

    # drop stale outputs so a silent failure cannot pass on old data
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)

    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode}, see {log}")
    errors = [line for line in text.splitlines() if ERROR_LINE.match(line)]
    if errors:
        raise SpiceError(f"ngspice reported {errors[0].strip()!r}, see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise SpiceError(f"ngspice wrote no {output}, see {log}")
    return text


def analysis_temperatures(log):
    """Temperature of each analysis of a run, in the order of its log."""
    try:
        return [float(value) for value in TEMPERATURE_LINE.findall(log)]
    except ValueError:
        raise SpiceError("a temperature in the log is not a number") from None


def check_temperatures(log, target, count, what, error=SpiceError):
    """Every analysis of a run at its target, so that a reset cannot fall back to the deck's own temperature."""
    temps = analysis_temperatures(log)
    if len(temps) != count:
        raise error(f"{what}: the log gives the temperature of {len(temps)} analyses, not {count}")
    wrong = [temp for temp in temps if abs(temp - target) > 1e-6]
    if wrong:
        ran = ", ".join(f"{temp:g}" for temp in wrong)
        raise error(f"{what}: analyses ran at {ran} C, not at {target:g} C")
    return temps


def read(path):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by name."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no wrdata file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SpiceError(f"{path} holds no data")

    names = lines[0]
    if len(set(names)) != len(names):
        raise SpiceError(f"{path} repeats a column name")
    try:
        rows = [[float(word) for word in words] for words in lines[1:]]
    except ValueError as error:
        raise SpiceError(f"{path} is not numeric: {error}") from None
    if any(len(row) != len(names) for row in rows):
        raise SpiceError(f"{path} has rows of the wrong length")

    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}
