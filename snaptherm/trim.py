"""Two-point trim of the sensor, as a production tester runs it.

The tester reads one 100 us conversion (a count from 1 to 4094) at each of
two insertions with a known reference temperature. The count rises with
temperature, and the trim is the straight line through the two readings:

    gain_counts_per_c = (count_2 - count_1) / (temp_2 - temp_1)
    offset_counts     = count at 0 C
    temperature_c     = (count - offset_counts) / gain_counts_per_c

A count of 0 is an invalid conversion and a count of 4095 a saturated one,
so neither is taken as a reading.

Both files are plain text with one `key = value` per line. A `#` starts a
comment, blank lines are ignored, and every key must appear exactly once.
The insertion file holds:

    insertion_1_temp_c = 30.0
    insertion_1_count = 2012
    insertion_2_temp_c = 110.0
    insertion_2_count = 2340

The insertions may come in either order. The trim file holds:

    format_version = 1
    gain_counts_per_c = 4.1
    offset_counts = 1889.0

with values written by repr, so they read back to the same floats.

Command line:

    python3 -m snaptherm.trim fit INSERTIONS_FILE [-o TRIM_FILE]
    python3 -m snaptherm.trim read TRIM_FILE COUNT [COUNT ...]
"""

import argparse
import math
import sys
from dataclasses import dataclass
from numbers import Real

import numpy as np

FORMAT_VERSION = 1
FULL_SCALE = 4095

INSERTION_KEYS = ("insertion_1_temp_c", "insertion_1_count",
                  "insertion_2_temp_c", "insertion_2_count")
TRIM_KEYS = ("format_version", "gain_counts_per_c", "offset_counts")


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Insertion:
    temp_c: float
    count: float


@dataclass(frozen=True)
class Trim:
    gain_counts_per_c: float
    offset_counts: float


# VALUE CHECKS
def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (Real, np.integer, np.floating)):
        raise TrimError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"{name} is not a finite number: {value}")
    return value


def _reading(count, name):
    count = _number(count, name)
    if count < 0 or count > FULL_SCALE:
        raise TrimError(f"{name} {count:g} is outside 0 to {FULL_SCALE}")
    if count == 0:
        raise TrimError(f"{name} is 0, an invalid conversion")
    if count == FULL_SCALE:
        raise TrimError(f"{name} is {FULL_SCALE}, a saturated conversion")
    return count


def _checked_trim(trim):
    if not isinstance(trim, Trim):
        raise TrimError(f"expected a Trim, got {trim!r}")
    gain = _number(trim.gain_counts_per_c, "gain_counts_per_c")
    offset = _number(trim.offset_counts, "offset_counts")
    if gain <= 0:
        raise TrimError(f"gain_counts_per_c must be positive (the count rises with "
                        f"temperature), got {gain:g}")
    return gain, offset


# FIT AND READ
def fit(first: Insertion, second: Insertion) -> Trim:
    points = []
    for index, insertion in enumerate((first, second), start=1):
        if not isinstance(insertion, Insertion):
            raise TrimError(f"insertion {index} is not an Insertion: {insertion!r}")
        temp = _number(insertion.temp_c, f"insertion {index} temperature")
        count = _reading(insertion.count, f"insertion {index} count")
        points.append((temp, count))

    # Sorting makes the coefficients bit-identical for either order.
    (cold_temp, cold_count), (hot_temp, hot_count) = sorted(points)
    if hot_temp == cold_temp:
        raise TrimError(f"both insertions are at {hot_temp:g} C")
    if hot_count == cold_count:
        raise TrimError(f"both insertions read count {hot_count:g}")
    if hot_count < cold_count:
        raise TrimError(f"count falls with temperature: {cold_count:g} at {cold_temp:g} C, "
                        f"{hot_count:g} at {hot_temp:g} C")

    gain = (hot_count - cold_count) / (hot_temp - cold_temp)
    return Trim(gain_counts_per_c=gain, offset_counts=cold_count - gain * cold_temp)


def temperature_c(trim: Trim, count):
    gain, offset = _checked_trim(trim)
    counts = np.asarray(count)
    if counts.dtype.kind not in "iuf":
        raise TrimError(f"count is not a number: {count!r}")
    for value in counts.astype(float).ravel():
        _reading(value, "count")

    temps = (counts.astype(float) - offset) / gain
    return float(temps) if temps.ndim == 0 else temps


# FILES
def _key_values(text, keys):
    if not isinstance(text, str):
        raise TrimError(f"expected text, got {type(text).__name__}")
    values = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        key, equals, value = line.partition("=")
        key, value = key.strip(), value.strip()
        if not equals or not key:
            raise TrimError(f"line {line_number}: expected 'key = value', got {line!r}")
        if key not in keys:
            raise TrimError(f"line {line_number}: unknown key '{key}'")
        if key in values:
            raise TrimError(f"line {line_number}: duplicate key '{key}'")
        if not value:
            raise TrimError(f"line {line_number}: no value for '{key}'")
        values[key] = value

    for key in keys:
        if key not in values:
            raise TrimError(f"missing key '{key}'")
    return values


def _float(values, key):
    try:
        value = float(values[key])
    except ValueError:
        raise TrimError(f"'{key}' is not a number: {values[key]!r}") from None
    if not math.isfinite(value):
        raise TrimError(f"'{key}' is not a finite number: {values[key]!r}")
    return value


def parse_insertions(text: str) -> tuple[Insertion, Insertion]:
    values = _key_values(text, INSERTION_KEYS)
    insertions = []
    for index in (1, 2):
        temp = _float(values, f"insertion_{index}_temp_c")
        count = _reading(_float(values, f"insertion_{index}_count"), f"'insertion_{index}_count'")
        insertions.append(Insertion(temp_c=temp, count=count))
    return tuple(insertions)


def format_trim(trim: Trim) -> str:
    gain, offset = _checked_trim(trim)
    return (f"# snaptherm two-point trim\n"
            f"format_version = {FORMAT_VERSION}\n"
            f"gain_counts_per_c = {gain!r}\n"
            f"offset_counts = {offset!r}\n")


def parse_trim(text: str) -> Trim:
    values = _key_values(text, TRIM_KEYS)
    if values["format_version"] != str(FORMAT_VERSION):
        raise TrimError(f"unsupported format_version {values['format_version']!r}, "
                        f"expected {FORMAT_VERSION}")
    trim = Trim(gain_counts_per_c=_float(values, "gain_counts_per_c"),
                offset_counts=_float(values, "offset_counts"))
    _checked_trim(trim)
    return trim


# COMMAND LINE
def _read_text(path):
    try:
        with open(path, encoding="utf-8") as file:
            return file.read()
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"cannot read {path}: {error}") from None


def _count_argument(text):
    try:
        return float(text)
    except ValueError:
        raise TrimError(f"count is not a number: {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snaptherm.trim")
    commands = parser.add_subparsers(dest="command", required=True)
    fit_parser = commands.add_parser("fit", help="fit a trim to two insertions")
    fit_parser.add_argument("insertions")
    fit_parser.add_argument("-o", "--output", help="trim file to write (default stdout)")
    read_parser = commands.add_parser("read", help="turn counts into temperatures")
    read_parser.add_argument("trim")
    read_parser.add_argument("counts", nargs="+")
    args = parser.parse_args(argv)

    try:
        if args.command == "fit":
            text = _read_text(args.insertions)
            try:
                trim = fit(*parse_insertions(text))
            except TrimError as error:
                raise TrimError(f"{args.insertions}: {error}") from None
            text = format_trim(trim)
            if args.output is None:
                sys.stdout.write(text)
            else:
                try:
                    with open(args.output, "w", encoding="utf-8") as file:
                        file.write(text)
                except OSError as error:
                    raise TrimError(f"cannot write {args.output}: {error}") from None
        else:
            text = _read_text(args.trim)
            try:
                trim = parse_trim(text)
            except TrimError as error:
                raise TrimError(f"{args.trim}: {error}") from None
            counts = [_count_argument(text) for text in args.counts]
            for temp in temperature_c(trim, np.array(counts)):
                print(f"{temp:.3f}")
    except TrimError as error:
        print(f"snaptherm.trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
