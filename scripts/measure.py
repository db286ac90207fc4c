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


# -----------------------------------------------------------------------------
# Bench figures
# -----------------------------------------------------------------------------

def transfer_times(data, names, level, rising, start, stop):
    """Sorted switch-on times of a set of output-switch commands."""
    found = [crossings(data["time"], data[name], level, rising, start, stop)
             for name in names]
    return np.sort(np.concatenate(found))


def standby_window(vpp_transfers, vbb_transfers, least):
    """From one VPP transfer to another, holding least transfers of each rail.

    Returns the window and the transfer counts inside it, start included and
    end excluded.
    """
    vpp_transfers = np.sort(np.asarray(vpp_transfers, dtype=float))
    vbb_transfers = np.sort(np.asarray(vbb_transfers, dtype=float))
    if len(vpp_transfers) < least + 1:
        raise MeasureError(f"only {len(vpp_transfers)} VPP transfers, "
                           f"{least + 1} needed")
    start = vpp_transfers[0]
    for stop in vpp_transfers[least:]:
        count_vpp = int(np.sum((vpp_transfers >= start) & (vpp_transfers < stop)))
        count_vbb = int(np.sum((vbb_transfers >= start) & (vbb_transfers < stop)))
        if count_vpp >= least and count_vbb >= least:
            return float(start), float(stop), count_vpp, count_vbb
    raise MeasureError(f"no VPP-to-VPP window holds {least} transfers of each "
                       f"rail ({len(vpp_transfers)} VPP, "
                       f"{len(vbb_transfers)} VBB)")


def charge_per_cycle(time, current, start, cycles, period):
    """Average charge per cycle over whole cycles from start."""
    if cycles < 1:
        raise MeasureError("at least one cycle is needed")
    stop = start + cycles * period
    return integral(time, current, start, stop) / cycles


def _print(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def regulate(folder, start, stop):
    data = read_wrdata(os.path.join(folder, "regulate.dat"),
                       ["vpp", "vbb", "idd"])
    time = data["time"]
    vpp_min, vpp_max, vpp_mean = window_stats(time, data["vpp"], start, stop)
    vbb_min, vbb_max, vbb_mean = window_stats(time, data["vbb"], start, stop)
    _print("vpp_min_v", vpp_min)
    _print("vpp_max_v", vpp_max)
    _print("vpp_mean_v", vpp_mean)
    _print("vpp_ripple_mv", 1e3 * (vpp_max - vpp_min))
    _print("vbb_min_v", vbb_min)
    _print("vbb_max_v", vbb_max)
    _print("vbb_mean_v", vbb_mean)
    _print("idd_avg_ua", 1e6 * integral(time, data["idd"], start, stop)
           / (stop - start))


def startup(folder, enable, low_vpp, high_vpp, low_vbb, high_vbb, stop):
    data = read_wrdata(os.path.join(folder, "startup.dat"), ["vpp", "vbb"])
    time = data["time"]
    keep = time <= stop
    if not keep.any():
        raise MeasureError(f"no samples before {stop}")
    time, vpp, vbb = time[keep], data["vpp"][keep], data["vbb"][keep]
    _print("vpp_settle_us", 1e6 * settle_time(time, vpp, low_vpp, high_vpp, enable))
    _print("vbb_settle_us", 1e6 * settle_time(time, vbb, low_vbb, high_vbb, enable))


def standby(folder, start, least):
    data = read_wrdata(os.path.join(folder, "standby.dat"),
                       ["idd", "p_off1", "p_off2", "n_out1", "n_out2", "vdd"])
    time = data["time"]
    level = 0.5 * float(np.median(data["vdd"]))
    vpp_transfers = transfer_times(data, ["p_off1", "p_off2"], level, False,
                                   start, None)
    vbb_transfers = transfer_times(data, ["n_out1", "n_out2"], level, True,
                                   start, None)
    begin, end, count_vpp, count_vbb = standby_window(vpp_transfers,
                                                      vbb_transfers, least)
    _print("idd_avg_ua", 1e6 * integral(time, data["idd"], begin, end)
           / (end - begin))
    _print("window_us", 1e6 * (end - begin))
    _print("vpp_transfers", count_vpp)
    _print("vbb_transfers", count_vbb)


def recycle(folder, on_start, off_start, cycles, period):
    data = read_wrdata(os.path.join(folder, "recycle.dat"), ["idrv"])
    time = data["time"]
    charge_on = charge_per_cycle(time, data["idrv"], on_start, cycles, period)
    charge_off = charge_per_cycle(time, data["idrv"], off_start, cycles, period)
    if not charge_off > 0:
        raise MeasureError(f"charge per cycle without recycling is {charge_off}")
    _print("qdrv_on_pc", 1e12 * charge_on)
    _print("qdrv_off_pc", 1e12 * charge_off)
    _print("charge_ratio", charge_on / charge_off)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    benches = parser.add_subparsers(dest="bench", required=True)

    bench = benches.add_parser("regulate")
    bench.add_argument("--start", type=float, default=1.5e-6)
    bench.add_argument("--stop", type=float, default=3.0e-6)

    bench = benches.add_parser("startup")
    bench.add_argument("--enable", type=float, required=True)
    bench.add_argument("--stop", type=float, required=True)
    bench.add_argument("--vpp", type=float, nargs=2, default=[2.85, 3.20])
    bench.add_argument("--vbb", type=float, nargs=2, default=[-1.15, -0.85])

    bench = benches.add_parser("standby")
    bench.add_argument("--start", type=float, required=True)
    bench.add_argument("--least", type=int, default=5)

    bench = benches.add_parser("recycle")
    bench.add_argument("--on-start", type=float, required=True)
    bench.add_argument("--off-start", type=float, required=True)
    bench.add_argument("--cycles", type=int, default=10)
    bench.add_argument("--period", type=float, default=100e-9)

    args = parser.parse_args(argv)
    try:
        if args.bench == "regulate":
            regulate(args.folder, args.start, args.stop)
        elif args.bench == "startup":
            startup(args.folder, args.enable, *args.vpp, *args.vbb, args.stop)
        elif args.bench == "standby":
            standby(args.folder, args.start, args.least)
        else:
            recycle(args.folder, args.on_start, args.off_start, args.cycles,
                    args.period)
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
