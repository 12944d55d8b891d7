import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "model"
sys.path.insert(0, str(ROOT / "analysis"))

import model_bench  # noqa: E402
import model_fit  # noqa: E402

VDD = 1.2
PERIOD = 1e-9


# READING

def test_columns_by_name():
    columns = model_fit.read_columns(CASES / "reset.dat", ["tune_v", "reset_current_ua"])
    assert columns["tune_v"].tolist() == [0.0, 0.5, 1.0]
    assert columns["reset_current_ua"].tolist() == [0.0, 20.0, 60.0]


@pytest.mark.parametrize("name, message", [
    ("garbled.dat", "not a number"),
    ("missing_column.dat", "no column reset_current_ua"),
    ("short_row.dat", "row 3 has 1 fields"),
    ("empty.dat", "is empty"),
    ("absent.dat", "cannot read"),
])
def test_bad_columns_fail(name, message):
    with pytest.raises(model_fit.FitError, match=message):
        model_fit.read_columns(CASES / name, ["tune_v", "reset_current_ua"])


def test_printed_values():
    values = model_fit.read_printed(CASES / "blocks.log", ["knee_voltage", "input_capacitance"])
    assert values == {"knee_voltage": pytest.approx(0.65403035), "input_capacitance": pytest.approx(2.6124481e-14)}


@pytest.mark.parametrize("name, message", [
    ("blocks_missing.log", "prints no trough_voltage"),
    ("blocks_nan.log", "knee_voltage"),
    ("absent.log", "cannot read"),
])
def test_bad_printed_values_fail(name, message):
    with pytest.raises(model_fit.FitError, match=message):
        model_fit.read_printed(CASES / name, ["knee_voltage", "trough_voltage"])


# FRONT END

def test_switching_offset_on_a_ramp():
    vin = np.linspace(-0.1, 0.1, 201)
    out = np.clip((vin - 0.02) / 0.01 * VDD / 2 + VDD / 2, 0, VDD)
    assert model_fit.switching_offset(vin, out, VDD) == pytest.approx(0.02, abs=1e-6)
    # a sweep written from the top down reads the same
    assert model_fit.switching_offset(vin[::-1], out[::-1], VDD) == pytest.approx(0.02, abs=1e-6)


@pytest.mark.parametrize("out", [np.zeros(11), np.full(11, VDD)])
def test_switching_offset_needs_a_crossing(out):
    with pytest.raises(model_fit.FitError, match="does not rise"):
        model_fit.switching_offset(np.linspace(-0.1, 0.1, 11), out, VDD)


def test_chain_gain():
    vin = np.linspace(-0.1, 0.1, 41)
    assert model_fit.chain_gain(vin, 1.75 * vin + 0.01, 0.02) == pytest.approx(1.75)
    with pytest.raises(model_fit.FitError, match="does not reach"):
        model_fit.chain_gain(vin, 1.75 * vin, 0.2)


def square_wave(period, duty=0.5, count=20, step=1e-12):
    time = np.arange(0, count * period, step)
    out = np.where(np.mod(time, period) < duty * period, VDD, 0.0)
    return time, out


def test_free_run_delay_is_a_quarter_period():
    time, out = square_wave(1.008e-9)
    assert model_fit.free_run_delay(time, out, VDD) == pytest.approx(252e-12, rel=1e-3)


def test_free_run_delay_takes_the_last_edges():
    slow_time, slow_out = square_wave(2e-9, count=5)
    fast_time, fast_out = square_wave(1e-9, count=12)
    time = np.concatenate((slow_time, slow_time[-1] + 1e-12 + fast_time))
    out = np.concatenate((slow_out, fast_out))
    assert model_fit.free_run_delay(time, out, VDD) == pytest.approx(250e-12, rel=1e-3)


def test_free_run_delay_needs_edges():
    time, out = square_wave(1e-9, count=5)
    with pytest.raises(model_fit.FitError, match="rising output edges"):
        model_fit.free_run_delay(time, out, VDD)


# TABLES

def test_tune_table_resamples():
    table = model_fit.tune_table(np.array([0.0, 0.6, 1.2]), np.array([0.0, 30e-6, 60e-6]), VDD)
    assert len(table) == round(VDD / model_fit.TUNE_STEP) + 1
    assert table[round(0.3 / model_fit.TUNE_STEP)] == pytest.approx(15e-6)


@pytest.mark.parametrize("tune, message", [
    (np.array([0.0, 0.6, 0.5, 1.2]), "does not rise"),
    (np.array([0.0, 0.3, 0.6, 0.9]), "covers"),
])
def test_tune_table_needs_a_whole_sweep(tune, message):
    with pytest.raises(model_fit.FitError, match=message):
        model_fit.tune_table(tune, np.linspace(0, 60e-6, len(tune)), VDD)


def test_tune_at():
    table = model_fit.tune_table(np.array([0.0, 1.2]), np.array([0.0, 60e-6]), VDD)
    assert model_fit.tune_at(table, 32e-6) == pytest.approx(0.64)
    with pytest.raises(model_fit.FitError, match="does not rise through"):
        model_fit.tune_at(table, 70e-6)


def test_pump_range_reads_each_source():
    grid = np.arange(0, VDD + 1e-9, model_fit.TUNE_STEP)
    up = np.where(grid <= 1.1, 18e-6, 0.0)
    down = np.where(grid >= 0.1, 9e-6, 0.0)
    assert model_fit.pump_range(up, down) == pytest.approx((0.1, 1.1))
    # up and down swapped read the whole sweep
    assert model_fit.pump_range(down, up) == pytest.approx((0.0, 1.2))
    with pytest.raises(model_fit.FitError, match="empty"):
        model_fit.pump_range(np.where(grid <= 0.3, 18e-6, 0.0), np.where(grid >= 0.6, 9e-6, 0.0))
    with pytest.raises(model_fit.FitError, match="no current"):
        model_fit.pump_range(up, np.zeros(len(grid)))


def test_balance_duty_follows_up_and_down():
    assert model_fit.balance_duty(10e-6, 30e-6) == pytest.approx(75.0)
    assert model_fit.balance_duty(30e-6, 10e-6) == pytest.approx(25.0)
    with pytest.raises(model_fit.FitError, match="not positive"):
        model_fit.balance_duty(0.0, 10e-6)


def test_parameter_file_holds_tables_in_order(tmp_path):
    path = tmp_path / "parameters.txt"
    model_fit.write_parameters(path, {"vdd": 1.2, "delay": 2.5e-10}, {"reset_current": np.array([0.0, 1e-6, 4e-6])})
    assert path.read_text().splitlines() == ["vdd 1.2", "delay 2.5e-10", "reset_current 0",
                                             "reset_current 1e-06", "reset_current 4e-06"]


# COMPARISON

def model_waves(duty=0.5, lock_cycle=10, phase=0.3e-9, step=1e-12):
    time = np.arange(0, 81.7e-9, step)
    pulse_phase = np.mod(time - 0.2e-9, PERIOD)
    light = ((time >= 0.2e-9) & (pulse_phase >= 15e-12) & (pulse_phase < 0.4 * PERIOD + 15e-12)).astype(float)
    en = (time >= 1.025e-9).astype(float)
    out_phase = np.mod(time - 0.215e-9 - phase, PERIOD)
    out = ((time >= 0.215e-9 + phase + lock_cycle * PERIOD) & (out_phase < duty * PERIOD)).astype(float)
    return {"time": time, "light": light, "en": en, "out": out, "tune": np.full(len(time), 0.57),
            "vin": np.zeros(len(time))}


def test_model_duty_and_lock_time():
    figures = model_bench.measure_model(model_waves(duty=0.48, lock_cycle=10))
    assert figures["duty_pct"] == pytest.approx(48.0, abs=0.05)
    assert figures["slips"] == 0
    # first edge of pulse 11, less the enable at 1.025 ns
    assert figures["lock_time_ns"] == pytest.approx(10.215 + 0.3 - 1.025, abs=0.01)


def test_model_without_edges_has_no_lock():
    waves = model_waves()
    waves["out"] = np.zeros(len(waves["time"]))
    figures = model_bench.measure_model(waves)
    assert figures["lock_time_ns"] is None
    assert figures["slips"] == 40


def test_model_run_cut_short_fails():
    waves = {name: values[:40000] for name, values in model_waves().items()}
    with pytest.raises(model_bench.receiver_figures.MeasurementError, match="input pulses"):
        model_bench.measure_model(waves)


def test_duty_error_takes_the_worst_rail():
    assert model_bench.duty_error({"ground": 50.0, "vdd": 49.0}, {"ground": 50.5, "vdd": 51.0}) == pytest.approx(2.0)
    assert model_bench.duty_error({"ground": 49.0, "vdd": 50.0}, {"ground": 51.0, "vdd": 50.5}) == pytest.approx(2.0)
    with pytest.raises(model_bench.BenchError, match="same tune starts"):
        model_bench.duty_error({"ground": 50.0}, {"ground": 50.0, "vdd": 50.0})


def test_composed_deck(tmp_path):
    deck = tmp_path / "benches" / "probe.sp"
    deck.parent.mkdir()
    deck.write_text("probe: title\n.include ../spice/top.spice\n.param tune_start=0\n.end\n")
    text = model_bench.compose_deck(deck, "/runs/header.spice", "/runs/cells.spice", {"tune_start": 1})
    assert text.splitlines() == ["probe: title", ".include /runs/header.spice", ".include /runs/cells.spice",
                                 f".include {(tmp_path / 'spice' / 'top.spice').resolve()}",
                                 ".param tune_start=0", ".param tune_start=1", ".end"]
    deck.write_text("probe: title\n.param tune_start=0\n")
    with pytest.raises(model_bench.BenchError, match="no .end"):
        model_bench.compose_deck(deck, "/runs/header.spice", "/runs/cells.spice", {})


def test_sweeps_need_every_corner(tmp_path):
    import model_sweeps
    folder = tmp_path / "spec" / "model" / "typical"
    folder.mkdir(parents=True)
    (folder / "model_parameters.txt").write_text("vdd 1.2\n")
    with pytest.raises(model_bench.BenchError, match="slow_cold"):
        model_sweeps.parameter_files(tmp_path)
