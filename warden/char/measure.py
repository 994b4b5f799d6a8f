import math
from pathlib import Path

DELAY_LEVEL = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
# an output must end within this share of VDD of its rail
SETTLED = 0.02


class MeasureError(Exception):
    pass


class Waves:
    def __init__(self, time, columns):
        self.time = time
        self.columns = columns

    def __getitem__(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise MeasureError(f"no vector {name} in the waveforms") from None


def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")
    names = [name.lower() for name in lines[0].split()]
    if len(names) < 2 or names[0] != "time":
        raise MeasureError(f"{path}: the first line names no time column")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    time = columns.pop("time")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return Waves(time, columns)


def crossings(time, values, level, rising):
    """Times at which values pass level in the given direction, linearly interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def first_crossing(time, values, level, rising, after, what):
    for moment in crossings(time, values, level, rising):
        if moment >= after:
            return moment
    raise MeasureError(f"{what} does not {'rise' if rising else 'fall'} through {level:.4g} V after {after:.4g} s")


def last_crossing(time, values, level, rising, before, after, what):
    found = [moment for moment in crossings(time, values, level, rising) if after <= moment <= before]
    if not found:
        raise MeasureError(f"{what} does not {'rise' if rising else 'fall'} through {level:.4g} V "
                           f"between {after:.4g} s and {before:.4g} s")
    return found[-1]


def edge(time, values, vdd, rising, after, what):
    """The 50 % time and the 20 % to 80 % slew of the first edge after a time."""
    middle = first_crossing(time, values, DELAY_LEVEL * vdd, rising, after, what)
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
    if rising:
        start = last_crossing(time, values, low, True, middle, after, what)
        finish = first_crossing(time, values, high, True, middle, what)
    else:
        start = last_crossing(time, values, high, False, middle, after, what)
        finish = first_crossing(time, values, low, False, middle, what)
    return middle, finish - start


def settled(values, vdd, level, what):
    final = values[-1]
    if abs(final - level * vdd) > SETTLED * vdd:
        raise MeasureError(f"{what} ends at {final:.4g} V, not within {SETTLED:.0%} of VDD of {level * vdd:.4g} V")


def integral(time, values, start, stop):
    """Trapezoidal integral of values over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"integral over {start:.4g} s to {stop:.4g} s lies outside the waveforms")
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        at_left = values[index - 1] + (values[index] - values[index - 1]) * (left - time[index - 1]) / span
        at_right = values[index - 1] + (values[index] - values[index - 1]) * (right - time[index - 1]) / span
        total += (at_left + at_right) / 2 * (right - left)
    return total


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.4g} s lies outside the waveforms")
    for index in range(1, len(time)):
        if time[index] >= moment:
            span = time[index] - time[index - 1]
            return values[index - 1] + (values[index] - values[index - 1]) * (moment - time[index - 1]) / span
    return values[-1]


def metered_charge(time, meter, start, stop, farad, ohm):
    """Charge delivered over [start, stop] by a source whose charge meter is the node meter."""
    return farad * (value_at(time, meter, stop) - value_at(time, meter, start)) + integral(time, meter, start, stop) / ohm


def supply_energy(charge, vdd, start, stop, leakage_power, load, output_rises):
    """Energy of the charge that a supply delivered, less leakage and the charge it puts on the load."""
    energy = charge * vdd - leakage_power * (stop - start)
    if output_rises:
        energy -= load * vdd * vdd
    return energy


def mean_current(time, current, start, stop):
    return -integral(time, current, start, stop) / (stop - start)


