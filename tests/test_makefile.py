import os
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = [bench["name"] for bench in tomllib.loads((ROOT / "signoff" / "sawrx.toml").read_text())["bench"]]

# Stands in for signoff: prints a figure for each bench, and fails the one named in FAIL_BENCH.
FAKE_SIGNOFF = """#!/bin/sh
bench=$3
echo "$bench tt: figure=1"
echo "$bench makeflags=[$MAKEFLAGS]"
if [ "$bench" = "$FAIL_BENCH" ]; then
    echo "row ${bench}_row, missed: 1 (at most 0) at tt"
    exit 1
fi
echo "row ${bench}_row, met: 1 (at most 2) at tt"
"""


# PROJECT COPIES

def copy_project(folder):
    """The Makefile and the sources that its layout, model and stimulus targets read."""
    for name in ["Makefile", "signoff/sawrx.toml", "model/sawrx.va", "sawrx_meas/eye.py", "sawrx_meas/prbs.py",
                 "sawrx_meas/edges.py"]:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    shutil.copytree(ROOT / "layout", folder / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def make(folder, *arguments, fail_bench="", fake=False):
    # Run as from a shell, not under the make of make check, whose command-line variables would reach it.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment.update(FAIL_BENCH=fail_bench, PYTHON=sys.executable)
    if fake:
        bin_folder = folder / "fake_bin"
        bin_folder.mkdir(exist_ok=True)
        script = bin_folder / "signoff"
        script.write_text(FAKE_SIGNOFF)
        script.chmod(0o755)
        environment["PATH"] = f"{bin_folder}{os.pathsep}{environment['PATH']}"
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)


def build_outputs(folder):
    """Stands in for make layout, model and stimulus, with every output newer than its sources."""
    outputs = ["build/layout/sawrx_pair.gds", "build/layout/sawrx_bias.gds", "build/model/sawrx.osdi",
               "bench/prbs5.sp", "bench/hysnoise_pattern.sp", "bench/model/prbs7.sp"]
    later = time.time() + 60
    for name in outputs:
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("built\n")
        os.utime(path, (later, later))


# PREREQUISITES

def test_the_bench_list_is_read_from_the_configuration():
    assert {"tpd", "dcd", "model", "eye", "logic"} <= set(BENCHES)


@pytest.mark.parametrize("bench", BENCHES)
def test_every_bench_builds_layout_model_and_stimulus_first(tmp_path, bench):
    result = make(copy_project(tmp_path), "-n", f"sim-{bench}")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    run = next(index for index, line in enumerate(lines) if "signoff sim" in line)
    assert f"signoff/sawrx.toml {bench} --corner tt" in lines[run]
    before = "\n".join(lines[:run])
    for step in ["layout/draw.py sawrx_pair", "layout/draw.py sawrx_bias", "openvaf model/sawrx.va",
                 "sawrx_meas.prbs --pwl", "sawrx_meas.edges --pwl", "sawrx_meas.eye --pwl"]:
        assert step in before, f"sim-{bench} does not run {step} first"


def test_sim_runs_every_bench(tmp_path):
    result = make(copy_project(tmp_path), "-n", "sim")
    assert result.returncode == 0, result.stderr
    for bench in BENCHES:
        assert f"signoff/sawrx.toml {bench} --corner tt" in result.stdout


# VERDICT

def test_sim_passes_when_every_bench_passes(tmp_path):
    folder = copy_project(tmp_path)
    build_outputs(folder)
    result = make(folder, "sim", fake=True)
    assert result.returncode == 0, result.stdout + result.stderr
    for bench in BENCHES:
        assert f"{bench} tt: figure=1" in result.stdout
    assert "FAILED" not in result.stdout


@pytest.mark.parametrize("jobs", ["-j1", "-j2"])
@pytest.mark.parametrize("position", [0, -1])
def test_one_failing_bench_fails_sim_after_every_bench_ran(tmp_path, jobs, position):
    folder = copy_project(tmp_path)
    build_outputs(folder)
    failing = BENCHES[position]
    result = make(folder, jobs, "sim", fail_bench=failing, fake=True)
    assert result.returncode != 0
    for bench in BENCHES:
        assert f"{bench} tt: figure=1" in result.stdout
    assert f"row {failing}_row, missed" in result.stdout
    for bench in BENCHES:
        assert f"{bench} makeflags=[]" in result.stdout, "the benches must not join this make's jobs"
    verdict = next(line for line in result.stdout.splitlines() if line.startswith("FAILED"))
    assert verdict.split(":")[-1].split() == [failing]


def test_a_layout_that_cannot_be_drawn_fails_sim(tmp_path):
    folder = copy_project(tmp_path)
    (folder / "layout" / "draw.py").write_text("import sys\nsys.exit('cannot draw')\n")
    result = make(folder, "sim", fake=True)
    assert result.returncode != 0
    assert "tt: figure=1" not in result.stdout

