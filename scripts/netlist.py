"""Instances and wire capacitance read from the project's SPICE netlists."""

import sys
from dataclasses import dataclass
from pathlib import Path

import kit

sys.path.insert(0, str(kit.ROOT))
from measure.base import MeasureError  # noqa: E402
from measure.spice import spice_number  # noqa: E402

EXTRACTED_CORE = kit.ROOT / "build" / "extracted" / "urbix_core.spice"


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict
    subckt: str
    path: Path

    def value(self, key):
        if key not in self.params:
            raise kit.KitError(f"{self.path}: {self.name} has no {key}=")
        try:
            return spice_number(self.params[key])
        except MeasureError as error:
            raise kit.KitError(f"{self.path}: {self.name}: {error}") from None

    def line(self, nodes):
        """The instance on other nodes, with its model and parameters as written."""
        words = [self.name, *nodes, self.model]
        words += [f"{key}={value}" for key, value in self.params.items()]
        return " ".join(words)


def statements(path):
    """Lines of a netlist with comments dropped and continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise kit.KitError(f"{path} is missing")
    joined = []
    for line in path.read_text().splitlines():
        line = line.split("$", 1)[0].split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise kit.KitError(f"{path}: a continuation line opens the file")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def instances(path):
    """Every subcircuit instance (X lines), with the subcircuit that holds it."""
    found = []
    subckt = None
    for statement in statements(path):
        words = statement.replace(" = ", "=").split()
        head = words[0].lower()
        if head == ".subckt":
            subckt = words[1]
            continue
        if head == ".ends":
            subckt = None
            continue
        if not head.startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if len(positional) < 2:
            raise kit.KitError(f"{path}: cannot read {statement!r}")
        found.append(Instance(words[0], positional[:-1], positional[-1], params, subckt, Path(path)))
    return found


def subckt_ports(path, name):
    """Port names of a subcircuit definition."""
    for statement in statements(path):
        words = statement.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise kit.KitError(f"{path}: no .subckt {name}")


def instance(path, name, subckt=None):
    """The one instance of that name (in that subcircuit, when given)."""
    matches = [item for item in instances(path)
               if item.name.lower() == name.lower() and (subckt is None or item.subckt == subckt)]
    if len(matches) != 1:
        raise kit.KitError(f"{path}: {len(matches)} instances named {name}, one expected")
    return matches[0]


def capacitors(path):
    """Every capacitor of an extracted netlist as (first net, second net, farads)."""
    found = []
    for statement in statements(path):
        words = statement.split()
        if not words[0].lower().startswith("c") or words[0].startswith("."):
            continue
        if len(words) < 4:
            raise kit.KitError(f"{path}: cannot read the capacitor {statement!r}")
        value = words[3].split("=", 1)[-1] if words[3].lower().startswith("c=") else words[3]
        try:
            farads = spice_number(value)
        except MeasureError:
            raise kit.KitError(f"{path}: cannot read the capacitor {statement!r}") from None
        if farads < 0:
            raise kit.KitError(f"{path}: negative capacitor {statement!r}")
        found.append((words[1].lower(), words[2].lower(), farads))
    return found


def wiring(path, aliases):
    """Wiring capacitance among named nodes: to ground for each node, and between pairs.

    aliases maps a node name to the extracted nets that are that node. A capacitor whose
    far side is no such node counts as one to ground.
    """
    owner = {net.lower(): node for node, nets in aliases.items() for net in nets}
    grounded = {node: 0.0 for node in aliases}
    coupled = {}
    for first, second, farads in capacitors(path):
        a, b = owner.get(first), owner.get(second)
        if a and b and a != b:
            key = tuple(sorted((a, b)))
            coupled[key] = coupled.get(key, 0.0) + farads
        elif a or b:
            grounded[a or b] += farads
    bare = [node for node in aliases if grounded[node] == 0 and not any(node in pair for pair in coupled)]
    if bare:
        raise kit.KitError(f"{path}: no capacitor on {', '.join(bare)}")
    return grounded, coupled
