"""Runs the Icarus sequence bench of vetfold_cal."""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_sequence(tmp_path):
    image = tmp_path / "sequence.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-grelative-include", "-Wall", "-Wno-timescale", "-s", "sequence_tb",
         "-o", str(image), str(ROOT / "tests/sequence_tb.sv"), str(ROOT / "rtl/vetfold_cal.sv")],
        check=True,
    )
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    lines = run.stdout.splitlines()

    failures = [line for line in lines if line.startswith("FAIL")]
    assert run.returncode == 0, run.stderr
    assert not failures, "\n".join(failures)
    assert any(line.startswith("PASS") for line in lines), run.stdout
    # 8 settling clocks, six trials of reset, 4 develop clocks and strobe, one clearing clock
    assert "cal_clocks = 45" in lines, run.stdout
