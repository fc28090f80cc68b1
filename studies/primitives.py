#!/usr/bin/env python3
"""Mirror ratio and diff pair offset of the extracted test cells, at tt."""

import argparse
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import spice

WORK = spice.ROOT / "build" / "studies" / "primitives"
EXTRACTED = spice.ROOT / "build" / "extracted"

# prim_mirror draws 1 input unit and 4 output units
DRAWN_RATIO = 4
INPUT_CURRENT = 20e-6

SAMPLES = 40
WORKERS = 4

# The second operating point at 1 % more input current gives the input's gm/I.
MIRROR = """* prim_mirror ratio at tt, output held at the input's VDS, {title}
.lib cornerMOSlv.lib {library}
.include {netlist}
.option seed={seed}
Iin 0 in {current}
Eout copy 0 in 0 1
Vout copy out 0
Vs s 0 0
X1 in out s s prim_mirror
.control
op
let ratio = i(Vout) / {current}
let vin = v(in)
print ratio
alter Iin dc = {current} * 1.01
op
let gm_over_i = 0.01 / (v(in) - op1.vin)
print gm_over_i
.endc
.end
"""

# Drains held at 1.0 V, INN at 0.8 V; the offset is INP - INN where both drain currents are equal.
OFFSET = """* prim_diffpair input offset at tt, {title}
.lib cornerMOSlv.lib {library}
.include {netlist}
.option seed={seed}
Vdp dp 0 1.0
Vdn dn 0 1.0
Vinn inn 0 0.8
Vinp inp 0 0.8
Vb vb 0 0.6
Vss vss 0 0
X1 inp inn dp dn tail vb vss prim_diffpair
Hp sense 0 Vdp 1
Hn balance sense Vdn -1
.control
dc Vinp 0.76 0.84 0.0001
meas dc crossing find v(inp) when v(balance)=0
let offset = crossing - 0.8
print offset
.endc
.end
"""


def summary(values):
    """Mean, sample standard deviation and the value of largest magnitude."""
    if len(values) < 2:
        sys.exit(f"primitives: {len(values)} offset values; a spread needs at least two")
    if any(not math.isfinite(value) for value in values):
        sys.exit(f"primitives: an offset value is not a number: {values}")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    worst = max(values, key=abs)
    return mean, sigma, worst


def extract():
    result = subprocess.run(["signoff", "extract", "signoff/otp64.toml", "prim_mirror", "prim_diffpair"],
                            cwd=spice.ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"primitives: signoff extract failed:\n{result.stdout}{result.stderr}")


def sample(seed):
    """Deck fields of one run; seed 0 is the typical run without mismatch."""
    return {"title": f"mismatch sample {seed}" if seed else "no mismatch", "seed": max(seed, 1),
            "library": "mos_tt_mismatch" if seed else "mos_tt"}


def mirror(seed, netlist=EXTRACTED / "prim_mirror.spice"):
    """Ratio and input gm/I."""
    work = spice.prepare(WORK / f"mirror_{seed}")
    deck = MIRROR.format(current=INPUT_CURRENT, netlist=netlist, **sample(seed))
    return spice.run(work, "mirror", deck, count=2)


def offset(seed, netlist=EXTRACTED / "prim_diffpair.spice"):
    work = spice.prepare(WORK / f"offset_{seed}")
    deck = OFFSET.format(netlist=netlist, **sample(seed))
    return spice.run(work, "offset", deck)[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples, seeds 1 to N")
    samples = parser.parse_args().samples
    if samples < 2:
        sys.exit(f"primitives: --samples {samples}; a spread needs at least two")
    extract()
    ratio, gm_over_i = mirror(0)
    with ThreadPoolExecutor(WORKERS) as pool:
        ratios = [found[0] for found in pool.map(mirror, range(1, samples + 1))]
        offsets = list(pool.map(offset, range(1, samples + 1)))
    ratio_mean, ratio_sigma, ratio_worst = summary(ratios)
    mean, sigma, worst = summary(offsets)

    print(f"mirror: {INPUT_CURRENT * 1e6:g} uA in, output at the input's VDS: ratio {ratio:.6f} "
          f"against {DRAWN_RATIO} drawn, input gm/I {gm_over_i:.2f} /V")
    print(f"mirror: {samples} samples (seeds 1 to {samples}): ratio mean {ratio_mean:.4f}, "
          f"sigma {ratio_sigma / ratio_mean * 100:.2f} %, furthest {ratio_worst:.4f}")
    print(f"diff pair: {samples} samples (seeds 1 to {samples}): offset mean {mean * 1e3:+.3f} mV, "
          f"sigma {sigma * 1e3:.3f} mV, largest {worst * 1e3:+.3f} mV")


if __name__ == "__main__":
    main()
