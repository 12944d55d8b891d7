import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "crossings" / "crossings_report.py"
CASES = Path(__file__).resolve().parent / "cases" / "crossings"
CONFIG = "tests/cases/crossings/crossings.toml"
CROSSINGS = ["ss_hot_low", "ff_hot_low", "ff_cold_high"]

specification = importlib.util.spec_from_file_location("crossings_report", SCRIPT)
report_module = importlib.util.module_from_spec(specification)
specification.loader.exec_module(report_module)


def report(folder, benches=("receiver", "cm_servo"), crossings=CROSSINGS):
    return report_module.build_report(folder, CONFIG, list(benches), list(crossings), 2, root=ROOT)


def run_copy(tmp_path, replaced=None, removed=None):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    for name, case in (replaced or {}).items():
        shutil.copy(CASES / "faulty" / case, folder / name)
    for name in removed or ():
        (folder / name).unlink()
    return folder


def section(text, heading):
    return text.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0]


# KNOWN ANSWER

def test_known_answer():
    text, counts = report(CASES / "run")
    assert text.startswith(f"Made by crossings/crossings_report.py from the run folder {CASES / 'run'}.\n")
    assert counts == {"met": 23, "no limit": 20, "missed": 3, "failed": 0, "not run": 0}
    assert "| ss_hot_low | missed 1 | met | met |" in text
    assert "| ff_hot_low | met | met |  |" in text
    assert "| ff_cold_high | missed 1 | met | missed 1 |" in text

    hot = section(text, "ss_hot_low")
    assert "| receiver | 0 | nominal | lock_time_ns | 30.699 | lock_time | at most 30 ns | missed |" in hot
    assert "| receiver | 0 | nominal | duty_pct | 52.032 | duty_cycle | 47 to 53 % | met |" in hot
    assert "| receiver | 1 | nominal | duty_pct | 49.657 |  |  | no limit |" in hot
    assert "| receiver | 0 | nominal | power_uw | 1092.4 |  |  | no limit |" in hot
    assert "| cm_servo |  | nominal | phase_margin_deg | 83.283 | cm_servo_stability | at least 60 deg | met |" in hot
    assert "lock_typical_slips" not in hot and "lock_20ua_slips" not in hot

    cold = section(text, "ff_cold_high")
    assert "| receiver | 1 | nominal | slips | 1 | lock_slips | at most 0 cycles | missed |" in cold
    assert ("| receiver | 0 | 10 samples | duty_pct | 46.8 to 49.1 (sigma 0.71) | duty_cycle | 47 to 53 % "
            "| missed |") in cold


def test_worst_duty():
    chosen, duties = report_module.worst_duty(CASES / "run", CROSSINGS, 2)
    assert chosen == ["ff_cold_high", "ss_hot_low"]
    assert duties["ff_hot_low"] == pytest.approx(49.5)


def test_script_writes_report(tmp_path):
    output = tmp_path / "crossings.md"
    result = subprocess.run([sys.executable, str(SCRIPT), "report", str(CASES / "run"), "--config", CONFIG,
                             "--benches", "receiver", "cm_servo", "--crossings", *CROSSINGS,
                             "--output", str(output)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout.strip() == f"{output}: 23 met, 20 no limit, 3 missed, 0 failed, 0 not run"
    assert output.read_text().startswith("Made by crossings/crossings_report.py")


def test_held_runs_belong_to_the_row_that_names_them():
    text, _ = report(CASES / "held", benches=("dump_follower",), crossings=["ff_hot_low"])
    hot = section(text, "ff_hot_low")
    assert "| dump_follower |  | nominal | phase_margin_deg | 86.9 | dump_follower_stability | at least 60 deg | met |" in hot
    assert ("| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | phase_margin_deg | 55.1 "
            "| dump_follower_acquisition | at least 60 deg | missed |") in hot
    assert ("| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | phase_margin_deg | 74.2 "
            "| dump_follower_acquisition | at least 60 deg | met |") in hot
    assert hot.count("dump_follower_stability") == 1
    assert "| dump_follower |  | nominal | phase_margin_deg | 86.9 | dump_follower_acquisition" not in hot


# MISSING BENCH

def test_bench_missing_from_configuration():
    text, counts = report(CASES / "run", benches=("receiver", "cm_servo", "disabled"))
    assert counts["not run"] == 3
    assert "| disabled |  |  |  |  |  |  | not run, the configuration has no bench disabled |" in section(text, "ff_hot_low")
    assert "| ff_hot_low | met | met | not run |  |" in text


def test_signoff_refuses_missing_bench():
    run = report_module.parse_log(CASES / "faulty" / "no_bench.log", "disabled", "ff_hot_low")
    assert run["not_run"] == "the configuration has no bench disabled"
    assert run["failures"] == []


def test_missing_log_fails(tmp_path):
    text, counts = report(run_copy(tmp_path, removed=["cm_servo.ff_hot_low.log"]))
    assert counts["failed"] == 1
    assert "| cm_servo |  | nominal |  |  |  |  | failed, no log, the run was not made |" in text


def test_missing_crossing_fails():
    text, counts = report(CASES / "run", crossings=CROSSINGS[:2])
    assert counts["failed"] == 2
    assert "- Failed: not run at ff_cold_high, which the configuration holds." in text
    assert "| receiver |  | samples |  |  |  |  | failed, no log, the run was not made |" in section(text, "ff_hot_low")


# FAULTY RUNS

@pytest.mark.parametrize("case, reason", [
    ("garbled.log", "unparsed figures: cm_servo ff_hot_low: tune_v=0.6067, phase_margin_deg=79.8S3"),
    ("stray.log", "unparsed line: warning: reltol too loose for the measure"),
    ("crashed.log", "unparsed figures: cm_servo ff_hot_low: ngspice: Error"),
    ("silent.log", "no figures were printed"),
    ("unfinished.log", "no exit status, the run did not finish"),
    ("empty.log", "the log is empty"),
])
def test_faulty_run_fails(tmp_path, case, reason):
    text, counts = report(run_copy(tmp_path, replaced={"cm_servo.ff_hot_low.log": case}))
    assert counts["failed"] >= 1
    assert "| ff_hot_low | met | failed |  |" in text
    assert f"failed, {reason}" in section(text, "ff_hot_low")


def test_crashed_row_fails(tmp_path):
    text, _ = report(run_copy(tmp_path, replaced={"cm_servo.ff_hot_low.log": "crashed.log"}))
    assert "failed, signoff: row cm_servo_stability, not measured" in text
    assert "failed, no figures were printed" in text


def test_missing_tune_start_fails(tmp_path):
    folder = run_copy(tmp_path)
    log = folder / "receiver.ff_hot_low.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if "tune_start=1.0:" not in line))
    text, _ = report(folder)
    assert "failed, no figures at tune start 1" in section(text, "ff_hot_low")


def test_short_sample_count_fails(tmp_path):
    folder = run_copy(tmp_path)
    log = folder / "receiver.ss_hot_low.samples.log"
    log.write_text(log.read_text().replace("10 values from", "8 values from"))
    text, _ = report(folder)
    assert "failed, row duty_cycle was judged on 8 of 10 samples" in section(text, "ss_hot_low")
