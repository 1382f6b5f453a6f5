"""Loop gain from Middlebrook's double injection, with its phase margin at every unity crossing and its gain margin."""

import dataclasses
import math

import numpy as np

from .spectrum import MeasurementError


@dataclasses.dataclass
class Margins:
    ugb: float
    phase_margin: float
    low_gain_db: float
    gain_margin_db: float
    phase_crossover: float


def combined(voltage_ratio, current_ratio):
    """T = (Tv Ti - 1) / (Tv + Ti + 2), exact for a loop broken at one point whatever the loading."""
    tv, ti = np.asarray(voltage_ratio, complex), np.asarray(current_ratio, complex)
    return (tv * ti - 1) / (tv + ti + 2)


def _crossings(frequencies, level, target):
    """(frequency, share, index) wherever level passes target between two points, log-interpolated in frequency."""
    found = []
    for index in np.nonzero(np.diff(np.sign(level - target)))[0]:
        if level[index] == target and index > 0:
            continue
        share = (target - level[index]) / (level[index + 1] - level[index])
        low, high = math.log(frequencies[index]), math.log(frequencies[index + 1])
        found.append((math.exp(low + share * (high - low)), share, index))
    return found


def margins(frequencies, gain, gain_margin_needed=True):
    """Margins of a loop gain T that is positive and large at the lowest frequency (negative feedback).

    The phase margin is the smallest 180 degrees plus the unwrapped phase over every frequency where |T| passes 1;
    the gain margin is the smallest -20 log |T| over every frequency where the phase passes an odd multiple of
    -180 degrees. ugb is the first unity crossing and phase_crossover the frequency that sets the gain margin.
    A phase that never reaches -180 degrees fails, unless gain_margin_needed is false: then the gain margin is
    infinite and phase_crossover is nan.
    """
    frequencies, gain = np.asarray(frequencies, float), np.asarray(gain, complex)
    if frequencies.size < 3 or frequencies.shape != gain.shape:
        raise MeasurementError("the sweep needs at least three points and one gain a frequency")
    if not np.all(np.isfinite(frequencies)) or not np.all(np.isfinite(gain)):
        raise MeasurementError("the sweep holds a value that is not a finite number")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("the frequencies do not rise")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasurementError(f"the loop gain is {magnitude[0]:.3g} at {frequencies[0]:g} Hz, so the loop never had gain")
    if gain[0].real <= 0:
        raise MeasurementError("the loop gain is not positive at the lowest frequency, so the loop is not negative feedback there")
    if magnitude[-1] >= 1:
        raise MeasurementError(f"the loop gain stays above 1 up to {frequencies[-1]:g} Hz")

    decibels = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    unity = _crossings(frequencies, decibels, 0.0)
    phase_margins = [180.0 + phase[index] + share * (phase[index + 1] - phase[index]) for _, share, index in unity]

    gain_margins = []
    for turn in range(int(-phase.min() // 360) + 1):
        for frequency, share, index in _crossings(frequencies, phase, -180.0 - 360.0 * turn):
            gain_margins.append((-(decibels[index] + share * (decibels[index + 1] - decibels[index])), frequency))
    if not gain_margins and not gain_margin_needed:
        return Margins(unity[0][0], min(phase_margins), decibels[0], math.inf, math.nan)
    if not gain_margins:
        raise MeasurementError(f"the phase never reaches -180 degrees up to {frequencies[-1]:g} Hz, so the sweep shows no gain margin")
    gain_margin, phase_crossover = min(gain_margins)
    return Margins(unity[0][0], min(phase_margins), decibels[0], gain_margin, phase_crossover)
