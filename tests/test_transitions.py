"""The slowest-transition measure of the phase bench, on small rawfiles with known edges."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "transitions.py"
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import raw_cases  # noqa: E402


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    raw_cases.main(folder)
    return folder


def run(raw, *extra, ports=("phi1",)):
    command = [sys.executable, str(SCRIPT), "--raw", str(raw), "--prefix", "xdut", "--name", "slowest_ns"]
    for port in ports:
        command += ["--port", port]
    result = subprocess.run(command + list(extra), capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line and not line.startswith("*"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


def test_slowest_rise_of_the_block(cases):
    result, figures = run(cases / "known.raw")
    assert result.returncode == 0, result.stderr
    # 1 ns linear edge, 10 to 90%
    assert figures["slowest_ns"] == pytest.approx(0.8, abs=1e-3)
    assert "rising, xdut.a" in result.stdout
    # the stack node has no full swing, and the model's node and the bench's clock are not the block's
    assert "1 nets without a full swing: xdut.x1.net1" in result.stdout


def test_slowest_fall_when_the_slow_edge_moves(cases):
    result, figures = run(cases / "swapped.raw", "--to", "45e-9")
    assert result.returncode == 0, result.stderr
    assert figures["slowest_ns"] == pytest.approx(1.2, abs=1e-3)
    assert "falling, xdut.b" in result.stdout


def test_port_counts_inside_the_window(cases):
    # phi1's 4 ns fall begins at 52 ns, inside the whole record
    result, figures = run(cases / "swapped.raw")
    assert result.returncode == 0, result.stderr
    assert figures["slowest_ns"] == pytest.approx(3.2, abs=1e-3)
    assert "falling, phi1" in result.stdout


def test_abandoned_climb_is_not_a_transition(cases):
    result, figures = run(cases / "abandoned.raw")
    assert result.returncode == 0, result.stderr
    assert figures["slowest_ns"] == pytest.approx(0.4, abs=1e-3)


@pytest.mark.parametrize("raw", ["missing.raw", "truncated.raw", "garbled.raw"])
def test_unreadable_file_fails(cases, raw):
    result, figures = run(cases / raw)
    assert result.returncode != 0 and not figures


def test_missing_port_fails(cases):
    result, figures = run(cases / "known.raw", ports=("phi1", "phi2"))
    assert result.returncode != 0 and "phi2" in result.stderr and not figures


def test_no_full_swing_fails(cases):
    result, figures = run(cases / "known.raw", "--prefix", "xdut.x1", ports=())
    assert result.returncode != 0 and not figures


def test_relative_path_needs_signoff_dir(cases):
    result, figures = run("known.raw")
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr and not figures
