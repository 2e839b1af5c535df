import re
from pathlib import Path

import pytest

from nelda import tree


def switches(lines):
    found = []
    for line in lines:
        match = re.match(r"xt(\d)_(\d+) (\S+) (\S+) (\S+) VSS sky130_fd_pr__nfet_01v8", line)
        if match:
            found.append((match[3], match[4], match[5]))
    return found


def selected_tap(lines, code):
    # follow the one conducting switch from vt down to a tap
    levels = {}
    for bit in range(tree.BITS):
        levels[f"TRIM{bit}"] = bool(code >> bit & 1)
        levels[f"TRIMB{bit}"] = not levels[f"TRIM{bit}"]
    node = "VT"
    for _ in range(tree.BITS):
        on = [source for source, gate, drain in switches(lines) if drain == node and levels[gate]]
        assert len(on) == 1, (code, node, on)
        node = on[0]
    return node


def test_cell_matches_generator():
    text = tree.CELL.read_text()
    assert tree.rewrite(text) == text


def test_every_code_picks_its_own_tap():
    lines = tree.section()
    for code in range(tree.TAPS):
        assert selected_tap(lines, code) == tree.tap(code)


def test_string_runs_from_foot_to_vr3():
    resistors = [line.split()[1:3] for line in tree.section() if line.startswith("xrt_")]
    assert resistors[0] == ["S0", "S1"]
    assert resistors[-1] == ["S62", "VR3"]
    assert len(resistors) == tree.TAPS - 1


def test_swapped_levels_are_seen():
    lines = [line.replace("TRIMB0", "X").replace("TRIMB1", "TRIMB0").replace("X", "TRIMB1")
             if line.startswith(("xt0_", "xt1_")) else line for line in tree.section()]
    lines = [re.sub(r" TRIM([01]) ", lambda m: f" TRIM{1 - int(m[1])} ", line)
             if line.startswith(("xt0_", "xt1_")) else line for line in lines]
    picked = [selected_tap(lines, code) for code in range(4)]
    assert picked != [tree.tap(code) for code in range(4)]


def test_missing_markers_fail(tmp_path):
    with pytest.raises(SystemExit):
        tree.rewrite("* no section here\n")
