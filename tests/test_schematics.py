import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

PORTS = {
    "cgm_bias": "vdd vss pd pdb vbn vbp rdy rdyb vdd_timer",
    "gm_cell": "vdd vss inp inn outp outn cmc vbp vbn",
    "cmfb_amp": "vdd vss senp senn vref cmc vbn vbp pd pdb",
    "sf_buffer": "vdd vss inp inn outp outn pd vref rdy pdb",
    "wake_hold": "vdd vss pd rdy vbn vref vcopy vnode2 cmc1 cmc2",
}


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_symbol_pins_are_in_port_order(cell):
    with open(os.path.join(ROOT, "xschem", f"{cell}.sym")) as handle:
        pins = re.findall(r"^B 5 .*\{name=(\w+) dir=", handle.read(), re.M)
    assert " ".join(pins) == PORTS[cell]


def test_no_multiplier_on_own_subcircuits():
    own = set(PORTS) | {"gmc_lpf2_core", "gmc_lpf2"}
    with open(os.path.join(ROOT, "spice", "gmc_lpf2.spice")) as handle:
        instances = [line.split() for line in handle if line[:1].lower() == "x"]
    mine = [fields for fields in instances if fields[-1] in own]
    assert len(mine) == 10
    for fields in mine:
        assert not any(field.lower().startswith("m=") for field in fields), " ".join(fields)
