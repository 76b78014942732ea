"""Flow bench: the control logic through the stock OpenROAD flow on sky130hd, then its figures."""

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lockhalfstep.flowreport import FlowReportError, figures  # noqa: E402

FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
STAGES = "sky130hd/lhs_ctrl/base"
CORES = 2
ORDER = ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns",
         "route_violations", "antenna_violations", "power_mw", "gray_paths"]


class BenchError(RuntimeError):
    """The flow could not run or did not finish."""


def require_tools():
    for tool in ("make", "yosys", "openroad", "sta"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    if not (Path(os.environ["FLOW_HOME"]) / "Makefile").is_file():
        raise BenchError(f"no ORFS Makefile in {os.environ['FLOW_HOME']}")


def run(command, log, env=None):
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=WORK, stdout=output, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise BenchError(f"{command[0]} stopped with exit code {done.returncode} (see {log}):\n" + "\n".join(tail))


def run_flow():
    # Every run starts from an empty work folder, so no stage is skipped on stale results.
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    run(["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", "finish"], WORK / "flow.log")

    results = WORK / "results" / STAGES
    power = WORK / "reports" / STAGES / "6_typical_power.rpt"
    run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "power.tcl")], power,
        env=dict(os.environ, LHS_RESULTS_DIR=str(results)))
    return power


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error


def main():
    try:
        require_tools()
        power = run_flow()
        reports, logs = WORK / "reports" / STAGES, WORK / "logs" / STAGES
        found = figures(read(reports / "6_corner_checks.rpt"), read(logs / "5_2_route.log"), read(power))
    except (BenchError, FlowReportError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    record = os.environ.get("SIGNOFF_DIR")
    if record:
        for path in (reports / "6_corner_checks.rpt", power):
            shutil.copy(path, Path(record) / path.name)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    for name in ORDER:
        value = found[name]
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
