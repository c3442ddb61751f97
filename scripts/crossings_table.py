"""Crossed-corner results table."""

import argparse
import csv
import os
import re
import shlex
import sys

ROW_LINE = re.compile(r"^row (?P<row>\S+), (?P<status>[^:]+): (?P<rest>.*)$")
JUDGED = re.compile(r"^(?P<figure>.+?) \((?P<limit>(?:at most|at least)[^)]*)\) at (?P<where>.+)$")
HEADER = ("command", "tree", "column_amp wire loads", "times", "exit")


class CrossingError(Exception):
    pass


def read_log(path):
    """Return the header entries, row lines and other output of one crossing log."""
    if not os.path.isfile(path):
        raise CrossingError(f"{path}: no such log")
    header, rows, output = {}, [], []
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            key, _, value = line.partition(": ")
            if key in HEADER:
                header[key] = value.strip()
                continue
            match = ROW_LINE.match(line)
            if match:
                rows.append(judged_row(match))
            elif line.strip():
                output.append(line)
    missing = [key for key in HEADER if key not in header]
    if missing:
        raise CrossingError(f"{path}: no {', '.join(missing)} line, so the run did not finish its log")
    if not re.fullmatch(r"-?\d+", header["exit"]):
        raise CrossingError(f"{path}: exit status '{header['exit']}' is not a number")
    return header, rows, output


def judged_row(match):
    """A printed row: figure, limit and place, or else the reason it has no figure."""
    entry = {"row": match["row"], "status": match["status"], "figure": "", "limit": "", "where": ""}
    judged = JUDGED.match(match["rest"])
    if judged:
        entry.update(judged.groupdict())
    else:
        reason = re.sub(r"; see \S+$", "", match["rest"])
        reason = re.sub(r"^\d+ of \d+ runs gave no value: at [^,]+, ", "", reason)
        reason = re.sub(r",? and \d+ more$", "", reason)
        entry["status"] = f"{match['status']}: {reason}"
    return entry


def out_folder(command):
    """The --out folder that a signoff sim command line names."""
    words = shlex.split(command)
    if "--out" not in words or words.index("--out") + 1 >= len(words):
        raise CrossingError(f"command '{command}' names no --out folder")
    return words[words.index("--out") + 1]


def read_values(folder):
    """Every figure of a run by row, in the order printed, from its spec/values.csv."""
    path = os.path.join(folder, "spec", "values.csv")
    values = {}
    if not os.path.isfile(path):
        return values
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            values.setdefault(entry["row"], []).append(entry)
    return values


def failure_reason(header, output):
    """The last lines that name an error or a time-out, else the exit status."""
    marked = [line.strip() for line in output if re.search(r"error|time.?out|timed out|fail|abort", line, re.I)]
    if marked:
        return "; ".join(marked[-2:])
    return f"exit status {header['exit']} and no row printed"


def crossing_name(log):
    name = os.path.basename(log)
    return name[:-len(".log")] if name.endswith(".log") else name


def collect(logs, root="."):
    """Return (results, runs): one result per row printed or per failed run, one entry per log."""
    results, runs = [], []
    for log in logs:
        header, rows, output = read_log(log)
        name = crossing_name(log)
        bench, _, crossing = name.partition(".")
        values = read_values(os.path.join(root, out_folder(header["command"])))
        runs.append({"run": name, **header})
        judged = [row for row in rows if row["limit"]]
        if not rows or (header["exit"] != "0" and len(judged) == len(rows)):
            results.append({"bench": bench, "crossing": crossing, "row": "", "figures": "",
                            "limit": "", "result": "run failed: " + failure_reason(header, output),
                            "run": name})
        for row in rows:
            figures = values.get(row["row"], [])
            if len(figures) > 1:
                text = ", ".join(f"{entry['value']} ({entry['where'].partition(' ')[2] or entry['where']})"
                                 for entry in figures)
                text += " " + figures[0]["unit"]
            else:
                text = row["figure"]
            results.append({"bench": bench, "crossing": crossing, "row": row["row"], "figures": text,
                            "limit": row["limit"], "result": row["status"], "run": name})

    # Give a row that printed no figure the limit that it printed in another run
    limits = {entry["row"]: entry["limit"] for entry in results if entry["limit"]}
    for entry in results:
        if entry["row"] and not entry["limit"]:
            entry["limit"] = limits.get(entry["row"], "")
    return results, runs


def simple_table(columns, entries):
    """An RST simple table; the first column must never be empty."""
    rows = [[label for label, _ in columns]] + [[str(entry[key]) for _, key in columns] for entry in entries]
    widths = [max(len(row[k]) for row in rows) for k in range(len(columns))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(rows[0]), rule] + [line(row) for row in rows[1:]] + [rule]) + "\n"


RESULT_COLUMNS = [("Bench", "bench"), ("Crossing", "crossing"), ("Row", "row"), ("Figures", "figures"),
                  ("Limit", "limit"), ("Result", "result"), ("Run", "run")]
RUN_COLUMNS = [("Run", "run"), ("Command", "command"), ("Tree", "tree"),
               ("column_amp wire loads", "column_amp wire loads"), ("Exit", "exit"), ("Times", "times")]


def main(argv=None):
    parser = argparse.ArgumentParser(description="table of the crossed-corner runs")
    parser.add_argument("logs", nargs="+", help="one log of make crossings for each run")
    parser.add_argument("--root", default=".", help="folder that the --out paths are relative to")
    arguments = parser.parse_args(argv)

    # Read every log before printing, so a bad one stops the table
    try:
        results, runs = collect(arguments.logs, arguments.root)
    except CrossingError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1

    print(simple_table(RESULT_COLUMNS, results))
    print(simple_table(RUN_COLUMNS, runs))
    failed = sum(1 for entry in results if entry["result"].startswith("run failed"))
    unmet = sum(1 for entry in results if entry["row"] and not entry["result"].startswith("met"))
    print(f"crossings_table: {len(runs)} runs, {len(results)} results, {unmet} rows not met or not measured, "
          f"{failed} runs without a row", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
