import argparse
import sys
from pathlib import Path

BITS = 6
TAPS = 1 << BITS
CELL = Path("cells/nelda_sum.spice")
BEGIN = "* trim string and tree, typed out by nelda/tree.py"
END = "* end of trim string and tree"

STRING_LENGTH = 1.3
SWITCH = "w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94"
INVERTER = "w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42"


def tap(k):
    return "VR3" if k == TAPS - 1 else f"S{k}"


def node(level, k):
    return "VT" if level == BITS else f"N{level}_{k}"


def section():
    lines = [BEGIN]

    lines.append("* fine string across xr3_9, s0 at its foot and vr3 at its head")
    for k in range(TAPS - 1):
        lines.append(f"xrt_{k + 1} {tap(k)} {tap(k + 1)} VSS sky130_fd_pr__res_high_po_1p41 l={STRING_LENGTH:g}")

    lines.append("* complements of the code")
    for bit in range(BITS):
        lines.append(f"xtb{bit}p TRIMB{bit} TRIM{bit} VDD VDD sky130_fd_pr__pfet_01v8 {INVERTER}")
        lines.append(f"xtb{bit}n TRIMB{bit} TRIM{bit} VSS VSS sky130_fd_pr__nfet_01v8 {INVERTER}")

    for level in range(BITS):
        lines.append(f"* tree level {level}, trim{level}")
        for k in range(TAPS >> level):
            source = tap(k) if level == 0 else node(level, k)
            gate = f"TRIM{level}" if k % 2 else f"TRIMB{level}"
            lines.append(f"xt{level}_{k} {source} {gate} {node(level + 1, k // 2)} VSS "
                         f"sky130_fd_pr__nfet_01v8 {SWITCH}")

    lines.append(END)
    return lines


def rewrite(text):
    lines = text.splitlines()
    try:
        start, stop = lines.index(BEGIN), lines.index(END)
    except ValueError:
        raise SystemExit(f"{CELL}: no trim section markers")
    return "\n".join(lines[:start] + section() + lines[stop + 1:]) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--check", action="store_true", help="fail if the cell differs from the generator")
    args = parser.parse_args()
    text = CELL.read_text()
    new = rewrite(text)
    if args.check:
        if new != text:
            print(f"{CELL} differs from nelda/tree.py", file=sys.stderr)
            return 1
        return 0
    CELL.write_text(new)
    return 0


if __name__ == "__main__":
    sys.exit(main())
