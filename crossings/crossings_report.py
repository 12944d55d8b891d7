#!/usr/bin/env python3
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

SCRIPT = "crossings/crossings_report.py"
RECEIVER = "receiver"
DUTY_FIGURE = "duty_pct"
DUTY_CENTRE = 50.0  # percent
FAILING = ("missed", "failed", "not run")


class ReportError(Exception):
    pass


# CONFIGURATION

def read_config(path, root=Path(".")):
    config = {"own_corners": [], "corners": {}, "benches": [], "rows": []}

    def load(name, top):
        try:
            with open(Path(root) / name, "rb") as handle:
                data = tomllib.load(handle)
        except OSError as error:
            raise ReportError(f"cannot read {name} ({error.strerror})")
        except tomllib.TOMLDecodeError as error:
            raise ReportError(f"{name} is not valid TOML ({error})")

        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            load(include, False)
        for corner in data.get("corner", []):
            config["corners"][corner["name"]] = corner
        config["benches"] += [bench["name"] for bench in data.get("bench", [])]
        config["rows"] += data.get("spec", [])
        if top:
            config["own_corners"] = [corner["name"] for corner in data.get("corner", [])]

    load(path, True)
    return config


# ROWS AND LIMITS

def number(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


def same(first, second):
    return first is not None and second is not None and math.isclose(first, second, rel_tol=1e-9, abs_tol=1e-15)


def crossing_rows(config):
    """Stretch rows, and rows narrowed to fewer corners than the specification's, do not hold at a crossing."""
    specification = set(config["corners"]) - set(config["own_corners"])
    return [row for row in config["rows"]
            if not row.get("stretch") and (not row.get("corners") or specification <= set(row["corners"]))]


def holds(row, bench, params, pinned=()):
    """A run parameter that the row does not name, and that the command did not pin, belongs to another row."""
    if row.get("figure", "").split(".", 1)[0] != bench:
        return False
    if any(name not in row.get("at", {}) and name not in pinned for name in params):
        return False
    for name, wanted in row.get("at", {}).items():
        wanted = wanted if isinstance(wanted, list) else [wanted]
        if not any(same(number(params.get(name)), number(value)) for value in wanted):
            return False
    return True


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def judge(row, least, greatest):
    if "min" in row and least < row["min"]:
        return "missed"
    if "max" in row and greatest > row["max"]:
        return "missed"

    # A negative figure that meets a lone maximum is a measurement fault, not a pass.
    if "max" in row and "min" not in row and least < 0:
        return "missed"
    return "met"


# RUN LOGS

def log_path(folder, bench, crossing, samples=False):
    return Path(folder) / f"{bench}.{crossing}{'.samples' if samples else ''}.log"


def parse_command(text):
    words = text.split()
    if len(words) < 4 or words[:2] != ["signoff", "sim"]:
        return None
    command = {"bench": words[3], "corner": None, "samples": 0, "at": {}}
    for option, value in zip(words, words[1:]):
        if option == "--corner":
            command["corner"] = value
        elif option == "--samples":
            if not value.isdigit():
                return None
            command["samples"] = int(value)
        elif option == "--at":
            name, equals, values = value.partition("=")
            values = [number(item) for item in values.split(",")]
            if not equals or None in values:
                return None
            command["at"][name] = values
    return command


def parse_figures(body, mismatch):
    figures = {}
    for item in body.split(", "):
        name, equals, text = item.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name) or name in figures:
            return None
        spread = re.fullmatch(r"(\S+?)\.\.(\S+)\(sigma (\S+)\)", text) if mismatch else None
        values = [number(value) for value in (spread.groups()[:2] if spread else (text, text))]
        if None in values or values[0] > values[1] or (spread and number(spread[3]) is None):
            return None
        shown = f"{spread[1]} to {spread[2]} (sigma {spread[3]})" if spread else text
        figures[name] = {"least": values[0], "greatest": values[1], "text": shown}
    return figures


def parse_log(path, bench, crossing, samples=False):
    run = {"bench": bench, "crossing": crossing, "samples": samples, "log": Path(path).name, "command": None,
           "status": None, "elapsed": "", "lines": [], "sample_counts": {}, "failures": [], "not_run": None}
    try:
        lines = Path(path).read_text(encoding="utf-8", errors="replace").splitlines()
    except OSError:
        run["failures"].append("no log, the run was not made")
        return run

    figure_line = re.compile(re.escape(f"{bench} {crossing}")
                             + r"(?P<params>(?: [A-Za-z_]\w*=\S+)*)(?P<mismatch> mismatch)?: (?P<body>.*)")
    for line in lines:
        text = line.strip()
        if not text:
            continue

        # lines of the make recipe
        if text.startswith("command: "):
            run["command"] = parse_command(text.removeprefix("command: "))
            if run["command"] is None:
                run["failures"].append(f"unreadable command: {text}")
            continue
        if re.fullmatch(r"elapsed: \d+ s", text):
            run["elapsed"] = text.removeprefix("elapsed: ")
            continue
        if text.startswith("exit status: "):
            status = text.removeprefix("exit status: ")
            run["status"] = int(status) if status.isdigit() else None
            if run["status"] is None:
                run["failures"].append(f"unparsed line: {text}")
            continue

        # lines of signoff
        match = figure_line.fullmatch(text)
        if match:
            figures = parse_figures(match["body"], bool(match["mismatch"]))
            if figures is None:
                run["failures"].append(f"unparsed figures: {text}")
                continue
            params = dict(item.split("=", 1) for item in match["params"].split())
            run["lines"].append({"params": params, "mismatch": bool(match["mismatch"]), "figures": figures})
            continue
        if text.startswith("row "):
            row = re.fullmatch(r"row (\w+), (?:met|missed) on the \w+: (.*)", text)
            if row is None:
                run["failures"].append(f"signoff: {text}")
                continue
            counted = re.search(r"; (\d+) values from", row[2])
            run["sample_counts"][row[1]] = int(counted[1]) if counted else 1
            continue
        lacking = re.fullmatch(r"SIGNOFF ERROR: there is no bench (\S+); .*", text)
        if lacking and lacking[1] == bench:
            run["not_run"] = f"the configuration has no bench {bench}"
            continue
        if text.startswith(("Not a sign-off.", "note:")):
            continue
        run["failures"].append(f"unparsed line: {text}")

    if not any(line.strip() for line in lines):
        run["failures"].append("the log is empty")
    elif run["command"] is None:
        run["failures"].append("no command in the log")
    elif (run["command"]["bench"], run["command"]["corner"]) != (bench, crossing):
        run["failures"].append(f"the log holds {run['command']['bench']} at {run['command']['corner']}")
    if lines and run["status"] is None:
        run["failures"].append("no exit status, the run did not finish")
    elif run["status"] not in (None, 0, 1) and not (run["status"] == 2 and run["not_run"]):
        run["failures"].append(f"signoff exited with status {run['status']}")
    return run


def tune_start(params):
    return number(params.get("tune_start"))


def check_coverage(run, rows):
    """Every tune start asked for, and every row that holds, must have its figure."""
    if run["not_run"] or run["command"] is None:
        return
    samples = run["command"]["samples"]
    lines = [line for line in run["lines"] if line["mismatch"] == bool(samples)]
    if not lines:
        run["failures"].append("no mismatch figures were printed" if samples else "no figures were printed")
        return

    for start in run["command"]["at"].get("tune_start", []):
        if not any(same(tune_start(line["params"]), start) for line in lines):
            run["failures"].append(f"no figures at tune start {start:g}")

    for line in lines:
        for row in rows:
            if (samples and not row.get("samples")) or not holds(row, run["bench"], line["params"], run["command"]["at"]):
                continue
            name = row["figure"].split(".", 1)[1]
            if name not in line["figures"]:
                run["failures"].append(f"no figure {name} for row {row['name']}")
            elif samples and run["sample_counts"].get(row["name"]) != samples:
                run["failures"].append(f"row {row['name']} was judged on "
                                       f"{run['sample_counts'].get(row['name'], 0)} of {samples} samples")


# FIGURES AGAINST ROWS

def run_entries(run, rows):
    samples = run["command"]["samples"] if run["command"] else 0
    kind = "nominal" if not run["samples"] else f"{samples} samples" if samples else "samples"
    pinned = run["command"]["at"] if run["command"] else {}
    entries = []
    for line in run["lines"]:
        if line["mismatch"] != bool(samples):
            continue
        others = " ".join(f"{name}={value}" for name, value in line["params"].items()
                          if name != "tune_start" and name not in pinned)
        start = tune_start(line["params"])
        base = {"bench": run["bench"] + (f" ({others})" if others else ""),
                "start": "" if start is None else f"{start:g}", "run": kind}
        for name, figure in line["figures"].items():
            applying = [row for row in rows if row.get("figure") == f"{run['bench']}.{name}"
                        and (row.get("samples") or not samples) and holds(row, run["bench"], line["params"], pinned)]
            shown = dict(base, figure=name, value=figure["text"])
            if not applying:
                entries.append(dict(shown, row="", limit="", status="no limit"))
            for row in applying:
                entries.append(dict(shown, row=row["name"], limit=limit_text(row),
                                    status=judge(row, figure["least"], figure["greatest"])))

    blank = {"bench": run["bench"], "start": "", "run": kind, "figure": "", "value": "", "row": "", "limit": ""}
    entries += [dict(blank, status=f"failed, {failure}") for failure in run["failures"]]
    if run["not_run"] and not run["failures"]:
        entries.append(dict(blank, run="", status=f"not run, {run['not_run']}"))
    return entries


def verdict(entries):
    statuses = [entry["status"].split(",")[0] for entry in entries]
    if not statuses:
        return "failed"
    for status in ("not run", "failed"):
        if status in statuses:
            return status
    missed = statuses.count("missed")
    return f"missed {missed}" if missed else "met"


# DUTY CYCLE SELECTION

def nominal_duty(run):
    for line in run["lines"]:
        if not line["mismatch"] and same(tune_start(line["params"]), 0.0) and DUTY_FIGURE in line["figures"]:
            return line["figures"][DUTY_FIGURE]["least"]
    return None


def worst_duty(folder, crossings, count):
    duties = {}
    for crossing in crossings:
        duty = nominal_duty(parse_log(log_path(folder, RECEIVER, crossing), RECEIVER, crossing))
        if duty is not None:
            duties[crossing] = duty
    ranked = sorted(duties, key=lambda crossing: -abs(duties[crossing] - DUTY_CENTRE))
    return ranked[:count], duties


# REPORT

def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return text + ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in line) + " |" for line in lines]


def corner_cells(name, corner):
    passives = [corner.get(key, "typical") for key in ("res", "cap", "hbt")]
    shown = passives[0] if len(set(passives)) == 1 else ", ".join(
        f"{key} {value}" for key, value in zip(("res", "cap", "hbt"), passives))
    return [name, corner.get("process", ""), corner.get("vdd", ""), corner.get("temp", ""), shown if corner else ""]


def build_report(folder, config_path, benches, crossings, count, root=Path(".")):
    config = read_config(config_path, root)
    rows = crossing_rows(config)

    # runs
    runs = {}
    for crossing in crossings:
        for bench in benches:
            run = parse_log(log_path(folder, bench, crossing), bench, crossing)
            if bench not in config["benches"]:
                run.update(not_run=f"the configuration has no bench {bench}", failures=[], lines=[])
            check_coverage(run, rows)
            runs[bench, crossing] = run

    chosen, duties = worst_duty(folder, crossings, count) if RECEIVER in benches else ([], {})
    sample_runs = {}
    for crossing in chosen:
        run = parse_log(log_path(folder, RECEIVER, crossing, samples=True), RECEIVER, crossing, samples=True)
        if run["command"] and not run["command"]["samples"]:
            run["failures"].append("the samples run asked for no samples")
        check_coverage(run, rows)
        sample_runs[crossing] = run

    entries = {key: run_entries(run, rows) for key, run in runs.items()}
    sample_entries = {crossing: run_entries(run, rows) for crossing, run in sample_runs.items()}

    # the crossing set as a whole
    general = []
    wanted = min(count, len(crossings))
    if RECEIVER not in benches:
        general.append("the duty samples were not run, because the receiver is not among the benches")
    elif len(chosen) < wanted:
        lacking = ", ".join(crossing for crossing in crossings if crossing not in duties)
        general.append(f"the duty samples ran at {len(chosen)} crossings, not {wanted}, "
                       f"because there is no nominal duty at {lacking}")
    unknown = [crossing for crossing in crossings if crossing not in config["corners"]]
    if unknown:
        general.append(f"the configuration has no corner {', '.join(unknown)}")
    left_out = [crossing for crossing in config["own_corners"] if crossing not in crossings]
    if left_out:
        general.append(f"not run at {', '.join(left_out)}, which the configuration holds")

    text = [f"Made by {SCRIPT} from the run folder {folder}.", "",
            "# Receiver at the crossings of the ranges", "",
            f"Each bench was run with `signoff sim` of {config_path} at the crossings of the specification's "
            "supply and temperature ranges below, and the receiver's duty cycle was run with mismatch samples "
            f"at the {count} crossings whose nominal duty (tune start 0) lies furthest from {DUTY_CENTRE:g} %. "
            "`make crossings` makes every run and this file, and keeps each run's log and signoff folder in the "
            "run folder.", "",
            "Every figure is judged against the rows of the configuration that hold at a crossing. Stretch rows "
            "and rows narrowed to fewer corners than the specification's are left out, and a row with samples is "
            "judged on the nominal run too. A run that crashed or printed nothing, a line that could not be read and a missing figure "
            "are failures.", ""]

    text += ["## Corners", ""]
    text += table(("crossing", "process", "vdd (V)", "temp (C)", "passives"),
                  [corner_cells(crossing, config["corners"].get(crossing, {})) for crossing in crossings])
    text.append("")

    text += ["## Summary", ""]
    text += table(["crossing"] + list(benches) + ["duty samples"],
                  [[crossing] + [verdict(entries[bench, crossing]) for bench in benches]
                   + [verdict(sample_entries[crossing]) if crossing in sample_entries else ""]
                   for crossing in crossings])
    text.append("")
    if general:
        text += [f"- Failed: {failure}." for failure in general] + [""]

    text += ["## Duty cycle selection", ""]
    if duties:
        text += table(("crossing", "nominal duty (%)", "from 50 % (pp)", "samples"),
                      [[crossing, f"{duties[crossing]:g}", f"{abs(duties[crossing] - DUTY_CENTRE):.3g}",
                        "run" if crossing in chosen else ""] for crossing in crossings if crossing in duties])
    else:
        text.append("No receiver run gave a nominal duty, so no samples were run.")
    lacking = [crossing for crossing in crossings if crossing not in duties]
    if duties and lacking and RECEIVER in benches:
        text += ["", f"There is no nominal duty at {', '.join(lacking)}, because the receiver run there failed."]
    text.append("")

    for crossing in crossings:
        text += [f"## {crossing}", ""]
        shown = [entry for bench in benches for entry in entries[bench, crossing]]
        shown += sample_entries.get(crossing, [])
        text += table(("bench", "tune start", "run", "figure", "value", "row", "limit", "status"),
                      [[entry[key] for key in ("bench", "start", "run", "figure", "value", "row", "limit", "status")]
                       for entry in shown])
        text.append("")

    text += ["## Runs", ""]
    every_run = list(runs.values()) + list(sample_runs.values())
    text += table(("log", "exit status", "time"),
                  [[run["log"], "" if run["status"] is None else run["status"], run["elapsed"]] for run in every_run])
    text.append("")

    statuses = [entry["status"].split(",")[0] for group in (*entries.values(), *sample_entries.values())
                for entry in group]
    counts = {status: statuses.count(status) for status in ("met", "no limit", *FAILING)}
    counts["failed"] += len(general)
    return "\n".join(text) + "\n", counts


# COMMAND LINE

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="crossings_report.py")
    commands = parser.add_subparsers(dest="command", required=True)
    worst = commands.add_parser("worst-duty", help="print the crossings whose nominal duty lies furthest from 50 %%")
    worst.add_argument("folder")
    worst.add_argument("--crossings", nargs="+", required=True)
    worst.add_argument("--count", type=int, default=2)
    report = commands.add_parser("report", help="write the crossings report")
    report.add_argument("folder")
    report.add_argument("--config", required=True)
    report.add_argument("--benches", nargs="+", required=True)
    report.add_argument("--crossings", nargs="+", required=True)
    report.add_argument("--count", type=int, default=2)
    report.add_argument("--output", required=True)
    options = parser.parse_args(arguments)

    if options.command == "worst-duty":
        chosen, _ = worst_duty(options.folder, options.crossings, options.count)
        print("\n".join(chosen))
        return 0

    try:
        text, counts = build_report(options.folder, options.config, options.benches, options.crossings, options.count)
    except ReportError as error:
        print(f"Error: {error}")
        return 1
    Path(options.output).write_text(text, encoding="utf-8")
    print(f"{options.output}: " + ", ".join(f"{count} {status}" for status, count in counts.items()))
    return 1 if any(counts[status] for status in FAILING) else 0


if __name__ == "__main__":
    sys.exit(main())
