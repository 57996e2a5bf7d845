import sys

import pytest

from tests.helpers import CASES, ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import kit_rules  # noqa: E402
from kit_rules import RuleError  # noqa: E402

CASE = CASES / "kit_rules"


def text(name):
    return (CASE / name).read_text()


def broken(tmp_path, name, old, new):
    """A copy of a case with one piece of text replaced."""
    original = text(name)
    assert old in original
    path = tmp_path / name
    path.write_text(original.replace(old, new))
    return path


# marker database

def test_antenna_markers_are_read_with_place_and_ratios():
    report = kit_rules.read_report(CASE / "antenna_violation.lyrdb", "antenna")
    assert report.violated() == ["Ant.b_Metal4", "Ant.b_TopMetal1"]
    assert [marker.place for marker in report.markers] == [
        pytest.approx((343.405, 115.25)), pytest.approx((343.405, 123.5)), pytest.approx((343.405, 115.25))]
    first = report.markers[0]
    assert first.values["sum_m1_m4"] == pytest.approx(589.915384615)
    assert first.values["tm1_ratio"] == pytest.approx(3986.16615385)
    assert first.values["has_diode"] == 0


@pytest.mark.parametrize("name, words", [
    ("empty.lyrdb", "empty"),
    ("garbled.lyrdb", "garbled"),
    ("no_such.lyrdb", "missing"),
])
def test_broken_report_fails(name, words):
    with pytest.raises(RuleError, match=words):
        kit_rules.read_report(CASE / name, "antenna")


def test_report_of_another_deck_or_cell_fails(tmp_path):
    with pytest.raises(RuleError, match="not by antenna.drc"):
        kit_rules.read_report(CASE / "density.lyrdb", "antenna")
    with pytest.raises(RuleError, match="top cell"):
        kit_rules.read_report(CASE / "antenna_clean.lyrdb", "antenna", cell="urbix_ref")


def test_marker_of_unknown_category_or_without_place_fails(tmp_path):
    path = broken(tmp_path, "antenna_violation.lyrdb", "<category>'Ant.b_TopMetal1'</category>",
                  "<category>'Ant.z'</category>")
    with pytest.raises(RuleError, match="not in the report's categories"):
        kit_rules.read_report(path, "antenna")
    path = broken(tmp_path, "antenna_violation.lyrdb", "polygon: (343.34,123;", "pollygon: (343.34,123;")
    with pytest.raises(RuleError, match="no place for Ant.b_Metal4"):
        kit_rules.read_report(path, "antenna")


# antenna

def test_antenna_violations_with_cumulative_ratio_and_limit():
    report = kit_rules.read_report(CASE / "antenna_violation.lyrdb", "antenna")
    findings = kit_rules.antenna_findings(report, text("antenna.log"))
    assert [(rule, ratio, limit) for rule, _, ratio, limit in findings] == [
        ("Ant.b_Metal4", pytest.approx(589.915384615), 200.0),
        ("Ant.b_Metal4", pytest.approx(586.096153846), 200.0),
        ("Ant.b_TopMetal1", pytest.approx(4587.0, abs=0.1), 200.0),
    ]
    lines = kit_rules.antenna_lines(findings)
    assert lines[0].startswith("Ant.b_Metal4") and "(343.40, 115.25)" in lines[0] and "589.9" in lines[0]
    assert lines[-1].startswith("ANTENNA FAIL: 3 violations of Ant.b_Metal4, Ant.b_TopMetal1")
    assert "worst Ant.b_TopMetal1 ratio 4587.0" in lines[-1]


def test_clean_antenna_report_passes():
    report = kit_rules.read_report(CASE / "antenna_clean.lyrdb", "antenna")
    findings = kit_rules.antenna_findings(report, text("antenna.log"))
    assert findings == []
    assert kit_rules.antenna_lines(findings)[-1].startswith("ANTENNA PASS")


def test_unfinished_antenna_run_fails():
    unfinished = kit_rules.read_report(CASE / "antenna_unfinished.lyrdb", "antenna")
    with pytest.raises(RuleError, match="unfinished antenna run, no category Ant.g, Ant.h, Ant.i"):
        kit_rules.antenna_findings(unfinished, text("antenna.log"))
    clean = kit_rules.read_report(CASE / "antenna_clean.lyrdb", "antenna")
    with pytest.raises(RuleError, match="last rule"):
        kit_rules.antenna_findings(clean, text("antenna_unfinished.log"))
    with pytest.raises(RuleError, match="one thread"):
        kit_rules.antenna_findings(clean, text("antenna.log").replace("use 1 thread", "use 8 thread"))


def test_antenna_marker_without_its_ratio_fails(tmp_path):
    path = broken(tmp_path, "antenna_violation.lyrdb", "[#sum_m1_m4]", "[#sum_m1_m4x]")
    report = kit_rules.read_report(path, "antenna")
    with pytest.raises(RuleError, match="no sum_m1_m4"):
        kit_rules.antenna_findings(report, text("antenna.log"))


def test_cumulative_ratio_names():
    assert kit_rules.cumulative_ratio("Ant.b_Metal1") == "m1_ratio"
    assert kit_rules.cumulative_ratio("Ant.b_Metal4") == "sum_m1_m4"
    assert kit_rules.cumulative_ratio("Ant.e_TopMetal1") == "sum_m1_tm1"
    assert kit_rules.cumulative_ratio("Ant.d_Via1") == "sum_v1"
    assert kit_rules.cumulative_ratio("Ant.f_TopVia2") == "sum_v1_tv2"
    assert kit_rules.cumulative_ratio("Ant.a") is None
    assert kit_rules.cumulative_ratio("Ant.b_Via1") is None


def test_worst_is_furthest_over_its_limit_in_either_order():
    small = ("Ant.b_Metal4", (1.0, 2.0), 589.9, 200.0)
    large = ("Ant.d_Via1", (3.0, 4.0), 30.0, 20.0)
    big = ("Ant.b_TopMetal1", (5.0, 6.0), 4587.0, 200.0)
    unrated = ("Ant.g", (7.0, 8.0), None, 0.16)
    assert kit_rules.worst([small, big, unrated]) == big
    assert kit_rules.worst([unrated, big, small]) == big
    # 30 of 20 is less over its limit than 589.9 of 200
    assert kit_rules.worst([small, large]) == small
    assert kit_rules.worst([large, small]) == small
    assert kit_rules.worst([unrated]) is None


# run_drc.py's own verdict

def test_driver_verdict_must_agree_with_the_report():
    report = kit_rules.read_report(CASE / "antenna_violation.lyrdb", "antenna")
    clean = kit_rules.read_report(CASE / "antenna_clean.lyrdb", "antenna")
    listed = "x | ERROR   | Violated rules are : {'Ant.b_TopMetal1', 'Ant.b_Metal4'}\n"
    kit_rules.check_driver(1, listed, report)
    kit_rules.check_driver(0, "x | INFO | Passed\n", clean)
    with pytest.raises(RuleError, match="names"):
        kit_rules.check_driver(1, "Violated rules are : {'Ant.b_Metal4'}\n", report)
    with pytest.raises(RuleError, match="without naming"):
        kit_rules.check_driver(1, "Traceback (most recent call last):\n", clean)
    with pytest.raises(RuleError, match="passed, but"):
        kit_rules.check_driver(0, "", report)
    with pytest.raises(RuleError, match="exit code 2"):
        kit_rules.check_driver(2, listed, report)
    with pytest.raises(RuleError, match="not understood"):
        kit_rules.check_driver(1, "Violated rules are : {'Ant.b_Metal4'\n", report)


# density

@pytest.fixture(scope="module")
def kinds():
    return kit_rules.deck_rule_kinds((kit_rules.drc_dir() / "rule_decks" / "density.drc").read_text())


def test_rule_kinds_come_from_the_kit_deck(kinds):
    for rule in ["M5.k", "M1.k", "TM1.d", "TM2.d", "AFil.g1", "AFil.g3", "LBE.i", "M3Fil.k"]:
        assert kit_rules.rule_kind(rule, kinds) == "maximum", rule
    for rule in ["AFil.g", "AFil.g2", "GFil.g", "M1.j", "M4.j", "TM1.c", "TM2.c", "M2Fil.h"]:
        assert kit_rules.rule_kind(rule, kinds) == "minimum", rule
    for rule in ["Slt.i_M1", "DEN.BND.1", "M5.kk"]:
        assert kit_rules.rule_kind(rule, kinds) == "other", rule


def test_density_figures_from_the_log():
    total, boundary, layers = kit_rules.density_figures(text("density.log"))
    assert total == 113413.30
    assert boundary == "prBoundary"
    assert layers["Metal5"] == {"area": 102413.92, "density": 90.30, "min": 35.0, "max": 60.0}
    assert layers["TopMetal1"] == {"area": 93884.45, "density": 82.78, "min": 25.0, "max": 70.0}
    assert layers["GatPoly"]["max"] is None and layers["LBE"]["min"] is None
    assert set(layers) == set(kit_rules.DENSITY_LAYERS)


@pytest.mark.parametrize("old, new, words", [
    ("KLayout DRC run for density table completed", "KLayout DRC run for density", "completion line"),
    ("LBE        Area      =  0.00 µm²", "", "LBE: no area"),
    ("Metal5     Density % = 90.30%", "Metal5     Density % = 9O.30%", "not a number"),
    ("Metal5     Density % = 90.30%", "Metal5     Density % = 45.15%", "does not match"),
    ("Metal5     Density % = 90.30%", "Metal5     Density % = nan%", "not finite"),
    ("Metal5     Density % = 90.30%", "Metal5     Density = 90.30%", "Metal5: no area or density"),
    ("[Min = 25.00%,  Max = 70.00%]", "[Min = 25.00%,  Mx = 70.00%]", "limit not understood"),
    ("worker thread(s): 1.", "worker thread(s): 8.", "one thread"),
    ("Using prBoundary", "Taking prBoundary", "chip area"),
    ("Total Area     = 113413.30", "Total Area     = 56706.65", "does not match"),
])
def test_broken_density_log_fails(old, new, words):
    log = text("density.log")
    assert old in log
    with pytest.raises(RuleError, match=words):
        kit_rules.density_figures(log.replace(old, new))


def test_density_violations_of_the_drawn_core(kinds):
    total, _, layers = kit_rules.density_figures(text("density.log"))
    report = kit_rules.read_report(CASE / "density.lyrdb", "density")
    violations = {violation.rule: violation for violation in
                  kit_rules.density_violations(report, kinds, total, layers)}
    assert sorted(rule for rule, violation in violations.items() if violation.kind == "maximum") == ["M5.k", "TM1.d"]
    assert sorted(rule for rule, violation in violations.items() if violation.kind == "minimum") == [
        "AFil.g", "GFil.g", "M1.j", "M2.j", "M3.j", "M4.j", "TM2.c"]
    assert violations["M5.k"].ratio == pytest.approx(90.302, abs=1e-3)
    assert violations["M5.k"].limit == 60.0
    assert violations["TM1.d"].ratio == pytest.approx(82.781, abs=1e-3)
    result = kit_rules.density_result(list(violations.values()))
    assert result.startswith("DENSITY FAIL: M5.k, TM1.d (AFil.g")


def test_mended_core_passes_with_minima_left_to_fill(kinds):
    total, _, layers = kit_rules.density_figures(text("density_mended.log"))
    report = kit_rules.read_report(CASE / "density_mended.lyrdb", "density")
    violations = kit_rules.density_violations(report, kinds, total, layers)
    assert {violation.kind for violation in violations} == {"minimum"}
    assert kit_rules.density_result(violations).startswith("DENSITY PASS: no maximum violated (AFil.g, GFil.g")


def test_report_and_log_that_disagree_fail(kinds):
    total, _, layers = kit_rules.density_figures(text("density_mended.log"))
    report = kit_rules.read_report(CASE / "density.lyrdb", "density")
    with pytest.raises(RuleError, match="no layer's density"):
        kit_rules.density_violations(report, kinds, total, layers)
    total, _, layers = kit_rules.density_figures(text("density.log"))
    report = kit_rules.read_report(CASE / "density_mended.lyrdb", "density")
    with pytest.raises(RuleError, match="2 global maximum limits crossed, the report marks 0"):
        kit_rules.density_violations(report, kinds, total, layers)


def test_density_marker_with_wrong_side_or_no_figure_fails(tmp_path, kinds):
    total, _, layers = kit_rules.density_figures(text("density.log"))
    path = broken(tmp_path, "density.lyrdb", "limit_percent     : 60.000 (max)", "limit_percent     : 60.000 (min)")
    with pytest.raises(RuleError, match="density.drc says maximum"):
        kit_rules.density_violations(kit_rules.read_report(path, "density"), kinds, total, layers)
    path = broken(tmp_path, "density.lyrdb", "ratio_percent     : 90.302", "ratio_pct         : 90.302")
    with pytest.raises(RuleError, match="no ratio or limit"):
        kit_rules.density_violations(kit_rules.read_report(path, "density"), kinds, total, layers)


def test_slit_marker_fails_the_target():
    violations = [kit_rules.Violation("Slt.i_M5", "other", None, None, "marker"),
                  kit_rules.Violation("M1.j", "minimum", 1.51, 35.0, "Global Density Violation")]
    assert kit_rules.density_result(violations) == "DENSITY FAIL: Slt.i_M5 (M1.j left to the chip's fill)"


def test_instances_under_the_mim_limit():
    assert kit_rules.instances_under(91498.45, 174800.0) == 1
    assert kit_rules.instances_under(40000.0, 174800.0) == 4
    assert kit_rules.instances_under(174800.0, 174800.0) == 1
    with pytest.raises(RuleError):
        kit_rules.instances_under(0.0, 174800.0)


def test_mim_limit_and_layer_come_from_the_kit():
    assert kit_rules.rule_value(kit_rules.drc_dir(), "Mim_gR") == 174800.0
    assert kit_rules.kit_layer(kit_rules.drc_dir(), "mim_drw") == (36, 0)


def test_density_record(kinds):
    total, boundary, layers = kit_rules.density_figures(text("density.log"))
    report = kit_rules.read_report(CASE / "density.lyrdb", "density")
    violations = kit_rules.density_violations(report, kinds, total, layers)
    doc = kit_rules.density_doc(total, boundary, layers, violations, 91498.45, 174800.0, "python3 run_drc.py",
                                "the drawn core")
    assert "Generated by scripts/kit_rules.py (`make density`)" in doc
    assert "| Metal5 | 102,413.92 | 90.30 | 35.00 | 60.00 |" in doc
    assert "| M5.k | maximum | 90.30 | 60.00 | fails |" in doc
    assert "| TM2.c | minimum | 5.92 | 25.00 | left to the chip's fill |" in doc
    assert "91,498 um2 of MIM, 52.3% of the 174,800 um2" in doc
    assert "1 instance of the core fits" in doc


# space beside wide lines

METAL1, METAL2, TOPMETAL2, IND = (8, 0), (10, 0), (134, 0), (27, 0)


def drawn(tmp_path, boxes, cell=kit_rules.CELL):
    """A GDS of one cell holding the given (layer, (x1, y1, x2, y2)) boxes in um."""
    import klayout.db

    layout = klayout.db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(klayout.db.DBox(*box))
    path = tmp_path / "drawn.gds"
    layout.write(str(path))
    return path


def crowding(tmp_path, boxes):
    return kit_rules.wide_space_findings(drawn(tmp_path, boxes), kit_rules.drc_dir())


def bars(lower, upper, gap, x1=0.0, x2=8.95, layer=METAL1):
    """Two horizontal bars, lower and upper um tall, gap um apart."""
    return [(layer, (x1, 0.0, x2, lower)), (layer, (x1, lower + gap, x2, lower + gap + upper))]


def test_wide_space_values_and_layers_come_from_the_kit():
    drc = kit_rules.drc_dir()
    assert [kit_rules.rule_value(drc, key) for key in ("M1_e", "M1_e_w", "M1_e_cr")] == [0.22, 0.3, 1.0]
    assert [kit_rules.rule_value(drc, key) for key in ("Mn_e", "Mn_e_w", "Mn_e_cr")] == [0.24, 0.39, 1.0]
    assert kit_rules.kit_layer(drc, "metal1_drw") == METAL1
    assert kit_rules.kit_layer(drc, "topmetal2_drw") == TOPMETAL2
    with pytest.raises(RuleError, match="nokit_drw is not in layers_def.drc"):
        kit_rules.kit_layer(drc, "nokit_drw")
    with pytest.raises(RuleError, match="no Nokit_e"):
        kit_rules.rule_value(drc, "Nokit_e")


def test_two_wide_bars_too_close_break_m1e(tmp_path):
    # the drawn core's Qref collector bar (0.79 um) under the input cells' collector bar (0.8 um)
    findings = crowding(tmp_path, bars(0.79, 0.8, 0.2))
    assert [(finding.rule, finding.limit) for finding in findings] == [("M1.e", 0.22)]
    assert findings[0].space == pytest.approx(0.2)
    assert findings[0].beside == pytest.approx(8.95)
    assert findings[0].place[1] == pytest.approx(0.89)
    assert crowding(tmp_path, bars(0.79, 0.8, 0.22)) == []


@pytest.mark.parametrize("lower, upper", [(0.28, 0.8), (0.8, 0.28)])
def test_one_wide_bar_is_enough_in_either_order(tmp_path, lower, upper):
    assert [finding.rule for finding in crowding(tmp_path, bars(lower, upper, 0.2))] == ["M1.e"]


def test_narrow_bars_short_runs_and_short_wide_stretches_pass(tmp_path):
    assert crowding(tmp_path, bars(0.28, 0.28, 0.2)) == []
    assert crowding(tmp_path, bars(0.79, 0.8, 0.2, x2=0.9)) == []
    # a narrow bar widened for 0.8 um only, beside a narrow bar
    tab = [(METAL1, (0.0, 0.0, 8.95, 0.28)), (METAL1, (4.0, 0.0, 4.8, 0.8)), (METAL1, (0.0, 1.0, 8.95, 1.28))]
    assert crowding(tmp_path, tab) == []


def test_notch_between_two_wide_arms_of_one_line(tmp_path):
    arms = bars(0.8, 0.8, 0.2, x1=0.0, x2=5.0) + [(METAL1, (5.0, 0.0, 6.0, 1.8))]
    findings = crowding(tmp_path, arms)
    assert [finding.rule for finding in findings] == ["M1.e"]
    assert findings[0].beside == pytest.approx(5.0)


def test_upper_metals_take_their_own_rule(tmp_path):
    # Mn.e: 0.24 um beside a line wider than 0.39 um; the same bars pass M1.e's 0.22 um
    assert [finding.rule for finding in crowding(tmp_path, bars(0.4, 0.4, 0.23, layer=METAL2))] == ["M2.e"]
    assert crowding(tmp_path, bars(0.4, 0.4, 0.23)) == []
    assert crowding(tmp_path, bars(0.4, 0.4, 0.24, layer=METAL2)) == []


def test_topmetal2_width_is_taken_outside_inductors(tmp_path):
    wide = bars(6.0, 6.0, 4.0, x2=60.0, layer=TOPMETAL2)
    assert [finding.rule for finding in crowding(tmp_path, wide)] == ["TM2.bR"]
    assert crowding(tmp_path, wide + [(IND, (-1.0, -1.0, 61.0, 17.0))]) == []


def test_missing_layout_or_cell_fails(tmp_path):
    with pytest.raises(RuleError, match="layout missing"):
        kit_rules.wide_space_findings(tmp_path / "none.gds", kit_rules.drc_dir())
    path = drawn(tmp_path, bars(0.79, 0.8, 0.2), cell="nokit_cell")
    with pytest.raises(RuleError, match="no cell urbix_core"):
        kit_rules.wide_space_findings(path, kit_rules.drc_dir())


def test_spacing_lines():
    finding = kit_rules.Crowding("M1.e", (120.55, 11.5), 0.2, 8.95, 0.22)
    lines = kit_rules.spacing_lines([finding, kit_rules.Crowding("M1.e", (279.05, 11.5), 0.2, 8.95, 0.22)])
    assert lines[0] == "M1.e    at (120.55, 11.50)  space 0.200 um beside a wide line for 8.95 um, limit 0.22 um"
    assert lines[-1] == "SPACING FAIL: 2 violations of M1.e on urbix_core"
    assert kit_rules.spacing_lines([])[-1].startswith("SPACING PASS: none of M1.e, M1.f, M2.e")
