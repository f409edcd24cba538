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
