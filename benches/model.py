#!/usr/bin/env python3
"""Model bench: block values at the corner and the production trim's misses over mismatch draws."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks as block_runs  # noqa: E402
from model.choice import REFERENCE_CODE, chip_gains, best_codes, misses  # noqa: E402
from model.mismatch import SEED, draw, nominal  # noqa: E402
from model.params import TRIM_BASE_UNITS  # noqa: E402
from model.trim import TARGET  # noqa: E402

DRAWS = 2000


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            sys.exit(f"model: {name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        blocks = block_runs.measure(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], progress)
    except block_runs.BlockError as error:
        sys.exit(f"model: {error}")
    typical = chip_gains(blocks, nominal())[0]
    progress(f"drawing {DRAWS} chips, seed {SEED}")
    draws = draw(DRAWS, SEED)
    count, best, chosen = misses(blocks, draws)
    lsb = blocks.weights[:, 0].mean()
    progress("best codes " + ", ".join(f"{code}: {n}" for code, n in zip(*np.unique(best, return_counts=True))))
    progress("chosen codes " + ", ".join(f"{code}: {n}" for code, n in zip(*np.unique(chosen, return_counts=True))))
    figures = {
        "cin_ff": blocks.cin.mean() * 1e15,
        "cfb0_ff": blocks.cfb0.mean() * 1e15,
        "lsb_ff": lsb * 1e15,
        **{f"bit{bit}_lsb": blocks.weights[:, bit].mean() / lsb for bit in range(1, 5)},
        "superposition_error_ppm": block_runs.superposition_error(blocks) * 1e6,
        "base_units_measured": blocks.cfb0.mean() / lsb,
        "base_units_procedure": TRIM_BASE_UNITS,
        "ct_pf": (blocks.ct0 + blocks.ct_bits[:, 4]).mean() * 1e12,
        "a0_db": 20 * np.log10(blocks.a0),
        "gain16": typical[REFERENCE_CODE],
        # typical chip's distance from the code-16 centre, in steps of code 16 to 17
        "typical_offset_lsb": (typical[REFERENCE_CODE] - TARGET) / (typical[REFERENCE_CODE] - typical[REFERENCE_CODE + 1]),
        "best_code_typical": int(best_codes(typical)),
        "draws": DRAWS,
        "trim_misses": count,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
