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
