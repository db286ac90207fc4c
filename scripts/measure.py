#!/usr/bin/env python3
# =============================================================================
# measure.py                 top-level bench figures from saved waveforms
# =============================================================================
"""Figures that ngspice's own measure cards cannot give reliably.

Each top-level deck writes its waveforms with ``wrdata`` (single time scale,
vector names in the header) into the run folder, and this script prints the
figures as ``name = number`` lines. Any missing file, column or event is an
error, so a bench that cannot be measured fails instead of printing a value.
"""

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    """A waveform cannot give the figure asked for."""


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise MeasureError(f"{path} is empty")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, "
                                   f"header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two samples")
    data = np.array(rows)
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    result = {"time": time}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise MeasureError(f"{path} has no column {name}")
        values = columns[key]
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}: column {name} is not finite")
        result[name] = values
    return result


# -----------------------------------------------------------------------------
# Basic measures
# -----------------------------------------------------------------------------

def _span(time, start, stop):
    if not stop > start:
        raise MeasureError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start} to {stop} lies outside the run "
                           f"({time[0]} to {time[-1]})")


def _resample(time, values, start, stop):
    """Samples inside the window with interpolated end points."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside],
                        [np.interp(stop, time, values)]))
    return t, v


def integral(time, values, start, stop):
    """Trapezoidal integral over the window."""
    _span(time, start, stop)
    t, v = _resample(time, values, start, stop)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def window_stats(time, values, start, stop):
    """Lowest, highest and time-weighted mean value over the window."""
    _span(time, start, stop)
    t, v = _resample(time, values, start, stop)
    mean = integral(time, values, start, stop) / (stop - start)
    return float(v.min()), float(v.max()), mean


def crossings(time, values, level, rising, start=None, stop=None):
    """Interpolated times at which the waveform crosses a level."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times < stop]
    return times


def settle_time(time, values, low, high, start):
    """Time from start until the waveform enters [low, high] for good."""
    if not high > low:
        raise MeasureError(f"window {low} to {high} is empty")
    if start < time[0] or start >= time[-1]:
        raise MeasureError(f"start {start} lies outside the run")
    keep = time >= start
    t, v = time[keep], values[keep]
    outside = (v < low) | (v > high)
    if outside[-1]:
        raise MeasureError(f"the waveform ends outside {low} to {high} "
                           f"at {v[-1]:.4g}")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    edge = low if v[last] < low else high
    t0, t1, v0, v1 = t[last], t[last + 1], v[last], v[last + 1]
    entry = t0 + (edge - v0) * (t1 - t0) / (v1 - v0)
    return float(entry - start)


def first_entry(time, values, low, high, start):
    """Time at which the waveform first enters [low, high] after start."""
    keep = time >= start
    t, v = time[keep], values[keep]
    inside = (v >= low) & (v <= high)
    if not inside.any():
        raise MeasureError(f"the waveform never enters {low} to {high}")
    first = int(np.nonzero(inside)[0][0])
    if first == 0:
        return float(t[0])
    edge = low if v[first - 1] < low else high
    t0, t1, v0, v1 = t[first - 1], t[first], v[first - 1], v[first]
    return float(t0 + (edge - v0) * (t1 - t0) / (v1 - v0))


# -----------------------------------------------------------------------------
# Bench figures
# -----------------------------------------------------------------------------

def transfer_times(data, names, level, rising, start, stop):
    """Sorted switch-on times of a set of output-switch commands."""
    found = [crossings(data["time"], data[name], level, rising, start, stop)
             for name in names]
    return np.sort(np.concatenate(found))


def rail_transfers(data, start, stop):
    """Output-switch closing times of each rail, from the sequencer's commands.

    A VPP output switch closes when its p_off command falls, a VBB one when
    its n_out command rises.
    """
    level = 0.5 * float(np.median(data["vdd"]))
    return (transfer_times(data, ["p_off1", "p_off2"], level, False, start, stop),
            transfer_times(data, ["n_out1", "n_out2"], level, True, start, stop))


def transfer_window(transfers, start, stop, least):
    """First and last transfer inside [start, stop], with at least least periods between."""
    transfers = np.sort(np.asarray(transfers, dtype=float))
    inside = transfers[(transfers >= start) & (transfers <= stop)]
    if len(inside) < least + 1:
        raise MeasureError(f"only {len(inside)} transfers between {start} and "
                           f"{stop}, {least + 1} needed")
    return float(inside[0]), float(inside[-1]), len(inside) - 1


def rail_corrected_current(time, current, vpp, vbb, start, stop,
                           cvpp, cvbb, gain_vpp=2.0, gain_vbb=1.0):
    """Average supply current with the charge left on the rails taken out.

    A window that does not hold whole regulation periods of a rail ends with
    that rail's capacitor holding more or less charge than at its start. The
    supply paid gain times that charge (2 for the doubler, 1 for the
    inverting pump), which is removed from the window's supply charge.
    """
    charge = integral(time, current, start, stop)
    delta_vpp = np.interp(stop, time, vpp) - np.interp(start, time, vpp)
    delta_vbb = np.interp(stop, time, vbb) - np.interp(start, time, vbb)
    charge -= gain_vpp * cvpp * delta_vpp
    charge -= gain_vbb * cvbb * (-delta_vbb)
    return charge / (stop - start)


def event_windows(transfers, before, after):
    """One window for each transfer, from before ahead of it to after past it."""
    return [(t - before, t + after) for t in np.sort(np.asarray(transfers, dtype=float))]


def idle_current(time, current, start, stop, busy, period):
    """Average current over whole periods of the stretches outside busy windows."""
    edges = sorted(busy)
    charge = 0.0
    duration = 0.0
    cursor = start
    for begin, end in edges + [(stop, stop)]:
        if begin > cursor:
            periods = int(np.floor((min(begin, stop) - cursor) / period + 1e-9))
            if periods > 0:
                charge += integral(time, current, cursor, cursor + periods * period)
                duration += periods * period
        cursor = max(cursor, end)
        if cursor >= stop:
            break
    if duration <= 0:
        raise MeasureError("no idle stretch of a whole period between transfers")
    return charge / duration, duration


def rail_slope(time, values, start, stop, busy):
    """Droop rate of a rail, fitted over the stretches outside busy windows."""
    keep = (time >= start) & (time <= stop)
    for begin, end in busy:
        keep &= ~((time >= begin) & (time <= end))
    if np.count_nonzero(keep) < 3:
        raise MeasureError("too few idle samples to fit a droop rate")
    t, v = time[keep], values[keep]
    # one offset for each idle stretch, one common slope
    stretch = np.cumsum(np.concatenate(([0], np.diff(np.nonzero(keep)[0]) > 1)))
    design = np.zeros((len(t), stretch.max() + 2))
    design[:, 0] = t
    design[np.arange(len(t)), stretch + 1] = 1.0
    solution = np.linalg.lstsq(design, v, rcond=None)[0]
    return float(solution[0])


def transfer_step(time, values, window, slope):
    """Rail step of one transfer, net of the droop across its window."""
    begin, end = window
    return float(np.interp(end, time, values) - np.interp(begin, time, values)
                 - slope * (end - begin))


def standby_balance(time, current, vpp, vbb, vpp_transfers, vbb_transfers,
                    start, stop, before, after, period):
    """Standby supply current from charge balance over the transfers of a run.

    In steady state each rail transfers at the rate that replaces its load
    charge, which is its droop rate over its net step per transfer. The
    supply current is then the idle current plus each rail's transfer rate
    times the extra supply charge of one transfer.
    """
    busy = sorted(event_windows(vpp_transfers, before, after)
                  + event_windows(vbb_transfers, before, after))

    def clean(transfers):
        """Windows whole inside the run that overlap no other transfer's."""
        kept = []
        for window in event_windows(transfers, before, after):
            begin, end = window
            if begin < start or end > stop:
                continue
            # the window itself is one of the busy ones
            if sum(other[0] < end and begin < other[1] for other in busy) > 1:
                continue
            kept.append(window)
        return kept

    vpp_windows = clean(vpp_transfers)
    vbb_windows = clean(vbb_transfers)
    if not vpp_windows or not vbb_windows:
        raise MeasureError(f"{len(vpp_windows)} VPP and {len(vbb_windows)} VBB "
                           f"transfers lie whole inside the run and clear of "
                           f"each other, one of each needed")

    idle, idle_time = idle_current(time, current, start, stop, busy, period)
    result = {"idle": idle, "idle_time": idle_time}
    for name, values, windows in (("vpp", vpp, vpp_windows), ("vbb", vbb, vbb_windows)):
        slope = rail_slope(time, values, start, stop, busy)
        steps = [transfer_step(time, values, window, slope) for window in windows]
        step = float(np.mean(steps))
        rate = -slope / step
        if not rate > 0:
            raise MeasureError(f"{name} droop {slope:.4g} V/s and step "
                               f"{step:.4g} V give no transfer rate")
        extra = [integral(time, current, begin, end) - idle * (end - begin)
                 for begin, end in windows]
        result[name] = {"rate": rate, "charge": float(np.mean(extra)),
                        "step": step, "count": len(windows)}
    result["average"] = (idle + result["vpp"]["rate"] * result["vpp"]["charge"]
                         + result["vbb"]["rate"] * result["vbb"]["charge"])
    return result


def charge_per_cycle(time, current, start, cycles, period, rails=None):
    """Average charge per cycle over whole cycles from start.

    rails, where given, is (vpp, vbb, cvpp, cvbb, gain_vpp, gain_vbb), and the
    charge left on the rails is taken out as in rail_corrected_current.
    """
    if cycles < 1:
        raise MeasureError("at least one cycle is needed")
    stop = start + cycles * period
    if rails is None:
        return integral(time, current, start, stop) / cycles
    vpp, vbb, cvpp, cvbb, gain_vpp, gain_vbb = rails
    _span(time, start, stop)
    return rail_corrected_current(time, current, vpp, vbb, start, stop, cvpp,
                                  cvbb, gain_vpp, gain_vbb) * period


PLATE_NODES = ["pt1", "pt2", "pw1", "pw2", "nt1", "nt2", "pb1", "pb2", "nb1",
               "nb2", "vbb", "vdrv"]


def _inside(data, start, stop):
    """Mask of the samples inside a window that lies within the run."""
    _span(data["time"], start, stop)
    return (data["time"] >= start) & (data["time"] <= stop)


def plate_excursions(data, start, stop):
    """Worst excursions of the top and bottom plates inside the window.

    A VPP top plate must stay above ground and below its switched n-well, a
    VBB top plate above VBB, and every bottom plate between VSS and VDRV.
    """
    inside = _inside(data, start, stop)
    pick = {name: data[name][inside] for name in PLATE_NODES}
    bottom = np.concatenate([pick[name] for name in ("pb1", "pb2", "nb1", "nb2")])
    bottom_over = np.concatenate([pick[name] - pick["vdrv"]
                                  for name in ("pb1", "pb2", "nb1", "nb2")])
    return {
        "vpp_plate_over_well_v": float(max((pick["pt1"] - pick["pw1"]).max(),
                                           (pick["pt2"] - pick["pw2"]).max())),
        "vpp_plate_min_v": float(min(pick["pt1"].min(), pick["pt2"].min())),
        "vbb_plate_excursion_v": float(min((pick["nt1"] - pick["vbb"]).min(),
                                           (pick["nt2"] - pick["vbb"]).min())),
        "bottom_plate_low_v": float(bottom.min()),
        "bottom_plate_high_v": float(bottom_over.max()),
    }


def vh_margin(data, start, stop):
    """Lowest VH minus the higher of VDD and VPP inside the window."""
    inside = _inside(data, start, stop)
    higher = np.maximum(data["vdd"][inside], data["vpp"][inside])
    return float((data["vh"][inside] - higher).min())


def _print(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def regulate(folder, start, stop, least, cvpp, cvbb):
    data = read_wrdata(os.path.join(folder, "regulate.dat"),
                       ["vpp", "vbb", "idd", "p_off1", "p_off2", "n_out1",
                        "n_out2", "vdd"])
    time = data["time"]
    vpp_transfers, vbb_transfers = rail_transfers(data, start, stop)
    vpp_begin, vpp_end, vpp_periods = transfer_window(vpp_transfers, start, stop, least)
    vbb_begin, vbb_end, vbb_periods = transfer_window(vbb_transfers, start, stop, least)
    vpp_min, vpp_max, vpp_mean = window_stats(time, data["vpp"], vpp_begin, vpp_end)
    vbb_min, vbb_max, vbb_mean = window_stats(time, data["vbb"], vbb_begin, vbb_end)
    idd = rail_corrected_current(time, data["idd"], data["vpp"], data["vbb"],
                                 vpp_begin, vpp_end, cvpp, cvbb)
    _print("vpp_min_v", vpp_min)
    _print("vpp_max_v", vpp_max)
    _print("vpp_mean_v", vpp_mean)
    _print("vpp_ripple_mv", 1e3 * (vpp_max - vpp_min))
    _print("vbb_min_v", vbb_min)
    _print("vbb_max_v", vbb_max)
    _print("vbb_mean_v", vbb_mean)
    _print("idd_avg_ua", 1e6 * idd)
    _print("vpp_periods", vpp_periods)
    _print("vbb_periods", vbb_periods)
    plates = read_wrdata(os.path.join(folder, "plates.dat"), PLATE_NODES)
    for name, value in plate_excursions(plates, start, stop).items():
        _print(name, value)


def startup(folder, enable, low_vpp, high_vpp, low_vbb, high_vbb, stop):
    data = read_wrdata(os.path.join(folder, "startup.dat"), ["vpp", "vbb"])
    time = data["time"]
    keep = time <= stop
    if not keep.any():
        raise MeasureError(f"no samples before {stop}")
    time, vpp, vbb = time[keep], data["vpp"][keep], data["vbb"][keep]
    vpp_settle = settle_time(time, vpp, low_vpp, high_vpp, enable)
    vbb_settle = settle_time(time, vbb, low_vbb, high_vbb, enable)
    _print("vpp_settle_us", 1e6 * vpp_settle)
    _print("vbb_settle_us", 1e6 * vbb_settle)

    # Each rail from its first entry into its window, and from its settling,
    # to the EN fall. Settling counts from the last entry, so an overshoot
    # after the first one only delays it, and the entered figures show the
    # overshoot itself; the droop between the first transfers inside the
    # window belongs to the approach, which the settled figures leave out.
    for name, values, low, high, settle in (("vpp", vpp, low_vpp, high_vpp, vpp_settle),
                                             ("vbb", vbb, low_vbb, high_vbb, vbb_settle)):
        entry = first_entry(time, values, low, high, enable)
        for label, begin in (("entered", entry), ("settled", enable + settle)):
            lowest, highest, _ = window_stats(time, values, begin, stop)
            _print(f"{name}_{label}_min_v", lowest)
            _print(f"{name}_{label}_max_v", highest)

    # EN falls at the end of the window, and the plates must stay in range
    # after it too
    plates = read_wrdata(os.path.join(folder, "plates.dat"),
                         PLATE_NODES + ["vh", "vdd", "vpp"])
    for name, value in plate_excursions(plates, enable, stop).items():
        _print(name, value)
    _print("vh_margin_v", vh_margin(plates, enable, stop))
    park = plate_excursions(plates, stop, plates["time"][-1])
    _print("vbb_plate_park_v", park["vbb_plate_excursion_v"])
    _print("vpp_plate_park_v", park["vpp_plate_min_v"])
    _print("bottom_plate_park_low_v", park["bottom_plate_low_v"])
    _print("bottom_plate_park_high_v", park["bottom_plate_high_v"])


def standby(folder, start, stop, before, after, period):
    data = read_wrdata(os.path.join(folder, "standby.dat"),
                       ["idd", "vpp", "vbb", "p_off1", "p_off2", "n_out1",
                        "n_out2", "vdd"])
    time = data["time"]
    _span(time, start, stop)
    # transfers outside the window still mark their stretch as busy
    vpp_transfers, vbb_transfers = rail_transfers(data, None, None)
    result = standby_balance(time, data["idd"], data["vpp"], data["vbb"],
                             vpp_transfers, vbb_transfers, start, stop,
                             before, after, period)
    _print("idd_avg_ua", 1e6 * result["average"])
    _print("idd_idle_ua", 1e6 * result["idle"])
    _print("idle_us", 1e6 * result["idle_time"])
    _print("vpp_rate_khz", 1e-3 * result["vpp"]["rate"])
    _print("vbb_rate_khz", 1e-3 * result["vbb"]["rate"])
    _print("vpp_transfer_pc", 1e12 * result["vpp"]["charge"])
    _print("vbb_transfer_pc", 1e12 * result["vbb"]["charge"])
    _print("vpp_transfers", result["vpp"]["count"])
    _print("vbb_transfers", result["vbb"]["count"])


def corrected_cycle_charge(time, current, start, cycles, period, rails, limit, name):
    """Charge per cycle with the rail charge taken out, held to a bound.

    The correction is the charge that the window left on the rails. A rail
    preset away from its free-running level makes it large, and the figure
    then rests on the capacitor values more than on the run, so a correction
    beyond limit times the window's own charge fails.
    """
    raw = charge_per_cycle(time, current, start, cycles, period)
    corrected = charge_per_cycle(time, current, start, cycles, period, rails)
    if not corrected > 0:
        raise MeasureError(f"{name} charge per cycle is {corrected}")
    share = abs(raw - corrected) / abs(raw)
    if share > limit:
        raise MeasureError(f"{name}: the rails took {100 * share:.2f}% of the "
                           f"window's charge, more than {100 * limit:g}%; "
                           f"preset them nearer their free-running levels")
    return corrected, share


def recycle(folder, on_start, off_start, cycles, period, cvpp, cvbb, limit):
    data = read_wrdata(os.path.join(folder, "recycle.dat"),
                       ["idrv", "isupply", "vpp", "vbb"])
    time = data["time"]
    # VDRV lifts the bottom plate of each transfer once, so it pays one rail
    # charge for each pump; the doubler's other half comes from VDD.
    driver_rails = (data["vpp"], data["vbb"], cvpp, cvbb, 1.0, 1.0)
    supply_rails = (data["vpp"], data["vbb"], cvpp, cvbb, 2.0, 1.0)
    figures = {}
    for mode, start in (("on", on_start), ("off", off_start)):
        charge, share = corrected_cycle_charge(time, data["idrv"], start, cycles,
                                               period, driver_rails, limit,
                                               f"VDRV, recycling {mode}")
        supply, _ = corrected_cycle_charge(time, data["isupply"], start, cycles,
                                           period, supply_rails, limit,
                                           f"VDD and VDRV, recycling {mode}")
        figures[mode] = (charge, supply, share)
    _print("qdrv_on_pc", 1e12 * figures["on"][0])
    _print("qdrv_off_pc", 1e12 * figures["off"][0])
    _print("charge_ratio", figures["on"][0] / figures["off"][0])
    _print("qsupply_on_pc", 1e12 * figures["on"][1])
    _print("qsupply_off_pc", 1e12 * figures["off"][1])
    _print("rail_share_on_pct", 100 * figures["on"][2])
    _print("rail_share_off_pct", 100 * figures["off"][2])


def recovery_time(time, values, low, high, start, stop):
    """Time from start until the waveform enters [low, high] for good before stop."""
    keep = time <= stop
    return settle_time(time[keep], values[keep], low, high, start)


def level_at(time, values, at):
    """Waveform value at a time inside the run."""
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at} lies outside the run")
    return float(np.interp(at, time, values))


def switch_overlap(time, ground, output, rail, level):
    """Longest time that a ground and an output gate of one capacitor are both on."""
    both = ((ground - rail) > level) & ((output - rail) > level)
    longest, begin = 0.0, None
    for index, on in enumerate(both):
        if on and begin is None:
            begin = time[index]
        elif not on and begin is not None:
            longest = max(longest, time[index] - begin)
            begin = None
    if begin is not None:
        longest = max(longest, time[-1] - begin)
    return float(longest)


def clock_stop(folder, enable, stop_low, run_low, stop_high, run_high, en_fall,
               low_vpp, high_vpp, low_vbb, high_vbb, settle, gate_on):
    data = read_wrdata(os.path.join(folder, "clock_stop.dat"),
                       ["vpp", "vbb", "idd", "clk", "clk_ok", "p_rec", "n_rec",
                        "n_out1", "n_out2", "ngg1", "ngg2", "nog1", "nog2", "vdd"])
    time = data["time"]
    half = 0.5 * data["vdd"]
    end = float(time[-1])
    if not run_high < en_fall < end:
        raise MeasureError("EN must fall after the second restart and inside the run")

    # the case that each stop and the EN fall set up
    # Each is read where the sequencer's output has settled: 3 ns after a
    # clock edge, and just before the EN fall, which clears it at once.
    for name, at in (("p_rec", stop_low + 3e-9), ("n_rec", stop_low + 3e-9)):
        closed = level_at(time, data[name], at) > level_at(time, half, at)
        _print(f"{'vpp' if name == 'p_rec' else 'vbb'}_recycling_at_stop", float(closed))
    for label, at in (("stop", stop_high + 3e-9), ("en_fall", en_fall - 0.5e-9)):
        transfer = max(level_at(time, data["n_out1"], at), level_at(time, data["n_out2"], at))
        _print(f"vbb_transfer_at_{label}", float(transfer > level_at(time, half, at)))

    # park delay, and the release after the clock returns
    for label, stop, run in (("low", stop_low, run_low), ("high", stop_high, run_high)):
        falls = crossings(time, data["clk_ok"] - half, 0.0, False, stop, run)
        rises = crossings(time, data["clk_ok"] - half, 0.0, True, run)
        edges = np.sort(np.concatenate([crossings(time, data["clk"] - half, 0.0, rising, run)
                                        for rising in (True, False)]))
        if len(falls) != 1 or len(rises) == 0 or len(edges) == 0:
            raise MeasureError(f"clk_ok does not fall once in the {label} stop "
                               f"and rise after the clock returns")
        _print(f"park_delay_{label}_ns", 1e9 * (falls[0] - stop))
        _print(f"release_delay_{label}_ns", 1e9 * (rises[0] - edges[0]))

    # rails at the end of the long stop, and their recovery after each restart
    _print("vpp_stop_min_v", window_stats(time, data["vpp"], stop_low, run_low)[0])
    _print("vbb_stop_max_v", window_stats(time, data["vbb"], stop_low, run_low)[1])
    for label, run, until in (("low", run_low, stop_high), ("high", run_high, en_fall)):
        _print(f"vpp_recovery_{label}_us",
               1e6 * recovery_time(time, data["vpp"], low_vpp, high_vpp, run, until))
        _print(f"vbb_recovery_{label}_us",
               1e6 * recovery_time(time, data["vbb"], low_vbb, high_vbb, run, until))

    # supply current once parked
    begin = stop_low + settle
    if begin >= run_low:
        raise MeasureError("the low stop is shorter than the park's settling")
    _print("idd_parked_ua", 1e6 * integral(time, data["idd"], begin, run_low)
           / (run_low - begin))

    # a ground switch and an output switch of one VBB capacitor on together
    _print("vbb_switch_overlap_ns", 1e9 * max(
        switch_overlap(time, data["ngg1"], data["nog1"], data["vbb"], gate_on),
        switch_overlap(time, data["ngg2"], data["nog2"], data["vbb"], gate_on)))

    plates = read_wrdata(os.path.join(folder, "plates.dat"), PLATE_NODES)
    for name, value in plate_excursions(plates, enable, end).items():
        _print(name, value)


def supply_ramp(folder, low_vpp, high_vpp, low_vbb, high_vbb):
    data = read_wrdata(os.path.join(folder, "supply_ramp.dat"),
                       ["vpp", "vbb", "idd", "vdd", "vh", "vdd_ok", "p_lock"])
    time = data["time"]
    end = float(time[-1])

    # the ramp ends where VDD first comes within 0.5% of its final level
    ramp_end = float(time[np.argmax(data["vdd"] >= 0.995 * data["vdd"][-1])])
    _print("ramp_end_us", 1e6 * ramp_end)
    _print("vpp_recovery_us",
           1e6 * settle_time(time, data["vpp"], low_vpp, high_vpp, ramp_end))
    _print("vbb_recovery_us",
           1e6 * settle_time(time, data["vbb"], low_vbb, high_vbb, ramp_end))

    # supply at which the park releases
    # searched from VDD = 0.5 V, since both start at zero
    powered = time[np.argmax(data["vdd"] >= 0.5)]
    rises = crossings(time, data["vdd_ok"] - 0.5 * data["vdd"], 0.0, True, powered)
    if len(rises) != 1:
        raise MeasureError(f"vdd_ok rises {len(rises)} times, not once")
    _print("vdd_release_v", level_at(time, data["vdd"], rises[0]))

    plates = read_wrdata(os.path.join(folder, "plates.dat"), PLATE_NODES)
    for name, value in plate_excursions(plates, float(time[0]), end).items():
        _print(name, value)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    benches = parser.add_subparsers(dest="bench", required=True)

    bench = benches.add_parser("regulate")
    bench.add_argument("--start", type=float, required=True)
    bench.add_argument("--stop", type=float, required=True)
    bench.add_argument("--least", type=int, default=3)
    bench.add_argument("--cvpp", type=float, default=200e-12)
    bench.add_argument("--cvbb", type=float, default=200e-12)

    bench = benches.add_parser("startup")
    bench.add_argument("--enable", type=float, required=True)
    bench.add_argument("--stop", type=float, required=True)
    bench.add_argument("--vpp", type=float, nargs=2, default=[2.85, 3.20])
    bench.add_argument("--vbb", type=float, nargs=2, default=[-1.15, -0.85])

    bench = benches.add_parser("standby")
    bench.add_argument("--start", type=float, required=True)
    bench.add_argument("--stop", type=float, required=True)
    bench.add_argument("--before", type=float, default=125e-9)
    bench.add_argument("--after", type=float, default=275e-9)
    bench.add_argument("--period", type=float, default=200e-9)

    bench = benches.add_parser("recycle")
    bench.add_argument("--on-start", type=float, required=True)
    bench.add_argument("--off-start", type=float, required=True)
    bench.add_argument("--cycles", type=int, default=10)
    bench.add_argument("--period", type=float, default=100e-9)
    bench.add_argument("--cvpp", type=float, default=200e-12)
    bench.add_argument("--cvbb", type=float, default=200e-12)
    bench.add_argument("--limit", type=float, default=0.02)

    bench = benches.add_parser("clock_stop")
    bench.add_argument("--enable", type=float, required=True)
    bench.add_argument("--stop-low", type=float, required=True)
    bench.add_argument("--run-low", type=float, required=True)
    bench.add_argument("--stop-high", type=float, required=True)
    bench.add_argument("--run-high", type=float, required=True)
    bench.add_argument("--en-fall", type=float, required=True)
    bench.add_argument("--settle", type=float, default=300e-9)
    bench.add_argument("--gate-on", type=float, default=0.6)
    bench.add_argument("--vpp", type=float, nargs=2, default=[2.85, 3.20])
    bench.add_argument("--vbb", type=float, nargs=2, default=[-1.15, -0.85])

    bench = benches.add_parser("supply_ramp")
    bench.add_argument("--vpp", type=float, nargs=2, default=[2.85, 3.20])
    bench.add_argument("--vbb", type=float, nargs=2, default=[-1.15, -0.85])

    args = parser.parse_args(argv)
    try:
        if args.bench == "regulate":
            regulate(args.folder, args.start, args.stop, args.least,
                     args.cvpp, args.cvbb)
        elif args.bench == "startup":
            startup(args.folder, args.enable, *args.vpp, *args.vbb, args.stop)
        elif args.bench == "standby":
            standby(args.folder, args.start, args.stop, args.before,
                    args.after, args.period)
        elif args.bench == "clock_stop":
            clock_stop(args.folder, args.enable, args.stop_low, args.run_low,
                       args.stop_high, args.run_high, args.en_fall, *args.vpp,
                       *args.vbb, args.settle, args.gate_on)
        elif args.bench == "supply_ramp":
            supply_ramp(args.folder, *args.vpp, *args.vbb)
        else:
            recycle(args.folder, args.on_start, args.off_start, args.cycles,
                    args.period, args.cvpp, args.cvbb, args.limit)
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
