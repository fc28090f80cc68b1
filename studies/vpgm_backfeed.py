#!/usr/bin/env python3
"""Case 2 of the second review: the VDDHV-side VPGM switch with VDDHV held at 0 V."""

import sys

import spice

WORK = spice.ROOT / "build" / "studies" / "vpgm_backfeed"

# switch budget: 0.3 V at 10 mA at ss and 125 C
DROP = 0.3
CURRENT = 10e-3
TRIAL_WIDTH = 100

DECK = """* VDDHV-side VPGM switch, {title}
.lib cornerMOShv.lib mos_{process}
.temp {temp}
Vs s 0 {source}
Vd d 0 {drain}
Vg g 0 0
XM d g s s sg13_hv_pmos w={width}u l=0.5u ng={fingers}
.control
op
print i(Vd)
.endc
.end
"""


def run(name, text):
    return spice.run(WORK, name, text)[0]


def main():
    spice.prepare(WORK)

    trial = run("sizing", DECK.format(title="on-resistance at ss and 125 C with VDDHV = 2.97 V", process="ss",
                                      temp=125, source=2.97, drain=2.97 - DROP, width=TRIAL_WIDTH,
                                      fingers=TRIAL_WIDTH // 5))
    if trial <= 0:
        sys.exit(f"vpgm_backfeed: the trial switch passes {trial} A at ss and 125 C")
    fingers = -(-round(TRIAL_WIDTH * CURRENT / trial) // 5)
    width = 5 * fingers
    current = run("backfeed", DECK.format(title="VDDHV at 0 V, VPGM at VDDLV = 1.2 V, tt and 27 C", process="tt",
                                          temp=27, source=1.2, drain=0, width=width, fingers=fingers))

    print(f"trial switch {TRIAL_WIDTH} um at ss, 125 C, Vds = -{DROP} V: {trial * 1e3:.3f} mA")
    print(f"switch for {DROP} V at {CURRENT * 1e3:g} mA: W = {width} um in {fingers} fingers of 5 um, L = 0.5 um")
    print(f"current from VPGM = 1.2 V into VDDHV = 0 V at tt, 27 C, gate at 0 V: {current * 1e3:.3f} mA")


if __name__ == "__main__":
    main()
