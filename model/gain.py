"""Closed-loop gain at each trim code.

G(code) = (Cin / Cfb(code)) / (1 + (C_T(code) / Cfb(code)) / A0)
Cfb(code) = Cfb0 + sum over the bits set of their weights; C_T likewise.
Cin, Cfb and C_T are the means of the two sides: the differential half circuit.
"""

import numpy as np

BITS = 5
CODES = np.arange(2 ** BITS)


def code_bits(codes=CODES):
    """Bit matrix, one row a code: bit k of code in column k."""
    codes = np.asarray(codes)
    return (codes[..., None] >> np.arange(BITS)) & 1


def at_codes(base, per_bit, codes=CODES):
    """base + the per-bit parts of the bits set, at each code; last axis the code."""
    base = np.asarray(base, dtype=float)
    per_bit = np.asarray(per_bit, dtype=float)
    return base[..., None] + per_bit @ code_bits(codes).T


def gain(cin, cfb, ct, a0):
    """G = (Cin / Cfb) / (1 + (C_T / Cfb) / A0)."""
    return (cin / cfb) / (1 + (ct / cfb) / a0)


def error_pct(model_gain, transistor_gain):
    """Size of the model's gain error against the transistors, in percent."""
    for value in (model_gain, transistor_gain):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"gain {value!r} is not a positive number")
    return 100 * abs(model_gain - transistor_gain) / transistor_gain
