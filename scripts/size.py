#!/usr/bin/env python3
"""Stage-1 sizing from the npn13G2 tables by the degenerated-cascode equations (make size).

The equations are those of the inductively degenerated stage in Despoisse's thesis, "5G 28 GHz
High Efficiency Integrated Phased Array Transceivers", chapter 2, section III.1.b.
"""

import csv
import math
import subprocess
import sys

import kit

FREQUENCY = 28e9
SOURCE_OHM = 50.0
STAGE1_BUDGET_MA = 4.2
STAGE2_BUDGET_MA = 4.0
STAGE2_DENSITY_MA = 0.5
EMITTER_UM = 0.9


def read_table(name):
    path = kit.ROOT / "tables" / f"npn13g2_{name}.csv"
    if not path.is_file():
        raise kit.KitError(f"{path} is missing: run make tables first")
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(lines)]
    if len(rows) < 5:
        raise kit.KitError(f"{path} holds {len(rows)} rows")
    return rows


def interpolate(rows, key, ic_ma):
    points = sorted((row["ic_ma"], row[key]) for row in rows)
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= ic_ma <= x1:
            return y0 + (y1 - y0) * (ic_ma - x0) / (x1 - x0)
    raise kit.KitError(f"{ic_ma} mA lies outside the table")


def stage1(rows):
    best = min(rows, key=lambda row: row["nfmin_db"])
    print(f"J_opt (least NFmin at tt): {best['ic_ma']:.3f} mA a cell, NFmin {best['nfmin_db']:.2f} dB, "
          f"Ropt {best['ropt_ohm']:.0f} ohm a cell")
    cells = round(best["ropt_ohm"] / SOURCE_OHM)
    density = best["ic_ma"]
    print(f"noise match at J_opt: N1 = Ropt / 50 = {cells} cells, Ic1 = {cells * density:.2f} mA")

    # Current budget binds: walk down the density until N1 J meets it with Ropt(J)/N1 = 50 ohm
    if cells * density > STAGE1_BUDGET_MA:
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
    ft = interpolate(rows, "ft_ghz", density) * 1e9
    rb = interpolate(rows, "rin_ohm", density) / cells
    cpi = interpolate(rows, "cin_ff", density) * cells * 1e-15
    xopt = interpolate(rows, "xopt_ohm", density) / cells
    nfmin = interpolate(rows, "nfmin_db", density)
    omega = 2 * math.pi * FREQUENCY
    le = (SOURCE_OHM - rb) / (2 * math.pi * ft)
    lb_match = 1 / (omega**2 * cpi) - le
    lb_noise = xopt / omega - le
    print(f"fT {ft / 1e9:.0f} GHz, r_b {rb:.1f} ohm, C_pi {cpi * 1e15:.0f} fF, Xopt {xopt:.1f} ohm, "
          f"NFmin {nfmin:.2f} dB")
    print(f"Le = (50 - r_b) / omega_T = {le * 1e12:.1f} pH")
    print(f"Lb for resonance with C_pi = {lb_match * 1e12:.0f} pH, for Xopt = {lb_noise * 1e12:.0f} pH")
    return cells, density


def stage2(rows):
    cells = round(STAGE2_BUDGET_MA / STAGE2_DENSITY_MA)
    ft = interpolate(rows, "ft_ghz", STAGE2_DENSITY_MA)
    print(f"stage 2: {cells} cells at {STAGE2_DENSITY_MA} mA (fT {ft:.0f} GHz), Ic2 = {cells * STAGE2_DENSITY_MA:.1f} mA")


def drawn_values():
    """Lb and Le as they stand in the top level, after tuning on the sparams bench."""
    values = {}
    for line in (kit.ROOT / "spice" / "urbix_lna.spice").read_text().splitlines():
        words = line.split()
        if len(words) == 5 and words[0] in ("Xlb", "Xle") and words[3] == "ind_q15":
            values[words[0][1:]] = words[4].split("=", 1)[1]
    if set(values) != {"lb", "le"}:
        raise kit.KitError("Xlb or Xle not found in spice/urbix_lna.spice")
    print(f"in the top level after tuning on the sparams bench: Lb = {values['lb']}, Le = {values['le']} "
          "(the pad, Cin, R_B and C_mu move both from the equations' values)")


def slow_check():
    command = ["signoff", "sim", "signoff/urbix.toml", "sparams", "--corner", "slow"]
    result = subprocess.run(command, cwd=kit.ROOT, capture_output=True, text=True)
    print(result.stdout.strip())
    if result.returncode != 0:
        print(result.stderr.strip(), file=sys.stderr)
        raise kit.KitError("the sparams bench failed at slow")
    figures = {}
    for word in result.stdout.replace(",", " ").split():
        if "=" in word:
            name, value = word.split("=", 1)
            try:
                figures[name] = float(value)
            except ValueError:
                pass
    if "s21_min_db" not in figures:
        raise kit.KitError("the sparams bench printed no s21_min_db at slow")
    verdict = "meets" if figures["s21_min_db"] >= 13 else "misses"
    print(f"S21 at slow, least in 26.5 to 29.5 GHz: {figures['s21_min_db']:.2f} dB, {verdict} 13 dB")
    return figures["s21_min_db"] >= 13


def main():
    rows = read_table("tt")
    stage1(rows)
    stage2(rows)
    drawn_values()
    return 0 if slow_check() else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except kit.KitError as error:
        print(f"size: {error}", file=sys.stderr)
        sys.exit(2)
