import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

from merge import merge, number  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"


def devices(out):
    return [line.split() for line in out if line[:1] == "X"]


def params(fields):
    return dict(field.split("=") for field in fields[6:])


def wrap(*body):
    return [".subckt cell a b vss", *body, ".ends"]


def test_scaled_numbers():
    assert number("3.51536k") == pytest.approx(3515.36)
    assert number("2meg") == pytest.approx(2e6)
    assert number("4u") == pytest.approx(4e-6)
    assert number("0.37") == pytest.approx(0.37)


def test_turned_finger_merges_with_its_areas_turned():
    # The second finger has drain and source the other way round: its as and
    # ps belong to net a, so the merged ad is (1 + 3) / 2 and as is (2 + 5) / 2.
    out, counts = merge(wrap(
        f"X1 a g b vss {NFET} ad=1 pd=10 as=2 ps=20 w=4 l=1",
        f"X2 b g a vss {NFET} ad=5 pd=50 as=3 ps=30 w=4 l=1",
    ))
    assert counts == (2, 0, 1)
    (fields,) = devices(out)
    assert fields[1:5] == ["a", "g", "b", "vss"]
    p = params(fields)
    assert float(p["ad"]) == pytest.approx(2.0)
    assert float(p["as"]) == pytest.approx(3.5)
    assert float(p["pd"]) == pytest.approx(20.0)
    assert float(p["ps"]) == pytest.approx(35.0)
    assert p["m"] == "2" and p["mult"] == "2"
    assert float(p["w"]) == 4 and float(p["l"]) == 1


def test_nets_sorted_turn_the_single_device_too():
    # One finger written source first keeps its own areas on its own nets.
    out, _ = merge(wrap(f"X1 b g a vss {NFET} ad=7 pd=70 as=1 ps=10 w=2 l=1"))
    (fields,) = devices(out)
    assert fields[1:5] == ["a", "g", "b", "vss"]
    p = params(fields)
    assert float(p["ad"]) == pytest.approx(1.0) and float(p["as"]) == pytest.approx(7.0)
    assert "m" not in p and "mult" not in p


def test_dummy_dropped_and_near_dummy_kept():
    out, counts = merge(wrap(
        f"X1 vss vss vss vss {NFET} ad=548 pd=3.5k as=0 ps=0 w=4 l=1",
        f"X2 a a a vss {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=1",
    ))
    assert counts == (2, 1, 1)
    (fields,) = devices(out)
    assert fields[0] == "X2"


def test_different_size_gate_or_bulk_stay_apart():
    out, counts = merge(wrap(
        f"X1 a g b vss {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=1",
        f"X2 a g b vss {NFET} ad=1 pd=1 as=1 ps=1 w=2 l=1",
        f"X3 a g b vss {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=2",
        f"X4 a h b vss {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=1",
        f"X5 a g b a {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=1",
        f"X6 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=4 l=1",
    ))
    assert counts == (6, 0, 6)


def test_capacitors_and_comments_kept():
    lines = ["* header", ".subckt cell a b vss", "C0 a vss 1.5f",
             f"X1 a g b vss {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=1", ".ends"]
    out, _ = merge(lines)
    assert out[0] == "* header" and "C0 a vss 1.5f" in out
    assert out[-1] == ".ends"


@pytest.mark.parametrize("lines", [
    wrap(f"X1 a g b vss {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=1 nf=2"),
    wrap(f"X1 a g b vss {NFET} ad=1 pd=1 as=1 w=4 l=1"),
    wrap(f"X1 a g b vss {NFET} ad=1 pd=1 as=1 ps=x w=4 l=1"),
    wrap(f"X1 a g b vss {NFET} ad=1 pd=1 as=1 ps=1", "+ w=4 l=1"),
    [".subckt cell a b vss", f"X1 a g b vss {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=1"],
    wrap("C0 a vss 1f"),
    [],
])
def test_garbled_netlist_fails(lines):
    with pytest.raises(ValueError):
        merge(lines)


def test_missing_input_fails(tmp_path):
    script = os.path.join(HERE, "..", "layout", "merge.py")
    result = subprocess.run([sys.executable, script, str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
