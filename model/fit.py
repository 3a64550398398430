"""Parameter fits of the receiver model from ngspice block runs."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import columns  # noqa: E402


class FitError(Exception):
    pass


def read_columns(path, count):
    """Rows of an ngspice wrdata or print file with exactly count numeric columns."""
    try:
        data = np.column_stack(columns.read_columns(path, count))
    except columns.ColumnsError as error:
        raise FitError(str(error)) from None
    if len(data) < 3:
        raise FitError(f"{path} holds fewer than three rows")
    return data


def read_complex(path, names):
    """Frequency and complex vectors of an ac wrdata file (frequency, real, imaginary for each)."""
    data = read_columns(path, 3 * len(names))
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise FitError(f"{path}: frequency does not rise")
    return frequency, {name: data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k, name in enumerate(names)}


def two_pole(frequency, gain, f0, q):
    """Gain / (1 + s/(w0 Q) + s^2/w0^2) at s = j 2 pi f."""
    x = np.asarray(frequency) / f0
    return gain / (1 + 1j * x / q - x * x)


def fit_two_pole(frequency, response):
    """Gain, f0 and Q of a two-pole low-pass from its complex response.

    1/H = (1 + s/(w0 Q) + s^2/w0^2) / gain is linear in its three coefficients; s is scaled by
    the middle of the band so that the columns are of one size.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(frequency) < 3 or np.any(response == 0):
        raise FitError("too few points or a zero response for a two-pole fit")
    reference = 2 * math.pi * math.sqrt(frequency.min() * frequency.max())
    s = 2j * math.pi * frequency / reference
    weight = np.abs(response)
    matrix = np.column_stack([np.ones_like(s), s, s * s]) * weight[:, None]
    target = weight / response
    stacked = np.vstack([matrix.real, matrix.imag])
    (c0, c1, c2), *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
    if c0 <= 0 or c1 <= 0 or c2 <= 0:
        raise FitError(f"the response is not a two-pole low-pass ({c0:.3g}, {c1:.3g}, {c2:.3g})")
    w0 = reference * math.sqrt(c0 / c2)
    return 1 / c0, w0 / (2 * math.pi), math.sqrt(c0 * c2) / c1


def bandwidth(frequency, magnitude, reference_frequency):
    """Last falling -3 dB crossing relative to the magnitude at reference_frequency."""
    frequency = np.asarray(frequency, dtype=float)
    level = 20 * np.log10(np.asarray(magnitude, dtype=float))
    edge = np.interp(math.log10(reference_frequency), np.log10(frequency), level) - 3
    above = level > edge
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise FitError("the response never falls 3 dB below its reference")
    k = falls[-1]
    fraction = (level[k] - edge) / (level[k] - level[k + 1])
    return 10 ** (math.log10(frequency[k]) + fraction * (math.log10(frequency[k + 1]) - math.log10(frequency[k])))


def band(frequency, low, high, need=3):
    frequency = np.asarray(frequency, dtype=float)
    use = (frequency >= low) & (frequency <= high)
    if use.sum() < need:
        raise FitError(f"fewer than {need} points from {low:.3g} to {high:.3g} Hz")
    return use


def amplifier(frequency, gain, low, high):
    """Low-frequency gain and pole of A(s) = A0 / (1 + s/wa) from the complex gain within a band."""
    use = band(frequency, low, high)
    reference = 2 * math.pi * high
    s = 2j * math.pi * np.asarray(frequency)[use] / reference
    inverse = 1 / np.asarray(gain)[use]
    matrix = np.column_stack([np.ones_like(s), s])
    stacked = np.vstack([matrix.real, matrix.imag])
    (c0, c1), *_ = np.linalg.lstsq(stacked, np.concatenate([inverse.real, inverse.imag]), rcond=None)
    if c0 <= 0 or c1 <= 0:
        raise FitError(f"the amplifier gain is not a one-pole low-pass ({c0:.3g}, {c1:.3g})")
    return 1 / c0, reference * c0 / c1 / (2 * math.pi)


def input_node(frequency, current, v_in, v_out, low, high):
    """Input capacitance Cin, feedback conductance G and feedback capacitance Cf of a shunt-feedback TIA.

    From the current into the input node within a band: i = v_in s Cin + (v_in - v_out)(G + s Cf).
    """
    use = band(frequency, low, high)
    reference = 2 * math.pi * high
    s = 2j * math.pi * np.asarray(frequency)[use]
    vi = np.asarray(v_in)[use]
    across = vi - np.asarray(v_out)[use]
    i = np.asarray(current)[use]
    scale = 1 / np.abs(i)
    matrix = np.column_stack([vi * s / reference, across, across * s / reference]) * scale[:, None]
    target = i * scale
    stacked = np.vstack([matrix.real, matrix.imag])
    (cin, conductance, cf), *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
    cin, cf = cin / reference, cf / reference
    if cin <= 0 or conductance <= 0:
        raise FitError(f"input node fit gave Cin {cin:.3g} F and G {conductance:.3g} S")
    return cin, conductance, cf


def closed_loop(a0, f_a, conductance, cin, cf=0.0, sides=2):
    """Zt, f0 and Q of the shunt-feedback TIA with a one-pole amplifier.

    Zt(s) = -sides A / (s Cin + (1 + A)(G + s Cf)) with A = A0 / (1 + s/wa), per photodiode when
    sides is 2 (the differential output over the current of one photodiode).
    """
    wa = 2 * math.pi * f_a
    c0 = (1 + a0) * conductance
    c1 = cin + (1 + a0) * cf + conductance / wa
    c2 = (cin + cf) / wa
    w0 = math.sqrt(c0 / c2)
    return sides * a0 / c0, w0 / (2 * math.pi), c2 * w0 / c1


def noise_fit(frequency, spectrum, zt_response, cin):
    """White input current and voltage noise densities whose output matches spectrum.

    The model's output density is |Zt(f)|^2 (in^2 + (2 pi f Cin en)^2). The shape is fitted by
    relative least squares, then both terms are scaled so that the integral matches too.
    Returns in (A/rtHz) and en (V/rtHz).
    """
    frequency = np.asarray(frequency, dtype=float)
    target = np.asarray(spectrum, dtype=float) ** 2
    if np.any(target <= 0):
        raise FitError("the noise spectrum has a zero or negative point")
    gain = np.abs(np.asarray(zt_response)) ** 2
    current_term = gain
    voltage_term = gain * (2 * math.pi * frequency * cin) ** 2
    matrix = np.column_stack([current_term, voltage_term]) / target[:, None]
    (a, b), *_ = np.linalg.lstsq(matrix, np.ones_like(target), rcond=None)
    if a < 0 or b < 0:
        # one term alone, the other at zero
        options = []
        for column in (0, 1):
            value = np.sum(matrix[:, column]) / np.sum(matrix[:, column] ** 2)
            residual = np.sum((matrix[:, column] * value - 1) ** 2)
            options.append((residual, column, value))
        _, column, value = min(options)
        a, b = (value, 0.0) if column == 0 else (0.0, value)
    model = a * current_term + b * voltage_term
    scale = np.trapezoid(target, frequency) / np.trapezoid(model, frequency)
    return math.sqrt(a * scale), math.sqrt(b * scale)


def integrated(frequency, spectrum):
    """Root of the integral of a density squared (V/rtHz to V rms)."""
    return math.sqrt(np.trapezoid(np.asarray(spectrum, dtype=float) ** 2, np.asarray(frequency, dtype=float)))


def saturation(level, rate):
    """Slope at zero and saturation level of rate = slope v_s tanh(level / v_s), by least squares.

    The level of saturation is searched on a fine logarithmic grid; for each, the slope is linear.
    """
    level = np.asarray(level, dtype=float)
    rate = np.asarray(rate, dtype=float)
    if len(level) < 5 or np.ptp(level) <= 0:
        raise FitError("too few distinct levels for a saturation fit")
    span = np.max(np.abs(level))
    best = None
    for v_s in span * np.logspace(-2, 2, 801):
        shape = v_s * np.tanh(level / v_s)
        slope = np.dot(shape, rate) / np.dot(shape, shape)
        residual = np.sum((slope * shape - rate) ** 2)
        if best is None or residual < best[0]:
            best = (residual, slope, v_s)
    _, slope, v_s = best
    if slope <= 0:
        raise FitError("the rate does not rise with the level")
    return slope, v_s


def vtoi_slope(level, current, high):
    """Slope of a degenerated follower's V-to-I: 1/G(i) = r + b / sqrt(i + i0), from a swept curve.

    The slope of each step of the sweep is taken at the mean current of its ends, between 0 and
    high. r and b are linear for each i0 on a logarithmic grid, and the fit is relative, so every
    current counts alike. Returns r (ohm), b (V/sqrt(A)) and i0 (A).
    """
    level = np.asarray(level, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(level) < 6 or np.any(np.diff(level) <= 0):
        raise FitError("the V-to-I sweep must rise in at least five steps")
    slope = np.diff(current) / np.diff(level)
    current = (current[1:] + current[:-1]) / 2
    use = (current >= 0) & (current <= high)
    if use.sum() < 5 or np.any(slope[use] <= 0):
        raise FitError(f"the V-to-I curve does not rise over 0 to {high:.3g} A in five points")
    best = None
    for i0 in np.logspace(-9, -4, 501):
        matrix = np.column_stack([np.ones(use.sum()), 1 / np.sqrt(current[use] + i0)]) * slope[use, None]
        (r, b), *_ = np.linalg.lstsq(matrix, np.ones(use.sum()), rcond=None)
        residual = np.sum((matrix @ (r, b) - 1) ** 2)
        if best is None or residual < best[0]:
            best = (residual, r, b, i0)
    _, r, b, i0 = best
    if r < 0 or b < 0:
        raise FitError(f"the V-to-I slope does not rise with the current (r {r:.3g}, b {b:.3g})")
    return r, b, i0
