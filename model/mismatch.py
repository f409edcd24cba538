"""Mismatch draws of every MIM and each chip's input offset.

C = C0 (1 + sigma x), x ~ N(0, 1), sigma = 1 % / sqrt(w l in um^2), every MIM on its own
(IHP SG13G2 ngspice models, capacitor mismatch library, subcircuit cap_cmim:
agauss(1, 0.01) scaled by 1 / sqrt(area in um^2)).
Cin = sum of its MIMs; a bit = (sum of its unit MIMs) x Cs / (Cs + all units + plate), the
bank's series capacitor Cs drawn too. Each draw returns factors on the nominal values, both sides.
"""

from dataclasses import dataclass

import numpy as np

from model import params

MIM_SIGMA_SQRT_UM2 = 0.01
# input offset of a chip, from the offset budget
OFFSET_SIGMA = 20e-6
SEED = 2024
SIDES = 2


def mim_sigma(w_um, l_um):
    """Relative sigma of one MIM."""
    return MIM_SIGMA_SQRT_UM2 / np.sqrt(w_um * l_um)


@dataclass
class Draws:
    cin: np.ndarray      # (draws, side): Cin over its nominal
    cfb0: np.ndarray     # (draws, side)
    weights: np.ndarray  # (draws, side, bit)
    offset: np.ndarray   # (draws,): input offset in V

    def __len__(self):
        return len(self.offset)


def mims(rng, count, shape, size):
    """Drawn MIM values over nominal, shape + (count,)."""
    return 1 + mim_sigma(*size) * rng.standard_normal(shape + (count,))


def bank_factors(series, nominal_series, units, plate):
    """Bit weights over nominal: (sum of the bit's units) Cs / (Cs + all units + plate).

    Capacitances are in nominal units: series (...,) drawn Cs, units one array a bit of shape
    (..., n) with the drawn units, plate the bank plate's own capacitance."""
    drawn = np.stack([bit.sum(axis=-1) for bit in units], axis=-1)
    counts = np.array([bit.shape[-1] for bit in units])
    share = series / (series + drawn.sum(axis=-1) + plate)
    nominal_share = nominal_series / (nominal_series + counts.sum() + plate)
    return drawn / counts * (share / nominal_share)[..., None]


def nominal(count=1, bits=len(params.BIT_UNITS)):
    """Chips with every MIM at its nominal value and no offset."""
    return Draws(np.ones((count, SIDES)), np.ones((count, SIDES)), np.ones((count, SIDES, bits)), np.zeros(count))


def draw(count, seed=SEED):
    """count chips, each MIM of both sides drawn, from a fixed seed."""
    if count < 1:
        raise ValueError(f"draw count {count!r} is not positive")
    rng = np.random.default_rng(seed)
    shape = (count, SIDES)
    cin = mims(rng, params.CIN_COUNT, shape, params.CIN_MIM).mean(axis=-1)
    cfb0 = mims(rng, 1, shape, params.CFB0_MIM)[..., 0]
    unit = params.mim_ff(*params.UNIT_MIM)
    series = params.mim_ff(*params.SERIES_MIM) / unit
    drawn_series = series * mims(rng, 1, shape, params.SERIES_MIM)[..., 0]
    units = [mims(rng, size, shape, params.UNIT_MIM) for size in params.BIT_UNITS]
    weights = bank_factors(drawn_series, series, units, params.PLATE_FF / unit)
    offset = OFFSET_SIGMA * rng.standard_normal(count)
    return Draws(cin, cfb0, weights, offset)
