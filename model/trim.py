"""Production trim: the feedback-capacitor code from one gain measurement at 27 C."""

import math

TARGET = 20.0
CODES = range(32)


def predicted_gain(gain_ref, code_ref, code, base_units):
    """Gain at another code, taking the gain as inversely proportional to Cfb = Cu (base + code)."""
    return gain_ref * (base_units + code_ref) / (base_units + code)


def choose_code(gain_ref, code_ref, base_units, target=TARGET):
    """The code whose predicted gain lies nearest the target; ties go to the lower code."""
    if not (isinstance(gain_ref, (int, float)) and math.isfinite(gain_ref) and gain_ref > 0):
        raise ValueError(f"gain measurement {gain_ref!r} is not a positive number")
    if code_ref not in CODES:
        raise ValueError(f"reference code {code_ref!r} is outside 0..31")
    if not base_units > 0:
        raise ValueError(f"base capacitance {base_units!r} units is not positive")
    errors = [abs(predicted_gain(gain_ref, code_ref, code, base_units) - target) for code in CODES]
    return min(CODES, key=lambda code: (errors[code], code))


def gain_from_two_points(vout_plus, vout_minus, vid=10e-3):
    """Gain from the outputs at +vid and -vid, so that the amplifier's offset cancels."""
    for value in (vout_plus, vout_minus):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ValueError(f"output reading {value!r} is not a number")
    return (vout_plus - vout_minus) / (2 * vid)
