import sys

import pytest

from tests.helpers import CASES, ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import kit  # noqa: E402
import netlist  # noqa: E402

FOLDER = CASES / "netlist"


def test_wire_capacitance_sums_every_capacitor_on_the_net():
    total = netlist.net_capacitance(FOLDER / "extracted_core.spice", ["b1", "xs1_b1"])
    assert total == pytest.approx(7.25e-15)


def test_wire_capacitance_reads_the_c_form():
    assert netlist.net_capacitance(FOLDER / "extracted_core.spice", ["e1"]) == pytest.approx(6e-15)


def test_wire_capacitance_fails_on_a_garbled_value():
    with pytest.raises(kit.KitError, match="cannot read the capacitor"):
        netlist.net_capacitance(FOLDER / "garbled.spice", ["b1"])


def test_wire_capacitance_fails_on_a_net_with_no_capacitor():
    with pytest.raises(kit.KitError, match="no capacitor on o1"):
        netlist.net_capacitance(FOLDER / "extracted_core.spice", ["o1"])


def test_wire_capacitance_fails_on_a_missing_file():
    with pytest.raises(kit.KitError, match="missing"):
        netlist.net_capacitance(FOLDER / "absent.spice", ["b1"])


def test_instances_join_continuations_and_drop_comments():
    found = {item.name: item for item in netlist.instances(FOLDER / "stage.spice")}
    assert found["XQ2"].params == {"Nx": "1"}
    assert found["XQ2"].nodes == ["c", "in", "e", "gnd"]
    assert found["XR1"].value("l") == pytest.approx(3.5e-6)
    assert found["XR1"].subckt == "stage"


def test_instance_must_be_unique():
    with pytest.raises(kit.KitError, match="0 instances named XQ3"):
        netlist.instance(FOLDER / "stage.spice", "XQ3")
