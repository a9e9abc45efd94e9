import pytest

from motlane import loops_netlist

BIAS = """.subckt bias_network vbias vcc gnd b0 b1 b2 b3 b4 en rep_c rep_b feed sense cmp_bias iref iref_side
xref vbias gnd pg pg ng cmp_bias reference
xbias vbias vcc gnd pg ng rep_c rep_b feed rep sense copy bias
.ends bias_network
"""

CORE = """.subckt motlane_core rf_in rf_out vcc vbias gnd iref en_in c0 c1 c2 c3 c4 cmp side_in
xcore col base rep_c rep_b gnd hbt_core
xbias vbias vcc gnd b0 b1 b2 b3 b4 en rep_c rep_b feed sense cmp_bias iref
+ iref_side bias_network
.ends motlane_core
"""


def test_committed_copy_is_current():
    assert loops_netlist.OUTPUT.read_text() == loops_netlist.generate()


def test_reference_diode_opened():
    lines = loops_netlist.open_bias(BIAS)
    assert lines[0].endswith("iref_side pd pg")
    assert lines[1] == "xref vbias gnd pd pg ng cmp_bias reference"
    assert lines[-1] == ".ends bias_network_open"


def test_replica_opened_on_both_sides():
    lines = loops_netlist.open_core(CORE)
    assert lines[1] == "xcore col base rep_c rep_bx gnd hbt_core"
    assert "rep_by feed" in lines[2] and lines[2].endswith("pd pg bias_network_open")


def test_unexpected_diode_fails():
    with pytest.raises(loops_netlist.NetlistError):
        loops_netlist.open_bias(BIAS.replace("gnd pg pg ng", "gnd pd pg ng"))


def test_missing_instance_fails():
    with pytest.raises(loops_netlist.NetlistError):
        loops_netlist.open_core(CORE.replace("xcore", "xarray"))


def test_missing_subcircuit_fails():
    with pytest.raises(loops_netlist.NetlistError):
        loops_netlist.open_core(BIAS)
