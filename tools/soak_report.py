#!/usr/bin/env python3
import argparse
import csv
import pathlib
import statistics
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

COLUMNS = ["run", "temp_start_c", "temp_done_c", "code", "f_mhz", "error_pct", "done_us", "result"]


def read_runs(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            sys.exit(f"soak_report: {path} has columns {reader.fieldnames}, expected {COLUMNS}")
        runs = list(reader)
    if not runs:
        sys.exit(f"soak_report: {path} holds no run")
    return runs


# Codes of the runs that started in a band of temperature
def code_range(runs, band):
    codes = [int(run["code"]) for run in runs if band(float(run["temp_start_c"]))]
    if not codes:
        sys.exit("soak_report: no run started at an end of the temperature range")
    return f"{min(codes)} to {max(codes)}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", action="append", required=True, help="CORNER=FILE.csv")
    parser.add_argument("--expected", type=int, required=True, help="runs in each file")
    parser.add_argument("--command", required=True)
    parser.add_argument("--summary", required=True)
    parser.add_argument("--histogram", required=True)
    args = parser.parse_args()

    tables = {}
    for item in args.runs:
        corner, _, path = item.partition("=")
        runs = read_runs(path)
        if len(runs) != args.expected:
            sys.exit(f"soak_report: {path} holds {len(runs)} runs, expected {args.expected}")
        tables[corner] = runs

    # SUMMARY
    records = ", ".join(pathlib.Path(item.partition("=")[2]).name for item in args.runs)
    lines = [
        f"Written by tools/soak_report.py from the runs of `{args.command}` on the model. The records",
        f"{records} are written by bench/soak.sv in the same command.",
        "",
        "| table | runs | failed | error mean (%) | error max (%) | done max (us) | codes | codes below -30 C "
        "| codes above 75 C | temperature (C) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, runs in tables.items():
        errors = [float(run["error_pct"]) for run in runs]
        done = [float(run["done_us"]) for run in runs]
        codes = [int(run["code"]) for run in runs]
        temps = [float(run["temp_start_c"]) for run in runs]
        failed = sum(run["result"] != "pass" for run in runs)
        cold = code_range(runs, lambda temp: temp < -30)
        hot = code_range(runs, lambda temp: temp > 75)
        lines.append(
            f"| {corner} | {len(runs)} | {failed} | {statistics.mean(errors):.2f} | {max(errors):.2f} "
            f"| {max(done):.3f} | {min(codes)} to {max(codes)} | {cold} | {hot} | {min(temps):.0f} to {max(temps):.0f} |")
    failures = [(corner, run) for corner, runs in tables.items() for run in runs if run["result"] != "pass"]
    lines.append("")
    if failures:
        lines.append("Failed runs:")
        lines.append("")
        for corner, run in failures:
            lines.append(f"- {corner} run {run['run']}: {run['temp_start_c']} C, code {run['code']}, "
                         f"{run['f_mhz']} MHz, error {run['error_pct']}%, done {run['done_us']} us")
    else:
        lines.append("No run failed: every calibrated error is at most 8% and every done at most 2.5 us.")
    pathlib.Path(args.summary).write_text("\n".join(lines) + "\n")

    # HISTOGRAM
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    bins = [step * 0.25 for step in range(0, 41)]
    for corner, runs in tables.items():
        axis.hist([float(run["error_pct"]) for run in runs], bins=bins, histtype="step", label=corner)
    axis.axvline(8.0, color="red", linestyle="--", linewidth=1, label="limit")
    axis.axvline(5.0, color="gray", linestyle=":", linewidth=1, label="stretch")
    axis.set_xlabel("distance from 500 MHz after calibration (%)")
    axis.set_ylabel("runs")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.histogram)
    print("\n".join(lines))


if __name__ == "__main__":
    main()
