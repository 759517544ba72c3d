"""Two-point trim of the sensor's two sites, as a production tester runs it.

The counter marks every count with its site on count_site (0 for the local
core in the macro, 1 for the site core beside the power device). The tester
reads one 100 us conversion (a count from 1 to 4094) of each site at each of
two insertions with a known, uniform temperature. The count rises with
temperature, and each site is trimmed by the straight line through its own
two readings:

    gain_counts_per_c = (count_2 - count_1) / (temp_2 - temp_1)
    offset_counts     = count at 0 C
    temperature_c     = (count - offset_counts) / gain_counts_per_c

A count of 0 is an invalid conversion and a count of 4095 a saturated one,
so neither is taken as a reading.

Both files are plain text with one `key = value` per line. A `#` starts a
comment and blank lines are ignored. The insertion file holds one reading
line per site and insertion (temperature in C, site, count) in any order:

    reading = 30.0 local 2012
    reading = 30.0 site 1994
    reading = 110.0 local 2340
    reading = 110.0 site 2306

The readings must be at exactly two temperatures, with exactly one reading
of each site at each. The single-site insertion file (insertion_1_temp_c and
its companions) is refused, because it cannot trim the site.

The trim file holds every key exactly once, with values written by repr so
that they read back to the same floats:

    format_version = 2
    local_gain_counts_per_c = 4.1
    local_offset_counts = 1889.0
    site_gain_counts_per_c = 3.9
    site_offset_counts = 1877.0

Version 2 is written. A version 1 file (gain_counts_per_c and offset_counts)
is still read as the local site's pair, and a site count read through it is
refused. Any other version is refused.

On the command line a reading is SITE:COUNT, with SITE given as local or
site, or as the count_site value 0 or 1:

    python3 -m snaptherm.trim fit INSERTIONS_FILE [-o TRIM_FILE]
    python3 -m snaptherm.trim read TRIM_FILE SITE:COUNT [SITE:COUNT ...]
"""

import argparse
import math
import sys
from dataclasses import dataclass
from numbers import Real
from typing import Optional

import numpy as np

FORMAT_VERSION = 2
FULL_SCALE = 4095
SITES = ("local", "site")  # in count_site order

SINGLE_SITE_KEYS = ("insertion_1_temp_c", "insertion_1_count",
                    "insertion_2_temp_c", "insertion_2_count")
TRIM_KEYS = {
    1: ("format_version", "gain_counts_per_c", "offset_counts"),
    2: ("format_version", "local_gain_counts_per_c", "local_offset_counts",
        "site_gain_counts_per_c", "site_offset_counts"),
}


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


@dataclass(frozen=True)
class Reading:
    temp_c: float
    site: str
    count: float


@dataclass(frozen=True)
class PartTrim:
    local: Trim
    site: Optional[Trim] = None  # None when read from a version 1 file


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


def _checked_trim(trim, prefix=""):
    if not isinstance(trim, Trim):
        raise TrimError(f"expected a Trim, got {trim!r}")
    gain = _number(trim.gain_counts_per_c, f"{prefix}gain_counts_per_c")
    offset = _number(trim.offset_counts, f"{prefix}offset_counts")
    if gain <= 0:
        raise TrimError(f"{prefix}gain_counts_per_c must be positive (the count rises with "
                        f"temperature), got {gain:g}")
    return gain, offset


def site_name(site) -> str:
    if isinstance(site, str) and site in SITES:
        return site
    if isinstance(site, (int, np.integer)) and not isinstance(site, bool) and 0 <= site < len(SITES):
        return SITES[int(site)]
    raise TrimError(f"unknown site {site!r}, expected local, site, 0 or 1")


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


# TWO SITES
def fit_sites(readings) -> PartTrim:
    points = []
    for reading in readings:
        if not isinstance(reading, Reading):
            raise TrimError(f"not a Reading: {reading!r}")
        site = site_name(reading.site)
        points.append((_number(reading.temp_c, f"'{site}' temperature"), site, reading.count))

    temps = sorted({temp for temp, _, _ in points})
    if not temps:
        raise TrimError("no readings")
    if len(temps) != 2:
        listed = ", ".join(f"{temp:g}" for temp in temps)
        raise TrimError(f"readings at {listed} C, expected exactly two insertion temperatures")

    insertions = {temp: {} for temp in temps}
    for temp, site, count in points:
        if site in insertions[temp]:
            raise TrimError(f"'{site}' is read twice at {temp:g} C")
        insertions[temp][site] = Insertion(temp_c=temp, count=count)

    trims = {}
    for site in SITES:
        for temp in temps:
            if site not in insertions[temp]:
                raise TrimError(f"'{site}' has no reading at {temp:g} C")
        try:
            trims[site] = fit(*(insertions[temp][site] for temp in temps))
        except TrimError as error:
            raise TrimError(f"'{site}': {error}") from None
    return PartTrim(**trims)


def site_trim(part: PartTrim, site) -> Trim:
    if not isinstance(part, PartTrim):
        raise TrimError(f"expected a PartTrim, got {part!r}")
    site = site_name(site)
    trim = getattr(part, site)
    if trim is None:
        raise TrimError(f"a format_version 1 trim holds the local site only and cannot read "
                        f"a count of '{site}'")
    return trim


def site_temperature_c(part: PartTrim, site, count):
    return temperature_c(site_trim(part, site), count)


# FILES
def _lines(text):
    if not isinstance(text, str):
        raise TrimError(f"expected text, got {type(text).__name__}")
    for line_number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        key, equals, value = line.partition("=")
        key, value = key.strip(), value.strip()
        if not equals or not key:
            raise TrimError(f"line {line_number}: expected 'key = value', got {line!r}")
        if not value:
            raise TrimError(f"line {line_number}: no value for '{key}'")
        yield line_number, key, value


def _float(text, name):
    try:
        value = float(text)
    except ValueError:
        raise TrimError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise TrimError(f"{name} is not a finite number: {text!r}")
    return value


def parse_readings(text: str) -> list[Reading]:
    readings = []
    for line_number, key, value in _lines(text):
        where = f"line {line_number}"
        if key in SINGLE_SITE_KEYS:
            raise TrimError(f"{where}: '{key}' belongs to the single-site insertion file, which "
                            f"is refused; give 'reading = TEMP_C SITE COUNT' for each site at "
                            f"each insertion")
        if key != "reading":
            raise TrimError(f"{where}: unknown key '{key}'")

        fields = value.split()
        if len(fields) != 3:
            raise TrimError(f"{where}: expected 'reading = TEMP_C SITE COUNT', got {value!r}")
        temp, site, count = fields
        if site not in SITES:
            raise TrimError(f"{where}: unknown site '{site}', expected local or site")
        count = _reading(_float(count, f"{where}: count"), f"{where}: count")
        readings.append(Reading(temp_c=_float(temp, f"{where}: temperature"), site=site, count=count))

    if not readings:
        raise TrimError("no reading lines")
    return readings


def format_trim(part: PartTrim) -> str:
    if not isinstance(part, PartTrim):
        raise TrimError(f"expected a PartTrim, got {part!r}")
    lines = ["# snaptherm two-point trim", f"format_version = {FORMAT_VERSION}"]
    for site in SITES:
        trim = getattr(part, site)
        if trim is None:
            raise TrimError(f"no trim for '{site}', which format_version {FORMAT_VERSION} needs")
        gain, offset = _checked_trim(trim, f"{site}_")
        lines.append(f"{site}_gain_counts_per_c = {gain!r}")
        lines.append(f"{site}_offset_counts = {offset!r}")
    return "\n".join(lines) + "\n"


def parse_trim(text: str) -> PartTrim:
    values = {}
    for line_number, key, value in _lines(text):
        if key in values:
            raise TrimError(f"line {line_number}: duplicate key '{key}'")
        values[key] = (line_number, value)

    if "format_version" not in values:
        raise TrimError("missing key 'format_version'")
    version = values["format_version"][1]
    if version not in ("1", "2"):
        raise TrimError(f"unsupported format_version {version!r}, expected 1 or 2")
    keys = TRIM_KEYS[int(version)]
    for key, (line_number, _) in values.items():
        if key not in keys:
            raise TrimError(f"line {line_number}: unknown key '{key}'")
    for key in keys:
        if key not in values:
            raise TrimError(f"missing key '{key}'")

    def pair(prefix):
        gain_key, offset_key = f"{prefix}gain_counts_per_c", f"{prefix}offset_counts"
        trim = Trim(gain_counts_per_c=_float(values[gain_key][1], f"'{gain_key}'"),
                    offset_counts=_float(values[offset_key][1], f"'{offset_key}'"))
        _checked_trim(trim, prefix)
        return trim

    if version == "1":
        return PartTrim(local=pair(""))
    return PartTrim(local=pair("local_"), site=pair("site_"))


# COMMAND LINE
def _read_text(path):
    try:
        with open(path, encoding="utf-8") as file:
            return file.read()
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"cannot read {path}: {error}") from None


def _site_count(text):
    site, colon, count = text.partition(":")
    if not colon:
        raise TrimError(f"expected SITE:COUNT (such as local:2176), got {text!r}")
    site = site_name(int(site) if site in ("0", "1") else site)
    try:
        return site, float(count)
    except ValueError:
        raise TrimError(f"count is not a number: {count!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snaptherm.trim")
    commands = parser.add_subparsers(dest="command", required=True)
    fit_parser = commands.add_parser("fit", help="fit both sites to their two insertions")
    fit_parser.add_argument("insertions")
    fit_parser.add_argument("-o", "--output", help="trim file to write (default stdout)")
    read_parser = commands.add_parser("read", help="turn counts into temperatures")
    read_parser.add_argument("trim")
    read_parser.add_argument("readings", nargs="+", metavar="SITE:COUNT")
    args = parser.parse_args(argv)

    try:
        if args.command == "fit":
            text = _read_text(args.insertions)
            try:
                part = fit_sites(parse_readings(text))
            except TrimError as error:
                raise TrimError(f"{args.insertions}: {error}") from None
            text = format_trim(part)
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
                part = parse_trim(text)
            except TrimError as error:
                raise TrimError(f"{args.trim}: {error}") from None
            temps = []
            for reading in args.readings:
                site, count = _site_count(reading)
                try:
                    temps.append(site_temperature_c(part, site, count))
                except TrimError as error:
                    raise TrimError(f"{reading}: {error}") from None
            for temp in temps:
                print(f"{temp:.3f}")
    except TrimError as error:
        print(f"snaptherm.trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
