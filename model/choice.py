"""Production trim choice against the best code, over mismatch draws.

gains(code) = G(code) of each drawn chip at the corner's block values
best        = the code of least |G(code) - 20|
chosen      = choose_code((vout(+vid) - vout(-vid)) / 2 vid at code 16, 16, TRIM_BASE_UNITS),
              vout(v) = G(16) (v + offset)
a miss is a draw where chosen != best.
"""

import numpy as np

from model import trim
from model.gain import at_codes, gain
from model.params import TRIM_BASE_UNITS

REFERENCE_CODE = 16
VID = 10e-3


def chip_gains(blocks, draws):
    """(draws, code): each drawn chip's gain at every code."""
    cin = (blocks.cin * draws.cin).mean(axis=-1)
    cfb = at_codes(blocks.cfb0 * draws.cfb0, blocks.weights * draws.weights).mean(axis=-2)
    ct = at_codes(blocks.ct0, blocks.ct_bits).mean(axis=-2)
    return gain(cin[:, None], cfb, ct, blocks.a0)


def best_codes(gains, target=trim.TARGET):
    """Code of least gain error per draw; ties go to the lower code."""
    return np.argmin(np.abs(np.asarray(gains) - target), axis=-1)


def chosen_codes(gains, offsets, base_units=TRIM_BASE_UNITS):
    """Code that the production procedure picks from its two-point measurement at code 16."""
    chosen = []
    for gain_16, offset in zip(np.asarray(gains)[:, REFERENCE_CODE], offsets):
        plus, minus = gain_16 * (VID + offset), gain_16 * (-VID + offset)
        measured = trim.gain_from_two_points(float(plus), float(minus), VID)
        chosen.append(trim.choose_code(measured, REFERENCE_CODE, base_units))
    return np.array(chosen)


def misses(blocks, draws, base_units=TRIM_BASE_UNITS):
    """Count of draws whose chosen code is not the best, with both codes per draw."""
    gains = chip_gains(blocks, draws)
    best, chosen = best_codes(gains), chosen_codes(gains, draws.offset, base_units)
    return int(np.count_nonzero(best != chosen)), best, chosen
