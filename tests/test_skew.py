"""The skew step: the p-side input fingers of ota, found by their nets, scaled by 1 + skew."""
import re
from pathlib import Path

import pytest

from model import skew
from benches import skewed as runner

CASES = Path(__file__).resolve().parent / "cases"
TEXT = (CASES / "ota_fingers.spice").read_text()


def device(text, name):
    line = next(line for line in text.splitlines() if line.split()[:1] == [name])
    return {key: value for key, _, value in (word.partition("=") for word in line.split()[5:])}


@pytest.mark.parametrize("value", [0.08, -0.23])
def test_input_fingers_scaled_in_either_order(value):
    text, count = skew.skew_ota(TEXT, value)
    assert count == 4                                   # X0, X1, X3 (continued), X5
    factor = 1 + value
    for name in ("X0", "X1", "X3", "X5"):
        values = device(text, name)
        assert skew.number(values["w"]) == pytest.approx(8e-6 * factor)
        assert skew.number(values["ad"]) == pytest.approx(1.52e-12 * factor)
        assert skew.number(values["ps"]) == pytest.approx(8.38e-6 * factor)
        assert values["l"] == "1u"
    # the n side, the dummy, a device of other nets and another subcircuit keep their widths
    for name in ("X2", "X4", "X6"):
        assert device(text, name)["w"] == "8u"
    assert "X0 ap sp tail vdd sg13_lv_pmos w=8u l=1u" in text


def test_no_skew_changes_no_width():
    text, count = skew.skew_ota(TEXT, 0.0)
    assert count == 4
    assert skew.number(device(text, "X0")["w"]) == pytest.approx(8e-6)


def test_schematic_device_found_too():
    text = ".subckt ota sp sn ap tail vdd\nxinp ap sp tail vdd sg13_lv_pmos w=288u l=1u ng=36 as=54.72p\n.ends ota\n"
    out, count = skew.skew_ota(text, 0.1)
    assert count == 1 and "w=0.0003168" in out and "ng=36" in out


@pytest.mark.parametrize("text", [
    "",                                                  # no ota
    TEXT.replace(".subckt ota", ".subckt ota2"),          # no ota
    TEXT + TEXT,                                          # two ota
    TEXT.replace(".ends ota", ""),                        # no end
    re.sub(r"(?m)^X[0135] .*\n(\+.*\n)?", "", TEXT),      # no input finger
    TEXT.replace("w=8u l=1u pre_layout=0\nX1", "l=1u pre_layout=0\nX1"),   # a finger without w
    TEXT.replace("w=8u l=1u pre_layout=0\nX1", "w=eight l=1u pre_layout=0\nX1"),
    "+ as=1p\n" + TEXT,
])
def test_garbled_netlist_fails(text):
    with pytest.raises(skew.SkewError):
        skew.skew_ota(text, 0.08)


@pytest.mark.parametrize("value", [0.5, -0.7])
def test_skew_out_of_range_fails(value):
    with pytest.raises(skew.SkewError):
        skew.skew_ota(TEXT, value)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(skew.SkewError):
        skew.write(tmp_path / "none.spice", tmp_path / "out.spice", 0.08)


@pytest.mark.parametrize("text, value", [("2p", 2e-12), ("1.5u", 1.5e-6), ("3meg", 3e6), ("4e-6", 4e-6), ("7", 7.0)])
def test_spice_numbers(text, value):
    assert skew.number(text) == pytest.approx(value)


# the bench runner

def test_runner_skew_from_signoff_or_the_ripple_default():
    assert runner.skew_value({}) == skew.RIPPLE_SKEW
    assert runner.skew_value({"SIGNOFF_SKEW": "-0.23"}) == -0.23
    with pytest.raises(runner.RunError):
        runner.skew_value({"SIGNOFF_SKEW": "lots"})


def test_runner_composes_the_deck(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n.param vdd=1.08\n.param skew=-0.23\n")
    (tmp_path / "fixture.inc").write_text("* fixture\n.param vdd=1.2\n.param vid=10m\nvdd vdd 0 {vdd}\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include ../ip/ota.sp\n.include ../ip/rbias.sp\n.include fixture.inc\n"
                    ".param vid=0\n.tran 1n 1u\n.end\n")
    (tmp_path.parent / "ip").mkdir(exist_ok=True)
    (tmp_path.parent / "ip" / "rbias.sp").write_text(".subckt rbias a b vss\n.ends rbias\n")
    lines = runner.compose(deck, header, tmp_path / "cells.spice", {"ota", "rrl"}).splitlines()
    assert lines[:3] == ["title line", f'.include "{header}"', f'.include "{tmp_path / "cells.spice"}"']
    assert not any("ota.sp" in line and not line.startswith("*") for line in lines)
    assert ".subckt rbias a b vss" in lines                # a cell the netlist lacks: inlined
    assert ".param vdd=1.2" not in lines                   # the corner's vdd wins
    assert lines.index(".param vid=10m") < lines.index(".param vid=0")
    assert "vdd vdd 0 {vdd}" in lines


def test_runner_missing_include_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nothing.inc\n.end\n")
    with pytest.raises(runner.RunError):
        runner.compose(deck, header, tmp_path / "cells.spice", set())


@pytest.mark.parametrize("log, value", [("vos_mv = -2.25\n", -2.25), ("x = 1\nvos_mv = 3.1e+00\n", 3.1)])
def test_runner_reads_the_offset(log, value):
    assert runner.offset_mv(log) == pytest.approx(value)


@pytest.mark.parametrize("log", ["", "vos_mv = nan\n", "vos_mv = 1\nvos_mv = 2\n", "vos_mv = garbage\n"])
def test_runner_missing_or_garbled_offset_fails(log):
    with pytest.raises(runner.RunError):
        runner.offset_mv(log)
