#!/usr/bin/env python3
# =============================================================================
# model_bench.py             model parameters, model run and its agreement
# =============================================================================
"""Runs the block decks of one corner, the real-number model with their
figures, and a transistor start-up, then prints the model's figures and its
settling error as ``name = number`` lines.

Under signoff it takes the corner's models and cells from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and works in $SIGNOFF_DIR. Every deck, the model and the
measurement must succeed, or the script exits non-zero.
"""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossings, read_wrdata, settle_time  # noqa: E402


VPP_WINDOW = (2.85, 3.20)
VBB_WINDOW = (-1.15, -0.85)
ENABLE = 50e-9
LEVELS = 5

# start-up crossings compared between model and transistors
VPP_CROSSINGS = (2.0, 2.5, 2.85)
VBB_CROSSINGS = (-0.5, -0.85)

BLOCK_DECKS = {
    "pump_levels":  "benches/model/pump_levels.sp",
    "precharge":    "benches/model/precharge.sp",
    "comparator_n": "benches/blocks/comparator_n_block.sp",
    "comparator_p": "benches/blocks/comparator_p_block.sp",
    "divider":      "benches/blocks/divider_block.sp",
    "divider_ramp": "benches/blocks/divider_ramp.sp",
}
STARTUP_DECK = "benches/model/startup.sp"
MODEL_SOURCES = ["model/whalepump_model_tb.sv", "model/whalepump_model.sv",
                 "rtl/sequencer.sv"]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    """A simulation or a figure that the model needs is missing."""


# -----------------------------------------------------------------------------
# Simulations
# -----------------------------------------------------------------------------

def write_deck(source, target, header, netlist):
    """The deck with the corner's models and cells included after its title."""
    with open(source) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise BenchError(f"{source} is empty")
    body = [lines[0], f'.include "{header}"', f'.include "{netlist}"'] + lines[1:]
    with open(target, "w") as handle:
        handle.write("\n".join(body) + "\n")


def parse_figures(text):
    """Every 'name = number' line; a later line of the same name wins."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def run_ngspice(name, source, folder, header, netlist):
    deck = os.path.join(folder, f"{name}.sp")
    write_deck(source, deck, header, netlist)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice {name} exited with {result.returncode}")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) or " failed!" in line:
            raise BenchError(f"ngspice {name}: {line.strip()}")
    return parse_figures(result.stdout)


def need(figures, name, block):
    if name not in figures:
        raise BenchError(f"{block} printed no {name}")
    return figures[name]


# -----------------------------------------------------------------------------
# Model parameters from the block figures
# -----------------------------------------------------------------------------

TRANSFER_WINDOW = (500e-9, 550e-9)   # one phase-A transfer of pump_levels

# divider_ramp: rails ramped from zero in 0.5 us, tap errors read after it
RAMP_TIME = 0.5e-6
RAMP_READINGS = {"100ns": 0.1e-6, "300ns": 0.3e-6, "1us": 1e-6, "3us": 3e-6}


def divider_lag(errors):
    """Fast ratio over DC ratio and time constant of a divider tap.

    errors maps the time after the ramp to the tap's relative error. A tap
    that follows a change with its fast ratio and settles to its DC ratio with
    one time constant tau leaves, after a ramp of length T, the error
    A exp(-t / tau) with A = (fast - 1) tau (1 - exp(-T / tau)) / T. A and tau
    are fitted by least squares over a fixed grid of tau.
    """
    times = np.array(sorted(errors))
    values = np.array([errors[t] for t in times])
    best = None
    for tau in np.geomspace(20e-9, 30e-6, 400):
        shape = np.exp(-times / tau)
        amplitude = float(values @ shape / (shape @ shape))
        residual = float(np.sum((values - amplitude * shape) ** 2))
        if best is None or residual < best[0]:
            best = (residual, amplitude, tau)
    _, amplitude, tau = best
    fast = 1.0 + amplitude * RAMP_TIME / (tau * (1.0 - np.exp(-RAMP_TIME / tau)))
    return fast, float(tau)


def transfer_time_constant(path, name, start, stop):
    """Time from the start of a transfer until 1 - 1/e of its charge has moved."""
    data = read_wrdata(path, [name])
    keep = (data["time"] >= start) & (data["time"] <= stop)
    if np.count_nonzero(keep) < 3:
        raise MeasureError(f"{path} holds no transfer between {start} and {stop}")
    time, current = data["time"][keep], data[name][keep]
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1])
                                              * np.diff(time))))
    if not abs(charge[-1]) > 0:
        raise MeasureError(f"{path}: {name} moves no charge in its transfer")
    reached = np.nonzero(charge / charge[-1] >= 1 - np.exp(-1))[0]
    return float(time[reached[0]] - start)


def model_parameters(blocks, vdd, vref, folder):
    pump = blocks["pump_levels"]
    parameters = {"vdd": vdd, "vref": vref}
    for k in range(LEVELS):
        shape = os.path.join(folder, f"transfer_{k}.dat")
        parameters[f"vpp_tau_{k}"] = transfer_time_constant(shape, "ivpp", *TRANSFER_WINDOW)
        parameters[f"vbb_tau_{k}"] = transfer_time_constant(shape, "ivbb", *TRANSFER_WINDOW)
        parameters[f"vpp_level_{k}"] = need(pump, f"level_vpp_{k}", "pump_levels")
        parameters[f"vpp_charge_{k}"] = need(pump, f"q_vpp_pc_{k}", "pump_levels") * 1e-12
        parameters[f"vpp_gate_charge_{k}"] = need(pump, f"q_vh_pc_{k}", "pump_levels") * 1e-12
        parameters[f"vbb_level_{k}"] = need(pump, f"level_vbb_{k}", "pump_levels")
        parameters[f"vbb_charge_{k}"] = need(pump, f"q_vbb_pc_{k}", "pump_levels") * 1e-12

    parameters["r_precharge"] = need(blocks["precharge"], "r_precharge_ohm", "precharge")
    parameters["i_precharge"] = need(blocks["precharge"], "i_precharge_ma", "precharge") * 1e-3
    parameters["c_boost"] = need(blocks["precharge"], "c_boost_pf", "precharge") * 1e-12

    # divider bench: VPP at 3.0 V, VBB at -1.0 V
    divider = blocks["divider"]
    parameters["r_div_vpp"] = 3.0 / (need(divider, "i_vpp_ua", "divider") * 1e-6)
    parameters["r_div_vbb"] = (vref + 1.0) / (need(divider, "i_vbb_ua", "divider") * 1e-6)
    parameters["k_div_vpp"] = need(divider, "fb_vpp_v", "divider") / 3.0
    parameters["k_div_vbb"] = (vref - need(divider, "fb_vbb_v", "divider")) / (vref + 1.0)

    ramp = blocks["divider_ramp"]
    for rail in ("vpp", "vbb"):
        errors = {time: 1e-2 * need(ramp, f"{rail}_error_{label}_pct", "divider_ramp")
                  for label, time in RAMP_READINGS.items()}
        parameters[f"fast_{rail}"], parameters[f"tau_div_{rail}"] = divider_lag(errors)

    parameters["offset_vpp"] = need(blocks["comparator_n"], "offset_mv", "comparator_n") * 1e-3
    parameters["offset_vbb"] = need(blocks["comparator_p"], "offset_mv", "comparator_p") * 1e-3
    parameters["delay_vpp"] = need(blocks["comparator_n"], "delay_ns", "comparator_n")
    parameters["delay_vbb"] = need(blocks["comparator_p"], "delay_ns", "comparator_p")

    for name, value in parameters.items():
        if not np.isfinite(value):
            raise BenchError(f"model parameter {name} is {value}")
    return parameters


def run_model(folder, parameters):
    binary = os.path.join(folder, "model.vvp")
    trace = os.path.join(folder, "model_trace.dat")
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", binary] + MODEL_SOURCES,
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError("iverilog: " + compile_run.stderr.strip())
    plusargs = [f"+{name}={value:.9g}" for name, value in parameters.items()]
    model_run = subprocess.run(["vvp", "-n", binary] + plusargs + [f"+trace={trace}"],
                               capture_output=True, text=True)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(model_run.stdout + model_run.stderr)
    if model_run.returncode != 0 or "$finish called" not in model_run.stdout:
        raise BenchError(f"the model run did not finish (exit {model_run.returncode})")
    return trace


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
# The model's scenario: start-up at 50 ns with 50 uA, loads off at 4 us and
# back at 5 us, 5 uA loads from 8 us with standby from 9 to 14 us, recycling
# off from 16 to 17 us, regulation off from 17 to 18 us, EN low from 20 us.

def span_of(data, name, start, stop):
    keep = (data["time"] >= start) & (data["time"] < stop)
    if not keep.any():
        raise MeasureError(f"no model samples from {start} to {stop}")
    return data[name][keep]


def model_figures(trace):
    data = read_wrdata(trace, ["vpp", "vbb"])
    time = data["time"]
    if time[-1] < 21.9e-6:
        raise MeasureError(f"the model trace ends at {time[-1]:.3g} s")
    vpp_regulated = span_of(data, "vpp", 2e-6, 4e-6)
    vbb_regulated = span_of(data, "vbb", 2e-6, 4e-6)
    return {
        "model_vpp_mean_v": float(np.mean(vpp_regulated)),
        "model_vbb_mean_v": float(np.mean(vbb_regulated)),
        "model_vpp_ripple_mv": 1e3 * float(np.ptp(vpp_regulated)),
        "model_vbb_ripple_mv": 1e3 * float(np.ptp(vbb_regulated)),
        "model_vpp_unloaded_max_v": float(np.max(span_of(data, "vpp", 4e-6, 5e-6))),
        "model_vbb_unloaded_min_v": float(np.min(span_of(data, "vbb", 4e-6, 5e-6))),
        "model_vpp_load_step_min_v": float(np.min(span_of(data, "vpp", 5e-6, 8e-6))),
        "model_vbb_load_step_max_v": float(np.max(span_of(data, "vbb", 5e-6, 8e-6))),
        "model_vpp_standby_min_v": float(np.min(span_of(data, "vpp", 9.5e-6, 14e-6))),
        "model_vbb_standby_max_v": float(np.max(span_of(data, "vbb", 9.5e-6, 14e-6))),
        "model_vpp_reg_off_max_v": float(np.max(span_of(data, "vpp", 17e-6, 18e-6))),
        "model_vbb_reg_off_min_v": float(np.min(span_of(data, "vbb", 17e-6, 18e-6))),
        "model_vpp_park_v": float(data["vpp"][-1]),
        "model_vbb_park_v": float(data["vbb"][-1]),
    }


def span_figures(parameters):
    """Open-circuit level and output resistance of each pump over its
    regulation span, the two highest characterised levels, as the model
    computes them."""
    figures = {}
    for pump, sign in (("vpp", 1.0), ("vbb", -1.0)):
        low, high = LEVELS - 2, LEVELS - 1
        level_low = parameters[f"{pump}_level_{low}"]
        level_high = parameters[f"{pump}_level_{high}"]
        charge_low = parameters[f"{pump}_charge_{low}"]
        charge_high = parameters[f"{pump}_charge_{high}"]
        resistance = sign * 50e-9 * (level_high - level_low) / (charge_low - charge_high)
        figures[f"{pump}_open_v"] = level_low + sign * charge_low * resistance / 50e-9
        figures[f"{pump}_res_kohm"] = resistance * 1e-3
    figures["precharge_ohm"] = parameters["r_precharge"]
    figures["precharge_ma"] = parameters["i_precharge"] * 1e3
    figures["boost_pf"] = parameters["c_boost"] * 1e12
    for rail in ("vpp", "vbb"):
        figures[f"{rail}_tap_fast_pct"] = 100 * (parameters[f"fast_{rail}"] - 1)
        figures[f"{rail}_tap_tau_us"] = 1e6 * parameters[f"tau_div_{rail}"]
    figures["vpp_tau_ns"] = parameters[f"vpp_tau_{LEVELS - 1}"] * 1e9
    figures["vbb_tau_ns"] = parameters[f"vbb_tau_{LEVELS - 1}"] * 1e9
    figures["vpp_trip_v"] = (parameters["vref"] + parameters["offset_vpp"]) / parameters["k_div_vpp"]
    figures["vbb_trip_v"] = (parameters["vref"]
                             - (parameters["vref"] + parameters["offset_vbb"]) / parameters["k_div_vbb"])
    return {f"model_{name}": value for name, value in figures.items()}


def first_crossing_us(data, name, level):
    """Time from enable to the first crossing of a level away from zero."""
    found = crossings(data["time"], data[name], level, level > 0, ENABLE)
    if not len(found):
        raise MeasureError(f"{name} never crosses {level} V")
    return 1e6 * (float(found[0]) - ENABLE)


def crossing_name(rail, level):
    text = f"{abs(level):g}"
    return f"{rail}_cross_{text if '.' in text else text + '.0'}".replace(".", "v") + "_us"


def startup_figures(data):
    """Settling, crossing times and highest VPP after settling of one start-up."""
    figures = {
        "vpp_settle_us": 1e6 * settle_time(data["time"], data["vpp"], *VPP_WINDOW, ENABLE),
        "vbb_settle_us": 1e6 * settle_time(data["time"], data["vbb"], *VBB_WINDOW, ENABLE),
    }
    for rail, levels in (("vpp", VPP_CROSSINGS), ("vbb", VBB_CROSSINGS)):
        for level in levels:
            figures[crossing_name(rail, level)] = first_crossing_us(data, rail, level)
    settled = data["time"] >= ENABLE + 1e-6 * figures["vpp_settle_us"]
    figures["vpp_max_after_settle_v"] = float(data["vpp"][settled].max())
    return figures


def error_pct(model, transistors):
    if transistors <= 0:
        raise MeasureError(f"transistor time {transistors} is not positive")
    return 100.0 * abs(model - transistors) / transistors


def agreement(model_trace, transistor_path):
    """Model against transistors over the transistor start-up's length."""
    transistors = read_wrdata(transistor_path, ["vpp", "vbb"])
    model = read_wrdata(model_trace, ["vpp", "vbb"])
    stop = float(transistors["time"][-1])
    if model["time"][-1] < stop:
        raise MeasureError(f"the model trace ends before {stop} s")
    keep = model["time"] <= stop
    model = {name: values[keep] for name, values in model.items()}
    measured, predicted = startup_figures(transistors), startup_figures(model)
    figures = {}
    for name, value in measured.items():
        figures[name] = value
        figures[f"model_{name}"] = predicted[name]
        if name.endswith("_us"):
            figures[name.replace("_us", "_error_pct")] = error_pct(predicted[name], value)
    figures["vpp_max_error_mv"] = 1e3 * abs(predicted["vpp_max_after_settle_v"]
                                            - measured["vpp_max_after_settle_v"])
    return figures


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--vref", type=float, default=os.environ.get("SIGNOFF_VREF"))
    args = parser.parse_args(argv)
    for name in ("folder", "header", "netlist", "vdd", "vref"):
        if getattr(args, name) is None:
            parser.error(f"--{name} is not given and its SIGNOFF variable is not set")

    folder = os.path.abspath(args.folder)
    header, netlist = os.path.abspath(args.header), os.path.abspath(args.netlist)
    try:
        blocks = {name: run_ngspice(name, deck, folder, header, netlist)
                  for name, deck in BLOCK_DECKS.items()}
        parameters = model_parameters(blocks, args.vdd, args.vref, folder)
        figures = model_figures(run_model(folder, parameters))
        run_ngspice("startup", STARTUP_DECK, folder, header, netlist)
        compared = agreement(os.path.join(folder, "model_trace.dat"),
                             os.path.join(folder, "startup.dat"))
    except (BenchError, MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for name, value in span_figures(parameters).items():
        print(f"{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in compared.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
