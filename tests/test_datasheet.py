import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "mk"))

from datasheet import CORNERS, calibration, printed, summary, values  # noqa: E402
from plots import table  # noqa: E402


def test_summary_takes_tt_as_typical_in_either_order():
    assert summary([("tt", 2.0), ("slow_hot", 1.0), ("fast_hot", 4.0)]) == (1.0, 2.0, 4.0)
    assert summary([("fast_hot", 4.0), ("slow_hot", 1.0), ("tt", 2.0)]) == (1.0, 2.0, 4.0)


def test_summary_of_samples_is_their_mean():
    least, typical, greatest = summary([("tt sample 1", -3.0), ("tt sample 2", 9.0)])
    assert (least, typical, greatest) == (-3.0, 3.0, 9.0)


def test_values_reads_signoff_table(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain_high,tt,37.5,dB,schematic\n"
                    "gain_high,slow_hot,34.5,dB,schematic\n")
    assert values(path) == {"gain_high": [("tt", 37.5), ("slow_hot", 34.5)]}


@pytest.mark.parametrize("text", ["", "a,b\n1,2\n", "row,where,value\ngain,tt,abc\n"])
def test_values_refuses_garbled_table(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        values(path)


def test_values_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        values(tmp_path / "none.csv")


def test_printed_reads_name_value_lines(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("settle_us = 243.9\nnoise line\nready_us = -1e-3\n")
    assert printed(path) == {"settle_us": 243.9, "ready_us": -0.001}


def write_corner(spec, corner, code_a, f0_a, chain_b):
    ac = spec / "ac" / corner
    ac.mkdir(parents=True)
    ac.joinpath("run.log").write_text(
        f"code_a = {code_a}\ncode_b = 13\nf0_a_mid_khz = 190.5\nf0_b_mid_khz = 188.0\n"
        f"f0_a_khz = {f0_a}\nf0_b_khz = 198.0\nf0_khz = 199.0\n")
    chain = spec / "chain" / corner
    chain.mkdir(parents=True)
    chain.joinpath("post.log").write_text(f"code_a = {code_a}\ncode_b = {chain_b}\n")


def test_calibration_table_keeps_each_corner_its_own_figures(tmp_path):
    for index, corner in enumerate(CORNERS):
        write_corner(tmp_path, corner, 5 + index, 201.0 + index, 20 - index)
    lines = calibration(str(tmp_path))
    assert len(lines) == 2 + len(CORNERS)
    assert lines[2] == "| tt | 5 | 13 | 190.5 | 188.0 | 201.0 | 198.0 | 199.0 | 5, 20 |"
    assert lines[-1] == "| fast_hot | 9 | 13 | 190.5 | 188.0 | 205.0 | 198.0 | 199.0 | 9, 16 |"


def test_calibration_table_fails_on_a_missing_figure(tmp_path):
    for corner in CORNERS:
        write_corner(tmp_path, corner, 11, 203.0, 13)
    log = tmp_path / "ac" / "slow_cold" / "run.log"
    log.write_text(log.read_text().replace("f0_a_mid_khz", "f0_a_mid"))
    with pytest.raises(ValueError):
        calibration(str(tmp_path))


def test_calibration_table_fails_without_the_chain(tmp_path):
    for corner in CORNERS:
        write_corner(tmp_path, corner, 11, 203.0, 13)
    (tmp_path / "chain" / "fast_cold" / "post.log").unlink()
    with pytest.raises(FileNotFoundError):
        calibration(str(tmp_path))


def test_plot_table_reads_columns_and_refuses_short_rows(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" frequency amp\n 1e4 -3.0\n 2e4 -1.0\n")
    data = table(good)
    assert list(data["amp"]) == [-3.0, -1.0]
    bad = tmp_path / "bad.dat"
    bad.write_text(" frequency amp gain\n 1e4 -3.0\n 2e4 -1.0\n")
    with pytest.raises(ValueError):
        table(bad)
