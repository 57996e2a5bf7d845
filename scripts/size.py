#!/usr/bin/env python3
"""Stage-1 sizing from the npn13G2 tables and the netlists, checked against the top level (make size).

The starting point is the inductively degenerated stage of Despoisse's thesis, "5G 28 GHz High
Efficiency Integrated Phased Array Transceivers", chapter 2, section III.1.b (equations 53 and 54).
"""

import copy
import csv
import math
import re
import subprocess
import sys

import numpy as np

import kit
import netlist

sys.path.insert(0, str(kit.ROOT))
from measure.base import MeasureError  # noqa: E402
from measure.spice import read_params, read_wrdata, spice_number  # noqa: E402

FREQUENCY = 28e9
OMEGA = 2 * math.pi * FREQUENCY
SOURCE_OHM = 50.0

STAGE1_BUDGET_MA = 4.2
EMITTER_UM = 0.9

# The top level writes Le to 5 pH and Lb to 25 pH, so a difference under one step is no difference.
LE_STEP = 5e-12
LB_STEP = 25e-12

SPICE = kit.ROOT / "spice"
STAGE1 = SPICE / "urbix_stage1.spice"
STAGE2 = SPICE / "urbix_stage2.spice"
CORE = SPICE / "urbix_core.spice"
TOP = SPICE / "urbix_lna.spice"
PASSIVES = SPICE / "passives.spice"
RUNS = kit.ROOT / "build" / "size" / "sparams"

# Le and Lb search. The S11 aim at 28 GHz and tt leaves room for the band edges, the corners
# and mismatch under the specification's -7 dB.
S11_AIM_DB = -15.0
LE_RANGE = (5e-12, 250e-12)
LB_RANGE = (200e-12, 800e-12)
LB_STEPS = 120
GOLDEN_STEPS = 60


def read_table(name):
    path = kit.ROOT / "tables" / f"npn13g2_{name}.csv"
    if not path.is_file():
        raise kit.KitError(f"{path} is missing: run make tables first")
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(lines)]
    if len(rows) < 5:
        raise kit.KitError(f"{path} holds {len(rows)} rows")
    if "y12_im_ms" not in rows[0]:
        raise kit.KitError(f"{path} has no Y parameters: run make tables again")
    return rows


def interpolate(rows, key, ic_ma):
    """Linear in log(Ic), which suits the exponential steps of the table."""
    points = sorted((row["ic_ma"], row[key]) for row in rows)
    currents = [current for current, _ in points]
    if not currents[0] <= ic_ma <= currents[-1]:
        raise kit.KitError(f"{ic_ma} mA lies outside the table")
    return float(np.interp(math.log(ic_ma), np.log(currents), [value for _, value in points]))


def table_admittance(rows, name, ic_ma):
    return complex(interpolate(rows, f"{name}_re_ms", ic_ma), interpolate(rows, f"{name}_im_ms", ic_ma)) * 1e-3


def cell_y(rows, ic_ma):
    """Common-emitter Y matrix of one cell at 28 GHz in siemens, with the substrate at AC ground."""
    matrix = np.zeros((2, 2), dtype=complex)
    for row, column, name in ((0, 0, "y11"), (0, 1, "y12"), (1, 0, "y21"), (1, 1, "y22")):
        matrix[row, column] = table_admittance(rows, name, ic_ma)
    return matrix


class Array:
    """N cells in parallel: their Y matrix and the collector's admittance to the substrate."""

    def __init__(self, rows, cells, ic_ma):
        self.cells = cells
        self.y = cells * cell_y(rows, ic_ma / cells)
        self.substrate = cells * table_admittance(rows, "ycs", ic_ma / cells)


# Netlist values

def passive_model(name, pattern):
    """Q and the frequency where it holds, from the .param rloss line of a passives.spice model."""
    text = PASSIVES.read_text()
    body = re.search(rf"\.subckt {name} .*?\.ends", text, re.S)
    match = re.search(pattern, body.group(0)) if body else None
    if not match:
        raise kit.KitError(f"{PASSIVES}: the loss line of {name} is not in the expected form")
    return float(match.group("q")), float(match.group("f"))


# the model's nodes as the extracted core names them
EXTRACTED_NODES = {
    "rfin": ["rfin"], "in1": ["in1", "xs1_in1"], "b1": ["b1", "xs1_b1"], "e1": ["e1", "xs1_e1"],
    "c1": ["xs1_c1"], "cb1": ["xs1_cb1"], "o1": ["o1", "xs1_o1"], "b2": ["b2", "xs2_b2"],
    "e2": ["e2", "xs2_e2"], "c2": ["xs2_c2"], "cb2": ["xs2_cb2"], "o2": ["o2", "xs2_o2"],
    "rfout": ["rfout"], "vccc": ["vcc"],
}


def kit_devices(items):
    """Impedance at 28 GHz of kit two-terminal devices, each from its own line with the far side grounded."""
    corner = next(corner for corner in kit.corners() if corner["name"] == "tt")
    lines = ["Kit devices at 28 GHz", kit.header(corner)]
    for index, item in enumerate(items):
        nodes = [f"n{index}", "0"] + ["0"] * (len(item.nodes) - 2)
        lines.append(f"V{index} n{index} 0 dc 0 ac 1")
        lines.append(f"X{index}_" + item.line(nodes)[1:])
    lines.append(".control")
    lines.append(f"ac lin 1 {FREQUENCY} {FREQUENCY}")
    for index in range(len(items)):
        lines.append(f"let y{index} = -v{index}#branch")
        lines.append(f"let y{index}_re = real(y{index})")
        lines.append(f"let y{index}_im = imag(y{index})")
        lines.append(f"print y{index}_re y{index}_im")
    lines += [".endc", ".end", ""]
    log = kit.run_ngspice("\n".join(lines), kit.ROOT / "build" / "size" / "devices", "devices")
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            values[words[0]] = float(words[2])
    impedances = []
    for index, item in enumerate(items):
        try:
            admittance = complex(values[f"y{index}_re"], values[f"y{index}_im"])
        except KeyError:
            raise kit.KitError(f"no admittance for {item.name} in build/size/devices/devices.log") from None
        impedances.append(1 / admittance)
    return impedances


class Amplifier:
    """Small-signal nodal model of both stages at 28 GHz, with Le and Lb left free.

    The cells come from the tables, every other part from the netlists. The bench's ground is
    the reference, and gndc is the core's ground behind the ground-return inductor.
    """

    NODES = ["rfin", "in1", "b1", "e1", "c1", "cb1", "o1", "b2", "e2", "c2", "cb2", "o2", "rfout", "vccc", "gndc",
             "gnde"]

    def __init__(self, cells, values):
        self.cells = cells
        self.values = dict(values)

    def inductor(self, inductance):
        loss = 2 * math.pi * self.values["inductor_f"] * inductance / self.values["inductor_q"]
        return 1j * OMEGA * inductance + loss

    def matrix(self, le, lb):
        index = {node: number for number, node in enumerate(self.NODES)}
        matrix = np.zeros((len(self.NODES), len(self.NODES)), dtype=complex)
        v = self.values

        def branch(first, second, admittance):
            for node, other in ((first, second), (second, first)):
                if node is None:
                    continue
                matrix[index[node], index[node]] += admittance
                if other is not None:
                    matrix[index[node], index[other]] -= admittance

        # ngspice takes a node named gnd as node 0, even a subcircuit's port
        ground = None if v["core_ground_is_node_0"] else "gndc"
        emitter_return = "gndc" if v["l_ground"] > 0 else None

        def capacitor(node, capacitance):
            branch(node, ground, 1j * OMEGA * capacitance)

        def transistor(name, base, collector, emitter):
            # y22 holds the collector-substrate junction, which goes to ground here, not to the emitter
            y = self.cells[name].y.copy()
            y[1, 1] -= self.cells[name].substrate
            branch(collector, ground, self.cells[name].substrate)
            full = np.array([[y[0, 0], y[0, 1], -y[0, 0] - y[0, 1]],
                             [y[1, 0], y[1, 1], -y[1, 0] - y[1, 1]],
                             [-y[0, 0] - y[1, 0], -y[0, 1] - y[1, 1], y.sum()]])
            nodes = [index[base], index[collector], index[emitter]]
            for row in range(3):
                for column in range(3):
                    matrix[nodes[row], nodes[column]] += full[row, column]

        # input: pad to the bench's ground, the wire load to the core's
        branch("rfin", None, 1j * OMEGA * v["c_pad"] + 1 / v["r_pad"])
        capacitor("rfin", v["c_rfin"])
        branch("rfin", "in1", 1 / v["z_cin"])
        branch("in1", ground, 1 / v["z_rb"])
        branch("in1", "b1", 1 / self.inductor(lb))
        capacitor("b1", v["c_b1"])

        # stage 1, its emitter inductor on the core's ground or on a bump of its own
        transistor("q1", "b1", "c1", "e1")
        if v.get("l_bump"):
            branch("e1", "gnde", 1 / self.inductor(le))
            branch("gnde", None, 1 / self.inductor(v["l_bump"]))
        else:
            branch("e1", emitter_return, 1 / self.inductor(le))
            branch("gnde", None, 1.0)
        capacitor("e1", v["c_e1"])
        capacitor("c1", v["c_c1"])
        transistor("q2", "cb1", "o1", "c1")
        branch("cb1", ground, 1 / v["z_ccas1"])
        branch("cb1", "vccc", 1 / v["z_rcas1"])
        branch("o1", "vccc", 1 / self.inductor(v["l_d1"]))
        branch("o1", "vccc", 1 / v["z_rd1"])
        capacitor("o1", v["c_o1"])

        # interstage and stage 2, with vb2 held by its mirror
        branch("o1", "b2", 1 / v["z_cc"])
        branch("b2", ground, 1 / self.inductor(v["l_ch2"]))
        capacitor("b2", v["c_b2"])
        transistor("q3", "b2", "c2", "e2")
        branch("e2", emitter_return, 1 / self.inductor(v["l_e2"]))
        capacitor("e2", v["c_e2"])
        capacitor("c2", v["c_c2"])
        transistor("q4", "cb2", "o2", "c2")
        branch("cb2", ground, 1 / v["z_ccas2"])
        branch("cb2", "vccc", 1 / v["z_rcas2"])
        branch("o2", "vccc", 1 / self.inductor(v["l_d2"]))
        branch("o2", "vccc", 1 / v["z_rd2"])
        capacitor("o2", v["c_o2"])

        # output into the 50 ohm port
        branch("o2", "rfout", 1 / v["z_cout"])
        branch("rfout", None, 1j * OMEGA * v["c_pad_out"] + 1 / v["r_pad_out"] + 1 / SOURCE_OHM)
        capacitor("rfout", v["c_rfout"])

        # wiring to ground where the model had none, and between nodes
        for node in ("in1", "cb1", "cb2", "vccc"):
            capacitor(node, v.get(f"c_{node}", 0.0))
        for (first, second), farads in v.get("couplings", {}).items():
            branch(first, second, 1j * OMEGA * farads)

        # supply and ground returns
        branch("vccc", ground, 1 / v["z_cdec"])
        branch("vccc", None, 1 / self.inductor(v["l_vcc"]))
        if emitter_return:
            branch("gndc", None, 1 / self.inductor(v["l_ground"]))
        else:
            branch("gndc", None, 1.0)
        return matrix

    def input(self, le, lb):
        """Impedance into rfin with the output port terminated."""
        drive = np.zeros(len(self.NODES), dtype=complex)
        drive[0] = 1
        return np.linalg.solve(self.matrix(le, lb), drive)[0]

    def s21(self, le, lb):
        matrix = self.matrix(le, lb)
        matrix[0, 0] += 1 / SOURCE_OHM
        drive = np.zeros(len(self.NODES), dtype=complex)
        drive[0] = 1 / SOURCE_OHM
        return 2 * np.linalg.solve(matrix, drive)[self.NODES.index("rfout")]

    def emitter(self, le):
        if self.values.get("l_bump"):
            return self.inductor(le) + self.inductor(self.values["l_bump"])
        return self.inductor(le) + self.inductor(self.values["l_ground"])

    def source(self, lb):
        """Impedance that the 50 ohm source and the input network present to the base."""
        v = self.values
        shunt = 1j * OMEGA * (v["c_pad"] + v["c_rfin"]) + 1 / v["r_pad"]
        at_rfin = 1 / (1 / SOURCE_OHM + shunt)
        at_in1 = parallel(at_rfin + v["z_cin"], v["z_rb"])
        return 1 / (1 / (at_in1 + self.inductor(lb)) + 1j * OMEGA * v["c_b1"])

    def best_le(self, lb):
        """The Le that gives the least |S11| at 28 GHz with this Lb, by golden section."""
        low, high = LE_RANGE
        ratio = (math.sqrt(5) - 1) / 2
        for _ in range(GOLDEN_STEPS):
            first, second = high - ratio * (high - low), low + ratio * (high - low)
            if abs(gamma(self.input(first, lb))) < abs(gamma(self.input(second, lb))):
                high = second
            else:
                low = first
        le = (low + high) / 2
        return le, abs(gamma(self.input(le, lb)))


class Noise:
    """Noise parameters of the stage-1 array at its density, from the tables."""

    def __init__(self, rows, density, cells):
        self.r_opt = interpolate(rows, "ropt_ohm", density) / cells
        self.x_opt = interpolate(rows, "xopt_ohm", density) / cells
        self.r_n = interpolate(rows, "rn_ohm", density) / cells
        self.f_min = 10 ** (interpolate(rows, "nfmin_db", density) / 10)

    def z_opt(self, amplifier, le):
        # series feedback without loss leaves NFmin and Rn and moves Zopt by -jomega Le
        return complex(self.r_opt, self.x_opt - amplifier.emitter(le).imag)

    def nf_db(self, amplifier, le, lb):
        y_source, y_opt = 1 / amplifier.source(lb), 1 / self.z_opt(amplifier, le)
        return 10 * math.log10(self.f_min + self.r_n / y_source.real * abs(y_source - y_opt) ** 2)


def choose(amplifier, noise):
    """Lb for the least transistor noise figure among those whose best Le meets the S11 aim.

    Lb is stepped over its range; at each step Le is set for the least |S11| at 28 GHz,
    and a pair whose S11 misses the aim is dropped. Returns (nf, Lb, Le, |S11|).
    """
    candidates = []
    for step in range(LB_STEPS + 1):
        lb = LB_RANGE[0] + step * (LB_RANGE[1] - LB_RANGE[0]) / LB_STEPS
        le, reflection = amplifier.best_le(lb)
        if 20 * math.log10(reflection) <= S11_AIM_DB:
            candidates.append((noise.nf_db(amplifier, le, lb), lb, le, reflection))
    if not candidates:
        raise kit.KitError(f"no Lb from {LB_RANGE[0] * 1e12:.0f} to {LB_RANGE[1] * 1e12:.0f} pH reaches "
                           f"S11 of {S11_AIM_DB} dB at 28 GHz")
    return min(candidates)


def gamma(impedance):
    return (impedance - SOURCE_OHM) / (impedance + SOURCE_OHM)


def parallel(first, second):
    return first * second / (first + second)


def s11_db(impedance):
    return 20 * math.log10(abs((impedance - SOURCE_OHM) / (impedance + SOURCE_OHM)))


def ohms(value):
    return f"{value.real:.1f} {'+' if value.imag >= 0 else '-'} j{abs(value.imag):.1f} ohm"


# Steps

def choose_cells(rows):
    best = min(rows, key=lambda row: row["nfmin_db"])
    print(f"J_opt (least NFmin at tt): {best['ic_ma']:.3f} mA a cell, NFmin {best['nfmin_db']:.2f} dB, "
          f"Ropt {best['ropt_ohm']:.0f} ohm a cell")
    cells = round(best["ropt_ohm"] / SOURCE_OHM)
    print(f"noise match at J_opt: N1 = Ropt / 50 = {cells} cells, Ic1 = {cells * best['ic_ma']:.2f} mA")
    if cells * best["ic_ma"] <= STAGE1_BUDGET_MA:
        return cells

    # Current budget binds: walk down the density until N1 J meets it with Ropt(J)/N1 = 50 ohm
    candidates = []
    for step in range(60, 600):
        trial = step / 1000
        try:
            ropt = interpolate(rows, "ropt_ohm", trial)
        except kit.KitError:
            continue
        candidates.append((abs(ropt / SOURCE_OHM * trial - STAGE1_BUDGET_MA), trial, ropt))
    _, density, ropt = min(candidates)
    cells = round(ropt / SOURCE_OHM)
    density = STAGE1_BUDGET_MA / cells
    print(f"current budget {STAGE1_BUDGET_MA} mA binds: J = {density:.3f} mA a cell, "
          f"N1 = {cells} cells ({cells * EMITTER_UM:.1f} um of emitter), "
          f"Ropt = {interpolate(rows, 'ropt_ohm', density) / cells:.1f} ohm")
    return cells


def run_sparams():
    """The sparams bench at tt (operating point, input impedance) and at slow (gain check)."""
    command = ["signoff", "sim", "signoff/urbix.toml", "sparams", "--corner", "tt,slow", "--samples", "0",
               "-j", "2", "--out", str(RUNS.relative_to(kit.ROOT))]
    print("running: " + " ".join(command))
    result = subprocess.run(command, cwd=kit.ROOT, capture_output=True, text=True, timeout=1800)
    if result.returncode != 0:
        print(result.stdout.strip())
        print(result.stderr.strip(), file=sys.stderr)
        raise kit.KitError("the sparams bench failed")
    figures = {}
    for corner in ("tt", "slow"):
        folder = RUNS / "spec" / "sparams" / corner
        try:
            figures[corner] = read_figures(folder)
        except MeasureError as error:
            raise kit.KitError(str(error)) from None
    return figures


def read_figures(folder):
    """The 'name = number' lines of the deck's own log and of its post command."""
    figures = read_params(folder / "post.log")
    pattern = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
    run_log = folder / "run.log"
    if not run_log.is_file():
        raise MeasureError(f"{run_log}: file missing")
    for line in run_log.read_text(errors="replace").splitlines():
        match = pattern.match(line.strip())
        if match:
            figures[match.group(1)] = spice_number(match.group(2))
    return figures


def bench_response(folder):
    """Zin and S21 at 28 GHz from the bench's own port-1 run."""
    table = read_wrdata(folder / "port1.txt", "frequency", ["v(p1)", "v(p2)"])
    index = int(np.argmin(abs(table.scale - FREQUENCY)))
    if abs(table.scale[index] - FREQUENCY) > 1e6:
        raise kit.KitError(f"{folder / 'port1.txt'} has no point at 28 GHz")
    reflection = 2 * table["v(p1)"][index] - 1
    return SOURCE_OHM * (1 + reflection) / (1 - reflection), 2 * table["v(p2)"][index]


def count_stage_cells(path, base, emitter):
    cells = [item for item in netlist.instances(path)
             if item.model.lower() == "npn13g2" and item.nodes[1] == base and item.nodes[2] == emitter]
    if not cells:
        raise kit.KitError(f"{path}: no npn13G2 with base {base} and emitter {emitter}")
    for item in cells:
        if item.value("Nx") != 1:
            raise kit.KitError(f"{path}: {item.name} is not one unit cell")
    return len(cells)


def pad_on(net, pad_q, pad_f):
    pads = [item for item in netlist.instances(TOP) if item.model == "pad_rf" and item.nodes[0] == net]
    if len(pads) != 1:
        raise kit.KitError(f"{TOP}: {len(pads)} pads on {net}, one expected")
    capacitance = pads[0].value("c")
    return pads[0], capacitance, pad_q / (2 * math.pi * pad_f * capacitance)


def core_ground():
    """Whether the core's ground is ngspice's node 0 rather than the net behind the ground return.

    ngspice renames every node called gnd to 0, subcircuit ports included, so a core whose
    ground port is called gnd ties its caps, bias and substrate to the bench's ground and
    leaves only Le and Le2 on the ground-return inductor.
    """
    named = {}
    for path, cell in ((CORE, "urbix_core"), (STAGE1, "urbix_stage1"), (STAGE2, "urbix_stage2")):
        named[cell] = "gnd" in [port.lower() for port in netlist.subckt_ports(path, cell)]
    if len(set(named.values())) != 1:
        raise kit.KitError(f"some ground ports are called gnd and some are not ({named}), which the model cannot follow")
    aliased = named["urbix_core"]
    if aliased:
        print("the core's ground port is called gnd, which ngspice takes as node 0: only Le and Le2 "
              "return through Xlgnd, and every other ground in the core is the bench's")
    else:
        print("the core's ground is the net behind Xlgnd")
    return aliased


def network_values():
    values = {"core_ground_is_node_0": core_ground()}
    inductor_q, inductor_f = passive_model("ind_q15", r"rloss = \{2\*3\.14159265\*(?P<f>[0-9.e+]+)\*l/(?P<q>[0-9.]+)\}")
    pad_q, pad_f = passive_model("pad_rf", r"rloss = \{(?P<q>[0-9.]+)/\(2\*3\.14159265\*(?P<f>[0-9.e+]+)\*c\)\}")
    values["inductor_q"], values["inductor_f"] = inductor_q, inductor_f
    print(f"inductors (ind_q15): Q = {inductor_q:g} at {inductor_f / 1e9:g} GHz, series R = omega0 L / Q at every frequency")

    pad, values["c_pad"], values["r_pad"] = pad_on("rfin", pad_q, pad_f)
    print(f"input pad {pad.name}: {values['c_pad'] * 1e15:.1f} fF with {values['r_pad']:.0f} ohm across it (Q = {pad_q:g})")
    _, values["c_pad_out"], values["r_pad_out"] = pad_on("rfout", pad_q, pad_f)

    for key, name in (("l_ground", "Xlgnd"), ("l_vcc", "Xlvcc"), ("l_d1", "Xld1"), ("l_ch2", "Xlch2"),
                      ("l_e2", "Xle2"), ("l_d2", "Xld2")):
        values[key] = netlist.instance(TOP, name).value("l")
    emitter_net = netlist.instance(TOP, "Xle").nodes[1]
    values["l_bump"] = 0.0
    if emitter_net != "gndc":
        bumps = [item for item in netlist.instances(TOP) if item.model == "ind_q15" and item.nodes[0] == emitter_net]
        if len(bumps) != 1 or bumps[0].nodes[1] != "gnd":
            raise kit.KitError(f"{TOP}: Xle ends on {emitter_net}, which has no one inductor to gnd")
        values["l_bump"] = bumps[0].value("l")
        print(f"Le returns through {bumps[0].name}, a bump of its own ({values['l_bump'] * 1e12:.0f} pH), "
              f"and stage 2 through the ground return Xlgnd ({values['l_ground'] * 1e12:.1f} pH); "
              f"supply path Xlvcc {values['l_vcc'] * 1e12:.0f} pH")
    else:
        print(f"ground return Xlgnd {values['l_ground'] * 1e12:.1f} pH, shared by both stages' emitters; "
              f"supply path Xlvcc {values['l_vcc'] * 1e12:.0f} pH")

    devices = [("z_cin", CORE, "XCin"), ("z_rb", STAGE1, "XRB"), ("z_cc", CORE, "XCc"), ("z_cout", CORE, "XCout"),
               ("z_cdec", CORE, "XCdec"), ("z_rd1", STAGE1, "XRd1"), ("z_rd2", STAGE2, "XRd2"),
               ("z_ccas1", STAGE1, "XCcas"), ("z_rcas1", STAGE1, "XRcas"), ("z_ccas2", STAGE2, "XCcas"),
               ("z_rcas2", STAGE2, "XRcas")]
    items = [netlist.instance(path, name) for _, path, name in devices]
    for (key, _, _), item, impedance in zip(devices, items, kit_devices(items)):
        values[key] = impedance
        size = " ".join(f"{name}={item.params[name]}" for name in ("w", "l") if name in item.params)
        if impedance.imag < -abs(impedance.real):
            figure = f"{-1 / (OMEGA * impedance.imag) * 1e15:.0f} fF with {impedance.real * 1e3:.0f} mohm"
        else:
            figure = ohms(impedance)
        print(f"{item.name} in {item.path.name} ({item.model} {size}), ngspice AC at tt: {figure}")
    print("R_B runs from in1 to the bias node, which its mirror holds at AC ground")

    if not netlist.EXTRACTED_CORE.is_file():
        raise kit.KitError(f"{netlist.EXTRACTED_CORE} is missing: run make extract first")
    grounded, coupled = netlist.wiring(netlist.EXTRACTED_CORE, EXTRACTED_NODES)
    for node, farads in grounded.items():
        values[f"c_{node}"] = farads
    values["couplings"] = coupled
    where = netlist.EXTRACTED_CORE.relative_to(kit.ROOT)
    print(f"wiring capacitance from {where}, to ground: " +
          ", ".join(f"{node} {farads * 1e15:.1f} fF" for node, farads in grounded.items()))
    print("  between nodes: " + ", ".join(f"{a}-{b} {farads * 1e15:.1f} fF" for (a, b), farads in sorted(coupled.items())
                                           if farads >= 1e-15))
    return values


def first_order(device, cells):
    """Despoisse's equations 53 and 54 in bipolar form, with nothing around the transistor."""
    y11 = device[0, 0]
    z_in = 1 / y11
    r_b = z_in.real
    c_pi = -1 / (OMEGA * z_in.imag)
    omega_t = abs(device[1, 0] / y11) * OMEGA
    le = (SOURCE_OHM - r_b) / omega_t
    lb = 1 / (OMEGA**2 * c_pi) - le
    print(f"first order (Re Zin = r_b + omega_T Le, Lb + Le resonating with C_pi), {cells} cells: "
          f"r_b {r_b:.1f} ohm, C_pi {c_pi * 1e15:.0f} fF, fT {omega_t / 2 / math.pi / 1e9:.0f} GHz")
    print(f"  Le = {le * 1e12:.1f} pH, Lb = {lb * 1e12:.0f} pH")
    return le, lb


def without_mu(array):
    """The same cells with C_mu (y12) taken out of all four Y entries."""
    changed = copy.copy(array)
    mu = -array.y[0, 1]
    changed.y = array.y + np.array([[-mu, mu], [mu, -mu]])
    return changed


def pulls(amplifier, noise):
    """How far each part moves the solution: solve again with that part taken out."""
    cases = [
        ("the input pad", {"c_pad": 0.0, "r_pad": math.inf}, {}),
        ("the wiring at rfin", {"c_rfin": 0.0}, {}),
        ("Cin (shorted)", {"z_cin": 1e-9}, {}),
        ("R_B", {"z_rb": 1e12}, {}),
        ("the wiring at b1", {"c_b1": 0.0}, {}),
        ("the wiring at e1", {"c_e1": 0.0}, {}),
        ("the wiring between nodes", {"couplings": {}}, {}),
        ("inductor loss", {"inductor_q": math.inf}, {}),
        ("C_mu of Q1 (y12 of its cells)", {}, {"q1": without_mu(amplifier.cells["q1"])}),
        ("the ground return (Xlgnd shorted)", {"l_ground": 0.0}, {}),
    ]
    print("what each part is worth (solved again without it):")
    for label, changes, cells in cases:
        trial = Amplifier({**amplifier.cells, **cells}, amplifier.values)
        trial.values.update(changes)
        try:
            _, lb_without, le_without, _ = choose(trial, noise)
            print(f"  without {label}: Le {le_without * 1e12:.1f} pH, Lb {lb_without * 1e12:.0f} pH")
        except (kit.KitError, np.linalg.LinAlgError) as error:
            print(f"  without {label}: {error}")


def noise_match(amplifier, noise, le, lb):
    """Zopt of the degenerated array against what the input network presents at b1."""
    z_opt = noise.z_opt(amplifier, le)
    print(f"noise match: N1 puts Ropt at {noise.r_opt:.1f} ohm. With Le and its return, Zopt at b1 = {ohms(z_opt)}, "
          f"and the input network presents {ohms(amplifier.source(lb))}")
    best = min((noise.nf_db(amplifier, le, LB_RANGE[0] + step * (LB_RANGE[1] - LB_RANGE[0]) / LB_STEPS),
                LB_RANGE[0] + step * (LB_RANGE[1] - LB_RANGE[0]) / LB_STEPS) for step in range(LB_STEPS + 1))
    print(f"  transistor NF with that source {noise.nf_db(amplifier, le, lb):.2f} dB, NFmin "
          f"{10 * math.log10(noise.f_min):.2f} dB, least {best[0]:.2f} dB at Lb = {best[1] * 1e12:.0f} pH "
          "whatever the input match")


def stage2(rows, cells, current_ma):
    density = current_ma / cells
    ft = interpolate(rows, "ft_ghz", density)
    print(f"stage 2: {cells} cells at {density:.3f} mA (fT {ft:.0f} GHz), Ic2 = {current_ma:.2f} mA at tt")


def drawn_inductors():
    values = {}
    for name in ("Xle", "Xlb"):
        item = netlist.instance(TOP, name)
        if item.model != "ind_q15":
            raise kit.KitError(f"{TOP}: {name} is a {item.model}, not an ind_q15")
        values[name] = item.value("l")
    return values["Xle"], values["Xlb"]


def main():
    rows = read_table("tt")

    # cell count
    chosen_cells = choose_cells(rows)
    counts = {"q1": count_stage_cells(STAGE1, "b1", "e1"), "q2": count_stage_cells(STAGE1, "cb1", "c1"),
              "q3": count_stage_cells(STAGE2, "b2", "e2"), "q4": count_stage_cells(STAGE2, "cb2", "c2")}
    print(f"in the netlists: N1 = {counts['q1']} input cells and {counts['q2']} cascode cells in stage 1, "
          f"{counts['q3']} and {counts['q4']} in stage 2")

    # operating point
    figures = run_sparams()
    for name in ("ic1_ma", "ic2_ma"):
        if name not in figures["tt"]:
            raise kit.KitError(f"the sparams bench printed no {name} at tt")
    currents = {"q1": figures["tt"]["ic1_ma"], "q2": figures["tt"]["ic1_ma"],
                "q3": figures["tt"]["ic2_ma"], "q4": figures["tt"]["ic2_ma"]}
    cells = {name: Array(rows, counts[name], currents[name]) for name in counts}
    density = currents["q1"] / counts["q1"]
    print(f"at tt (sparams.ic1_ma, ic2_ma): stage 1 {currents['q1']:.3f} mA, {density:.4f} mA a cell; "
          f"stage 2 {currents['q3']:.3f} mA, {currents['q3'] / counts['q3']:.4f} mA a cell")
    print(f"Q1 from the tables: C_mu {-cells['q1'].y[0, 1].imag / OMEGA * 1e15:.1f} fF (from y12) and C_cs "
          f"{cells['q1'].substrate.imag / OMEGA * 1e15:.1f} fF over {counts['q1']} cells")

    # equations
    le_first, lb_first = first_order(cells["q1"].y, counts["q1"])
    values = network_values()
    amplifier = Amplifier(cells, values)
    alone = Amplifier(cells, {**values, "z_cc": 1e12})
    noise = Noise(rows, density, counts["q1"])
    print(f"Lb from {LB_RANGE[0] * 1e12:.0f} to {LB_RANGE[1] * 1e12:.0f} pH, each with the Le of least |S11| at "
          f"28 GHz, keeping those with S11 of {S11_AIM_DB:g} dB or less, for the least transistor noise figure")
    nf_alone, lb_alone, le_alone, _ = choose(alone, noise)
    print(f"stage 1 alone (Cc open) with every part around it: Le = {le_alone * 1e12:.1f} pH, "
          f"Lb = {lb_alone * 1e12:.0f} pH")
    nf, lb, le, reflection = choose(amplifier, noise)
    print(f"both stages with their ground returns: Le = {le * 1e12:.1f} pH, Lb = {lb * 1e12:.0f} pH, "
          f"S11 {20 * math.log10(reflection):.1f} dB and transistor NF {nf:.2f} dB at 28 GHz")
    beta = cells["q1"].y[1, 0] / cells["q1"].y[0, 0]
    r_e = amplifier.emitter(le).real
    print(f"  Le's loss with its return's, {r_e:.2f} ohm, appears at the base as R_e (1 + beta(jomega)) = "
          f"{ohms(r_e * (1 + beta))}")
    pulls(amplifier, noise)
    noise_match(amplifier, noise, le, lb)

    # the equations on the built top level
    le_drawn, lb_drawn = drawn_inductors()
    z_bench, s21_bench = bench_response(RUNS / "spec" / "sparams" / "tt")
    for label, model in (("both stages", amplifier), ("stage 1 alone", alone)):
        z_model = model.input(le_drawn, lb_drawn)
        print(f"Zin at 28 GHz with the top level's Le and Lb, {label}: {ohms(z_model)} (S11 {s11_db(z_model):.1f} dB)")
    print(f"  sparams bench at tt: {ohms(z_bench)} (S11 {s11_db(z_bench):.1f} dB)")
    print(f"S21 at 28 GHz with the top level's Le and Lb: {20 * math.log10(abs(amplifier.s21(le_drawn, lb_drawn))):.2f} dB "
          f"from the model, {20 * math.log10(abs(s21_bench)):.2f} dB from the sparams bench at tt")
    stage2(rows, counts["q3"], currents["q3"])

    # slow corner
    s21_slow = figures["slow"].get("s21_min_db")
    if s21_slow is None:
        raise kit.KitError("the sparams bench printed no s21_min_db at slow")
    slow_ok = s21_slow >= 13
    print(f"S21 at slow, least in 26.5 to 29.5 GHz: {s21_slow:.2f} dB, {'meets' if slow_ok else 'misses'} 13 dB")

    # against the top level
    print(f"steps: Le is written to {LE_STEP * 1e12:.0f} pH and Lb to {LB_STEP * 1e12:.0f} pH")
    agree = True
    for name, solved, drawn, step in (("Le", le, le_drawn, LE_STEP), ("Lb", lb, lb_drawn, LB_STEP)):
        off = abs(solved - drawn) > step
        agree = agree and not off
        print(f"{name}: {solved * 1e12:.1f} pH from the equations, {drawn * 1e12:.1f} pH in "
              f"{TOP.relative_to(kit.ROOT)}, {'more than one step apart' if off else 'within one step'}")
    print(f"N1: {chosen_cells} cells from the tables, {counts['q1']} in {STAGE1.relative_to(kit.ROOT)}")
    agree = agree and chosen_cells == counts["q1"]
    return 0 if agree and slow_ok else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (kit.KitError, MeasureError) as error:
        print(f"size: {error}", file=sys.stderr)
        sys.exit(2)
