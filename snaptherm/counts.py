"""Count of the conversion counter (rtl/snaptherm_counter.sv) and its inverse.

The gate is high for exactly Tw = WINDOW / f_ref. Each oscillator edge shifts
the gate into a three-stage pipe. The edge that first sees stage two high
clears the count, and every later edge that sees it high adds one. With a
steady oscillator of frequency f, and phase in [0, 1) the delay from the
gate's rise to the next oscillator edge in periods, N = floor(f Tw - phase) + 1
edges fall inside the window. The two synchroniser stages delay both ends of
the window by the same two edges and the clearing edge adds nothing, so

    count = min(floor(f Tw - phase), 4095)

and, over a uniformly random phase,

    mean count = f Tw - 1          (f Tw up to 4096, f above lowest_valid_hz)

An oscillator edge that lands exactly on a reference edge is a race in the
RTL. The formula takes such an edge as inside the window at both ends.

The reference domain checks the gate's round trip. Stage two rises
(1 + phase) / f after the gate rises and falls (1 + phase_fall) / f after it
falls, where phase_fall = 1 - frac(f Tw - phase) is the delay of the next
edge after the window, in (0, 1]. Through two reference stages the change is
seen m + 1 reference cycles after the gate's own change, where m is the number
of the first reference edge after stage two moved, and it is accepted up to
ACK_LIMIT cycles after it. A conversion is therefore valid only when both delays are under
(ACK_LIMIT - 1) / f_ref (550 ns), and its count is 0 otherwise. Since both
delays are below 2 / f, every phase gives a valid count above
2 f_ref / (ACK_LIMIT - 1) = 3.64 MHz, and no phase does below
f_ref / (ACK_LIMIT - 1) = 1.82 MHz. lowest_valid_hz returns the upper bound,
which is the safe side.

The first conversion after reset or after a change of test_force is
discarded by the RTL and is not modelled here.
"""

import math
from numbers import Real

import numpy as np

REFERENCE_HZ = 20e6
WINDOW_CYCLES = 2000
ACK_LIMIT = 12
FULL_SCALE = 4095


class CountError(ValueError):
    pass


# INPUT CHECKS
def _scalar(value, name):
    if isinstance(value, bool) or not isinstance(value, (Real, np.integer, np.floating)):
        raise CountError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise CountError(f"{name} must be finite, got {value}")
    return value


def _array(value, name):
    values = np.asarray(value)
    if values.dtype.kind not in "iuf":
        raise CountError(f"{name} must be numeric, got {value!r}")
    values = values.astype(float)
    if not np.all(np.isfinite(values)):
        raise CountError(f"{name} must be finite, got {value!r}")
    return values


def _window(window_s, reference_hz, ack_limit):
    window_s = _scalar(window_s, "window_s")
    if window_s <= 0:
        raise CountError(f"window_s must be positive, got {window_s}")
    reference_hz = _reference(reference_hz)
    limit = _ack_limit(ack_limit)
    if window_s * reference_hz < limit:
        raise CountError(
            f"window of {window_s} s is shorter than the acknowledge limit of "
            f"{limit} reference cycles")
    return window_s, reference_hz, limit


def _reference(reference_hz):
    reference_hz = _scalar(reference_hz, "reference_hz")
    if reference_hz <= 0:
        raise CountError(f"reference_hz must be positive, got {reference_hz}")
    return reference_hz


def _ack_limit(ack_limit):
    if isinstance(ack_limit, bool) or not isinstance(ack_limit, (int, np.integer)):
        raise CountError(f"ack_limit must be an integer, got {ack_limit!r}")
    if ack_limit < 2:
        raise CountError(f"ack_limit must be at least 2, got {ack_limit}")
    return int(ack_limit)


# WINDOW AND VALIDITY
def window_s(window_cycles=WINDOW_CYCLES, reference_hz=REFERENCE_HZ):
    if isinstance(window_cycles, bool) or not isinstance(window_cycles, (int, np.integer)):
        raise CountError(f"window_cycles must be an integer, got {window_cycles!r}")
    if window_cycles <= 0:
        raise CountError(f"window_cycles must be positive, got {window_cycles}")
    return int(window_cycles) / _reference(reference_hz)


def lowest_valid_hz(reference_hz=REFERENCE_HZ, ack_limit=ACK_LIMIT):
    """Frequency above which every phase gives a valid conversion."""
    return 2 * _reference(reference_hz) / (_ack_limit(ack_limit) - 1)


# COUNT OF ONE WINDOW
def count_of_window(freq_hz, window_s, phase, reference_hz=REFERENCE_HZ,
                    ack_limit=ACK_LIMIT):
    freq_hz = _scalar(freq_hz, "freq_hz")
    if freq_hz < 0:
        raise CountError(f"freq_hz must not be negative, got {freq_hz}")
    window_s, reference_hz, limit = _window(window_s, reference_hz, ack_limit)
    phase = _scalar(phase, "phase")
    if not 0 <= phase < 1:
        raise CountError(f"phase must be in [0, 1), got {phase}")
    return _count(freq_hz, window_s, phase, (limit - 1) / reference_hz)


def _count(freq_hz, window_s, phase, round_trip_s):
    if freq_hz == 0:
        return 0
    rest = freq_hz * window_s - phase
    edges = math.floor(rest)
    phase_fall = edges + 1 - rest
    if (1 + phase) / freq_hz >= round_trip_s or (1 + phase_fall) / freq_hz >= round_trip_s:
        return 0
    return min(max(edges, 0), FULL_SCALE)


# MEAN OVER PHASE
def mean_count(freq_hz, window_s, reference_hz=REFERENCE_HZ, ack_limit=ACK_LIMIT):
    freqs = _array(freq_hz, "freq_hz")
    if np.any(freqs < 0):
        raise CountError(f"freq_hz must not be negative, got {freq_hz!r}")
    window_s, reference_hz, limit = _window(window_s, reference_hz, ack_limit)
    round_trip_s = (limit - 1) / reference_hz

    means = np.array([_mean(f, window_s, round_trip_s) for f in freqs.ravel()])
    means = means.reshape(freqs.shape)
    return float(means) if means.ndim == 0 else means


def _mean(freq_hz, window_s, round_trip_s):
    # The count is constant between the phases where floor(f Tw - phase)
    # steps and where either end of the round trip crosses its limit, so the
    # mean is a weighted sum over those pieces.
    cycles = freq_hz * window_s
    allowed = min(max(round_trip_s * freq_hz - 1, 0.0), 1.0)
    cuts = sorted({0.0, 1.0, cycles % 1, allowed, (cycles + allowed) % 1})
    total = 0.0
    for low, high in zip(cuts, cuts[1:]):
        if high > low:
            total += (high - low) * _count(freq_hz, window_s, (low + high) / 2, round_trip_s)
    return total


# FREQUENCY OF A READING
def frequency_hz(count, window_s):
    counts = _array(count, "count")
    if np.any((counts < 0) | (counts > FULL_SCALE)):
        raise CountError(f"count outside 0 to {FULL_SCALE}: {count!r}")
    if np.any(counts == 0):
        raise CountError("count 0 is an invalid conversion and names no frequency")
    if np.any(counts == FULL_SCALE):
        raise CountError(f"count {FULL_SCALE} is saturated and names no frequency")
    window_s = _scalar(window_s, "window_s")
    if window_s <= 0:
        raise CountError(f"window_s must be positive, got {window_s}")

    freqs = (counts + 1) / window_s
    return float(freqs) if freqs.ndim == 0 else freqs
