"""ngspice runs for the sizing"""

import math
import os
import shutil
import subprocess
from pathlib import Path

from sanecells import kit
from sanecells.sizing import SizingError

LIBRARY = "libs.tech/combined/sky130.lib.spice"
SPINIT = "libs.tech/combined/spinit"


def workers():
    """ngspice runs to start at once: SIZING_JOBS, or one for each core this process may use."""
    if "SIZING_JOBS" in os.environ:
        try:
            jobs = int(os.environ["SIZING_JOBS"])
        except ValueError:
            raise SizingError(f"SIZING_JOBS = {os.environ['SIZING_JOBS']!r} is not a whole number") from None
        if jobs < 1:
            raise SizingError(f"SIZING_JOBS = {jobs} must be 1 or more")
        return jobs
    return len(os.sched_getaffinity(0))


def header(process, temp, kit_name=kit.KIT):
    """Model library and temperature lines of a deck."""
    library = kit.kit_file(LIBRARY, kit_name)
    return f".lib {library} {process}\n.temp {temp}\n"


def run(folder, deck, kit_name=kit.KIT):
    """Run one deck in its own folder on one thread, and return ngspice's output."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit.kit_file(SPINIT, kit_name), folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as spinit:
        spinit.write("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not on PATH")
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SizingError(f"ngspice failed in {folder} (exit {result.returncode}): "
                          f"{(result.stdout + result.stderr)[-600:]}")
    return result.stdout


def read_table(path, columns, rows):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"ngspice wrote no {path.name} in {path.parent}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SizingError(f"{path} is empty")
    names = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name.lower() not in names]
    if missing:
        raise SizingError(f"{path} has no column {missing[0]}")
    body = lines[1:]
    if len(body) != rows:
        raise SizingError(f"{path} has {len(body)} rows, {rows} expected")
    table = {name: [] for name in columns}
    for number, words in enumerate(body, start=2):
        if len(words) != len(names):
            raise SizingError(f"{path} line {number} has {len(words)} values, {len(names)} expected")
        for name in columns:
            try:
                value = float(words[names.index(name.lower())])
            except ValueError:
                raise SizingError(f"{path} line {number}: {name} is not a number") from None
            if not math.isfinite(value):
                raise SizingError(f"{path} line {number}: {name} is {value}")
            table[name].append(value)
    return table
