import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

from chain_post import chain_figures  # noqa: E402
from measure import MeasureError, first_rise, read_table, settle_time, window_mean  # noqa: E402


def write(path, header, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# WINDOW MEAN

def test_window_mean_of_ramp_is_its_midpoint():
    time = np.linspace(0, 10, 11)
    assert window_mean(time, 2 * time, 2.0, 6.0) == pytest.approx(8.0)


def test_window_mean_weights_uneven_steps():
    time = np.array([0.0, 1.0, 1.1, 10.0])
    value = np.array([0.0, 0.0, 1.0, 1.0])
    assert window_mean(time, value, 0.0, 10.0) == pytest.approx((0.05 + 8.9) / 10)


def test_window_outside_the_data_fails():
    time = np.linspace(0, 1, 5)
    with pytest.raises(MeasureError):
        window_mean(time, time, 0.5, 2.0)
    with pytest.raises(MeasureError):
        window_mean(time, time, 0.6, 0.5)


# CROSSINGS

def test_first_rise_interpolates_and_skips_falling_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([1.0, 0.0, 0.0, 1.0, 1.0])
    assert first_rise(time, value, 0.5, 0.0) == pytest.approx(2.5)


def test_no_rise_fails():
    time = np.linspace(0, 1, 5)
    with pytest.raises(MeasureError):
        first_rise(time, np.zeros(5), 0.5, 0.0)


# SETTLING

def exponential(tau, final=2.0, start=1.0):
    time = np.linspace(0, 20, 20001)
    value = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, value


def test_settling_of_exponential_is_ln100_tau():
    time, value = exponential(tau=1.5)
    assert settle_time(time, value, 1.0, 2.0) == pytest.approx(1.5 * math.log(100), rel=1e-3)


def test_settling_of_falling_exponential():
    time, value = exponential(tau=0.5, final=-3.0)
    assert settle_time(time, value, 1.0, -3.0) == pytest.approx(0.5 * math.log(100), rel=1e-3)


def test_settling_takes_the_last_exit_of_an_overshoot():
    time = np.linspace(0, 10, 10001)
    value = 1 + np.exp(-time) * np.cos(3 * time)
    # Slower ring first in one order, then the other, so the later exit wins.
    slow = settle_time(time, 1 + np.exp(-time / 2) * np.cos(3 * time), 0.0, 1.0)
    fast = settle_time(time, value, 0.0, 1.0)
    assert slow > fast
    envelope = np.abs(value - 1) > 0.01
    assert fast == pytest.approx(time[np.nonzero(envelope)[0][-1]], abs=0.01)


def test_unsettled_or_zero_final_fails():
    time, value = exponential(tau=10.0)
    with pytest.raises(MeasureError):
        settle_time(time, value, 1.0, 2.0)
    with pytest.raises(MeasureError):
        settle_time(time, value, 1.0, 0.0)


# FILES

def test_read_table_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "none.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time vout\n0 1\n1 x\n")
    with pytest.raises(MeasureError):
        read_table(garbled)
    short = tmp_path / "short.dat"
    short.write_text("time vout\n0 1 2\n")
    with pytest.raises(MeasureError):
        read_table(short)


# CHAIN FIGURES

def chain_table(tmp_path, gain=81.0, tau=40e-6, ready_at=330e-6):
    time = np.linspace(0, 700e-6, 7001)
    enable_at = 20e-6
    vin = np.full_like(time, 1e-3)
    after = np.clip(time - enable_at, 0, None)
    vout = np.where(time < enable_at, 0.0, gain * 1e-3 * (1 - np.exp(-after / tau)))
    enable = np.where(time < enable_at, 0.0, 1.8)
    ready = np.where(time < enable_at + ready_at, 0.0, 1.8)
    supply = np.where(time < enable_at, 0.3e-6, 310e-6)
    path = tmp_path / "chain.dat"
    write(path, ["time", "vout", "vin", "isupply", "enable", "ready"],
          zip(time, vout, vin, supply, enable, ready))
    return read_table(path)


def test_chain_figures_known_answer(tmp_path):
    figures = chain_figures(chain_table(tmp_path))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(81), abs=0.01)
    assert figures["settle_us"] == pytest.approx(40 * math.log(100), rel=0.01)
    assert figures["ready_us"] == pytest.approx(330, abs=0.2)
    assert figures["ready_margin_us"] == pytest.approx(330 - 40 * math.log(100), rel=0.01)
    assert figures["active_ua"] == pytest.approx(310, rel=1e-3)
    assert figures["pd_ua"] == pytest.approx(0.3, rel=1e-3)


def test_chain_ready_before_settling_gives_negative_margin(tmp_path):
    figures = chain_figures(chain_table(tmp_path, tau=60e-6, ready_at=200e-6))
    assert figures["ready_margin_us"] < 0


def test_chain_inverted_output_fails(tmp_path):
    with pytest.raises(MeasureError):
        chain_figures(chain_table(tmp_path, gain=-81.0))
