"""Figures from ngspice wrdata files (single scale, named columns).

Run as ``python -m nelda.measure SUBCOMMAND FILE [options]``. Each figure is
printed as ``name = number``. On any failure the reason goes to stderr, no
figure is printed and the exit status is 1.
"""

import argparse
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


class Table:
    def __init__(self, names, data, path):
        self.names = names
        self.data = data
        self.path = path
        self.scale = data[:, 0]

    def column(self, name):
        lowered = [item.lower() for item in self.names]
        if name.lower() not in lowered:
            raise MeasureError(f"{self.path} has no column {name} (it has {' '.join(self.names)})")
        return self.data[:, lowered.index(name.lower())]

    def check_time(self, time, what):
        if not self.scale[0] <= time <= self.scale[-1]:
            raise MeasureError(
                f"{what} {time:g} lies outside the data ({self.scale[0]:g} to {self.scale[-1]:g})")

    def check_window(self, start, stop, what):
        if not start < stop:
            raise MeasureError(f"{what} {start:g} to {stop:g} is empty")
        self.check_time(start, f"{what} start")
        self.check_time(stop, f"{what} end")

    def at(self, name, time):
        self.check_time(time, f"time of {name}")
        return float(np.interp(time, self.scale, self.column(name)))

    def segment(self, name, start, stop):
        """Samples inside [start, stop], with the ends interpolated."""
        self.check_window(start, stop, f"window of {name}")
        values = self.column(name)
        inside = (self.scale > start) & (self.scale < stop)
        times = np.concatenate(([start], self.scale[inside], [stop]))
        return times, np.interp(times, self.scale, values)

    def mean(self, name, start, stop):
        times, values = self.segment(name, start, stop)
        return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (stop - start))


def read_table(path):
    path = os.path.expandvars(path)
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not lines:
        raise MeasureError(f"{path} is empty")

    names = lines[0]
    try:
        [float(word) for word in names]
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path} has no column names (set wr_vecnames before wrdata)")
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two rows of data")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path} line {number} has {len(words)} fields, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds NaN or infinite values")
    if np.any(np.diff(data[:, 0]) < 0) or data[-1, 0] <= data[0, 0]:
        raise MeasureError(f"{path} has a scale that does not increase")
    return Table(names, data, path)


def box_tc(table, column):
    temperature = table.scale
    values = table.column(column)
    mean = table.mean(column, temperature[0], temperature[-1])
    if mean <= 0:
        raise MeasureError(f"{column} has a mean of {mean:g}, so no temperature coefficient")
    return (values.max() - values.min()) / (mean * (temperature[-1] - temperature[0])) * 1e6


def check_range(value, bounds, what):
    if bounds is not None and not bounds[0] <= value <= bounds[1]:
        raise MeasureError(f"{what} is {value:g}, outside {bounds[0]:g} to {bounds[1]:g}")


def settling_time(table, column, start, final_time, band, bounds, still, still_time, absolute=False,
                  final=None):
    """Time from start until column stays within band of its final value.

    band and still are shares of the final value, or volts when absolute is set. final, when given (from an
    operating point), replaces the value at final_time, which must then lie inside the band.
    """
    end = table.at(column, final_time)
    final = end if final is None else final
    check_range(final, bounds, f"the final value of {column}")
    scale = 1.0 if absolute else abs(final)

    # a part that is still creeping at the final time has no final value yet
    table.check_time(final_time - still_time, f"start of the still window of {column}")
    _, recent = table.segment(column, final_time - still_time, final_time)
    if recent.max() - recent.min() > still * scale:
        raise MeasureError(
            f"{column} still moves by {(recent.max() - recent.min()) * 1e3:g} mV over the "
            f"{still_time * 1e6:g} us before {final_time * 1e6:g} us")

    times, values = table.segment(column, start, final_time)
    error = values - final
    limit = band * scale
    if abs(end - final) > limit:
        raise MeasureError(f"{column} ends {(end - final) * 1e3:g} mV from its final value, outside the band")
    outside = np.nonzero(np.abs(error) > limit)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    edge = limit if error[last] > 0 else -limit
    fraction = (edge - error[last]) / (error[last + 1] - error[last])
    exit_time = times[last] + fraction * (times[last + 1] - times[last])
    return max(0.0, exit_time - start)


def release(table, column, switch, start, before, after):
    """Time from start to the one falling edge of switch, and the step of column across it."""
    table.check_time(start, "start")
    high = table.segment(switch, start, table.scale[-1])[1].max()
    edges = rising_edges(table, switch, high / 2, falling=True)
    edges = edges[edges > start]
    if edges.size == 0:
        raise MeasureError(f"{switch} never falls after {start * 1e6:g} us")
    if edges.size > 1:
        raise MeasureError(f"{switch} falls {edges.size} times after {start * 1e6:g} us, "
                           f"first at {edges[0] * 1e6:g} us")
    edge = edges[0]
    step = table.mean(column, edge + after[0], edge + after[1]) - table.mean(column, edge - before[0],
                                                                            edge - before[1])
    return edge - start, step


def check_steady(table, column, stop, period, limit, what):
    """Fail when the mean over the last period differs from the one before by over limit."""
    last = table.mean(column, stop - period, stop)
    before = table.mean(column, stop - 2 * period, stop - period)
    if abs(last - before) > limit:
        raise MeasureError(
            f"{column} is not steady: its mean over the last {what} differs by "
            f"{abs(last - before) * 1e3:g} mV from the one before (limit {limit * 1e3:g} mV)")


def peak_deviation(table, column, reference, window, bounds=None):
    base = table.mean(column, *reference)
    check_range(base, bounds, f"the mean of {column} before the stimulus")
    _, values = table.segment(column, *window)
    return float(np.max(np.abs(values - base)))


def peak_to_peak(table, column, window):
    _, values = table.segment(column, *window)
    return float(values.max() - values.min())


def rising_edges(table, column, level, falling=False):
    # a falling edge is a rising edge of the negated column
    values = table.column(column)
    if falling:
        values, level = -values, -level
    index = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return table.scale[index] + fraction * (table.scale[index + 1] - table.scale[index])


def decision_error(table, column, strobe, reference, level, plates, plate_limit, bits, repeat, steady,
                   bounds=None):
    base = table.mean(column, *reference)
    check_range(base, bounds, f"the mean of {column} before the conversions")
    edges = rising_edges(table, strobe, level)
    early = edges[edges <= reference[1]]
    if early.size:
        raise MeasureError(f"{strobe} rises at {early[0] * 1e6:g} us, inside or before the reference window")
    if edges.size == 0:
        raise MeasureError(f"{strobe} never rises, so there is no decision")
    if edges.size % bits:
        raise MeasureError(f"{edges.size} decisions are not whole conversions of {bits}")
    conversions = edges.size // bits
    if conversions < repeat + 1:
        raise MeasureError(f"{conversions} conversions are too few to compare one with the one {repeat} before")

    reference_values = np.interp(edges, table.scale, table.column(column))
    for plate, state in plates:
        plate_values = np.interp(edges, table.scale, table.column(plate))
        high = np.interp(edges, table.scale, table.column(state)) > level
        target = np.where(high, reference_values, 0.0)
        wrong = np.nonzero(np.abs(plate_values - target) > plate_limit)[0]
        if wrong.size:
            first = wrong[0]
            raise MeasureError(
                f"plate {plate} is {abs(plate_values[first] - target[first]) * 1e3:.3g} mV from its "
                f"target at {edges[first] * 1e6:.6g} us")

    # the load sags the reference with the buffer's time constant, so a run that stops early reads low
    error = reference_values - base
    per_conversion = error.reshape(conversions, bits).mean(axis=1)
    drift = abs(per_conversion[-1] - per_conversion[-1 - repeat])
    if drift > steady:
        raise MeasureError(
            f"the mean error of the last conversion differs by {drift * 1e3:.3g} mV from the one "
            f"{repeat} before (limit {steady * 1e3:g} mV), so the run is too short")
    return float(np.max(np.abs(error)))


def run(arguments):
    table = read_table(arguments.file)

    if arguments.command == "tc":
        return [(arguments.name, box_tc(table, arguments.column))]

    if arguments.command == "settle":
        names = arguments.name or []
        if len(names) != len(arguments.column):
            raise MeasureError("give one --name for each --column")
        if (arguments.band_mv is None) != (arguments.still_mv is None):
            raise MeasureError("--band-mv and --still-mv go together")
        absolute = arguments.band_mv is not None
        band = arguments.band_mv * 1e-3 if absolute else arguments.band
        still = arguments.still_mv * 1e-3 if absolute else arguments.still
        figures = [(name, settling_time(table, column, arguments.start, arguments.final_time, band,
                                        arguments.range, still, arguments.still_time, absolute) * 1e6)
                   for column, name in zip(arguments.column, names)]
        if arguments.worst:
            figures.append((arguments.worst, max(value for name, value in figures)))
        return figures

    if arguments.command == "release":
        time, step = release(table, arguments.column, arguments.switch, arguments.start,
                             arguments.before, arguments.after)
        return [(arguments.name, time * 1e6), (arguments.step_name, abs(step) * 1e3)]

    if arguments.command == "peak":
        if arguments.steady is not None:
            check_steady(table, arguments.column, arguments.window[1], arguments.period,
                         arguments.steady * 1e-3, "period")
        figures = [(arguments.name, peak_deviation(table, arguments.column, arguments.reference,
                                                   arguments.window, arguments.range) * 1e3)]
        if arguments.pp_column:
            figures.append((arguments.pp_name, peak_to_peak(table, arguments.pp_column,
                                                            arguments.window) * 1e3))
        return figures

    return [(arguments.name, decision_error(
        table, arguments.column, arguments.strobe, arguments.reference, arguments.level,
        arguments.plate or [], arguments.plate_limit * 1e-3, arguments.bits, arguments.repeat,
        arguments.steady * 1e-3, arguments.range) * 1e3)]


def parser():
    top = argparse.ArgumentParser(prog="python -m nelda.measure")
    commands = top.add_subparsers(dest="command", required=True)

    tc = commands.add_parser("tc", help="box-method temperature coefficient in ppm/C")
    tc.add_argument("file")
    tc.add_argument("--column", required=True)
    tc.add_argument("--name", default="tc_ppm")

    settle = commands.add_parser("settle", help="settling time in us")
    settle.add_argument("file")
    settle.add_argument("--column", action="append", required=True)
    settle.add_argument("--name", action="append")
    settle.add_argument("--start", type=float, required=True, help="time the settling starts from, s")
    settle.add_argument("--final-time", type=float, required=True, help="time of the final value, s")
    settle.add_argument("--band", type=float, default=0.01, help="share of the final value")
    settle.add_argument("--range", type=float, nargs=2, required=True, metavar=("LOW", "HIGH"),
                        help="range the final value must lie in, V")
    settle.add_argument("--still", type=float, default=0.001, help="largest movement, share of final")
    settle.add_argument("--still-time", type=float, default=20e-6, help="s before the final time")
    settle.add_argument("--band-mv", type=float, help="band as an absolute value, mV")
    settle.add_argument("--still-mv", type=float, help="largest movement as an absolute value, mV")
    settle.add_argument("--worst", help="also print the largest of the settling times under this name")

    switch = commands.add_parser("release", help="time of a switch's falling edge in us and the step across it in mV")
    switch.add_argument("file")
    switch.add_argument("--column", required=True)
    switch.add_argument("--switch", required=True)
    switch.add_argument("--start", type=float, required=True, help="s")
    switch.add_argument("--name", default="release_us")
    switch.add_argument("--step-name", default="release_step_mv")
    switch.add_argument("--before", type=float, nargs=2, default=[2e-6, 0.2e-6], metavar=("FROM", "TO"),
                        help="window before the edge, s before it")
    switch.add_argument("--after", type=float, nargs=2, default=[3e-6, 5e-6], metavar=("FROM", "TO"),
                        help="window after the edge, s after it")

    peak = commands.add_parser("peak", help="largest deviation from a reference mean in mV")
    peak.add_argument("file")
    peak.add_argument("--column", required=True)
    peak.add_argument("--name", default="peak_mv")
    peak.add_argument("--reference", type=float, nargs=2, required=True, metavar=("START", "STOP"))
    peak.add_argument("--window", type=float, nargs=2, required=True, metavar=("START", "STOP"))
    peak.add_argument("--range", type=float, nargs=2, metavar=("LOW", "HIGH"),
                      help="range the reference mean must lie in, V")
    peak.add_argument("--pp-column")
    peak.add_argument("--pp-name", default="pp_mv")
    peak.add_argument("--steady", type=float, help="largest change of the mean between the last two periods, mV")
    peak.add_argument("--period", type=float, help="s")

    decisions = commands.add_parser("decisions", help="largest error at the DAC decisions in mV")
    decisions.add_argument("file")
    decisions.add_argument("--column", required=True)
    decisions.add_argument("--strobe", required=True)
    decisions.add_argument("--name", default="dac_err_mv")
    decisions.add_argument("--reference", type=float, nargs=2, required=True, metavar=("START", "STOP"))
    decisions.add_argument("--range", type=float, nargs=2, metavar=("LOW", "HIGH"),
                           help="range the reference mean must lie in, V")
    decisions.add_argument("--level", type=float, default=0.5, help="high level of strobe and states, V")
    decisions.add_argument("--plate", nargs=2, action="append", metavar=("PLATE", "STATE"))
    decisions.add_argument("--plate-limit", type=float, default=1.0, help="mV")
    decisions.add_argument("--bits", type=int, default=10, help="decisions per conversion")
    decisions.add_argument("--repeat", type=int, default=1, help="conversions in one period of the codes")
    decisions.add_argument("--steady", type=float, default=0.05, help="mV")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    if arguments.command == "peak" and (arguments.steady is None) != (arguments.period is None):
        print("measure: --steady and --period go together", file=sys.stderr)
        return 1
    try:
        figures = run(arguments)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not np.isfinite(value):
            print(f"measure: {name} is not a number", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
