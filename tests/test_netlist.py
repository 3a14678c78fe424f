import pytest

from gable_bias import netlist

CELL = "cells/sbcs.spice"


@pytest.mark.parametrize("old, new", [("XMN4_1_8 N4 Y6 MN4_1 VSS", "XMN4_1_8 N4 Y5 MN4_1 VSS"),
                                      ("XMN4_1_8 N4 Y6 MN4_1 VSS", "XMN4_1_8 N4 Y6 MN4_1 VDD"),
                                      ("XM7_1_1 N7 Y6 M7_1 VSS", "XM7_1_1 N7 VBN M7_1 VSS")],
                         ids=["gate-of-the-last-unit", "bulk-of-the-last-unit", "gate-of-the-first-level"])
def test_netlist_group_off_its_shared_gate_or_bulk_refused(tmp_path, old, new):
    text = open(CELL).read()
    assert text.count(old) == 1
    (tmp_path / "rewired.spice").write_text(text.replace(old, new))
    with pytest.raises(netlist.NetlistError, match="do not share one gate and bulk"):
        netlist.read(tmp_path / "rewired.spice")


def test_committed_netlist_reads_back_with_its_nets():
    groups = netlist.read(CELL)
    assert (groups["MN4"].g, groups["MN4"].b, groups["MN4"].units, groups["MN4"].levels) == ("Y6", "VSS", 8, 3)
    assert (groups["M1"].d, groups["M1"].g, groups["M1"].s, groups["M1"].b) == ("VX", "VG", "NWS", "NWS")
