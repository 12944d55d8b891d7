import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "analysis" / "receiver_figures.py"
CASES = Path(__file__).resolve().parent / "cases"

specification = importlib.util.spec_from_file_location("receiver_figures", SCRIPT)
figures_module = importlib.util.module_from_spec(specification)
specification.loader.exec_module(figures_module)

PERIOD = 1e-9
FIRST_PULSE = 0.5e-9  # first light crossing
LIGHT_EDGE = 30e-12
OUT_EDGE = 20e-12
RESET_LAG = 30e-12
PHASE = 0.3e-9
VCM = 0.79
NAMES = ("time", "light", "en", "out", "reset", "vin", "in_p", "in_n",
         "vcm", "tune", "vdd", "idd", "tail1", "stage1_p", "stage1_n", "dump")


# SYNTHETIC BENCH

def pulse_times(count=80):
    return FIRST_PULSE + PERIOD * np.arange(count)


def locked_edges(first=3, last=80, phase=PHASE):
    return pulse_times()[first - 1:last] + phase


def trapezoids(crossings, widths, edge):
    widths = np.broadcast_to(widths, np.shape(crossings))
    times, values = [], []
    for crossing, width in zip(crossings, widths):
        rise = crossing - edge / 2
        fall = rise + width
        times += [rise, rise + edge, fall, fall + edge]
        values += [0.0, 1.0, 1.0, 0.0]
    return np.array(times), np.array(values)


def triangles(centres, depths, half_width=50e-12):
    times, values = [], []
    for centre, depth in sorted(zip(centres, depths)):
        times += [centre - half_width, centre, centre + half_width]
        values += [0.0, depth, 0.0]
    return np.array(times), np.array(values)


def sample(grid, points):
    times, values = points
    if not len(times):
        return np.zeros_like(grid)
    order = np.argsort(times, kind="stable")
    return np.interp(grid, times[order], values[order])


def bench(out_edges=None, out_width=0.5 * PERIOD, glitches=(), pulse_count=80, stop=82e-9,
          enable_at=1e-9, vdd=1.2, cm_offset=5e-3, loop_delays=200e-12, vin_crossings=None,
          tune=((0, 1e-9, 20e-9, 30e-9), (0, 0, 0.66, 0.6)),
          tail_dips=((10e-9, 0.2), (50e-9, 0.03), (60e-9, 0.05)), bias_ramp=1.5e-9,
          dump_blips=((10e-9, 0.2), (55e-9, 0.02), (65e-9, -0.03))):
    out_edges = locked_edges() if out_edges is None else np.asarray(out_edges)
    reset_edges = out_edges + RESET_LAG
    if vin_crossings is None:
        vin_crossings = reset_edges - loop_delays
    pulses = pulse_times(pulse_count)

    # waveform breakpoints
    light = trapezoids(pulses, 0.4 * PERIOD, LIGHT_EDGE)
    out = trapezoids(out_edges, out_width, OUT_EDGE)
    extra = trapezoids(np.array([start for start, _ in glitches]),
                       np.array([width for _, width in glitches]), OUT_EDGE)
    out = (np.concatenate((out[0], extra[0])), np.concatenate((out[1], extra[1])))
    reset = (out[0] + RESET_LAG, out[1])
    vin = trapezoids(vin_crossings, 0.5 * PERIOD, 100e-12)
    enable = (np.array([enable_at - 10e-12, enable_at + 10e-12]), np.array([0.0, 1.0]))
    tune = (np.array(tune[0], dtype=float), np.array(tune[1], dtype=float))
    dips = triangles(*zip(*tail_dips))
    blips = triangles(*zip(*dump_blips))
    ramp = (np.array([0, enable_at, enable_at + bias_ramp, stop]), np.array([0.0, 0.0, 0.3, 0.3]))

    # uneven grid, denser while the output is high
    generator = np.random.default_rng(7)
    coarse = np.cumsum(generator.uniform(10e-12, 30e-12, int(stop / 10e-12)))
    dense = (out_edges[:, None] + np.linspace(0, 0.2 * PERIOD, 30)).ravel()
    corners = np.concatenate((light[0], out[0], reset[0], vin[0], enable[0], tune[0], dips[0],
                              blips[0], ramp[0]))
    grid = np.unique(np.concatenate(([0.0, stop], coarse, dense, corners)))
    grid = grid[(grid >= 0) & (grid <= stop)]

    waves = {"time": grid}
    waves["light"] = sample(grid, light)
    waves["en"] = vdd * sample(grid, enable)
    waves["out"] = vdd * sample(grid, out)
    waves["reset"] = vdd * sample(grid, reset)
    waves["vin"] = 0.3 * sample(grid, vin) - 0.15
    waves["vcm"] = np.full_like(grid, VCM)
    waves["in_p"] = VCM + cm_offset + 0.6 * waves["vin"]
    waves["in_n"] = VCM + cm_offset - 0.4 * waves["vin"]
    waves["tune"] = sample(grid, tune)
    waves["vdd"] = np.full_like(grid, vdd)
    waves["idd"] = -(700e-6 + 200e-6 * waves["out"] / vdd)
    waves["tail1"] = 0.25 - sample(grid, dips)
    waves["stage1_p"] = vdd - sample(grid, ramp)
    waves["stage1_n"] = waves["stage1_p"].copy()
    waves["dump"] = waves["tune"] + 0.004 + sample(grid, blips)
    return waves


def write(path, waves, names=NAMES):
    table = np.column_stack([waves[name] if name in waves else np.zeros_like(waves["time"])
                             for name in names])
    np.savetxt(path, table, fmt="%.12e", header=" ".join(names), comments="")
    return path


def measured(tmp_path, **options):
    return figures_module.measure(figures_module.read_waveforms(write(tmp_path / "run.txt", bench(**options))))


def run_script(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=60)


# KNOWN ANSWERS

def test_locked_run(tmp_path):
    figures = measured(tmp_path)
    assert figures["slips"] == 0
    assert figures["drift_ui"] == pytest.approx(0, abs=1e-6)
    assert figures["lock_time_ns"] == pytest.approx(1.8, abs=1e-3)
    assert figures["phase_ui"] == pytest.approx(0.3, abs=1e-6)
    assert figures["duty_pct"] == pytest.approx(50, abs=1e-3)
    assert figures["power_uw"] == pytest.approx(960, abs=1e-2)
    assert figures["tune_overshoot_pct"] == pytest.approx(10, abs=1e-3)
    assert figures["tune_final_v"] == pytest.approx(0.6, abs=1e-6)
    assert figures["cm_error_mv"] == pytest.approx(5, abs=1e-3)
    assert figures["vcm_v"] == pytest.approx(VCM, abs=1e-6)
    assert figures["loop_delay_ps"] == pytest.approx(200, abs=0.1)
    assert figures["tail1_min_v"] == pytest.approx(0.2, abs=1e-6)
    assert figures["sink_min_v"] == pytest.approx(0.705, abs=1e-6)
    assert figures["source_vsd_min_v"] == pytest.approx(0.345, abs=1e-6)
    assert figures["dump_error_max_mv"] == pytest.approx(26, abs=1e-3)
    assert figures["dump_follow_max_mv"] == pytest.approx(204, abs=1e-3)
    assert figures["bias_settle_ns"] == pytest.approx(1.35, abs=1e-3)
    assert figures["duty_settle_cycle"] == 11  # cycles 1 and 2 have no output pulse


def test_duty_and_power_follow_output(tmp_path):
    figures = measured(tmp_path, out_width=0.4 * PERIOD)
    assert figures["duty_pct"] == pytest.approx(40, abs=1e-3)
    assert figures["power_uw"] == pytest.approx(1.2 * 780, abs=1e-2)


def test_threshold_follows_supply(tmp_path):
    figures = measured(tmp_path, vdd=1.08)
    assert figures["duty_pct"] == pytest.approx(50, abs=1e-3)
    assert figures["power_uw"] == pytest.approx(1.08 * 800, abs=1e-2)
    assert figures["lock_time_ns"] == pytest.approx(1.8, abs=1e-3)


def test_columns_found_by_name(tmp_path):
    names = ("dump", "stage1_n", "stage1_p", "tail1", "idd", "extra", "vdd", "tune", "vcm",
             "in_n", "in_p", "vin", "reset", "out", "en", "light", "time")
    path = write(tmp_path / "shuffled.txt", bench(), names)
    figures = figures_module.measure(figures_module.read_waveforms(path))
    assert figures["phase_ui"] == pytest.approx(0.3, abs=1e-6)
    assert figures["power_uw"] == pytest.approx(960, abs=1e-2)


def test_negative_common_mode_error(tmp_path):
    assert measured(tmp_path, cm_offset=-7e-3)["cm_error_mv"] == pytest.approx(-7, abs=1e-3)


# TUNE OVERSHOOT

@pytest.mark.parametrize("tune, expected", [
    (((0, 1e-9, 25e-9), (0, 0, 0.6)), 0),
    (((0, 1e-9, 3e-9, 25e-9), (0, 0, -0.05, 0.6)), 0),
    (((0, 1e-9, 20e-9, 30e-9), (1.2, 1.2, 0.53, 0.6)), 0.07 / 0.6 * 100),
    (((0, 10e-9, 15e-9, 20e-9, 25e-9), (0, 0.66, 0.6, 0.63, 0.6)), 10),
    (((0, 10e-9, 15e-9, 20e-9, 25e-9), (0, 0.63, 0.6, 0.66, 0.6)), 10),
    (((0, 10e-9, 20e-9), (0.6, 0.603, 0.6008)), 0),
], ids=["monotonic", "opposite_dip", "from_vdd", "larger_first", "larger_second", "no_travel"])
def test_tune_overshoot(tmp_path, tune, expected):
    assert measured(tmp_path, tune=tune)["tune_overshoot_pct"] == pytest.approx(expected, abs=1e-3)


# PAIRING BY TIME

def test_missing_edges_before_window(tmp_path):
    edges = np.concatenate((locked_edges(3, 9), locked_edges(17, 80)))
    figures = measured(tmp_path, out_edges=edges)
    assert figures["slips"] == 0
    assert figures["drift_ui"] == pytest.approx(0, abs=1e-6)
    assert figures["lock_time_ns"] == pytest.approx(15.8, abs=1e-3)


def test_output_stops_at_cycle_63(tmp_path):
    figures = measured(tmp_path, out_edges=locked_edges(3, 63), vin_crossings=pulse_times() + 0.13e-9)
    assert figures["slips"] == 17
    assert figures["lock_time_ns"] is None
    assert "lock_time_ns" not in "\n".join(figures_module.format_figures(figures))
    assert figures["loop_delay_ps"] == pytest.approx(200, abs=0.1)


def test_loop_delay_skips_lone_crossings(tmp_path):
    edges = np.concatenate((locked_edges(3, 44), locked_edges(76, 80)))
    figures = measured(tmp_path, out_edges=edges, vin_crossings=pulse_times() + 0.13e-9)
    assert figures["slips"] == 31
    assert figures["loop_delay_ps"] == pytest.approx(200, abs=0.1)


def test_late_acquisition(tmp_path):
    acquiring = pulse_times()[2:45:2] + 0.75e-9
    figures = measured(tmp_path, out_edges=np.concatenate((acquiring, locked_edges(46, 80))))
    assert figures["lock_time_ns"] == pytest.approx(44.8, abs=1e-3)
    assert figures["phase_ui"] == pytest.approx(0.3, abs=1e-6)
    assert figures["slips"] == 2


def test_extra_edge_in_one_window(tmp_path):
    glitch = pulse_times()[60] - 0.1e-9
    figures = measured(tmp_path, glitches=[(glitch, 0.1e-9)])
    assert figures["slips"] == 1
    assert figures["drift_ui"] == pytest.approx(0, abs=1e-6)
    assert figures["lock_time_ns"] == pytest.approx(60.8, abs=1e-3)


def straddling_edges(early_until):
    pulses = pulse_times()
    offsets = np.where(np.arange(1, 81) < early_until, 0.98e-9, 1.04e-9)
    return (pulses + offsets)[1:]


def test_phase_at_wrap_point(tmp_path):
    figures = measured(tmp_path, out_edges=straddling_edges(61))
    assert figures["slips"] == 0
    assert figures["phase_ui"] == pytest.approx(0.01, abs=1e-6)
    assert figures["drift_ui"] == pytest.approx(0.0315, abs=1e-6)
    assert figures["lock_time_ns"] == pytest.approx(1.48, abs=1e-3)


def test_no_output_edges(tmp_path):
    figures = measured(tmp_path, out_edges=np.array([]))
    assert figures["slips"] == 40
    assert figures["drift_ui"] is None
    assert figures["lock_time_ns"] is None
    assert figures["phase_ui"] is None


# ORDER OF UNEQUAL VALUES

@pytest.mark.parametrize("early_until, phase, drift", [(66, 0.98, 0.0375), (56, 0.04, 0.036)])
def test_phase_median_in_both_orders(tmp_path, early_until, phase, drift):
    figures = measured(tmp_path, out_edges=straddling_edges(early_until))
    assert figures["slips"] == 0
    assert figures["phase_ui"] == pytest.approx(phase, abs=1e-6)
    assert figures["drift_ui"] == pytest.approx(drift, abs=1e-6)


@pytest.mark.parametrize("shifts", [(0.05e-9, -0.08e-9), (-0.08e-9, 0.05e-9)])
def test_drift_takes_larger_deviation(tmp_path, shifts):
    edges = locked_edges()
    edges[50 - 3] += shifts[0]
    edges[70 - 3] += shifts[1]
    figures = measured(tmp_path, out_edges=edges)
    mean = 0.3 + (0.05 - 0.08) / 40
    assert figures["slips"] == 0
    assert figures["drift_ui"] == pytest.approx(mean - 0.22, abs=1e-6)


@pytest.mark.parametrize("first, second", [(180e-12, 220e-12), (220e-12, 180e-12)])
def test_loop_delay_median_in_both_orders(tmp_path, first, second):
    count = len(locked_edges())
    split = 38 + (21 if first < second else 19)
    delays = np.where(np.arange(count) < split, first, second)
    assert measured(tmp_path, loop_delays=delays)["loop_delay_ps"] == pytest.approx(180, abs=0.1)


@pytest.mark.parametrize("dips", [((50e-9, 0.03), (60e-9, 0.05)), ((50e-9, 0.05), (60e-9, 0.03))])
def test_tail_minimum_in_both_orders(tmp_path, dips):
    dips = ((10e-9, 0.2),) + dips
    assert measured(tmp_path, tail_dips=dips)["tail1_min_v"] == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("blips", [((55e-9, 0.02), (65e-9, -0.03)), ((55e-9, -0.03), (65e-9, 0.02))])
def test_dump_error_in_both_orders(tmp_path, blips):
    blips = ((10e-9, 0.2),) + blips
    assert measured(tmp_path, dump_blips=blips)["dump_error_max_mv"] == pytest.approx(26, abs=1e-3)


def test_dump_follow_starts_after_enable(tmp_path):
    blips = ((5.5e-9, 0.5), (7e-9, 0.1), (65e-9, -0.03))
    assert measured(tmp_path, dump_blips=blips)["dump_follow_max_mv"] == pytest.approx(104, abs=1e-3)
    assert measured(tmp_path, dump_blips=blips, enable_at=0.2e-9)["dump_follow_max_mv"] == pytest.approx(504, abs=1e-3)


@pytest.mark.parametrize("blips", [((20e-9, 0.12), (70e-9, -0.15)), ((20e-9, -0.15), (70e-9, 0.12))])
def test_dump_follow_in_both_orders(tmp_path, blips):
    assert measured(tmp_path, dump_blips=blips)["dump_follow_max_mv"] == pytest.approx(146, abs=1e-3)


# BIAS START AND DUTY SETTLING

def test_bias_settle_follows_ramp(tmp_path):
    assert measured(tmp_path, bias_ramp=6e-9)["bias_settle_ns"] == pytest.approx(5.4, abs=1e-3)


def test_bias_settle_counts_from_enable(tmp_path):
    figures = measured(tmp_path, enable_at=3e-9, bias_ramp=1e-9)
    assert figures["bias_settle_ns"] == pytest.approx(0.9, abs=1e-3)


@pytest.mark.parametrize("early_width", [0.42, 0.58], ids=["low_first", "high_first"])
def test_duty_settle_cycle(tmp_path, early_width):
    cycles = np.arange(3, 81)
    widths = np.where(cycles <= 30, early_width, 0.5) * PERIOD
    figures = measured(tmp_path, out_width=widths)
    assert figures["duty_pct"] == pytest.approx(50, abs=1e-3)
    assert figures["duty_settle_cycle"] == 38


def test_duty_settle_cycle_inside_window(tmp_path):
    cycles = np.arange(3, 81)
    widths = np.where((cycles >= 60) & (cycles <= 62), 0.44, 0.5) * PERIOD
    assert measured(tmp_path, out_width=widths)["duty_settle_cycle"] == 69


# FAILURES

def test_script_prints_figures(tmp_path):
    result = run_script(write(tmp_path / "run.txt", bench()))
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["slips"]) == 0
    assert float(lines["duty_pct"]) == pytest.approx(50, abs=1e-3)
    assert len(lines) == 18


@pytest.mark.parametrize("path", [
    Path("/nonexistent/receiver.txt"),
    CASES / "missing_column.txt",
    CASES / "garbled.txt",
    CASES / "truncated.txt",
    CASES / "empty.txt",
], ids=["missing_file", "missing_column", "garbled", "truncated", "empty"])
def test_bad_input_fails(path):
    result = run_script(path)
    assert result.returncode == 1
    assert result.stdout.startswith("Error:")
    assert len(result.stdout.splitlines()) == 1


@pytest.mark.parametrize("options", [
    {"pulse_count": 60},
    {"enable_at": -1e-9},
    {"stop": 80.2e-9},
], ids=["few_pulses", "no_enable_edge", "short_run"])
def test_unmeasurable_run_fails(tmp_path, capsys, options):
    path = write(tmp_path / "run.txt", bench(**options))
    assert figures_module.main([str(path)]) == 1
    output = capsys.readouterr().out
    assert output.startswith("Error:")
    assert len(output.splitlines()) == 1
