"""scripts/merge_devices.py: parallel devices merged with their diffusion kept, dummies dropped."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from merge_devices import merge, value  # noqa: E402

CASES = ROOT / "tests" / "cases" / "merge"


def devices(lines):
    out = {}
    for ln in lines:
        if ln.startswith("XM"):
            t = ln.split()
            p = dict(kv.split("=") for kv in t[6:])
            out[tuple(t[1:6]) + (p["w"],)] = p
    return out


def test_parallel_fingers_merge_with_their_areas():
    lines, (n_in, n_dummy, n_out) = merge((CASES / "parallel.spice").read_text().splitlines())
    assert (n_in, n_dummy, n_out) == (6, 1, 4)
    devs = devices(lines)
    two = devs[("a", "g", "b", "vss", "sg13_lv_nmos", "2u")]
    assert two["m"] == "2" and two["w"] == "2u"
    # drain side (net a): 1p + 1p over two units; source side (net b): 2p + 3p over two units
    assert value(two["ad"]) == pytest.approx(1e-12)
    assert value(two["as"]) == pytest.approx(2.5e-12)
    assert value(two["ps"]) == pytest.approx(7e-6)
    assert two["pre_layout"] == "0"


def test_other_widths_and_signal_dummies_stay_apart():
    lines, _ = merge((CASES / "parallel.spice").read_text().splitlines())
    devs = devices(lines)
    assert "m" not in devs[("a", "vss", "vss", "vss", "sg13_lv_nmos", "2u")]
    wide = [d for k, d in devs.items() if d["w"] == "4u"]
    assert len(wide) == 1 and "m" not in wide[0]
    assert "m" not in devs[("a", "g", "vdd", "vdd", "sg13_lv_pmos", "1u")]


def test_capacitors_and_subckt_lines_kept():
    text = (CASES / "parallel.spice").read_text().splitlines()
    lines, _ = merge(text)
    for keep in ("C0 a b 1.5f", ".subckt cell a b g vdd vss", ".ends cell"):
        assert keep in lines


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        merge((CASES / "garbled.spice").read_text().splitlines())


def test_no_device_fails(tmp_path):
    src = tmp_path / "empty.spice"
    src.write_text(".subckt cell a b\nC0 a b 1f\n.ends cell\n")
    proc = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_devices.py"), str(src),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert proc.returncode != 0 and "no kit MOS device" in proc.stderr
