"""Known answers of scripts/figures.py on the synthetic files in tests/cases, and plot_top.py."""
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
SCRIPT = ROOT / "scripts/figures.py"
PLOT = ROOT / "scripts/plot_top.py"
PNG_SIGNATURE = b"\x89PNG"


def run(*arguments, folder=CASES):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, str(SCRIPT), *arguments],
                          capture_output=True, text=True, env=environment, timeout=60)


def figures(*arguments, folder=CASES):
    result = run(*arguments, folder=folder)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def exponential_settling(tau, size, tolerance=1e-3, phase=94e-9):
    """Time for size (1 - exp(-t/tau)) to come within tolerance of its value at phase."""
    tail = math.exp(-phase / tau)
    return tau * math.log(1 / (tolerance * (1 - tail) + tail)) * 1e9


# top

def test_top_positive_raw_negative_calibrated():
    values = figures("top", "--file", "top_a.txt")
    assert values["offset_raw_mv"] == pytest.approx(2.5, abs=1e-3)
    assert values["offset_mv"] == pytest.approx(0.4, abs=1e-3)
    assert values["offset_raw_signed_mv"] == pytest.approx(2.5, abs=1e-3)
    assert values["offset_signed_mv"] == pytest.approx(-0.4, abs=1e-3)
    assert values["step_error_pct"] == pytest.approx(0.7, abs=1e-3)
    assert values["signal_cycles"] == 4
    assert values["cycles_used"] == 20


def test_top_negative_raw_worst_error_last():
    values = figures("top", "--file", "top_b.txt")
    assert values["offset_raw_mv"] == pytest.approx(1.5, abs=1e-3)
    assert values["offset_mv"] == pytest.approx(0.2, abs=1e-3)
    assert values["step_error_pct"] == pytest.approx(0.9, abs=1e-3)
    assert values["signal_cycles"] == 4


def test_top_default_file_from_signoff_dir(tmp_path):
    shutil.copy(CASES / "top_b.txt", tmp_path / "top.txt")
    values = figures("top", folder=tmp_path)
    assert values["offset_raw_mv"] == pytest.approx(1.5, abs=1e-3)


def test_top_full_scale_scales_the_error():
    values = figures("top", "--file", "top_a.txt", "--full-scale", "2")
    assert values["step_error_pct"] == pytest.approx(0.35, abs=1e-3)


def test_top_skips_the_release_after_cal_done():
    values = figures("top", "--file", "top_release.txt")
    assert values["offset_mv"] == pytest.approx(0.5, abs=1e-3)
    assert values["step_error_pct"] == pytest.approx(0.1, abs=1e-3)


def test_top_release_window_is_an_option():
    values = figures("top", "--file", "top_release.txt", "--release-ns", "1")
    assert values["offset_mv"] == pytest.approx((60 - 7 * 0.5) / 8, abs=1e-3)


def test_top_signal_inside_the_offset_window_fails():
    result = run("top", "--file", "top_signal_early.txt")
    assert result.returncode != 0
    assert "not zero in the offset cycle" in result.stderr


def edited_copy(source, target, column, change):
    """A copy of a case file with change applied to one column of every row."""
    lines = (CASES / source).read_text().splitlines()
    out = [lines[0]]
    for line in lines[1:]:
        words = line.split()
        words[column] = f"{change(float(words[column])):.7e}"
        out.append("  ".join(words))
    target.write_text("\n".join(out) + "\n")


def small_input_copy(tmp_path, level):
    """top_a.txt with every zero sample of vid moved to level."""
    edited_copy("top_a.txt", tmp_path / "top.txt", 2, lambda vid: level if vid == 0.0 else vid)


def test_top_switch_pull_on_vid_is_still_zero_input(tmp_path):
    # 0.5 mV is what the switches pull vid by with mismatch
    small_input_copy(tmp_path, -0.5e-3)
    values = figures("top", folder=tmp_path)
    assert values["offset_raw_mv"] == pytest.approx(2.5, abs=1e-3)
    assert values["offset_mv"] == pytest.approx(0.4, abs=1e-3)
    assert values["signal_cycles"] == 4


def test_top_input_above_the_zero_level_fails(tmp_path):
    small_input_copy(tmp_path, 6e-3)
    result = run("top", folder=tmp_path)
    assert result.returncode != 0
    assert "not zero in the offset cycle" in result.stderr


def test_top_kick_on_vid_just_before_phi1_ends_is_skipped(tmp_path):
    # A row 0.5 ns before each phi1 falling edge carries a 10 mV kick on vid.
    lines = (CASES / "top_a.txt").read_text().splitlines()
    header = lines[0].split()
    rows = [[float(field) for field in line.split()] for line in lines[1:]]
    phi1, vid, time = header.index("phi1"), header.index("vid"), header.index("time")
    out = [lines[0]]
    for previous, row in zip([None] + rows[:-1], rows):
        if previous and previous[phi1] > 0.6 >= row[phi1]:
            edge = previous[time] + (previous[phi1] - 0.6) / (previous[phi1] - row[phi1]) * (row[time] - previous[time])
            kicked = list(previous)
            kicked[time], kicked[vid] = edge - 0.5e-9, previous[vid] + 10e-3
            out.append(" ".join(f"{value:.9e}" for value in kicked))
        out.append(" ".join(f"{value:.9e}" for value in row))
    (tmp_path / "top.txt").write_text("\n".join(out) + "\n")
    assert figures("top", folder=tmp_path) == figures("top", "--file", "top_a.txt")
    result = run("top", "--lead-ns", "0.2", folder=tmp_path)
    assert result.returncode != 0
    assert "not zero in the offset cycle" in result.stderr


def test_top_too_few_cycles_after_cal_done():
    result = run("top", "--file", "top_short.txt")
    assert result.returncode != 0
    assert "after cal_done" in result.stderr


# cal_range

def test_cal_range_positive_case():
    values = figures("cal_range", "--file", "cal_range_a.txt")
    assert values["case_raw_mv"] == pytest.approx(2.5, abs=1e-3)
    assert values["case_calibrated_mv"] == pytest.approx(-0.4, abs=1e-3)
    assert values["raw_of_target"] == pytest.approx(2.5 / 3, abs=1e-4)
    assert values["calibrated_of_bound"] == pytest.approx(0.8, abs=1e-4)


def test_cal_range_negative_case():
    values = figures("cal_range", "--file", "cal_range_b.txt")
    assert values["case_target_mv"] == -15
    assert values["raw_of_target"] == pytest.approx(0.8, abs=1e-4)
    assert values["calibrated_of_bound"] == pytest.approx(0.7, abs=1e-4)


def test_cal_range_raw_of_the_wrong_sign_is_negative(tmp_path):
    edited_copy("cal_range_a.txt", tmp_path / "cal_range.txt", 7, lambda target: -target)
    values = figures("cal_range", folder=tmp_path)
    assert values["raw_of_target"] == pytest.approx(-2.5 / 3, abs=1e-4)


def test_cal_range_moving_target_fails():
    result = run("cal_range", "--file", "cal_range_moving.txt")
    assert result.returncode != 0
    assert "not constant" in result.stderr


def test_cal_range_without_bound_fails():
    result = run("cal_range", "--file", "top_a.txt")
    assert result.returncode != 0
    assert "no column" in result.stderr


# search

def test_search_positive_balance_with_jumps():
    # balance +4.3 units ends at code 34, u = 5 with trim_half low
    values = figures("search", "--file", "search_positive.txt", "--unit-mv", "0.4")
    assert values["search_residual_mv"] == pytest.approx((4.3 - 5) * 0.4, abs=1e-3)
    assert values["search_raw_mv"] == pytest.approx(4.3 * 0.4, abs=1e-3)
    assert values["search_trials_used"] == 4


def test_search_negative_balance():
    # balance -2.6 units ends at code 30, u = -3
    values = figures("search", "--file", "search_negative.txt", "--unit-mv", "0.3")
    assert values["search_residual_mv"] == pytest.approx((-2.6 + 3) * 0.3, abs=1e-3)
    assert values["search_raw_mv"] == pytest.approx(-2.6 * 0.3, abs=1e-3)


def test_search_counts_no_wrong_decision_in_a_right_search():
    for name, unit in (("search_positive.txt", "0.4"), ("search_negative.txt", "0.3")):
        assert figures("search", "--file", name, "--unit-mv", unit)["search_wrong_decisions"] == 0


def test_search_counts_wrong_decisions():
    # trials 3 and 5 read wrong, so the search ends at code 37, u = 11
    values = figures("search", "--file", "search_wrong.txt", "--unit-mv", "0.4")
    assert values["search_wrong_decisions"] == 2
    assert values["search_residual_mv"] == pytest.approx((4.3 - 11) * 0.4, abs=1e-3)
    assert values["search_raw_mv"] == pytest.approx(4.3 * 0.4, abs=1e-3)


def test_search_leaves_a_trial_at_the_balance_unjudged():
    # the first trial sits 0.05 units from the balance, so either answer is fair
    values = figures("search", "--file", "search_tie.txt", "--unit-mv", "0.4")
    assert values["search_wrong_decisions"] == 0
    assert values["search_residual_mv"] == pytest.approx((0.05 + 1) * 0.4, abs=1e-3)
    narrow = figures("search", "--file", "search_tie.txt", "--unit-mv", "0.4", "--band-units", "0.01")
    assert narrow["search_wrong_decisions"] == 1


def test_search_with_a_trial_missing_fails(tmp_path):
    # the second trial keeps the first one's code 32, so only five trials are seen
    lines = (CASES / "search_positive.txt").read_text().splitlines()
    header = lines[0].split()
    bits = [header.index(f"trim{bit}") for bit in range(5, -1, -1)]
    rows = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        if 1.95e-6 <= float(fields[0]) < 2.95e-6:
            for index, column in enumerate(bits):
                fields[column] = "1.2" if index == 0 else "0"
        rows.append(" ".join(fields))
    (tmp_path / "search.txt").write_text("\n".join(rows) + "\n")
    result = run("search", "--file", "search.txt", "--unit-mv", "0.4", folder=tmp_path)
    assert result.returncode != 0
    assert "5 trials found, not 6" in result.stderr


def test_search_unit_from_the_corner():
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(CASES), "SIGNOFF_CORNER": "tt_27C_1v20"}
    result = subprocess.run([sys.executable, str(SCRIPT), "search", "--file", "search_negative.txt"],
                            capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "search_residual_mv = 0.1452" in result.stdout


def test_search_unknown_corner_fails():
    result = run("search", "--file", "search_negative.txt")
    assert result.returncode != 0
    assert "--unit-mv" in result.stderr


def test_search_slopes_rising_with_the_code_fail():
    result = run("search", "--file", "search_flipped.txt", "--unit-mv", "0.4")
    assert result.returncode != 0
    assert "do not fall" in result.stderr


def test_search_every_trial_railed_fails():
    result = run("search", "--file", "search_positive.txt", "--unit-mv", "0.4", "--linear-v", "0.01")
    assert result.returncode != 0
    assert "fewer than two" in result.stderr


def test_search_without_trim_fails():
    result = run("search", "--file", "top_a.txt", "--unit-mv", "0.4")
    assert result.returncode != 0
    assert "trim5" in result.stderr


# integrator

def test_integrator_rising_step():
    values = figures("integrator", "--file", "integrator_rise.txt")
    assert values["settle_ns"] == pytest.approx(exponential_settling(5e-9, 1.0), abs=0.05)
    assert values["step_v"] == pytest.approx(1.0, abs=1e-3)


def test_integrator_falling_step():
    values = figures("integrator", "--file", "integrator_fall.txt")
    assert values["settle_ns"] == pytest.approx(exponential_settling(8e-9, 1.0), abs=0.05)


def test_integrator_late_glitch_counts():
    values = figures("integrator", "--file", "integrator_glitch.txt")
    assert 61.0 < values["settle_ns"] < 61.25


def test_integrator_step_after_picks_the_later_transfer():
    values = figures("integrator", "--file", "integrator_rise.txt", "--step-after", "400e-9")
    assert values["settle_ns"] == pytest.approx(exponential_settling(10e-9, 1.0), abs=0.1)
    assert values["step_v"] == pytest.approx(0.002, abs=1e-5)


def test_integrator_never_settles():
    result = run("integrator", "--file", "integrator_slow.txt")
    assert result.returncode != 0
    assert "settle" in result.stderr


# startup

def test_startup_from_below():
    # The error crosses 10 mV at 1 + 0.8 ln 30 = 3.721 us, and the next
    # phase end is the end of phi2 at 3.790 us.
    values = figures("startup", "--file", "startup_low.txt")
    assert values["settle_us"] == pytest.approx(2.790, abs=1e-3)
    assert values["cm_final_mv"] == pytest.approx(-0.3e3 * math.exp(-6.75 / 0.8), rel=0.2)


def test_startup_late_bump_counts():
    # The bump covers the end of phi1 at 4.090 us, so the next phase end counts.
    values = figures("startup", "--file", "startup_high_bump.txt")
    assert values["settle_us"] == pytest.approx(3.190, abs=1e-3)
    assert values["cm_final_mv"] > 0


def test_startup_ramp_end_moves_the_origin():
    values = figures("startup", "--file", "startup_low.txt", "--ramp-end", "2e-6")
    assert values["settle_us"] == pytest.approx(1.790, abs=1e-3)


def test_startup_glitches_inside_a_phase_do_not_count():
    lines = (CASES / "startup_low.txt").read_text().splitlines()
    assert max(float(line.split()[1]) for line in lines[-40:]) > 0.04


def startup_with_kicks(folder):
    # 2 mV below vcm_out, with a 15 mV kick in the last 0.5 ns of every phase
    rows = ["time vcm_err phi1 phi2"]
    for step in range(60001):
        time = step * 0.1e-9
        phase = int(time / 100e-9)
        inside = time - phase * 100e-9
        phi1 = 1.2 if phase % 2 == 0 and inside < 98e-9 else 0.0
        phi2 = 1.2 if phase % 2 == 1 and inside < 98e-9 else 0.0
        error = -17e-3 if 97.5e-9 <= inside < 98e-9 else -2e-3
        rows.append(f"{time:.6e} {error:.6e} {phi1} {phi2}")
    (folder / "startup.txt").write_text("\n".join(rows) + "\n")


def test_startup_kick_before_the_phase_end_is_skipped(tmp_path):
    startup_with_kicks(tmp_path)
    values = figures("startup", folder=tmp_path)
    assert values["settle_us"] == pytest.approx(0.0, abs=1e-9)
    assert values["cm_final_mv"] == pytest.approx(-2.0, abs=1e-6)


def test_startup_kick_read_without_lead_never_settles(tmp_path):
    startup_with_kicks(tmp_path)
    result = run("startup", "--lead-ns", "0.2", folder=tmp_path)
    assert result.returncode != 0
    assert "does not settle" in result.stderr
    assert float(result.stdout.split("cm_final_mv =")[1].split()[0]) == pytest.approx(-17.0, abs=1e-6)


def test_startup_never_settles():
    # 0.3 V exp(-7 us / 100 us) is 280 mV at the end of the record
    result = run("startup", "--file", "startup_stuck.txt")
    assert result.returncode != 0
    assert "does not settle" in result.stderr
    assert "settle_us" not in result.stdout
    final = float(result.stdout.split("cm_final_mv =")[1].split()[0])
    assert 270 < final < 290


# unreadable inputs

def test_missing_file():
    result = run("top", "--file", "no_such_file.txt")
    assert result.returncode != 0
    assert "does not exist" in result.stderr


def test_signoff_dir_unset():
    result = subprocess.run([sys.executable, str(SCRIPT), "startup"],
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0


def test_missing_column(tmp_path):
    lines = (CASES / "top_a.txt").read_text().splitlines()
    header = lines[0].replace("phi1", "phi3")
    (tmp_path / "top.txt").write_text("\n".join([header] + lines[1:]) + "\n")
    result = run("top", folder=tmp_path)
    assert result.returncode != 0
    assert "phi1" in result.stderr


@pytest.mark.parametrize("garbage", ["1.0e-6 0.1 0.2 x 0 0 0", "1.0e-6 0.1", "1.0e-6 nan 0 0 0 0 0"])
def test_garbled_line(tmp_path, garbage):
    lines = (CASES / "top_a.txt").read_text().splitlines()
    lines.insert(40, garbage)
    (tmp_path / "top.txt").write_text("\n".join(lines) + "\n")
    result = run("top", folder=tmp_path)
    assert result.returncode != 0
    assert "line 41" in result.stderr


def test_too_short(tmp_path):
    lines = (CASES / "startup_low.txt").read_text().splitlines()
    (tmp_path / "startup.txt").write_text("\n".join(lines[:3]) + "\n")
    result = run("startup", folder=tmp_path)
    assert result.returncode != 0
    assert "too few" in result.stderr


# plot

def plot(folder):
    return subprocess.run([sys.executable, str(PLOT)], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(folder),
                               "MPLCONFIGDIR": str(folder)}, timeout=120)


def test_plot_without_trim(tmp_path):
    shutil.copy(CASES / "top_a.txt", tmp_path / "top.txt")
    result = plot(tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "top.png").read_bytes()[:4] == PNG_SIGNATURE


def test_plot_with_trim(tmp_path):
    lines = (CASES / "top_a.txt").read_text().splitlines()
    rows = [lines[0] + " trim5 trim4 trim3 trim2 trim1 trim0"]
    for number, line in enumerate(lines[1:]):
        code = min(63, number // 10)
        bits = " ".join("1.2" if code >> bit & 1 else "0" for bit in range(5, -1, -1))
        rows.append(f"{line} {bits}")
    (tmp_path / "top.txt").write_text("\n".join(rows) + "\n")
    result = plot(tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "top.png").read_bytes()[:4] == PNG_SIGNATURE


def test_plot_missing_file(tmp_path):
    result = plot(tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "top.png").exists()
