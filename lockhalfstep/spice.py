"""ngspice for the command benches: batch runs, a paused session, and their logs and waves."""

import re
import resource
import subprocess
from pathlib import Path

import numpy as np


class BenchError(RuntimeError):
    """A simulation that failed or a result that cannot be read."""


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

FAILURES = (r"^\s*Error", r"Transient solution failed", r"timestep too small",
            r"could not find a valid modelname")


def check_log(name, text, log_path):
    for pattern in FAILURES:
        found = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
        if found:
            raise BenchError(f"{name}: ngspice reported '{found.group(0).strip()}'; see {log_path}")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(deck_text, folder, name):
    """Run one deck in batch mode; returns the log text and the CPU seconds it took."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    before = cpu_seconds()
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    cpu_s = cpu_seconds() - before
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode}; see {log}")
    check_log(name, text, log)
    return text, cpu_s


class Session:
    """ngspice in pipe mode, so a transient can be paused, read and resumed."""

    MARKER = "@@lockhalfstep@@"

    def __init__(self, deck_text, folder, name):
        self.folder = Path(folder)
        self.name = name
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        (self.folder / f"{name}.sp").write_text(deck_text)
        self.log_path = self.folder / f"{name}.log"
        self.log = open(self.log_path, "w")
        self.cpu_before = cpu_seconds()
        try:
            self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            raise BenchError("ngspice is not on PATH") from None

    def command(self, *lines):
        text = "".join(f"{line}\n" for line in lines) + f"echo {self.MARKER}\n"
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"{self.name}: ngspice stopped; see {self.log_path}") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                self.log.flush()
                raise BenchError(f"{self.name}: ngspice stopped; see {self.log_path}")
            if line.strip() == self.MARKER:
                break
            output.append(line)
        reply = "".join(output)
        self.log.write(reply)
        self.log.flush()
        check_log(self.name, reply, self.log_path)
        return reply

    def run_until(self, time_s, wave_path, vectors, names):
        """Resume the paused transient until past time_s, then write and read its waves.

        Fails when the transient ends before time_s (its own stop time is too early), since
        every later resume would then find no job and the run would go round without end."""
        self.command("delete all", f"stop when time > {time_s}")
        self.command("resume")
        self.command(f"wrdata {Path(wave_path).name} {vectors}")
        waves = read_waves(wave_path, names)
        reached_until(waves["time"][-1], time_s, self.name)
        return waves

    def close(self):
        """Ends ngspice and returns its CPU seconds."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.communicate()
        self.log.close()
        return cpu_seconds() - self.cpu_before


def reached_until(last_s, time_s, name, tolerance_s=1e-12):
    """A paused transient must have reached the time it was resumed to."""
    if last_s < time_s - tolerance_s:
        raise BenchError(f"{name}: the transient ended at {last_s * 1e6:.4f} us, before the "
                         f"{time_s * 1e6:.4f} us it was resumed to")


def transient_points(log_text):
    found = re.findall(r"Transient timepoints\s*=?\s*(\d+)", log_text, re.IGNORECASE)
    if not found:
        raise BenchError("the log has no count of transient timepoints")
    return int(found[-1])


def read_waves(path, names):
    """wrdata written with wr_singlescale: one time column, then one column a vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 1 + len(names) or data.shape[0] < 10:
        raise BenchError(f"{path} holds {data.shape}, expected {1 + len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise BenchError(f"{path}: time runs backwards")
    waves = {"time": data[:, 0]}
    for index, name in enumerate(names):
        waves[name] = data[:, index + 1]
    return waves
