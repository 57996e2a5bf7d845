"""Run `signoff sim`, one command at a time or side by side, keeping its output, exit code and time."""

import argparse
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


# what every generated record says about the netlists its runs used
EXTRACTED_NOTE = ("signoff/urbix.toml gives urbix_core its layout, so the core ran as drawn and extracted (capacitance "
                  "only) and urbix_ref from its schematic. signoff calls each verdict 'on the schematic' and each "
                  "run 'Schematic of urbix_ref' because the reference has no layout.")


def summary(record):
    """The closing sentence of a record: how many runs, their wall time and CPU, and how they ran."""
    # side by side, the whole script's elapsed time is the wall time; one at a time, the sum
    wall = record.get("elapsed_s") or sum(entry["wall_s"] for entry in record["runs"])
    cpu = sum(entry["cpu_s"] for entry in record["runs"])
    how = (f", the {record['side_by_side']} runs side by side." if record.get("side_by_side")
           else ", one command at a time.")
    cores = f"{record['cores']} core" + ("" if record["cores"] == 1 else "s")
    return (f"The {len(record['runs'])} runs took {wall / 60:.1f} min of wall time and {cpu / 60:.1f} min of "
            f"CPU, with {cores} for each signoff command{how}")


def write_config(path, text):
    """Write a configuration and have signoff read it before anything runs."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    result = subprocess.run(["signoff", "validate", relative(path)], cwd=kit.ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise kit.KitError(f"signoff does not accept {relative(path)}: {(result.stdout + result.stderr).strip()}")


def _argv(config, benches, corner, folder, tag, samples):
    out = Path(folder) / "runs" / f"{tag}_{corner}"
    return ["signoff", "sim", relative(config), *benches, "--corner", corner, "--samples", str(samples),
            "-j", str(CORES), "--out", relative(out)]


def _entry(argv, benches, corner, folder, tag, samples, stdout, stderr, returncode, wall, cpu):
    log = Path(folder) / "logs" / f"{tag}_{corner}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(stdout)
    log.with_suffix(".stderr").write_text(stderr)
    # signoff exits 1 when a bench fails or a row is missed, which the tables show
    if returncode not in (0, 1):
        raise kit.KitError(f"{' '.join(argv)} exited {returncode}: see {relative(log)}")
    return {"tag": tag, "corner": corner, "benches": benches, "samples": samples, "argv": argv,
            "log": relative(log), "returncode": returncode, "wall_s": wall, "cpu_s": cpu}


def sim(config, benches, corner, folder, tag, samples=0):
    """One `signoff sim`, its stdout in logs/TAG_CORNER.log and its stderr beside it."""
    argv = _argv(config, benches, corner, folder, tag, samples)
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
    return _entry(argv, benches, corner, folder, tag, samples, result.stdout, result.stderr,
                  result.returncode, wall, cpu)


def sims(config, runs, folder, tag):
    """`signoff sim` runs side by side, each (benches, corner, samples) or (benches, corner, samples,
    tag of its own), each with its own CPU time from wait4; returns their entries in the order given."""
    jobs = {}
    for place, (benches, corner, samples, *own) in enumerate(runs):
        run_tag = own[0] if own else tag
        argv = _argv(config, benches, corner, folder, run_tag, samples)
        print("running: " + " ".join(argv), flush=True)
        out = Path(folder) / "logs" / f"{run_tag}_{corner}.out"
        err = out.with_suffix(".err")
        out.parent.mkdir(parents=True, exist_ok=True)
        with open(out, "w") as stdout, open(err, "w") as stderr:
            process = subprocess.Popen(argv, cwd=kit.ROOT, stdout=stdout, stderr=stderr, text=True)
        jobs[process.pid] = (place, run_tag, benches, corner, samples, argv, out, err, time.monotonic())
    entries = {}
    deadline = time.monotonic() + TIMEOUT_S
    try:
        while jobs:
            if time.monotonic() > deadline:
                raise kit.KitError(f"{tag} runs went past {TIMEOUT_S} s")
            pid, status, usage = os.wait4(-1, os.WNOHANG)
            if pid == 0:
                time.sleep(5)
                continue
            if pid not in jobs:
                continue
            place, run_tag, benches, corner, samples, argv, out, err, start = jobs.pop(pid)
            entries[place] = _entry(argv, benches, corner, folder, run_tag, samples, out.read_text(), err.read_text(),
                                    os.waitstatus_to_exitcode(status), time.monotonic() - start,
                                    usage.ru_utime + usage.ru_stime)
            out.unlink()
            err.unlink()
    finally:
        for pid in jobs:
            os.kill(pid, 9)
    return [entries[place] for place in range(len(runs))]


def check_stderr(root, entry):
    path = (Path(root) / entry["log"]).with_suffix(".stderr")
    if not path.is_file():
        raise kit.KitError(f"{path}: file missing")
    text = path.read_text().strip()
    if text:
        raise kit.KitError(f"{' '.join(entry['argv'])} wrote to stderr, which the tables cannot place: {text[:300]}")


def record_steps(description, run, render, record_path, doc_path, target, what="the runs"):
    """The two steps of a record script: run and write the document (default), or only write it
    from the last record."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("step", nargs="?", choices=["run", "table"], default="run",
                        help=f"run {what} and write the table (default), or only write it from the last runs")
    arguments = parser.parse_args()
    if arguments.step == "run":
        run()
    if not record_path.is_file():
        raise kit.KitError(f"{record_path} is missing: run make {target} first")
    doc_path.write_text(render(json.loads(record_path.read_text())))
    print(f"wrote {doc_path.relative_to(kit.ROOT)}")
    return 0
