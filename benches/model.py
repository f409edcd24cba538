#!/usr/bin/env python3
"""Model bench: block values at the corner and the production trim's misses over mismatch draws."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks as block_runs  # noqa: E402
from model import offset as offset_model  # noqa: E402
from model import ripple as ripple_model  # noqa: E402
from model.choice import REFERENCE_CODE, chip_gains, best_codes, misses  # noqa: E402
from model.mismatch import SEED, draw, nominal  # noqa: E402
from model.params import TRIM_BASE_UNITS  # noqa: E402
from model.gain import error_pct  # noqa: E402
from model.trim import TARGET, gain_from_two_points  # noqa: E402

sys.path.insert(1, str(ROOT / "benches"))
import trim as transistor_gain  # noqa: E402

DRAWS = 2000


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            sys.exit(f"model: {name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        blocks = block_runs.measure(folder, header, netlist, progress)
        ripple_values = ripple_model.run_blocks(folder, header, netlist, progress)
        loop = ripple_model.loop_from(ripple_values)
        ripple_figures = ripple_model.summary(ripple_values, loop)
        offset_figures = offset_model.measure(folder, header, netlist, progress)
    except block_runs.BlockError as error:
        sys.exit(f"model: {error}")
    typical = chip_gains(blocks, nominal())[0]

    # transistor gain at the same corner: code 16, two-point from +-10 mV
    try:
        outputs = transistor_gain.simulate(folder, "transistors", transistor_gain.deck(REFERENCE_CODE, False))
        measured = gain_from_two_points(*outputs, transistor_gain.VID)
    except (transistor_gain.BenchError, ValueError) as error:
        sys.exit(f"model: {error}")

    progress(f"drawing {DRAWS} chips, seed {SEED}")
    draws = draw(DRAWS, SEED)
    count, best, chosen = misses(blocks, draws)
    lsb = blocks.weights[:, 0].mean()
    progress("best codes " + ", ".join(f"{code}: {n}" for code, n in zip(*np.unique(best, return_counts=True))))
    progress("chosen codes " + ", ".join(f"{code}: {n}" for code, n in zip(*np.unique(chosen, return_counts=True))))

    # curves for the datasheet: the typical chip's gain at every code, each draw's trim
    with open(folder / "gain_codes.csv", "w") as out:
        out.write("code,gain\n")
        out.writelines(f"{code},{value:.6f}\n" for code, value in enumerate(typical))
    start, peak, amplitude = ripple_model.curve(loop)
    with open(folder / "ripple_model.csv", "w") as out:
        out.write("time_ms,pp_mv,amplitude_mv\n")
        out.writelines(f"{t * 1e3:.6f},{p * 1e3:.6f},{a * 1e3:.6f}\n" for t, p, a in zip(start, peak, amplitude))
    gains = chip_gains(blocks, draws)
    untrimmed, trimmed = gains[:, REFERENCE_CODE], gains[np.arange(DRAWS), chosen]
    with open(folder / "draws.csv", "w") as out:
        out.write("draw,best_code,chosen_code,gain_untrimmed,gain_trimmed\n")
        out.writelines(f"{index},{b},{c},{u:.6f},{t:.6f}\n"
                       for index, (b, c, u, t) in enumerate(zip(best, chosen, untrimmed, trimmed)))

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
        "gain16_transistors": measured,
        "gain_err_pct": error_pct(typical[REFERENCE_CODE], measured),
        # typical chip's distance from the code-16 centre, in steps of code 16 to 17
        "typical_offset_lsb": (typical[REFERENCE_CODE] - TARGET) / (typical[REFERENCE_CODE] - typical[REFERENCE_CODE + 1]),
        "best_code_typical": int(best_codes(typical)),
        "draws": DRAWS,
        "trim_misses": count,
        **ripple_figures,
        **offset_figures,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
