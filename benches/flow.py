import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from incalna import flow_reports, trim  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
NUM_CORES = 2


class FlowError(trim.SimulationError):
    pass


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value).resolve()


def run_flow(work_home):
    flow_home = environment_path("FLOW_HOME")
    if work_home.exists():
        shutil.rmtree(work_home)
    work_home.mkdir(parents=True)

    # Yosys's abc can hang when TMPDIR is long, and the run folder's path is.
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work_home}", f"NUM_CORES={NUM_CORES}"]
    log_path = work_home / "flow.log"
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=work_home, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log_path.read_text().splitlines()[-30:]
        raise FlowError(f"make exited with {result.returncode}, log {log_path}:\n" + "\n".join(tail))


def main():
    work_home = environment_path("SIGNOFF_DIR") / "orfs"
    start = time.monotonic()
    run_flow(work_home)
    figures = flow_reports.flow_figures(work_home)
    figures["flow_wall_s"] = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["flow_cpu_s"] = usage.ru_utime + usage.ru_stime
    return figures


if __name__ == "__main__":
    trim.report("flow", main)
