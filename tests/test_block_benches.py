"""The block testbenches' measurements, run on behavioural stand-ins with known answers."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STUBS = ROOT / "tests" / "cases" / "benches"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi"
STDCELLS = f"{PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
VDD = 1.2
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")


def run_bench(bench, stub, may_fail=(), **fields):
    """Figures that a testbench prints around a stand-in, at tt and 1.2 V like signoff's header.

    Any ngspice error fails, except a failed measure named in may_fail, as in the bench's configuration.
    """
    body = (ROOT / "bench" / f"{bench}.sp").read_text().split("\n", 1)[1]
    cell = (STUBS / stub).read_text()
    for key, value in fields.items():
        cell = cell.replace(key, value)
    deck = "\n".join([
        f"* {bench} around {stub}",
        f".lib {MODELS}/cornerMOSlv.lib mos_tt",
        f".include {STDCELLS}",
        ".option seed=1 method=gear reltol=1e-4",
        ".temp 27",
        f".param vdd={VDD}",
        cell,
        body,
    ])
    with tempfile.TemporaryDirectory(prefix="bench_") as work:
        Path(work, ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\n"
            + "".join(f"osdi {OSDI}/{lib}.osdi\n" for lib in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"))
        )
        Path(work, "run.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    errors = [
        line for line in log.splitlines()
        if line.strip().startswith("Error") and not any(f"measure  {name} " in line for name in may_fail)
    ]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed on {bench} around {stub}:\n{log[-2000:]}")
    figures = {m.group(1): float(m.group(2)) for m in map(FIGURE.match, result.stdout.splitlines()) if m}
    if not figures:
        raise RuntimeError(f"{bench} printed no figure")
    return figures


@pytest.mark.parametrize("stub, worst", [("boot_rising.spice", 100 + 100 * 1.04), ("boot_falling.spice", 300 - 100 * 0.04)])
def test_boot_takes_worst_node(stub, worst):
    figures = run_bench("blk_boot", stub)
    assert figures["boot_ron_ohm"] == pytest.approx(worst, rel=0.01)
    # gate at 0.6 + 0.75 vdd while on, against the lowest node of 0.04 V; the buffer overshoots by some 30 mV
    assert figures["boot_stress_v"] == pytest.approx(0.6 + 0.75 * VDD - 0.04, abs=0.05)


def test_boot_without_probed_nodes_fails():
    with pytest.raises(RuntimeError):
        run_bench("blk_boot", "boot_no_gate.spice")


@pytest.mark.parametrize("stub", ["cal_switch_p_worse.spice", "cal_switch_n_worse.spice"])
def test_cal_switch_takes_worse_input(stub):
    figures = run_bench("blk_cal_switch", stub)
    assert figures["cal_in_ohm"] == pytest.approx(900, rel=0.01)
    assert figures["cal_reset_ohm"] == pytest.approx(1500, rel=0.01)


def crossing(start, fraction, rising, width=0.0):
    """Time in ns at which a 0.1 ns linear edge crosses a fraction of vdd."""
    if rising:
        return start + 0.1 * fraction
    return start + 0.1 + width + 0.1 * (1 - fraction)


def phase_answers(rise1, width1, width1e, rise2, width2):
    def after(limit, time):
        while time < limit:
            time += 200
        return time

    gap21 = after(240, rise1) + 0.01 - after(240, crossing(rise2, 0.1, False, width2))
    gap12 = after(240, rise2) + 0.01 - after(240, crossing(rise1, 0.1, False, width1))
    gap12e = after(240, rise2) + 0.01 - after(240, crossing(rise1, 0.1, False, width1e))
    lead = width1 - width1e
    high1 = crossing(rise1, 0.5, False, width1) - crossing(rise1, 0.5, True)
    high2 = crossing(rise2, 0.5, False, width2) - crossing(rise2, 0.5, True)
    return min(gap21, gap12, gap12e), lead, min(high1, high2)


@pytest.mark.parametrize("timing", [(53, 96.9, 94.9, 154, 95.9), (53, 95.4, 93.4, 150.5, 98.4)])
def test_phase_gap_lead_and_high(timing):
    rise1, width1, width1e, rise2, width2 = timing
    fields = {"PHI1_RISE": f"{rise1}", "PHI1_WIDTH": f"{width1}", "PHI1E_WIDTH": f"{width1e}",
              "PHI2_RISE": f"{rise2}", "PHI2_WIDTH": f"{width2}", "PHI2E_WIDTH": f"{width2 - 1.5}"}
    figures = run_bench("blk_phase", "phase_stub.spice", **fields)
    gap, lead, high = phase_answers(*timing)
    assert figures["phase_gap_ns"] == pytest.approx(gap, abs=0.03)
    assert figures["phi1e_lead_ns"] == pytest.approx(lead, abs=0.03)
    # phi2e_b ends its low 1.5 ns before phi2 falls
    assert figures["phi2e_lead_ns"] == pytest.approx(1.5, abs=0.03)
    assert figures["phase_high_ns"] == pytest.approx(high, abs=0.03)
    # the stand-in's 12 kOhm, and a little for the clock buffer
    assert figures["phase_power_uw"] == pytest.approx(120, abs=2)


def test_phase_gap_includes_complements():
    rise1, width1, width1e, rise2, width2 = 53, 96.9, 94.9, 154, 95.9
    fields = {"PHI1_RISE": f"{rise1}", "PHI1_WIDTH": f"{width1}", "PHI1E_WIDTH": f"{width1e}",
              "PHI2_RISE": f"{rise2}", "PHI2_WIDTH": f"{width2}", "PHI2E_WIDTH": f"{width2 - 1.5}",
              "PHI1B_FALL": f"{rise1 - 1}", "PHI1B_WIDTH": f"{width1 + 1}"}
    figures = run_bench("blk_phase", "phase_stub_skewed.spice", **fields)
    gap, _, _ = phase_answers(rise1, width1, width1e, rise2, width2)
    assert figures["phase_gap_ns"] == pytest.approx(gap - 1, abs=0.03)


def test_phase_answers_pick_the_smaller_gap():
    assert phase_answers(53, 96.9, 94.9, 154, 95.9)[0] == pytest.approx(2.92)
    assert phase_answers(53, 95.4, 93.4, 150.5, 98.4)[0] == pytest.approx(1.92)


COMPARATOR_MAY_FAIL = ("fall_delay", "rise_delay")


def comparator_fields(fall_ns, rise_ns):
    return {"FALL_NS": f"{fall_ns}n", "FALL_END": f"{fall_ns + 0.1}n", "RISE_NS": f"{rise_ns}n", "RISE_END": f"{rise_ns + 0.1}n"}


@pytest.mark.parametrize("fall_ns, rise_ns, slowest", [(151.5, 252.5, 2.45), (153.0, 251.0, 2.95)])
def test_comparator_takes_slower_edge(fall_ns, rise_ns, slowest):
    figures = run_bench("blk_comparator", "comparator_stub.spice", **comparator_fields(fall_ns, rise_ns))
    # the strobe crosses vdd/2 at 150.1 ns and 250.1 ns plus the kit buffer's delay
    assert slowest - 0.25 < figures["cmp_delay_ns"] < slowest
    assert figures["cmp_ok"] == 1


def test_comparator_that_never_toggles_fails():
    figures = run_bench("blk_comparator", "comparator_stub.spice", **comparator_fields(400.0, 450.0),
                        may_fail=COMPARATOR_MAY_FAIL)
    assert figures["cmp_ok"] == 0
    assert figures["cmp_delay_ns"] == pytest.approx(1000)


def test_comparator_with_wrong_sign_fails():
    figures = run_bench("blk_comparator", "comparator_wrong_sign.spice", may_fail=COMPARATOR_MAY_FAIL)
    assert figures["cmp_ok"] == 0


def dac_answers(unit_a, msb_weight):
    weights = [msb_weight, 16, 8, 4, 2, 1]
    total = sum(weights)
    sums = [sum(w for bit, w in enumerate(weights) if code >> (5 - bit) & 1) for code in range(64)]
    diffs = [unit_a * (2 * s - total - 1) for s in sums]
    unit = (diffs[63] - diffs[0]) / 126
    dnl = max(abs((b - a) / (2 * unit) - 1) for a, b in zip(diffs, diffs[1:]))
    balance = abs(unit_a * (total + 1) - 64 * 1.875e-6)
    return unit * 1e6, dnl, balance * 1e6, diffs[32] * 1e6, unit_a * 1e6


@pytest.mark.parametrize("msb_weight", [32.5, 31.5])
def test_dac_unit_dnl_balance_and_half(msb_weight):
    figures = run_bench("blk_dac", "dac_stub.spice", UNIT_A="2u", MSB_WEIGHT=f"{msb_weight}")
    unit, dnl, balance, mid, half = dac_answers(2e-6, msb_weight)
    assert figures["dac_unit_ua"] == pytest.approx(unit, rel=1e-3)
    assert figures["dac_dnl_lsb"] == pytest.approx(dnl, rel=1e-2)
    assert figures["dac_balance_ua"] == pytest.approx(balance, rel=1e-2)
    assert figures["dac_mid_ua"] == pytest.approx(mid, rel=1e-2)
    assert figures["dac_half_ua"] == pytest.approx(half, rel=1e-2)


def test_dac_answers_by_hand():
    unit, dnl, balance, mid, half = dac_answers(2e-6, 32.5)
    assert unit == pytest.approx(2 * 2 * 63.5 / 126)
    assert dnl == pytest.approx(6 / (2 * unit) - 1)
    assert balance == pytest.approx(9.0)
    assert mid == pytest.approx(1.0)
