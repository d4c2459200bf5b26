"""Runs the logic benches of vetfold_cal as signoff does, and the planted
last_bit_kept fault against the bench around the integrator's model."""
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts/logic_benches.sh"
FAULT = ROOT / "tests/faults/last_bit_kept.patch"

# the whole logic bench takes 3.5 to 4 CPU-minutes, eight cases about 11 s
TIMEOUT = 900


def figure(text, name):
    """The one value printed as 'name = N'; none or several fail."""
    values = re.findall(rf"^{name} = (\d+)$", text, re.M)
    assert len(values) == 1, f"{len(values)} lines of {name}:\n{text}"
    return int(values[0])


def bench(name, folder, *args):
    """The command bench, from the project's root, with bash -e -o pipefail."""
    env = {**os.environ, "SIGNOFF_DIR": str(folder)}
    return subprocess.run(
        ["bash", "-e", "-o", "pipefail", str(SCRIPT), name, *args],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=TIMEOUT,
    )


def test_logic_bench_passes(tmp_path):
    # signoff's logic bench runs all its cases; here the first eight
    run = bench("logic", tmp_path, "+cases=8")
    assert run.returncode == 0, run.stdout + run.stderr
    assert figure(run.stdout, "failures") == 0, run.stdout
    assert (tmp_path / "logic_tb.log").read_text() == run.stdout


def test_reset_leaves_no_unknown_output(tmp_path):
    run = bench("logic_reset", tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert figure(run.stdout, "unknown_outputs") == 0, run.stdout
    # every output bit unknown before reset, so the test starts from power-up
    assert "power-up: 12 of 12 output bits unknown before reset" in run.stdout, run.stdout


def test_unknown_bench_fails(tmp_path):
    run = bench("logic_fast", tmp_path)
    assert run.returncode != 0


def test_missing_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    run = subprocess.run(["bash", "-e", "-o", "pipefail", str(SCRIPT), "logic_reset"],
                         cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert run.returncode != 0


def test_fault_fails_logic_bench(tmp_path):
    text = FAULT.read_text()
    assert text.lower().startswith("deliberate test bug"), text[:200]

    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl/vetfold_cal.sv", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True,
                   capture_output=True, text=True)
    assert (tmp_path / "rtl/vetfold_cal.sv").read_text() != (ROOT / "rtl/vetfold_cal.sv").read_text()

    image = tmp_path / "logic_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-grelative-include", "-Wall", "-Wno-timescale", "-s", "logic_tb", "-o", str(image),
         str(ROOT / "tests/logic_tb.sv"), str(tmp_path / "rtl/vetfold_cal.sv"),
         str(ROOT / "model/vetfold_int.sv")],
        check=True,
    )
    # the first eight cases, four of which end on an even code
    run = subprocess.run(["vvp", "-n", str(image), "+cases=8"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=TIMEOUT)
    assert run.returncode == 0, run.stderr
    assert figure(run.stdout, "failures") > 0, run.stdout
    assert "FAIL: " in run.stdout, run.stdout
