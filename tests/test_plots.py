import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402

CASES = ROOT / "tests" / "cases"
FUNCTION = {"name": "function", "min": 19.4, "max": 20.6, "about": "Gain"}
OFFSET = {"name": "offset", "min": -60, "max": 60, "unit": "uV", "about": "Offset"}
IDD = {"name": "idd", "max": 50, "unit": "uA", "about": "Supply"}
ZIN = {"name": "zin", "min": 2, "unit": "MOhm", "about": "Zin"}


@pytest.mark.parametrize("values", [[19.45, 20.5], [20.5, 19.45]])
def test_worst_in_a_band_is_the_least_margin(values):
    # 19.45 is 0.05 from its limit, 20.5 is 0.1 from its own
    assert plots.worst(values, 19.4, 20.6) == 19.45


@pytest.mark.parametrize("values", [[3.1, 2.6], [2.6, 3.1]])
def test_worst_of_a_lower_limit_is_the_least(values):
    assert plots.worst(values, low=2) == 2.6


@pytest.mark.parametrize("values", [[41.5, 44.0], [44.0, 41.5]])
def test_worst_of_an_upper_limit_is_the_greatest(values):
    assert plots.worst(values, high=50) == 44.0


def test_worst_needs_values_and_a_limit():
    with pytest.raises(plots.ResultsError):
        plots.worst([], 1, 2)
    with pytest.raises(plots.ResultsError):
        plots.worst([1.0])


def test_table_from_a_small_run():
    rows = plots.read_values(CASES / "values_small.csv")
    assert rows["offset"] == [("tt", -12.0, "uV"), ("tt", 13.0, "uV")]
    text = plots.table([FUNCTION, OFFSET, IDD, ZIN], rows)
    lines = text.splitlines()
    assert "| Gain | 19.4 to 20.6 | 19.99 | 19.45 | 20.5 | 19.45 |" in lines[2]
    assert "| Offset | +-60 uV | -12 to 13 |  |  | 13 |" in lines[3]
    assert "| Supply | at most 50 uA | 41.5 |  |  | 41.5 |" in lines[4]
    assert "not measured" in lines[5]


def test_garbled_or_missing_values_fail():
    with pytest.raises(plots.ResultsError):
        plots.read_values(CASES / "values_garbled.csv")
    with pytest.raises(plots.ResultsError):
        plots.read_values(CASES / "no_such_values.csv")


def test_table_replaces_only_between_markers():
    text = f"head\n{plots.BEGIN}\nold\n{plots.END}\ntail\n"
    assert plots.replace_between_markers(text, "new") == f"head\n{plots.BEGIN}\nnew\n{plots.END}\ntail\n"
    with pytest.raises(plots.ResultsError):
        plots.replace_between_markers("no markers", "new")


def small_run():
    rows = {}
    for corner, settle, spread in (("tt", 0.125, (-12.0, 13.0)), ("ss_cold", 0.2, (-6.0, 6.0)), ("ff_hot", 0.3, (-18.0, 17.0))):
        rows.setdefault("rrl_settle", []).append((corner, settle, "ms"))
        rows.setdefault("rrl_overshoot", []).append((corner, 5.0, "%"))
        rows.setdefault("rrl_ripple", []).append((corner, 1.2, "mV"))
        rows.setdefault("offset", []).extend([(corner, spread[0], "uV"), (corner, spread[1], "uV")])
    printed = {corner: {"gain16": 20.0, "gain16_transistors": 19.99, "rrl_settle_ms": 0.1,
                        "rrl_overshoot_pct": 4.0, "rrl_ripple_pp_mv": 0.3, "offset_mean_uv": 0.0,
                        "offset_sigma_uv": 4.0, "rb_nv": 30.0, "ota_nv": 40.0, "rrl_nv": 20.0,
                        "array_nv": 5.0, "vn_nv": 54.0} for corner in plots.CORNERS}
    return rows, printed


def test_model_table_puts_model_beside_transistors():
    rows, printed = small_run()
    lines = plots.model_table(rows, printed).splitlines()
    assert lines[3].startswith("| Ripple loop settling (ms) | 0.1 | 0.125 | 0.1 | 0.2 | 0.1 | 0.3 |")
    # offset mean and sigma from the 3-sigma bounds: (-12 + 13) / 2 and 25 / 6
    assert lines[6].startswith("| Input offset, mean (uV) | 0 | 0.5 |")
    assert lines[7].startswith(f"| Input offset, sigma (uV) | 4 | {25 / 6:.5g} |")


def test_model_table_needs_its_rows():
    rows, printed = small_run()
    del rows["rrl_ripple"]
    with pytest.raises(plots.ResultsError):
        plots.model_table(rows, printed)
    rows, printed = small_run()
    rows["offset"] = rows["offset"][1:]
    with pytest.raises(plots.ResultsError):
        plots.model_table(rows, printed)


def test_noise_table_rows_in_order():
    _, printed = small_run()
    lines = plots.noise_table(printed).splitlines()
    assert lines[2] == "| Bias resistors | 30 | 30 | 30 |"
    assert lines[-1] == "| Total | 54 | 54 | 54 |"


def test_printed_figures_read_and_refuse_garbage(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model: running ota\nvn_nv = 56.7\ngain16 = 20.001\n")
    assert plots.read_printed(log) == {"vn_nv": 56.7, "gain16": 20.001}
    log.write_text("vn_nv = fast\n")
    with pytest.raises(plots.ResultsError):
        plots.read_printed(log)
    with pytest.raises(plots.ResultsError):
        plots.read_printed(tmp_path / "missing.log")


def test_devices_read_in_rank_order(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("noise: running macro\nnoise: device 1: xota.xinn 21.4 nV/rtHz\n"
                   "noise: device 2: xrbn.xr1 12.74 nV/rtHz\nvn_nv = 56.7\n")
    assert plots.read_devices(log) == [("xota.xinn", 21.4), ("xrbn.xr1", 12.74)]


@pytest.mark.parametrize("lines", [
    "noise: device 2: xota.xinn 21.4 nV/rtHz\n",
    "noise: device 1: xota.xinn fast nV/rtHz\n",
    "noise: device 1: xota.xinn 21.4\n",
    "vn_nv = 56.7\n"])
def test_devices_garbled_out_of_order_or_absent_fail(tmp_path, lines):
    log = tmp_path / "command.log"
    log.write_text(lines)
    with pytest.raises(plots.ResultsError):
        plots.read_devices(log)
    with pytest.raises(plots.ResultsError):
        plots.read_devices(tmp_path / "missing.log")


def test_device_table_by_rank_and_corner():
    devices = {"tt": [("xota.xinn", 21.4), ("xota.xinp", 21.3)],
               "ss_cold": [("xota.xinp", 18.0), ("xota.xinn", 17.9)],
               "ff_hot": [("xrbn.xr1", 25.0), ("xota.xinn", 24.0)]}
    lines = plots.device_table(devices).splitlines()
    assert lines[2] == "| 1 | xota.xinn 21.4 | xota.xinp 18 | xrbn.xr1 25 |"
    assert lines[3] == "| 2 | xota.xinp 21.3 | xota.xinn 17.9 | xota.xinn 24 |"


def test_edge_table_takes_each_bench_figure():
    printed = {"clocked": {c: {"spike_mv": 12.0, "spike_us": 0.8} for c in plots.CORNERS},
               "clocked20": {c: {"spike_mv": 24.0, "spike_us": 1.1, "cm_pos_mv": 3.0, "cm_neg_mv": -2.0}
                             for c in plots.CORNERS}}
    printed["clocked20"]["ff_hot"]["spike_mv"] = 30.0
    lines = plots.edge_table(printed).splitlines()
    assert lines[2] == "| Spike at 10 mV (mV) | 12 | 12 | 12 |"
    assert lines[4] == "| Spike at +-20 mV (mV) | 24 | 24 | 30 |"
    assert lines[7] == "| Output common mode minus vocm at -20 mV (mV) | -2 | -2 | -2 |"
    del printed["clocked20"]["tt"]["cm_pos_mv"]
    with pytest.raises(KeyError):
        plots.edge_table(printed)
