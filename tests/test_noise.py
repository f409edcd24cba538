"""Noise bench and its folding model."""

import math
from pathlib import Path

import numpy as np
import pytest

from model import noise
import noise as noise_bench

CASES = Path(__file__).resolve().parent / "cases"
HARMONICS = np.arange(1, 22, 2)
# Apery's constant: sum over odd n of n^-3 is (7/8) zeta(3)
ZETA3 = 1.2020569031595942


# folding

def test_white_noise_folds_by_one():
    assert noise.fold(HARMONICS, np.full(len(HARMONICS), 4e-16)) == pytest.approx(4e-16, rel=1e-9)
    assert noise.WHITE_FOLD == 1


def test_inverse_square_noise_folds_by_pi_squared_over_twelve():
    psd = 9e-16 / HARMONICS ** 2.0
    assert noise.fold(HARMONICS, psd) == pytest.approx(9e-16 * math.pi ** 2 / 12, rel=1e-9)
    assert noise.INVERSE_SQUARE_FOLD == pytest.approx(0.822467, rel=1e-6)


def test_inverse_noise_folds_by_its_odd_zeta():
    expected = 8 / math.pi ** 2 * 7 / 8 * ZETA3
    assert noise.fold(HARMONICS, 1 / HARMONICS.astype(float)) == pytest.approx(expected, rel=1e-6)


def test_first_harmonic_doubled_adds_its_weight():
    psd = np.ones(len(HARMONICS))
    psd[0] = 2
    assert noise.fold(HARMONICS, psd) == pytest.approx(1 + 8 / math.pi ** 2, rel=1e-9)


def test_fold_scales_with_the_density_not_its_root():
    psd = 1e-15 / HARMONICS ** 0.5
    assert noise.fold(HARMONICS, 2 * psd) == pytest.approx(2 * noise.fold(HARMONICS, psd), rel=1e-12)


def test_tail_of_white_noise_is_what_the_harmonics_leave():
    body, tail = noise.fold_terms(HARMONICS, np.ones(len(HARMONICS)))
    assert tail == pytest.approx(1 - 8 / math.pi ** 2 * np.sum(1 / HARMONICS ** 2.0), rel=1e-6)
    assert body + tail == pytest.approx(1, rel=1e-9)
    assert 0.018 < tail < 0.019


def test_tail_follows_the_last_two_points_only():
    psd = np.ones(len(HARMONICS))
    psd[:-2] = 5
    assert noise.fold_terms(HARMONICS, psd)[1] == pytest.approx(noise.fold_terms(HARMONICS, np.ones(len(HARMONICS)))[1])


def test_density_rising_as_n_has_no_folded_sum():
    with pytest.raises(noise.NoiseError):
        noise.fold(HARMONICS, HARMONICS.astype(float))


def test_gently_rising_density_still_folds():
    assert math.isfinite(noise.fold(HARMONICS, HARMONICS ** 0.1))


@pytest.mark.parametrize("bad", [-1.0, 0.0, math.nan, math.inf])
def test_negative_zero_or_nan_density_fails(bad):
    psd = np.ones(len(HARMONICS))
    psd[4] = bad
    with pytest.raises(noise.NoiseError):
        noise.fold(HARMONICS, psd)


@pytest.mark.parametrize("harmonics", [[1, 3, 7], [3, 5, 7], [1, 2, 3], [1], [3, 1, 5]])
def test_harmonics_must_be_every_odd_n_from_one(harmonics):
    with pytest.raises(noise.NoiseError):
        noise.fold(harmonics, np.ones(len(harmonics)))


def test_harmonics_and_densities_must_pair_up():
    with pytest.raises(noise.NoiseError):
        noise.fold(HARMONICS, np.ones(len(HARMONICS) - 1))


def test_total_is_the_root_of_the_summed_powers():
    assert noise.total({"a": 9e-16, "b": 16e-16}) == pytest.approx(5e-8)
    assert noise.total({"b": 16e-16, "a": 9e-16}) == pytest.approx(5e-8)


@pytest.mark.parametrize("parts", [{}, {"a": -1e-16}, {"a": math.nan}])
def test_total_of_bad_parts_fails(parts):
    with pytest.raises(noise.NoiseError):
        noise.total(parts)


def test_thermal_current_of_a_resistor():
    # 4kT/R at 27 C for 5 MOhm
    assert math.sqrt(noise.thermal_current(5e6, 27)) == pytest.approx(5.75779e-14, rel=1e-5)
    assert noise.thermal_current(5e6, 70) / noise.thermal_current(5e6, 0) == pytest.approx(343.15 / 273.15)


def test_bias_resistor_check_formula():
    # 30 MOhm at 27 C into 8 pF at 20 kHz: 23.38 nV/rtHz a side
    assert noise.bias_resistor_input(1 / 30e6, 20e3, 8e-12, 27) == pytest.approx(23.382e-9, rel=1e-4)
    # twice the input capacitance halves it
    assert noise.bias_resistor_input(1 / 30e6, 20e3, 16e-12, 27) == pytest.approx(11.691e-9, rel=1e-4)


def test_bias_resistor_folds_below_its_first_harmonic():
    side = noise.bias_resistor_input(1 / 30e6, 20e3, 8e-12, 27)
    psd = 2 * side ** 2 / HARMONICS ** 2.0
    assert math.sqrt(noise.fold(HARMONICS, psd)) == pytest.approx(math.sqrt(2) * side * math.pi / math.sqrt(12), rel=1e-6)


# grouping of device vectors into parts

@pytest.mark.parametrize("vector, part", [
    ("onoise_n.xdut.xota.xinp.nsg13_lv_pmos", "ota"),
    ("onoise_n.xdut.xcmfb.xsenp.nsg13_lv_nmos", "ota"),
    ("onoise_n.xdut.xbias.xref1.nsg13_lv_pmos", "ota"),
    ("onoise_n.xdut.xrbp.xr3.nr1", "rb"),
    ("onoise_n.xdut.xrbn.xr6.nr1", "rb"),
    ("onoise_n.xdut.xrrl.xintegratorp.xinsum.nsg13_lv_pmos", "rrl"),
    ("onoise_r.xdut.xrrl.xcsensep.r1", "rrl"),
    ("onoise_r.xdut.xarray.x12.r1", "array"),
    ("onoise_n.xdut.xarray.x86.nsg13_lv_nmos", "array"),
    ("onoise_rdcfp", "bench"),
    ("onoise_rtp", "bench"),
    ("onoise_n.xpiece.nr1", "bench"),
])
def test_device_parts(vector, part):
    assert noise_bench.part_of(vector) == part


@pytest.mark.parametrize("vector", ["onoise_n.xdut.xnew.x1.nsg13_lv_nmos", "onoise_xdut"])
def test_unknown_block_fails(vector):
    with pytest.raises(noise_bench.BenchError):
        noise_bench.part_of(vector)


def test_device_totals_in_both_orders():
    names = ["frequency", "onoise_r1", "onoise_r1_thermal", "onoise_r1_1overf",
             "onoise_n.xdut.xota.xinp.nsg13_lv_pmos_flicker", "onoise_n.xdut.xota.xinp.nsg13_lv_pmos",
             "onoise_spectrum"]
    expected = {"onoise_r1", "onoise_n.xdut.xota.xinp.nsg13_lv_pmos"}
    assert set(noise_bench.device_totals(names)) == expected
    assert set(noise_bench.device_totals(names[::-1])) == expected


def test_no_device_vectors_fails():
    with pytest.raises(noise_bench.BenchError):
        noise_bench.device_totals(["frequency", "inoise_spectrum", "onoise_spectrum"])


# the raw file of .noise

def test_raw_case_reads():
    names, values = noise_bench.read_raw(CASES / "noise_raw.txt")
    assert names[0] == "frequency" and names[4] == "onoise_n.xdut.xrbp.xr1.nr1_body thermal noise"
    assert values.shape == (9, 2)
    assert values[0].tolist() == [2e4, 4e4]
    assert values[8, 1] == pytest.approx(7e-7)


def test_raw_case_input_referred_parts():
    frequency, gain, parts = noise_bench.input_referred_parts(*noise_bench.read_raw(CASES / "noise_raw.txt"))
    assert gain == pytest.approx([10, 5])
    assert parts["ota"] == pytest.approx([9e-16, 1.44e-14])
    assert parts["rb"] == pytest.approx([16e-16, 1.6e-15])
    assert parts["bench"] == pytest.approx([144e-16, 3.6e-15])


def test_raw_case_in_reversed_vector_order_gives_the_same_parts():
    names, values = noise_bench.read_raw(CASES / "noise_raw.txt")
    forward = noise_bench.input_referred_parts(names, values)[2]
    backward = noise_bench.input_referred_parts(names[::-1], values[::-1])[2]
    assert forward.keys() == backward.keys()
    for part in forward:
        assert backward[part] == pytest.approx(forward[part])


def test_device_left_out_of_the_total_fails():
    names, values = noise_bench.read_raw(CASES / "noise_raw.txt")
    keep = [number for number, name in enumerate(names) if not name.startswith("onoise_rtp")]
    with pytest.raises(noise_bench.BenchError):
        noise_bench.input_referred_parts([names[number] for number in keep], values[keep])


def garbled(tmp_path, old, new):
    text = (CASES / "noise_raw.txt").read_text()
    assert old in text
    path = tmp_path / "garbled.raw"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new", [
    ("2.000000000000000e-07", "2.0000e-0x"),          # an unreadable number
    ("\t7.000000000000000e-07\n", "\n"),              # a value missing
    ("No. Points: 2", "No. Points: 3"),               # too few points
    ("No. Variables: 9", "No. Variables: ten"),       # unreadable count
    ("Flags: real", "Flags: complex"),                # complex vectors
    ("Values:", "Value:"),                            # no values section
    (" 1\t4.0", " 2\t4.0"),                           # points out of order
    ("1.300000000000000e-06", "nan"),                 # not finite
])
def test_garbled_raw_fails(tmp_path, old, new):
    with pytest.raises(noise_bench.BenchError):
        noise_bench.read_raw(garbled(tmp_path, old, new))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(noise_bench.BenchError):
        noise_bench.read_raw(tmp_path / "absent.raw")


def harmonic_run(frequency, parts=("ota", "rb", "rrl", "array")):
    """names and values of a made-up run: each part one device of 1e-7 V/rtHz at the output, gain 10."""
    devices = {"ota": "n.xdut.xota.xinp.nsg13_lv_pmos", "rb": "n.xdut.xrbp.xr1.nr1",
               "rrl": "n.xdut.xrrl.xgm3.xpairp.nsg13_lv_pmos", "array": "r.xdut.xarray.x1.r1"}
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"]
    rows = [frequency, np.full(len(frequency), 2e-8 * math.sqrt(len(parts))),
            np.full(len(frequency), 1e-7 * math.sqrt(len(parts)))]
    for part in parts:
        names += [f"onoise_{devices[part]}", f"onoise_{devices[part]}_thermal"]
        rows += [np.full(len(frequency), 1e-7)] * 2
    return names, np.array(rows)


def test_harmonic_parts_pick_the_odd_harmonics():
    harmonics, gain, parts = noise_bench.harmonic_parts(*harmonic_run(20e3 * np.arange(1, 22)))
    assert harmonics.tolist() == list(range(1, 22, 2))
    assert gain == pytest.approx(5)
    assert parts["ota"] == pytest.approx(np.full(11, 4e-16))


def test_harmonic_grid_off_the_chopping_frequency_fails():
    with pytest.raises(noise_bench.BenchError):
        noise_bench.harmonic_parts(*harmonic_run(19e3 * np.arange(1, 22)))


def test_missing_part_fails():
    with pytest.raises(noise_bench.BenchError):
        noise_bench.harmonic_parts(*harmonic_run(20e3 * np.arange(1, 22), parts=("ota", "rb", "rrl")))


def test_spectrum_file_has_a_header_and_nanovolts(tmp_path):
    path = tmp_path / "spectrum.csv"
    noise_bench.write_spectrum(path, *harmonic_run(20e3 * np.arange(1, 4)))
    lines = path.read_text().splitlines()
    assert lines[0] == "frequency_hz,gain,ip_nv,rb_nv,ota_nv,rrl_nv,array_nv,bench_nv"
    first = [float(value) for value in lines[1].split(",")]
    assert first[:3] == pytest.approx([20e3, 5, 40])
    assert first[3:7] == pytest.approx([20] * 4)
    assert first[7] == 0


# the log of the resistor check and of the operating point

def test_log_case_gives_thermal_noise_of_five_megohm():
    ratio, resistance = noise_bench.thermal_ratio((CASES / "noise_log.txt").read_text(), 27)
    assert resistance == pytest.approx(5e6)
    assert ratio == pytest.approx(1, rel=1e-6)
    noise_bench.check_thermal(ratio)


def test_log_case_at_another_temperature_is_refused():
    ratio = noise_bench.thermal_ratio((CASES / "noise_log.txt").read_text(), 70)[0]
    assert ratio == pytest.approx(300.15 / 343.15, rel=1e-6)
    with pytest.raises(noise_bench.BenchError):
        noise_bench.check_thermal(ratio)


@pytest.mark.parametrize("ratio", [0.5, 0.94, 1.06, 2.0])
def test_thermal_ratio_outside_the_band_fails(ratio):
    with pytest.raises(noise_bench.BenchError):
        noise_bench.check_thermal(ratio)


@pytest.mark.parametrize("old, new", [
    ("inoise_spectrum = 5.7577898353e-14", "inoise_spectrum = nan"),
    ("inoise_spectrum = 5.7577898353e-14", "inoise_spectrum = 5.75778x"),
    ("current_plus = -2.0000000000e-09\n", ""),
    ("current_minus = 2.0000000000e-09", "current_minus = 2.0e-09\ncurrent_minus = 2.0e-09"),
    # currents of the wrong sign: a negative conductance
    ("current_plus = -2.0000000000e-09", "current_plus = 6.0000000000e-09"),
])
def test_garbled_log_fails(old, new):
    text = (CASES / "noise_log.txt").read_text()
    assert old in text
    with pytest.raises(noise_bench.BenchError):
        noise_bench.thermal_ratio(text.replace(old, new), 27)


def test_missing_log_fails():
    with pytest.raises(noise_bench.BenchError):
        noise_bench.thermal_ratio("", 27)


@pytest.mark.parametrize("line", ["Note: Transient op started", "Error: no such vector v(out)",
                                  "doAnalyses: TRAN:  Timestep too small", "fatal: out of memory"])
def test_log_with_a_failure_or_a_transient_operating_point_fails(line):
    with pytest.raises(noise_bench.BenchError):
        noise_bench.check_log("Note: Dynamic gmin stepping completed\n" + line + "\n")


def test_clean_log_passes():
    noise_bench.check_log((CASES / "noise_log.txt").read_text())


def operating_point():
    return {"v(outp)": 0.61, "v(outn)": 0.609, "v(xdut.sp)": 0.3546, "v(xdut.sn)": 0.3546,
             "v(xdut.xrrl.intp)": 0.3476, "v(xdut.xrrl.intn)": 0.3476,
             "v(xdut.xarray.fp)": 0.609, "v(xdut.xarray.fn)": 0.61}


def test_settled_operating_point_passes():
    noise_bench.check_operating_point(operating_point())


@pytest.mark.parametrize("changes", [{"v(outp)": 1.1}, {"v(outn)": 0.05}, {"v(xdut.sp)": 0.40},
                                     {"v(xdut.xrrl.intn)": 0.9}, {"v(xdut.xarray.fp)": 0.3546}])
def test_railed_or_unfollowed_operating_point_fails(changes):
    point = operating_point()
    point.update(changes)
    with pytest.raises(noise_bench.BenchError):
        noise_bench.check_operating_point(point)


def test_trim_pins_of_code_sixteen():
    assert noise_bench.pins(16) == ["vt0 t0 0 0", "vt1 t1 0 0", "vt2 t2 0 0", "vt3 t3 0 0", "vt4 t4 0 {vdd}"]
    assert noise_bench.pins(1)[0] == "vt0 t0 0 {vdd}"


# the devices listed by their folded noise

def device_run(sizes):
    """A made-up run over the odd harmonics: one device a name, each of the given output density,
    a bench resistor larger than all, and the gain 10."""
    frequency = 20e3 * np.arange(1, 22)
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"]
    total = math.sqrt(sum(size ** 2 for size in sizes.values()) + 1e-12)
    rows = [frequency, np.full(len(frequency), total / 10), np.full(len(frequency), total)]
    for device, size in sizes.items():
        names += [f"onoise_{device}", f"onoise_{device}_thermal"]
        rows += [np.full(len(frequency), size)] * 2
    names += ["onoise_rtp", "onoise_rtp_thermal"]
    rows += [np.full(len(frequency), 1e-6)] * 2
    return names, np.array(rows)


DEVICES = {"n.xdut.xota.xinp.nsg13_lv_pmos": 3e-7, "n.xdut.xrrl.xgm3.xpairp.nsg13_lv_pmos": 1e-7,
           "n.xdut.xrbp.xr1.nr1": 2e-7}


@pytest.mark.parametrize("order", [list(DEVICES), list(reversed(DEVICES))])
def test_top_devices_largest_first_in_either_order(order):
    top = noise_bench.top_devices(*device_run({device: DEVICES[device] for device in order}))
    assert [name for name, _ in top] == ["xota.xinp", "xrbp.xr1", "xrrl.xgm3.xpairp"]
    # white at the output, gain 10: (3e-8)^2 times the weights of harmonics 1..21
    assert top[0][1] == pytest.approx(9e-16 * float(np.sum(noise.weight(HARMONICS))), rel=1e-9)


def test_top_devices_leave_out_the_bench_and_stop_at_the_count():
    sizes = {f"n.xdut.xota.x{number}.nsg13_lv_pmos": number * 1e-8 for number in range(1, 9)}
    top = noise_bench.top_devices(*device_run(sizes))
    assert [name for name, _ in top] == [f"xota.x{number}" for number in (8, 7, 6, 5, 4)]


def test_top_devices_off_the_harmonics_fail():
    names, values = device_run(DEVICES)
    values[0] = 19e3 * np.arange(1, 22)
    with pytest.raises(noise_bench.BenchError):
        noise_bench.top_devices(names, values)
