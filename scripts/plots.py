#!/usr/bin/env python3
"""Datasheet plots from the run folders of one signoff run of the main configuration.

Writes doc/plots/{transfer,column_spread,si_settling,comparator_delay}.png.
"""
import argparse
import csv
import pathlib
import re
import sys

import matplotlib

import model_bench

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}


def figures(log):
    """Every 'name = number' that a run printed, the last value of each."""
    if not log.is_file():
        sys.exit(f"plots: no run log {log}")
    found = {}
    for name, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)\s*$", log.read_text(errors="replace"),
                                  re.MULTILINE):
        found[name] = float(value)
    return found


def need(found, name, where):
    if name not in found:
        sys.exit(f"plots: {where} has no figure {name}")
    return found[name]


def transfer(report, out):
    """Model codes and INL at typical, with the transistor codes of the code bench."""
    ramp = report / "spec" / "model" / "typical" / "ramp.csv"
    if not ramp.is_file():
        sys.exit(f"plots: no model ramp at {ramp}")
    with open(ramp) as data:
        rows = [(float(row["current_na"]), int(row["code"]), int(row["flag"]), float(row["crossing_clocks"]))
                for row in csv.DictReader(data)]
    currents = [row[0] for row in rows]
    codes = [row[1] for row in rows]

    # INL of each code against the end-point line, as the model bench takes it
    levels = model_bench.transitions(rows)
    low, high, width = model_bench.end_point_line(levels)
    inl_codes = sorted(levels)
    inl = [(levels[k] - levels[low]) / width - (k - low) for k in inl_codes]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5), sharex=False,
                                         gridspec_kw={"height_ratios": [3, 2]})
    top.plot(currents, codes, color="tab:blue", lw=1, label="model, typical")
    for corner in CORNERS:
        log = report / "spec" / "codes" / corner / "run.log"
        found = figures(log)
        points = [(need(found, f"current_{k}_na", log), need(found, f"code_{k}", log)) for k in range(3)]
        top.plot([p[0] for p in points], [p[1] for p in points], "o", ms=5, mfc="none",
                 color=COLOURS[corner], label=f"transistors, {corner}")
    top.set_ylabel("code")
    top.set_xlabel("pixel current (nA)")
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.plot(inl_codes, inl, color="tab:blue", lw=1)
    bottom.axhline(1, color="grey", ls="--", lw=0.8)
    bottom.axhline(-1, color="grey", ls="--", lw=0.8)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code (end-point line)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "transfer.png", dpi=90)
    plt.close(figure)


def column_spread(report, out):
    """Codes of the 30 fixed-seed samples of the matching bench at 150 nA."""
    logs = sorted((report / "spec" / "colmatch").glob("typical_sample_*/run.log"))
    if len(logs) < 2:
        sys.exit("plots: the matching bench has no samples")
    codes = [need(figures(log), "code_lsb", log) for log in logs]
    mean = sum(codes) / len(codes)
    figure, axes = plt.subplots(figsize=(5, 3))
    axes.hist([code - mean for code in codes], bins=12, color="tab:blue", alpha=0.8)
    axes.set_xlabel("code less the mean of the samples (LSB)")
    axes.set_ylabel("samples")
    axes.set_title(f"{len(codes)} columns under mismatch, 150 nA, typical", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "column_spread.png", dpi=90)
    plt.close(figure)


def si_settling(report, out):
    """Settling error of the SI copy at the end of its 4 us sample, after a
    neighbour that sampled 3 nA high and one 3 nA low, at each corner run."""
    corners, high, low = [], [], []
    for corner in CORNERS:
        log = report / "spec" / "si_settle" / corner / "run.log"
        if not log.is_file():
            continue
        found = figures(log)
        corners.append(corner)
        high.append(need(found, "error_high", log))
        low.append(need(found, "error_low", log))
    if not corners:
        sys.exit("plots: the settling bench has no runs")
    figure, axes = plt.subplots(figsize=(4.5, 3))
    positions = range(len(corners))
    axes.bar([p - 0.2 for p in positions], high, width=0.4, label="after a neighbour 3 nA high",
             color="tab:blue")
    axes.bar([p + 0.2 for p in positions], low, width=0.4, label="after a neighbour 3 nA low",
             color="tab:orange")
    axes.axhline(0.1, color="grey", ls="--", lw=0.8)
    axes.set_xticks(list(positions), corners)
    axes.set_ylabel("error against a 40 us sample (%)")
    axes.set_ylim(0, 0.12)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(out / "si_settling.png", dpi=90)
    plt.close(figure)


def comparator_delay(report, out):
    """Comparator delay against the ideal code of the ramp, at each corner."""
    figure, axes = plt.subplots(figsize=(5, 3))
    for corner in CORNERS:
        params = report / "spec" / "model" / corner / "model.params"
        if not params.is_file():
            sys.exit(f"plots: no model parameters at {params}")
        points = [line.split()[1:] for line in params.read_text().splitlines() if line.startswith("point")]
        c_int = float(next(line.split()[1] for line in params.read_text().splitlines()
                           if line.startswith("c_int")))
        codes = [float(point[0]) * c_int / (100e-9 * 25e-9) for point in points]
        delays = [float(point[1]) * 1e9 for point in points]
        axes.plot(codes, delays, "o-", color=COLOURS[corner], label=corner, ms=4)
    axes.set_xlabel("ideal code at the peak of INT")
    axes.set_ylabel("delay (ns)")
    axes.axhline(25, color="grey", ls=":", lw=0.8)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "comparator_delay.png", dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report", type=pathlib.Path, help="run folder of signoff/dualslope.toml")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/plots"))
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    transfer(args.report, args.out)
    column_spread(args.report, args.out)
    si_settling(args.report, args.out)
    comparator_delay(args.report, args.out)


if __name__ == "__main__":
    main()
