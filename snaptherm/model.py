"""Model of the sensor: count against temperature and supply, trim, resolution and noise.

The period of the oscillator is

    P = C (1/Ich + 1/Idis) (W - Rs (Ich + Idis)) + t0 + q (1/Icmp_h + 1/Icmp_l)

with C the ramp capacitor, W = VH - VL the window as the comparators see it at
the ramp's crossings, Rs the series resistor whose step at each turn shortens
the ramps, t0(T) the fixed part of the loop delay and q(T) the charge that
scales the comparators' delay with their tail currents. Every current is a
copy of the V-to-I converter's (Vin - Vos) / R. In sensing mode Vin is Vptat,
so f = 1 / P rises with absolute temperature.

Block runs at one corner and mismatch sample give Vptat, the site's Vptat,
VH, VL, the currents and the regulated core supply at 3.0, 3.3 and 3.6 V over
-40 to 125 C, and the V-to-I transfer in force mode at -40, 27 and 125 C.
Short runs of the drawn core fed by the sensor's own blocks give the period
and the crossing thresholds at -40, 27 and 125 C, each in sensing mode and
with a force voltage. The core runs fix t0(T), q(T) and the crossing offsets
of VH and VL; everything else comes from the block runs.

The site is read through the same converter and oscillator, which sit at the
macro's temperature: its Vin is the site's Vptat at the site's temperature,
and every current scales with (Vin - Vos) at the macro's temperature.
"""

from dataclasses import dataclass, replace

import numpy as np
from scipy.interpolate import CubicSpline

from snaptherm import counts, trim

ZERO_C_K = 273.15
REFERENCE_C = 27.0
TRIM_POINTS_C = (30.0, 110.0)
TRIM_SUPPLY_V = 3.3
SUPPLIES_V = (3.0, 3.3, 3.6)
HOT_RANGE_C = (30.0, 125.0)
COLD_RANGE_C = (-40.0, 30.0)
GRID_C = np.arange(-40.0, 125.0 + 1e-9, 0.5)
CURVE_C = np.arange(-40.0, 125.0 + 1e-9, 5.0)
CONVERSION_S = counts.window_s(counts.WINDOW_CYCLES)
TRIM_PHASE = 0.5
QUANTISATION_RMS = 0.5
GAIN_FORCE_V = 1.0
TRANSFER_GAP_V = 0.03
GRADIENT_C = 40.0
GRADIENT_STEP_C = 5.0
SITE_CURVE_OFFSETS_C = (0.0, 20.0, 40.0)

# Coefficients of a typical part, from the model at tt without mismatch
# (model bench with every drawn cell extracted), used for the error before
# trim.
TYPICAL_TRIM = trim.Trim(gain_counts_per_c=6.575, offset_counts=1727.75)


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Blocks:
    """Block runs: arrays of shape (supplies, temperatures), in V, A and Ohm."""
    temps_c: np.ndarray
    supplies_v: np.ndarray
    vptat: np.ndarray
    vh: np.ndarray
    vl: np.ndarray
    vreg: np.ndarray
    i_charge: np.ndarray
    i_discharge: np.ndarray
    i_cmp_h: np.ndarray
    i_cmp_l: np.ndarray
    vptat_site: np.ndarray      # at the macro's end of the site line
    rs_ohm: np.ndarray          # (temperatures,)
    cap_f: float
    force_temps_c: np.ndarray   # V-to-I transfer at 3.3 V, a row of steps each
    force_v: np.ndarray
    force_i_charge: np.ndarray
    noise_temps_c: np.ndarray
    vfb_noise_v: np.ndarray     # rms over 10 Hz to 10 kHz
    cmp_noise_v: np.ndarray     # rms at the comparator input


@dataclass(frozen=True)
class CorePoint:
    """One run of the drawn core with its currents from the block runs."""
    temp_c: float
    forced: bool
    period_s: float
    vh_cross: float
    vl_cross: float
    i_charge: float
    i_discharge: float
    i_cmp_h: float
    i_cmp_l: float


@dataclass(frozen=True)
class Sensor:
    """Fitted model: block curves, loop delay and crossing offsets."""
    blocks: Blocks
    fixed_delay: np.ndarray     # polynomial of t0(T) in s, highest power first
    delay_charge: np.ndarray    # polynomial of q(T) in C
    vh_offset: np.ndarray       # polynomial of VH at its crossings less its DC value
    vl_offset: np.ndarray


# BLOCK CURVES
def block_curve(blocks, values, temp_c, supply_v):
    """Cubic spline of a block output over temperature at one supply of the block runs."""
    rows = np.nonzero(np.isclose(blocks.supplies_v, supply_v))[0]
    if rows.size != 1:
        raise ModelError(f"no block run at {supply_v} V")
    return CubicSpline(blocks.temps_c, values[rows[0]])(temp_c)


def currents(blocks, temp_c, supply_v):
    """Charge, discharge and comparator tail currents in sensing mode."""
    return tuple(block_curve(blocks, values, temp_c, supply_v) for values in
                 (blocks.i_charge, blocks.i_discharge, blocks.i_cmp_h, blocks.i_cmp_l))


def vi_gain(blocks, temp_c=REFERENCE_C):
    """V-to-I transfer in force mode as Ich = (V - Vos) / R: returns (1 / R, Vos)."""
    rows = np.nonzero(np.isclose(blocks.force_temps_c, temp_c))[0]
    if rows.size != 1:
        raise ModelError(f"no force transfer at {temp_c} C")
    slope, offset = np.polyfit(blocks.force_v[rows[0]], blocks.force_i_charge[rows[0]], 1)
    return slope, -offset / slope


def transfer_shape(blocks):
    """Coefficients (a, b, c) of Ich(V) / Ich(Vptat) - 1 = a dV + b dV^2 + c dV^3,
    dV = V - Vptat, at each temperature of the force transfers.

    The polynomial passes through the sensing point and the force steps,
    leaving out a step within TRANSFER_GAP_V of vptat, which would only add the
    rounding of the printed currents (c is then 0). A straight line does not
    serve: the converter's resistance differs by up to 5 % between 0.7 to 1.0 V
    and 1.0 to 1.4 V at -40 C.
    """
    rows = []
    for temp, volts, charge in zip(blocks.force_temps_c, blocks.force_v, blocks.force_i_charge):
        vptat = block_curve(blocks, blocks.vptat, temp, TRIM_SUPPLY_V)
        sensing = block_curve(blocks, blocks.i_charge, temp, TRIM_SUPPLY_V)
        step = np.asarray(volts) - vptat
        keep = np.abs(step) > TRANSFER_GAP_V
        powers = np.column_stack([step[keep] ** k for k in range(1, keep.sum() + 1)])
        shape = np.linalg.solve(powers, np.asarray(charge)[keep] / sensing - 1)
        rows.append(np.concatenate([shape, np.zeros(3 - shape.size)]))
    return np.array(rows)


def input_scale(blocks, temp_c, supply_v, input_v):
    """Factor on every sensing-mode current when the converter's input is input_v.

    The linear coefficient is 1 / (Vptat - Vos) with Vos the converter's
    offset, so Vos and the two higher coefficients are carried over
    temperature as parabolas through the transfers' temperatures.
    """
    shape = transfer_shape(blocks)
    temps = blocks.force_temps_c
    offsets = block_curve(blocks, blocks.vptat, temps, TRIM_SUPPLY_V) - 1 / shape[:, 0]
    offset, square, cube = (np.polyval(np.polyfit(temps, values, len(temps) - 1), temp_c)
                            for values in (offsets, shape[:, 1], shape[:, 2]))
    vptat = block_curve(blocks, blocks.vptat, temp_c, supply_v)
    step = input_v - vptat
    return 1 + step / (vptat - offset) + square * step ** 2 + cube * step ** 3


def series_resistance(blocks, temp_c):
    """Rs of the ramp capacitor, a spline of the kit device over temperature."""
    return CubicSpline(blocks.temps_c, blocks.rs_ohm)(temp_c)


# PERIOD
def ramp_time(cap_f, window_v, rs_ohm, i_charge, i_discharge):
    """Both ramps: C (1/Ich + 1/Idis) (W - Rs (Ich + Idis))."""
    return cap_f * (1 / i_charge + 1 / i_discharge) * (window_v - rs_ohm * (i_charge + i_discharge))


def loop_delay(fixed_delay_s, delay_charge_c, i_cmp_h, i_cmp_l):
    """Delay of both turns: t0 + q (1/Icmp_h + 1/Icmp_l)."""
    return fixed_delay_s + delay_charge_c * (1 / i_cmp_h + 1 / i_cmp_l)


def crossing_window(sensor, temp_c, supply_v):
    """W = VH - VL where the ramp meets them: DC thresholds plus the fitted crossing offsets."""
    blocks = sensor.blocks
    vh = block_curve(blocks, blocks.vh, temp_c, supply_v) + np.polyval(sensor.vh_offset, temp_c)
    vl = block_curve(blocks, blocks.vl, temp_c, supply_v) + np.polyval(sensor.vl_offset, temp_c)
    return vh - vl


def period_s(sensor, temp_c, supply_v, scale=1.0):
    """Sensing period P(T, VDD); scale multiplies every current (a model variant)."""
    i_charge, i_discharge, i_cmp_h, i_cmp_l = (scale * i for i in currents(sensor.blocks, temp_c, supply_v))
    ramps = ramp_time(sensor.blocks.cap_f, crossing_window(sensor, temp_c, supply_v),
                      series_resistance(sensor.blocks, temp_c), i_charge, i_discharge)
    return ramps + loop_delay(np.polyval(sensor.fixed_delay, temp_c), np.polyval(sensor.delay_charge, temp_c),
                              i_cmp_h, i_cmp_l)


def frequency_hz(sensor, temp_c, supply_v, scale=1.0):
    return 1 / period_s(sensor, temp_c, supply_v, scale)


def forced_frequency_hz(sensor, temp_c, supply_v, input_v):
    """Frequency with input_v on the converter's input, the macro at temp_c."""
    return frequency_hz(sensor, temp_c, supply_v, input_scale(sensor.blocks, temp_c, supply_v, input_v))


def site_frequency_hz(sensor, site_c, macro_c, supply_v):
    """Frequency with the site selected, the site at site_c and the macro at macro_c."""
    site_v = block_curve(sensor.blocks, sensor.blocks.vptat_site, site_c, supply_v)
    return forced_frequency_hz(sensor, macro_c, supply_v, site_v)


# FIT TO THE CORE RUNS
def fit(blocks, points):
    """Loop delay and crossing offsets from the core runs.

    Each run gives its delay D = P - C (1/Ich + 1/Idis) (W - Rs (Ich + Idis)).
    The sensing and forced runs at one temperature give t0 and q there from
    D = t0 + q (1/Icmp_h + 1/Icmp_l), and t0(T) and q(T) are the parabolas
    through the three temperatures. The crossing offsets of VH and VL are
    parabolas through the sensing runs.
    """
    sensing = sorted((p for p in points if not p.forced), key=lambda p: p.temp_c)
    forced = sorted((p for p in points if p.forced), key=lambda p: p.temp_c)
    if len(sensing) != 3 or len(forced) != 3:
        raise ModelError("need three sensing core runs and three forced runs")
    if not all(np.isclose(s.temp_c, f.temp_c) for s, f in zip(sensing, forced)):
        raise ModelError("need a forced run at the temperature of each sensing run")

    def delay(point):
        ramps = ramp_time(blocks.cap_f, point.vh_cross - point.vl_cross,
                          series_resistance(blocks, point.temp_c), point.i_charge, point.i_discharge)
        return point.period_s - ramps

    def tail_sum(point):
        return 1 / point.i_cmp_h + 1 / point.i_cmp_l

    charge, fixed = [], []
    for sense, force in zip(sensing, forced):
        if np.isclose(tail_sum(sense), tail_sum(force), rtol=0.05):
            raise ModelError(f"the forced run at {force.temp_c:g} C does not move the comparator currents")
        charge.append((delay(sense) - delay(force)) / (tail_sum(sense) - tail_sum(force)))
        fixed.append(delay(sense) - charge[-1] * tail_sum(sense))

    temps = np.array([p.temp_c for p in sensing])
    vh_offset = np.array([p.vh_cross - block_curve(blocks, blocks.vh, p.temp_c, TRIM_SUPPLY_V) for p in sensing])
    vl_offset = np.array([p.vl_cross - block_curve(blocks, blocks.vl, p.temp_c, TRIM_SUPPLY_V) for p in sensing])
    return Sensor(blocks, np.polyfit(temps, fixed, 2), np.polyfit(temps, charge, 2),
                  np.polyfit(temps, vh_offset, 2), np.polyfit(temps, vl_offset, 2))


# COUNTS AND TRIM
def conversion_counts(freq_hz, window_s=CONVERSION_S, phase=TRIM_PHASE):
    """The counter's count, floor(f Tw - phase), for each frequency."""
    return np.array([counts.count_of_window(f, window_s, phase) for f in np.ravel(freq_hz)], dtype=float)


def trimmed_errors(sensor, supplies_v=SUPPLIES_V, scale=None, integer=True):
    """Error after the two-point trim, T read less T, at every grid point and supply.

    The tester reads one conversion at 30 and 110 C at 3.3 V and fits the line
    through them (snaptherm.trim); every later count is read through it. With
    integer = False the mean count f Tw - 1 stands in for the counter's
    integer count, which takes quantisation out. scale(T) multiplies every
    current, for the model variants of the cold-error split.
    """
    scale_of = (lambda temp_c: 1.0) if scale is None else scale

    def reading(temp_c, supply_v):
        freq = frequency_hz(sensor, temp_c, supply_v, scale_of(temp_c))
        if integer:
            return conversion_counts(freq)
        return counts.mean_count(freq, CONVERSION_S)

    insertions = [trim.Insertion(t, float(np.ravel(reading(t, TRIM_SUPPLY_V))[0])) for t in TRIM_POINTS_C]
    coefficients = trim.fit(*insertions)
    return {supply: trim.temperature_c(coefficients, reading(GRID_C, supply)) - GRID_C
            for supply in supplies_v}, coefficients


def worst_in(errors_by_supply, span):
    inside = (GRID_C >= span[0]) & (GRID_C <= span[1])
    return max(np.max(np.abs(errors[inside])) for errors in errors_by_supply.values())


def untrimmed_errors(sensor, coefficients=TYPICAL_TRIM):
    """Error of a part read through the typical part's coefficients, every supply."""
    return {supply: trim.temperature_c(coefficients, conversion_counts(frequency_hz(sensor, GRID_C, supply))) - GRID_C
            for supply in SUPPLIES_V}


def cold_error_split(sensor):
    """Trimmed error at -40 C, 3.3 V, and the share of each term in it.

    Each term is the change of that error when the term is removed from the
    model, on mean counts: delta-VBE (Vptat made exactly PTAT through its
    27 C value), R's TC2 (the quadratic part of ln(Ich / Vptat), which holds
    R's TC2 and the mirrors'), and the fixed loop delay (t0 made to scale
    with 1 / Icmp from its 27 C value, which keeps the 27 C period). The
    drift term is what is left with all three removed: the oscillator's own
    bow in force mode.
    """
    blocks = sensor.blocks
    vptat = lambda t: block_curve(blocks, blocks.vptat, t, TRIM_SUPPLY_V)
    i_charge = lambda t: block_curve(blocks, blocks.i_charge, t, TRIM_SUPPLY_V)
    ptat_ratio = lambda t: vptat(REFERENCE_C) * (t + ZERO_C_K) / (REFERENCE_C + ZERO_C_K) / vptat(t)
    tc2 = np.polyfit(blocks.temps_c - REFERENCE_C, np.log(i_charge(blocks.temps_c) / vptat(blocks.temps_c)), 2)[0]
    tc2_ratio = lambda t: np.exp(-tc2 * (t - REFERENCE_C) ** 2)
    _, _, i_cmp_h, i_cmp_l = currents(blocks, REFERENCE_C, TRIM_SUPPLY_V)
    fixed_27 = np.polyval(sensor.fixed_delay, REFERENCE_C)
    scaled_charge = sensor.delay_charge + np.array([0.0, 0.0, fixed_27 / (1 / i_cmp_h + 1 / i_cmp_l)])
    no_fixed = replace(sensor, fixed_delay=np.zeros(3), delay_charge=scaled_charge)
    cold = int(np.argmin(np.abs(GRID_C - COLD_RANGE_C[0])))

    def at_cold(model, scale=None):
        errors, _ = trimmed_errors(model, (TRIM_SUPPLY_V,), scale, integer=False)
        return errors[TRIM_SUPPLY_V][cold]

    full = at_cold(sensor)
    drift = at_cold(no_fixed, lambda t: ptat_ratio(t) * tc2_ratio(t))
    return {
        "cold_error_c": full,
        "cold_dvbe_c": full - at_cold(sensor, ptat_ratio),
        "cold_tc2_c": full - at_cold(sensor, tc2_ratio),
        "cold_delay_c": full - at_cold(no_fixed),
        "cold_drift_c": drift,
    }


# RESOLUTION AND REPEATABILITY
def counts_per_c(sensor, supply_v):
    """Slope of the mean count of a 100 us conversion, dN/dT = Tw df/dT."""
    freq = frequency_hz(sensor, GRID_C, supply_v)
    return CONVERSION_S * np.gradient(freq, GRID_C)


def resolution_c(sensor):
    """Temperature step of one count, worst over -40 to 125 C and every supply."""
    slopes = np.array([counts_per_c(sensor, supply) for supply in SUPPLIES_V])
    if np.any(slopes <= 0):
        raise ModelError("the count does not rise with temperature")
    return float(np.max(1 / slopes))


def repeatability(sensor):
    """3-sigma spread of one 100 us conversion in C, an estimate from .noise.

    Quantisation gives up to 0.5 count rms for a random phase. Comparator
    noise vn over the ramp slope I / C gives each crossing a jitter vn C / I;
    two crossings a period, accumulated over the N periods of a window, give
    sqrt(N) sigma_P / P counts. Noise of the V-to-I input over 10 Hz to
    10 kHz moves the count by N vn / V. The sum in quadrature times the
    temperature step of one count is taken at its worst over -40 to 125 C.
    """
    blocks = sensor.blocks
    temps = blocks.noise_temps_c
    cmp_noise = np.polyval(np.polyfit(temps, blocks.cmp_noise_v, len(temps) - 1), GRID_C)
    vfb_noise = np.polyval(np.polyfit(temps, blocks.vfb_noise_v, len(temps) - 1), GRID_C)
    i_charge, i_discharge, _, _ = currents(blocks, GRID_C, TRIM_SUPPLY_V)
    period = period_s(sensor, GRID_C, TRIM_SUPPLY_V)
    periods = CONVERSION_S / period
    jitter_period = cmp_noise * blocks.cap_f * np.hypot(1 / i_charge, 1 / i_discharge)
    jitter_counts = np.sqrt(periods) * jitter_period / period
    input_counts = periods * vfb_noise / block_curve(blocks, blocks.vptat, GRID_C, TRIM_SUPPLY_V)
    sigma_counts = np.sqrt(QUANTISATION_RMS ** 2 + jitter_counts ** 2 + input_counts ** 2)
    step_c = 1 / counts_per_c(sensor, TRIM_SUPPLY_V)
    return {
        "repeatability_3sigma_c": float(np.max(3 * sigma_counts * step_c)),
        "jitter_edge_ps": float(np.max(cmp_noise * blocks.cap_f / np.minimum(i_charge, i_discharge)) * 1e12),
        "jitter_counts": float(np.max(jitter_counts)),
        "input_noise_counts": float(np.max(input_counts)),
    }


# FORCE-MODE GAIN
def force_gain(sensor, temp_c, supply_v=TRIM_SUPPLY_V):
    """g(T), the frequency at 1.0 V on the converter's input over its value at 27 C."""
    return (forced_frequency_hz(sensor, temp_c, supply_v, GAIN_FORCE_V)
            / forced_frequency_hz(sensor, REFERENCE_C, supply_v, GAIN_FORCE_V))


def gain_steps(sensor, supply_v=TRIM_SUPPLY_V):
    """g(T + 40 C) / g(T) - 1 for every grid point T up to 85 C."""
    temps = GRID_C[GRID_C + GRADIENT_C <= GRID_C[-1] + 1e-9]
    return temps, force_gain(sensor, temps + GRADIENT_C, supply_v) / force_gain(sensor, temps, supply_v) - 1


def gain_figures(sensor):
    temps, steps = gain_steps(sensor)
    worst = int(np.argmax(np.abs(steps)))
    result = {f"gain_{temp_label(temp)}c_pct": float(force_gain(sensor, temp) - 1) * 100
              for temp in (-40.0, 0.0, 85.0, 125.0)}
    result["gain_step_pct"] = float(abs(steps[worst])) * 100
    result["gain_step_at_c"] = float(temps[worst])
    return result


# SECOND SITE
def site_counts(sensor, site_c, macro_c, supply_v):
    return conversion_counts(site_frequency_hz(sensor, site_c, macro_c, supply_v))


def site_errors(sensor, supplies_v=SUPPLIES_V):
    """The site's error after its own trim, by the macro's offset below the site.

    The tester reads both sites at 30 and 110 C with the macro at the same
    temperature, and fits a pair of coefficients to each. In use the macro is
    0 to 40 C cooler than the site, never below -40 C. Returns {offset:
    {supply: errors over GRID_C}}, with NaN where the macro would be below
    -40 C, and the site's coefficients.
    """
    readings = [trim.Reading(temp, site, float(count[0])) for temp in TRIM_POINTS_C for site, count in (
        ("local", conversion_counts(frequency_hz(sensor, temp, TRIM_SUPPLY_V))),
        ("site", site_counts(sensor, temp, temp, TRIM_SUPPLY_V)))]
    part = trim.fit_sites(readings)
    offsets = np.arange(0.0, GRADIENT_C + 1e-9, GRADIENT_STEP_C)
    errors = {}
    for offset in offsets:
        macro = GRID_C - offset
        inside = macro >= GRID_C[0] - 1e-9
        errors[offset] = {}
        for supply in supplies_v:
            error = np.full(GRID_C.shape, np.nan)
            counts_read = site_counts(sensor, GRID_C[inside], macro[inside], supply)
            error[inside] = trim.site_temperature_c(part, "site", counts_read) - GRID_C[inside]
            errors[offset][supply] = error
    return errors, part.site


def site_figures(sensor):
    """The site's worst error after trim, with the macro anywhere from 40 C below
    the site up to the site's temperature, and the gradient's own share of it:
    the change from the same site temperature with the macro beside it."""
    errors, coefficients = site_errors(sensor)
    uniform = errors[0.0]
    result = {"site_gain_counts_per_c": coefficients.gain_counts_per_c,
              "site_offset_counts": coefficients.offset_counts}
    for name, span in (("hot", HOT_RANGE_C), ("cold", COLD_RANGE_C)):
        inside = (GRID_C >= span[0]) & (GRID_C <= span[1])
        worst = term = 0.0
        for by_supply in errors.values():
            for supply, error in by_supply.items():
                worst = max(worst, np.nanmax(np.abs(error[inside])))
                term = max(term, np.nanmax(np.abs(error[inside] - uniform[supply][inside])))
        result[f"site_error_{name}_c"] = float(worst)
        result[f"site_gradient_{name}_c"] = float(term)
        result[f"site_uniform_{name}_c"] = worst_in(uniform, span)
    hot_site = HOT_RANGE_C[1]
    result["site_hot_pct"] = float(site_frequency_hz(sensor, hot_site, hot_site - GRADIENT_C, TRIM_SUPPLY_V)
                                   / frequency_hz(sensor, hot_site - GRADIENT_C, TRIM_SUPPLY_V) - 1) * 100
    return result


# FIGURES
def figures(sensor):
    """Every figure of the model at one corner and sample, by name."""
    trimmed, coefficients = trimmed_errors(sensor)
    nominal = trimmed[TRIM_SUPPLY_V]
    supply_shift = max(np.max(np.abs(trimmed[s] - nominal)) for s in SUPPLIES_V)
    result = {
        "trim_error_hot_c": worst_in(trimmed, HOT_RANGE_C),
        "trim_error_cold_c": worst_in(trimmed, COLD_RANGE_C),
        "untrimmed_error_c": worst_in(untrimmed_errors(sensor), (GRID_C[0], GRID_C[-1])),
        "resolution_c": resolution_c(sensor),
        "supply_error_c": supply_shift,
        "gain_counts_per_c": coefficients.gain_counts_per_c,
        "offset_counts": coefficients.offset_counts,
        "fixed_delay_ns": float(np.polyval(sensor.fixed_delay, REFERENCE_C)) * 1e9,
        "vreg_27c_v": float(block_curve(sensor.blocks, sensor.blocks.vreg, REFERENCE_C, TRIM_SUPPLY_V)),
    }
    conductance, offset = vi_gain(sensor.blocks)
    result["vi_conductance_us"] = conductance * 1e6
    result["vi_offset_mv"] = offset * 1e3
    for temp in (-40.0, 27.0, 125.0):
        result[f"freq_{temp_label(temp)}c_mhz"] = float(frequency_hz(sensor, temp, TRIM_SUPPLY_V)) / 1e6
    result.update(cold_error_split(sensor))
    result.update(repeatability(sensor))
    result.update(gain_figures(sensor))
    result.update(site_figures(sensor))
    return result


def curves(sensor):
    """Mean count and error after trim at 3.3 V every 5 C, for the datasheet's plots,
    and the site's error with the macro at the site's temperature, 20 and 40 C
    below it (where the macro stays at -40 C or above)."""
    trimmed, _ = trimmed_errors(sensor, supplies_v=(TRIM_SUPPLY_V,))
    errors = np.interp(CURVE_C, GRID_C, trimmed[TRIM_SUPPLY_V])
    result = {}
    for temp, error in zip(CURVE_C, errors):
        label = temp_label(temp)
        result[f"curve_count_{label}c"] = conversion_count(sensor, temp, TRIM_SUPPLY_V, CONVERSION_S)
        result[f"curve_error_{label}c_c"] = float(error)
    site, _ = site_errors(sensor, supplies_v=(TRIM_SUPPLY_V,))
    for offset in SITE_CURVE_OFFSETS_C:
        for temp in CURVE_C:
            error = site[offset][TRIM_SUPPLY_V][int(np.argmin(np.abs(GRID_C - temp)))]
            if np.isfinite(error):
                result[f"site_curve_{offset:.0f}_{temp_label(temp)}c_c"] = float(error)
    return result


def temp_label(temp_c):
    """Temperature in a figure or folder name: m40 for -40 C, 125 for 125 C."""
    return f"m{-temp_c:.0f}" if temp_c < 0 else f"{temp_c:.0f}"


def conversion_count(sensor, temp_c, supply_v, window_s):
    """Mean count of a conversion of window_s at one temperature, f Tw - 1."""
    return float(counts.mean_count(float(frequency_hz(sensor, temp_c, supply_v)), window_s))
