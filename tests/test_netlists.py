"""Every block is the kit's devices and our own blocks, one block a file."""
from pathlib import Path
import re

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd", "cparasitic"}
KIT_CELL = re.compile(r"sg13g2_[a-z0-9]+_[0-9]+$")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation without a line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_blocks(text):
    """Subcircuits of one file, each as a list of (instance, model, parameters)."""
    blocks = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"nested subcircuit {words[1]}")
            current = words[1]
            blocks[current] = []
        elif keyword == ".ends":
            if current is None:
                raise ValueError("stray .ends")
            current = None
        elif keyword.startswith("."):
            raise ValueError(f"control line inside a block file: {line}")
        else:
            if current is None:
                raise ValueError(f"element outside a subcircuit: {line}")
            if not keyword.startswith("x"):
                raise ValueError(f"element that is not a kit device: {line}")
            params = [w for w in words[1:] if "=" in w]
            nodes = [w for w in words[1:] if "=" not in w]
            blocks[current].append((words[0], nodes[-1], params))
    if current is not None:
        raise ValueError(f"{current} has no .ends")
    return blocks


def check_files(paths):
    """Problems found in block files, as readable lines."""
    problems = []
    defined = {}
    for path in paths:
        try:
            blocks = parse_blocks(path.read_text())
        except ValueError as error:
            problems.append(f"{path.name}: {error}")
            continue
        if list(blocks) != [path.stem]:
            problems.append(f"{path.name}: holds {sorted(blocks)}, not {path.stem} alone")
        defined.update(blocks)
    for name, elements in defined.items():
        for instance, model, params in elements:
            if any(p.lower().startswith("m=") for p in params):
                problems.append(f"{name}: {instance} carries m=")
            if model in KIT_DEVICES or KIT_CELL.match(model) or model in defined:
                continue
            problems.append(f"{name}: {instance} is {model}, neither a kit device nor a block")
    return problems


def block_files():
    return sorted((ROOT / "spice").glob("*.spice"))


def test_blocks_hold_only_kit_devices_and_blocks():
    paths = block_files()
    assert len(paths) >= 12
    assert check_files(paths) == []


@pytest.mark.parametrize("line, found", [
    ("e1 a 0 b 0 10", "not a kit device"),
    ("r1 a b 1k", "not a kit device"),
    ("x1 a b ideal_switch", "neither a kit device nor a block"),
    ("x1 a b c d boot_switch m=2", "carries m="),
])
def test_ideal_elements_and_m_are_found(tmp_path, line, found):
    (tmp_path / "boot_switch.spice").write_text(".subckt boot_switch a b c d\n.ends\n")
    bad = tmp_path / "block.spice"
    bad.write_text(f".subckt block a b\n{line}\n.ends block\n")
    problems = check_files([tmp_path / "boot_switch.spice", bad])
    assert len(problems) == 1 and found in problems[0]


def test_two_blocks_in_one_file_are_found(tmp_path):
    bad = tmp_path / "block.spice"
    bad.write_text(".subckt block a\n.ends\n.subckt other a\n.ends\n")
    assert "not block alone" in check_files([bad])[0]


def test_garbled_file_fails(tmp_path):
    bad = tmp_path / "block.spice"
    bad.write_text(".subckt block a\nx1 a 0 sg13_lv_nmos w=1u\n")
    assert "has no .ends" in check_files([bad])[0]
