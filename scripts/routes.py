#!/usr/bin/env python3
"""S-parameters of the extracted core with its route inductances put back, into doc/routes.md (make routes)."""

import math
import re
import sys

import kit
import netlist

sys.path.insert(0, str(kit.ROOT))
from measure.base import MeasureError  # noqa: E402
from measure.post import sparams as sparams_figures  # noqa: E402

FOLDER = kit.ROOT / "build" / "routes"
DOC = kit.ROOT / "doc" / "routes.md"
DECK = kit.ROOT / "benches" / "sparams.sp"
CORNERS = ["tt", "slow", "fast"]
FIGURES = ["s21_min_db", "s21_28g_db", "s11_max_db", "s22_max_db", "k_min", "delta_max"]

# Routes between each capacitor's top plate and the devices it serves, as drawn by
# layout/urbix_core.py: net of the top plate, layer, width and length in um. The
# return runs on the vss sheet under the caps, so the top-plate route is the loop.
# Each cascode base reaches its cmims by TopMetal1 rises from y 14 to 33 um, 1.64 um
# wide between cascode cells (five of them in stage 1, three in stage 2): one rise, the
# narrowest, stands for each cmim, which overstates the loop. Rd1's and Rd2's vcc ends
# reach the decoupling cmims on TopMetal2 fingers of about 20 um.
ROUTES = {
    "xs1_cb1": ("TopMetal1", 1.64, 19.0),
    "xs2_cb2": ("TopMetal1", 1.64, 19.0),
    "vcc": ("TopMetal2", 10.0, 20.0),
}

# The RF straps of the two stages as drawn: net, layer, width, the length along which
# the cells tap it, how it is fed (at one end or in the middle), and the lead from the
# last tap or the middle to the port at the lower edge (length and width). Cells tap a
# strap evenly, so a strap fed at one end acts as a third of its bar inductance, and one
# fed in the middle as two halves of a sixth each in parallel (a twelfth of the halves'
# sum, L(l/2)/6). "absorbed" says whether the lumped inductor outside the core can
# take the estimate: b2 sits between Cc and stage 2's bases, where no lumped part is.
STRAPS = {
    "b1": ("TopMetal1", 4.2, 138.0, "middle", (4.2, 4.2), "Lb"),
    "e1": ("TopMetal2", 5.2, 138.0, "middle", (5.6, 10.0), "Le"),
    "o1": ("TopMetal2", 3.8, 135.0, "end", (29.0, 5.0), "Ld1"),
    "b2": ("TopMetal1", 4.2, 64.0, "end", (21.0, 4.2), None),
    "e2": ("TopMetal2", 5.2, 64.0, "middle", (5.6, 10.0), "Le2"),
    "o2": ("TopMetal2", 3.8, 36.0, "end", (42.0, 5.0), "Ld2"),
}
METAL_THICKNESS_UM = {"TopMetal1": 2.0, "TopMetal2": 3.0}


def bar_inductance(width_um, thickness_um, length_um):
    """Partial self-inductance of a straight rectangular bar (Grover), in henry."""
    length, span = length_um * 1e-6, (width_um + thickness_um) * 1e-6
    return 2e-7 * length * (math.log(2 * length / span) + 0.5 + 0.2235 * span / length)


def strap_inductance(layer, width, length, feed, lead):
    """What a strap tapped evenly by its cells and its lead to the port add in series, in henry."""
    thickness = METAL_THICKNESS_UM[layer]
    if feed == "end":
        spread = bar_inductance(width, thickness, length) / 3
    elif feed == "middle":
        spread = bar_inductance(width, thickness, length / 2) / 6
    else:
        raise kit.KitError(f"a strap is fed at its end or its middle, not '{feed}'")
    lead_length, lead_width = lead
    return spread + bar_inductance(lead_width, thickness, lead_length)


def _before_ends(lines, added):
    """The netlist with the added lines just before its last .ends."""
    end = max(number for number, line in enumerate(lines) if line.lower().startswith(".ends"))
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def with_routes(text, inductances):
    """The extracted core with an inductor between each listed net and every cap_cmim top plate on it."""
    lines, added, count = [], [], 0
    for line in text.splitlines():
        words = line.split()
        if len(words) > 3 and words[0].upper().startswith("X") and words[3] == "cap_cmim" \
                and words[1] in inductances and words[2] == "vss":
            count += 1
            node = f"route{count}"
            added.append(f"Lroute{count} {words[1]} {node} {inductances[words[1]]:.4g}")
            words[1] = node
            line = " ".join(words)
        lines.append(line)
    found = {net for net in inductances if any(item.split()[1] == net for item in added)}
    missing = sorted(set(inductances) - found)
    if missing:
        raise kit.KitError(f"no cap_cmim from {', '.join(missing)} to vss in the extracted core")
    return _before_ends(lines, added), count


def with_base_strap(text, net, inductance):
    """The extracted core with an inductor between port NET and the base of every npn13g2 on it."""
    lines, count = [], 0
    inner = f"{net}_strap"
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith("X") and words[5].lower() == "npn13g2" \
                and words[2] == net:
            words[2] = inner
            count += 1
            line = " ".join(words)
        lines.append(line)
    if not count:
        raise kit.KitError(f"no npn13g2 has its base on {net} in the extracted core")
    return _before_ends(lines, [f"Lstrap_{net} {net} {inner} {inductance:.4g}"]), count


def deck(corner, core):
    body = DECK.read_text().splitlines()
    body = [line for line in body[1:] if not line.lower().startswith(".include")]
    root = kit.ROOT
    return "\n".join([
        f"Urbix S-parameters of the extracted core with route inductances at {corner['name']}",
        kit.header(corner).rstrip(),
        f".include {root / 'spice' / 'passives.spice'}",
        f".include {root / 'spice' / 'urbix_lna.spice'}",
        f".include {root / 'spice' / 'urbix_ref.spice'}",
        f".include {core}",
        *body,
    ]) + "\n"


def run_case(corner, core, name):
    folder = FOLDER / f"{name}_{corner['name']}"
    kit.run_ngspice(deck(corner, core), folder, "sparams")
    try:
        return dict(sparams_figures(folder))
    except MeasureError as error:
        raise kit.KitError(f"{folder}: {error}") from None


LUMPED = re.compile(r"^X(l\w+)\s+\S+\s+\S+\s+ind_q15\s+l=([0-9.]+)([np])\b", re.IGNORECASE | re.MULTILINE)


def lumped_inductors():
    """The top level's lumped inductors by instance name less its X (lb, le, ...), in henry."""
    text = (kit.ROOT / "spice" / "urbix_lna.spice").read_text()
    scale = {"n": 1e-9, "p": 1e-12}
    found = {name.lower(): float(value) * scale[unit.lower()] for name, value, unit in LUMPED.findall(text)}
    if not found:
        raise kit.KitError("no ind_q15 instance in spice/urbix_lna.spice")
    return found


def main():
    if not netlist.EXTRACTED_CORE.is_file():
        raise kit.KitError(f"{netlist.EXTRACTED_CORE} is missing: run make extract first")
    text = netlist.EXTRACTED_CORE.read_text()
    if not re.search(r"^\.subckt urbix_core\b", text, re.MULTILINE | re.IGNORECASE):
        raise kit.KitError(f"{netlist.EXTRACTED_CORE} holds no urbix_core")
    inductances = {net: bar_inductance(width, METAL_THICKNESS_UM[layer], length)
                   for net, (layer, width, length) in ROUTES.items()}
    straps = {net: strap_inductance(*spec[:5]) for net, spec in STRAPS.items()}
    lumped = lumped_inductors()
    routed, count = with_routes(text, inductances)
    routed, bases = with_base_strap(routed, "b2", straps["b2"])
    FOLDER.mkdir(parents=True, exist_ok=True)
    routed_path = FOLDER / "urbix_core_routes.spice"
    routed_path.write_text(routed)

    results = {}
    corners = {corner["name"]: corner for corner in kit.corners()}
    for name in CORNERS:
        results[name] = (run_case(corners[name], netlist.EXTRACTED_CORE, "extracted"),
                         run_case(corners[name], routed_path, "routes"))

    lines = [
        "# Route inductance of the drawn core",
        "",
        "Generated by scripts/routes.py (`make routes`). Do not edit it by hand.",
        "",
        "Magic extracts capacitance only, so the extracted core has no inductance in its routes. The "
        "estimates below are the partial self-inductance of a straight bar (Grover's formula) for each "
        "route as layout/urbix_core.py draws it. They are estimates from the drawn sizes, not a field "
        "solution, and they leave out the mutual inductance between neighbouring straps.",
        "",
        "## RF straps",
        "",
        "Each stage's cells tap its base, emitter and collector straps evenly, so a strap fed at one end "
        "counts a third of its bar inductance and one fed in the middle a sixth of each half's, the two "
        "halves in parallel. The lead is the bar from the last tap, or the middle, to the port at the "
        "lower edge. Where the route is in series with a lumped inductor of the top level, the lumped "
        "value in spice/urbix_lna.spice is the total that the stage needs from the port, and the inductor "
        "to draw outside the core is that total less the estimate. b2 lies between Cc and stage 2's bases, "
        "where no lumped part is, so its estimate is put into the run below in series with the eight "
        "bases instead.",
        "",
        "| Port | Layer | Width (um) | Tapped length (um) | Fed | Lead (um) | Estimate (pH) | Lumped | Lumped (pH) | To draw (pH) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for net, (layer, width, length, feed, lead, part) in STRAPS.items():
        estimate = straps[net] * 1e12
        if part:
            total = lumped[part.lower()] * 1e12
            tail = f"{part} | {total:.0f} | {total - estimate:.0f}"
        else:
            tail = "none | | in series with the bases below"
        lines.append(f"| {net} | {layer} | {width:g} | {length:g} | {feed} | {lead[0]:g} x {lead[1]:g} | "
                     f"{estimate:.1f} | {tail} |")
    lines += [
        "",
        "## Capacitor routes",
        "",
        "The return of each cascode-base and decoupling cmim runs on the wide vss sheet under the caps, "
        "so the top-plate route is the loop. The run below puts each estimate in series with every cmim "
        "on that net.",
        "",
        "| Net | Layer | Width (um) | Length (um) | Inductance (pH) |",
        "|---|---|---|---|---|",
    ]
    for net, (layer, width, length) in ROUTES.items():
        lines.append(f"| {net} | {layer} | {width:g} | {length:g} | {inductances[net] * 1e12:.1f} |")
    lines += ["", f"{count} capacitors got an inductor, and {bases} stage-2 bases sit behind the b2 strap's.", "",
              "## S-parameters with the routes",
              "",
              "| Figure | " + " | ".join(f"{name} extracted | {name} with routes" for name in CORNERS) + " |",
              "|---|" + "---|" * (2 * len(CORNERS))]
    for figure in FIGURES:
        cells = []
        for name in CORNERS:
            plain, routed_figures = results[name]
            cells += [f"{plain[figure]:.3f}", f"{routed_figures[figure]:.3f}"]
        lines.append(f"| {figure} | " + " | ".join(cells) + " |")
    lines += ["", "Each run is ngspice in batch on the sparams deck (benches/sparams.sp, the same ports and "
              "sweep), written by scripts/routes.py under build/routes/ with the kit's corner libraries as "
              "signoff loads them (scripts/kit.py) and the netlist from `make extract` "
              "(build/extracted/urbix_core.spice). The lumped inductors keep their values from "
              "spice/urbix_lna.spice in both runs."]
    DOC.write_text("\n".join(lines) + "\n")
    print(f"wrote {DOC.relative_to(kit.ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except kit.KitError as error:
        print(f"routes: {error}", file=sys.stderr)
        sys.exit(1)
