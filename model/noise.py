"""Noise folding of the chopper.

A chopper demodulates what its amplifier adds near each odd harmonic n fch of the clock: the
square wave's component there has the amplitude 4 / (pi n), and each of the two sidebands
n fch +- f lands on f with a quarter of its square, so the baseband input noise density is

    S_bb = sum over odd n of 8 / (pi^2 n^2) S(n fch)

with S the input-referred density with the choppers held. A white S folds by exactly 1 (the
weights sum to 1) and a 1/f^2 one by pi^2/12. Each part of the circuit folds on its own, and

    vn = sqrt(sum over parts of S_bb)

ngspice has no periodic noise analysis, and its devices are silent in a transient, so this is an
estimate from .noise, not a simulation of the clocked circuit.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

WHITE_FOLD = 1.0
INVERSE_SQUARE_FOLD = math.pi ** 2 / 12

# terms of the tail summed one by one; the rest by its integral
TAIL_TERMS = 200000


class NoiseError(Exception):
    pass


def weight(n):
    """Share of S(n fch) that the chopper brings to baseband."""
    return 8 / (math.pi ** 2 * np.asarray(n, dtype=float) ** 2)


def check_harmonics(harmonics, psd):
    """Odd harmonics 1, 3, ..., N with a finite positive density at each."""
    harmonics = np.asarray(harmonics)
    psd = np.asarray(psd, dtype=float)
    if harmonics.ndim != 1 or psd.shape != harmonics.shape:
        raise NoiseError(f"harmonics {harmonics.shape} and densities {psd.shape} do not pair up")
    if len(harmonics) < 2:
        raise NoiseError("the tail needs at least two harmonics")
    if not np.array_equal(harmonics, np.arange(1, 2 * len(harmonics), 2)):
        raise NoiseError(f"harmonics must be every odd n from 1: {harmonics.tolist()}")
    if not np.all(np.isfinite(psd)) or not np.all(psd > 0):
        raise NoiseError(f"a noise density is not finite and positive: {psd.tolist()}")
    return harmonics, psd


def tail_exponent(harmonics, psd):
    """p in S ~ n^-p through the last two harmonics."""
    return -math.log(psd[-1] / psd[-2]) / math.log(harmonics[-1] / harmonics[-2])


def odd_power_sum(first, power):
    """Sum over odd n >= first of n^-power, for power > 1."""
    terms = first + 2 * np.arange(TAIL_TERMS, dtype=float)
    summed = np.sum(terms ** -power)
    # rest: integral with step 2 from the next term, plus half of that term
    after = first + 2 * TAIL_TERMS
    return summed + after ** (1 - power) / (2 * (power - 1)) + after ** -power / 2


def tail(harmonics, psd):
    """Folded density beyond the last harmonic N.

    Assumption: beyond N the held-chopper density goes on as the power law through the
    harmonics N - 2 and N. The sum converges only if the density rises slower than n.
    """
    p = tail_exponent(harmonics, psd)
    if p + 2 <= 1:
        raise NoiseError(f"the density rises as n^{-p:.2f}: its folded tail has no sum")
    last = harmonics[-1]
    return 8 / math.pi ** 2 * psd[-1] * last ** p * odd_power_sum(last + 2, p + 2)


def fold_terms(harmonics, psd):
    """S_bb of one part in two terms: the computed harmonics and the tail beyond them."""
    harmonics, psd = check_harmonics(harmonics, psd)
    return float(np.sum(weight(harmonics) * psd)), float(tail(harmonics, psd))


def fold(harmonics, psd):
    """Baseband density S_bb of one part from its held-chopper density at the odd harmonics."""
    return sum(fold_terms(harmonics, psd))


def total(folded):
    """vn from the folded densities of the parts (dict part: S_bb), in V/rtHz."""
    values = np.array(list(folded.values()), dtype=float)
    if len(values) == 0 or not np.all(np.isfinite(values)) or not np.all(values >= 0):
        raise NoiseError(f"folded densities are not finite and non-negative: {folded}")
    return math.sqrt(values.sum())


def thermal_current(resistance, temp_c):
    """Short-circuit current noise density 4kT/R of a resistor, in A^2/Hz."""
    return 4 * BOLTZMANN * (temp_c + ZERO_CELSIUS) / resistance


def bias_resistor_input(real_admittance, fch, cin, temp_c):
    """Input noise of one side's bias resistor at fch: sqrt(4kT Re Y) / (2 pi fch Cin), in V/rtHz."""
    kelvin = temp_c + ZERO_CELSIUS
    return math.sqrt(4 * BOLTZMANN * kelvin * real_admittance) / (2 * math.pi * fch * cin)
