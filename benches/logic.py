"""Logic bench: the cocotb closed-loop tests and the reset test, both in Icarus."""

import os
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["clock_gate.sv", "div_counter.sv", "regs.sv", "band_search.sv", "lock_detect.sv", "standby_ctrl.sv",
       "startup_seq.sv", "lhs_ctrl.sv"]
TESTS = ROOT / "tests" / "cocotb"
SEED = 20261222
RESET_PASS = "reset test: pass"


class BenchError(RuntimeError):
    """The bench could not run or could not read what it ran."""


def parse_results(path):
    """Tests and failed tests in a cocotb results file (JUnit XML).

    A test that failed, erred or was skipped counts as failed, and a file with no test in it
    is an error, because a bench that ran nothing has passed nothing.
    """
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    cases = tree.getroot().iter("testcase")
    names, failed = [], []
    for case in cases:
        name = case.get("name")
        if not name:
            raise BenchError(f"{path}: a test case has no name")
        names.append(name)
        if any(case.find(tag) is not None for tag in ("failure", "error", "skipped")):
            failed.append(name)
    if not names:
        raise BenchError(f"{path} holds no test")
    return names, failed


def parse_reset_log(text):
    """1 when the reset test printed its pass line and nothing failed, else 0."""
    lines = text.splitlines()
    if any(line.startswith("reset test: fail") for line in lines):
        return 0
    return 1 if RESET_PASS in lines else 0


def require_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    try:
        from cocotb_tools.runner import get_runner  # noqa: F401
    except ImportError as error:
        raise BenchError(f"cocotb cannot be imported: {error}") from error


def run_cocotb(folder, test_filter=None):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = folder / "cocotb"
    runner.build(sources=[ROOT / "rtl" / name for name in RTL], hdl_toplevel="lhs_ctrl", build_dir=build,
                 build_args=["-g2012"], timescale=("1ns", "1ps"), always=True, clean=True)
    results = build / "results.xml"
    # the runner hands its own sys.path to the simulator's Python
    sys.path[:0] = [str(TESTS), str(ROOT)]
    runner.test(test_module="test_lhs_ctrl", hdl_toplevel="lhs_ctrl", build_dir=build, test_dir=build,
                results_xml=str(results), seed=SEED, test_filter=test_filter)
    return parse_results(results)


def run_reset(folder):
    binary = folder / "reset_tb.vvp"
    sources = [str(TESTS / "reset_tb.sv")] + [str(ROOT / "rtl" / name) for name in RTL]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "reset_tb"] + sources, check=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    print(run.stdout, end="")
    return parse_reset_log(run.stdout) if run.returncode == 0 else 0


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve() / "logic_run"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    test_filter = "|".join(arguments) or None
    try:
        require_tools()
        names, failed = run_cocotb(folder, test_filter)
        reset_passed = run_reset(folder)
    except (BenchError, subprocess.CalledProcessError) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 1
    names.append("reset_test")
    if not reset_passed:
        failed.append("reset_test")
    for name in failed:
        print(f"failed: {name}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"failures = {len(failed)}")
    print(f"tests = {len(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
