"""Behavioural model of the sample-and-hold: each held sample from the input at its sampling instant.

Voltages are differential unless a name says a side. The parameters come from block simulations at one corner
(bedsha.model_bench).
"""

import dataclasses
import math

import numpy as np

COMMON_MODE = 0.6
RATE = 20e6
TAIL_TERMS = 6


class ModelError(ValueError):
    """A parameter is missing or makes no sense."""


@dataclasses.dataclass(frozen=True)
class Parameters:
    A: float                     # op-amp differential gain at mid-scale
    error: tuple                 # op-amp input error against output level, polynomial (numpy order), V
    beta: float                  # feedback factor in hold, CH / (CH + Cx)
    SR: float                    # differential slew rate, V/s
    tau: float                   # linear settling time constant, s
    delay: float                 # hold edge to the start of slewing, s
    memory: float                # share of the previous held level left at the start of hold
    tail: tuple                  # step's part of the slow settling at the read time, cubic in level and change, V
    ron: tuple                   # switch resistance against the side's level, polynomial, ohm
    Rs: float                    # source and far-plate resistance in series with the switch, ohm
    CH: float                    # hold capacitance, F
    injection: tuple             # residue of the static transfer at the read time against the input, polynomial, V
    step: float                  # trim step at the output, V a code
    sampled_noise: float         # sampled noise, V rms
    hold_noise: float            # op-amp noise at the held output, V rms
    read: float = 22e-9          # read time after the hold edge, s

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            values = value if isinstance(value, tuple) else (value,)
            if not values or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
                raise ModelError(f"parameter {field.name} is {value!r}, not a finite number")
        positive = ("A", "beta", "SR", "tau", "CH", "read")
        if bad := [name for name in positive if getattr(self, name) <= 0]:
            raise ModelError(f"parameters {', '.join(bad)} must be positive")
        if not 0 < self.beta <= 1 or not 0 <= self.memory < 1:
            raise ModelError(f"beta {self.beta} and memory {self.memory} must lie in (0, 1] and [0, 1)")
        if self.sampled_noise < 0 or self.hold_noise < 0 or self.Rs < 0 or self.step == 0:
            raise ModelError("noise, Rs and the trim step must be non-negative, the step non-zero")


def bootstrap_tracking(side, slope, ron, Rs, CH):
    """Level on the hold capacitor of one side when sampled: the input lags through Rs + Ron(v) into CH."""
    side, slope = np.asarray(side, float), np.asarray(slope, float)
    return side - (Rs + np.polyval(ron, side)) * CH * slope


def charge_injection(sampled, injection):
    """Held charge, as a voltage on CH, with the residue left by the switches as they open. Fitted from reads with
    the level held, it also carries what settling leaves at the read time in that state."""
    sampled = np.asarray(sampled, float)
    return sampled + np.polyval(injection, sampled)


def finite_gain(charge, error, beta, iterations=6):
    """Settled output: vout = charge + e(vout) / beta, where e is the op-amp's input error at that output."""
    charge = np.asarray(charge, float)
    output = charge.copy()
    for _ in range(iterations):
        output = charge + np.polyval(error, output) / beta
    return output


def trim_quantization(offset, step):
    """Offset left once the production trim has picked the nearest code."""
    return offset - step * np.round(offset / step)


def settling(final, start, SR, tau, delay, read):
    """Residue at the read time of a step from start to final: slewing at SR, then linear with tau."""
    step = np.asarray(final, float) - np.asarray(start, float)
    size = np.abs(step)
    linear = SR * tau
    slewing = np.maximum(size - linear, 0.0) / SR
    left = np.minimum(size, linear) * np.exp(-np.maximum(read - delay - slewing, 0.0) / tau)
    return np.sign(step) * left


def tail_terms(final, change):
    """Monomials of the settled level and its change from the previous sample up to the third degree, each
    holding the change, the columns of the tail's fit."""
    final, change = np.broadcast_arrays(np.asarray(final, float), np.asarray(change, float))
    return np.stack([final ** (degree - power) * change ** power
                     for degree in range(1, 4) for power in range(1, degree + 1)], axis=-1)


def settling_tail(final, change, tail):
    """Step's part of the slow settling left at the read time: a cubic in the settled level and its change from
    the previous sample, zero when the level is held."""
    if len(tail) != TAIL_TERMS:
        raise ModelError(f"the tail has {len(tail)} coefficients, not the {TAIL_TERMS} of a cubic in level and change")
    return tail_terms(final, change) @ np.asarray(tail, float)


def noise(count, sampled_noise, hold_noise, rng):
    """Sampled and op-amp noise of each held sample, Gaussian at the .noise estimates."""
    return rng.normal(0.0, sampled_noise, count) + rng.normal(0.0, hold_noise, count)


def held_samples(parameters, cycles, count, amplitude=0.5, settle=4, rng=None, terms=None):
    """Held outputs of a coherent sine, differential amplitude `amplitude`, cycles in count samples at RATE.

    terms, if given, is the set of error terms to keep (tracking, injection, gain, trim, settling, tail, noise).
    """
    p = parameters
    keep = set(terms) if terms is not None else {"tracking", "injection", "gain", "trim", "settling", "tail", "noise"}
    if "noise" in keep and rng is None:
        raise ModelError("noise needs a seeded random generator")
    frequency = cycles * RATE / count
    instants = np.arange(-settle, count) / RATE
    phase = 2 * math.pi * frequency * instants
    side = amplitude / 2 * np.sin(phase)
    slope = amplitude / 2 * 2 * math.pi * frequency * np.cos(phase)

    # sample
    if "tracking" in keep:
        sampled = (bootstrap_tracking(COMMON_MODE + side, slope, p.ron, p.Rs, p.CH)
                   - bootstrap_tracking(COMMON_MODE - side, -slope, p.ron, p.Rs, p.CH))
    else:
        sampled = 2 * side
    charge = charge_injection(sampled, p.injection) if "injection" in keep else sampled

    # hold
    final = finite_gain(charge, p.error, p.beta) if "gain" in keep else charge.copy()
    if "trim" in keep:
        offset = float(finite_gain(charge_injection(0.0, p.injection), p.error, p.beta))
        final += trim_quantization(offset, p.step) - offset
    held = final.copy()
    start = p.memory * np.concatenate(([0.0], final[:-1]))
    if "settling" in keep:
        held -= settling(final, start, p.SR, p.tau, p.delay, p.read)
    if "tail" in keep:
        held -= settling_tail(final, np.diff(final, prepend=0.0), p.tail)
    if "noise" in keep:
        held += noise(len(held), p.sampled_noise, p.hold_noise, rng)
    return held[settle:]
