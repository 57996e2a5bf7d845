"""Run `signoff sim` one command at a time, keeping its output, exit code and time."""

import json
import os
import resource
import subprocess
import time
from pathlib import Path

import kit

# cores for one signoff command: URBIX_CORES, two unless it says otherwise
CORES = int(os.environ.get("URBIX_CORES", "2"))
TIMEOUT_S = 3 * 3600


def relative(path):
    return str(Path(path).resolve().relative_to(kit.ROOT))


def toml_line(key, value):
    return f"{key} = {json.dumps(value)}"


def write_config(path, text):
    """Write a configuration and have signoff read it before anything runs."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    result = subprocess.run(["signoff", "validate", relative(path)], cwd=kit.ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise kit.KitError(f"signoff does not accept {relative(path)}: {(result.stdout + result.stderr).strip()}")


def sim(config, benches, corner, folder, tag, samples=0):
    """One `signoff sim`, its stdout in logs/TAG_CORNER.log and its stderr beside it."""
    out = Path(folder) / "runs" / f"{tag}_{corner}"
    log = Path(folder) / "logs" / f"{tag}_{corner}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    argv = ["signoff", "sim", relative(config), *benches, "--corner", corner, "--samples", str(samples),
            "-j", str(CORES), "--out", relative(out)]
    print("running: " + " ".join(argv), flush=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        result = subprocess.run(argv, cwd=kit.ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise kit.KitError(f"{' '.join(argv)} ran past {TIMEOUT_S} s") from None
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    log.write_text(result.stdout)
    log.with_suffix(".stderr").write_text(result.stderr)
    # signoff exits 1 when a bench fails or a row is missed, which the tables show
    if result.returncode not in (0, 1):
        raise kit.KitError(f"{' '.join(argv)} exited {result.returncode}: see {relative(log)}")
    return {"tag": tag, "corner": corner, "benches": benches, "samples": samples, "argv": argv,
            "log": relative(log), "returncode": result.returncode, "wall_s": wall, "cpu_s": cpu}


def check_stderr(root, entry):
    path = (Path(root) / entry["log"]).with_suffix(".stderr")
    if not path.is_file():
        raise kit.KitError(f"{path}: file missing")
    text = path.read_text().strip()
    if text:
        raise kit.KitError(f"{' '.join(entry['argv'])} wrote to stderr, which the tables cannot place: {text[:300]}")
