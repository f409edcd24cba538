import numpy as np
import pytest

import stb_post


def two_pole(frequency, gain=1e3, first=10.0, second=1e4, highpass=None):
    s = 1j * frequency
    loop = gain / ((1 + s / first) * (1 + s / second))
    if highpass:
        loop = loop * (s / highpass) / (1 + s / highpass)
    return loop


def exact_margin(gain=1e3, first=10.0, second=1e4):
    frequency = np.logspace(2, 7, 200001)
    magnitude = np.abs(two_pole(frequency, gain, first, second))
    crossing = frequency[np.argmin(np.abs(magnitude - 1))]
    return 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second)), crossing


def test_two_pole_margin_and_crossing():
    frequency = np.logspace(-1, 8, 901)
    margin, crossing = stb_post.phase_margin(frequency, two_pole(frequency))
    expected, expected_crossing = exact_margin()
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)
    assert 45 < margin < 60


def test_upward_crossing_at_low_frequency_is_passed_over():
    frequency = np.logspace(-3, 8, 1101)
    loop = two_pole(frequency, highpass=5.0)
    assert abs(loop[0]) < 1
    margin, crossing = stb_post.phase_margin(frequency, loop)
    expected, expected_crossing = exact_margin()
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)


def test_last_of_two_downward_crossings_is_taken():
    frequency = np.array([1.0, 10, 100, 1000, 10000])
    magnitude = np.array([10, 0.5, 3, 0.1, 0.01])
    phase = np.radians([-10, -100, -120, -160, -170])
    margin, crossing = stb_post.phase_margin(frequency, magnitude * np.exp(1j * phase))
    share = np.log(3) / (np.log(3) - np.log(0.1))
    assert crossing == pytest.approx(10 ** (2 + share), rel=1e-6)
    assert margin == pytest.approx(180 - 120 - 40 * share, abs=1e-6)


def test_lower_second_pole_lowers_the_margin():
    frequency = np.logspace(-1, 8, 901)
    wide, _ = stb_post.phase_margin(frequency, two_pole(frequency, second=2e4))
    narrow, _ = stb_post.phase_margin(frequency, two_pole(frequency, second=5e3))
    assert wide > narrow + 10


def test_positive_feedback_is_refused():
    frequency = np.logspace(-1, 8, 901)
    with pytest.raises(stb_post.BadResponse):
        stb_post.phase_margin(frequency, -two_pole(frequency))


def test_gain_never_reaching_0_db_is_refused():
    frequency = np.logspace(-1, 8, 901)
    with pytest.raises(stb_post.BadResponse):
        stb_post.phase_margin(frequency, two_pole(frequency, gain=0.5))


def test_middlebrook_combination_recovers_a_loaded_loop():
    rng = np.random.default_rng(3)
    for _ in range(5):
        forward, source, load = (complex(*rng.normal(size=2)) for _ in range(3))
        forward *= 10
        true = forward * load / (load + source)
        voltage_ratio = forward + source / load
        current_ratio = (1 + forward) * load / source
        assert stb_post.loop_gain(voltage_ratio, current_ratio) == pytest.approx(true)


def write_case(path, rows, header="frequency tvr tvi tir tii"):
    path.write_text(header + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")


def test_case_file_round_trip(tmp_path):
    frequency = np.logspace(0, 6, 61)
    rows = [(f, 2.0, -1.0, 3.0, 0.5) for f in frequency]
    write_case(tmp_path / "case.dat", rows)
    read_frequency, tv, ti = stb_post.read_case(tmp_path / "case.dat")
    assert read_frequency == pytest.approx(frequency)
    assert tv[0] == 2 - 1j and ti[0] == 3 + 0.5j


@pytest.mark.parametrize("header, cell", [("frequency tvr tvi tir tii", "abc"),
                                          ("frequency tvr tvi tir", "1.0"),
                                          ("freq tv ti", "1.0")])
def test_garbled_case_file_fails(tmp_path, header, cell):
    rows = [(10.0 ** k, cell, 1, 1, 1) for k in range(20)]
    write_case(tmp_path / "case.dat", rows, header)
    with pytest.raises(stb_post.BadResponse):
        stb_post.read_case(tmp_path / "case.dat")


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(stb_post.BadResponse):
        stb_post.read_case(tmp_path / "absent.dat")
