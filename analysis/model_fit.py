#!/usr/bin/env python3
import math
import re

import numpy as np

TUNE_STEP = 0.025  # volts, grid of the model's tables
FREE_RUN_EDGES = 8  # last rising edges whose spacing gives the free-running period
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class FitError(Exception):
    pass


# INPUT

def read_columns(path, names):
    """Columns of a wrdata file with a header line, by name."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path} ({error.strerror})")
    except UnicodeDecodeError:
        raise FitError(f"{path} is not a text file")
    if not lines:
        raise FitError(f"{path} is empty")

    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise FitError(f"{path} has no column {', '.join(missing)}")
    if len(lines) < 3:
        raise FitError(f"{path} holds fewer than two data rows")
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise FitError(f"{path} row {number} has {len(fields)} fields for {len(header)} columns")
    try:
        table = np.array(lines[1:], dtype=float)
    except ValueError:
        raise FitError(f"{path} holds a field that is not a number")
    if not np.isfinite(table).all():
        raise FitError(f"{path} holds a value that is not finite")
    return {name: table[:, header.index(name)] for name in names}


def read_printed(path, names):
    """Values that an ngspice log printed as 'name = value'."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FitError(f"cannot read {path} ({error.strerror})")
    values = {}
    for line in lines:
        match = PRINTED.match(line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FitError(f"{path} prints {match.group(1)} as {match.group(2)}")
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"{path} prints no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise FitError(f"{path} prints {', '.join(bad)} as a value that is not finite")
    return values


# FRONT END

def switching_offset(vin, out, vdd):
    """Input voltage where the output first rises through vdd/2 on a rising sweep."""
    order = np.argsort(vin)
    vin, out = vin[order], out[order]
    above = out > vdd / 2
    if above[0] or not above.any():
        raise FitError("the output does not rise through vdd/2 over the input sweep")
    index = int(np.flatnonzero(above)[0])
    low, high = out[index - 1], out[index]
    return float(vin[index - 1] + (vdd / 2 - low) * (vin[index] - vin[index - 1]) / (high - low))


def chain_gain(vin, chain, at):
    """Small-signal gain of the two stages, the slope of their differential output at the input 'at'."""
    order = np.argsort(vin)
    vin, chain = vin[order], chain[order]
    if not vin[0] < at < vin[-1]:
        raise FitError(f"the input sweep does not reach {at:.4f} V")
    index = int(np.clip(np.searchsorted(vin, at), 1, len(vin) - 1))
    return float((chain[index] - chain[index - 1]) / (vin[index] - vin[index - 1]))


def free_run_delay(time, out, vdd):
    """Loop delay from the free-running period, t_d = T / 4, taken over the last rising edges."""
    below = out < vdd / 2
    index = np.flatnonzero(below[:-1] & ~below[1:])
    edges = time[index] + (vdd / 2 - out[index]) * (time[index + 1] - time[index]) / (out[index + 1] - out[index])
    if len(edges) < FREE_RUN_EDGES + 1:
        raise FitError(f"{len(edges)} rising output edges while free running, {FREE_RUN_EDGES + 1} needed")
    period = float(np.median(np.diff(edges[-(FREE_RUN_EDGES + 1):])))
    return period / 4


# TABLES AGAINST TUNE

def tune_table(tune, current, vdd):
    """A current against tune on the model's grid from 0 to vdd, in A."""
    if np.any(np.diff(tune) <= 0):
        raise FitError("the tune sweep does not rise step by step")
    if tune[0] > 1e-9 or tune[-1] < vdd - TUNE_STEP:
        raise FitError(f"the tune sweep covers {tune[0]:.3f} to {tune[-1]:.3f} V, not 0 to {vdd:.3f} V")
    grid = np.arange(0.0, vdd + 1e-9, TUNE_STEP)
    return np.interp(grid, tune, current)


def tune_at(table, current):
    """Least tune on the grid where a rising table reaches the current."""
    reached = np.flatnonzero(table >= current)
    if not reached.size or reached[0] == 0:
        raise FitError(f"the table does not rise through {current * 1e6:.2f} uA")
    index = int(reached[0])
    low, high = table[index - 1], table[index]
    return float((index - 1 + (current - low) / (high - low)) * TUNE_STEP)


def pump_range(up, down):
    """Tune range of the pump: where the down source and the up source fall to a tenth of their largest current."""
    grid = np.arange(len(up)) * TUNE_STEP
    if np.max(up) <= 0 or np.max(down) <= 0:
        raise FitError("a charge-pump source carries no current over the tune sweep")
    down_on = np.flatnonzero(down >= 0.1 * np.max(down))
    up_on = np.flatnonzero(up >= 0.1 * np.max(up))
    low, high = float(grid[down_on[0]]), float(grid[up_on[-1]])
    if low >= high:
        raise FitError(f"the pump's range {low:.3f} to {high:.3f} V is empty")
    return low, high


def balance_duty(up, down):
    """Duty at which the pump's charge per cycle is zero, D I_up = (1 - D) I_down, in percent."""
    if up <= 0 or down <= 0:
        raise FitError("a charge-pump current is not positive at the lock point")
    return 100 * down / (up + down)


# PARAMETERS

def current_tables(reset, pump_up, pump_down, vdd):
    """Reset, up and down currents against tune on the model's grid, in A."""
    return {
        "reset_current": tune_table(reset["tune_v"], reset["reset_current_ua"] * 1e-6, vdd),
        "up_current": tune_table(pump_up["tune_v"], pump_up["up_current_ua"] * 1e-6, vdd),
        "down_current": tune_table(pump_down["tune_v"], pump_down["down_current_ua"] * 1e-6, vdd),
    }


def parameters(printed, chain, tables, free_run, vdd):
    """The model's scalar parameters in SI units, and the gain of the two stages."""
    offset = switching_offset(chain["vin"], chain["out"], vdd)
    values = {
        "vdd": vdd,
        "input_capacitance": printed["input_capacitance"],
        "input_resistance": printed["input_resistance"],
        "rest_voltage": printed["rest_voltage"],
        "knee_voltage": printed["knee_voltage"],
        "trough_voltage": printed["trough_voltage"],
        "offset": offset,
        "delay": free_run_delay(free_run["time"], free_run["out"], vdd),
        "tune_capacitance": printed["tune_capacitance"],
        "tune_step": TUNE_STEP,
    }
    values["tune_low"], values["tune_high"] = pump_range(tables["up_current"], tables["down_current"])
    for name in ("input_capacitance", "input_resistance", "tune_capacitance"):
        if values[name] <= 0:
            raise FitError(f"{name} is not positive ({values[name]:.4g})")
    if not values["trough_voltage"] < values["rest_voltage"] < values["knee_voltage"]:
        raise FitError("the rest voltage does not lie between the trough and the knee")
    gain = chain_gain(chain["vin"], chain["chain"], offset)
    return values, gain


def write_parameters(path, values, tables):
    """One 'name value' line each, the tables as repeated names on the tune grid from 0."""
    lines = [f"{name} {value:.9g}" for name, value in values.items()]
    for name, table in tables.items():
        lines += [f"{name} {value:.9g}" for value in table]
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")
