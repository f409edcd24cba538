"""The LEF step: each pin of the macro's abstract gets its direction and use, and any pin that is
missing, unknown or already given one stops it."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("lef_pins", ROOT / "layout" / "lef_pins.py")
lef_pins = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lef_pins)

PORTS = ["inp", "inn", "outp", "outn", "vdd", "vss", "ib", "vocm", "vicm", "clk", "clkb", "rst",
         "t0", "t1", "t2", "t3", "t4"]


def abstract(pins):
    lines = ["MACRO ccia", "  SIZE 10.000 BY 20.000 ;"]
    for pin in pins:
        lines += [f"  PIN {pin}", "    PORT", "      LAYER Metal3 ;", "        RECT 0 0 1 1 ;",
                  "    END", f"  END {pin}"]
    return "\n".join(lines + ["END ccia", ""])


def given(path):
    """pin -> (DIRECTION, USE) as the file now has them."""
    out, pin = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            pin = words[1]
        elif words[:1] in (["DIRECTION"], ["USE"]):
            out.setdefault(pin, {})[words[0]] = words[1]
    return out


def test_ports_are_the_schematics():
    assert lef_pins.ports() == PORTS


def test_every_pin_gets_its_direction_and_use(tmp_path):
    path = tmp_path / "ccia.lef"
    path.write_text(abstract(PORTS[::-1]))
    lef_pins.main(str(path))
    pins = given(path)
    assert set(pins) == set(PORTS)
    assert pins["vdd"] == {"DIRECTION": "INOUT", "USE": "POWER"}
    assert pins["vss"] == {"DIRECTION": "INOUT", "USE": "GROUND"}
    assert pins["outp"] == {"DIRECTION": "OUTPUT", "USE": "ANALOG"}
    assert pins["inn"] == {"DIRECTION": "INPUT", "USE": "ANALOG"}
    assert pins["clk"] == {"DIRECTION": "INPUT", "USE": "SIGNAL"}


@pytest.mark.parametrize("pins", [PORTS[:-1], PORTS + ["pd"], PORTS + ["vdd"]],
                         ids=["missing", "unknown", "twice"])
def test_wrong_pins_fail(tmp_path, pins):
    path = tmp_path / "ccia.lef"
    path.write_text(abstract(pins))
    with pytest.raises(SystemExit):
        lef_pins.main(str(path))


def test_a_pin_that_has_a_direction_already_fails(tmp_path):
    path = tmp_path / "ccia.lef"
    path.write_text(abstract(PORTS).replace("    PORT", "    DIRECTION INPUT ;\n    PORT", 1))
    with pytest.raises(SystemExit):
        lef_pins.main(str(path))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        lef_pins.main(str(tmp_path / "none.lef"))
