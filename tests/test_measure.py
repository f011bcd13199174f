import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

from chain_post import COLUMNS, chain_figures  # noqa: E402
from measure import (MeasureError, code_at_end, droop, first_rise, high_windows, read_table, settle_time,  # noqa: E402
                     span, window_mean)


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

def chain_table(tmp_path, gain=81.0, tau=40e-6, ready_at=330e-6, code_a=13, code_b=18, integrations=10,
                en_at=25e-6, columns=None):
    time = np.linspace(0, 700e-6, 70001)
    enable_at = 20e-6
    vin = np.full_like(time, 1e-3)
    after = np.clip(time - enable_at, 0, None)
    vout = np.where(time < enable_at, 0.0, gain * 1e-3 * (1 - np.exp(-after / tau)))
    enable = np.where(time < enable_at, 0.0, 1.8)
    ready = np.where(time < enable_at + ready_at, 0.0, 1.8)
    supply = np.where(time < enable_at, 0.3e-6, 310e-6)
    en = np.where(time < en_at, 0.0, 1.8)

    # Over the search 430 uA while the bias starts, 330 uA from 30 us and
    # 630 uA in the half period from 130 us to cal_en's fall, which is not a
    # whole period and stays out of the mean.
    supply[(time >= en_at) & (time < 30e-6)] = 430e-6
    supply[(time >= 30e-6) & (time < 130e-6)] = 330e-6
    supply[(time >= 130e-6) & (time < 132.5e-6)] = 630e-6

    # Search from 30 us to 132.5 us, integrations of 5 us at 37.5 us and every
    # 10 us after, each with the reset open for 7.5 us and the last left open.
    # The held level sags by 2% of 50 mV across each, and vcm steps by 3 mV
    # inside the search.
    cal = np.where((time >= 30e-6) & (time < 132.5e-6), 1.8, 0.0)
    clear = cal.copy()
    held = np.full_like(time, 0.05)
    for index in range(integrations):
        begin = 37.5e-6 + 10e-6 * index
        clear[(time >= begin) & (time < begin + 7.5e-6)] = 0.0
        inside = (time >= begin) & (time < begin + 5e-6)
        held[inside] = 0.05 * (1 - 0.02 * (time[inside] - begin) / 5e-6)
    clear[time >= 127.5e-6] = 0.0
    common = np.where(time < 60e-6, 0.468, 0.471)
    bits_a = [np.where(time < 132.5e-6, 0.0, 1.8 * ((code_a >> bit) & 1)) for bit in range(5)]
    bits_b = [np.where(time < 132.5e-6, 0.0, 1.8 * ((code_b >> bit) & 1)) for bit in range(5)]
    header = list(COLUMNS)
    data = [time, vout, vin, supply, enable, ready, en, cal, clear, common, held, -held, *bits_a, *bits_b]
    if columns is not None:
        data = [column for name, column in zip(header, data) if name in columns]
        header = [name for name in header if name in columns]
    path = tmp_path / "chain.dat"
    write(path, header, zip(*data))
    return read_table(path)


def test_chain_figures_known_answer(tmp_path):
    figures = chain_figures(chain_table(tmp_path))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(81), abs=0.01)
    assert figures["settle_us"] == pytest.approx(40 * math.log(100), rel=0.01)
    assert figures["ready_us"] == pytest.approx(330, abs=0.2)
    assert figures["ready_margin_us"] == pytest.approx(330 - 40 * math.log(100), rel=0.01)
    assert figures["active_ua"] == pytest.approx(310, rel=1e-3)
    assert figures["pd_ua"] == pytest.approx(0.3, rel=1e-3)
    assert (figures["code_a"], figures["code_b"]) == (13, 18)
    assert figures["cal_us"] == pytest.approx(102.5, abs=0.05)
    assert figures["cal_end_us"] == pytest.approx(112.5, abs=0.05)
    assert figures["vcm_excursion_mv"] == pytest.approx(3.0, rel=1e-6)
    assert figures["held_error_pct"] == pytest.approx(-2.0, rel=0.01)


def test_chain_search_current_over_whole_periods_from_en(tmp_path):
    figures = chain_figures(chain_table(tmp_path))
    assert figures["search_ua"] == pytest.approx((430 * 5 + 330 * 100) / 105, rel=1e-4)


def test_chain_search_current_follows_en(tmp_path):
    figures = chain_figures(chain_table(tmp_path, en_at=26e-6))
    assert figures["search_ua"] == pytest.approx((430 * 4 + 330 * 100 + 630 * 1) / 105, rel=1e-4)


def test_chain_search_current_without_en_fails(tmp_path):
    with pytest.raises(MeasureError):
        chain_figures(chain_table(tmp_path, en_at=1.0))
    with pytest.raises(MeasureError):
        chain_figures(chain_table(tmp_path, columns=[name for name in COLUMNS if name != "en_out"]))


def test_chain_codes_swapped_read_back_swapped(tmp_path):
    figures = chain_figures(chain_table(tmp_path, code_a=1, code_b=30))
    assert (figures["code_a"], figures["code_b"]) == (1, 30)


def test_chain_search_with_missing_integrations_fails(tmp_path):
    with pytest.raises(MeasureError):
        chain_figures(chain_table(tmp_path, integrations=8))


def test_chain_ready_before_settling_gives_negative_margin(tmp_path):
    figures = chain_figures(chain_table(tmp_path, tau=60e-6, ready_at=200e-6))
    assert figures["ready_margin_us"] < 0


def test_chain_inverted_output_fails(tmp_path):
    with pytest.raises(MeasureError):
        chain_figures(chain_table(tmp_path, gain=-81.0))


# CALIBRATION MEASURES

def test_high_windows_finds_each_pulse_with_its_edges():
    time = np.linspace(0, 10, 101)
    value = np.where(((time > 2) & (time < 5)) | (time > 8), 1.0, 0.0)
    windows = high_windows(time, value, 0.5)
    assert len(windows) == 2
    assert windows[0] == pytest.approx((2.05, 4.95))
    assert windows[1] == pytest.approx((8.05, 10.0))
    assert high_windows(time, -value, -0.5)[0] == pytest.approx((0.0, 2.05))


def test_code_at_end_weights_the_least_significant_bit_first():
    ones = np.array([0.0, 1.8])
    zeros = np.array([1.8, 0.0])
    assert code_at_end([ones, zeros, zeros, zeros, zeros], 0.9) == 1
    assert code_at_end([zeros, zeros, zeros, zeros, ones], 0.9) == 16
    with pytest.raises(MeasureError):
        code_at_end([], 0.9)


def test_span_sees_a_peak_between_samples_and_the_window_edges():
    time = np.linspace(0, 1, 11)
    value = np.where(time == 0.5, 2.0, 1.0)
    assert span(time, value, 0.2, 0.8) == pytest.approx(1.0)
    assert span(time, value, 0.6, 0.9) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        span(time, value, 0.8, 0.2)


def test_droop_keeps_the_largest_in_either_order_and_its_sign():
    time = np.linspace(0, 4, 401)
    value = np.where(time < 2, 1 - 0.01 * time, -(1 + 0.02 * (time - 2)))
    assert droop(time, value, [(0, 1), (2, 3)]) == pytest.approx(0.02, rel=1e-3)
    assert droop(time, value, [(2, 3), (0, 1)]) == pytest.approx(0.02, rel=1e-3)
    assert droop(time, value, [(0, 1)]) == pytest.approx(-0.01, rel=1e-3)
    with pytest.raises(MeasureError):
        droop(time, value, [])
