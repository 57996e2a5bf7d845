#!/usr/bin/env python3
"""The kit's antenna and density rules, and its rules on the space beside wide lines, on the drawn core
(make antenna, make density, make spacing)."""

import argparse
import ast
import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

import kit

CELL = "urbix_core"
GDS = kit.ROOT / "build" / "gds" / f"{CELL}.gds"
BUILD = kit.ROOT / "build" / "kit_rules"
DOC = kit.ROOT / "doc" / "density.md"
TIMEOUT_S = 600

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
METAL_KEYS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
VIA_KEYS = ["v1", "v2", "v3", "v4", "tv1", "tv2"]

# every category a finished antenna run writes, in the deck's order (Ant.i is its last)
ANTENNA_RULES = (["Ant.a", "Ant.c"]
                 + [f"Ant.{letter}_{metal}" for metal in METALS for letter in "be"]
                 + [f"Ant.{letter}_{via}" for via in VIAS for letter in "df"]
                 + ["Ant.g", "Ant.h", "Ant.i"])

DENSITY_LAYERS = ["Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2",
                  "LBE"]

# the deck prints areas and densities to two decimals
ROUNDING = 0.006


class RuleError(kit.KitError):
    pass


def drc_dir():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set")
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
    if not (path / "run_drc.py").is_file():
        raise RuleError(f"the kit's KLayout DRC (run_drc.py) not found under {path}")
    return path


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise RuleError(f"{what}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise RuleError(f"{what}: not finite: {text!r}")
    return value


# marker database

@dataclass
class Marker:
    rule: str
    place: tuple
    values: dict = field(default_factory=dict)
    details: dict = field(default_factory=dict)


@dataclass
class Report:
    path: Path
    categories: dict
    markers: list

    def violated(self):
        return sorted({marker.rule for marker in self.markers})


GEOMETRY = re.compile(r"^(polygon|box|edge|edge-pair|path|point): (.*)$")
TEXT_VALUE = re.compile(r"^text: '(.*)'$")
FLOAT_VALUE = re.compile(r"^\[#(\w+)\] float: (\S+)$")
DETAIL = re.compile(r"^(\w+)\s*: (.*)$")
COORDINATE = re.compile(r"-?\d+(?:\.\d*)?(?:e[-+]?\d+)?")


def place_of(geometry, what):
    numbers = [number(text, what) for text in COORDINATE.findall(geometry)]
    if len(numbers) < 2 or len(numbers) % 2:
        raise RuleError(f"{what}: no coordinates in {geometry!r}")
    xs, ys = numbers[0::2], numbers[1::2]
    return ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)


def read_report(path, deck, cell=CELL):
    """Categories and markers of one KLayout marker database (.lyrdb) written by a kit deck."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: report missing")
    if not path.read_text(errors="replace").strip():
        raise RuleError(f"{path}: report empty")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise RuleError(f"{path}: report garbled ({error})") from None
    if root.tag != "report-database":
        raise RuleError(f"{path}: not a KLayout report database")
    generator = root.findtext("generator") or ""
    if f"{deck}.drc" not in generator:
        raise RuleError(f"{path}: written by {generator!r}, not by {deck}.drc")
    if (root.findtext("top-cell") or "").strip() != cell:
        raise RuleError(f"{path}: top cell is {root.findtext('top-cell')!r}, not {cell}")
    if root.find("categories") is None or root.find("items") is None:
        raise RuleError(f"{path}: no categories or items section")

    categories = {}
    for category in root.find("categories").iter("category"):
        name = (category.findtext("name") or "").strip()
        if not name:
            raise RuleError(f"{path}: a category without a name")
        categories[name] = (category.findtext("description") or "").strip()

    markers = []
    for index, item in enumerate(root.find("items").findall("item")):
        what = f"{path}: item {index + 1}"
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in categories:
            raise RuleError(f"{what}: category {rule!r} is not in the report's categories")
        place, values, details = None, {}, {}
        for value in item.iter("value"):
            text = (value.text or "").strip()
            quoted = TEXT_VALUE.match(text)
            if quoted:
                text = quoted.group(1).strip()
            geometry = GEOMETRY.match(text)
            float_value = FLOAT_VALUE.match(text)
            detail = DETAIL.match(text)
            if geometry and place is None:
                place = place_of(geometry.group(2), what)
            elif float_value:
                values[float_value.group(1)] = number(float_value.group(2), f"{what}: {float_value.group(1)}")
            elif detail:
                details[detail.group(1)] = detail.group(2).strip()
            elif text.endswith("Violation"):
                details["kind"] = text
            elif not geometry:
                raise RuleError(f"{what}: value not understood: {text!r}")
        if place is None:
            raise RuleError(f"{what}: no place for {rule}")
        markers.append(Marker(rule, place, values, details))
    return Report(path, categories, markers)


# kit runs

def driver_rules(output):
    """The rules that run_drc.py names as violated, or None when it printed none."""
    found = None
    for line in output.splitlines():
        if "Violated rules are :" in line:
            text = line.split("Violated rules are :", 1)[1].strip()
            try:
                rules = ast.literal_eval(text)
            except (ValueError, SyntaxError):
                raise RuleError(f"run_drc.py's list of violated rules not understood: {text!r}") from None
            if not isinstance(rules, set) or not all(isinstance(rule, str) for rule in rules):
                raise RuleError(f"run_drc.py's list of violated rules not understood: {text!r}")
            found = rules
    return found


def check_driver(returncode, output, report):
    """run_drc.py's own verdict must agree with what we read from its report."""
    listed = driver_rules(output)
    violated = set(report.violated())
    if returncode == 0:
        if violated or listed:
            raise RuleError(f"run_drc.py passed, but {report.path.name} holds {sorted(violated | (listed or set()))}")
    elif returncode == 1:
        if listed is None:
            raise RuleError("run_drc.py failed without naming a violated rule: see its output")
        if listed != violated:
            raise RuleError(f"run_drc.py names {sorted(listed)}, {report.path.name} holds {sorted(violated)}")
    else:
        raise RuleError(f"run_drc.py ended with exit code {returncode}: see its output")


def run_kit(deck, flags, gds=GDS, cell=CELL):
    """One kit deck through run_drc.py on one thread, in a run folder and temporary folder of its own."""
    if not Path(gds).is_file():
        raise RuleError(f"{gds}: layout missing (make layout)")
    if shutil.which("klayout") is None:
        raise RuleError("klayout is not on PATH")
    script = drc_dir() / "run_drc.py"
    folder = BUILD / deck
    shutil.rmtree(folder, ignore_errors=True)
    temporary = folder / "tmp"
    temporary.mkdir(parents=True)

    # the kit's Python libraries write fixed-name files into the temporary folder
    environment = dict(os.environ, TMPDIR=str(temporary), TMP=str(temporary), TEMP=str(temporary))
    argv = [sys.executable, str(script), f"--path={gds}", f"--topcell={cell}", f"--run_dir={folder}", *flags]
    try:
        result = subprocess.run(argv, env=environment, capture_output=True, text=True, timeout=TIMEOUT_S,
                                cwd=kit.ROOT)
    except subprocess.TimeoutExpired:
        raise RuleError(f"{deck} rules timed out after {TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    (folder / "run_drc.out").write_text(output)

    stem = f"{Path(gds).stem}_{cell}_{deck}"
    report = read_report(folder / f"{stem}.lyrdb", deck, cell)
    log_path = folder / f"{stem}.log"
    if not log_path.is_file():
        raise RuleError(f"{log_path}: deck log missing")
    check_driver(result.returncode, output, report)
    command = " ".join([Path(sys.executable).name, "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py",
                        f"--path={Path(gds).relative_to(kit.ROOT)}", f"--topcell={cell}",
                        f"--run_dir={folder.relative_to(kit.ROOT)}", *flags])
    return report, log_path.read_text(errors="replace"), command


# antenna

def cumulative_ratio(rule):
    """The name of the cumulative ratio that an Ant.b/d/e/f rule compares with its limit."""
    letter, _, layer = rule.partition("_")
    if letter in ("Ant.b", "Ant.e") and layer in METALS:
        keys = METAL_KEYS[:METALS.index(layer) + 1]
        return "m1_ratio" if len(keys) == 1 else f"sum_m1_{keys[-1]}"
    if letter in ("Ant.d", "Ant.f") and layer in VIAS:
        keys = VIA_KEYS[:VIAS.index(layer) + 1]
        return "sum_v1" if len(keys) == 1 else f"sum_v1_{keys[-1]}"
    return None


def stated_limit(description, what):
    found = re.search(r"[:=]\s*(\d+(?:\.\d+)?)\.?\s*$", description)
    if not found:
        raise RuleError(f"{what}: no limit in {description!r}")
    return number(found.group(1), what)


def antenna_findings(report, log):
    """(rule, place, ratio or None, limit) for every marker; fails on an unfinished run."""
    missing = [rule for rule in ANTENNA_RULES if rule not in report.categories]
    if missing:
        raise RuleError(f"{report.path}: unfinished antenna run, no category {', '.join(missing[:4])}"
                        + (" and more" if len(missing) > 4 else ""))
    if "Executing rule Ant.i" not in log:
        raise RuleError("the antenna deck's log does not reach its last rule (Ant.i)")
    if not re.search(r"KLayout will use 1 thread\(s\)", log):
        raise RuleError("the antenna deck did not run on one thread")

    findings = []
    for marker in report.markers:
        what = f"{report.path.name}: {marker.rule}"
        limit = stated_limit(report.categories[marker.rule], what)
        name = cumulative_ratio(marker.rule)
        if name is not None and name not in marker.values:
            raise RuleError(f"{what}: marker at {marker.place} has no {name}")
        findings.append((marker.rule, marker.place, marker.values.get(name), limit))
    return findings


def worst(findings):
    """The finding furthest over its limit, among those with a ratio."""
    rated = [finding for finding in findings if finding[2] is not None]
    return max(rated, key=lambda finding: finding[2] / finding[3]) if rated else None


def antenna_lines(findings):
    lines = []
    for rule, (x, y), ratio, limit in findings:
        figure = f"ratio {ratio:.1f}" if ratio is not None else "no ratio in the report"
        lines.append(f"{rule:18s} at ({x:.2f}, {y:.2f})  {figure}, limit {limit:g}")
    if not findings:
        lines.append(f"ANTENNA PASS: none of the kit's {len(ANTENNA_RULES)} antenna rules is violated on {CELL}")
        return lines
    rules = sorted({finding[0] for finding in findings})
    summary = f"ANTENNA FAIL: {len(findings)} violations of {', '.join(rules)}"
    top = worst(findings)
    if top is not None:
        summary += f", worst {top[0]} ratio {top[2]:.1f} against {top[3]:g} at ({top[1][0]:.2f}, {top[1][1]:.2f})"
    lines.append(summary)
    return lines


def antenna():
    report, log, command = run_kit("antenna", ["--antenna_only", "--mp=1", "--density_thr=1"])
    print(command)
    findings = antenna_findings(report, log)
    for line in antenna_lines(findings):
        print(line)
    return 1 if findings else 0


# density

def deck_rule_kinds(deck_text):
    """(pattern, 'maximum' or 'minimum') for every density rule whose description states Max. or Min."""
    kinds = []
    for found in re.finditer(r'"(?:\d+(?:\.\d+)*\.\s+)?([A-Za-z0-9#{}_.]+): (Max|Min)\. ', deck_text):
        parts = re.split(r"#\{\w+\}", found.group(1))
        pattern = re.compile(r"\w+".join(re.escape(part) for part in parts) + "$")
        kinds.append((pattern, "maximum" if found.group(2) == "Max" else "minimum"))
    if not kinds:
        raise RuleError("no Max. or Min. rule found in density.drc")
    return kinds


def rule_kind(rule, kinds):
    """'maximum', 'minimum' (left to the chip's fill) or 'other' (neither, so it fails)."""
    matched = {kind for pattern, kind in kinds if pattern.match(rule)}
    if len(matched) > 1:
        raise RuleError(f"{rule} reads as both a maximum and a minimum in density.drc")
    return matched.pop() if matched else "other"


LOG_TOTAL = re.compile(r"Total Area\s*=\s*(\S+) um\^2")
LOG_AREA = re.compile(r": (\w+)\s+Area\s+=\s*(\S+) µm²")
LOG_DENSITY = re.compile(r": (\w+)\s+Density % =\s*(\S+?)%\s+\[(.*)\]")
LOG_LIMIT = re.compile(r"^(Min|Max) = (\S+?)%$")


def density_figures(log):
    """Total area and each layer's area, density and limits from the deck's log."""
    if "KLayout DRC run for density table completed" not in log:
        raise RuleError("the density deck's log has no completion line")
    if not re.search(r"Configured KLayout worker thread\(s\): 1\.", log):
        raise RuleError("the density deck did not run on one thread")
    boundary = re.search(r"Using prBoundary|Using EdgeSeal\.boundary|Using layout extent", log)
    if not boundary:
        raise RuleError("the density deck's log does not say what it took as the chip area")
    if "Density Report" not in log:
        raise RuleError("the density deck's log has no density report")
    report = log[log.index("Density Report"):]

    totals = LOG_TOTAL.findall(report)
    if len(totals) != 1:
        raise RuleError(f"{len(totals)} total-area lines in the density report")
    total = number(totals[0], "total area")
    if total <= 0:
        raise RuleError(f"total area {total}")

    layers = {}
    for line in report.splitlines():
        area = LOG_AREA.search(line)
        density = LOG_DENSITY.search(line)
        if area:
            entry = layers.setdefault(area.group(1), {})
            if "area" in entry:
                raise RuleError(f"{area.group(1)}: two area lines")
            entry["area"] = number(area.group(2), f"{area.group(1)} area")
        elif density:
            entry = layers.setdefault(density.group(1), {})
            if "density" in entry:
                raise RuleError(f"{density.group(1)}: two density lines")
            entry["density"] = number(density.group(2), f"{density.group(1)} density")
            entry["min"] = entry["max"] = None
            for part in density.group(3).split(","):
                limit = LOG_LIMIT.match(part.strip())
                if not limit:
                    raise RuleError(f"{density.group(1)}: limit not understood: {part.strip()!r}")
                entry[limit.group(1).lower()] = number(limit.group(2), f"{density.group(1)} limit")
        elif ("Area" in line or "Density %" in line) and not LOG_TOTAL.search(line):
            raise RuleError(f"density report line not understood: {line.strip()!r}")

    for name in DENSITY_LAYERS:
        entry = layers.get(name, {})
        if "area" not in entry or "density" not in entry:
            raise RuleError(f"{name}: no area or density in the density report")
        if abs(100 * entry["area"] / total - entry["density"]) > ROUNDING:
            raise RuleError(f"{name}: {entry['density']}% does not match {entry['area']} um2 of {total} um2")
    extra = sorted(set(layers) - set(DENSITY_LAYERS))
    if extra:
        raise RuleError(f"layers not expected in the density report: {', '.join(extra)}")
    source = {"Using prBoundary": "prBoundary", "Using EdgeSeal.boundary": "seal ring boundary",
              "Using layout extent": "bounding box"}[boundary.group(0)]
    return total, source, layers


@dataclass
class Violation:
    rule: str
    kind: str
    ratio: float
    limit: float
    scope: str


def density_violations(report, kinds, total, layers):
    """One Violation per marker, checked against the log's own figures."""
    violations = []
    for marker in report.markers:
        what = f"{report.path.name}: {marker.rule}"
        kind = rule_kind(marker.rule, kinds)
        scope = marker.details.get("kind", "")
        if kind == "other":
            violations.append(Violation(marker.rule, kind, None, None, scope or "marker"))
            continue
        if "ratio_percent" not in marker.details or "limit_percent" not in marker.details:
            raise RuleError(f"{what}: no ratio or limit in the marker")
        ratio = number(marker.details["ratio_percent"], f"{what} ratio")
        limit_text = marker.details["limit_percent"].split()
        limit = number(limit_text[0], f"{what} limit")
        if limit_text[1:] != [f"({kind[:3]})"]:
            raise RuleError(f"{what}: marker says {marker.details['limit_percent']!r}, density.drc says {kind}")
        if (ratio > limit) != (kind == "maximum"):
            raise RuleError(f"{what}: {ratio}% against a {kind} of {limit}% is no violation")
        if scope.startswith("Global"):
            if not any(abs(entry["density"] - ratio) <= ROUNDING for entry in layers.values()):
                raise RuleError(f"{what}: {ratio}% is no layer's density in the log")
        violations.append(Violation(marker.rule, kind, ratio, limit, scope))

    # every global limit that the log shows crossed must have its marker, and no more
    for kind, side in (("maximum", "max"), ("minimum", "min")):
        sure = likely = 0
        for entry in layers.values():
            limit = entry[side]
            if limit is None:
                continue
            over = entry["density"] - limit if side == "max" else limit - entry["density"]
            sure += over > ROUNDING
            likely += over > -ROUNDING
        marked = sum(1 for violation in violations if violation.kind == kind and violation.scope.startswith("Global"))
        if not sure <= marked <= likely:
            raise RuleError(f"the log shows {sure} global {kind} limits crossed, the report marks {marked}")
    return violations


def rule_value(drc, key):
    """One of the kit's DRC rule values as its decks read them: the tech JSON over the default JSON."""
    value = None
    for path in (drc / "rule_decks" / "sg13g2_tech_default.json",
                 drc.parent.parent / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"):
        if path.is_file():
            rules = json.loads(path.read_text()).get("drc_rules", {})
            value = rules.get(key, value)
    if value is None:
        raise RuleError(f"no {key} in the kit's DRC rule values")
    return number(value, key)


def kit_layer(drc, name):
    """(layer, datatype) of a drawn layer as the kit's decks define it, for example metal1_drw."""
    found = re.search(rf"^{re.escape(name)} = get_polygons\((\d+), (\d+)\)",
                      (drc / "rule_decks" / "layers_def.drc").read_text(), re.MULTILINE)
    if not found:
        raise RuleError(f"{name} is not in layers_def.drc")
    return int(found.group(1)), int(found.group(2))


def mim_area(gds, layer, cell=CELL):
    """Merged MIM area of the cell in um2, through the klayout module."""
    import klayout.db

    layout = klayout.db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise RuleError(f"{gds}: no cell {cell}")
    index = layout.find_layer(*layer)
    if index is None:
        return 0.0
    return klayout.db.Region(top.begin_shapes_rec(index)).area() * layout.dbu ** 2


def instances_under(area, limit):
    if area <= 0:
        raise RuleError("the core holds no MIM")
    return math.floor(limit / area)


def outcome(kind):
    return {"maximum": "fails", "minimum": "left to the chip's fill", "other": "fails"}[kind]


def fit_text(count):
    return f"{count} instance of the core fits" if count == 1 else f"{count} instances of the core fit"


def density_doc(total, boundary, layers, violations, mim, limit, command, source):
    def percent(value):
        return "" if value is None else f"{value:.2f}"

    lines = ["# Metal density of the core", "",
             "Generated by scripts/kit_rules.py (`make density`) from the run listed below. Do not edit it by hand.",
             "",
             "The kit's density rules (rule_decks/density.drc of its KLayout DRC) were run on the drawn core, "
             f"{source}. The deck took the core's {boundary} ({total:,.2f} um2) as the chip area, so every "
             "density below is over the macro alone.",
             "",
             "A maximum can't be lowered by fill, so a violated maximum fails `make density`. A violated minimum is "
             "listed as left to the chip's fill and does not fail, because the macro is filled together with the "
             "chip around it. A violated rule that is neither (a slit rule, for example) fails as well.",
             "",
             "| Layer | Area (um2) | Density (%) | Min (%) | Max (%) |",
             "|---|---|---|---|---|"]
    for name in DENSITY_LAYERS:
        entry = layers[name]
        lines.append(f"| {name} | {entry['area']:,.2f} | {entry['density']:.2f} | {percent(entry['min'])} "
                     f"| {percent(entry['max'])} |")

    lines += ["", "## Rules violated", ""]
    if violations:
        lines += ["| Rule | Kind | Density (%) | Limit (%) | Outcome |", "|---|---|---|---|---|"]
        for violation in sorted(violations, key=lambda violation: (violation.kind != "maximum", violation.rule)):
            lines.append(f"| {violation.rule} | {violation.kind} | {percent(violation.ratio)} "
                         f"| {percent(violation.limit)} | {outcome(violation.kind)} |")
    else:
        lines.append("None.")

    count = instances_under(mim, limit)
    lines += ["", "## MIM area", "",
              f"The core holds {mim:,.0f} um2 of MIM, {100 * mim / limit:.1f}% of the {limit:,.0f} um2 that rule "
              f"MIM.gR recommends as the most MIM for a whole chip, so {fit_text(count)} under it. The area is "
              "measured by the script on the kit's MIM layer with the klayout module, because the kit's deck "
              "states the total only when it exceeds MIM.gR. MIM.gR is a recommendation and does not fail the target.",
              "", "## Run", "",
              "| Item | Value |", "|---|---|",
              f"| Command | `{command}` |",
              "| Layout | build/gds/urbix_core.gds from `make layout` (drawn, not extracted) |",
              f"| Result | {density_result(violations)} |", ""]
    return "\n".join(lines)


def density_result(violations):
    failing = sorted(violation.rule for violation in violations if outcome(violation.kind) == "fails")
    left = sorted(violation.rule for violation in violations if violation.kind == "minimum")
    text = "DENSITY FAIL: " + ", ".join(failing) if failing else "DENSITY PASS: no maximum violated"
    if left:
        text += f" ({', '.join(left)} left to the chip's fill)"
    return text


def layout_source():
    """What the deck ran on. The record is committed with the script that draws the core, so it
    names no commit, and a run on a clean clone leaves it unchanged."""
    return "build/gds/urbix_core.gds as `make layout` draws it from layout/urbix_core.py"


def density():
    drc = drc_dir()
    kinds = deck_rule_kinds((drc / "rule_decks" / "density.drc").read_text())
    report, log, command = run_kit("density", ["--density_only", "--density_thr=1"])
    print(command)
    total, boundary, layers = density_figures(log)
    violations = density_violations(report, kinds, total, layers)
    limit = rule_value(drc, "Mim_gR")
    mim = mim_area(GDS, kit_layer(drc, "mim_drw"))

    DOC.write_text(density_doc(total, boundary, layers, violations, mim, limit, command, layout_source()))
    for name in DENSITY_LAYERS:
        entry = layers[name]
        print(f"{name:10s} {entry['area']:10.2f} um2 {entry['density']:6.2f}%  min {entry['min']}  max {entry['max']}")
    for violation in violations:
        figure = f"{violation.ratio:.2f}% against {violation.limit:.2f}%" if violation.ratio is not None else "marker"
        print(f"{violation.rule:8s} {violation.kind:8s} {figure}  {outcome(violation.kind)}")
    print(f"MIM {mim:.0f} um2 against MIM.gR {limit:.0f} um2: {fit_text(instances_under(mim, limit))}")
    print(f"wrote {DOC.relative_to(kit.ROOT)}")
    result = density_result(violations)
    print(result)
    return 1 if result.startswith("DENSITY FAIL") else 0


# space beside wide lines

# The kit's deck checks each of these rules as metal.sep(wide part of the metal), and KLayout's shielding
# hides a pair of wide lines there, because each edge lies on both layers. We check them on the metal alone
# and keep the pairs where one edge runs along a wide line for more than the rule's run.
WIDE_SPACE = ([("M1.e", "metal1_drw", "M1_e"), ("M1.f", "metal1_drw", "M1_f")]
              + [(f"M{n}.{letter}", f"metal{n}_drw", f"Mn_{letter}") for n in range(2, 6) for letter in "ef"]
              + [("TM2.bR", "topmetal2_drw", "TM2_bR")])

# TM2.bR takes the width of TopMetal2 outside inductors, as the kit's deck does
WIDTH_OUTSIDE = {"TM2.bR": "ind_drw"}


@dataclass
class Crowding:
    rule: str
    place: tuple
    space: float
    beside: float
    limit: float


def facing_run(edge, other):
    """Length (dbu) of edge projected onto other and within other's extent."""
    dx, dy = other.p2.x - other.p1.x, other.p2.y - other.p1.y
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    ends = sorted(((point.x - other.p1.x) * dx + (point.y - other.p1.y) * dy) / length
                  for point in (edge.p1, edge.p2))
    return max(0.0, min(ends[1], length) - max(ends[0], 0.0))


def crowded_pairs(metal, outside, limit, width, run, dbu):
    """Edge pairs of metal under the limit apart, where one edge runs more than run (um) along a line
    wider than width (um) and faces the other edge there; as (pair, space, beside) in um."""
    import klayout.db

    half = round(width / 2 / dbu)
    wide = (metal - outside).sized(-half).sized(half)
    wide_edges = wide.edges()
    found = []
    for pair in metal.space_check(round(limit / dbu), min_projection=round(run / dbu) + 1).each():
        beside = 0.0
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for part in (klayout.db.Edges([edge]) & wide_edges).each():
                beside = max(beside, facing_run(part, other))
        if beside * dbu > run:
            found.append((pair, pair.distance() * dbu, beside * dbu))
    return found


def wide_space_findings(gds, drc, cell=CELL):
    """Every pair that breaks one of WIDE_SPACE on the cell, flattened."""
    import klayout.db

    if not Path(gds).is_file():
        raise RuleError(f"{gds}: layout missing (make layout)")
    layout = klayout.db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise RuleError(f"{gds}: no cell {cell}")

    def region(name):
        index = layout.find_layer(*kit_layer(drc, name))
        if index is None:
            return klayout.db.Region()
        return klayout.db.Region(top.begin_shapes_rec(index))

    findings = []
    for rule, layer, key in WIDE_SPACE:
        limit, width, run = (rule_value(drc, key + suffix) for suffix in ("", "_w", "_cr"))
        outside = region(WIDTH_OUTSIDE[rule]) if rule in WIDTH_OUTSIDE else klayout.db.Region()
        for pair, space, beside in crowded_pairs(region(layer), outside, limit, width, run, layout.dbu):
            box = pair.bbox()
            place = ((box.left + box.right) / 2 * layout.dbu, (box.bottom + box.top) / 2 * layout.dbu)
            findings.append(Crowding(rule, place, space, beside, limit))
    return findings


def spacing_lines(findings):
    lines = [f"{finding.rule:7s} at ({finding.place[0]:.2f}, {finding.place[1]:.2f})  space {finding.space:.3f} um "
             f"beside a wide line for {finding.beside:.2f} um, limit {finding.limit:g} um" for finding in findings]
    rules = ", ".join(rule for rule, _, _ in WIDE_SPACE)
    if findings:
        violated = sorted({finding.rule for finding in findings})
        lines.append(f"SPACING FAIL: {len(findings)} violations of {', '.join(violated)} on {CELL}")
    else:
        lines.append(f"SPACING PASS: none of {rules} is violated on {CELL}")
    return lines


def spacing():
    print(f"the space beside wide lines, by a space check on each metal, on {GDS.relative_to(kit.ROOT)} "
          f"({CELL}, flattened)")
    findings = wide_space_findings(GDS, drc_dir())
    for line in spacing_lines(findings):
        print(line)
    return 1 if findings else 0


def main():
    parser = argparse.ArgumentParser(description="The kit's antenna, density or wide-line space rules on the core.")
    parser.add_argument("deck", choices=["antenna", "density", "spacing"])
    arguments = parser.parse_args()
    try:
        return {"antenna": antenna, "density": density, "spacing": spacing}[arguments.deck]()
    except kit.KitError as error:
        print(f"{arguments.deck.upper()} FAIL: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
