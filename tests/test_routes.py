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


def test_strap_fed_in_the_middle_counts_less_than_one_fed_at_an_end():
    end = routes.strap_inductance("TopMetal2", 5.0, 100.0, "end", (0.1, 5.0))
    middle = routes.strap_inductance("TopMetal2", 5.0, 100.0, "middle", (0.1, 5.0))
    assert end == pytest.approx(routes.bar_inductance(5.0, 3.0, 100.0) / 3, rel=0.01)
    assert middle < end / 3


def test_an_unknown_feed_fails():
    with pytest.raises(kit.KitError, match="sideways"):
        routes.strap_inductance("TopMetal2", 5.0, 100.0, "sideways", (1.0, 5.0))


def test_base_strap_moves_only_the_bases():
    core = """.subckt urbix_core o1 b2 e2 vss
X0 o1 b2 cap_cmim l=11.5u w=11.5u
X1 xs2_c2 b2 e2 vss npn13g2 nx=1
X2 xs2_c2 b2 e2 vss npn13g2 nx=1
Cw0 b2 vss 1e-15
.ends urbix_core
"""
    text, count = routes.with_base_strap(core, "b2", 25e-12)
    lines = text.splitlines()
    assert count == 2
    assert "X1 xs2_c2 b2_strap e2 vss npn13g2 nx=1" in lines
    assert "X0 o1 b2 cap_cmim l=11.5u w=11.5u" in lines
    assert "Cw0 b2 vss 1e-15" in lines
    assert lines.index("Lstrap_b2 b2 b2_strap 2.5e-11") < lines.index(".ends urbix_core")


def test_base_strap_on_a_net_with_no_base_fails():
    with pytest.raises(kit.KitError, match="b9"):
        routes.with_base_strap(".subckt urbix_core b9\n.ends urbix_core\n", "b9", 1e-12)


def test_lumped_inductors_are_read_from_the_top_level():
    found = routes.lumped_inductors()
    assert {"lb", "le", "ld1", "ld2", "le2"} <= set(found)
    assert all(1e-12 < value < 2e-9 for value in found.values())
