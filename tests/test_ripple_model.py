import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import blocks, ripple

ROOT = Path(__file__).resolve().parent.parent
FCH = 20e3
PERIOD = 1 / FCH


def damped(zeta=0.5, natural_hz=100.0, gm_ratio=0.1, gain=25.0, cint=5e-12):
    """A loop slow against the clock, with integrators of huge gain, so that D obeys
    D'' + 2 zeta wn D' + wn^2 D = 0 with wn^2 = k a / (Rb Cfb), 2 zeta wn = k a C_T / Cfb,
    a = 4 fch Cs / Cint, and starts with D' = 0 when zeta = 1/2."""
    wn = 2 * math.pi * natural_hz
    cfb = 0.4e-12
    rb_cfb = 2 * zeta / (wn * gain)
    rate = wn ** 2 * rb_cfb / gm_ratio
    return ripple.Loop(vos=1e-3, gm_ratio=gm_ratio, cs=rate * cint / (4 * FCH), cint=cint, ct=gain * cfb,
                       cfb=cfb, rb=rb_cfb / cfb, aint=1e12, fch=FCH)


def test_half_damped_loop_reverses_by_the_textbook_overshoot():
    loop = damped(zeta=0.5)
    time, d, _ = ripple.response(loop, stop=12e-3, first_edge=0.0, steps=40)
    rows = ripple.periods(time, d, 0.0, FCH)
    expected = 100 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.25))
    assert ripple.overshoot(rows[:, 3]) == pytest.approx(expected, rel=0.03)
    # the first edge's packet at once takes 2 k (C_T / Cfb) Cs / Cint, 1.6 %, of the start
    assert rows[0, 3] == pytest.approx(loop.gain * loop.vos, rel=0.03)


def test_heavier_damping_reverses_less():
    # zeta 0.7 with D'(0) > 0 still reverses less than zeta 0.5
    light = ripple.response(damped(zeta=0.5), stop=12e-3, first_edge=0.0, steps=40)
    heavy = ripple.response(damped(zeta=0.7), stop=12e-3, first_edge=0.0, steps=40)
    over = [ripple.overshoot(ripple.periods(t, d, 0.0, FCH)[:, 3]) for t, d, _ in (light, heavy)]
    assert over[1] < 0.6 * over[0]


def test_swapped_correction_diverges_and_is_refused():
    loop = damped(zeta=0.5)
    swapped = replace(loop, gm_ratio=-loop.gm_ratio)
    _, d, _ = ripple.response(swapped, stop=5e-3, first_edge=0.0, steps=40)
    assert abs(d[-1]) > 10 * abs(d[0])
    with pytest.raises(blocks.BlockError):
        ripple.check(swapped)
    with pytest.raises(blocks.BlockError):
        ripple.settling(swapped)


def test_loop_settles_to_the_integrators_input():
    # Vos,eff = 0 holds Vint = Vos / k, so D = Vint / Aint + Ve0
    loop = replace(damped(zeta=0.5), aint=100.0, ve0=0.02e-3)
    _, d, vint = ripple.response(loop, stop=0.1, first_edge=0.0, steps=20)
    assert vint[-1] == pytest.approx(loop.vos / loop.gm_ratio, rel=1e-3)
    assert d[-1] == pytest.approx(0.1e-3 + 0.02e-3, rel=1e-3)
    assert ripple.residual(loop)["residual_amplitude_mv"] == pytest.approx(0.12, rel=1e-9)
    assert ripple.residual(replace(loop, vos=-loop.vos, ve0=-loop.ve0))["residual_pp_mv"] == pytest.approx(0.24, rel=1e-9)


def test_release_step_reaches_the_integrators():
    # the output steps from its reset value by (C_T / Cfb) Vos; Csense carries the step into Cint,
    # and Gm3 takes back the share p = k (C_T / Cfb) Cs / Cint of it
    loop = ripple.Loop(vos=1e-3, gm_ratio=0.1, cs=0.5e-12, cint=5e-12, ct=10e-12, cfb=0.4e-12, rb=30e6,
                       aint=1e12, start=-10e-3, fch=FCH)
    _, d, vint = ripple.response(loop, stop=10e-6, first_edge=5e-6, steps=400)
    assert d[0] == pytest.approx(-10e-3 + 25e-3 / 1.25, rel=1e-6)
    assert vint[0] == pytest.approx(0.1 * 20e-3, rel=1e-6)


def test_crossover_of_a_pure_integrator_loop():
    # Rb and Aint far away, the sense path a small Cs / Cint: |L| = k (C_T / Cfb) a / w, and the
    # quarter-period lag of the edges is cancelled by the sensing between them
    loop = ripple.Loop(vos=1e-3, gm_ratio=0.1, cs=0.5e-12, cint=5e-12, ct=10e-12, cfb=0.4e-12, rb=1e15,
                       aint=1e12, fch=FCH)
    fc, margin = ripple.crossover(loop)
    rate = 4 * FCH * loop.cs / loop.cint
    assert fc == pytest.approx(loop.gm_ratio * loop.gain * rate / (2 * math.pi), rel=0.03)
    assert margin == pytest.approx(90, abs=1.5)
    assert abs(ripple.loop_gain(loop, fc)) == pytest.approx(1, rel=1e-3)


def test_rb_zero_lifts_the_margin():
    loop = ripple.Loop(vos=1e-3, gm_ratio=0.1, cs=0.5e-12, cint=5e-12, ct=10e-12, cfb=0.4e-12, rb=1e15,
                       aint=1e12, fch=FCH)
    fc, far = ripple.crossover(loop)
    # the zero 1 / (Rb C_T) at a tenth of the crossover costs atan(10) of the 180 degrees
    near = replace(loop, rb=1 / (2 * math.pi * fc / 10 * loop.ct))
    _, margin = ripple.crossover(near)
    assert far - margin == pytest.approx(90 - math.degrees(math.atan(10)), abs=1.5)


def periods_of(envelope):
    start = 25e-6 + PERIOD * np.arange(len(envelope))
    return start, start + PERIOD, np.array(envelope)


@pytest.mark.parametrize("envelope, index", [
    ([30e-3, 20e-3, 5e-3, 15e-3, 3e-3, 2e-3], 3),
    ([2e-3, 3e-3, 15e-3, 5e-3, 20e-3, 30e-3], 5),
])
def test_settle_is_the_end_of_the_last_period_over_the_limit(envelope, index):
    start, stop, peak = periods_of(envelope)
    assert ripple.settle_time(start, stop, peak) == pytest.approx(stop[index])


def test_never_over_the_limit_settles_at_the_first_period():
    start, stop, peak = periods_of([5e-3, 11.9e-3, 1e-3])
    assert ripple.settle_time(start, stop, peak) == pytest.approx(start[0])


@pytest.mark.parametrize("amplitude", [
    [-30e-3, -6e-3, 3e-3, 6e-3, 2e-3],
    [-30e-3, -6e-3, 6e-3, 3e-3, 2e-3],
    [30e-3, 6e-3, -6e-3, -3e-3, -2e-3],
])
def test_overshoot_takes_the_largest_reversed_in_either_order_and_sign(amplitude):
    assert ripple.overshoot(amplitude) == pytest.approx(20.0)


def test_overshoot_of_nothing_is_refused():
    with pytest.raises(ValueError):
        ripple.overshoot([])
    with pytest.raises(ValueError):
        ripple.overshoot([1e-3, float("nan")])


@pytest.mark.parametrize("level", [2e-3, -2e-3])
def test_square_wave_periods(level):
    time = np.arange(0, 20 * PERIOD, PERIOD / 40)
    rows = ripple.periods(time, np.full_like(time, level), 25e-6, FCH)
    assert len(rows) == 19
    assert np.allclose(rows[:, 2], 2 * abs(level))
    assert np.allclose(rows[:, 3], level)
    assert rows[0, 0] == pytest.approx(25e-6)


def test_mean_of_a_falling_square_wave_is_its_slope_over_a_quarter_period():
    # high half first: the mean of +-D over a period is -D' T / 4
    step = PERIOD / 400
    time = np.arange(0, 2e-3, step)
    slope = -4.0
    d = 5e-3 + slope * time
    start = 25e-6 + 9.5 * PERIOD
    mean = ripple.mean_output(time, d, start, start + 10 * PERIOD, 25e-6, FCH)
    assert mean == pytest.approx(-slope * PERIOD / 4, rel=0.01)


def test_settling_gives_one_point_a_period():
    time, peak = ripple.settling(damped(zeta=0.5), stop=1e-3)
    assert len(time) == len(peak) == 19
    assert np.allclose(np.diff(time), PERIOD)
    assert peak[0] > peak[-1] > 0


def test_ripple_skew_is_the_ripple_bench_s():
    from benches import skewed
    assert ripple.RIPPLE_SKEW == skewed.skew_value({}) == 0.08


# block runs

LOGS = {
    "ripple_ota": "vos = -2.2282e-03\na0 = 2.0638e+04\na1 = 5.2284e+02\ncota_p = 1.9525e-12\ncota_n = 1.8861e-12\n"
                  "a3 = 2.8094e+03\n",
    "ripple_sense": "cs_p = 4.9930e-13\ncs_n = 4.9930e-13\nsense_gain = 9.8667e-02\naint = 1.0573e+02\n",
    "ripple_rbias": "rb_low = 2.9999e+07\nrb_fch = 1.3996e+07\n",
    "ripple_reset": "start = -4.2695e-02\n",
    "ripple_array": "cin_p = 8.0248e-12\ncin_n = 8.0253e-12\ncfb_p = 4.0070e-13\ncfb_n = 4.0072e-13\n"
                    "ct_p = 8.8109e-12\nct_n = 8.8065e-12\n",
}


def fake_runs(logs):
    def run_deck(folder, name, text):
        return logs[name]
    return run_deck


CELLS = ROOT / "tests" / "cases" / "ota_fingers.spice"


def test_block_values_make_the_loop(tmp_path, monkeypatch):
    monkeypatch.setattr(ripple.blocks, "run_deck", fake_runs(LOGS))
    values = ripple.measure(tmp_path, "/h/header.spice", CELLS)
    assert values["rrl_gm3_over_gm1"] == pytest.approx(2.8094e3 / 2.0638e4)
    assert values["rrl_cint_pf"] == pytest.approx(0.4993 / 9.8667e-2)
    assert values["rrl_ct_pf"] == pytest.approx(8.8087 + 1.9193, rel=1e-4)
    assert values["rrl_start_mv"] == pytest.approx(-42.695)
    assert 0 < values["rrl_settle_ms"] < 1 and 0 < values["rrl_overshoot_pct"] < 18
    assert values["rrl_residual_amplitude_mv"] < 0


@pytest.mark.parametrize("name, log", [
    ("ripple_ota", LOGS["ripple_ota"].replace("a3 = 2.8094e+03\n", "")),
    ("ripple_sense", LOGS["ripple_sense"].replace("1.0573e+02", "garbage")),
    ("ripple_rbias", ""),
    ("ripple_reset", "start = nan\n"),
    ("ripple_array", LOGS["ripple_array"] + "cfb_p = 4.0e-13\n"),
    ("ripple_sense", LOGS["ripple_sense"].replace("sense_gain = 9.8667e-02", "sense_gain = -9.8667e-02")),
    ("ripple_ota", LOGS["ripple_ota"].replace("a3 = 2.8094e+03", "a3 = -2.8094e+03")),
    ("ripple_rbias", LOGS["ripple_rbias"].replace("2.9999e+07", "-2.9999e+07")),
    ("ripple_reset", "Note: Transient op started\n" + LOGS["ripple_reset"]),
])
def test_missing_or_garbled_block_values_fail(tmp_path, monkeypatch, name, log):
    monkeypatch.setattr(ripple.blocks, "run_deck", fake_runs({**LOGS, name: log}))
    with pytest.raises(blocks.BlockError):
        ripple.measure(tmp_path, "/h/header.spice", CELLS)


def test_ota_runs_use_the_skewed_copy(tmp_path, monkeypatch):
    decks = {}

    def run_deck(folder, name, text):
        decks[name] = text
        return LOGS[name]
    monkeypatch.setattr(ripple.blocks, "run_deck", run_deck)
    ripple.measure(tmp_path, "/h/header.spice", CELLS)
    skewed = tmp_path / "ripple_cells_skewed.spice"
    assert "w=8.64e-06" in skewed.read_text()
    for name in ("ripple_ota", "ripple_reset"):
        assert f'.include "{skewed}"' in decks[name].splitlines()
    assert f'.include "{CELLS}"' in decks["ripple_array"].splitlines()


def test_netlist_without_an_ota_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ripple.blocks, "run_deck", fake_runs(LOGS))
    other = tmp_path / "cells.spice"
    other.write_text(".subckt array a b\n.ends array\n")
    with pytest.raises(blocks.BlockError):
        ripple.measure(tmp_path, "/h/header.spice", other)


def test_loop_from_missing_value_fails():
    values = {}
    for log in LOGS.values():
        values.update({key: float(value) for key, value in re.findall(r"(\w+) = (\S+)", log)})
    ripple.loop_from(values)
    del values["aint"]
    with pytest.raises(blocks.BlockError):
        ripple.loop_from(values)


def test_decks_include_the_signoff_files_and_hold_the_clocks():
    for deck in (ripple.ota_deck("/h/header.spice", "/n/cells.spice"),
                 ripple.sense_deck("/h/header.spice", "/n/cells.spice"),
                 ripple.reset_deck("/h/header.spice", "/n/cells.spice")):
        lines = deck.splitlines()
        assert '.include "/h/header.spice"' in lines and '.include "/n/cells.spice"' in lines
        assert "vclk clk 0 {vdd}" in lines and "vclkb clkb 0 0" in lines
    assert "skew" not in ripple.ota_deck("/h/header.spice", "/n/cells.spice")
    assert "vrst rst 0 0" in ripple.sense_deck("/h/header.spice", "/n/cells.spice").splitlines()


def test_clock_and_reset_are_the_fixture_s():
    fixture = (ROOT / "benches" / "fixture.inc").read_text().splitlines()
    assert ".param fch=20k" in fixture and ripple.FCH == 20e3
    assert "vclk clks 0 pulse({vdd} 0 25u 10n 10n {0.5/fch-10n} {1/fch})" in fixture
    assert "vrst rsts 0 pwl(0 {vdd*rsthigh} 5u {vdd*rsthigh} 5.01u 0)" in fixture
    assert ripple.RESET_RELEASE == pytest.approx(5e-6)
    assert ripple.RESET_RELEASE + ripple.FIRST_EDGE == pytest.approx(25e-6)
