"""Kit model lines and corners for the design scripts (tables, size)."""

import os
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "urbix.limits.toml"

PROCESS_LIBS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
HBT_LIBS = {None: "hbt_typ", "wcs": "hbt_wcs", "bcs": "hbt_bcs"}
RES_LIBS = {None: "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}
CAP_LIBS = {None: "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}
DIO_LIBS = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}


class KitError(RuntimeError):
    pass


def corners():
    """The locked corners, in file order."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    if not table.get("corner"):
        raise KitError(f"no corners in {LIMITS}")
    return table["corner"]


def models_dir():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (path / "models" / "cornerHBT.lib").is_file():
        raise KitError(f"IHP SG13G2 models not found under {path}")
    return path


def header(corner):
    """The .lib, .temp and osdi lines of one corner, as signoff writes them."""
    base = models_dir()
    models = base / "models"
    process = corner["process"]
    lines = [
        f".lib {models}/cornerMOSlv.lib {PROCESS_LIBS[process]}",
        f".lib {models}/cornerMOShv.lib {PROCESS_LIBS[process]}",
        f".lib {models}/cornerRES.lib {RES_LIBS[corner.get('res')]}",
        f".lib {models}/cornerCAP.lib {CAP_LIBS[corner.get('cap')]}",
        f".lib {models}/cornerHBT.lib {HBT_LIBS[corner.get('hbt')]}",
        f".lib {models}/cornerDIO.lib {DIO_LIBS[process]}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    base = models_dir()
    names = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    lines = [f"osdi {base / 'osdi' / name}" for name in names]
    return "set num_threads=1\nset numdgt=12\n" + "\n".join(lines) + "\n"


def run_ngspice(deck, folder, name):
    """Run one deck in its own folder and return what ngspice printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            timeout=1800)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "error" in log.lower():
        raise KitError(f"ngspice failed on {path}: see {folder / (name + '.log')}")
    return log


def printed(log, name):
    """Every value that a deck's `print name` wrote into the log, in order."""
    values = []
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            values.append(float(words[2]))
    return values
