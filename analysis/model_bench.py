#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402
import receiver_figures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODEL_FILES = ["tune_table", "input_node", "front_end", "reset_pair", "charge_pump",
               "clock_receiver_model", "photocurrent_source"]
RAILS = {"ground": 0, "vdd": 1}
MEAN_CURRENT = 16e-6  # A, mean of 40 uA pulses at 40 % duty
MODEL_COLUMNS = ("time", "light", "en", "out", "tune", "vin")
INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.IGNORECASE)


class BenchError(Exception):
    pass


# DECKS

def compose_deck(deck, header, netlist, parameters):
    """A committed deck with the corner's models and cells, its own includes made absolute,
    and parameters set after its own."""
    lines = deck.read_text(encoding="ascii").splitlines()
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(2)):
            line = match.group(1) + str((deck.parent / match.group(2)).resolve())
        body.append(line)
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    if not ends:
        raise BenchError(f"{deck} has no .end line")
    settings = [f".param {name}={value}" for name, value in parameters.items()]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"]
                     + body[:ends[-1]] + settings + body[ends[-1]:]) + "\n"


def run_ngspice(folder, name, deck_text):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text, encoding="ascii")
    with open(folder / f"{name}.log", "w", encoding="ascii") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(encoding="ascii", errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error\b|simulation interrupted|Timestep too small",
                                           text, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"ngspice failed on {deck}, see {folder / (name + '.log')}")
    return folder / f"{name}.log"


# MODEL RUNS

def compile_model(folder):
    binary = folder / "model.vvp"
    sources = [str(ROOT / "model" / f"{name}.sv") for name in MODEL_FILES] + [str(BENCHES / "model_tb.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stdout}{compiled.stderr}")
    return binary


def run_model(binary, parameter_file, tune_start, name, frequency=1e9, peak=40e-6):
    folder = binary.parent
    waveforms = folder / f"{name}.dat"
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_parameters={parameter_file}",
                             f"+tune_start={tune_start}", f"+frequency={frequency}", f"+peak={peak}",
                             f"+waveforms={waveforms}"], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr, encoding="ascii")
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"the model run {name} failed, see {folder / (name + '.log')}")
    return waveforms


def read_model_waveforms(path):
    columns = model_fit.read_columns(path, MODEL_COLUMNS)
    if np.any(np.diff(columns["time"]) <= 0):
        raise BenchError(f"{path} does not step forward in time")
    return columns


def measure_model(waves):
    """The receiver bench's duty and lock time, read on the model's waveforms."""
    time = waves["time"]
    pulses, period, window, start, stop = receiver_figures.pulse_window(time, waves["light"])
    if time[-1] < stop:
        raise BenchError("the model run ends before its window closes")

    enables = receiver_figures.rising_crossings(time, waves["en"], 0.5)
    if not enables.size:
        raise BenchError("the model is never enabled")
    edges = receiver_figures.rising_crossings(time, waves["out"], 0.5)
    phase = receiver_figures.final_phase(window, edges, period)
    figures = {"duty_pct": receiver_figures.time_above(time, waves["out"], 0.5, start, stop) / (stop - start) * 100,
               "lock_time_ns": None, "slips": len(window),
               "tune_final_v": receiver_figures.window_mean(time, waves["tune"], start, stop)}
    if phase is not None:
        counts, _ = receiver_figures.window_contents(window, edges, phase, period)
        figures["slips"] = int(np.count_nonzero(counts != 1))
        locked = receiver_figures.lock_edge(pulses, edges, phase, period)
        if locked is not None:
            figures["lock_time_ns"] = (locked - enables[0]) * 1e9
    return figures


def duty_error(model, transistors):
    """Largest distance between model and transistor duty over the runs that both made, in points."""
    if set(model) != set(transistors) or not model:
        raise BenchError("the model and the transistors were not run from the same tune starts")
    return max(abs(model[rail] - transistors[rail]) for rail in model)


# BENCH

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "")).resolve()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if not (os.environ.get("SIGNOFF_DIR") and header and netlist and vdd_text):
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    vdd = float(vdd_text)

    # block benches
    run_ngspice(folder, "blocks", compose_deck(BENCHES / "model_blocks.sp", header, netlist, {}))
    printed = model_fit.read_printed(folder / "blocks.log", ["rest_voltage", "knee_voltage", "input_capacitance",
                                                            "input_resistance", "trough_voltage",
                                                            "tune_capacitance", "chain_delay"])
    chain = model_fit.read_columns(folder / "model_chain.dat", ["vin", "chain", "out"])
    reset = model_fit.read_columns(folder / "model_reset.dat", ["tune_v", "reset_current_ua"])
    pump_up = model_fit.read_columns(folder / "model_pump_up.dat", ["tune_v", "up_current_ua"])
    pump_down = model_fit.read_columns(folder / "model_pump_down.dat", ["tune_v", "down_current_ua"])

    # free-running loop, started near its own balance point
    tables = model_fit.current_tables(reset, pump_up, pump_down, vdd)
    balance = model_fit.tune_at(tables["reset_current"], 2 * MEAN_CURRENT)
    run_ngspice(folder, "free_run", compose_deck(BENCHES / "model_free_run.sp", header, netlist,
                                                 {"tune_start": f"{balance / vdd:.4f}"}))
    free_run = model_fit.read_columns(folder / "model_free_run.dat", ["time", "out"])

    values, gain = model_fit.parameters(printed, chain, tables, free_run, vdd)
    parameter_file = folder / "model_parameters.txt"
    model_fit.write_parameters(parameter_file, values, tables)
    with open(folder / "reset_current.dat", "w", encoding="ascii") as handle:
        handle.write("tune_v reset_current_ua\n")
        for tune, current in zip(reset["tune_v"], reset["reset_current_ua"]):
            handle.write(f"{tune:.6g} {current:.6g}\n")

    # model and transistors from each rail
    model, transistors = {}, {}
    binary = compile_model(folder)
    for rail, start in RAILS.items():
        waveforms = run_model(binary, parameter_file, start, f"model_{rail}")
        model[rail] = measure_model(read_model_waveforms(waveforms))
        run_folder = folder / f"receiver_{rail}"
        run_ngspice(run_folder, "receiver", compose_deck(BENCHES / "receiver.sp", header, netlist,
                                                         {"tune_start": start}))
        transistors[rail] = receiver_figures.measure(receiver_figures.read_waveforms(run_folder / "receiver.dat"))

    # figures
    figures = {
        "input_capacitance_ff": values["input_capacitance"] * 1e15,
        "input_resistance_kohm": values["input_resistance"] * 1e-3,
        "rest_voltage_mv": values["rest_voltage"] * 1e3,
        "knee_voltage_v": values["knee_voltage"],
        "trough_voltage_v": values["trough_voltage"],
        "front_end_gain": gain,
        "offset_mv": values["offset"] * 1e3,
        "chain_delay_ps": printed["chain_delay"] * 1e12,
        "free_run_delay_ps": values["delay"] * 1e12,
        "tune_capacitance_ff": values["tune_capacitance"] * 1e15,
        "tune_low_v": values["tune_low"],
        "tune_high_v": values["tune_high"],
    }
    lock_tune = model["ground"]["tune_final_v"]
    grid = np.arange(len(tables["up_current"])) * model_fit.TUNE_STEP
    up = float(np.interp(lock_tune, grid, tables["up_current"]))
    down = float(np.interp(lock_tune, grid, tables["down_current"]))
    figures["up_slope_mv_per_ns"] = up / values["tune_capacitance"] * 1e-6
    figures["down_slope_mv_per_ns"] = down / values["tune_capacitance"] * 1e-6
    figures["pump_balance_duty_pct"] = model_fit.balance_duty(up, down)
    figures["reset_current_at_lock_ua"] = float(np.interp(lock_tune, grid, tables["reset_current"])) * 1e6
    for rail in RAILS:
        suffix = "" if rail == "ground" else "_from_vdd"
        figures[f"model_duty_pct{suffix}"] = model[rail]["duty_pct"]
        figures[f"transistor_duty_pct{suffix}"] = transistors[rail]["duty_pct"]
        figures[f"model_lock_time_ns{suffix}"] = model[rail]["lock_time_ns"]
        figures[f"transistor_lock_time_ns{suffix}"] = transistors[rail]["lock_time_ns"]
        figures[f"model_tune_final_v{suffix}"] = model[rail]["tune_final_v"]
        figures[f"transistor_tune_final_v{suffix}"] = transistors[rail]["tune_final_v"]
    figures["duty_error_pp"] = duty_error({rail: model[rail]["duty_pct"] for rail in RAILS},
                                          {rail: transistors[rail]["duty_pct"] for rail in RAILS})
    print("\n".join(receiver_figures.format_figures(figures)))
    missing = [name for name, value in figures.items() if value is None]
    if missing:
        print(f"no lock, so no {', '.join(missing)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model_fit.FitError, receiver_figures.MeasurementError) as error:
        print(f"Error: {error}")
        sys.exit(1)
