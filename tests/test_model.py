import re
from pathlib import Path

import numpy as np
import pytest

from model import params
from model.blocks import Blocks
from model.choice import best_codes, chip_gains, chosen_codes, misses
from model.gain import at_codes, code_bits, error_pct, gain
from model.mismatch import SEED, draw, mim_sigma, nominal

ROOT = Path(__file__).resolve().parent.parent

CU = 1.6e-15
BINARY = np.array([1, 2, 4, 8, 16])


def ideal_blocks(needed_units, weights=BINARY, a0=1e15):
    """Blocks with Cfb0 = base Cu and Cin sized so that a chip needs Cfb0 + needed_units Cu."""
    cfb0 = params.TRIM_BASE_UNITS * CU
    cin = 20 * (cfb0 + needed_units * CU)
    both = lambda value: np.full(2, value)
    return Blocks(both(cin), both(cfb0), np.tile(np.asarray(weights, float) * CU, (2, 1)),
                  both(0.0), np.zeros((2, 5)), a0, both(np.nan))


def test_gain_equation():
    assert gain(8e-12, 0.4e-12, 10e-12, 1e4) == pytest.approx(20 / (1 + 25 / 1e4))
    assert gain(8e-12, 0.4e-12, 10e-12, 1e12) == pytest.approx(20)
    assert gain(8e-12, 0.4e-12, 20e-12, 1e4) < gain(8e-12, 0.4e-12, 10e-12, 1e4)


def test_gain_error_known_answer():
    assert error_pct(20.06, 20.0) == pytest.approx(0.3)
    assert error_pct(19.94, 20.0) == pytest.approx(0.3)
    assert error_pct(20.0, 19.94) == pytest.approx(100 * 0.06 / 19.94)


@pytest.mark.parametrize("model_gain, transistor_gain", [(float("nan"), 20.0), (20.0, 0.0), (20.0, -20.0), (float("inf"), 20.0)])
def test_gain_error_refuses_bad_readings(model_gain, transistor_gain):
    with pytest.raises(ValueError):
        error_pct(model_gain, transistor_gain)


def test_code_bits_in_order():
    assert code_bits([1, 6, 16]).tolist() == [[1, 0, 0, 0, 0], [0, 1, 1, 0, 0], [0, 0, 0, 0, 1]]
    weights = np.array([1, 10, 100, 1000, 10000])
    assert at_codes(7.0, weights, [0, 6, 21]).tolist() == [7, 117, 10108]


def test_nominal_chip_needing_a_code_gets_it():
    blocks = ideal_blocks(18.2)
    count, best, chosen = misses(blocks, nominal())
    assert (best[0], chosen[0], count) == (18, 18, 0)


@pytest.mark.parametrize("needed, code", [(16.3, 16), (15.6, 16), (15.4, 15), (3.0, 3), (40.0, 31)])
def test_best_code_is_the_nearest(needed, code):
    gains = chip_gains(ideal_blocks(needed), nominal())
    assert best_codes(gains)[0] == code


def test_carry_error_counts_a_miss():
    # bit 3 is 1 % heavy; the chip needs 7.52 LSB more than code 16
    blocks = ideal_blocks(16 + 7.52)
    chip = nominal()
    chip.weights[0, :, 3] = 1.01
    count, best, chosen = misses(blocks, chip)
    assert best[0] == 23
    assert chosen[0] == 24
    assert count == 1


def test_best_code_either_order():
    low_first = np.full((1, 32), 30.0)
    low_first[0, 3], low_first[0, 4] = 20.01, 19.98
    high_first = np.full((1, 32), 30.0)
    high_first[0, 3], high_first[0, 4] = 19.98, 20.01
    assert best_codes(low_first)[0] == 3
    assert best_codes(high_first)[0] == 4
    tie = np.full((1, 32), 30.0)
    tie[0, 9], tie[0, 8] = 20.02, 19.98
    assert best_codes(tie)[0] == 8


def test_offset_cancels_in_the_choice():
    gains = chip_gains(ideal_blocks(17.4), nominal(3))
    assert chosen_codes(gains, [0.0, 1e-3, -1e-3]).tolist() == [17, 17, 17]


def test_draws_repeat_with_the_seed():
    first, second = draw(50, SEED), draw(50, SEED)
    assert np.array_equal(first.weights, second.weights)
    assert np.array_equal(first.offset, second.offset)
    assert not np.array_equal(first.cin, draw(50, SEED + 1).cin)


def test_draws_follow_the_kit_sigma():
    chips = draw(20000)
    unit = mim_sigma(*params.UNIT_MIM)
    assert mim_sigma(1.48, 1.48) == pytest.approx(0.01 / 1.48)
    assert chips.cfb0.std() == pytest.approx(mim_sigma(*params.CFB0_MIM), rel=0.05)
    assert chips.cin.std() == pytest.approx(mim_sigma(*params.CIN_MIM) / np.sqrt(params.CIN_COUNT), rel=0.05)
    # a bit of n units: n MIMs, and the series capacitor's share, common to every bit
    series = params.mim_ff(*params.SERIES_MIM)
    share = 1 - series / (series + sum(params.BIT_UNITS) * params.mim_ff(*params.UNIT_MIM))
    common = mim_sigma(*params.SERIES_MIM) * share
    for bit, units in enumerate(params.BIT_UNITS):
        expected = np.sqrt(unit ** 2 / units + common ** 2)
        assert chips.weights[..., bit].std() == pytest.approx(expected, rel=0.08)
        assert chips.weights[..., bit].mean() == pytest.approx(1, abs=1e-3)
    assert chips.offset.std() == pytest.approx(20e-6, rel=0.05)
    assert abs(np.corrcoef(chips.cfb0[:, 0], chips.cfb0[:, 1])[0, 1]) < 0.03


def test_bad_draw_count_fails():
    with pytest.raises(ValueError):
        draw(0)


def test_mim_capacitance():
    assert params.mim_ff(10, 20) == pytest.approx(300 + 0.04 * 60)
    unit, series = 1.5 * 3.6 ** 2 + 0.04 * 14.4, 1.5 * 6.75 ** 2 + 0.04 * 27
    assert params.lsb_ff() == pytest.approx(unit * series / (series + 31 * unit))
    assert 1.9 < params.lsb_ff() < 2.1


def test_sizes_are_the_design():
    text = (ROOT / "ip" / "array.sp").read_text()
    size = lambda line: tuple(float(value) for value in re.search(r"w=([\d.]+)u l=([\d.]+)u", line).groups())
    cin = re.findall(r"(?m)^xcin_p\d+ .*$", text)
    assert len(cin) == params.CIN_COUNT and {size(line) for line in cin} == {params.CIN_MIM}
    assert size(re.search(r"(?m)^xcfb_p .*$", text).group()) == params.CFB0_MIM
    assert size(re.search(r"(?m)^xseries_p .*$", text).group()) == params.SERIES_MIM
    for bit, units in enumerate(params.BIT_UNITS):
        lines = re.findall(rf"(?m)^xunit_p{bit}_\d+ .*$", text)
        assert len(lines) == units and {size(line) for line in lines} == {params.UNIT_MIM}


def test_base_units_from_sizes():
    assert params.TRIM_BASE_UNITS == pytest.approx(params.mim_ff(*params.CFB0_MIM) / params.lsb_ff())
    assert 170 < params.TRIM_BASE_UNITS < 200


def test_bank_factors_known_answer():
    from model.mismatch import bank_factors
    units = [np.ones(size) for size in (1, 2, 4, 8, 16)]
    assert bank_factors(np.float64(3.5), 3.5, units, 0.5) == pytest.approx(np.ones(5))
    units[0] = np.array([1.02])
    factors = bank_factors(np.float64(3.5), 3.5, units, 0.5)
    share = (3.5 / (3.5 + 31.02 + 0.5)) / (3.5 / (3.5 + 31 + 0.5))
    assert factors == pytest.approx([1.02 * share] + [share] * 4)
    # a heavier series capacitor scales every bit up by the same factor
    heavier = bank_factors(np.float64(3.5 * 1.01), 3.5, [np.ones(size) for size in (1, 2, 4, 8, 16)], 0.5)
    assert np.all(heavier > 1) and np.ptp(heavier) == pytest.approx(0)
