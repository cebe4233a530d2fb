"""Build steps of make test"""

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Commands that write the build outputs that the tests read
STEPS = {
    "library cells": "-m sanecells.build",
    "kit fits": "-m sanecells.sizing.fits",
    "neuron sizing": "-m sanecells.sizing ",
    "neuron netlist": "-N neuron.spice",
}


def dry_run(makefile, build):
    """The commands that make test would run from an empty build folder, in order."""
    # drop the flags of a make that runs these tests, so that the dry run starts afresh
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    result = subprocess.run(["make", "-n", "-f", str(makefile), "test", f"BUILD={build}"], cwd=ROOT,
                            capture_output=True, text=True, env=env)
    assert result.returncode == 0, result.stderr[-2000:]
    return result.stdout.splitlines()


def steps_after_pytest(lines):
    """The build steps that do not come before pytest in a dry run."""
    runs = [index for index, line in enumerate(lines) if "-m pytest" in line]
    if len(runs) != 1:
        raise ValueError(f"expected one pytest command in the dry run, found {len(runs)}")
    earlier = lines[:runs[0]]
    return [step for step, command in STEPS.items() if not any(command in line for line in earlier)]


def test_make_test_builds_what_the_tests_read_first(tmp_path):
    print("dry run of make test from an empty build folder")
    assert steps_after_pytest(dry_run(ROOT / "Makefile", tmp_path / "build")) == []


def test_a_test_target_without_its_build_steps_is_caught(tmp_path):
    bare = tmp_path / "Makefile"
    text = (ROOT / "Makefile").read_text()
    lines = [line for line in text.splitlines() if line.startswith("test:")]
    assert len(lines) == 1, "expected one test rule in the Makefile"
    bare.write_text(text.replace(lines[0], "test: setup"))
    print("dry run of a test target that only installs the packages")
    assert steps_after_pytest(dry_run(bare, tmp_path / "build")) == list(STEPS)


@pytest.mark.parametrize("lines", [["make -n"], ["python3 -m pytest -q", "python3 -m pytest -q"]])
def test_a_dry_run_without_exactly_one_pytest_is_refused(lines):
    with pytest.raises(ValueError, match="expected one pytest command"):
        steps_after_pytest(lines)
