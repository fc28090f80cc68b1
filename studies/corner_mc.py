#!/usr/bin/env python3
"""The trip bench under mismatch at tt and the four extreme corners, 40 fixed-seed samples each."""

import math
import statistics
import subprocess
import sys

import spice

CONFIG = "signoff/otp64.toml"
RUNS = spice.ROOT / "build" / "signoff" / "otp64.sim.trip" / "spec" / "trip"
TABLE = spice.ROOT / "build" / "studies" / "corner_mc.rst"

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SAMPLES = 40

# kOhm; every sample must keep MARGIN inside its window, and the mean three sigma
WINDOW = {"normal": (1.0, 30.0), "verify": (30.0, 61.0)}
MARGIN = 0.10
SIGMAS = 3.0

# trip.py prints each trip twice, the lower and then the upper edge of the band in which a read can go
# either way. The low end of a window binds on the lower edge and the high end on the upper edge.
BANDS = ("normal_kohm", "verify_kohm")
FIGURES = (*BANDS, "read_errors")


def summary(bands, window, count=SAMPLES, margin=MARGIN):
    """Least lower edge, greatest upper edge, mean and sigma of the band middles, samples outside the window and
    the margin, and sigmas from the mean to each end of the window."""
    if len(bands) != count:
        sys.exit(f"corner_mc: {len(bands)} values where {count} samples were run")
    if count < 2:
        sys.exit("corner_mc: a sigma needs at least two samples")
    if not all(isinstance(band, tuple) and len(band) == 2 and all(isinstance(edge, float) for edge in band)
               and math.isfinite(band[1]) and 0 < band[0] <= band[1] for band in bands):
        sys.exit(f"corner_mc: bands that are not two finite trips, lower first: {bands}")
    low, high = window
    inner = (low * (1 + margin), high * (1 - margin))
    middles = [math.sqrt(lower * upper) for lower, upper in bands]
    mean = statistics.fmean(middles)
    sigma = statistics.stdev(middles)
    return {
        "least": min(lower for lower, _ in bands),
        "greatest": max(upper for _, upper in bands),
        "mean": mean,
        "sigma": sigma,
        "outside_window": sum(lower < low or upper > high for lower, upper in bands),
        "outside_margin": sum(lower < inner[0] or upper > inner[1] for lower, upper in bands),
        "sigmas_low": (mean - low) / sigma if sigma > 0 else math.inf,
        "sigmas_high": (high - mean) / sigma if sigma > 0 else math.inf,
    }


def holds(row, sigmas=SIGMAS):
    return row["outside_margin"] == 0 and min(row["sigmas_low"], row["sigmas_high"]) >= sigmas


def figures(text, where):
    """The bench's printed figures, each trip as (lower, upper) and read_errors as one number."""
    try:
        found = spice.bench_figures(text, FIGURES, BANDS)
    except spice.FigureError as error:
        sys.exit(f"corner_mc: {where} {error}")
    return {name: value if name in BANDS else value[0] for name, value in found.items()}


def samples(folder, corner, count=SAMPLES):
    """The figures of samples 1 to count of one corner, from each run's command.log."""
    runs = []
    for seed in range(1, count + 1):
        log = folder / f"{corner}_sample_{seed}" / "command.log"
        if not log.is_file():
            sys.exit(f"corner_mc: {log} does not exist, so sample {seed} gave no value")
        runs.append(figures(log.read_text(), f"{corner} sample {seed}"))
    return runs


def run(corner, count=SAMPLES, root=spice.ROOT):
    """The trip bench's samples at one corner, run by signoff in the project at root."""
    command = ["signoff", "sim", CONFIG, "trip", "--corner", corner, "--samples", str(count)]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if "runs failed" in result.stdout or "gave no value" in result.stdout:
        sys.exit(f"corner_mc: {' '.join(command)} in {root} had failed runs:\n{result.stdout}")
    return samples(root / RUNS.relative_to(spice.ROOT), corner, count)


def table(rows):
    lines = ["Each sample gives the band in which a read can go either way. The least trip is the lowest lower edge "
             "and the greatest the highest upper edge over the samples, and a sample lies outside the margin when "
             "either edge does. The mean and sigma are taken over the geometric middle of each sample's band.", "",
             ".. list-table:: Trip under mismatch (40 samples at each corner)",
             "   :header-rows: 1", "",
             "   * - Corner", "     - Mode", "     - Least (kOhm)", "     - Greatest (kOhm)", "     - Mean (kOhm)",
             "     - Sigma (kOhm)", "     - Outside margin", "     - Sigmas to edges", "     - Read errors"]
    for (corner, mode), (row, errors) in rows.items():
        cells = [corner, mode, f"{row['least']:.2f}", f"{row['greatest']:.2f}", f"{row['mean']:.2f}",
                 f"{row['sigma']:.2f}", str(row["outside_margin"]),
                 f"{row['sigmas_low']:.1f} and {row['sigmas_high']:.1f}", str(errors)]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def main():
    rows, failed = {}, []
    for corner in sys.argv[1:] or CORNERS:
        runs = run(corner)
        errors = int(sum(found["read_errors"] for found in runs))
        for mode, window in WINDOW.items():
            row = summary([found[f"{mode}_kohm"] for found in runs], window)
            rows[(corner, mode)] = (row, errors)
            if not holds(row) or errors:
                failed.append(f"{corner} {mode}")
    text = table(rows)
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    TABLE.write_text(text)
    print(text)
    if failed:
        sys.exit(f"corner_mc: the trip leaves its margin or its three sigma at {', '.join(failed)}")


if __name__ == "__main__":
    main()
