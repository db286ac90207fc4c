# =============================================================================
# test_model_bench.py        known-answer tests of the model and its bench
# =============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402


# -----------------------------------------------------------------------------
# Ideal pumps
# -----------------------------------------------------------------------------
# A doubler opening at 3.6 V with 30 pF and an inverter opening at -1.8 V
# with 20 pF deliver C (Voc - V) per transfer into a held rail.

def ideal_parameters():
    parameters = {"vdd": 1.8, "vref": 1.2, "r_precharge": 100.0, "i_precharge": 5e-3,
                  "c_boost": 11e-12,
                  "offset_vpp": 0.002, "k_div_vpp": 0.4,
                  "offset_vbb": 0.001, "k_div_vbb": 6.0 / 11}
    for k in range(model_bench.LEVELS):
        parameters[f"vpp_level_{k}"] = 1.6 + 0.4 * k
        parameters[f"vpp_charge_{k}"] = 30e-12 * (3.6 - (1.6 + 0.4 * k))
        parameters[f"vbb_level_{k}"] = -0.3 * k
        parameters[f"vbb_charge_{k}"] = 20e-12 * (-0.3 * k + 1.8)
        parameters[f"vpp_tau_{k}"] = 4e-9
        parameters[f"vbb_tau_{k}"] = 3e-9
    for rail in ("vpp", "vbb"):
        parameters[f"fast_{rail}"] = 1.0
        parameters[f"tau_div_{rail}"] = 1e-6
    return parameters


def test_span_figures_of_ideal_pumps():
    figures = model_bench.span_figures(ideal_parameters())
    assert figures["model_vpp_open_v"] == pytest.approx(3.6)
    assert figures["model_vpp_res_kohm"] == pytest.approx(50e-9 / 30e-12 * 1e-3)
    assert figures["model_vbb_open_v"] == pytest.approx(-1.8)
    assert figures["model_vbb_res_kohm"] == pytest.approx(50e-9 / 20e-12 * 1e-3)


def test_trip_levels_from_offsets():
    figures = model_bench.span_figures(ideal_parameters())
    assert figures["model_vpp_trip_v"] == pytest.approx(1.202 / 0.4)
    # the VBB tap falls to -1 mV at VBB = 1.2 - 1.201 * 11 / 6
    assert figures["model_vbb_trip_v"] == pytest.approx(1.2 - 1.201 * 11 / 6)


def write_transfers(folder, tau_vpp, tau_vbb):
    """pump_levels transfer records: one exponential transfer of each rail at 500 ns."""
    time = np.arange(0, 600e-9, 0.05e-9)
    after = np.maximum(time - 500e-9, 0)
    ivpp = np.where(time >= 500e-9, 1e-3 * np.exp(-after / tau_vpp), 0.0)
    ivbb = np.where(time >= 500e-9, -2e-3 * np.exp(-after / tau_vbb), 0.0)
    for k in range(model_bench.LEVELS):
        with open(folder / f"transfer_{k}.dat", "w") as handle:
            handle.write("time ivpp ivbb\n")
            for row in zip(time, ivpp, ivbb):
                handle.write("%.6e %.6e %.6e\n" % row)


def block_figures():
    blocks = {
        "pump_levels": {},
        "precharge": {"r_precharge_ohm": 100.0, "i_precharge_ma": 5.0, "c_boost_pf": 11.0},
        "divider": {"i_vpp_ua": 1.0, "i_vbb_ua": 1.1, "fb_vpp_v": 1.2, "fb_vbb_v": 0.0},
        "comparator_n": {"offset_mv": -0.5, "delay_ns": 0.7},
        "comparator_p": {"offset_mv": 0.7, "delay_ns": 1.7},
        "divider_ramp": {},
    }
    for label, time in model_bench.RAMP_READINGS.items():
        # VPP tap 2% low at the ramp's end, settling in 2 us; VBB tap exact
        blocks["divider_ramp"][f"vpp_error_{label}_pct"] = -2.0 * np.exp(-time / 2e-6)
        blocks["divider_ramp"][f"vbb_error_{label}_pct"] = 0.0
    for k in range(model_bench.LEVELS):
        blocks["pump_levels"].update({f"level_vpp_{k}": 1.6 + 0.4 * k, f"q_vpp_pc_{k}": 40 - 7 * k,
                                      f"q_vh_pc_{k}": 1.0, f"level_vbb_{k}": -0.3 * k,
                                      f"q_vbb_pc_{k}": 36 - 6 * k})
    return blocks


def test_model_parameters_from_block_figures(tmp_path):
    blocks = block_figures()
    write_transfers(tmp_path, 4e-9, 2e-9)
    parameters = model_bench.model_parameters(blocks, 1.8, 1.2, str(tmp_path))
    assert parameters["vpp_charge_1"] == pytest.approx(33e-12)
    assert parameters["vbb_charge_4"] == pytest.approx(12e-12)
    assert parameters["r_div_vpp"] == pytest.approx(3.0e6)
    assert parameters["r_div_vbb"] == pytest.approx(2.2e6 / 1.1)
    assert parameters["k_div_vbb"] == pytest.approx(1.2 / 2.2)
    assert parameters["offset_vpp"] == pytest.approx(-0.5e-3)
    assert parameters["delay_vbb"] == pytest.approx(1.7)
    assert parameters["i_precharge"] == pytest.approx(5e-3)
    assert parameters["c_boost"] == pytest.approx(11e-12)
    assert parameters["tau_div_vpp"] == pytest.approx(2e-6, rel=0.02)
    ramp = 0.5e-6 / (2e-6 * (1 - np.exp(-0.25)))
    assert parameters["fast_vpp"] == pytest.approx(1 - 0.02 * ramp, rel=1e-3)
    assert parameters["fast_vbb"] == pytest.approx(1.0)
    # 1 - 1/e of an exponential transfer has moved after one time constant
    assert parameters["vpp_tau_2"] == pytest.approx(4e-9, abs=0.1e-9)
    assert parameters["vbb_tau_0"] == pytest.approx(2e-9, abs=0.1e-9)
    del blocks["comparator_p"]["delay_ns"]
    with pytest.raises(model_bench.BenchError):
        model_bench.model_parameters(blocks, 1.8, 1.2, str(tmp_path))


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["high", "low"])
def test_divider_lag_of_a_known_tap(sign):
    # a tap whose fast ratio is 3% off its DC ratio, settling in 0.8 us
    tau, fast = 0.8e-6, 1 + sign * 0.03
    amplitude = (fast - 1) * tau * (1 - np.exp(-0.5e-6 / tau)) / 0.5e-6
    errors = {time: amplitude * np.exp(-time / tau)
              for time in model_bench.RAMP_READINGS.values()}
    fitted_fast, fitted_tau = model_bench.divider_lag(errors)
    assert fitted_tau == pytest.approx(tau, rel=0.02)
    assert fitted_fast == pytest.approx(fast, abs=5e-4)


def test_model_parameters_need_the_transfer_records(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.model_parameters(block_figures(), 1.8, 1.2, str(tmp_path))


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_error_is_relative_to_the_transistors():
    assert model_bench.error_pct(0.5, 0.4) == pytest.approx(25.0)
    assert model_bench.error_pct(0.4, 0.5) == pytest.approx(20.0)
    with pytest.raises(MeasureError):
        model_bench.error_pct(0.4, 0.0)


def test_parse_figures_skips_garbled_lines():
    text = "vpp_ua = 101.5\nnoise\nq = nan?\nlevel_vbb_0 = -0\nq_vpp_pc_0 = 4.2e+01\n"
    figures = model_bench.parse_figures(text)
    assert figures == {"vpp_ua": 101.5, "level_vbb_0": 0.0, "q_vpp_pc_0": 42.0}


def write_trace(path, time, vpp, vbb):
    with open(path, "w") as handle:
        handle.write("time vpp vbb i_vpp i_vbb en stby rec_en reg_off\n")
        for row in zip(time, vpp, vbb):
            handle.write("%.6e %.6f %.6f 5e-05 5e-05 1 0 1 0\n" % row)


def test_model_figures_of_a_known_trace(tmp_path):
    time = np.arange(0, 22e-6, 12.5e-9)
    vpp = np.where(time < 0.55e-6, 1.8 + time / 0.5e-6, 3.0 + 0.02 * np.sin(time / 50e-9))
    vbb = np.where(time < 0.5e-6, -time / 0.5e-6, -1.0 - 0.01 * np.sin(time / 50e-9))
    path = tmp_path / "model_trace.dat"
    write_trace(path, time, vpp, vbb)
    figures = model_bench.model_figures(str(path))
    assert figures["model_vpp_ripple_mv"] == pytest.approx(40.0, rel=0.02)
    assert figures["model_vbb_ripple_mv"] == pytest.approx(20.0, rel=0.02)


def ramp(time, final, duration, hold):
    """Linear ramp from zero at enable to final over duration, then hold."""
    return np.where(time < 50e-9, 0.0,
                    np.where(time < 50e-9 + duration, final * (time - 50e-9) / duration, hold))


def write_startup(path, time, vpp, vbb):
    with open(path, "w") as handle:
        handle.write("time vpp vbb\n")
        for row in zip(time, vpp, vbb):
            handle.write("%.9e %.9e %.9e\n" % row)


@pytest.mark.parametrize("slower", ["model", "transistors"])
def test_agreement_of_a_known_pair(tmp_path, slower):
    # the slower start-up ramps 10% longer and holds VPP 20 mV higher
    time = np.arange(0, 1.6e-6, 1e-9)
    fast = (ramp(time, 3.0, 0.5e-6, 3.05), ramp(time, -1.0, 0.4e-6, -1.0))
    slow = (ramp(time, 3.0, 0.55e-6, 3.07), ramp(time, -1.0, 0.44e-6, -1.0))
    model, transistors = (slow, fast) if slower == "model" else (fast, slow)
    model_time = np.arange(0, 4e-6, 1e-9)
    write_trace(tmp_path / "model_trace.dat", model_time,
                np.interp(model_time, time, model[0]), np.interp(model_time, time, model[1]))
    write_startup(tmp_path / "startup.dat", time, *transistors)
    figures = model_bench.agreement(str(tmp_path / "model_trace.dat"),
                                    str(tmp_path / "startup.dat"))
    expected = 10.0 if slower == "model" else 100 / 11
    for name in ("vpp_cross_2v0", "vpp_cross_2v5", "vpp_cross_2v85", "vbb_cross_0v5",
                 "vbb_cross_0v85", "vpp_settle", "vbb_settle"):
        assert figures[f"{name}_error_pct"] == pytest.approx(expected, rel=1e-2)
    assert figures["vpp_cross_2v0_us"] == pytest.approx(
        (2.0 / 3.0) * (0.5 if slower == "model" else 0.55), rel=1e-3)
    assert figures["vpp_max_error_mv"] == pytest.approx(20.0, rel=1e-3)


def test_agreement_fails_without_a_crossing(tmp_path):
    time = np.arange(0, 1.6e-6, 1e-9)
    vbb = ramp(time, -1.0, 0.4e-6, -1.0)
    write_trace(tmp_path / "model_trace.dat", np.arange(0, 4e-6, 1e-9),
                np.full(4000, 2.4), np.interp(np.arange(0, 4e-6, 1e-9), time, vbb))
    write_startup(tmp_path / "startup.dat", time, ramp(time, 3.0, 0.5e-6, 3.05), vbb)
    with pytest.raises(MeasureError):
        model_bench.agreement(str(tmp_path / "model_trace.dat"),
                              str(tmp_path / "startup.dat"))


def test_model_figures_of_a_short_trace_fail(tmp_path):
    time = np.arange(0, 10e-6, 12.5e-9)
    path = tmp_path / "model_trace.dat"
    write_trace(path, time, np.full(time.size, 3.0), np.full(time.size, -1.0))
    with pytest.raises(MeasureError):
        model_bench.model_figures(str(path))
    with pytest.raises(MeasureError):
        model_bench.model_figures(str(tmp_path / "none.dat"))


# -----------------------------------------------------------------------------
# The model itself
# -----------------------------------------------------------------------------
# With regulation held off, each transfer shares C (Voc - V) with the rail
# (200 pF, and 211 pF for VPP with the VH reservoir), and the load takes
# d = I T / C_rail back over each 50 ns. Just ahead of a transfer the rail
# sits at Voc - I T (1/C + 1/C_rail). With transfer
# time constants of 1 ps the model delivers each step at its next 2.5 ns
# update, and the bench samples 3 ns after each clock edge, so it sees the
# rail 3 ns after a transfer and 9.5 ns before the next one.

def test_model_open_circuit_levels(tmp_path):
    binary = str(tmp_path / "open.vvp")
    sources = [os.path.join(ROOT, "tests", "cases", "model_open_circuit_tb.sv"),
               os.path.join(ROOT, "model", "whalepump_model.sv"),
               os.path.join(ROOT, "rtl", "sequencer.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, check=True)
    fast = [f"+{pump}_tau_{k}=1e-12" for pump in ("vpp", "vbb") for k in range(model_bench.LEVELS)]
    fast.append("+c_boost=11e-12")
    result = subprocess.run(["vvp", "-n", binary] + fast, check=True, capture_output=True,
                            text=True)
    figures = model_bench.parse_figures(result.stdout)

    # above VDD the 11 pF VH reservoir joins the VPP rail
    rail_vpp = 211e-12
    load_vpp = 50e-6 + 3.5 / 3.0e6
    load_vbb = 50e-6 + 2.9 / 2.2e6
    droop_vpp = load_vpp * 50e-9 / rail_vpp
    droop_vbb = load_vbb * 50e-9 / 200e-12
    low_vpp = 3.6 - load_vpp * 50e-9 * (1 / 30e-12 + 1 / rail_vpp)
    high_vbb = -1.8 + load_vbb * 50e-9 * (1 / 20e-12 + 1 / 200e-12)
    assert figures["vpp_low"] == pytest.approx(low_vpp + droop_vpp * 9.5 / 50, abs=0.002)
    assert figures["vbb_high"] == pytest.approx(high_vbb - droop_vbb * 9.5 / 50, abs=0.002)
    assert figures["vpp_high"] - figures["vpp_low"] == pytest.approx(droop_vpp * 37.5 / 50, rel=0.02)
    assert figures["vbb_high"] - figures["vbb_low"] == pytest.approx(droop_vbb * 37.5 / 50, rel=0.02)


# With the clock stopped low in regulation the model parks after the clock
# timeout and closes the charge and ground switches after the sense delay.
# The parked rails move only with their loads and sense strings: VPP above
# VDD carries the 11 pF VH reservoir (211 pF), VBB its 200 pF. VDD ramped in
# 1 mV steps parks below the falling threshold and releases above the
# rising one. The monitor figures reach the model as the bench passes its
# parameters, +name=value.

def run_park_case(tmp_path, parameters):
    binary = str(tmp_path / "park.vvp")
    sources = [os.path.join(ROOT, "tests", "cases", "model_park_tb.sv"),
               os.path.join(ROOT, "model", "whalepump_model.sv"),
               os.path.join(ROOT, "rtl", "sequencer.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, check=True)
    plusargs = [f"+{name}={value:.9g}" for name, value in parameters.items()]
    result = subprocess.run(["vvp", "-n", binary] + plusargs, check=True,
                            capture_output=True, text=True)
    return model_bench.parse_figures(result.stdout)


@pytest.mark.parametrize("parameters", [
    {},
    {"park_delay_ns": 83.3, "sense_delay_ns": 7.25, "vdd_rise": 1.66, "vdd_fall": 1.575},
], ids=["defaults", "plusargs"])
def test_model_park(tmp_path, parameters):
    expected = {"park_delay_ns": 60.0, "sense_delay_ns": 10.0, "vdd_rise": 1.64,
                "vdd_fall": 1.60, **parameters}
    figures = run_park_case(tmp_path, parameters)
    assert figures["clock_timeout_ns"] == pytest.approx(expected["park_delay_ns"], abs=0.002)
    assert figures["park_after_clock_ns"] == pytest.approx(expected["park_delay_ns"], abs=0.002)
    assert figures["gates_off_delay_ns"] == pytest.approx(expected["sense_delay_ns"], abs=0.002)
    assert figures["park_during_stop"] == 1

    droop_vpp = (50e-6 + figures["vpp_start_v"] / 3.0e6) * 500e-9 / 211e-12
    rise_vbb = (50e-6 + (1.2 - figures["vbb_start_v"]) / 2.2e6) * 500e-9 / 200e-12
    assert figures["vpp_start_v"] - figures["vpp_end_v"] == pytest.approx(droop_vpp, rel=0.01)
    assert figures["vbb_end_v"] - figures["vbb_start_v"] == pytest.approx(rise_vbb, rel=0.01)

    assert figures["park_at_low_supply"] == 1
    assert figures["park_after_supply"] == 0
    assert figures["vdd_falling_v"] == pytest.approx(expected["vdd_fall"] - 0.0005, abs=0.001)
    assert figures["vdd_rising_v"] == pytest.approx(expected["vdd_rise"] + 0.0005, abs=0.001)
