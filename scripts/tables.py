#!/usr/bin/env python3
"""npn13G2 unit-cell tables over collector current at each locked corner (make tables).

Generated output: tables/npn13g2_<corner>.csv, one row for each base-emitter voltage.
"""

import sys
from pathlib import Path

import numpy as np

import kit

FREQUENCY = 28e9
VCE = 0.6
VBE_STEPS = np.round(np.arange(0.72, 0.981, 0.01), 3)
BOLTZMANN = 1.380649e-23
T0 = 290.0

# Source impedances for the noise fit: a short, two resistors and an inductive one near Zopt
SOURCES = [(1e-3, 0.0), (300.0, 0.0), (1000.0, 0.0), (300.0, 800.0)]

# Common-emitter Y parameters at FREQUENCY in mS, with the substrate at AC ground. ycs is the
# part of y22 that flows into the substrate rather than the emitter.
Y_NAMES = ["y11", "y12", "y21", "y22", "ycs"]


def deck(corner):
    reactance = SOURCES[3][1]
    inductance = reactance / (2 * np.pi * FREQUENCY)
    lines = [f"npn13G2 unit cell at {corner['name']}", kit.header(corner), f"""
.param vbe=0.85 rsrc=50 lsrc=1f
VC vc 0 {VCE}
LC vc c 1m
RL c 0 10 noisy=0
Vs s 0 dc 0 ac 1
Rs s a {{rsrc}} noisy=0
Ls a a2 {{lsrc}}
Cb a2 b 1
VB vb 0 {{vbe}}
LB vb b 1m
XQ c b 0 0 npn13G2 Nx=1

* small-signal unit, driven at the base, then at the collector, with its substrate on a source of its own
VC2 c2 0 dc {VCE} ac 0
VB2 b2x 0 dc {{vbe}} ac 1
VS2 s2 0 dc 0
XQ2 c2 b2x 0 s2 npn13G2 Nx=1

.control
set sqrnoise
"""]
    body = []
    for vbe in VBE_STEPS:
        body.append(f"alterparam vbe={vbe}")
        for index, (resistance, react) in enumerate(SOURCES):
            l_value = inductance if react else 1e-15
            body.append(f"alterparam rsrc={resistance}")
            body.append(f"alterparam lsrc={l_value}")
            body.append("reset")
            if index == 0:
                body.append("op")
                body.append("let ic = -i(vc2)")
                body.append(f'echo "row {vbe}"')
                body.append("print ic")
                body.append(f"ac lin 1 {FREQUENCY} {FREQUENCY}")
                body.append("let y21 = -vc2#branch")
                body.append("let y11 = -vb2#branch")
                body.append("let y21r = real(y21)")
                body.append("let y21i = imag(y21)")
                body.append("let y11r = real(y11)")
                body.append("let y11i = imag(y11)")
                body.append("print y21r y21i y11r y11i")
                body.append("alter vb2 ac=0")
                body.append("alter vc2 ac=1")
                body.append(f"ac lin 1 {FREQUENCY} {FREQUENCY}")
                body.append("let y12 = -vb2#branch")
                body.append("let y22 = -vc2#branch")
                body.append("let ycs = vs2#branch")
                body.append("alter vb2 ac=1")
                body.append("alter vc2 ac=0")
                body.append("let y12r = real(y12)")
                body.append("let y12i = imag(y12)")
                body.append("let y22r = real(y22)")
                body.append("let y22i = imag(y22)")
                body.append("let ycsr = real(ycs)")
                body.append("let ycsi = imag(ycs)")
                body.append("print y12r y12i y22r y22i ycsr ycsi")
                body.append("ac lin 1 1e6 1e6")
                body.append("let g0 = real(-vc2#branch)")
                body.append("print g0")
            body.append(f"noise v(c) Vs lin 1 {FREQUENCY} {FREQUENCY}")
            body.append(f"let nin{index} = inoise_spectrum")
            body.append(f"print nin{index}")
    return "\n".join(lines) + "\n".join(body) + "\n.endc\n.end\n"


def parse(output):
    rows = []
    current = None
    for line in output.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "row":
            current = {"vbe": float(words[1]), "noise": {}, "values": {}}
            rows.append(current)
        elif len(words) == 3 and words[1] == "=" and current is not None:
            current["values"][words[0]] = float(words[2])
    for row in rows:
        values = row.pop("values")
        try:
            row["ic"] = values["ic"]
            row["gm"] = values["g0"]
            row["y21"] = complex(values["y21r"], values["y21i"])
            row["y11"] = complex(values["y11r"], values["y11i"])
            row["y12"] = complex(values["y12r"], values["y12i"])
            row["y22"] = complex(values["y22r"], values["y22i"])
            row["ycs"] = complex(values["ycsr"], values["ycsi"])
        except KeyError as missing:
            raise kit.KitError(f"no {missing} in the ngspice output at vbe={row['vbe']}") from None
        for index in range(len(SOURCES)):
            if f"nin{index}" in values:
                row["noise"][index] = values[f"nin{index}"]
        if len(row["noise"]) != len(SOURCES) or "y21" not in row or "gm" not in row:
            raise kit.KitError(f"incomplete ngspice output at vbe={row['vbe']}")
    if len(rows) != len(VBE_STEPS):
        raise kit.KitError(f"{len(rows)} rows read, {len(VBE_STEPS)} expected")
    return rows


def noise_parameters(noise):
    """Fit |vn + Zs in|^2 to the four source impedances; return NFmin, Rn, Zopt."""
    matrix = []
    for resistance, reactance in SOURCES:
        matrix.append([1.0, resistance**2 + reactance**2, 2 * resistance, 2 * reactance])
    values = [noise[index] for index in range(len(SOURCES))]
    en2, in2, corr_re, corr_im = np.linalg.solve(np.array(matrix), np.array(values))
    x_opt = -corr_im / in2
    r_opt = np.sqrt(en2 / in2 - corr_im**2 / in2**2)
    f_min = 1 + (2 * r_opt * in2 + 2 * corr_re) / (4 * BOLTZMANN * T0)
    r_n = en2 / (4 * BOLTZMANN * T0)
    return 10 * np.log10(f_min), r_n, r_opt, x_opt


def main():
    out = Path(kit.ROOT) / "tables"
    out.mkdir(exist_ok=True)
    for corner in kit.corners():
        output = kit.run_ngspice(deck(corner), kit.ROOT / "build" / "tables" / corner["name"], "tables")
        rows = parse(output)
        path = out / f"npn13g2_{corner['name']}.csv"
        with open(path, "w") as handle:
            handle.write(f"# Generated by scripts/tables.py (make tables): one npn13G2 cell at {corner['name']}, "
                         f"Vce {VCE} V, noise parameters at {FREQUENCY / 1e9:g} GHz\n")
            handle.write("vbe_v,ic_ma,gm_ms,ft_ghz,nfmin_db,rn_ohm,ropt_ohm,xopt_ohm,rin_ohm,cin_ff,"
                         + ",".join(f"{name}_{part}_ms" for name in Y_NAMES for part in ("re", "im")) + "\n")
            for row in rows:
                nfmin, r_n, r_opt, x_opt = noise_parameters(row["noise"])
                ft = abs(row["y21"] / row["y11"]) * FREQUENCY
                z_in = 1 / row["y11"]
                c_in = row["y11"].imag / (2 * np.pi * FREQUENCY)
                handle.write(f"{row['vbe']:.3f},{row['ic'] * 1e3:.5g},{row['gm'] * 1e3:.5g},{ft / 1e9:.4g},"
                             f"{nfmin:.4f},{r_n:.4g},{r_opt:.4g},{x_opt:.4g},{z_in.real:.4g},{c_in * 1e15:.4g},"
                             + ",".join(f"{row[name].real * 1e3:.6g},{row[name].imag * 1e3:.6g}" for name in Y_NAMES)
                             + "\n")
        print(f"{path.relative_to(kit.ROOT)}: {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
