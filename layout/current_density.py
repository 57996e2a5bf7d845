"""Current density of drawn wires and vias against the SG13G2 limits."""

import klayout.db as db

# SG13G2 Process Specification, section 2.15 (maximum current densities, 11 years at 105 C):
# mA per um of width, the width up to which a line counts as narrow, and the mA of a narrow line
WIRE_LIMITS = {
    "Metal1": (1.0, 0.36, 0.36),
    "Metal2": (2.0, 0.3, 0.6),
    "Metal3": (2.0, 0.3, 0.6),
    "Metal4": (2.0, 0.3, 0.6),
    "Metal5": (2.0, 0.3, 0.6),
    "TopMetal1": (15.0, 0.0, 0.0),
    "TopMetal2": (16.0, 0.0, 0.0),
}
# mA per cut
CUT_LIMITS = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}

# The kit's rsil ends are one slot contact each; we rate a slot as the square contacts at the
# minimum pitch (0.16 um cut, 0.18 um space) that its length would hold.
CONTACT_PITCH = 0.34
CONTACT_SIZE = 0.16


def wire_limit(layer, width):
    per_um, narrow, narrow_ma = WIRE_LIMITS[layer]
    if width <= narrow:
        return narrow_ma
    return per_um * width


def contact_count(shapes):
    """Square contacts, or the square contacts a slot contact stands for."""
    count = 0
    for box in shapes:
        length = max(box.width(), box.height())
        count += max(1, int((length + CONTACT_PITCH - CONTACT_SIZE) // CONTACT_PITCH))
    return count


class Section:
    """A cross-section of one wire: the current flows along axis ("x" or "y") through (x, y)."""

    def __init__(self, path, layer, x, y, axis, share, what):
        self.path, self.layer, self.x, self.y = path, layer, x, y
        self.axis, self.share, self.what = axis, share, what


class Cuts:
    """Every cut of every cut layer inside a box, all carrying one current in parallel."""

    def __init__(self, path, box, share, what, layers=None):
        self.path, self.box, self.share, self.what, self.layers = path, box, share, what, layers


class Checker:
    """Measures sections and cut counts on the flattened drawing."""

    def __init__(self, layout, top, layer_numbers, cut_numbers):
        self.layout = layout
        self.dbu = layout.dbu
        self.metal = {}
        self.cut = {}
        for name in WIRE_LIMITS:
            self.metal[name] = self._region(top, layer_numbers[name]).merged()
        for name in CUT_LIMITS:
            self.cut[name] = self._region(top, cut_numbers[name])

    def _region(self, top, number):
        index = self.layout.find_layer(number, 0)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    def width(self, section):
        """Width of the wire across its current at the section's point, or 0 with no metal there."""
        region = self.metal[section.layer]
        point = db.DPoint(section.x, section.y).to_itype(self.dbu)
        thin = 1
        big = 10 ** 9
        if section.axis == "x":
            line = db.Box(point.x - thin, -big, point.x + thin, big)
        else:
            line = db.Box(-big, point.y - thin, big, point.y + thin)
        for piece in (region & db.Region(line)).merged().each():
            box = piece.bbox()
            if box.contains(point):
                return (box.height() if section.axis == "x" else box.width()) * self.dbu
        return 0.0

    def cuts(self, entry):
        """Cuts of each layer inside the box, as {layer: count}."""
        box = entry.box.to_itype(self.dbu)
        counts = {}
        for name, region in self.cut.items():
            if entry.layers and name not in entry.layers:
                continue
            inside = [shape.bbox() for shape in region.interacting(db.Region(box)).each()]
            inside = [b for b in inside if box.contains(b.center())]
            if not inside:
                continue
            counts[name] = contact_count([b.to_dtype(self.dbu) for b in inside]) if name == "Cont" else len(inside)
        return counts


def measure(checker, currents, sections, stacks):
    """One row for each section and each cut layer of each stack: path, what, place, layer,
    size, current (mA), limit (mA) and use (%)."""
    rows = []
    for section in sections:
        current = currents[section.path] * section.share
        width = checker.width(section)
        limit = wire_limit(section.layer, width) if width > 0 else 0.0
        rows.append({"path": section.path, "what": section.what, "x": section.x, "y": section.y,
                     "layer": section.layer, "size": f"{width:.2f} um", "current": current, "limit": limit,
                     "use": 100.0 * current / limit if limit > 0 else float("inf")})
    for entry in stacks:
        current = currents[entry.path] * entry.share
        counts = checker.cuts(entry)
        centre = entry.box.center()
        if not counts:
            rows.append({"path": entry.path, "what": entry.what, "x": centre.x, "y": centre.y, "layer": "none",
                         "size": "0 cuts", "current": current, "limit": 0.0, "use": float("inf")})
        for name, count in counts.items():
            limit = count * CUT_LIMITS[name]
            rows.append({"path": entry.path, "what": entry.what, "x": centre.x, "y": centre.y, "layer": name,
                         "size": f"{count} cuts", "current": current, "limit": limit,
                         "use": 100.0 * current / limit})
    return rows


def summary(rows):
    """For each path, its row of greatest use among wires and among cuts."""
    worst = {}
    for row in rows:
        kind = "cuts" if row["size"].endswith("cuts") else "wire"
        key = (row["path"], kind)
        if key not in worst or row["use"] > worst[key]["use"]:
            worst[key] = row
    return worst


def over(rows):
    return [row for row in rows if row["use"] > 100.0]
