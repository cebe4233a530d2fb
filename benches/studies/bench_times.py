"""Time points and CPU time of the neuron benches"""

import argparse
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

POINTS = re.compile(r"^points\w* = (\d+)$", re.M)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def time_bench(config, bench, view):
    """Run one bench at every corner and return its points, CPU and wall seconds."""
    command = ["signoff", "sim", config, bench] + (["--schematic"] if view == "schematic" else [])
    start_cpu, start_wall = cpu_seconds(), time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    cpu, wall = cpu_seconds() - start_cpu, time.monotonic() - start_wall
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")

    # sum the points that each run printed
    folder = Path("build/signoff") / f"{Path(config).stem}.sim.{bench}" / "spec" / bench
    logs = sorted(folder.glob("*/run.log"))
    if not logs:
        raise RuntimeError(f"no run log under {folder}")
    points = []
    for log in logs:
        found = [int(value) for value in POINTS.findall(log.read_text())]
        if not found:
            raise RuntimeError(f"{log} printed no time points")
        points.append(sum(found))
    return len(logs), sum(points), max(points), cpu, wall


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/studies/bench_times.py")
    parser.add_argument("config", help="signoff configuration, such as signoff/neuron.toml")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--view", choices=("schematic", "extracted"), default="schematic")
    arguments = parser.parse_args(argv)

    print("| Bench | Runs | Time points, all runs | Most in one run | CPU s | Wall s |")
    print("|---|---|---|---|---|---|")
    for bench in arguments.benches:
        print(f"timing {bench}", file=sys.stderr)
        runs, points, most, cpu, wall = time_bench(arguments.config, bench, arguments.view)
        print(f"| {bench} | {runs} | {points} | {most} | {cpu:.1f} | {wall:.1f} |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
