#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import FuncFormatter

import model_fit
import receiver_figures

PEAK_CURRENT = 40e-6  # A
FREQUENCY = 1e9  # Hz
DUTY_LIMITS = (47, 53)  # %
DUTY_BLOCK = 10  # cycles
SIZE = (6, 3.5)  # inches
DPI = 100
SOFTWARE = "analysis/datasheet_plots.py"
WINDOW = f"cycles {receiver_figures.FIRST_PULSE} to {receiver_figures.LAST_PULSE}"
TUNE_STARTS = {0.0: "tune from ground", 1.0: "tune from vdd"}


class PlotError(Exception):
    pass


# RUN FOLDERS

class Run:
    def __init__(self, folder):
        self.folder = folder
        deck = read_text(folder / "run.sp").splitlines()
        first = re.fullmatch(r"\* run at (.+)", deck[0].strip()) if deck else None
        if first is None or ".include cells.spice" not in deck:
            raise PlotError(f"{folder / 'run.sp'} does not start like a signoff run deck")
        self.condition = short_condition(first.group(1))

        # Only the parameters above the cells are signoff's own.
        self.params = {}
        for line in deck[:deck.index(".include cells.spice")]:
            found = re.fullmatch(r"\.param (\w+)=(\S+)", line.strip())
            if found:
                self.params[found.group(1)] = parse_number(found.group(2), folder / "run.sp")

        name = folder.name
        sample = re.search(r"_sample_(\d+)$", name)
        self.sample = int(sample.group(1)) if sample else None
        if sample:
            name = name[:sample.start()]
        cuts = [name.find(f"_{param}_") for param in self.params if param != "vdd"]
        if any(cut <= 0 for cut in cuts):
            raise PlotError(f"the name of {folder} does not match the parameters in its run.sp")
        self.corner = name[:min(cuts)] if cuts else name
        if "vdd" not in self.params:
            raise PlotError(f"{folder / 'run.sp'} sets no vdd")
        self.vdd = self.params["vdd"]
        self.core = core_view(folder / "cells.spice")

    def nominal(self):
        return (np.isclose(self.params.get("peak_current", PEAK_CURRENT), PEAK_CURRENT)
                and np.isclose(self.params.get("frequency", FREQUENCY), FREQUENCY))


def read_text(path):
    try:
        return path.read_text(encoding="ascii")
    except OSError as error:
        raise PlotError(f"cannot read {path} ({error.strerror})")
    except UnicodeDecodeError:
        raise PlotError(f"{path} is not a text file")


def short_condition(text):
    passives = re.fullmatch(r"(.+), res (\w+), cap (\w+), hbt (\w+)", text)
    if passives and len(set(passives.groups()[1:])) == 1:
        return f"{passives.group(1)}, {passives.group(2)} passives"
    return text


def parse_number(text, path):
    try:
        return float(text)
    except ValueError:
        raise PlotError(f"{path} has {text!r} where a number belongs")


def core_view(path):
    text = read_text(path)
    if re.search(r"^\* receiver_core, extracted", text, re.MULTILINE):
        return "extracted core"
    if re.search(r"^\.subckt receiver_core\b", text, re.MULTILINE):
        return "schematic core"
    raise PlotError(f"{path} holds no receiver_core")


def bench_folder(run_folders, bench):
    holders = [folder for folder in run_folders if (folder / "spec" / bench).is_dir()]
    if not holders:
        raise PlotError(f"no spec/{bench} in {' or '.join(map(str, run_folders))}; the {bench} bench has not run")
    if len(holders) > 1:
        raise PlotError(f"spec/{bench} is in both {holders[0]} and {holders[1]}")
    return holders[0] / "spec" / bench


def bench_runs(run_folders, bench):
    folder = bench_folder(run_folders, bench)
    runs = sorted(path for path in folder.iterdir() if path.is_dir())
    if not runs:
        raise PlotError(f"{folder} holds no runs")
    return [Run(run) for run in runs]


def corner_order(runs):
    order = {}
    for run in runs:
        order.setdefault(run.corner, (run.vdd, run.corner))
    return sorted(order, key=order.get)


def one_view(runs, what):
    views = {run.core for run in runs}
    if len(views) != 1:
        raise PlotError(f"{what} mixes an extracted and a schematic receiver_core")
    return views.pop()


def corner_label(runs, corner):
    return f"{corner} ({next(run.condition for run in runs if run.corner == corner)})"


def read_table(path, columns):
    try:
        return model_fit.read_columns(path, columns)
    except model_fit.FitError as error:
        raise PlotError(str(error))


# INPUTS

def read_receiver(run_folders):
    every = bench_runs(run_folders, "receiver")
    runs = [run for run in every if run.nominal()]
    if len(runs) < len(every):
        print(f"leaving out {len(every) - len(runs)} receiver runs that are not at "
              f"{PEAK_CURRENT * 1e6:g} uA and {FREQUENCY / 1e9:g} GHz")
    for run in runs:
        if run.params.get("tune_start") not in TUNE_STARTS:
            raise PlotError(f"{run.folder} has tune_start {run.params.get('tune_start')}, not 0 or 1")
    corners = corner_order(runs)

    acquisition = {}
    samples = {corner: {} for corner in corners}
    for run in runs:
        try:
            waves = receiver_figures.read_waveforms(str(run.folder / "receiver.dat"))
            duty = receiver_figures.measure(waves)["duty_pct"]
        except receiver_figures.MeasurementError as error:
            raise PlotError(f"{run.folder}: {error}")
        if run.sample is None:
            key = (run.corner, run.params["tune_start"])
            if key in acquisition:
                raise PlotError(f"{run.folder} repeats {acquisition[key][0].folder}")
            acquisition[key] = (run, waves, duty)
        elif run.params["tune_start"] == 0:
            samples[run.corner][run.sample] = duty

    for corner in corners:
        for start in TUNE_STARTS:
            if (corner, start) not in acquisition:
                raise PlotError(f"no receiver run at {corner} with tune_start {start:g}")
    counts = {len(found) for found in samples.values()}
    if len(counts) != 1:
        raise PlotError("the corners hold different numbers of mismatch samples: "
                        + ", ".join(f"{corner} {len(samples[corner])}" for corner in corners))
    for corner in corners:
        numbers = sorted(samples[corner])
        missing = sorted(set(range(1, numbers[-1] + 1)) - set(numbers)) if numbers else []
        if missing:
            raise PlotError(f"mismatch sample {', '.join(map(str, missing))} at {corner} is missing")
    one_view(runs, "the receiver runs")
    return runs, corners, acquisition, samples


def read_reset_current(run_folders, corners):
    bench = bench_folder(run_folders, "model")
    folders, views, tables = [], set(), {}
    for corner in corners:
        folder = bench / corner
        path = folder / "reset_current.dat"
        if not path.is_file():
            raise PlotError(f"{path} is missing; the model bench has not written the reset current at {corner}")
        folders.append(folder)
        views.add(core_view(folder / "cells.spice"))
        tables[corner] = read_table(path, ("tune_v", "reset_current_ua"))
        if np.any(np.diff(tables[corner]["tune_v"]) <= 0):
            raise PlotError(f"{path} does not sweep tune_v upward")
    if len(views) != 1:
        raise PlotError("the model runs mix an extracted and a schematic receiver_core")
    return tables, views.pop(), folders


def read_noise(run_folders, corners):
    jitter_runs = [run for run in bench_runs(run_folders, "jitter") if run.nominal()]
    used, tables = [], {}
    for corner in corners:
        found = [run for run in jitter_runs if run.corner == corner and run.sample is None]
        if len(found) != 1:
            raise PlotError(f"{len(found)} jitter runs at {corner} at {PEAK_CURRENT * 1e6:g} uA, not one")
        path = found[0].folder / "noise_density.dat"
        table = read_table(path, ("frequency", "density"))
        if np.any(table["frequency"] <= 0) or np.any(np.diff(table["frequency"]) <= 0):
            raise PlotError(f"{path} does not sweep frequency upward from above zero")
        if np.any(table["density"] <= 0):
            raise PlotError(f"{path} holds a density that is not positive")
        used.append(found[0])
        tables[corner] = table
    one_view(used, "the jitter runs")
    return tables, used


# PLOTS

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, output, name, folders):
    path = output / name
    sources = " and ".join(sorted({str(folder.parent) for folder in folders}))
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": f"made by {SOFTWARE} from {sources}"})
    plt.close(figure)
    print(f"made {path}")
    return path


def block_duty(waves):
    time, out = waves["time"], waves["out"]
    threshold = float(np.median(waves["vdd"])) / 2
    pulses = receiver_figures.rising_crossings(time, waves["light"], 0.5)
    period = float(np.median(np.diff(pulses)))
    ends, duties = [], []
    for first in pulses:
        stop = first + DUTY_BLOCK * period
        if stop > time[-1]:
            break
        ends.append(stop)
        duties.append(receiver_figures.time_above(time, out, threshold, first, stop) / (stop - first) * 100)
    return np.array(ends), np.array(duties)


def plot_acquisition(runs, corner, acquisition, output):
    figure, (tune_axis, duty_axis) = new_figure(2)
    for start, label in TUNE_STARTS.items():
        _, waves, duty = acquisition[(corner, start)]
        tune_axis.plot(waves["time"] * 1e9, waves["tune"], linewidth=1,
                       label=f"{label}, duty {duty:.1f} % over {WINDOW}")
        ends, duties = block_duty(waves)
        duty_axis.plot(ends * 1e9, duties, linewidth=1)
    for limit in DUTY_LIMITS:
        duty_axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    duty_axis.text(0.99, DUTY_LIMITS[1] + 0.7, f"limits {DUTY_LIMITS[0]} and {DUTY_LIMITS[1]} %", fontsize=7,
                   color="grey", ha="right", transform=duty_axis.get_yaxis_transform())

    # The duty axis is held near the limits, because acquisition swings it far enough to hide the settled part.
    duty_axis.set_ylim(DUTY_LIMITS[0] - 10, DUTY_LIMITS[1] + 10)
    tune_axis.set_ylabel("tune (V)", fontsize=8)
    tune_axis.legend(fontsize=7, loc="upper right")
    duty_axis.set_ylabel(f"duty, last {DUTY_BLOCK} cycles (%)", fontsize=8)
    duty_axis.set_xlabel("time (ns), enable at 1 ns", fontsize=8)
    for axis in (tune_axis, duty_axis):
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)
    used = [acquisition[(corner, start)][0] for start in TUNE_STARTS]
    view = one_view(used, "the receiver runs")
    tune_axis.set_title(f"Acquisition from each tune rail at {corner_label(runs, corner)}\n"
                        f"{view}, {PEAK_CURRENT * 1e6:g} uA at {FREQUENCY / 1e9:g} GHz", fontsize=9)
    return save(figure, output, f"acquisition_{corner}.png", [run.folder for run in used])


def plot_duty(runs, corners, acquisition, samples, output):
    figure, (axis,) = new_figure()
    count = len(samples[corners[0]])
    for place, corner in enumerate(corners):
        duties = [samples[corner][sample] for sample in sorted(samples[corner])]
        spread = np.linspace(-0.15, 0.15, len(duties)) if duties else []
        axis.plot(place + np.asarray(spread), duties, "o", color="tab:blue", markersize=4,
                  label="mismatch sample, tune from ground" if place == 0 and count else None)
        for start, marker, color in ((0.0, "D", "black"), (1.0, "s", "tab:orange")):
            axis.plot(place + 0.3, acquisition[(corner, start)][2], marker, color=color, markersize=6,
                      label=f"nominal, {TUNE_STARTS[start]}" if place == 0 else None)
    for limit in DUTY_LIMITS:
        axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
        axis.text(-0.55, limit + 0.1, f"limit {limit} %", fontsize=7, color="grey")
    axis.set_xticks(range(len(corners)), [corner_label(runs, corner).replace(" (", "\n(") for corner in corners],
                    fontsize=8)
    axis.set_xlim(-0.6, len(corners) - 0.4)
    shown = [value for corner in corners for value in samples[corner].values()]
    shown += [entry[2] for entry in acquisition.values()]
    axis.set_ylim(min(DUTY_LIMITS[0] - 1, min(shown) - 0.5), max(DUTY_LIMITS[1] + 1, max(shown) + 0.5))
    axis.set_ylabel("duty cycle (%)", fontsize=8)
    axis.grid(axis="y", alpha=0.3)
    axis.tick_params(axis="y", labelsize=8)
    axis.legend(fontsize=7, loc="upper right")
    view = one_view(runs, "the receiver runs")
    what = f"{count} mismatch samples and the nominal runs" if count else "nominal runs only, no mismatch samples"
    axis.set_title(f"Duty cycle over {WINDOW} at each corner\n"
                   f"{what}, {view}, {PEAK_CURRENT * 1e6:g} uA at {FREQUENCY / 1e9:g} GHz", fontsize=9)
    return save(figure, output, "duty_cycle.png", [run.folder for run in runs])


def plot_reset_current(runs, corners, tables, view, folders, output):
    figure, (axis,) = new_figure()
    for corner in corners:
        axis.plot(tables[corner]["tune_v"], tables[corner]["reset_current_ua"], linewidth=1.2,
                  label=corner_label(runs, corner))
    axis.set_xlabel("tune (V)", fontsize=8)
    axis.set_ylabel("reset current (uA)", fontsize=8)
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=8)
    axis.legend(fontsize=7, loc="upper left")
    axis.set_title(f"Reset current drawn from in against tune, reset closed, at each corner\n{view}", fontsize=9)
    return save(figure, output, "reset_current.png", folders)


def plot_noise(runs, corners, tables, jitter_runs, output):
    figure, (axis,) = new_figure()
    for corner in corners:
        frequency, density = tables[corner]["frequency"], tables[corner]["density"]
        total = np.sqrt(np.sum((density[1:] ** 2 + density[:-1] ** 2) / 2 * np.diff(frequency)))
        axis.loglog(frequency, density * 1e9, linewidth=1.2,
                    label=f"{corner_label(runs, corner)}, {total * 1e6:.0f} uV rms")
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("input noise density (nV/sqrt(Hz))", fontsize=8)
    plain = FuncFormatter(lambda value, place: f"{value:g}")
    axis.yaxis.set_major_formatter(plain)
    axis.yaxis.set_minor_formatter(plain)
    axis.grid(which="both", alpha=0.3)
    axis.tick_params(which="both", labelsize=7)
    axis.legend(fontsize=7, loc="upper right")
    view = one_view(jitter_runs, "the jitter runs")
    axis.set_title("Input-referred noise density of the front end behind the jitter estimate\n"
                   f"reset open, at each corner, {view}, rms over the sweep", fontsize=9)
    return save(figure, output, "input_noise.png", [run.folder for run in jitter_runs])


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a signoff run folder.")
    parser.add_argument("run_folders", nargs="+", type=Path, metavar="RUN_FOLDER",
                        help="folder that signoff run or signoff sim --out left, one per bench for sim")
    parser.add_argument("--output", type=Path, default=Path("doc"))
    options = parser.parse_args(arguments)

    try:
        for folder in options.run_folders:
            if not (folder / "spec").is_dir():
                raise PlotError(f"{folder} has no spec folder; give the folder of a signoff run "
                                "(build/signoff/clock_receiver) or of signoff sim --out")
            print(f"reading {folder}")
        runs, corners, acquisition, samples = read_receiver(options.run_folders)
        reset_tables, reset_view, model_folders = read_reset_current(options.run_folders, corners)
        noise_tables, jitter_runs = read_noise(options.run_folders, corners)

        # Every input is read before the first file is written, so a failure leaves no partial set.
        options.output.mkdir(parents=True, exist_ok=True)
        for corner in corners:
            plot_acquisition(runs, corner, acquisition, options.output)
        plot_duty(runs, corners, acquisition, samples, options.output)
        plot_reset_current(runs, corners, reset_tables, reset_view, model_folders, options.output)
        plot_noise(runs, corners, noise_tables, jitter_runs, options.output)
    except PlotError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
