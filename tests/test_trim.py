import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from snaptherm import trim  # noqa: E402
from snaptherm.trim import Insertion, Trim, TrimError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "trim"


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


# FILES
def test_insertion_files_in_either_order_give_same_trim():
    cold_first = trim.parse_insertions(case("cold_first.txt"))
    hot_first = trim.parse_insertions(case("hot_first.txt"))
    assert cold_first == (Insertion(30.0, 2012.0), Insertion(110.0, 2340.0))
    assert hot_first == (Insertion(110.0, 2340.0), Insertion(30.0, 2012.0))
    assert trim.fit(*cold_first) == trim.fit(*hot_first)
    assert trim.fit(*hot_first) == trim.parse_trim(case("trim_good.txt"))


def test_trim_file_round_trips_exactly():
    result = trim.fit(Insertion(29.87, 2011.3), Insertion(110.21, 2341.9))
    text = trim.format_trim(result)
    assert "format_version = 1" in text
    assert trim.parse_trim(text) == result


GARBLED_INSERTIONS = [
    ("missing_count.txt", "missing key 'insertion_2_count'"),
    ("non_numeric.txt", "'insertion_2_temp_c' is not a number"),
    ("equal_temps.txt", "both insertions are at 30 C"),
    ("equal_counts.txt", "both insertions read count 2012"),
    ("falling_count.txt", "count falls with temperature"),
    ("count_zero.txt", "is 0, an invalid conversion"),
    ("count_saturated.txt", "is 4095, a saturated conversion"),
    ("count_above_range.txt", "5000 is outside 0 to 4095"),
    ("count_negative.txt", "-12 is outside 0 to 4095"),
    ("duplicate_key.txt", "line 5: duplicate key 'insertion_1_count'"),
    ("unknown_key.txt", "line 5: unknown key 'insertion_3_count'"),
    ("no_equals.txt", "line 2: expected 'key = value'"),
]


@pytest.mark.parametrize("name, message", GARBLED_INSERTIONS)
def test_garbled_insertions_fail(name, message):
    with pytest.raises(TrimError, match=message):
        trim.fit(*trim.parse_insertions(case(name)))


GARBLED_TRIMS = [
    ("trim_version_2.txt", "unsupported format_version '2'"),
    ("trim_missing_gain.txt", "missing key 'gain_counts_per_c'"),
    ("trim_non_numeric.txt", "'offset_counts' is not a number"),
    ("trim_falling_gain.txt", "gain_counts_per_c must be positive"),
    ("trim_unknown_key.txt", "line 4: unknown key 'gain_ppm'"),
    ("trim_duplicate_key.txt", "line 3: duplicate key 'gain_counts_per_c'"),
]


@pytest.mark.parametrize("name, message", GARBLED_TRIMS)
def test_garbled_trim_files_fail(name, message):
    with pytest.raises(TrimError, match=message):
        trim.parse_trim(case(name))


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
])
def test_bad_insertions_fail(first, second, message):
    with pytest.raises(TrimError, match=message):
        trim.fit(first, second)


def test_bad_trim_fails():
    with pytest.raises(TrimError, match="gain_counts_per_c must be positive"):
        trim.temperature_c(Trim(gain_counts_per_c=0.0, offset_counts=1889.0), 2176)
    with pytest.raises(TrimError, match="offset_counts is not a number"):
        trim.format_trim(Trim(gain_counts_per_c=4.1, offset_counts="1889"))


# COMMAND LINE
def test_cli_fit_then_read(tmp_path):
    trim_file = tmp_path / "part.trim"
    fitted = run_cli("fit", CASES / "hot_first.txt", "-o", trim_file)
    assert fitted.returncode == 0, fitted.stderr
    assert trim.parse_trim(trim_file.read_text()) == Trim(4.1, 1889.0)

    read = run_cli("read", trim_file, "2176", "1684", "2340")
    assert read.returncode == 0, read.stderr
    assert read.stdout.split() == ["70.000", "-50.000", "110.000"]


def test_cli_fit_to_stdout():
    fitted = run_cli("fit", CASES / "cold_first.txt")
    assert fitted.returncode == 0, fitted.stderr
    assert trim.parse_trim(fitted.stdout) == Trim(4.1, 1889.0)


@pytest.mark.parametrize("args, message", [
    (("fit", CASES / "equal_temps.txt"), "equal_temps.txt: both insertions are at 30 C"),
    (("fit", CASES / "absent.txt"), "cannot read"),
    (("read", CASES / "trim_good.txt", "2176", "abc"), "count is not a number: 'abc'"),
    (("read", CASES / "trim_good.txt", "0"), "an invalid conversion"),
    (("read", CASES / "trim_version_2.txt", "2176"), "unsupported format_version"),
])
def test_cli_bad_input_fails_with_one_line(args, message):
    result = run_cli(*args)
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0]
