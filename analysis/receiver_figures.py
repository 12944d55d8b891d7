#!/usr/bin/env python3
import math
import sys

import numpy as np

COLUMNS = ("time", "light", "en", "out", "reset", "vin", "in_p", "in_n",
           "vcm", "tune", "vdd", "idd", "tail1", "stage1_p", "stage1_n", "dump")
FIRST_PULSE = 41
LAST_PULSE = 80
LOCK_TOLERANCE_UI = 0.1
MIN_TUNE_TRAVEL = 1e-3  # volts
BIAS_SHARE = 0.9
DUTY_BLOCK = 10  # cycles
DUTY_SETTLED_PP = 1.0
DUMP_FOLLOW_START = 5e-9  # after enable


class MeasurementError(Exception):
    pass


# INPUT

def read_waveforms(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path} ({error.strerror})")
    except UnicodeDecodeError:
        raise MeasurementError(f"{path} is not a text file")

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasurementError(f"{path} is empty")

    names = rows[0][1]
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)}")
    doubled = [name for name in COLUMNS if names.count(name) > 1]
    if doubled:
        raise MeasurementError(f"{path} has column {', '.join(doubled)} more than once")
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds no data rows")

    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise MeasurementError(f"{path} line {number} has {len(fields)} fields for {len(names)} columns")
    try:
        table = np.array([fields for _, fields in rows[1:]], dtype=float)
    except ValueError:
        table = None
    if table is None or not np.isfinite(table).all():
        raise MeasurementError(f"{path} line {first_bad_line(rows[1:])} is not numbers")

    waves = {name: table[:, names.index(name)] for name in COLUMNS}
    backwards = np.flatnonzero(np.diff(waves["time"]) < 0)
    if backwards.size:
        raise MeasurementError(f"{path} line {rows[backwards[0] + 2][0]} steps back in time")
    return waves


def first_bad_line(rows):
    for number, fields in rows:
        try:
            if not all(math.isfinite(float(field)) for field in fields):
                return number
        except ValueError:
            return number
    return rows[-1][0]


# WAVEFORM TOOLS

def rising_crossings(time, signal, level):
    below = signal < level
    index = np.flatnonzero(below[:-1] & ~below[1:])
    start, stop = time[index], time[index + 1]
    low, high = signal[index], signal[index + 1]
    return start + (level - low) * (stop - start) / (high - low)


def clip(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    clipped_time = np.concatenate(([start], time[inside], [stop]))
    ends = np.interp([start, stop], time, signal)
    clipped_signal = np.concatenate(([ends[0]], signal[inside], [ends[1]]))
    return clipped_time, clipped_signal


def window_mean(time, signal, start, stop):
    clipped_time, clipped_signal = clip(time, signal, start, stop)
    area = np.sum((clipped_signal[1:] + clipped_signal[:-1]) * np.diff(clipped_time)) / 2
    return float(area / (stop - start))


def window_min(time, signal, start, stop):
    return float(clip(time, signal, start, stop)[1].min())


def window_max(time, signal, start, stop):
    return float(clip(time, signal, start, stop)[1].max())


def time_above(time, signal, level, start, stop):
    clipped_time, clipped_signal = clip(time, signal, start, stop)
    first, second = clipped_signal[:-1], clipped_signal[1:]
    high = np.maximum(first, second)
    span = high - np.minimum(first, second)
    with np.errstate(divide="ignore", invalid="ignore"):
        share = np.where(span > 0, (high - level) / span, (first > level).astype(float))
    return float(np.sum(np.clip(share, 0, 1) * np.diff(clipped_time)))


# PULSE PAIRING

def final_phase(pulses, edges, period):
    next_edge = np.searchsorted(edges, pulses, side="right")
    found = next_edge < len(edges)
    if not found.any():
        return None
    delays = np.mod(edges[next_edge[found]] - pulses[found], period)

    # The median is taken around the circular mean, so that delays on both
    # sides of the wrap point stay neighbours.
    angle = 2 * np.pi * delays / period
    center = period * math.atan2(np.sin(angle).mean(), np.cos(angle).mean()) / (2 * np.pi)
    offsets = np.mod(delays - center + period / 2, period) - period / 2
    return float(np.mod(center + np.median(offsets), period))


def window_contents(pulses, edges, phase, period):
    lower = np.searchsorted(edges, pulses + phase - period / 2, side="left")
    upper = np.searchsorted(edges, pulses + phase + period / 2, side="left")
    counts = upper - lower
    single = np.full(len(pulses), np.nan)
    paired = counts == 1
    single[paired] = edges[lower[paired]]
    return counts, single


def lock_edge(pulses, edges, phase, period):
    counts, single = window_contents(pulses, edges, phase, period)
    with np.errstate(invalid="ignore"):
        good = (counts == 1) & (np.abs(single - pulses - phase) <= LOCK_TOLERANCE_UI * period)
    if not good[-1]:
        return None
    failed = np.flatnonzero(~good)
    first = failed[-1] + 1 if failed.size else 0
    return float(single[first])


def drift(pulses, single, period):
    phases = (single - pulses)[np.isfinite(single)]
    if not phases.size:
        return None
    return float(np.abs(phases - phases.mean()).max() / period)


# FIGURES

def tune_overshoot(time, tune, final):
    start = float(np.interp(0.0, time, tune))
    travel = final - start
    if abs(travel) < MIN_TUNE_TRAVEL:
        return 0.0
    beyond = float(np.max(np.sign(travel) * (tune - final)))
    return max(beyond, 0.0) / abs(travel) * 100


def bias_settle(time, tail_drop, enable, final):
    """Time from enable until the first stage's tail current first reaches 90 % of its final value."""
    after = (time >= enable) & (tail_drop >= BIAS_SHARE * final)
    if final <= 0 or not after.any():
        return None
    index = int(np.flatnonzero(after)[0])
    if index == 0 or time[index - 1] < enable:
        return float(time[index] - enable)
    low, high = tail_drop[index - 1], tail_drop[index]
    crossing = time[index - 1] + (BIAS_SHARE * final - low) * (time[index] - time[index - 1]) / (high - low)
    return float(crossing - enable)


def duty_settle_cycle(time, out, threshold, pulses, period, duty):
    """Last cycle whose ten-cycle duty, over that cycle and the nine before, is off the window's by over 1 pp."""
    last = 0
    for cycle in range(DUTY_BLOCK, len(pulses) + 1):
        start = pulses[cycle - DUTY_BLOCK]
        stop = start + DUTY_BLOCK * period
        block = time_above(time, out, threshold, start, stop) / (stop - start) * 100
        if abs(block - duty) > DUTY_SETTLED_PP:
            last = cycle
    return last


def loop_delay(waves, threshold, start, stop, period):
    time = waves["time"]
    crossings = rising_crossings(time, waves["vin"], 0.0)
    crossings = crossings[(crossings >= start) & (crossings < stop)]
    resets = rising_crossings(time, waves["reset"], threshold)
    following = np.searchsorted(resets, crossings, side="right")
    found = following < len(resets)
    delays = resets[following[found]] - crossings[found]
    delays = delays[delays <= period]
    if not delays.size:
        return None
    return float(np.median(delays))


def pulse_window(time, light):
    """The first 80 input pulses, their period, pulses 41 to 80, and the window those pulses own."""
    pulses = rising_crossings(time, light, 0.5)
    if len(pulses) < LAST_PULSE:
        raise MeasurementError(f"{len(pulses)} input pulses, {LAST_PULSE} needed")
    period = float(np.median(np.diff(pulses)))
    pulses = pulses[:LAST_PULSE]
    window = pulses[FIRST_PULSE - 1:]
    start = float(window[0])
    return pulses, period, window, start, start + (LAST_PULSE - FIRST_PULSE + 1) * period


def measure(waves):
    time = waves["time"]
    vdd = float(np.median(waves["vdd"]))
    threshold = vdd / 2
    pulses, period, window, start, stop = pulse_window(time, waves["light"])

    enables = rising_crossings(time, waves["en"], threshold)
    if not enables.size:
        raise MeasurementError("en never rises through vdd/2")
    edges = rising_crossings(time, waves["out"], threshold)

    # pairing by time
    phase = final_phase(window, edges, period)

    # A window cut off by the end of the run could hide a missing or extra edge.
    end = stop if phase is None else max(stop, pulses[-1] + phase + period / 2)
    if time[-1] < end - 1e-6 * period:
        raise MeasurementError(f"the run ends at {time[-1] * 1e9:.3f} ns, before the window closes at {end * 1e9:.3f} ns")

    # An output with no edge after pulse 41 has no phase, so every window is a slip.
    figures = {"slips": len(window), "drift_ui": None, "lock_time_ns": None}
    if phase is not None:
        counts, single = window_contents(window, edges, phase, period)
        figures["slips"] = int(np.count_nonzero(counts != 1))
        figures["drift_ui"] = drift(window, single, period)
        locked = lock_edge(pulses, edges, phase, period)
        if locked is not None:
            figures["lock_time_ns"] = (locked - enables[0]) * 1e9

    # window averages
    final_tune = window_mean(time, waves["tune"], start, stop)
    common_mode = (waves["in_p"] + waves["in_n"]) / 2 - waves["vcm"]
    delay = loop_delay(waves, threshold, start, stop, period)

    figures["duty_pct"] = time_above(time, waves["out"], threshold, start, stop) / (stop - start) * 100
    figures["duty_settle_cycle"] = duty_settle_cycle(time, waves["out"], threshold, pulses, period, figures["duty_pct"])
    figures["power_uw"] = window_mean(time, -waves["vdd"] * waves["idd"], start, stop) * 1e6
    figures["tune_overshoot_pct"] = tune_overshoot(time, waves["tune"], final_tune)
    figures["cm_error_mv"] = window_mean(time, common_mode, start, stop) * 1e3
    figures["vcm_v"] = window_mean(time, waves["vcm"], start, stop)
    figures["loop_delay_ps"] = None if delay is None else delay * 1e12
    figures["tail1_min_v"] = window_min(time, waves["tail1"], start, stop)
    figures["sink_min_v"] = window_min(time, waves["in_p"], start, stop)
    figures["source_vsd_min_v"] = window_min(time, waves["vdd"] - waves["in_n"], start, stop)
    figures["tune_final_v"] = final_tune
    dump_error = np.abs(waves["dump"] - waves["tune"])
    figures["dump_error_max_mv"] = window_max(time, dump_error, start, stop) * 1e3
    figures["dump_follow_max_mv"] = window_max(time, dump_error, enables[0] + DUMP_FOLLOW_START, time[-1]) * 1e3
    tail_drop = waves["vdd"] - (waves["stage1_p"] + waves["stage1_n"]) / 2
    figures["bias_settle_ns"] = bias_settle(time, tail_drop, enables[0],
                                            window_mean(time, tail_drop, start, stop))
    if figures["bias_settle_ns"] is not None:
        figures["bias_settle_ns"] *= 1e9
    figures["phase_ui"] = None if phase is None else phase / period
    return figures


# OUTPUT

def format_value(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return np.format_float_positional(round(float(value), 9) + 0.0, precision=6,
                                      unique=False, fractional=False, trim="-")


def format_figures(figures):
    return [f"{name} = {format_value(value)}" for name, value in figures.items() if value is not None]


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("Error: usage is receiver_figures.py FILE")
        return 1
    try:
        figures = measure(read_waveforms(arguments[0]))
    except MeasurementError as error:
        print(f"Error: {error}")
        return 1
    print("\n".join(format_figures(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
