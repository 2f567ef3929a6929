#!/usr/bin/env python3
"""Runs each block's shortest testbench at the corner crossings and writes doc/crossings.md."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.waveform import MeasureError, printed_values  # noqa: E402

SETTINGS = "crossings/blocks.toml"
RESULTS = "crossings/results"
DOC = "doc/crossings.md"
OUT = "build/crossings"

ROW_LINE = re.compile(r"^row (?P<name>\S+), (?P<status>[^:]+): (?P<value>\S+)(?: (?P<unit>[^(\s]+))? "
                      r"\((?P<limit>[^)]*)\) at (?P<where>[^;]+?)(?:; (?P<spread>.*))?$")


class CrossingError(Exception):
    pass


def load_toml(path):
    try:
        with open(os.path.join(ROOT, path), "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from None


def corners_of(path, seen=None):
    """Every corner of a configuration and the files it includes, by name."""
    seen = seen or set()
    if path in seen:
        raise CrossingError(f"{path} includes itself")
    seen.add(path)
    data = load_toml(path)
    corners = {}
    included = data.get("include", [])
    for child in [included] if isinstance(included, str) else included:
        corners.update(corners_of(child, seen))
    for corner in data.get("corner", []):
        corners[corner["name"]] = corner
    return corners


def command_for(config, block, crossing, corner):
    command = ["signoff", "sim", config, block["bench"], "--corner", crossing]
    if block.get("pin_temperature"):
        command += ["--at", f"temp={corner['temp']}"]
    command += ["--samples", str(block["samples"]), "-j", "2", "--out", f"{OUT}/{block['name']}/{crossing}"]
    return command


def parse_rows(output):
    """Rows that signoff judged, from the lines it prints; a row line it cannot read is an error."""
    rows = []
    for line in output.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW_LINE.match(line)
        if not match:
            raise CrossingError(f"unread row line: {line}")
        rows.append({key: (value or "") for key, value in match.groupdict().items()})
    return rows


def run_failure(code, rows):
    """Why a run gave no result, or None; signoff sim exits with 1 when it has judged a row missed."""
    if code is None:
        return "signoff could not start"
    missed = any(row["status"].startswith("missed") for row in rows)
    if code == 0 or (code == 1 and missed):
        return None
    return f"signoff exited with {code}"


def where_of(folder, crossing):
    """The run's place as signoff writes it, from its folder name (ss_vcm_0.45 is vcm=0.45)."""
    rest = folder[len(crossing):].lstrip("_")
    if not rest:
        return "nominal"
    fields = rest.split("_")
    parts = []
    for index in range(0, len(fields) - 1, 2):
        key, value = fields[index], fields[index + 1]
        parts.append(f"sample {value}" if key == "sample" else f"{key}={value}")
    if len(fields) % 2:
        raise CrossingError(f"unexpected run folder {folder}")
    return " ".join(parts)


def sort_key(where):
    numbers = re.findall(r"-?\d+(?:\.\d+)?", where)
    return (re.sub(r"-?\d+(?:\.\d+)?", "", where), [float(number) for number in numbers])


def run_figures(folder, crossing, names):
    """Chosen figures of every run of the bench, from the logs of its deck and post script."""
    runs = []
    if not os.path.isdir(folder):
        return runs
    for entry in sorted(os.listdir(folder)):
        if entry != crossing and not entry.startswith(crossing + "_"):
            continue
        text = ""
        for log in ("run.log", "post.log"):
            path = os.path.join(folder, entry, log)
            if os.path.isfile(path):
                with open(path, errors="replace") as handle:
                    text += handle.read() + "\n"
        figures = {}
        for name in names:
            try:
                figures[name] = printed_values(text, [name])[0]
            except MeasureError:
                figures[name] = None
        runs.append({"where": where_of(entry, crossing), "figures": figures})
    runs.sort(key=lambda run: sort_key(run["where"]))
    return runs


def run_block(config, block, crossings, corners):
    entries = []
    for crossing in crossings:
        command = command_for(config, block, crossing, corners[crossing])
        print(" ".join(command), flush=True)
        start = time.monotonic()
        try:
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
            output, code = result.stdout + result.stderr, result.returncode
        except OSError as error:
            output, code = f"signoff could not start: {error}", None
        seconds = time.monotonic() - start
        entry = {"crossing": crossing, "command": " ".join(command), "exit": code, "seconds": round(seconds)}
        try:
            entry["rows"] = parse_rows(output)
        except CrossingError as error:
            entry["rows"] = []
            entry["error"] = str(error)
        folder = os.path.join(ROOT, OUT, block["name"], crossing, "spec", block["bench"])
        entry["runs"] = run_figures(folder, crossing, block.get("figures", []))
        failure = entry.get("error") or run_failure(code, entry["rows"])
        if failure:
            entry["error"] = failure
        if "error" in entry or not entry["runs"]:
            entry["output_tail"] = output.splitlines()[-15:]
            entry.setdefault("error", "no run of the bench was found")
        entries.append(entry)
        status = entry.get("error") or ", ".join(f"{row['name']} {row['status']}" for row in entry["rows"])
        print(f"  {crossing}: {status or 'no row'} ({duration(seconds)})", flush=True)
    return {
        "generated_by": "scripts/crossings.py (make crossings)",
        "block": block["name"],
        "bench": block["bench"],
        "figures": block.get("figures", []),
        "crossings": entries,
    }


def duration(seconds):
    return f"{seconds:.0f} s" if seconds < 90 else f"{seconds / 60:.1f} min"


def number(value):
    if value is None:
        return "missing"
    return f"{value:.5g}"


def corner_text(corner):
    passives = f"res {corner['res']}, cap {corner['cap']}" if corner.get("res") else "typical"
    return f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | {passives} |"


def summary(settings, records):
    """Sentences on what missed or failed, from the records."""
    missing = [block["name"] for block in settings["block"] if block["name"] not in records]
    misses, failures = [], []
    for block in settings["block"]:
        for entry in records.get(block["name"], {}).get("crossings", []):
            if "error" in entry:
                failures.append(f"{block['name']} at {entry['crossing']} ({entry['error']})")
            for row in entry["rows"]:
                if row["status"].startswith("missed"):
                    value = f"{row['value']} {row['unit']}".strip()
                    misses.append(f"{row['name']} at {entry['crossing']} ({value}, {row['limit']})")
    lines = []
    if not misses and not failures:
        lines.append("Every row that was run holds at every crossing.")
    if misses:
        lines.append("These rows miss their limits: " + "; ".join(misses) + ".")
    if failures:
        lines.append("These runs gave no result: " + "; ".join(failures) + ".")
    if missing:
        lines.append("Not run yet: " + ", ".join(missing) + ".")
    return lines


def render(settings, corners, records):
    lines = [
        "# Corner crossings",
        "",
        "This page is generated by `make crossings` (scripts/crossings.py) from the records in",
        "crossings/results/. Do not edit it by hand.",
        "",
        "The three sign-off corners pair slow transistors with a low supply, cold and high passives, and fast",
        "transistors with a high supply, heat and low passives. The specification's ranges also allow the",
        "crossings below, so one short testbench of every block is run once at each of them, outside CI. The",
        "corners live in crossings/sar_adc_crossings.toml, which includes signoff/sar_adc.toml, so every row",
        "is judged by signoff against its own limit exactly as at the sign-off corners. Where a row holds a",
        "testbench over mismatch, that testbench runs two fixed-seed samples here, because signoff sim takes",
        "no single sample, and every other row is judged on the nominal run. The array is simulated from",
        "its extracted netlist and every other block from its schematic with estimated wire loads. signoff",
        "labels every row of this configuration \"on the schematic\", including those on the array.",
        "",
        "| crossing | transistors | supply | temperature | passives |",
        "|---|---|---|---|---|",
    ]
    lines += [corner_text(corners[name]) for name in settings["crossings"]]
    lines += [
        "",
        "A single block is rerun with `make crossings BLOCKS=sar_comparator` (or `BLOCKS=comparator`), which",
        "renews its record and this page and leaves the other records alone.",
        "",
        "## Summary",
        "",
    ]
    lines += summary(settings, records)

    for block in settings["block"]:
        record = records.get(block["name"])
        lines += ["", f"## {block['name']}: {block['bench']}", ""]
        if block.get("note"):
            lines += [block["note"], ""]
        if record is None:
            lines.append("Not run yet.")
            continue
        lines += ["| crossing | command | run time | result |", "|---|---|---|---|"]
        for entry in record["crossings"]:
            outcome = entry.get("error", "ran")
            lines.append(f"| {entry['crossing']} | `{entry['command']}` | {duration(entry['seconds'])} | {outcome} |")

        rows = [(entry["crossing"], row) for entry in record["crossings"] for row in entry["rows"]]
        lines.append("")
        if rows:
            lines += ["| crossing | row | limit | worst | where | spread | status |",
                      "|---|---|---|---|---|---|---|"]
            for crossing, row in rows:
                value = f"{row['value']} {row['unit']}".strip()
                lines.append(f"| {crossing} | {row['name']} | {row['limit']} | {value} | {row['where']} | "
                             f"{row['spread'] or 'one run'} | {row['status']} |")
        else:
            lines.append("No row of signoff/sar_adc.toml holds a figure of this testbench, so its figures are "
                         "given without a limit.")

        names = record.get("figures", [])
        if names:
            lines += ["", "| crossing | run | " + " | ".join(names) + " |",
                      "|---|---|" + "---|" * len(names)]
            for entry in record["crossings"]:
                for run in entry["runs"]:
                    values = " | ".join(number(run["figures"].get(name)) for name in names)
                    lines.append(f"| {entry['crossing']} | {run['where']} | {values} |")
        failed = [entry for entry in record["crossings"] if "output_tail" in entry]
        for entry in failed:
            lines += ["", f"Last lines from {entry['crossing']}:", "", "```"] + entry["output_tail"] + ["```"]
    return "\n".join(lines) + "\n"


def select(settings, names):
    blocks = settings["block"]
    if not names:
        return blocks
    chosen = []
    for name in names:
        match = [block for block in blocks if name in (block["name"], block["name"].removeprefix("sar_"))]
        if not match:
            known = ", ".join(block["name"] for block in blocks)
            raise CrossingError(f"unknown block {name!r} (known: {known})")
        chosen += match
    return chosen


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", nargs="*", help="blocks to run (default every block)")
    parser.add_argument("--render-only", action="store_true", help="rewrite the page from the records alone")
    arguments = parser.parse_args()

    try:
        settings = load_toml(SETTINGS)
        corners = corners_of(settings["config"])
        missing = [name for name in settings["crossings"] if name not in corners]
        if missing:
            raise CrossingError(f"{settings['config']} has no corner {', '.join(missing)}")
        chosen = [] if arguments.render_only else select(settings, arguments.blocks)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    os.makedirs(os.path.join(ROOT, RESULTS), exist_ok=True)
    failures = 0
    for block in chosen:
        record = run_block(settings["config"], block, settings["crossings"], corners)
        failures += sum("error" in entry for entry in record["crossings"])
        with open(os.path.join(ROOT, RESULTS, f"{block['name']}.json"), "w") as handle:
            json.dump(record, handle, indent=2)
            handle.write("\n")

    records = {}
    for block in settings["block"]:
        path = os.path.join(ROOT, RESULTS, f"{block['name']}.json")
        if os.path.isfile(path):
            with open(path) as handle:
                records[block["name"]] = json.load(handle)
    with open(os.path.join(ROOT, DOC), "w") as handle:
        handle.write(render(settings, corners, records))
    if failures:
        print(f"crossings: {failures} run(s) could not be judged; see {DOC}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
