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


def test_transfer_window_spans_whole_periods():
    transfers = np.array([0.1, 0.4, 0.7, 1.0, 1.3])
    assert measure.transfer_window(transfers, 0.2, 1.25, 2) == (0.4, 1.0, 2)


def test_transfer_window_too_few_fails():
    with pytest.raises(measure.MeasureError):
        measure.transfer_window(np.array([0.1, 0.4]), 0.0, 1.0, 2)


# -----------------------------------------------------------------------------
# Rail charge balance
# -----------------------------------------------------------------------------

def test_rail_correction_removes_stored_charge():
    # 200 uA for 1 us while VPP rises 10 mV and VBB falls 20 mV on 200 pF:
    # the supply paid 2 x 2 pC for VPP and 1 x 4 pC for VBB, 8 pC in all
    time = np.linspace(0, 1e-6, 1001)
    current = 200e-6 * np.ones_like(time)
    vpp = 3.0 + 0.01 * time / 1e-6
    vbb = -1.0 - 0.02 * time / 1e-6
    average = measure.rail_corrected_current(time, current, vpp, vbb, 0, 1e-6,
                                             200e-12, 200e-12)
    assert average == pytest.approx(192e-6, rel=1e-6)
    # rails moving the other way give the charge back
    average = measure.rail_corrected_current(time, current, 6.0 - vpp, -2.0 - vbb,
                                             0, 1e-6, 200e-12, 200e-12)
    assert average == pytest.approx(208e-6, rel=1e-6)


def standby_run(first, second, idle=20e-6, extra_vpp=10e-12, extra_vbb=4e-12):
    """Synthetic standby run: rails drooping at 30 mV/us, one step each.

    VPP steps up 60 mV at first, VBB steps down 40 mV at second. Each
    transfer adds a 100 ns pulse of supply current holding its extra charge.
    """
    time = np.arange(0, 3e-6, 1e-10)
    current = idle * np.ones_like(time)
    vpp = 3.0 - 30e3 * time + 0.06 * (time >= first + 50e-9)
    vbb = -1.0 + 30e3 * time - 0.04 * (time >= second + 50e-9)
    current += np.where((time >= first) & (time < first + 100e-9), extra_vpp / 100e-9, 0)
    current += np.where((time >= second) & (time < second + 100e-9), extra_vbb / 100e-9, 0)
    return time, current, vpp, vbb


@pytest.mark.parametrize("first, second", [(0.8e-6, 2.0e-6), (2.0e-6, 0.8e-6)],
                         ids=["vpp_first", "vbb_first"])
def test_standby_balance_known_answer(first, second):
    time, current, vpp, vbb = standby_run(first, second)
    result = measure.standby_balance(time, current, vpp, vbb, [first], [second],
                                     0.2e-6, 2.9e-6, 125e-9, 275e-9, 200e-9)
    # VPP transfers at 30 mV/us / 60 mV = 500 kHz, VBB at 750 kHz
    assert result["idle"] == pytest.approx(20e-6, rel=1e-3)
    assert result["vpp"]["rate"] == pytest.approx(500e3, rel=1e-2)
    assert result["vbb"]["rate"] == pytest.approx(750e3, rel=1e-2)
    assert result["vpp"]["charge"] == pytest.approx(10e-12, rel=1e-2)
    assert result["vbb"]["charge"] == pytest.approx(4e-12, rel=1e-2)
    expected = 20e-6 + 500e3 * 10e-12 + 750e3 * 4e-12
    assert result["average"] == pytest.approx(expected, rel=1e-2)


def test_standby_balance_skips_coincident_transfers():
    # both rails transfer together at 1.4 us; only the clear ones are used
    time, current, vpp, vbb = standby_run(0.8e-6, 2.0e-6)
    current = current + np.where((time >= 1.4e-6) & (time < 1.5e-6), 50e-12 / 100e-9, 0)
    result = measure.standby_balance(time, current, vpp, vbb, [0.8e-6, 1.4e-6],
                                     [1.4e-6, 2.0e-6], 0.2e-6, 2.9e-6,
                                     125e-9, 275e-9, 200e-9)
    assert (result["vpp"]["count"], result["vbb"]["count"]) == (1, 1)
    assert result["vpp"]["charge"] == pytest.approx(10e-12, rel=1e-2)
    assert result["idle"] == pytest.approx(20e-6, rel=1e-3)


def test_standby_balance_needs_both_rails():
    time, current, vpp, vbb = standby_run(0.8e-6, 2.0e-6)
    with pytest.raises(measure.MeasureError):
        measure.standby_balance(time, current, vpp, vbb, [0.8e-6], [],
                                0.2e-6, 2.9e-6, 125e-9, 275e-9, 200e-9)


def test_standby_balance_overlap_fails():
    time, current, vpp, vbb = standby_run(1.0e-6, 1.2e-6)
    with pytest.raises(measure.MeasureError):
        measure.standby_balance(time, current, vpp, vbb, [1.0e-6], [1.2e-6],
                                0.2e-6, 2.9e-6, 125e-9, 275e-9, 200e-9)


def test_standby_balance_wrong_step_sign_fails():
    # a VPP step in the direction of its droop gives no transfer rate
    time, current, vpp, vbb = standby_run(0.8e-6, 2.0e-6)
    vpp = 3.0 - 30e3 * time - 0.06 * (time >= 0.85e-6)
    with pytest.raises(measure.MeasureError):
        measure.standby_balance(time, current, vpp, vbb, [0.8e-6], [2.0e-6],
                                0.2e-6, 2.9e-6, 125e-9, 275e-9, 200e-9)


# -----------------------------------------------------------------------------
# Plate excursions and boosted supply
# -----------------------------------------------------------------------------

def write_plates(folder, time, **columns):
    """plates.dat with every plate at a legal level unless given."""
    flat = np.ones_like(time)
    levels = {"pt1": 3.0, "pt2": 1.8, "pw1": 3.1, "pw2": 3.1, "nt1": -0.9,
              "nt2": -0.9, "pb1": 0.0, "pb2": 1.8, "nb1": 0.0, "nb2": 1.8,
              "vbb": -1.0, "vdrv": 1.8, "vh": 3.0, "vdd": 1.8, "vpp": 3.0}
    names = list(levels)
    values = [columns.get(name, levels[name] * flat) for name in names]
    write(folder / "plates.dat", ["time"] + names, [time] + values)
    return measure.read_wrdata(folder / "plates.dat", names)


def test_plate_excursions_inside_window(tmp_path):
    time = np.linspace(0, 1e-6, 1001)
    # dips inside the window, and deeper ones outside it that must not count
    inside = (time > 0.4e-6) & (time < 0.5e-6)
    outside = time < 0.1e-6
    pb2 = 1.8 - 2.05 * inside - 3.0 * outside
    nb1 = 0.0 + 0.2 * inside + 0.9 * outside
    pt1 = 3.0 + 0.25 * inside + 1.0 * outside
    nt2 = -0.9 - 0.3 * inside - 1.0 * outside
    data = write_plates(tmp_path, time, pb2=pb2, nb1=nb1, pt1=pt1, nt2=nt2)
    figures = measure.plate_excursions(data, 0.2e-6, 0.9e-6)
    assert figures["bottom_plate_low_v"] == pytest.approx(-0.25)
    assert figures["bottom_plate_high_v"] == pytest.approx(0.0)
    assert figures["vpp_plate_over_well_v"] == pytest.approx(0.15)
    assert figures["vbb_plate_excursion_v"] == pytest.approx(-0.2)
    assert figures["vpp_plate_min_v"] == pytest.approx(1.8)


def test_bottom_plate_above_supply(tmp_path):
    time = np.linspace(0, 1e-6, 1001)
    nb2 = 1.8 + 0.35 * ((time > 0.4e-6) & (time < 0.5e-6))
    data = write_plates(tmp_path, time, nb2=nb2)
    assert measure.plate_excursions(data, 0.2e-6, 0.9e-6)["bottom_plate_high_v"] \
        == pytest.approx(0.35)


def test_vh_margin_follows_the_higher_input(tmp_path):
    time = np.linspace(0, 3e-6, 3001)
    vpp = 1.0e6 * time
    # VH sits 0.1 V under the higher input and dips 0.25 V once VPP has taken over
    vh = np.maximum(1.8, vpp) - 0.1 - 0.15 * ((time > 2.5e-6) & (time < 2.6e-6))
    data = write_plates(tmp_path, time, vpp=vpp, vh=vh)
    assert measure.vh_margin(data, 0.1e-6, 2.9e-6) == pytest.approx(-0.25)
    assert measure.vh_margin(data, 0.1e-6, 2.4e-6) == pytest.approx(-0.1)


def test_plate_window_outside_run_fails(tmp_path):
    time = np.linspace(0, 1e-6, 101)
    data = write_plates(tmp_path, time)
    with pytest.raises(measure.MeasureError):
        measure.plate_excursions(data, 0.5e-6, 1.5e-6)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_regulate_prints_figures(tmp_path, capsys):
    time = np.linspace(0, 1.3e-6, 13001)
    vpp = 3.0 + 0.05 * np.sin(2 * np.pi * time / 1e-7)
    vbb = -1.0 - 0.02 * np.sin(2 * np.pi * time / 1e-7)
    idd = 300e-6 * np.ones_like(time)
    vdd = 1.8 * np.ones_like(time)
    # VPP output switches close (command low) every 200 ns, VBB's (high) every 250 ns
    phase_p = (time % 200e-9) < 25e-9
    phase_n = (time % 250e-9) < 25e-9
    p_off1 = np.where(phase_p, 0.0, 1.8)
    n_out1 = np.where(phase_n, 1.8, 0.0)
    idle_p = 1.8 * np.ones_like(time)
    idle_n = np.zeros_like(time)
    write(tmp_path / "regulate.dat",
          ["time", "vpp", "vbb", "idd", "p_off1", "p_off2", "n_out1", "n_out2", "vdd"],
          [time, vpp, vbb, idd, p_off1, idle_p, n_out1, idle_n, vdd])
    write_plates(tmp_path, time)
    assert measure.main(["--folder", str(tmp_path), "regulate", "--start", "0.1e-6",
                         "--stop", "1.3e-6"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["vpp_max_v"]) == pytest.approx(3.05, abs=1e-3)
    assert float(lines["vbb_min_v"]) == pytest.approx(-1.02, abs=1e-3)
    assert float(lines["vpp_ripple_mv"]) == pytest.approx(100, abs=1)
    assert float(lines["vpp_mean_v"]) == pytest.approx(3.0, abs=1e-4)
    assert float(lines["vpp_periods"]) == 5
    assert float(lines["vbb_periods"]) == 4
    assert float(lines["idd_avg_ua"]) == pytest.approx(300, rel=1e-3)
    assert float(lines["bottom_plate_low_v"]) == pytest.approx(0.0, abs=1e-9)
    assert float(lines["vbb_plate_excursion_v"]) == pytest.approx(0.1, abs=1e-9)


def test_startup_prints_figures(tmp_path, capsys):
    time = np.linspace(0, 3e-6, 3001)
    vpp = 3.0 * (1 - np.exp(-np.maximum(time - 50e-9, 0) / 0.2e-6))
    vbb = -1.0 * (1 - np.exp(-np.maximum(time - 50e-9, 0) / 0.1e-6))
    write(tmp_path / "startup.dat", ["time", "vpp", "vbb"], [time, vpp, vbb])
    # a VBB top plate dips 0.4 V below VBB after EN falls at 2.5 us
    nt1 = -0.9 - 0.3 * ((time > 2.7e-6) & (time < 2.8e-6))
    write_plates(tmp_path, time, nt1=nt1, vh=np.maximum(1.8, vpp) - 0.05, vpp=vpp)
    assert measure.main(["--folder", str(tmp_path), "startup", "--enable", "50e-9",
                         "--stop", "2.5e-6"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["vpp_settle_us"]) == pytest.approx(0.2 * np.log(3.0 / 0.15), rel=1e-2)
    assert float(lines["vh_margin_v"]) == pytest.approx(-0.05, abs=1e-9)
    assert float(lines["vbb_plate_excursion_v"]) == pytest.approx(0.1, abs=1e-9)
    assert float(lines["vbb_plate_park_v"]) == pytest.approx(-0.2, abs=1e-9)
    # from their first entry to the EN fall the rails only approach their targets
    assert float(lines["vpp_entered_min_v"]) == pytest.approx(2.85, abs=1e-3)
    assert float(lines["vpp_entered_max_v"]) == pytest.approx(3.0 * (1 - np.exp(-2.45 / 0.2)), abs=1e-4)
    assert float(lines["vbb_entered_max_v"]) == pytest.approx(-0.85, abs=1e-3)
    assert float(lines["vbb_entered_min_v"]) == pytest.approx(-1.0 * (1 - np.exp(-24.5)), abs=1e-4)


@pytest.mark.parametrize("overshoot", [0.25, 0.1], ids=["out", "in"])
def test_startup_overshoot_after_first_entry(tmp_path, capsys, overshoot):
    # VPP enters at 0.525 us and overshoots between 1.0 and 1.2 us; VBB
    # enters at 0.39 us and undershoots by 0.1 V between 1.5 and 1.6 us
    time = np.linspace(0, 3e-6, 3001)
    vpp = (np.minimum(3.0 * (time - 50e-9) / 0.5e-6, 3.0)
           + overshoot * ((time > 1.0e-6) & (time < 1.2e-6)))
    vbb = np.maximum(-1.0 * (time - 50e-9) / 0.4e-6, -1.0) - 0.1 * ((time > 1.5e-6) & (time < 1.6e-6))
    write(tmp_path / "startup.dat", ["time", "vpp", "vbb"], [time, vpp, vbb])
    write_plates(tmp_path, time, vh=np.maximum(1.8, vpp), vpp=vpp)
    assert measure.main(["--folder", str(tmp_path), "startup", "--enable", "50e-9",
                         "--stop", "2.5e-6"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["vpp_entered_max_v"]) == pytest.approx(3.0 + overshoot, abs=1e-3)
    assert float(lines["vpp_entered_min_v"]) == pytest.approx(2.85, abs=1e-3)
    assert float(lines["vbb_entered_min_v"]) == pytest.approx(-1.1, abs=1e-3)
    assert float(lines["vbb_entered_max_v"]) == pytest.approx(-0.85, abs=1e-3)
    # after an overshoot out of the window, settling starts at 1.2 us, on its edge
    settled_max = 3.2 if overshoot > 0.2 else 3.1
    assert float(lines["vpp_settled_max_v"]) == pytest.approx(settled_max, abs=1e-3)
    assert float(lines["vbb_settled_min_v"]) == pytest.approx(-1.1, abs=1e-3)
    # settling counts from the last entry, after an overshoot out of the window
    expected = 1.15 if overshoot > 0.2 else 0.475
    assert float(lines["vpp_settle_us"]) == pytest.approx(expected, abs=2e-3)


def test_startup_dip_after_first_entry(tmp_path, capsys):
    # VPP enters at 0.5 us, dips to 2.8 V between 0.6 and 0.7 us, and then
    # settles: the entered minimum shows the dip, the settled one does not
    time = np.linspace(0, 3e-6, 3001)
    vpp = np.minimum(3.0 * (time - 50e-9) / 0.5e-6, 3.0) - 0.2 * ((time > 0.6e-6) & (time < 0.7e-6))
    vbb = np.maximum(-1.0 * (time - 50e-9) / 0.4e-6, -1.0)
    write(tmp_path / "startup.dat", ["time", "vpp", "vbb"], [time, vpp, vbb])
    write_plates(tmp_path, time, vh=np.maximum(1.8, vpp), vpp=vpp)
    assert measure.main(["--folder", str(tmp_path), "startup", "--enable", "50e-9",
                         "--stop", "2.5e-6"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["vpp_entered_min_v"]) == pytest.approx(2.8, abs=1e-3)
    assert float(lines["vpp_settled_min_v"]) == pytest.approx(2.85, abs=1e-3)
    assert float(lines["vpp_settle_us"]) == pytest.approx(0.65, abs=2e-3)


def test_first_entry_never_inside_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.first_entry(time, 2.0 * np.ones_like(time), 2.85, 3.2, 0.0)


def recycle_run(folder, current, vpp, vbb, supply=None):
    """Write a 4 us recycle record; the supply current defaults to VDRV's plus 20 uA."""
    time = np.arange(0, 4e-6, 1e-10)
    supply = supply or (lambda t: current(t) + 20e-6)
    write(folder / "recycle.dat", ["time", "idrv", "isupply", "vpp", "vbb"],
          [time, current(time), supply(time), vpp(time), vbb(time)])
    return measure.main(["--folder", str(folder), "recycle", "--on-start", "0.5e-6",
                         "--off-start", "2.5e-6"])


def recycle_figures(folder, capsys, current, vpp, vbb, supply=None):
    """Run the recycle measure on a 4 us record and return its figures."""
    assert recycle_run(folder, current, vpp, vbb, supply) == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_recycle_ratio_known(tmp_path, capsys):
    lines = recycle_figures(tmp_path, capsys,
                            lambda t: np.where(t < 2e-6, 30e-6, 40e-6),
                            lambda t: 3.4 + 0 * t, lambda t: -1.6 + 0 * t)
    assert float(lines["charge_ratio"]) == pytest.approx(0.75, rel=1e-3)
    assert float(lines["qdrv_off_pc"]) == pytest.approx(4.0, rel=1e-3)
    assert float(lines["qsupply_on_pc"]) == pytest.approx(5.0, rel=1e-3)
    assert float(lines["qsupply_off_pc"]) == pytest.approx(6.0, rel=1e-3)
    assert float(lines["rail_share_on_pct"]) == pytest.approx(0.0, abs=1e-6)


def test_recycle_takes_out_rail_drift(tmp_path, capsys):
    # 4 pC a cycle throughout; while recycling VPP rises 2 mV and VBB falls
    # 1 mV over the ten cycles, 0.6 pC that the plate-driver supply stored
    # (1.5% of the window) and 1.0 pC from both supplies (1.7%)
    lines = recycle_figures(tmp_path, capsys,
                            lambda t: 40e-6 + 0 * t,
                            lambda t: 3.4 + np.interp(t, [0.5e-6, 1.5e-6], [0, 0.002]),
                            lambda t: -1.6 - np.interp(t, [0.5e-6, 1.5e-6], [0, 0.001]))
    assert float(lines["qdrv_on_pc"]) == pytest.approx(3.94, rel=1e-3)
    assert float(lines["qsupply_on_pc"]) == pytest.approx(5.9, rel=1e-3)
    assert float(lines["charge_ratio"]) == pytest.approx(0.985, rel=1e-3)
    assert float(lines["rail_share_on_pct"]) == pytest.approx(1.5, rel=1e-3)


@pytest.mark.parametrize("window", [(0.5e-6, 1.5e-6), (2.5e-6, 3.5e-6)],
                         ids=["on", "off"])
def test_recycle_large_rail_correction_fails(tmp_path, window):
    # VPP rising 10 mV in one window holds 2 pC, 5% of its 40 pC
    assert recycle_run(tmp_path, lambda t: 40e-6 + 0 * t,
                       lambda t: 3.4 + np.interp(t, window, [0, 0.01]),
                       lambda t: -1.6 + 0 * t) == 1


@pytest.mark.parametrize("current", [0.0, -10e-6], ids=["zero", "negative"])
def test_recycle_non_positive_charge_fails(tmp_path, current):
    assert recycle_run(tmp_path, lambda t: np.where(t < 2e-6, current, 40e-6),
                       lambda t: 3.4 + 0 * t, lambda t: -1.6 + 0 * t) == 1


def test_standby_prints_figures(tmp_path, capsys):
    time, current, vpp, vbb = standby_run(0.8e-6, 2.0e-6)
    vdd = 1.8 * np.ones_like(time)
    p_off1 = np.where((time >= 0.8e-6) & (time < 0.9e-6), 0.0, 1.8)
    n_out1 = np.where((time >= 2.0e-6) & (time < 2.1e-6), 1.8, 0.0)
    write(tmp_path / "standby.dat",
          ["time", "idd", "vpp", "vbb", "p_off1", "p_off2", "n_out1", "n_out2", "vdd"],
          [time, current, vpp, vbb, p_off1, vdd, n_out1, 0 * time, vdd])
    assert measure.main(["--folder", str(tmp_path), "standby", "--start", "0.2e-6",
                         "--stop", "2.9e-6"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = 20 + 500e3 * 10e-12 * 1e6 + 750e3 * 4e-12 * 1e6
    assert float(lines["idd_avg_ua"]) == pytest.approx(expected, rel=2e-2)
    assert (float(lines["vpp_transfers"]), float(lines["vbb_transfers"])) == (1, 1)


def test_recycle_missing_rail_fails(tmp_path):
    time = np.arange(0, 4e-6, 1e-10)
    write(tmp_path / "recycle.dat", ["time", "idrv", "isupply"],
          [time, 40e-6 * np.ones_like(time), 60e-6 * np.ones_like(time)])
    assert measure.main(["--folder", str(tmp_path), "recycle", "--on-start", "0.5e-6",
                         "--off-start", "2.5e-6"]) == 1


def test_missing_run_fails(tmp_path):
    assert measure.main(["--folder", str(tmp_path), "regulate", "--start", "0",
                         "--stop", "1e-6"]) == 1


# -----------------------------------------------------------------------------
# Clock stop and supply ramp
# -----------------------------------------------------------------------------

def test_switch_overlap_is_the_longest_span():
    time = np.arange(11.0)
    ground = np.array([0, 1, 1, 1, 0, 0, 1, 1, 0, 0, 0.0])
    output = np.array([0, 0, 1, 1, 1, 0, 1, 1, 1, 1, 1.0])
    assert measure.switch_overlap(time, ground, output, np.zeros(11), 0.5) == 2.0


def test_switch_overlap_none():
    time = np.arange(5.0)
    ground = np.array([1, 1, 0, 0, 0.0])
    output = np.array([0, 0, 0, 1, 1.0])
    assert measure.switch_overlap(time, ground, output, np.zeros(5), 0.5) == 0.0


def test_recovery_ends_at_its_stop():
    time = np.linspace(0, 4e-6, 4001)
    values = np.where(time < 1.5e-6, 2.7, 3.0)
    values[time > 3e-6] = 2.5
    recovery = measure.recovery_time(time, values, 2.85, 3.2, 1e-6, 2.9e-6)
    assert recovery == pytest.approx(0.5e-6, abs=2e-9)


def clock_stop_run(folder, clk_ok, n_out, vpp, vbb):
    time = np.linspace(0, 2.6e-6, 26001)
    zero = np.zeros_like(time)
    vdd = np.full_like(time, 1.8)
    clk = np.where(np.mod(time, 25e-9) < 12.5e-9, 1.8, 0.0)
    clk[(time > 0.4e-6) & (time < 1.6e-6)] = 0.0
    clk[(time > 2.0e-6) & (time < 2.3e-6)] = 1.8
    write(folder / "clock_stop.dat",
          ["time", "vpp", "vbb", "idd", "clk", "clk_ok", "p_rec", "n_rec", "n_out1",
           "n_out2", "ngg1", "ngg2", "nog1", "nog2", "vdd"],
          [time, vpp(time), vbb(time), np.full_like(time, 12e-6), clk, clk_ok(time),
           np.where(time < 0.45e-6, 1.8, 0.0), zero, n_out(time), zero,
           zero - 1.0, zero - 1.0, n_out(time) - 1.0, zero - 1.0, vdd])
    write_plates(folder, time)
    return time


def test_clock_stop_prints_figures(tmp_path, capsys):
    def clk_ok(time):
        stopped = ((time > 0.47e-6) & (time < 1.6e-6)) | ((time > 2.06e-6) & (time < 2.3145e-6))
        return np.where(stopped, 0.0, 1.8)

    def n_out(time):
        return np.where((time > 1.99e-6) & (time < 2.1e-6), 1.8, 0.0)

    def vpp(time):
        return np.where((time > 0.5e-6) & (time < 1.7e-6), 2.7, 3.0)

    clock_stop_run(tmp_path, clk_ok, n_out, vpp, lambda time: np.full_like(time, -1.0))
    measure.main(["--folder", str(tmp_path), "clock_stop", "--enable", "40e-9",
                  "--stop-low", "0.4e-6", "--run-low", "1.6e-6", "--stop-high", "2.0e-6",
                  "--run-high", "2.3e-6", "--en-fall", "2.5e-6"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["vpp_recycling_at_stop"]) == 1
    assert float(figures["vbb_transfer_at_stop"]) == 1
    assert float(figures["vbb_recycling_at_stop"]) == 0
    assert float(figures["vbb_transfer_at_en_fall"]) == 0
    assert float(figures["park_delay_low_ns"]) == pytest.approx(70, abs=1.5)
    assert float(figures["park_delay_high_ns"]) == pytest.approx(60, abs=1.5)
    # the held-high clock first falls 12.5 ns after the restart
    assert float(figures["release_delay_high_ns"]) == pytest.approx(2, abs=0.5)
    assert float(figures["vpp_recovery_low_us"]) == pytest.approx(0.1, abs=0.002)
    assert float(figures["vpp_recovery_high_us"]) == 0
    assert float(figures["idd_parked_ua"]) == pytest.approx(12)
    assert float(figures["vbb_switch_overlap_ns"]) == 0


def test_clock_stop_without_a_park_fails(tmp_path):
    clock_stop_run(tmp_path, lambda time: np.full_like(time, 1.8),
                   lambda time: np.zeros_like(time), lambda time: np.full_like(time, 3.0),
                   lambda time: np.full_like(time, -1.0))
    code = measure.main(["--folder", str(tmp_path), "clock_stop", "--enable", "40e-9",
                         "--stop-low", "0.4e-6", "--run-low", "1.6e-6", "--stop-high",
                         "2.0e-6", "--run-high", "2.3e-6", "--en-fall", "2.5e-6"])
    assert code == 1


def supply_ramp_run(folder, vdd_ok):
    time = np.linspace(0, 2e-6, 2001)
    vdd = np.clip(1.8 * (time - 20e-9) / 1e-6, 0, 1.8)
    vpp = np.where(time < 1.4e-6, 2.0, 3.0)
    vbb = np.where(time < 1.3e-6, -0.5, -1.0)
    write(folder / "supply_ramp.dat",
          ["time", "vpp", "vbb", "idd", "vdd", "vh", "vdd_ok", "p_lock"],
          [time, vpp, vbb, np.full_like(time, 1e-4), vdd, vdd, vdd_ok(time, vdd),
           np.zeros_like(time)])
    write_plates(folder, time)


def test_supply_ramp_prints_figures(tmp_path, capsys):
    supply_ramp_run(tmp_path, lambda time, vdd: np.where(vdd > 1.62, vdd, 0.0))
    measure.main(["--folder", str(tmp_path), "supply_ramp"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["ramp_end_us"]) == pytest.approx(1.015, abs=0.002)
    assert float(figures["vpp_recovery_us"]) == pytest.approx(0.385, abs=0.002)
    assert float(figures["vbb_recovery_us"]) == pytest.approx(0.285, abs=0.002)
    assert float(figures["vdd_release_v"]) == pytest.approx(1.62, abs=0.01)


def test_supply_ramp_chatter_fails(tmp_path):
    def chatter(time, vdd):
        return np.where((vdd > 1.62) | ((time > 0.3e-6) & (time < 0.31e-6)), vdd, 0.0)

    supply_ramp_run(tmp_path, chatter)
    code = measure.main(["--folder", str(tmp_path), "supply_ramp"])
    assert code == 1
