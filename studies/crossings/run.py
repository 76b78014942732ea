"""Run the crossings study: each bench at each crossing through signoff sim, two runs at once."""

import argparse
import datetime
import json
import os
import shlex
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor

CONFIG = "studies/crossings/crossings.toml"
OUT = "build/crossings"
BENCHES = ["bias", "pump", "phases", "ring", "divider"]


def git(*words):
    return subprocess.run(["git", *words], capture_output=True, text=True, check=True).stdout.strip()


def ring_revision():
    """Last commit that touched circuits/ring.spice, with a mark when the file differs from it."""
    commit = git("log", "-1", "--format=%h", "--", "circuits/ring.spice")
    changed = git("status", "--porcelain", "--", "circuits/ring.spice")
    return f"{commit}+changed" if changed else commit


def folder_of(bench, crossing, tag):
    return os.path.join(OUT, f"{bench}.{crossing}" + (f".{tag}" if tag else ""))


def run_one(bench, crossing, tag, source, lock):
    folder = folder_of(bench, crossing, tag)
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing, "-j", "1", "--samples", "0", "--out", folder]
    record = {
        "bench": bench,
        "crossing": crossing,
        "command": shlex.join(command),
        "commit": git("rev-parse", "--short=12", "HEAD"),
        "ring_revision": ring_revision(),
        "changed": git("status", "--porcelain", "--", "circuits", "benches").splitlines(),
        "source": source,
        "started": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
    }
    with lock:
        print(f"start {bench} at {crossing}", flush=True)

    # post scripts call python3, which should be this interpreter's
    environment = dict(os.environ, PATH=os.path.dirname(sys.executable) + os.pathsep + os.environ["PATH"])

    # wait4 gives this run's own CPU, ngspice and the post script included
    with open(f"{folder}.log", "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    record["exit"] = process.returncode
    record["cpu_minutes"] = round((usage.ru_utime + usage.ru_stime) / 60, 3)

    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "study.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    with lock:
        print(f"done  {bench} at {crossing}: exit {record['exit']}, {record['cpu_minutes']} CPU minutes", flush=True)
    return record


def main():
    with open(CONFIG, "rb") as handle:
        crossings = [corner["name"] for corner in tomllib.load(handle)["corner"]]
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", nargs="+", default=BENCHES, choices=BENCHES)
    parser.add_argument("--crossing", nargs="+", default=crossings, choices=crossings)
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    parser.add_argument("--tag", default="", help="suffix of the run folders, for a second revision of a block")
    parser.add_argument("--source", default="", help="where a changed circuit came from, as the table should say")
    args = parser.parse_args()

    os.makedirs(OUT, exist_ok=True)
    lock = threading.Lock()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_one, bench, crossing, args.tag, args.source, lock)
                   for bench in args.bench for crossing in args.crossing]
        records = [future.result() for future in futures]
    broken = [record for record in records if record["exit"] not in (0, 1)]
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
