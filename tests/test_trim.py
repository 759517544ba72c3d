import itertools
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from snaptherm import trim  # noqa: E402
from snaptherm.trim import Insertion, PartTrim, Reading, Trim, TrimError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "trim"
LOCAL = Trim(gain_counts_per_c=4.1, offset_counts=1889.0)
SITE = Trim(gain_counts_per_c=3.9, offset_counts=1877.0)
PART = PartTrim(local=LOCAL, site=SITE)


def case(name):
    return (CASES / name).read_text()


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "snaptherm.trim", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# FIT KNOWN ANSWERS
def test_fit_line_through_two_exact_points():
    result = trim.fit(Insertion(30.0, 2000), Insertion(110.0, 2400))
    assert result.gain_counts_per_c == pytest.approx(5.0, rel=1e-12)
    assert result.offset_counts == pytest.approx(1850.0, rel=1e-12)
    assert trim.temperature_c(result, 2000) == pytest.approx(30.0, rel=1e-12)
    assert trim.temperature_c(result, 2400) == pytest.approx(110.0, rel=1e-12)


def test_fit_worked_case():
    # gain = (2340 - 2012) / (110 - 30) = 328 / 80 = 4.1 counts/C
    # offset = 2012 - 4.1 * 30 = 2012 - 123 = 1889 counts
    # count 2176 reads (2176 - 1889) / 4.1 = 287 / 4.1 = 70 C
    # count 1684 reads (1684 - 1889) / 4.1 = -205 / 4.1 = -50 C
    result = trim.fit(Insertion(30.0, 2012), Insertion(110.0, 2340))
    assert result.gain_counts_per_c == pytest.approx(4.1, rel=1e-12)
    assert result.offset_counts == pytest.approx(1889.0, rel=1e-12)
    assert trim.temperature_c(result, 2176) == pytest.approx(70.0, rel=1e-12)
    assert trim.temperature_c(result, 1684) == pytest.approx(-50.0, rel=1e-12)


def test_fit_either_order_gives_same_coefficients():
    cold, hot = Insertion(30.0, 2012.4), Insertion(110.0, 2339.7)
    assert trim.fit(cold, hot) == trim.fit(hot, cold)


def test_temperature_of_array_is_array():
    result = Trim(gain_counts_per_c=4.1, offset_counts=1889.0)
    temps = trim.temperature_c(result, np.array([2012, 2176, 2340]))
    assert isinstance(temps, np.ndarray)
    assert temps == pytest.approx([30.0, 70.0, 110.0], rel=1e-12)
    assert isinstance(trim.temperature_c(result, 2176.0), float)


# TWO SITES
READINGS = [
    Reading(30.0, "local", 2012),
    Reading(30.0, "site", 1994),
    Reading(110.0, "local", 2340),
    Reading(110.0, "site", 2306),
]


def test_fit_sites_worked_case():
    # local: gain = (2340 - 2012) / 80 = 4.1, offset = 2012 - 4.1 * 30 = 1889
    # site:  gain = (2306 - 1994) / 80 = 312 / 80 = 3.9 counts/C
    #        offset = 1994 - 3.9 * 30 = 1994 - 117 = 1877 counts
    # site count 2150 reads (2150 - 1877) / 3.9 = 273 / 3.9 = 70 C
    # site count 1682 reads (1682 - 1877) / 3.9 = -195 / 3.9 = -50 C
    # local count 2150 reads (2150 - 1889) / 4.1 = 261 / 4.1 = 63.66 C
    part = trim.fit_sites(READINGS)
    assert part.local.gain_counts_per_c == pytest.approx(4.1, rel=1e-12)
    assert part.local.offset_counts == pytest.approx(1889.0, rel=1e-12)
    assert part.site.gain_counts_per_c == pytest.approx(3.9, rel=1e-12)
    assert part.site.offset_counts == pytest.approx(1877.0, rel=1e-12)
    assert trim.site_temperature_c(part, "local", 2176) == pytest.approx(70.0, rel=1e-12)
    assert trim.site_temperature_c(part, "site", 2150) == pytest.approx(70.0, rel=1e-12)
    assert trim.site_temperature_c(part, "site", 1682) == pytest.approx(-50.0, rel=1e-12)
    assert trim.site_temperature_c(part, "local", 2150) == pytest.approx(261 / 4.1, rel=1e-12)


def test_fit_sites_matches_fit_of_each_site():
    part = trim.fit_sites(READINGS)
    assert part.local == trim.fit(Insertion(30.0, 2012), Insertion(110.0, 2340))
    assert part.site == trim.fit(Insertion(30.0, 1994), Insertion(110.0, 2306))


def test_fit_sites_any_order_gives_same_coefficients():
    readings = [Reading(29.87, "local", 2011.3), Reading(29.87, "site", 1993.6),
                Reading(110.21, "local", 2341.9), Reading(110.21, "site", 2305.2)]
    first = trim.fit_sites(readings)
    for order in itertools.permutations(readings):
        assert trim.fit_sites(order) == first


def test_count_site_values_name_the_sites():
    assert trim.site_name(0) == "local"
    assert trim.site_name(np.int64(1)) == "site"
    assert trim.site_temperature_c(PART, 1, 2150) == trim.site_temperature_c(PART, "site", 2150)
    assert trim.site_trim(PART, 0) is LOCAL


def test_site_temperature_of_array_is_array():
    temps = trim.site_temperature_c(PART, "site", np.array([1994, 2150, 2306]))
    assert temps == pytest.approx([30.0, 70.0, 110.0], rel=1e-12)


@pytest.mark.parametrize("site, message", [
    ("remote", "unknown site 'remote'"),
    (2, "unknown site 2"),
    (True, "unknown site True"),
    ("1", "unknown site '1'"),
])
def test_unknown_site_fails(site, message):
    with pytest.raises(TrimError, match=message):
        trim.site_temperature_c(PART, site, 2150)


@pytest.mark.parametrize("readings, message", [
    ([], "no readings"),
    (READINGS[:3], "'site' has no reading at 110 C"),
    (READINGS + [Reading(30.0, 0, 2013)], "'local' is read twice at 30 C"),
    (READINGS + [Reading(70.0, "local", 2176)], "readings at 30, 70, 110 C"),
    (READINGS[:2] + [Reading(30.0, "local", 2340), Reading(30.0, "site", 2306)],
     "readings at 30 C, expected exactly two insertion temperatures"),
    (READINGS[:3] + [Reading(110.0, "site", 1994)], "'site': both insertions read count 1994"),
    (READINGS[:3] + [(110.0, "site", 2306)], "not a Reading"),
    ([Reading("30", "local", 2012)] + READINGS[1:], "'local' temperature is not a number"),
])
def test_bad_readings_of_sites_fail(readings, message):
    with pytest.raises(TrimError, match=message):
        trim.fit_sites(readings)


# FILES
def test_insertion_files_in_any_order_give_same_trim():
    cold_first = trim.parse_readings(case("cold_first.txt"))
    hot_first = trim.parse_readings(case("hot_first.txt"))
    site_first = trim.parse_readings(case("site_first.txt"))
    assert cold_first == [Reading(30.0, "local", 2012.0), Reading(30.0, "site", 1994.0),
                          Reading(110.0, "local", 2340.0), Reading(110.0, "site", 2306.0)]
    assert sorted(hot_first, key=repr) == sorted(cold_first, key=repr)
    assert trim.fit_sites(cold_first) == trim.fit_sites(hot_first) == trim.fit_sites(site_first)
    assert trim.fit_sites(hot_first) == trim.parse_trim(case("trim_good.txt")) == PART


def test_trim_file_round_trips_exactly():
    part = PartTrim(local=trim.fit(Insertion(29.87, 2011.3), Insertion(110.21, 2341.9)),
                    site=trim.fit(Insertion(29.87, 1993.6), Insertion(110.21, 2305.2)))
    text = trim.format_trim(part)
    assert "format_version = 2" in text
    assert trim.parse_trim(text) == part
    assert trim.format_trim(trim.parse_trim(text)) == text


GARBLED_INSERTIONS = [
    ("missing_count.txt", "line 4: expected 'reading = TEMP_C SITE COUNT', got '110.0 site'"),
    ("non_numeric.txt", "line 3: temperature is not a number: 'hot'"),
    ("equal_temps.txt", "readings at 30 C, expected exactly two insertion temperatures"),
    ("equal_counts.txt", "'site': both insertions read count 1994"),
    ("falling_count.txt", "'local': count falls with temperature"),
    ("count_zero.txt", "line 2: count is 0, an invalid conversion"),
    ("count_saturated.txt", "line 3: count is 4095, a saturated conversion"),
    ("count_above_range.txt", "line 4: count 5000 is outside 0 to 4095"),
    ("count_negative.txt", "line 1: count -12 is outside 0 to 4095"),
    ("duplicate_key.txt", "'local' is read twice at 30 C"),
    ("unknown_key.txt", "line 5: unknown key 'soak_time_s'"),
    ("no_equals.txt", "line 2: expected 'key = value'"),
    ("missing_site.txt", "'site' has no reading at 110 C"),
    ("unknown_site.txt", "line 2: unknown site 'remote', expected local or site"),
    ("site_twice.txt", "'site' is read twice at 110 C"),
    ("third_temperature.txt", "readings at 30, 70, 110 C, expected exactly two"),
    ("no_readings.txt", "no reading lines"),
    ("single_site_insertions.txt",
     "line 2: 'insertion_1_temp_c' belongs to the single-site insertion file, which is refused"),
]


@pytest.mark.parametrize("name, message", GARBLED_INSERTIONS)
def test_garbled_insertions_fail(name, message):
    with pytest.raises(TrimError, match=message):
        trim.fit_sites(trim.parse_readings(case(name)))


GARBLED_TRIMS = [
    ("trim_version_3.txt", r"unsupported format_version '3', expected 1 or 2"),
    ("trim_no_version.txt", "missing key 'format_version'"),
    ("trim_missing_gain.txt", "missing key 'gain_counts_per_c'"),
    ("trim_missing_site_gain.txt", "missing key 'site_gain_counts_per_c'"),
    ("trim_non_numeric.txt", "'offset_counts' is not a number"),
    ("trim_site_non_numeric.txt", "'site_offset_counts' is not a number: '1877,0'"),
    ("trim_falling_gain.txt", "gain_counts_per_c must be positive"),
    ("trim_site_falling_gain.txt", "site_gain_counts_per_c must be positive"),
    ("trim_unknown_key.txt", "line 4: unknown key 'gain_ppm'"),
    ("trim_mixed_keys.txt", "line 7: unknown key 'gain_counts_per_c'"),
    ("trim_duplicate_key.txt", "line 3: duplicate key 'gain_counts_per_c'"),
    ("trim_site_duplicate_key.txt", "line 6: duplicate key 'site_gain_counts_per_c'"),
]


@pytest.mark.parametrize("name, message", GARBLED_TRIMS)
def test_garbled_trim_files_fail(name, message):
    with pytest.raises(TrimError, match=message):
        trim.parse_trim(case(name))


# SINGLE-SITE TRIM FILE
def test_single_site_trim_reads_the_local_site_only():
    part = trim.parse_trim(case("trim_single_site.txt"))
    assert part == PartTrim(local=LOCAL, site=None)
    assert trim.site_temperature_c(part, "local", 2176) == pytest.approx(70.0, rel=1e-12)
    with pytest.raises(TrimError, match="format_version 1 trim holds the local site only"):
        trim.site_temperature_c(part, "site", 2150)
    with pytest.raises(TrimError, match="no trim for 'site'"):
        trim.format_trim(part)


# GARBLED VALUES
@pytest.mark.parametrize("count, message", [
    (0, "is 0, an invalid conversion"),
    (4095, "is 4095, a saturated conversion"),
    (4096, "outside 0 to 4095"),
    (-1, "outside 0 to 4095"),
    ("2176", "not a number"),
    (None, "not a number"),
    (float("nan"), "not a finite number"),
    ([2176, 0], "is 0, an invalid conversion"),
])
def test_bad_readings_fail(count, message):
    result = Trim(gain_counts_per_c=4.1, offset_counts=1889.0)
    with pytest.raises(TrimError, match=message):
        trim.temperature_c(result, count)


@pytest.mark.parametrize("first, second, message", [
    (Insertion("30", 2012), Insertion(110.0, 2340), "temperature is not a number"),
    (Insertion(30.0, float("inf")), Insertion(110.0, 2340), "not a finite number"),
    (Insertion(30.0, 2012), (110.0, 2340), "insertion 2 is not an Insertion"),
    (Insertion(30.0, 2012), Insertion(30.0, 2340), "both insertions are at 30 C"),
    (Insertion(30.0, 2012), Insertion(110.0, 2012), "both insertions read count 2012"),
    (Insertion(30.0, 2340), Insertion(110.0, 2012), "count falls with temperature"),
])
def test_bad_insertions_fail(first, second, message):
    with pytest.raises(TrimError, match=message):
        trim.fit(first, second)


def test_bad_trim_fails():
    with pytest.raises(TrimError, match="gain_counts_per_c must be positive"):
        trim.temperature_c(Trim(gain_counts_per_c=0.0, offset_counts=1889.0), 2176)
    with pytest.raises(TrimError, match="site_offset_counts is not a number"):
        trim.format_trim(PartTrim(local=LOCAL, site=Trim(gain_counts_per_c=3.9, offset_counts="1877")))
    with pytest.raises(TrimError, match="expected a PartTrim"):
        trim.format_trim(LOCAL)


# COMMAND LINE
def test_cli_fit_then_read(tmp_path):
    trim_file = tmp_path / "part.trim"
    fitted = run_cli("fit", CASES / "hot_first.txt", "-o", trim_file)
    assert fitted.returncode == 0, fitted.stderr
    assert trim.parse_trim(trim_file.read_text()) == PART

    read = run_cli("read", trim_file, "local:2176", "site:2150", "local:1684", "1:1682", "0:2340")
    assert read.returncode == 0, read.stderr
    assert read.stdout.split() == ["70.000", "70.000", "-50.000", "-50.000", "110.000"]


def test_cli_fit_to_stdout():
    fitted = run_cli("fit", CASES / "site_first.txt")
    assert fitted.returncode == 0, fitted.stderr
    assert fitted.stdout == case("trim_good.txt")


def test_cli_reads_local_site_through_single_site_trim():
    read = run_cli("read", CASES / "trim_single_site.txt", "local:2176", "0:1684")
    assert read.returncode == 0, read.stderr
    assert read.stdout.split() == ["70.000", "-50.000"]


@pytest.mark.parametrize("args, message", [
    (("fit", CASES / "equal_temps.txt"), "equal_temps.txt: readings at 30 C"),
    (("fit", CASES / "missing_site.txt"), "missing_site.txt: 'site' has no reading at 110 C"),
    (("fit", CASES / "single_site_insertions.txt"), "belongs to the single-site insertion file"),
    (("fit", CASES / "absent.txt"), "cannot read"),
    (("read", CASES / "trim_good.txt", "local:2176", "site:abc"), "count is not a number: 'abc'"),
    (("read", CASES / "trim_good.txt", "site:0"), "site:0: count is 0, an invalid conversion"),
    (("read", CASES / "trim_good.txt", "2176"), "expected SITE:COUNT"),
    (("read", CASES / "trim_good.txt", "remote:2176"), "unknown site 'remote'"),
    (("read", CASES / "trim_single_site.txt", "local:2176", "site:2150"),
     "site:2150: a format_version 1 trim holds the local site only"),
    (("read", CASES / "trim_version_3.txt", "local:2176"), "unsupported format_version '3'"),
])
def test_cli_bad_input_fails_with_one_line(args, message):
    result = run_cli(*args)
    assert result.returncode == 1
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("snaptherm.trim: ") and message in lines[0]
