import importlib.util
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import blocks

ROOT = Path(__file__).resolve().parent.parent

ARRAY_LOG = "x\ncin_p = 8.0e-12\ncin_n = 8.1e-12\ncfb_p = 4.0e-13\ncfb_n = 4.0e-13\nct_p = 8.5e-12\nct_n = 8.5e-12\n"


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_values_read():
    values = blocks.read_values(ARRAY_LOG, blocks.ARRAY_VALUES)
    assert values["cin_p"] == pytest.approx(8.0e-12)
    assert values["cin_n"] == pytest.approx(8.1e-12)


@pytest.mark.parametrize("log", [
    ARRAY_LOG.replace("cin_n = 8.1e-12\n", ""),
    ARRAY_LOG + "cin_p = 8.0e-12\n",
    ARRAY_LOG.replace("8.1e-12", "garbage"),
    ARRAY_LOG.replace("8.1e-12", "nan"),
    ARRAY_LOG.replace("8.1e-12", "8.1e-12,"),
    "",
])
def test_missing_or_garbled_output_fails(log):
    with pytest.raises(blocks.BlockError):
        blocks.read_values(log, blocks.ARRAY_VALUES)


def test_negative_value_fails():
    with pytest.raises(blocks.BlockError):
        blocks.positive({"a0": -100.0}, "ota")


def fake_run(returncode, output):
    def run(*args, **kwargs):
        return subprocess.CompletedProcess(args, returncode, output, "")
    return run


@pytest.mark.parametrize("returncode, output", [
    (1, ARRAY_LOG),
    (0, "Error: RHS invalid\n" + ARRAY_LOG),
    (0, "Simulation interrupted due to error!\n"),
    (0, "Note: Transient op started\nNote: Transient op finished successfully\n" + ARRAY_LOG),
])
def test_failed_run_fails(tmp_path, monkeypatch, returncode, output):
    monkeypatch.setattr(blocks.subprocess, "run", fake_run(returncode, output))
    with pytest.raises(blocks.BlockError):
        blocks.run_deck(tmp_path, "array_code00", "deck\n")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    def missing(*args, **kwargs):
        raise FileNotFoundError("ngspice")
    monkeypatch.setattr(blocks.subprocess, "run", missing)
    with pytest.raises(blocks.BlockError):
        blocks.run_deck(tmp_path, "ota", "deck\n")


def test_good_run_returns_its_log(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks.subprocess, "run", fake_run(0, ARRAY_LOG))
    assert blocks.run_deck(tmp_path, "array_code00", "deck\n") == ARRAY_LOG
    assert (tmp_path / "array_code00.log").read_text() == ARRAY_LOG


def test_array_deck_sets_the_code_and_includes_signoff_files():
    deck = blocks.array_deck(5, "/h/header.spice", "/n/cells.spice")
    assert '.include "/h/header.spice"' in deck and '.include "/n/cells.spice"' in deck
    assert "ip/" not in deck
    for line in ("vt0 t0 0 {vdd}", "vt1 t1 0 0", "vt2 t2 0 {vdd}", "vt3 t3 0 0", "vt4 t4 0 0", "vrst rst 0 0"):
        assert line in deck.splitlines()
    for name in blocks.ARRAY_VALUES:
        assert f"let {name} = " in deck


def test_ota_deck_holds_the_ripple_loop_in_reset():
    deck = blocks.ota_deck("/h/header.spice", "/n/cells.spice").splitlines()
    assert "vrst rst 0 {vdd}" in deck and "vclk clk 0 {vdd}" in deck
    assert "print a0" in deck


def runs(cfb_by_code):
    """Array runs in which Cfb is as given and C_T is 10 pF plus 1 fF a code."""
    by_code = {}
    for code, cfb in cfb_by_code.items():
        by_code[code] = {"cin_p": 8e-12, "cin_n": 8e-12, "cfb_p": cfb, "cfb_n": cfb,
                         "ct_p": 10e-12 + code * 1e-15, "ct_n": 10e-12 + code * 1e-15}
    return by_code, {"a0": 2e4, "cota_p": 2e-12, "cota_n": 2e-12}


def test_bit_weights_in_order():
    weights = [1e-15, 3e-15, 5e-15, 7e-15, 11e-15]
    cfb = {0: 400e-15, 1: 401e-15, 2: 403e-15, 4: 405e-15, 8: 407e-15, 16: 411e-15, 31: 427e-15}
    result = blocks.from_runs(*runs(cfb))
    assert np.allclose(result.weights, [weights, weights])
    assert np.allclose(result.cfb0, 400e-15)
    assert np.allclose(result.ct0, 12e-12)
    assert np.allclose(result.ct_bits[0], [1e-15, 2e-15, 4e-15, 8e-15, 16e-15])
    assert result.a0 == 2e4
    assert blocks.superposition_error(result) == pytest.approx(0, abs=1e-12)


def test_superposition_error_takes_the_worse_side_either_order():
    cfb = {0: 400e-15, 1: 401e-15, 2: 402e-15, 4: 404e-15, 8: 408e-15, 16: 416e-15, 31: 431e-15}
    result = blocks.from_runs(*runs(cfb))
    result.cfb_check = np.array([431e-15, 431e-15 * 1.001])
    assert blocks.superposition_error(result) == pytest.approx(1e-3, rel=1e-3)
    result.cfb_check = result.cfb_check[::-1]
    assert blocks.superposition_error(result) == pytest.approx(1e-3, rel=1e-3)


def test_bench_fails_without_signoff(monkeypatch):
    bench = load_bench()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert stop.value.code not in (0, None)


def test_bench_fails_on_a_failed_simulation(tmp_path, monkeypatch, capsys):
    bench = load_bench()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.setenv(name, "x")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(blocks.subprocess, "run", fake_run(0, "nothing printed\n"))
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert stop.value.code not in (0, None)
    assert "trim_misses" not in capsys.readouterr().out
