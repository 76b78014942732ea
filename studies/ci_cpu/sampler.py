"""CPU seconds of every simulator and flow process, read from /proc once a second, by run folder."""

import argparse
import json
import os
import time

TOOLS = {"ngspice", "iverilog", "vvp", "magic", "netgen", "klayout", "openroad", "openroad.bin", "yosys",
         "yosys.bin", "yosys-abc", "sta", "sta.bin",
         "python3", "python"}


def read_process(pid, tick):
    with open(f"/proc/{pid}/comm") as handle:
        command = handle.read().strip()
    if command not in TOOLS:
        return None
    with open(f"/proc/{pid}/stat") as handle:
        fields = handle.read().rsplit(")", 1)[1].split()
    cwd = os.readlink(f"/proc/{pid}/cwd")
    # utime and stime are fields 14 and 15 of stat, starttime field 22
    return f"{pid}:{fields[19]}", command, cwd, (int(fields[11]) + int(fields[12])) / tick


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", help="JSON file, rewritten every second")
    parser.add_argument("--under", required=True, help="count only processes working below this folder")
    args = parser.parse_args()
    tick = os.sysconf("SC_CLK_TCK")
    seen = {}
    while True:
        for pid in filter(str.isdigit, os.listdir("/proc")):
            try:
                found = read_process(pid, tick)
            except OSError:
                continue
            if found and found[2].startswith(args.under):
                seen[found[0]] = found[1:]
        with open(args.out + ".tmp", "w") as handle:
            json.dump(seen, handle)
        os.replace(args.out + ".tmp", args.out)
        time.sleep(1)


if __name__ == "__main__":
    main()
