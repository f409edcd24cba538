import numpy as np
import pytest

import spike_post

PERIOD = 50e-6
FIRST_EDGE = 25e-6
VDD = 1.2
WINDOW = (0.5e-3, 1e-3)


def waveform(level=0.2, dip=0.04, tau=0.1e-6, step=20e-9, stop=1.1e-3, dips=None):
    """A clock with its first edge at 25 us and an output at a level that dips after every edge by
    dip (or by the entry of dips for that edge) and recovers with time constant tau."""
    time = np.arange(0, stop + step / 2, step)
    clock_high = (time < FIRST_EDGE) | (((time - FIRST_EDGE) % PERIOD) >= PERIOD / 2)
    clock = np.where(clock_high, VDD, 0.0)
    edge = np.floor((time - FIRST_EDGE) / (PERIOD / 2))
    since = time - FIRST_EDGE - edge * PERIOD / 2
    size = np.full_like(time, dip) if dips is None else np.asarray(dips)[np.clip(edge.astype(int), 0, len(dips) - 1)]
    vout = level - np.where(edge >= 0, size * np.exp(-since / tau), 0.0)
    return time, vout, clock


def test_dip_size_and_settling_time():
    values = spike_post.figures(*waveform(), VDD, [WINDOW])
    assert values["vout1_mv"] == pytest.approx(200.0, abs=0.1)
    assert values["spike_mv"] == pytest.approx(40.0, rel=0.02)
    # within 1 mV after tau ln(40)
    assert values["spike_us"] == pytest.approx(0.1 * np.log(40.0), abs=0.02)


def test_a_rise_counts_as_its_size():
    values = spike_post.figures(*waveform(level=-0.2, dip=-0.04), VDD, [WINDOW])
    assert values["vout1_mv"] == pytest.approx(-200.0, abs=0.1)
    assert values["spike_mv"] == pytest.approx(40.0, rel=0.02)


def test_no_dip_gives_no_spike():
    values = spike_post.figures(*waveform(dip=0.0), VDD, [WINDOW])
    assert values["spike_mv"] == pytest.approx(0.0, abs=1e-6)
    assert values["spike_us"] == 0


@pytest.mark.parametrize("first, second", [(0.01, 0.03), (0.03, 0.01)])
def test_worst_window_is_taken_in_either_order(first, second):
    dips = [first] * 40 + [second] * 40
    values = spike_post.figures(*waveform(dips=dips, stop=2.05e-3), VDD, [WINDOW, (1.5e-3, 2e-3)])
    assert values["spike1_mv"] == pytest.approx(first * 1e3, rel=0.02)
    assert values["spike2_mv"] == pytest.approx(second * 1e3, rel=0.02)
    assert values["spike_mv"] == pytest.approx(30.0, rel=0.02)


@pytest.mark.parametrize("edges", [[0.005] * 25 + [0.03] + [0.005] * 30, [0.005] * 35 + [0.03] + [0.005] * 20])
def test_one_large_edge_is_found_anywhere_in_the_window(edges):
    values = spike_post.figures(*waveform(dips=edges), VDD, [WINDOW])
    assert values["spike_mv"] == pytest.approx(30.0, rel=0.02)


def test_window_outside_the_run_fails():
    with pytest.raises(spike_post.BadWaveform):
        spike_post.figures(*waveform(stop=0.8e-3), VDD, [WINDOW])


@pytest.mark.parametrize("text", ["0.5e-3", "1e-3:0.5e-3", "a:b", ""])
def test_garbled_window_fails(text):
    with pytest.raises(spike_post.BadWaveform):
        spike_post.window(text)


def test_missing_waveform_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr("sys.argv", ["spike_post.py", "0.5e-3:1e-3"])
    with pytest.raises(SystemExit) as stop:
        spike_post.main()
    assert "no such file" in str(stop.value)


def test_file_round_trip(tmp_path, monkeypatch, capsys):
    time, vout, clock = waveform(step=50e-9)
    rows = "\n".join(f"{t:.9e} {v:.9e} {c:.9e}" for t, v, c in zip(time, vout, clock))
    (tmp_path / "spike.dat").write_text("time vout v(clks)\n" + rows + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr("sys.argv", ["spike_post.py", "0.5e-3:1e-3"])
    spike_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["spike_mv"]) == pytest.approx(40.0, rel=0.05)


def test_chopping_frequency_amplitude_and_its_sign():
    time, vout, clock = waveform(dip=0.0)
    square = np.where(clock > VDD / 2, 0.003, -0.003)
    assert spike_post.figures(time, vout + square, clock, VDD, [WINDOW])["chop_amp_mv"] == pytest.approx(3.0, rel=0.01)
    assert spike_post.figures(time, vout - square, clock, VDD, [WINDOW])["chop_amp_mv"] == pytest.approx(-3.0, rel=0.01)


@pytest.mark.parametrize("first, second", [(0.001, -0.004), (-0.004, 0.001)])
def test_largest_chopping_amplitude_is_taken_in_either_order(first, second):
    time, vout, clock = waveform(dip=0.0, stop=2.05e-3)
    size = np.where(time < 1.25e-3, first, second)
    square = np.where(clock > VDD / 2, size, -size)
    values = spike_post.figures(time, vout + square, clock, VDD, [WINDOW, (1.5e-3, 2e-3)])
    assert values["chop_amp_mv"] == pytest.approx(-4.0, rel=0.01)


def test_settling_is_judged_against_each_half_periods_own_end():
    # a +-2 mV square wave at the chopping frequency under the dips: each half period settles to
    # its own level, 2 mV from the median, and must not read as never settling
    time, vout, clock = waveform()
    square = np.where(clock > VDD / 2, 0.002, -0.002)
    values = spike_post.figures(time, vout + square, clock, VDD, [WINDOW])
    assert values["spike_us"] == pytest.approx(0.1 * np.log(40.0), abs=0.05)


@pytest.mark.parametrize("window", [(0.5e-3, 1e-3), (0.5e-3, 1.0e-3 + 1e-9), (0.51e-3, 0.99e-3)])
def test_chopping_amplitude_of_a_steady_output_is_zero_whatever_the_window(window):
    # a window edge that cuts a period must not turn the output's level into a 20 kHz amplitude
    values = spike_post.figures(*waveform(dip=0.0), VDD, [window])
    assert values["chop_amp_mv"] == pytest.approx(0.0, abs=0.05)
