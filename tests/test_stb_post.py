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


def integrator_loop(frequency, unity=260.0, pole=1e6, leak=None):
    """A common-mode loop through an integrator: unity gain at `unity`, one far pole, and with
    `leak` a lossy integrator whose low-frequency pole sits there."""
    s = 1j * frequency
    integrator = unity / s if leak is None else unity / (s + leak)
    return integrator / (1 + s / pole)


def test_lossy_integrator_loop_as_the_bench_sees_it():
    frequency = np.logspace(-1, 8, 181)
    margin, crossing = stb_post.phase_margin(frequency, integrator_loop(frequency, leak=0.37))
    assert crossing == pytest.approx(260.0, rel=0.01)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(260.0 / 1e6)), abs=0.2)


def test_inverted_integrator_loop_is_refused():
    frequency = np.logspace(-1, 8, 181)
    for leak in (None, 0.37):
        with pytest.raises(stb_post.BadResponse):
            stb_post.phase_margin(frequency, -integrator_loop(frequency, leak=leak))


def test_integrator_loop_margin_and_crossing():
    frequency = np.logspace(-1, 8, 181)
    margin, crossing = stb_post.phase_margin(frequency, integrator_loop(frequency))
    assert crossing == pytest.approx(260.0, rel=0.01)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(260.0 / 1e6)), abs=0.1)


def test_integrator_loop_with_near_pole_loses_margin():
    frequency = np.logspace(-1, 8, 181)
    margin, crossing = stb_post.phase_margin(frequency, integrator_loop(frequency, unity=1e3, pole=1e3))
    # |T| = 1 where (f/1e3) sqrt(1 + (f/1e3)^2) = 1
    expected = 1e3 * np.sqrt((np.sqrt(5) - 1) / 2)
    assert crossing == pytest.approx(expected, rel=0.01)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(expected / 1e3)), abs=0.5)


def write_response(path, frequency, loop):
    """A case file whose ratios combine to the given return ratio: a break with no source
    impedance, where Tv is the return ratio and Ti is infinite (here 1e12)."""
    current = np.full_like(loop, 1e12)
    rows = zip(frequency, loop.real, loop.imag, current.real, current.imag)
    write_case(path, [tuple(row) for row in rows])


def write_folder(folder, margins, log="No. of Data Rows : 181\n"):
    """A run folder with every case, each a two-pole loop of the given margin."""
    frequency = np.logspace(-1, 8, 901)
    for case in stb_post.CASES:
        second = {45: 1e4, 60: 1.8e4, 70: 2.8e4, 80: 5.7e4}[margins[case]]
        write_response(folder / f"stb_{case}.dat", frequency, two_pole(frequency, 1e3, 10.0, second))
    if log is not None:
        (folder / "run.log").write_text(log)


@pytest.mark.parametrize("cmout, cmint", [(60, 80), (80, 60), (45, 70), (70, 45)])
def test_weakest_common_mode_loop_is_picked_in_either_order(tmp_path, cmout, cmint):
    margins = {"dm_a": 70, "dm_b": 70, "cmout_a": cmout, "cmout_b": cmint,
               "cmint_a": cmint, "cmint_b": cmout}
    write_folder(tmp_path, margins)
    values = stb_post.figures(tmp_path)
    lesser_a = min(values["pm_cmout_a"], values["pm_cmint_a"])
    lesser_b = min(values["pm_cmout_b"], values["pm_cmint_b"])
    assert abs(values["pm_cmout_a"] - values["pm_cmint_a"]) > 8
    assert values["pm_cm_a"] == lesser_a
    assert values["pm_cm_b"] == lesser_b
    low = "cmout" if cmout < cmint else "cmint"
    high = "cmint" if low == "cmout" else "cmout"
    assert values["pm_cm_a"] == values[f"pm_{low}_a"] < values[f"pm_{high}_a"]
    assert values["pm_cm_b"] == values[f"pm_{high}_b"] < values[f"pm_{low}_b"]


def test_every_loop_has_margin_and_crossover(tmp_path):
    write_folder(tmp_path, {case: 60 for case in stb_post.CASES})
    values = stb_post.figures(tmp_path)
    for case in stb_post.CASES:
        assert f"pm_{case}" in values and f"fc_{case}_khz" in values
    assert values["fc_cmint_a_khz"] == pytest.approx(exact_margin(second=1.8e4)[1] / 1e3, rel=0.01)


@pytest.mark.parametrize("damage", ["missing", "garbled", "header"])
@pytest.mark.parametrize("case", ["cmint_a", "cmint_b"])
def test_damaged_integrator_loop_file_fails(tmp_path, case, damage):
    write_folder(tmp_path, {case: 60 for case in stb_post.CASES})
    path = tmp_path / f"stb_{case}.dat"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        lines = path.read_text().split("\n")
        lines[40] = lines[40].replace(" ", " x", 1)
        path.write_text("\n".join(lines))
    else:
        path.write_text(path.read_text().replace("tvr", "tv", 1))
    with pytest.raises(stb_post.BadResponse):
        stb_post.figures(tmp_path)


@pytest.mark.parametrize("log", [None, "", "Note: Transient op started\nNo. of Data Rows : 181\n"])
def test_missing_or_unsettled_operating_point_fails(tmp_path, log):
    write_folder(tmp_path, {case: 60 for case in stb_post.CASES}, log=log)
    with pytest.raises(stb_post.BadResponse):
        stb_post.figures(tmp_path)


def test_post_exits_non_zero_on_a_missing_case(tmp_path, monkeypatch):
    write_folder(tmp_path, {case: 60 for case in stb_post.CASES})
    (tmp_path / "stb_cmint_b.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_:
        stb_post.main()
    assert exit_.value.code not in (0, None)
