"""The Verilog-A model stays continuous-time and drops in where the macro stands."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "gmc_lpf2.va"


def code():
    return re.sub(r"//.*", "", MODEL.read_text())


def test_no_event_or_delay_functions():
    # OpenVAF compiles these and then runs them wrongly
    for name in ("transition", "absdelay", "timer", "cross", "idtmod", "last_crossing", "slew"):
        assert not re.search(rf"\b{name}\s*\(", code()), name


def test_ports_are_the_macros():
    module = re.search(r"module\s+gmc_lpf2\s*\(([^)]*)\)", code())
    assert module, "no module gmc_lpf2"
    ports = [port.strip() for port in module.group(1).split(",")]

    top = (ROOT / "spice" / "gmc_lpf2.spice").read_text()
    subckt = re.search(r"^\.subckt\s+gmc_lpf2\s+(.*)$", top, re.MULTILINE)
    assert subckt, "no .subckt gmc_lpf2"
    assert ports == subckt.group(1).split()
