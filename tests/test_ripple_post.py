import numpy as np
import pytest

import ripple_post

PERIOD = 50e-6
FIRST_EDGE = 25e-6
VDD = 1.2


def waveform(amplitudes, drift=0.0, step=0.1e-6, stop=2e-3):
    """A clock that starts high and falls first at 25 us, and an output that is a square wave of the
    given amplitude in each period (positive: high while the clock is high) plus a ramp in V/s."""
    time = np.arange(0, stop + step / 2, step)
    clock_high = (time < FIRST_EDGE) | (((time - FIRST_EDGE) % PERIOD) >= PERIOD / 2)
    clock = np.where(clock_high, VDD, 0.0)
    index = np.clip(((time - FIRST_EDGE) // PERIOD).astype(int), 0, len(amplitudes) - 1)
    amplitude = np.asarray(amplitudes)[index]
    vout = np.where(clock_high, amplitude, -amplitude) + drift * time
    return time, vout, clock


def test_settling_ripple_and_overshoot():
    amplitudes = [30e-3] * 6 + [-6e-3] * 2 + [2e-3] * 31
    values = ripple_post.figures(*waveform(amplitudes), VDD)
    assert values["settle_ms"] == pytest.approx((FIRST_EDGE + 6 * PERIOD) * 1e3, abs=1e-3)
    assert values["ripple_pp_mv"] == pytest.approx(4.0, rel=0.01)
    assert values["overshoot_pct"] == pytest.approx(20.0, rel=0.01)
    assert values["drift_mv_per_ms"] == pytest.approx(0.0, abs=1e-6)


def test_reversed_phase_gives_the_same_figures():
    amplitudes = [-30e-3] * 6 + [6e-3] * 2 + [-2e-3] * 31
    values = ripple_post.figures(*waveform(amplitudes), VDD)
    assert values["overshoot_pct"] == pytest.approx(20.0, rel=0.01)
    assert values["settle_ms"] == pytest.approx((FIRST_EDGE + 6 * PERIOD) * 1e3, abs=1e-3)
    assert values["first_amplitude_mv"] == pytest.approx(-30.0, rel=0.01)


@pytest.mark.parametrize("drift, peak", [(-5.0, 4.0), (5.0, 4.0 + 5.0 * PERIOD * 1e3)])
def test_drift_is_the_size_of_the_slope_either_way(drift, peak):
    values = ripple_post.figures(*waveform([2e-3] * 39, drift=drift), VDD)
    assert values["drift_mv_per_ms"] == pytest.approx(5.0, rel=0.01)
    assert values["ripple_pp_mv"] == pytest.approx(peak, rel=0.01)


@pytest.mark.parametrize("late", [[5e-3, 1e-3], [1e-3, 5e-3]])
def test_largest_late_ripple_is_taken_in_either_order(late):
    amplitudes = [1e-3] * 20 + [late[0]] + [1e-3] * 8 + [late[1]] + [1e-3] * 9
    values = ripple_post.figures(*waveform(amplitudes), VDD)
    assert values["ripple_pp_mv"] == pytest.approx(10.0, rel=0.01)


def test_never_over_the_limit_settles_at_the_first_period():
    values = ripple_post.figures(*waveform([1e-3] * 39), VDD)
    assert values["settle_ms"] == pytest.approx(FIRST_EDGE * 1e3, abs=1e-3)
    assert values["overshoot_pct"] == 0


def write(path, time, vout, clock, header="time vout v(clks)"):
    rows = "\n".join(f"{t:.9e} {v:.9e} {c:.9e}" for t, v, c in zip(time, vout, clock))
    path.write_text(header + "\n" + rows + "\n")


def test_file_round_trip(tmp_path):
    time, vout, clock = waveform([20e-3] * 39, step=0.5e-6)
    write(tmp_path / "ripple.dat", time, vout, clock)
    read = ripple_post.read_waveform(tmp_path / "ripple.dat")
    assert read[1] == pytest.approx(vout)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ripple_post.BadWaveform):
        ripple_post.read_waveform(tmp_path / "ripple.dat")


@pytest.mark.parametrize("header", ["time v(outp) v(clks)", "index vout v(clks)", ""])
def test_wrong_header_fails(tmp_path, header):
    time, vout, clock = waveform([20e-3] * 39, step=0.5e-6)
    write(tmp_path / "ripple.dat", time, vout, clock, header)
    with pytest.raises(ripple_post.BadWaveform):
        ripple_post.read_waveform(tmp_path / "ripple.dat")


def test_garbled_value_fails(tmp_path):
    time, vout, clock = waveform([20e-3] * 39, step=0.5e-6)
    write(tmp_path / "ripple.dat", time, vout, clock)
    text = (tmp_path / "ripple.dat").read_text().split("\n")
    text[50] = text[50].replace("e", "x", 1)
    (tmp_path / "ripple.dat").write_text("\n".join(text))
    with pytest.raises(ripple_post.BadWaveform):
        ripple_post.read_waveform(tmp_path / "ripple.dat")


def test_run_too_short_for_the_window_fails():
    with pytest.raises(ripple_post.BadWaveform):
        ripple_post.figures(*waveform([20e-3] * 39, stop=1.05e-3), VDD)


def write_case(path, time, vout, clock, intp=None, intn=None):
    """A case file of the ripple_noreset bench: vout and the clock, and the integrator outputs
    where given."""
    header = "time vout v(clks)"
    columns = [time, vout, clock]
    if intp is not None:
        header += " v(xdut.xrrl.intp) v(xdut.xrrl.intn)"
        columns += [intp, intn]
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    path.write_text(header + "\n" + rows + "\n")


def test_cases_give_each_figure_and_the_worst(tmp_path):
    time, vout, clock = waveform([30e-3] * 10 + [2e-3] * 29, step=0.5e-6)
    write_case(tmp_path / "ripple_slow.dat", time, vout, clock,
               np.full_like(time, 0.5), np.full_like(time, 0.3))
    time, vout, clock = waveform([30e-3] * 4 + [-6e-3] * 2 + [3e-3] * 33, step=0.5e-6)
    write_case(tmp_path / "ripple_fast.dat", time, vout, clock)
    values = ripple_post.case_figures(tmp_path, ["slow", "fast"], VDD)
    assert values["settle_ms_slow"] == pytest.approx((FIRST_EDGE + 10 * PERIOD) * 1e3, abs=1e-3)
    assert values["settle_ms_fast"] == pytest.approx((FIRST_EDGE + 4 * PERIOD) * 1e3, abs=1e-3)
    assert values["settle_ms"] == values["settle_ms_slow"]
    assert values["ripple_pp_mv"] == pytest.approx(6.0, rel=0.01)
    assert values["overshoot_pct"] == pytest.approx(20.0, rel=0.01)
    assert values["int_cm_mv_slow"] == pytest.approx(400.0, rel=1e-3)
    assert "int_cm_mv_fast" not in values


def test_further_cases_are_printed_but_not_judged(tmp_path):
    time, vout, clock = waveform([30e-3] * 10 + [2e-3] * 29, step=0.5e-6)
    write_case(tmp_path / "ripple_slow.dat", time, vout, clock)
    time, vout, clock = waveform([30e-3] * 4 + [2e-3] * 35, step=0.5e-6)
    write_case(tmp_path / "ripple_fast.dat", time, vout, clock)
    values = ripple_post.case_figures(tmp_path, ["fast"], VDD, also=["slow"])
    assert values["settle_ms_slow"] == pytest.approx((FIRST_EDGE + 10 * PERIOD) * 1e3, abs=1e-3)
    assert values["settle_ms"] == pytest.approx((FIRST_EDGE + 4 * PERIOD) * 1e3, abs=1e-3)


def test_integrator_level_is_the_mean_of_the_last_period(tmp_path):
    time, vout, clock = waveform([2e-3] * 39, step=0.5e-6)
    intp = 0.35 + 0.1 * time / time[-1]
    write_case(tmp_path / "ripple_ramp.dat", time, vout, clock, intp, np.full_like(time, 0.35))
    level = ripple_post.integrator_level(tmp_path / "ripple_ramp.dat", VDD)
    # the last whole period ends at the last falling edge, 1.975 ms; its middle is 1.95 ms
    assert level == pytest.approx(1e3 * (0.35 + 0.05 * 1.95e-3 / 2e-3), abs=0.01)


@pytest.mark.parametrize("cases, also", [([], []), ([], ["lift07"]), (["lift07", "lift07"], []),
                                         (["lift07"], ["lift07"]), (["Lift"], []), (["../ripple"], [])])
def test_bad_case_lists_fail(tmp_path, cases, also):
    time, vout, clock = waveform([2e-3] * 39, step=0.5e-6)
    write_case(tmp_path / "ripple_lift07.dat", time, vout, clock)
    with pytest.raises(ripple_post.BadWaveform):
        ripple_post.case_figures(tmp_path, cases, VDD, also)


def test_missing_case_file_fails(tmp_path):
    time, vout, clock = waveform([2e-3] * 39, step=0.5e-6)
    write_case(tmp_path / "ripple_lift07.dat", time, vout, clock)
    with pytest.raises(ripple_post.BadWaveform):
        ripple_post.case_figures(tmp_path, ["lift07", "noreset"], VDD)


@pytest.mark.parametrize("cases", [["slow", "fast"], ["fast", "slow"]])
def test_worst_case_is_taken_in_either_order(tmp_path, cases):
    time, vout, clock = waveform([30e-3] * 10 + [2e-3] * 29, step=0.5e-6)
    write_case(tmp_path / "ripple_slow.dat", time, vout, clock)
    time, vout, clock = waveform([30e-3] * 4 + [5e-3] * 35, step=0.5e-6)
    write_case(tmp_path / "ripple_fast.dat", time, vout, clock)
    values = ripple_post.case_figures(tmp_path, cases, VDD)
    assert values["settle_ms"] == pytest.approx((FIRST_EDGE + 10 * PERIOD) * 1e3, abs=1e-3)
    assert values["ripple_pp_mv"] == pytest.approx(10.0, rel=0.01)     # 5 mV a half period: 10 mVpp
