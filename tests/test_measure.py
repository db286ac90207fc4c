# =============================================================================
# test_measure.py            known-answer tests of the bench measurements
# =============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402


def write(path, header, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def test_read_known_columns(tmp_path):
    path = tmp_path / "run.dat"
    write(path, ["time", "v(vpp)", "vbb"], [[0, 1, 2], [3, 3.1, 3.2], [-1, -1, -1]])
    data = measure.read_wrdata(str(path), ["v(vpp)", "vbb"])
    assert list(data["v(vpp)"]) == [3, 3.1, 3.2]
    assert list(data["time"]) == [0, 1, 2]


def test_read_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "none.dat"), ["vpp"])


def test_read_missing_column_fails(tmp_path):
    path = tmp_path / "run.dat"
    write(path, ["time", "vpp"], [[0, 1], [3, 3]])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), ["vbb"])


def test_read_garbled_line_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time vpp\n0 3.0\n1 nan-ish\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), ["vpp"])


def test_read_short_line_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time vpp\n0 3.0\n1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), ["vpp"])


# -----------------------------------------------------------------------------
# Window and integral
# -----------------------------------------------------------------------------

def test_window_of_a_ramp():
    time = np.linspace(0, 10, 101)
    low, high, mean = measure.window_stats(time, 2 * time, 2, 6)
    assert low == pytest.approx(4)
    assert high == pytest.approx(12)
    assert mean == pytest.approx(8)


def test_window_mean_is_time_weighted():
    # 1 V for 3 s then 3 V for 1 s, sampled unevenly
    time = np.array([0, 0.5, 2.999999, 3.0, 4.0])
    values = np.array([1, 1, 1, 3, 3])
    assert measure.window_stats(time, values, 0, 4)[2] == pytest.approx(1.5, rel=1e-5)


def test_window_outside_run_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.window_stats(time, time, 0.5, 1.5)


def test_charge_of_a_known_current():
    # 100 uA for 50 ns of each 100 ns cycle is 5 pC a cycle
    time = np.arange(0, 2e-6, 1e-10)
    current = np.where((time % 100e-9) < 50e-9, 100e-6, 0.0)
    charge = measure.charge_per_cycle(time, current, 0.0, 10, 100e-9)
    assert charge == pytest.approx(5e-12, rel=1e-2)


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

def test_settle_of_a_rising_exponential():
    time = np.linspace(0, 5e-6, 50001)
    values = 3.0 * (1 - np.exp(-time / 0.5e-6))
    # enters 2.85 V when exp(-t/tau) = 0.05
    expected = 0.5e-6 * np.log(20)
    assert measure.settle_time(time, values, 2.85, 3.2, 0.0) == pytest.approx(expected, rel=1e-3)


def test_settle_counts_from_start():
    time = np.linspace(0, 5e-6, 50001)
    values = np.where(time < 1e-6, 0.0, -1.0 * (1 - np.exp(-(time - 1e-6) / 0.5e-6)))
    expected = 0.5e-6 * np.log(1 / 0.15)
    assert measure.settle_time(time, values, -1.15, -0.85, 1e-6) == pytest.approx(expected, rel=1e-3)


def test_settle_waits_for_the_last_exit():
    # overshoots past the top edge, then comes back for good at 3 us
    time = np.array([0, 1e-6, 2e-6, 3e-6, 4e-6])
    values = np.array([0, 3.0, 3.3, 3.1, 3.1])
    assert measure.settle_time(time, values, 2.85, 3.2, 0.0) == pytest.approx(2.5e-6)


def test_settle_never_reached_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, 2.0 * np.ones(11), 2.85, 3.2, 0.0)


def test_settle_already_inside_is_zero():
    time = np.linspace(0, 1e-6, 11)
    assert measure.settle_time(time, 3.0 * np.ones(11), 2.85, 3.2, 0.0) == 0.0


# -----------------------------------------------------------------------------
# Crossings and the standby window
# -----------------------------------------------------------------------------

def test_crossings_direction():
    time = np.arange(0, 10.0)
    values = np.array([0, 1, 0, 1, 0, 1, 0, 0, 1, 1])
    assert list(measure.crossings(time, values, 0.5, True)) == [0.5, 2.5, 4.5, 7.5]
    assert list(measure.crossings(time, values, 0.5, False)) == [1.5, 3.5, 5.5]


def test_standby_window_known_counts():
    vpp = np.arange(10) * 2.0
    vbb = np.arange(20) * 1.1 + 0.3
    start, stop, count_vpp, count_vbb = measure.standby_window(vpp, vbb, 5)
    assert (start, stop) == (0.0, 10.0)
    assert (count_vpp, count_vbb) == (5, 9)


def test_standby_window_waits_for_the_slower_rail_in_both_orders():
    fast = np.arange(30) * 1.0
    slow = np.arange(10) * 3.0 + 0.5
    # VBB slower: five VBB transfers need 13 us of VPP transfers
    start, stop, count_vpp, count_vbb = measure.standby_window(fast, slow, 5)
    assert (stop, count_vbb) == (13.0, 5)
    # VPP slower: the window ends on the sixth VPP transfer
    start, stop, count_vpp, count_vbb = measure.standby_window(slow, fast, 5)
    assert (start, stop, count_vpp) == (0.5, 15.5, 5)


def test_standby_window_too_short_fails():
    with pytest.raises(measure.MeasureError):
        measure.standby_window(np.arange(4.0), np.arange(20.0), 5)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_regulate_prints_figures(tmp_path, capsys):
    time = np.linspace(0, 3e-6, 3001)
    vpp = 3.0 + 0.05 * np.sin(2 * np.pi * time / 1e-7)
    vbb = -1.0 - 0.02 * np.sin(2 * np.pi * time / 1e-7)
    idd = 300e-6 * np.ones_like(time)
    write(tmp_path / "regulate.dat", ["time", "vpp", "vbb", "idd"], [time, vpp, vbb, idd])
    assert measure.main(["--folder", str(tmp_path), "regulate"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["vpp_max_v"]) == pytest.approx(3.05, abs=1e-3)
    assert float(lines["vbb_min_v"]) == pytest.approx(-1.02, abs=1e-3)
    assert float(lines["vpp_ripple_mv"]) == pytest.approx(100, abs=1)
    assert float(lines["idd_avg_ua"]) == pytest.approx(300, rel=1e-6)


def test_recycle_ratio_known(tmp_path, capsys):
    time = np.arange(0, 4e-6, 1e-10)
    current = np.where(time < 2e-6, 30e-6, 40e-6)
    write(tmp_path / "recycle.dat", ["time", "idrv"], [time, current])
    assert measure.main(["--folder", str(tmp_path), "recycle", "--on-start", "0.5e-6",
                         "--off-start", "2.5e-6"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["charge_ratio"]) == pytest.approx(0.75, rel=1e-3)
    assert float(lines["qdrv_off_pc"]) == pytest.approx(4.0, rel=1e-3)


def test_missing_run_fails(tmp_path):
    assert measure.main(["--folder", str(tmp_path), "regulate"]) == 1
