"""CPU-minutes by bench from the sampler's record of a sign-off run."""

import argparse
import collections
import json
import re
import sys

RUN = re.compile(r"/build/(?:signoff|release)/(?P<config>[^/]+)/(?P<kind>spec|faults)/(?P<bench>[^/]+)/(?P<run>[^/]+)")


class TableError(Exception):
    pass


def by_bench(record):
    """{(config, bench or fault): [(run folder, CPU-minutes)]}; processes outside a run go to 'other'."""
    runs = collections.defaultdict(float)
    for key, entry in record.items():
        if not (isinstance(entry, list) and len(entry) == 3):
            raise TableError(f"record {key} is not [command, folder, seconds]")
        _, folder, seconds = entry
        if not isinstance(seconds, (int, float)) or seconds < 0:
            raise TableError(f"record {key} has no CPU seconds")
        match = RUN.search(folder)
        if folder.endswith("/build/flow") or "/build/flow/" in folder:
            # the flow bench works in its own folder, outside its run folder
            runs[("lockhalfstep", "flow", "flow")] += seconds / 60
        elif match:
            name = match["bench"] + (" (fault)" if match["kind"] == "faults" else "")
            runs[(match["config"], name, match["run"])] += seconds / 60
        else:
            runs[("other", "other", folder)] += seconds / 60
    benches = collections.defaultdict(list)
    for (config, name, run), minutes in runs.items():
        benches[(config, name)].append((run, minutes))
    return benches


def table(benches):
    lines = ["| Configuration | Bench | Runs | Largest run (CPU-minutes) | Total (CPU-minutes) |",
             "|---|---|---|---|---|"]
    for (config, name), runs in sorted(benches.items()):
        run, largest = max(runs, key=lambda item: item[1])
        total = sum(minutes for _, minutes in runs)
        lines.append(f"| {config} | {name} | {len(runs)} | {largest:.1f} ({run}) | {total:.1f} |")
    total = sum(minutes for runs in benches.values() for _, minutes in runs)
    lines.append(f"| all | | | | {total:.1f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record")
    args = parser.parse_args()
    try:
        with open(args.record) as handle:
            record = json.load(handle)
        if not record:
            raise TableError("the record holds no process")
        print(table(by_bench(record)))
    except (OSError, ValueError, TableError) as error:
        print(f"cpu table: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
