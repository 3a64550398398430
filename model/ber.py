"""Bit error rate and sensitivity of the receiver from its noise and vertical eye opening."""

import math

RESPONSIVITY = 0.0378
Q_TARGET = 7.03


class SensitivityError(Exception):
    pass


def q_tail(q):
    """Probability that a unit Gaussian exceeds q."""
    return 0.5 * math.erfc(q / math.sqrt(2))


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def ber(ipp, ones_margin, zeros_margin, sigma):
    """BER at a photocurrent ipp (A pp) with margins given as fractions of ipp and sigma in A rms.

    The margins are the distances from the decision threshold to the lowest one and the highest
    zero, in units of ipp, so a clean eye centred on its threshold has 0.5 and 0.5.
    """
    if sigma <= 0:
        raise SensitivityError("the noise must be positive")
    return 0.5 * (q_tail(ones_margin * ipp / sigma) + q_tail(zeros_margin * ipp / sigma))


def sensitivity(ones_margin, zeros_margin, sigma, q=Q_TARGET, responsivity=RESPONSIVITY):
    """OMA per photodiode in dBm where the BER equals that of a centred eye at Q = q.

    The eye is scaled with the photocurrent, so the margins stay the same fractions of ipp.
    """
    if ones_margin <= 0 or zeros_margin <= 0:
        raise SensitivityError(f"the eye is closed (margins {ones_margin:.3g} and {zeros_margin:.3g} of ipp)")
    if sigma <= 0 or responsivity <= 0:
        raise SensitivityError("the noise and the responsivity must be positive")
    target = q_tail(q)
    low = q * sigma / max(ones_margin, zeros_margin) / 2
    high = q * sigma / min(ones_margin, zeros_margin)
    for _ in range(200):
        middle = math.sqrt(low * high)
        if ber(middle, ones_margin, zeros_margin, sigma) > target:
            low = middle
        else:
            high = middle
    return dbm(math.sqrt(low * high) / responsivity)


def ber_curve(ones_margin, zeros_margin, sigma, oma_dbm, responsivity=RESPONSIVITY):
    """log10 BER at each OMA in dBm."""
    points = []
    for level in oma_dbm:
        ipp = 1e-3 * 10 ** (level / 10) * responsivity
        value = ber(ipp, ones_margin, zeros_margin, sigma)
        points.append((level, math.log10(max(value, 1e-300))))
    return points
