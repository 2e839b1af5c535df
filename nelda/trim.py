import math

BITS = 6
CODES = 1 << BITS
MIDDLE = CODES // 2
TARGET = 0.9

# production conditions
TEMP = 27.0
VDD = 1.8

# res_high_po_1p41 of the kit at tt: body sheet, head (ohm um over the head width), and the model's own
# width and length corrections
BODY_SHEET = 325.0
HEAD = 345.8312
WIDTH = 1.41 - 0.001
HEAD_WIDTH = WIDTH + 0.1558
LENGTH_EXTRA = 0.247

# r3: eight units below the span, one unit across it with the fine string in parallel
UNIT_LENGTH = 32.15
STRING_LENGTH = 1.3
UNITS_BELOW = 8


class TrimError(ValueError):
    pass


def unit_resistance(length):
    return HEAD / HEAD_WIDTH + BODY_SHEET * (length + LENGTH_EXTRA) / WIDTH


def tap_step(unit, string):
    """Resistance that one tap adds, with the 63 string units across one r3 unit."""
    return string * unit / (unit + (CODES - 1) * string)


def step_share(unit=None, string=None):
    """Step as a share of the middle code's tap, which is VREF's share too."""
    unit = unit_resistance(UNIT_LENGTH) if unit is None else unit
    string = unit_resistance(STRING_LENGTH) if string is None else string
    step = tap_step(unit, string)
    return step / (UNITS_BELOW * unit + MIDDLE * step)


# 0.1556 % at the lengths of the cell
STEP = step_share()


def predicted(vref_middle, code, step=STEP):
    return vref_middle * (1 + (code - MIDDLE) * step)


def round_half_away(value):
    return int(math.copysign(math.floor(abs(value) + 0.5), value))


def one_shot(vref_middle, step=STEP, target=TARGET):
    """Code from one measurement at the middle code, clamped to the tree."""
    if not (isinstance(vref_middle, (int, float)) and math.isfinite(vref_middle) and vref_middle > 0):
        raise TrimError(f"middle-code VREF {vref_middle!r} is not a positive voltage")
    if not 0 < step < 1:
        raise TrimError(f"step {step!r} is not a share of VREF")
    code = MIDDLE + round_half_away((target / vref_middle - 1) / step)
    return min(max(code, 0), CODES - 1)


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise TrimError(f"code {code!r} is not an integer from 0 to {CODES - 1}")
    return code


def bits(code):
    """Bits as written, TRIM5 first: 32 is '100000'."""
    return format(check_code(code), f"0{BITS}b")


def code(written):
    if not isinstance(written, str) or len(written) != BITS or set(written) - {"0", "1"}:
        raise TrimError(f"{written!r} is not {BITS} bits of 0 and 1")
    return int(written, 2)


def bit_level(bit):
    """Level of one bit of a bench code source v(code), 0 or 1; the half keeps floor() clear of rounding."""
    return f"(floor((v(code) + 0.5) / {1 << bit}) - 2 * floor((v(code) + 0.5) / {2 << bit}))"


def pins(code):
    """Levels of TRIM0 to TRIM5, in pin order."""
    check_code(code)
    return [(code >> bit) & 1 for bit in range(BITS)]
