import math
from pathlib import Path

import pytest

from model import blocks, offset, ripple

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def mismatch():
    return offset.read_mismatch(CASES / "moslv_mismatch.lib")


def test_library_excerpt_is_read(mismatch):
    assert mismatch["sg13g2_lv_nmos_delvto_mm"] == 0.004
    assert mismatch["sg13g2_lv_pmos_factuo_mm"] == 0.003
    assert mismatch["sg13g2_lv_pmos_dl_mm"] == 3e-9
    assert set(mismatch) == set(offset.MISMATCH_NAMES)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("0.006", "0.0o6"),
    lambda text: text.replace(".param sg13g2_lv_pmos_dw_mm      = 5e-9\n", ""),
    lambda text: text.replace("0.004", "-0.004"),
    lambda text: text + ".param sg13g2_lv_nmos_delvto_mm = 0.005\n",
    lambda text: text + ".param broken\n",
    lambda text: "",
])
def test_garbled_library_fails(tmp_path, change):
    path = tmp_path / "mismatch.lib"
    path.write_text(change((CASES / "moslv_mismatch.lib").read_text()))
    with pytest.raises(blocks.BlockError):
        offset.read_mismatch(path)


def test_garbled_case_file_fails():
    with pytest.raises(blocks.BlockError):
        offset.read_mismatch(CASES / "moslv_mismatch_garbled.lib")


def test_missing_library_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        offset.read_mismatch(tmp_path / "none.lib")


def test_library_found_beside_the_corner_library(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib /kit/models/cornerMOSlv.lib mos_tt\n.lib /kit/models/cornerRES.lib res_typ\n")
    assert offset.mismatch_library(header) == Path("/kit/models") / offset.MISMATCH_LIBRARY
    header.write_text("* tt\n.lib /kit/models/cornerRES.lib res_typ\n")
    with pytest.raises(blocks.BlockError):
        offset.mismatch_library(header)


@pytest.mark.parametrize("kind, w, l, expected", [
    ("nmos", 4e-6, 5e-6, 0.004 / math.sqrt(20)),
    ("pmos", 96e-6, 3e-6, 0.002 / math.sqrt(288)),
    ("pmos", 5e-6, 0.5e-6, 0.002 / math.sqrt(2.5)),
])
def test_pelgrom_threshold_sigma(mismatch, kind, w, l, expected):
    assert offset.sigma_vt(mismatch, kind, w, l) == pytest.approx(expected, rel=1e-12)


def test_multiplier_counts_as_area(mismatch):
    assert offset.sigma_vt(mismatch, "nmos", 4e-6, 5e-6, 4) == pytest.approx(0.004 / math.sqrt(80))


def test_current_sigma_adds_mobility_width_and_length(mismatch):
    expected = math.sqrt((0.006 / math.sqrt(20)) ** 2 + (5e-9 / 4e-6) ** 2 + (3e-9 / 5e-6) ** 2)
    assert offset.sigma_current(mismatch, "nmos", 4e-6, 5e-6) == pytest.approx(expected, rel=1e-12)


def test_device_referred_by_its_transconductance(mismatch):
    device = {"gm": 60e-6, "ids": 8e-6, "w": 4e-6, "l": 5e-6, "mult": 1.0}
    alone = offset.device_sigma(mismatch, "nmos", device, 60e-6)
    vt, current = offset.sigma_vt(mismatch, "nmos", 4e-6, 5e-6), offset.sigma_current(mismatch, "nmos", 4e-6, 5e-6)
    assert alone == pytest.approx(math.hypot(vt, current * 8e-6 / 60e-6))
    assert offset.device_sigma(mismatch, "nmos", device, 30e-6) == pytest.approx(2 * alone)


@pytest.mark.parametrize("order", [1, -1])
def test_parts_combine_as_sum_of_means_and_root_sum_of_squares(order):
    parts = [(1e-6, 3e-6), (-2e-6, 4e-6), (0.0, 0.0)][::order]
    mean, sigma = offset.combine(parts)
    assert mean == pytest.approx(-1e-6)
    assert sigma == pytest.approx(5e-6)


@pytest.mark.parametrize("parts", [[], [(0.0, -1e-6)], [(float("nan"), 1e-6)]])
def test_bad_parts_fail(parts):
    with pytest.raises(ValueError):
        offset.combine(parts)


def test_stage2_over_a1():
    assert offset.stage2_offset(1.5e-3, 500.0, 10.7e-12, 8e-12) == pytest.approx(1.5e-3 / 500 * 10.7 / 8)


def test_chopper_offset_is_two_spikes_a_period():
    assert offset.chopper_offset(0.1e-15, 1e3, 20e3) == pytest.approx(2 * 20e3 * 0.1e-15 * 1e3)


def rows(on_phases, cch=20e-15, gds=1e-3):
    return [{"kind": kind, "cch": cch, "gds": gds, "vgt": 0.3, "on": on, "w": 5e-6, "l": 0.5e-6, "mult": 1.0}
            for kind, on in zip(["nmos"] * 4 + ["pmos"] * 4, on_phases)]


def test_charge_sigma_of_eight_switches(mismatch):
    found = rows("abababab")
    vt_n, vt_p = offset.sigma_vt(mismatch, "nmos", 5e-6, 0.5e-6), offset.sigma_vt(mismatch, "pmos", 5e-6, 0.5e-6)
    size = math.hypot(5e-9 / 5e-6, 3e-9 / 0.5e-6)
    expected = math.sqrt(4 * (20e-15 * vt_n) ** 2 + 4 * (20e-15 * vt_p) ** 2 + 8 * (20e-15 * 0.3 * size) ** 2)
    assert offset.charge_sigma(mismatch, found) == pytest.approx(expected)


def test_on_resistance_is_one_path_of_a_phase():
    # each phase: two paths of two switches at 1 mS each
    assert offset.on_resistance(rows("abababab")) == pytest.approx(500.0)


def switch_values(on_first):
    values = {}
    for chopper in ("ch1", "ch3"):
        for index in range(8):
            on = "a" if index in on_first else "b"
            off = "b" if on == "a" else "a"
            values.update({f"{chopper}_{index}_cgg_{on}": 25e-15, f"{chopper}_{index}_cgg_{off}": 5e-15,
                           f"{chopper}_{index}_gds_{on}": 1e-3, f"{chopper}_{index}_gds_{off}": 1e-12,
                           f"{chopper}_{index}_vgt_{on}": 0.3, f"{chopper}_{index}_vgt_{off}": -0.9,
                           f"{chopper}_{index}_w": 5e-6, f"{chopper}_{index}_l": 0.5e-6, f"{chopper}_{index}_mult": 1.0})
    return values


SWITCHES = {chopper: [((f"x{index}",), "nmos" if index < 4 else "pmos") for index in range(8)] for chopper in ("ch1", "ch3")}


@pytest.mark.parametrize("on_first", [{0, 2, 4, 6}, {1, 3, 5, 7}])
def test_switch_on_and_off_in_either_phase(on_first):
    found = offset.switches_from(switch_values(on_first), SWITCHES)
    assert all(row["cch"] == pytest.approx(20e-15) and row["gds"] == 1e-3 and row["vgt"] == 0.3 for row in found["ch1"])


def test_switches_all_on_in_one_phase_fail():
    with pytest.raises(blocks.BlockError):
        offset.switches_from(switch_values({0, 1, 2, 3, 4, 5, 6, 7}), SWITCHES)


def test_choppers_found_in_a_hierarchical_array():
    found = offset.chopper_switches((CASES / "chopper_array.spice").read_text())
    assert sorted(found["ch1"]) == sorted((("xinput_chopper", name), kind) for name, kind in
                                          [("xns1", "nmos"), ("xns2", "nmos"), ("xnx1", "nmos"), ("xnx2", "nmos"),
                                           ("xps1", "pmos"), ("xps2", "pmos"), ("xpx1", "pmos"), ("xpx2", "pmos")])
    assert len(found["ch3"]) == 8 and all(path[0] == "xfeedback_chopper" for path, _ in found["ch3"])
    assert offset.instance(("xinput_chopper", "xns1"), "nmos") == "n.xarray.xinput_chopper.xns1.nsg13_lv_nmos"


def test_choppers_found_in_a_flat_extracted_array():
    lines = [".subckt array inp inn outp outn sp sn vdd vss"]
    feedback = {"inp": "outp", "inn": "outn", "xp": "fp", "xn": "fn"}
    for index, (one, other) in enumerate([("inp", "xp"), ("inn", "xn"), ("xn", "inp"), ("xp", "inn")]):
        lines += [f"X{index} {one} clk_input {other} vss sg13_lv_nmos w=5u l=0.5u",
                  f"X{index + 10} {other} clkb_input {one} vdd sg13_lv_pmos w=5u l=0.5u",
                  f"X{index + 20} {feedback[one]} clk {feedback[other]} vss sg13_lv_nmos w=6u l=0.5u",
                  f"X{index + 30} fp t0 trim vss sg13_lv_nmos w=0.5u l=0.13u"]
    lines += [f"X{40 + i} outp clkb {f} vdd sg13_lv_pmos w=12u l=0.5u" for i, f in enumerate(["fp", "fn", "fp", "fn"])]
    lines.append(".ends array")
    found = offset.chopper_switches("\n".join(lines))
    assert sorted(path[0] for path, _ in found["ch1"]) == ["x0", "x1", "x10", "x11", "x12", "x13", "x2", "x3"]
    assert len(found["ch3"]) == 8


def test_missing_switch_fails():
    text = (CASES / "chopper_array.spice").read_text().replace("xpx2 b clk ya vdd sg13_lv_pmos w=5u l=0.5u\n", "")
    with pytest.raises(blocks.BlockError):
        offset.chopper_switches(text)


@pytest.mark.parametrize("text", [".subckt array a b\nx1 a b c\n", "+ w=1u\n", ".ends\n"])
def test_garbled_netlist_fails(text):
    with pytest.raises(blocks.BlockError):
        offset.chopper_switches(text)


def test_residue_window_is_the_offset_bench_s():
    # the offset bench averages 0.5 to 1 ms of its run; the reset is released at 5 us
    assert offset.WINDOW[0] + ripple.RESET_RELEASE == pytest.approx(0.5e-3)
    assert offset.WINDOW[1] + ripple.RESET_RELEASE == pytest.approx(1e-3)


def test_offset_window_and_reset_are_the_benches():
    benches = Path(__file__).resolve().parent.parent / "benches"
    deck, fixture = (benches / "offset.sp").read_text(), (benches / "fixture.inc").read_text()
    assert ".param tfrom=0.5m" in deck.splitlines() and ".param tstop=1m" in deck.splitlines()
    assert "vrst rsts 0 pwl(0 {vdd*rsthigh} 5u {vdd*rsthigh} 5.01u 0)" in fixture.splitlines()
    assert offset.WINDOW == pytest.approx((0.5e-3 - 5e-6, 1e-3 - 5e-6))


# the whole measurement on made-up block logs

DEVICES = {"drvp": (63e-6, 8e-6, 4e-6, 5e-6), "drvn": (63e-6, 8e-6, 4e-6, 5e-6),
           "srcp": (93e-6, -8e-6, 16e-6, 2e-6), "srcn": (93e-6, -8e-6, 16e-6, 2e-6),
           "inp": (147e-6, -8e-6, 96e-6, 3e-6), "inn": (147e-6, -8e-6, 96e-6, 3e-6),
           "loadp": (40e-6, 9e-6, 16e-6, 8e-6), "loadn": (40e-6, 9e-6, 16e-6, 8e-6),
           "gm3p": (30e-6, -1.5e-6, 10e-6, 1e-6), "gm3n": (30e-6, -1.5e-6, 10e-6, 1e-6)}


def block_logs():
    ota = "vos = 1.0e-08\na0 = 2.0e+04\na1 = 5.0e+02\ncota_p = 1.9e-12\ncota_n = 1.9e-12\na3 = 2.72e+03\n"
    devices = ota
    for role, (gm, ids, w, l) in DEVICES.items():
        devices += f"{role}_gm = {gm}\n{role}_ids = {ids}\n{role}_w = {w}\n{role}_l = {l}\n{role}_mult = 1\n"
    switches = "".join(f"{name} = {value}\n" for name, value in switch_values({0, 2, 4, 6}).items())
    array = "cin_p = 8.0e-12\ncin_n = 8.0e-12\ncfb_p = 4.0e-13\ncfb_n = 4.0e-13\nct_p = 8.8e-12\nct_n = 8.8e-12\n"
    skewed = ota.replace("vos = 1.0e-08", "vos = -2.2e-03")
    return {"offset_ota": ota, "offset_devices": devices, "offset_switches": switches, "offset_array": array,
            "offset_ripple_ota": skewed, "offset_ripple_array": array,
            "offset_ripple_sense": "cs_p = 5.0e-13\ncs_n = 5.0e-13\nsense_gain = 0.1\naint = 100\n",
            "offset_ripple_rbias": "rb_low = 3.0e+07\nrb_fch = 1.4e+07\n",
            "offset_ripple_reset": "start = -4.0e-02\n"}


def run_offset(tmp_path, monkeypatch, logs):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {CASES}/cornerMOSlv.lib mos_tt\n")
    netlist = tmp_path / "cells.spice"
    text = (CASES / "chopper_array.spice").read_text() + (CASES / "ota_fingers.spice").read_text()
    netlist.write_text(text)
    monkeypatch.setattr(offset, "MISMATCH_LIBRARY", "moslv_mismatch.lib")
    monkeypatch.setattr(ripple.blocks, "run_deck", lambda folder, name, deck: logs[name])
    return offset.measure(tmp_path, str(header), str(netlist))


def test_offset_from_block_logs(tmp_path, monkeypatch):
    values = run_offset(tmp_path, monkeypatch, block_logs())
    stage2 = values["offset_stage2_vos_uv"] * 1e-6 / 500 * (8.8 + 1.9) / 8.0
    assert values["offset_stage2_sigma_uv"] == pytest.approx(stage2 * 1e6)
    parts = [values[f"offset_{name}_sigma_uv"] for name in ("ch1", "ch3", "residue", "stage2")]
    assert values["offset_sigma_uv"] == pytest.approx(math.sqrt(sum(part ** 2 for part in parts)))
    assert parts[3] > parts[2] > parts[0] > parts[1] > 0


@pytest.mark.parametrize("name, change", [
    ("offset_ota", lambda log: log.replace("a1 = 5.0e+02\n", "")),
    ("offset_devices", lambda log: log.replace("drvp_gm = 6.3e-05", "drvp_gm = garbage")),
    ("offset_devices", lambda log: log.replace("inn_w = 9.6e-05\n", "")),
    ("offset_switches", lambda log: log.replace("ch3_5_w = 5e-06\n", "")),
    ("offset_array", lambda log: log.replace("8.8e-12", "nan")),
    ("offset_ripple_sense", lambda log: ""),
    ("offset_ota", lambda log: "Transient op finished successfully\n" + log),
])
def test_missing_or_garbled_block_values_fail(tmp_path, monkeypatch, name, change):
    logs = block_logs()
    logs[name] = change(logs[name])
    assert logs[name] != block_logs()[name]
    with pytest.raises(blocks.BlockError):
        run_offset(tmp_path, monkeypatch, logs)


def test_devices_read_on_the_schematic_other_values_on_the_given_netlist(tmp_path, monkeypatch):
    decks = {}
    logs = block_logs()

    def run_deck(folder, name, text):
        decks[name] = text
        return logs[name]
    header = tmp_path / "header.spice"
    header.write_text(f".lib {CASES}/cornerMOSlv.lib mos_tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "chopper_array.spice").read_text() + (CASES / "ota_fingers.spice").read_text())
    monkeypatch.setattr(offset, "MISMATCH_LIBRARY", "moslv_mismatch.lib")
    monkeypatch.setattr(ripple.blocks, "run_deck", run_deck)
    offset.measure(tmp_path, str(header), str(netlist))
    schematic = tmp_path / "offset_schematic_cells.spice"
    text = schematic.read_text()
    assert "xinp ap sp tail" in text and "X0 ap sp tail vdd sg13_lv_pmos ad=1.52p" not in text      # the ota is the schematic's
    assert text.count(".subckt array") == 1                              # the array stays as given
    assert f'.include "{schematic}"' in decks["offset_devices"].splitlines()
    assert "@n.xota.xinp.nsg13_lv_pmos[gm]" in decks["offset_devices"]
    assert f'.include "{netlist}"' in decks["offset_ota"].splitlines()
    assert "@n." not in decks["offset_ota"]


def test_schematic_copy_of_a_netlist_without_end_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota a b\nX0 a b c d sg13_lv_pmos w=1u l=1u\n")
    with pytest.raises(blocks.BlockError):
        blocks.schematic_netlist(netlist, tmp_path / "out.spice", offset.SCHEMATICS)
