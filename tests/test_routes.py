import sys

import pytest

from tests.helpers import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import kit  # noqa: E402
import routes  # noqa: E402

CORE = """* extracted
.subckt urbix_core rfin rfout vcc vss
X0 xs1_cb1 vss cap_cmim w=56.6u l=56.6u
X1 xs1_cb1 vss cap_cmim w=56.6u l=56.6u
X2 vcc vss cap_cmim w=56.6u l=56.6u
X3 rfin xs1_in1 cap_cmim w=26u l=26u
X4 xs2_cb2 vss cap_cmim w=56.6u l=56.6u
Cw0 xs1_cb1 vss 1e-15
.ends urbix_core
"""


def test_bar_inductance_known_value():
    # 1 mm of a 10 um strip: 0.2 nH/mm (ln(2 mm / 10 um) + 0.5) = 1.160 nH
    assert routes.bar_inductance(10, 0, 1000) == pytest.approx(1.160e-9, rel=0.002)
    # twice as long is more than twice the inductance, because the log grows too
    assert 2 < routes.bar_inductance(3, 2, 40) / routes.bar_inductance(3, 2, 20) < 3


def test_every_top_plate_gets_its_inductor():
    text, count = routes.with_routes(CORE, {"xs1_cb1": 8e-12, "xs2_cb2": 9e-12, "vcc": 7e-12})
    assert count == 4
    lines = text.splitlines()
    assert "X0 route1 vss cap_cmim w=56.6u l=56.6u" in lines
    assert "Lroute1 xs1_cb1 route1 8e-12" in lines
    assert "Lroute3 vcc route3 7e-12" in lines
    assert "Lroute4 xs2_cb2 route4 9e-12" in lines
    # Cin is in the signal path, not to vss, and the wiring capacitance stays on the net
    assert "X3 rfin xs1_in1 cap_cmim w=26u l=26u" in lines
    assert "Cw0 xs1_cb1 vss 1e-15" in lines
    assert lines.index("Lroute4 xs2_cb2 route4 9e-12") < lines.index(".ends urbix_core")


def test_a_net_with_no_capacitor_fails():
    with pytest.raises(kit.KitError, match="xs3_cb3"):
        routes.with_routes(CORE, {"xs1_cb1": 8e-12, "xs3_cb3": 8e-12})
