import cmath
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

from model import BenchError, check_log, decibels, front_pole, parse_values, require  # noqa: E402


# LOG VALUES

def test_parse_values_reads_print_and_display_lines():
    text = "f0_a_hz = 1.905000e+05\nq_a               =  1.0008\nmodel_vout_mean = -7.2e-02\n"
    assert parse_values(text) == {"f0_a_hz": 190500.0, "q_a": 1.0008, "model_vout_mean": -0.072}


def test_parse_values_skips_measure_windows():
    text = "dem1p               =  5.177609e-01 from=  5.000000e-05 to=  1.000000e-04\n"
    assert parse_values(text) == {}


def test_parse_values_rejects_garbled_number():
    with pytest.raises(BenchError):
        parse_values("gain_lpf = 0.99.8\n")


def test_require_rejects_missing_figure():
    with pytest.raises(BenchError, match="q_b"):
        require({"q_a": 1.0}, ("q_a", "q_b"), "section runs")


def test_require_rejects_nan():
    with pytest.raises(BenchError):
        require({"q_a": float("nan")}, ("q_a",), "section runs")


@pytest.mark.parametrize("line", [
    "Error: RHS \"(v(modp) - v(modn)) / v(det)\" invalid",
    "meas ac low_a when gain_a=edge_a rise=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-05",
    "tran simulation(s) aborted",
])
def test_check_log_rejects_failed_simulation(line):
    with pytest.raises(BenchError):
        check_log(f"Circuit: model\n{line}\ndem_gain = 72.8\n", "run")


def test_check_log_passes_clean_log():
    check_log("Note: Starting dynamic gmin stepping\nerror_count = 0\ndem_gain = 72.8\n", "run")


# FRONT-END POLE

def test_front_pole_recovers_gain_and_corner():
    value = 0.98 / (1 + 1j * 200e3 / 7e6)
    gain, pole_hz = front_pole(value.real, value.imag, 200e3)
    assert gain == pytest.approx(0.98, rel=1e-9)
    assert pole_hz == pytest.approx(7e6, rel=1e-9)


def test_front_pole_rejects_leading_phase():
    value = cmath.rect(0.99, math.radians(2))
    with pytest.raises(BenchError):
        front_pole(value.real, value.imag, 200e3)


# GAIN

def test_decibels_of_81_is_38_2():
    assert decibels(81.0, "model") == pytest.approx(38.17, abs=0.005)


def test_decibels_rejects_inverted_gain():
    with pytest.raises(BenchError):
        decibels(-72.8, "transistor")
