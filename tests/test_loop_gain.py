import re
import subprocess
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent / "cases" / "loop_gain"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def run(deck):
    result = subprocess.run(["ngspice", "-b", deck], cwd=CASES, capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr, dict((name, float(value)) for name, value in FIGURE.findall(result.stdout))


def parameters(deck):
    line = next(line for line in (CASES / deck).read_text().splitlines() if line.startswith(".param"))
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", line)}


def crossing(loop, frequency):
    magnitude = 20 * np.log10(np.abs(loop))
    index = np.flatnonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    return frequency[index], 180 + np.degrees(np.angle(loop[index])), magnitude[0]


def known_loops(values, frequency):
    s = 2j * np.pi * frequency
    driven = 1 / (1 / values["ri"] + s * values["ci"])
    source = 1 / (1 / values["ro"] + s * values["co"])
    forward = values["gm"] / (1 + s * values["rp"] * values["cp"])
    true_loop = forward * source * driven / (source + driven)
    voltage_loop = forward * source + source / driven
    return true_loop, voltage_loop


# KNOWN ANSWER

def test_loaded_break_reads_the_true_loop_gain():
    output, figures = run("known_loop.sp")
    frequency = np.logspace(3, 10, 400001)
    true_loop, _ = known_loops(parameters("known_loop.sp"), frequency)
    crossover, margin, dc_gain = crossing(true_loop, frequency)

    assert abs(figures["phase_margin_deg_known"] - margin) < 0.3, output
    assert abs(figures["crossover_hz_known"] / crossover - 1) < 0.01, output
    assert abs(figures["dc_gain_db_known"] - dc_gain) < 0.05, output
    assert figures["phase_margin_deg"] == figures["phase_margin_deg_known"], output


def test_case_tells_the_methods_apart():
    frequency = np.logspace(3, 10, 400001)
    true_loop, voltage_loop = known_loops(parameters("known_loop.sp"), frequency)

    assert abs(crossing(voltage_loop, frequency)[1] - crossing(true_loop, frequency)[1]) > 10


# TWO LOOPS IN ONE DECK

def test_two_loops_print_each_margin_and_the_least():
    output, figures = run("two_loops.sp")
    frequency = np.logspace(3, 10, 400001)
    values = parameters("two_loops.sp")
    margins = {}
    for name, rp in (("known", values["rp"]), ("slow", values["slow_rp"])):
        true_loop, _ = known_loops(dict(values, rp=rp), frequency)
        margins[name] = crossing(true_loop, frequency)[1]
        assert abs(figures[f"phase_margin_deg_{name}"] - margins[name]) < 0.3, output

    assert margins["slow"] < margins["known"] - 5
    assert figures["phase_margin_deg"] == figures["phase_margin_deg_slow"], output


# MISSING PARTS

def test_open_loop_gives_no_margin():
    output, figures = run("open_loop.sp")

    assert "phase_margin_deg" not in figures
    assert "failed" in output


def test_one_open_loop_of_two_gives_no_least_margin():
    output, figures = run("one_open.sp")

    assert "phase_margin_deg_known" in figures
    assert "phase_margin_deg" not in figures
    assert "failed" in output


def test_missing_current_source_gives_no_margin():
    output, figures = run("no_injection.sp")

    assert "phase_margin_deg" not in figures
    assert "no such device" in output
