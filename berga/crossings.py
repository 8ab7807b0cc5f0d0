"""Crossings record: every figure of each block bench at each crossing, with the row that judges it."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from berga import measure, sim

FIGURE = re.compile(r"^(\w+)=([-+0-9.eE]+|nan|inf)$")
ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")
JUDGED = re.compile(r"^(\S+) (\S+) \((.*)\) at (.*)$")
EXIT = re.compile(r"^exit (\d+)$")


def rows(config):
    """Row name to figure and corners, from a configuration and everything that it includes."""
    path = Path(config)
    if not path.is_absolute():
        path = sim.ROOT / path
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such configuration")
    data = tomllib.loads(path.read_text())
    found = rows(data["include"]) if "include" in data else {}
    for spec in data.get("spec", []):
        found[spec["name"]] = (spec["figure"], spec.get("corners"))
    return found


def read_log(text, bench):
    """Figures of each run (by signoff's label of its corner and settings), row verdicts, failures and exit status."""
    figures, verdicts, failures, status = {}, {}, [], None
    for line in text.splitlines():
        line = line.strip()
        found = EXIT.match(line)
        if found:
            status = int(found.group(1))
            continue
        found = ROW.match(line)
        if found:
            verdicts[found.group(1)] = (found.group(2), found.group(3))
            continue
        if line.startswith("SIGNOFF ERROR"):
            failures.append(line)
            continue
        if line.startswith(bench + " ") and ": " in line:
            where, rest = line[len(bench) + 1:].split(": ", 1)
            if where.endswith("mismatch"):
                continue
            pairs = [FIGURE.match(word) for word in rest.split(", ")]
            if all(pairs):
                figures[where] = {pair.group(1): float(pair.group(2)) for pair in pairs}
            else:
                failures.append(rest)
    if status is None:
        raise measure.MeasureError(f"the {bench} run has no exit status, so it did not finish")
    if not figures and not failures:
        failures.append(f"no figures and no message, exit {status}")
    return figures, verdicts, failures, status


def lines_of(crossing, bench, figures, verdicts, failures, known):
    """Table lines of one bench: a line a figure and run, a line a row left without a figure, a line a failure."""
    by_figure = {}
    for name, verdict in verdicts.items():
        figure, corners = known.get(name, (None, None))
        if figure is None or not figure.startswith(bench + "."):
            raise measure.MeasureError(f"row {name} of the {bench} run is not in the configuration's rows")
        # Name the corners of a row that CI holds at fewer corners than this run
        label = f"{name} (CI: {', '.join(corners)})" if corners else name
        by_figure.setdefault(figure.split(".", 1)[1], []).append((label, verdict))
    lines, used = [], set()
    for where, values in figures.items():
        for figure, value in values.items():
            for name, (status, detail) in by_figure.get(figure, [("", ("no row", ""))]):
                judged = JUDGED.match(detail)
                limit = judged.group(3) if judged else ""
                # A row of several runs reports its worst one, so the others only show its limit
                at = judged.group(4).split(";")[0] if judged else where
                if len(figures) > 1 and at != where:
                    status = f"row judged at {at}"
                lines.append([crossing, bench, where, figure, f"{value:.5g}", name, limit, status])
                used.add(figure)
    for figure, entries in by_figure.items():
        if figure not in used:
            lines += [[crossing, bench, "", figure, "", name, "", f"{status}: {detail}"] for name, (status, detail) in entries]
    lines += [[crossing, bench, "", "(run)", "", "", "", f"failed: {failure}"] for failure in failures]
    return lines


def collect(root, crossings, benches, known):
    """Every run's lines, and the runs that failed or did not finish."""
    table, broken = [], []
    for crossing in crossings:
        for bench in benches:
            log = Path(root) / crossing / f"{bench}.log"
            print(f"reading {log}", flush=True)
            if not log.is_file():
                table.append([crossing, bench, "", "(run)", "", "", "", "not run: no log"])
                broken.append(f"{crossing}/{bench}")
                continue
            try:
                figures, verdicts, failures, _ = read_log(log.read_text(), bench)
                table += lines_of(crossing, bench, figures, verdicts, failures, known)
            except measure.MeasureError as error:
                table.append([crossing, bench, "", "(run)", "", "", "", f"failed: {error}"])
                failures = [str(error)]
            if failures:
                broken.append(f"{crossing}/{bench}")
    return table, broken


def report(table, broken):
    header = ["Crossing", "Bench", "Run", "Figure", "Value", "Row", "Limit", "Status"]
    text = ["BERGA block benches at the crossings", "",
            "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(line) + " |" for line in table]
    missed = [line for line in table if line[7].startswith("missed")]
    text += ["", f"Rows missed: {len(missed)}. " + " ".join(f"{line[5]} at {line[2]} ({line[4]}, {line[6]})." for line in missed),
             f"Runs failed or not run: {len(broken)}. " + " ".join(f"{run}." for run in broken), ""]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", help="folder of the runs, a subfolder a crossing")
    parser.add_argument("--config", required=True)
    parser.add_argument("--crossings", nargs="+", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--write", required=True)
    arguments = parser.parse_args(argv)
    try:
        known = rows(arguments.config)
    except (measure.MeasureError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"Error: crossings: {arguments.config}: {error}")
        return 1
    table, broken = collect(arguments.root, arguments.crossings, arguments.benches, known)
    text = report(table, broken)
    Path(arguments.write).write_text(text)
    print(text)
    print(f"wrote {arguments.write}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
