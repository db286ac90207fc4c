#!/usr/bin/env python3
# =============================================================================
# plot_datasheet.py          datasheet plots from bench run folders
# =============================================================================

import argparse
import os
import sys

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


# -----------------------------------------------------------------------------
# Bench conditions
# -----------------------------------------------------------------------------
# These follow benches/load_step.sp, the model testbench and the post line of
# the recycle bench in signoff/whalepump.toml.

VPP_WINDOW     = (2.85, 3.20)
VBB_WINDOW     = (-1.15, -0.85)
CORNERS        = ("tt", "ss_cold", "ff_hot")
STARTUP_STOP   = 2.0e-6
REGULATE_SPAN  = (0.3e-6, 1.4e-6)
REGULATE_LEAST = 2
LOAD_OFF       = 1.0e-6
LOAD_ON        = 2.0e-6
LOAD_STEP_STOP = 3.0e-6
MODEL_SPAN     = (4.0e-6, 8.0e-6)
RECYCLE_ON     = 0.3e-6
RECYCLE_OFF    = 1.1e-6
RECYCLE_CYCLES = 5
CYCLE          = 100e-9
C_RAIL         = 200e-12

SIZE = (6, 3.5)
DPI  = 100


class PlotError(Exception):
    """A run folder cannot give the plot asked for."""


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def run_corner(folder, bench):
    """Corner of a signoff run folder, which ends in spec/BENCH/CORNER."""
    if not os.path.isdir(folder):
        raise PlotError(f"no run folder {folder}")
    parts = os.path.normpath(os.path.abspath(folder)).split(os.sep)
    if len(parts) < 3 or parts[-3] != "spec" or parts[-2] != bench:
        raise PlotError(f"{folder} is not a run folder of the {bench} bench "
                        f"(.../spec/{bench}/CORNER)")
    return parts[-1]


def read_run(folder, name, columns):
    if not os.path.isdir(folder):
        raise PlotError(f"no run folder {folder}")
    return measure.read_wrdata(os.path.join(folder, name), columns)


def require_span(data, start, stop, what):
    time = data["time"]
    if time[0] > start or time[-1] < stop:
        raise PlotError(f"{what} runs from {time[0]:.4g} to {time[-1]:.4g} s, "
                        f"{start:.4g} to {stop:.4g} s needed")


def core_source(folder):
    """The switch array netlist that a run of signoff simulated.

    A transistor plot names it in its title, so it is read from the cells
    that signoff wrote into the run folder instead of assumed.
    """
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise PlotError(f"no cells.spice in the run folder {folder}")
    previous = ""
    with open(path) as handle:
        for line in handle:
            if line.lower().split()[:2] == [".subckt", "switch_array"]:
                if "extracted" in previous.lower():
                    return "extracted switch array"
                return "switch array schematic"
            previous = line
    raise PlotError(f"{path} holds no switch_array")


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def cycle_charges(time, current, vpp, vbb, start, cycles, period=CYCLE,
                  cvpp=C_RAIL, cvbb=C_RAIL):
    """VDRV charge of each cycle from start, net of the charge left on the rails.

    The rail correction is that of the recycle bench's own figure, so the
    mean of these charges is its qdrv figure.
    """
    if cycles < 1:
        raise PlotError("at least one cycle is needed")
    rails = (vpp, vbb, cvpp, cvbb, 1.0, 1.0)
    return np.array([measure.charge_per_cycle(time, current, start + k * period, 1,
                                              period, rails)
                     for k in range(cycles)])


def load_steps(time, load):
    """Time of the first sample after each change of the load, with the new load."""
    if len(load) < 2:
        raise PlotError("a load trace needs at least two samples")
    scale = max(float(np.max(np.abs(load))), 1e-12)
    changed = np.nonzero(np.abs(np.diff(load)) > 1e-3 * scale)[0] + 1
    return [(float(time[index]), float(load[index])) for index in changed]


def model_pieces(time, load, span=MODEL_SPAN, load_off=LOAD_OFF, load_on=LOAD_ON):
    """Stretches of the model trace, each with the shift onto the transistor run.

    The unloaded stretch is cut to the transistor one, and each step gets its
    own shift. The model trace is sampled once a slot, so a step is placed at
    the first sample after it.
    """
    steps = [(when, value) for when, value in load_steps(time, load)
             if span[0] <= when < span[1]]
    if len(steps) < 2:
        raise PlotError(f"{len(steps)} load steps between {span[0]:.4g} and "
                        f"{span[1]:.4g} s, two needed")
    (off_time, off_value), (on_time, on_value) = steps[:2]
    full = float(np.max(np.abs(load)))
    if abs(off_value) > 1e-3 * full or abs(on_value) < 0.5 * full:
        raise PlotError(f"the steps at {off_time:.4g} and {on_time:.4g} s are not "
                        f"full load to zero and back")
    unloaded = load_on - load_off
    if on_time - off_time < unloaded * (1 - 1e-6):
        raise PlotError(f"the model is unloaded for {on_time - off_time:.4g} s, "
                        f"less than the transistor run's {unloaded:.4g} s")
    return [(off_time, off_time + unloaded, load_off - off_time),
            (on_time, span[1], load_on - on_time)]


def mode_changes(data):
    """Time and label of every change of the model's pins and loads."""
    labels = {}

    def mark(when, text):
        labels.setdefault(when, []).append(text)

    time = data["time"]
    for pin in ("en", "stby", "rec_en", "reg_off"):
        level = data[pin]
        for index in np.nonzero(np.diff(level) != 0)[0] + 1:
            state = "high" if level[index] > 0.5 else "low"
            mark(float(time[index]), f"{pin.upper()} {state}")
    for when, value in load_steps(time, data["i_vpp"]):
        mark(when, f"loads {1e6 * value:.0f} uA")
    return [(when, ", ".join(labels[when])) for when in sorted(labels)]


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

def rail_axes(title):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    if title:
        upper.set_title(title, fontsize=8)
    upper.set_ylabel("VPP (V)", fontsize=8)
    lower.set_ylabel("VBB (V)", fontsize=8)
    lower.set_xlabel("time (us)", fontsize=8)
    for axes in (upper, lower):
        axes.tick_params(labelsize=7)
        axes.grid(True, linewidth=0.3, color="0.85")
    return figure, upper, lower


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_startup(folders, path):
    missing = [corner for corner in CORNERS if corner not in folders]
    if missing:
        raise PlotError(f"no startup run folder for {', '.join(missing)}")
    for corner in CORNERS:
        if run_corner(folders[corner], "startup") != corner:
            raise PlotError(f"{folders[corner]} is not the startup run at {corner}")
    sources = {core_source(folders[corner]) for corner in CORNERS}
    if len(sources) != 1:
        raise PlotError("the startup runs do not share one switch array netlist")

    figure, upper, lower = rail_axes(
        f"Start-up from EN at 50 ns, 50 uA loads: transistors, {sources.pop()}\n"
        f"startup bench at {', '.join(CORNERS)}")
    upper.axhspan(*VPP_WINDOW, color="0.9")
    lower.axhspan(*VBB_WINDOW, color="0.9")
    for corner in CORNERS:
        data = read_run(folders[corner], "startup.dat", ["vpp", "vbb"])
        require_span(data, 0.0, STARTUP_STOP, f"startup at {corner}")
        keep = data["time"] <= STARTUP_STOP
        time_us = 1e6 * data["time"][keep]
        upper.plot(time_us, data["vpp"][keep], linewidth=0.8, label=corner)
        lower.plot(time_us, data["vbb"][keep], linewidth=0.8, label=corner)
    upper.set_xlim(0, 1e6 * STARTUP_STOP)
    upper.legend(fontsize=7, loc="lower right")
    save(figure, path)


def plot_ripple(folder, path):
    corner = run_corner(folder, "regulate")
    data = read_run(folder, "regulate.dat",
                    ["vpp", "vbb", "p_off1", "p_off2", "n_out1", "n_out2", "vdd"])
    start, stop = REGULATE_SPAN
    require_span(data, start, stop, f"regulate at {corner}")
    time = data["time"]

    # peak to peak between the first and last transfer, as the bench measures
    vpp_transfers, vbb_transfers = measure.rail_transfers(data, start, stop)
    ripple = {}
    for name, transfers in (("vpp", vpp_transfers), ("vbb", vbb_transfers)):
        begin, end, _ = measure.transfer_window(transfers, start, stop, REGULATE_LEAST)
        low, high, _ = measure.window_stats(time, data[name], begin, end)
        ripple[name] = 1e3 * (high - low)

    figure, upper, lower = rail_axes(
        f"Regulation, fast mode, 50 uA loads: transistors, {core_source(folder)}\n"
        f"regulate bench at {corner}")
    keep = (time >= start) & (time <= stop)
    time_us = 1e6 * time[keep]
    upper.plot(time_us, data["vpp"][keep], linewidth=0.8, color="C0")
    lower.plot(time_us, data["vbb"][keep], linewidth=0.8, color="C1")
    for axes, name in ((upper, "vpp"), (lower, "vbb")):
        axes.text(0.01, 0.92, f"{ripple[name]:.1f} mV peak to peak", fontsize=7,
                  transform=axes.transAxes, va="top")
    upper.set_xlim(1e6 * start, 1e6 * stop)
    save(figure, path)


def plot_load_step(step_folder, model_folder, path):
    corner = run_corner(step_folder, "load_step")
    model_corner = run_corner(model_folder, "model")
    steps = read_run(step_folder, "load_step.dat", ["vpp", "vbb"])
    require_span(steps, 0.0, LOAD_STEP_STOP, f"load_step at {corner}")
    model = read_run(model_folder, "model_trace.dat", ["vpp", "vbb", "i_vpp"])
    require_span(model, *MODEL_SPAN, "the model trace")
    pieces = model_pieces(model["time"], model["i_vpp"])
    spans = " and ".join(f"{1e6 * start:.1f} to {1e6 * stop:.1f} us"
                         for start, stop, _ in pieces)

    figure, upper, lower = rail_axes(
        f"Load steps 50 to 0 to 50 uA: transistors, {core_source(step_folder)}, "
        f"load_step bench at {corner}\nagainst the real-number model (model bench at "
        f"{model_corner}, {spans})")
    for axes, name, window in ((upper, "vpp", VPP_WINDOW), (lower, "vbb", VBB_WINDOW)):
        axes.axhspan(*window, color="0.9")
        axes.set_ylim(window[0] - 0.05, window[1] + 0.05)
        axes.plot(1e6 * steps["time"], steps[name], linewidth=0.8, color="C0",
                  label="transistors")
        for index, (start, stop, shift) in enumerate(pieces):
            inside = (model["time"] >= start) & (model["time"] < stop)
            axes.plot(1e6 * (model["time"][inside] + shift), model[name][inside],
                      linewidth=0.8, color="C1", label="model" if index == 0 else None)
        for when in (LOAD_OFF, LOAD_ON):
            axes.axvline(1e6 * when, color="0.4", linewidth=0.6, linestyle=":")
    start, stop, shift = pieces[-1]
    upper.set_xlim(0, 1e6 * (stop + shift))
    upper.legend(fontsize=7, loc="upper right")
    save(figure, path)


def plot_model_modes(folder, path):
    corner = run_corner(folder, "model")
    data = read_run(folder, "model_trace.dat",
                    ["vpp", "vbb", "i_vpp", "en", "stby", "rec_en", "reg_off"])
    changes = mode_changes(data)
    if not changes:
        raise PlotError("the model trace holds no mode change")

    figure, upper, lower = rail_axes(
        f"Real-number model, whole scenario: model bench at {corner}")
    time_us = 1e6 * data["time"]
    upper.plot(time_us, data["vpp"], linewidth=0.8, color="C0")
    lower.plot(time_us, data["vbb"], linewidth=0.8, color="C1")
    for when, label in changes:
        for axes in (upper, lower):
            axes.axvline(1e6 * when, color="0.5", linewidth=0.5, linestyle=":")
        upper.text(1e6 * when, 0.04, label.replace(", ", "\n"), rotation=90,
                   transform=upper.get_xaxis_transform(), fontsize=6, ha="left",
                   va="bottom", linespacing=1.0)
    upper.set_xlim(0, time_us[-1])
    upper.set_ylim(bottom=0)
    save(figure, path)


def plot_recycle(folder, path):
    corner = run_corner(folder, "recycle")
    data = read_run(folder, "recycle.dat", ["idrv", "vpp", "vbb"])
    charges = {}
    for name, start in (("on", RECYCLE_ON), ("off", RECYCLE_OFF)):
        charges[name] = 1e12 * cycle_charges(data["time"], data["idrv"], data["vpp"],
                                             data["vbb"], start, RECYCLE_CYCLES)
    ratio = np.mean(charges["on"]) / np.mean(charges["off"])

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    cycles = np.arange(1, RECYCLE_CYCLES + 1)
    axes.bar(cycles - 0.18, charges["on"], width=0.36, label="recycling on")
    axes.bar(cycles + 0.18, charges["off"], width=0.36, label="recycling off")
    for name, colour in (("on", "C0"), ("off", "C1")):
        axes.axhline(np.mean(charges[name]), color=colour, linewidth=0.6, linestyle="--")
    axes.set_title(f"VDRV charge per cycle, free running, no load: transistors, "
                   f"{core_source(folder)}\nrecycle bench at {corner}, on over off "
                   f"{ratio:.3f}", fontsize=8)
    axes.set_xlabel("cycle", fontsize=8)
    axes.set_ylabel("charge (pC)", fontsize=8)
    axes.set_xticks(cycles)
    axes.tick_params(labelsize=7)
    axes.set_ylim(0, 1.25 * max(np.max(charges["on"]), np.max(charges["off"])))
    axes.legend(fontsize=7, loc="upper right", ncol=2)
    save(figure, path)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def shade_low(axes, time_us, signal, level):
    """Shade the spans in which a logic signal is low."""
    low = signal < level
    edges = np.flatnonzero(np.diff(low.astype(int))) + 1
    bounds = np.concatenate(([0], edges, [len(low)]))
    for begin, end in zip(bounds[:-1], bounds[1:]):
        if low[begin]:
            axes.axvspan(time_us[begin], time_us[end - 1], color="0.85", linewidth=0)


def plot_clock_stop(folder, path):
    corner = run_corner(folder, "clock_stop")
    data = read_run(folder, "clock_stop.dat", ["vpp", "vbb", "clk_ok", "vdd"])
    time_us = 1e6 * data["time"]
    figure, upper, lower = rail_axes(
        f"Clock stopped low, restarted, stopped high, restarted, then EN low; 50 uA loads\n"
        f"transistors, {core_source(folder)}; clock_stop bench at {corner}, "
        f"shaded while CLK_OK is low")
    for axes, name, window in ((upper, "vpp", VPP_WINDOW), (lower, "vbb", VBB_WINDOW)):
        shade_low(axes, time_us, data["clk_ok"], 0.5 * data["vdd"])
        for edge in window:
            axes.axhline(edge, color="0.5", linewidth=0.5, linestyle="--")
        axes.plot(time_us, data[name], linewidth=0.8, color="C0" if name == "vpp" else "C1")
    upper.set_xlim(time_us[0], time_us[-1])
    save(figure, path)


def plot_supply_ramp(folder, path):
    corner = run_corner(folder, "supply_ramp")
    data = read_run(folder, "supply_ramp.dat", ["vpp", "vbb", "vdd", "vdd_ok"])
    time_us = 1e6 * data["time"]
    figure, upper, lower = rail_axes(
        f"VDD and VDRV ramped from zero in 1 us, EN tied to VDD, loads ramping with them\n"
        f"transistors, {core_source(folder)}; supply_ramp bench at {corner}, "
        f"shaded while VDD_OK is low")
    for axes, name, window in ((upper, "vpp", VPP_WINDOW), (lower, "vbb", VBB_WINDOW)):
        shade_low(axes, time_us, data["vdd_ok"], 0.5 * np.maximum(data["vdd"], 0.2))
        for edge in window:
            axes.axhline(edge, color="0.5", linewidth=0.5, linestyle="--")
    upper.plot(time_us, data["vdd"], linewidth=0.8, color="0.4", label="VDD")
    upper.plot(time_us, data["vpp"], linewidth=0.8, color="C0", label="VPP")
    lower.plot(time_us, data["vbb"], linewidth=0.8, color="C1")
    upper.set_ylabel("VDD, VPP (V)", fontsize=8)
    upper.legend(fontsize=7, loc="lower right")
    upper.set_xlim(time_us[0], time_us[-1])
    save(figure, path)


def corner_folders(pairs):
    folders = {}
    for pair in pairs:
        corner, separator, folder = pair.partition("=")
        if not separator or corner not in CORNERS or not folder:
            raise PlotError(f"--startup takes CORNER=FOLDER with a corner of "
                            f"{', '.join(CORNERS)}, not {pair}")
        folders[corner] = folder
    return folders


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from bench run folders")
    parser.add_argument("--startup", nargs="+", required=True, metavar="CORNER=FOLDER")
    parser.add_argument("--regulate", required=True, metavar="FOLDER")
    parser.add_argument("--recycle", required=True, metavar="FOLDER")
    parser.add_argument("--load-step", required=True, metavar="FOLDER")
    parser.add_argument("--model", required=True, metavar="FOLDER")
    parser.add_argument("--clock-stop", required=True, metavar="FOLDER")
    parser.add_argument("--supply-ramp", required=True, metavar="FOLDER")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    try:
        os.makedirs(args.out, exist_ok=True)
        plot_startup(corner_folders(args.startup),
                     os.path.join(args.out, "startup_corners.png"))
        plot_ripple(args.regulate, os.path.join(args.out, "ripple_tt.png"))
        plot_load_step(args.load_step, args.model, os.path.join(args.out, "load_step.png"))
        plot_model_modes(args.model, os.path.join(args.out, "model_modes.png"))
        plot_recycle(args.recycle, os.path.join(args.out, "recycle_charge.png"))
        plot_clock_stop(args.clock_stop, os.path.join(args.out, "clock_stop_tt.png"))
        plot_supply_ramp(args.supply_ramp, os.path.join(args.out, "supply_ramp_tt.png"))
    except (PlotError, MeasureError) as error:
        print(f"plot_datasheet.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
