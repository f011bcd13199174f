import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "mk"))

from area import calibration_area, cell_area, subcircuits  # noqa: E402

NETLIST = """.subckt leaf a b vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 6 um2
xc1 a vss sky130_fd_pr__cap_mim_m3_1 w=4
+ l=5
.ends leaf
.subckt top a b vss
* two leaves and a resistor
xl1 a b vss leaf
xl2 b a vss leaf
xr1 a b vss sky130_fd_pr__res_high_po_0p35 l=100
xinv a b vss vss vss vss sky130_fd_sc_hd__inv_2
.ends top
"""


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return subcircuits([path])


def test_area_counts_each_device_and_each_instance(tmp_path):
    circuits = write(tmp_path, NETLIST)
    assert cell_area("leaf", circuits) == pytest.approx(26.0)
    assert cell_area("top", circuits) == pytest.approx(2 * 26.0 + 35.0)


def test_pattern_keeps_only_the_instances_it_matches(tmp_path):
    circuits = write(tmp_path, NETLIST)
    assert cell_area("top", circuits, r"xr\d") == pytest.approx(35.0)
    assert cell_area("top", circuits, r"xl2") == pytest.approx(26.0)


def test_calibration_area_adds_its_parts(tmp_path):
    text = NETLIST.replace(".subckt leaf", ".subckt tuner").replace(".ends leaf", ".ends tuner")
    text = text.replace("vss leaf", "vss tuner")
    text += ".subckt trim_driver a vss\nxm a a vss vss sky130_fd_pr__pfet_01v8 w=1 l=0.5\n.ends trim_driver\n"
    text += ".subckt biquad_in a vss\nxb0 a a a vss sky130_fd_pr__pfet_01v8_lvt w=3 l=20\n"
    text += "xgm a a vss tuner\n.ends biquad_in\n"
    text += ".subckt biquad a vss\nxcp0 a a a vss sky130_fd_pr__pfet_01v8_lvt w=1 l=20\n"
    text += "xcp a a a vss sky130_fd_pr__pfet_01v8_lvt w=9 l=20\n.ends biquad\n"
    parts, total = calibration_area(write(tmp_path, text))
    assert dict(parts) == {"tuner x1": 26.0, "trim_driver x2": 1.0,
                           "biquad_in banks and switches": 60.0, "biquad banks and switches": 20.0}
    assert total == pytest.approx(107.0)


@pytest.mark.parametrize("line", ["xm1 a b vss vss sky130_fd_pr__nfet_01v8 l=3",
                                  "xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=two l=3",
                                  "xm1 a b vss vss nokit_nfet w=1 l=1"])
def test_garbled_or_unknown_device_fails(tmp_path, line):
    circuits = write(tmp_path, f".subckt leaf a b vss\n{line}\n.ends leaf\n")
    with pytest.raises(ValueError):
        cell_area("leaf", circuits)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(ValueError):
        cell_area("none", write(tmp_path, NETLIST))
