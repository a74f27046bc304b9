# ==============================================================================
# test_extraction.py    selft=0 on the extracted npn13G2
# ==============================================================================

import pytest

from indigo_vref.extraction import ExtractionError, without_self_heating

NETLIST = """* vref_core, extracted by Magic
.subckt vref_core A B TA TB VSS
X0 net_1 net_2 VSS rppd l=28.29u w=1u b=0
X85 e e VSS VSS npn13g2 nx=1
X86 A A VSS VSS npn13g2 nx=1
Cw0 A B 5.75e-15
.ends
"""


def test_every_npn_gets_selft_off():
    text, count = without_self_heating(NETLIST)
    assert count == 2
    assert "X85 e e VSS VSS npn13g2 nx=1 selft=0" in text
    assert "X86 A A VSS VSS npn13g2 nx=1 selft=0" in text


def test_other_lines_unchanged():
    text, _ = without_self_heating(NETLIST)
    assert "X0 net_1 net_2 VSS rppd l=28.29u w=1u b=0\n" in text
    assert "Cw0 A B 5.75e-15\n" in text
    assert text.count("selft") == 2


def test_netlist_without_npn_fails():
    with pytest.raises(ExtractionError):
        without_self_heating(NETLIST.replace("npn13g2", "resistor"))


def test_selft_already_set_fails():
    with pytest.raises(ExtractionError):
        without_self_heating(NETLIST.replace("X85 e e VSS VSS npn13g2 nx=1",
                                             "X85 e e VSS VSS npn13g2 nx=1 selft=1"))
