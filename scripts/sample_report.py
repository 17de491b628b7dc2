import argparse
import json
import re
import sys
from pathlib import Path


def characterisation_figures(log, corner):
    figures = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(rf"{corner}_(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in ("table_points", "points_added", "worst_centre_share", "transients", "seconds"):
        if name not in figures:
            sys.exit(f"{log}: no {corner}_{name} line")
    return figures


def worst_arc(report, corner):
    worst = None
    for item in report["checks"]["arcs"]["items"]:
        if f"/{corner}/" not in item["name"] or "table_ps" not in item:
            continue
        table = item["table_ps"]
        for ngspice in item["ngspice_ps"]:
            share = abs(table - ngspice) / max(0.05 * abs(ngspice), 2.0)
            if worst is None or share > worst[0]:
                worst = (share, item["name"], table, ngspice)
    if worst is None:
        sys.exit(f"the signoff report holds no delay or slew item at {corner}")
    return worst


def main():
    parser = argparse.ArgumentParser(description="write the short report of one corner of the sample library")
    parser.add_argument("--report", required=True, help="signoff's report.json")
    parser.add_argument("--log", required=True, help="output of windowfit characterise at the corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--run", required=True, help="the run that made the figures, as it is to be named")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args()

    report = json.loads(Path(arguments.report).read_text())
    corner = arguments.corner
    figures = characterisation_figures(Path(arguments.log), corner)
    medians = report["checks"]["reference"]["figures"]
    key = f"kit_median_error_{corner}_plain_pct"
    if key not in medians:
        sys.exit(f"{arguments.report}: no {key}")
    share, item, table, ngspice = worst_arc(report, corner)
    arcs = report["checks"]["arcs"]

    lines = [
        f"# Sample library at {corner}",
        "",
        f"Written by scripts/sample_report.py from the {arguments.run}; do not edit by hand.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| signoff arcs check | {arcs['status']}, {len(arcs['items'])} items over all corners |",
        f"| median error against the kit's tables (signoff reference) | {medians[key]['value']:.1f}% (at most 25%) |",
        f"| worst delay or slew against ngspice (signoff arcs) | {share:.2f} of 5% or 2 ps, {item}: {table:.2f} ps against {ngspice:.2f} ps |",
        f"| table points, of which added by refinement | {figures['table_points']:.0f}, {figures['points_added']:.0f} |",
        f"| worst interval centre or outer edge middle after refinement | {figures['worst_centre_share']:.3f} of 1.25% or 0.5 ps |",
        f"| solver transients, seconds | {figures['transients']:.0f}, {figures['seconds']:.0f} s |",
        "| points outside the device tables | 0 (a run with one stops the characterisation) |",
        "",
        f"The histogram of the error against the kit's tables is drawn by scripts/error_histogram.gp from signoff's models/reference.{corner}.csv into build/reports/{corner}.png; it is not committed.",
        "",
    ]
    Path(arguments.output).write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
