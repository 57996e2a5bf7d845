import sys

import pytest

from tests.helpers import CASES, ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import kit  # noqa: E402
import netlist  # noqa: E402

FOLDER = CASES / "netlist"


ALIASES = {"b1": ["b1", "xs1_b1"], "e1": ["e1"], "c1": ["xs1_c1"]}


def test_wiring_splits_ground_and_coupling():
    grounded, coupled = netlist.wiring(FOLDER / "extracted_core.spice", ALIASES)
    assert grounded["b1"] == pytest.approx(7.0e-15)
    assert grounded["e1"] == pytest.approx(6e-15)
    assert grounded["c1"] == pytest.approx(3e-15)
    assert coupled == {("b1", "c1"): pytest.approx(0.25e-15)}


def test_wiring_fails_on_a_garbled_value():
    with pytest.raises(kit.KitError, match="cannot read the capacitor"):
        netlist.wiring(FOLDER / "garbled.spice", ALIASES)


def test_wiring_fails_on_a_node_with_no_capacitor():
    with pytest.raises(kit.KitError, match="no capacitor on o1"):
        netlist.wiring(FOLDER / "extracted_core.spice", {**ALIASES, "o1": ["o1"]})


def test_wiring_fails_on_a_missing_file():
    with pytest.raises(kit.KitError, match="missing"):
        netlist.wiring(FOLDER / "absent.spice", ALIASES)


def test_instances_join_continuations_and_drop_comments():
    found = {item.name: item for item in netlist.instances(FOLDER / "stage.spice")}
    assert found["XQ2"].params == {"Nx": "1"}
    assert found["XQ2"].nodes == ["c", "in", "e", "gnd"]
    assert found["XR1"].value("l") == pytest.approx(3.5e-6)
    assert found["XR1"].subckt == "stage"


def test_instance_must_be_unique():
    with pytest.raises(kit.KitError, match="0 instances named XQ3"):
        netlist.instance(FOLDER / "stage.spice", "XQ3")
