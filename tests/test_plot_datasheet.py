# =============================================================================
# test_plot_datasheet.py     figures and inputs of the datasheet plots
# =============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
import plot_datasheet as sheet  # noqa: E402


def write(path, header, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def model_time(stop=22e-6):
    # one sample 1 ns after each slot edge, as the model testbench writes it
    return np.arange(12.5e-9, stop, 12.5e-9) + 1e-9


def model_load(time):
    load = np.full_like(time, 50e-6)
    load[(time >= 4e-6) & (time < 6e-6)] = 0.0
    load[(time >= 8e-6) & (time < 14e-6)] = 5e-6
    return load


# -----------------------------------------------------------------------------
# Charge per cycle
# -----------------------------------------------------------------------------

def test_cycle_charge_of_a_steady_current():
    time = np.linspace(0, 1e-6, 1001)
    current = np.full_like(time, 2e-3)
    rail = np.zeros_like(time)
    charges = sheet.cycle_charges(time, current, rail + 3.0, rail - 1.0, 0.2e-6, 4)
    assert charges == pytest.approx([200e-12] * 4, rel=1e-9)


def test_cycle_charge_takes_out_the_rail_charge():
    # VPP rises 10 mV a cycle on 200 pF, so 2 pC of each cycle stays on it
    time = np.linspace(0, 1e-6, 1001)
    current = np.full_like(time, 2e-3)
    vpp = 3.0 + 0.1 * time / 1e-6
    charges = sheet.cycle_charges(time, current, vpp, np.full_like(time, -1.0), 0.0, 3)
    assert charges == pytest.approx([198e-12] * 3, rel=1e-9)


def test_cycle_charges_average_to_the_bench_figure():
    time = np.linspace(0, 1.6e-6, 3201)
    current = 1e-3 * (1.0 + np.sin(2 * np.pi * time / 37e-9) ** 2)
    vpp = 3.4 + 0.05 * np.sin(2 * np.pi * time / 410e-9)
    vbb = -1.6 - 0.03 * np.cos(2 * np.pi * time / 290e-9)
    charges = sheet.cycle_charges(time, current, vpp, vbb, 0.3e-6, 5)
    bench = measure.charge_per_cycle(time, current, 0.3e-6, 5, 100e-9,
                                     (vpp, vbb, 200e-12, 200e-12, 1.0, 1.0))
    assert np.mean(charges) == pytest.approx(bench, rel=1e-12)


def test_cycles_beyond_the_run_fail():
    time = np.linspace(0, 1e-6, 101)
    flat = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        sheet.cycle_charges(time, flat, flat, flat, 0.8e-6, 5)


def test_no_cycle_fails():
    time = np.linspace(0, 1e-6, 101)
    flat = np.zeros_like(time)
    with pytest.raises(sheet.PlotError):
        sheet.cycle_charges(time, flat, flat, flat, 0.0, 0)


# -----------------------------------------------------------------------------
# Model time shifts
# -----------------------------------------------------------------------------

def test_load_steps_of_the_model_scenario():
    time = model_time()
    steps = sheet.load_steps(time, model_load(time))
    assert [when for when, _ in steps] == pytest.approx([4.001e-6, 6.001e-6,
                                                         8.001e-6, 14.001e-6])
    assert [value for _, value in steps] == pytest.approx([0, 50e-6, 5e-6, 50e-6])


def test_model_pieces_line_up_both_steps():
    time = model_time()
    pieces = sheet.model_pieces(time, model_load(time))
    assert len(pieces) == 2
    assert pieces[0] == pytest.approx((4.001e-6, 5.001e-6, -3.001e-6))
    assert pieces[1] == pytest.approx((6.001e-6, 8e-6, -4.001e-6))


def test_model_pieces_with_a_missing_step_fail():
    time = model_time()
    with pytest.raises(sheet.PlotError):
        sheet.model_pieces(time, np.full_like(time, 50e-6))


def test_model_pieces_with_a_short_unloaded_stretch_fail():
    time = model_time()
    load = np.full_like(time, 50e-6)
    load[(time >= 4e-6) & (time < 4.5e-6)] = 0.0
    with pytest.raises(sheet.PlotError):
        sheet.model_pieces(time, load)


def test_model_pieces_with_a_partial_step_fail():
    time = model_time()
    load = np.full_like(time, 50e-6)
    load[(time >= 4e-6) & (time < 6e-6)] = 5e-6
    with pytest.raises(sheet.PlotError):
        sheet.model_pieces(time, load)


# -----------------------------------------------------------------------------
# Mode changes
# -----------------------------------------------------------------------------

def test_mode_changes_of_the_model_scenario():
    time = model_time()
    data = {"time": time, "i_vpp": model_load(time),
            "en": ((time >= 50e-9) & (time < 20e-6)).astype(float),
            "stby": ((time >= 9e-6) & (time < 14e-6)).astype(float),
            "rec_en": ((time < 16e-6) | (time >= 17e-6)).astype(float),
            "reg_off": ((time >= 17e-6) & (time < 18e-6)).astype(float)}
    changes = sheet.mode_changes(data)
    assert [label for _, label in changes] == [
        "EN high", "loads 0 uA", "loads 50 uA", "loads 5 uA", "STBY high",
        "STBY low, loads 50 uA",
        "REC_EN low", "REC_EN high, REG_OFF high", "REG_OFF low", "EN low"]
    assert changes[0][0] == pytest.approx(51e-9)


# -----------------------------------------------------------------------------
# Run folders and the command line
# -----------------------------------------------------------------------------

def run_folder(root, bench, first_line):
    folder = root / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(
        f"* cells\n{first_line}\n.subckt switch_array PB1 PB2 VSS\n.ends switch_array\n")
    return folder


def test_core_source_reads_the_run_cells(tmp_path):
    folder = run_folder(tmp_path, "regulate", "* switch_array, extracted by Magic")
    assert sheet.core_source(str(folder)) == "extracted switch array"


def test_core_source_of_a_schematic_run(tmp_path):
    folder = run_folder(tmp_path, "regulate", "* switch_array")
    assert sheet.core_source(str(folder)) == "switch array schematic"


def test_core_source_without_a_switch_array_fails(tmp_path):
    folder = tmp_path / "spec" / "regulate" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(".subckt divider_vpp A B\n.ends\n")
    with pytest.raises(sheet.PlotError):
        sheet.core_source(str(folder))


def test_run_corner_of_a_signoff_folder(tmp_path):
    folder = tmp_path / "spec" / "startup" / "ss_cold"
    folder.mkdir(parents=True)
    assert sheet.run_corner(str(folder), "startup") == "ss_cold"
    with pytest.raises(sheet.PlotError):
        sheet.run_corner(str(folder), "regulate")
    with pytest.raises(sheet.PlotError):
        sheet.run_corner(str(tmp_path / "spec" / "startup" / "tt"), "startup")


def test_startup_corner_pairs():
    assert sheet.corner_folders(["tt=a", "ff_hot=b/c"]) == {"tt": "a", "ff_hot": "b/c"}
    with pytest.raises(sheet.PlotError):
        sheet.corner_folders(["typical=a"])
    with pytest.raises(sheet.PlotError):
        sheet.corner_folders(["tt"])


def test_missing_startup_corner_fails(tmp_path):
    with pytest.raises(sheet.PlotError):
        sheet.plot_startup({"tt": str(tmp_path)}, str(tmp_path / "out.png"))


def test_recycle_plot_without_its_column_fails(tmp_path):
    folder = run_folder(tmp_path, "recycle", "* switch_array, extracted by Magic")
    time = np.linspace(0, 1.6e-6, 101)
    write(folder / "recycle.dat", ["time", "vpp", "vbb"], [time, time + 3, time - 1])
    with pytest.raises(measure.MeasureError, match="idrv"):
        sheet.plot_recycle(str(folder), str(tmp_path / "recycle.png"))


def test_command_with_a_missing_run_folder_fails(tmp_path, capsys):
    missing = str(tmp_path / "none")
    arguments = ["--startup", f"tt={missing}", f"ss_cold={missing}", f"ff_hot={missing}",
                 "--regulate", missing, "--recycle", missing, "--load-step", missing,
                 "--model", missing, "--clock-stop", missing, "--supply-ramp", missing,
                 "--out", str(tmp_path / "doc")]
    assert sheet.main(arguments) == 1
    assert "plot_datasheet.py:" in capsys.readouterr().err


def test_recycle_plot_of_a_known_run(tmp_path):
    folder = run_folder(tmp_path, "recycle", "* switch_array, extracted by Magic")
    time = np.linspace(0, 1.6e-6, 1601)
    current = np.where(time < 0.9e-6, 1.7e-3, 2.0e-3)
    write(folder / "recycle.dat", ["time", "idrv", "vpp", "vbb"],
          [time, current, np.full_like(time, 3.4), np.full_like(time, -1.6)])
    png = tmp_path / "recycle.png"
    sheet.plot_recycle(str(folder), str(png))
    assert 0 < png.stat().st_size < 100_000


def test_garbled_model_trace_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model_trace.dat").write_text(
        "time vpp vbb i_vpp i_vbb en stby rec_en reg_off\n"
        "1.35e-08 0 0 5e-05 5e-05 0 0 1 0\n"
        "2.60e-08 0 0 5e-05 5e-05 0 0\n")
    with pytest.raises(measure.MeasureError):
        sheet.plot_model_modes(str(folder), str(tmp_path / "modes.png"))


def test_shaded_spans_follow_the_low_signal():
    figure, axes = sheet.plt.subplots()
    time = np.arange(10.0)
    signal = np.array([1, 1, 0, 0, 1, 1, 0, 0, 0, 1.0])
    sheet.shade_low(axes, time, signal, 0.5)
    spans = [patch.get_xy() for patch in axes.patches]
    sheet.plt.close(figure)
    assert len(spans) == 2


def test_clock_stop_plot_of_a_known_run(tmp_path):
    folder = run_folder(tmp_path, "clock_stop", "* switch_array, extracted by Magic")
    time = np.linspace(0, 2.6e-6, 2601)
    clk_ok = np.where((time > 0.5e-6) & (time < 1.6e-6), 0.0, 1.8)
    write(folder / "clock_stop.dat", ["time", "vpp", "vbb", "clk_ok", "vdd"],
          [time, 3.0 - 0.1 * (clk_ok == 0), np.full_like(time, -1.0), clk_ok,
           np.full_like(time, 1.8)])
    png = tmp_path / "clock_stop.png"
    sheet.plot_clock_stop(str(folder), str(png))
    assert 0 < png.stat().st_size < 100_000


def test_supply_ramp_plot_without_vdd_ok_fails(tmp_path):
    folder = run_folder(tmp_path, "supply_ramp", "* switch_array, extracted by Magic")
    time = np.linspace(0, 2e-6, 201)
    write(folder / "supply_ramp.dat", ["time", "vpp", "vbb", "vdd"],
          [time, time, -time, time])
    with pytest.raises(measure.MeasureError, match="vdd_ok"):
        sheet.plot_supply_ramp(str(folder), str(tmp_path / "ramp.png"))
