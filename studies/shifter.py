#!/usr/bin/env python3
"""The level shifter at its weakest crossing: sf devices at -40 C with the input at 1.08 V."""

import sys

import spice

WORK = spice.ROOT / "build" / "studies" / "shifter"
SHIFTER = spice.ROOT / "netlists" / "otp_shifter.spice"

# process, temperature, VDDLV, VPGM; sf at -40 C is the review's crossing, ss_cold the corner it is
# sized at, and tt the reference
CASES = [
    ("sf", -40, 1.08, 3.30),
    ("ss", -40, 1.08, 2.97),
    ("tt", 27, 1.20, 3.30),
]

# input and load devices as the shifter sees them in otp_shifter.spice
INPUT = "sg13_hv_nmos w=12u l=0.6u ng=4"
LOAD = "sg13_hv_pmos w=0.5u l=0.5u ng=1"

# A shifter flips only if its input NMOS out-pulls the load PMOS that holds the other side.
# A ratio under 1 cannot flip; we keep at least 2.
LEAST_RATIO = 2.0

# The output must cross half of VPGM within this after the input edge, from either state.
LONGEST_DELAY = 20e-9

RATIO = """* otp_shifter pull-down against pull-up, {process} at {temp} C
.lib cornerMOShv.lib mos_{process}
.temp {temp}
Vg g 0 {vddlv}
Vd d 0 {half}
XN d g 0 0 {input}
Vs s 0 {vpgm}
Vp p 0 {half}
XP p 0 s s {load}
.control
op
print -i(Vd)
print i(Vp)
.endc
.end
"""

FLIP = """* otp_shifter flips both ways, {process} at {temp} C
.lib cornerMOShv.lib mos_{process}
.temp {temp}
.include "{shifter}"
VPGM VPGM 0 {vpgm}
VSS VSS 0 0
VHOLD HOLD 0 0
VIN IN 0 PULSE(0 {vddlv} 5n 0.2n 0.2n 40n 100n)
VINB INB 0 PULSE({vddlv} 0 5n 0.2n 0.2n 40n 100n)
XS IN INB HOLD OUT OUTB VPGM VSS otp_shifter
XLOAD LO OUT VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XLOADB LOB OUTB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
VLO LO 0 0
VLOB LOB 0 0
.ic v(OUT)=0 v(OUTB)={vpgm}
.control
option method=gear
tran 0.02n 90n 0 0.05n uic
meas tran rise WHEN v(OUT)={middle} RISE=1
meas tran fall WHEN v(OUT)={middle} FALL=1
let rise_ns = (rise - 5n) * 1e9
let fall_ns = (fall - 45.2n) * 1e9
print rise_ns
print fall_ns
.endc
.end
"""


# VDDLV absent: both inputs at 0, the shifter left selected, and HOLD rising to VPGM
HOLD = """* otp_shifter forced by HOLD, {process} at {temp} C
.lib cornerMOShv.lib mos_{process}
.temp {temp}
.include "{shifter}"
VPGM VPGM 0 {vpgm}
VSS VSS 0 0
VIN IN 0 0
VINB INB 0 0
VHOLD HOLD 0 PULSE(0 {vpgm} 5n 0.2n 0.2n 40n 100n)
XS IN INB HOLD OUT OUTB VPGM VSS otp_shifter
.ic v(OUT)={vpgm} v(OUTB)=0
.control
option method=gear
tran 0.02n 30n 0 0.05n uic
meas tran forced WHEN v(OUT)={middle} FALL=1
let forced_ns = (forced - 5n) * 1e9
print forced_ns
.endc
.end
"""


def main():
    spice.prepare(WORK)
    failed = []
    print("process  temp  VDDLV  VPGM   pull-down uA  pull-up uA  ratio  OUT rises ns  OUT falls ns  HOLD ns")
    for process, temp, vddlv, vpgm in CASES:
        values = dict(process=process, temp=temp, vddlv=vddlv, vpgm=vpgm, half=vpgm / 2, middle=vpgm / 2,
                      input=INPUT, load=LOAD, shifter=SHIFTER)
        name = f"{process}_{temp}"
        down, up = spice.run(WORK, f"ratio_{name}", RATIO.format(**values), count=2)
        rise, fall = spice.run(WORK, f"flip_{name}", FLIP.format(**values), count=2)
        forced, = spice.run(WORK, f"hold_{name}", HOLD.format(**values))
        ratio = down / up
        print(f"{process:7}  {temp:4}  {vddlv:5.2f}  {vpgm:4.2f}   {down * 1e6:12.1f}  {up * 1e6:10.1f}  {ratio:5.2f}"
              f"  {rise:12.2f}  {fall:12.2f}  {forced:7.2f}")
        if ratio < LEAST_RATIO:
            failed.append(f"{name}: ratio {ratio:.2f} is under {LEAST_RATIO}")
        for edge, delay in (("rise", rise), ("fall", fall), ("fall under HOLD", forced)):
            if not 0 < delay * 1e-9 < LONGEST_DELAY:
                failed.append(f"{name}: OUT's {edge} took {delay:.2f} ns")
    if failed:
        sys.exit("shifter: " + "; ".join(failed))


if __name__ == "__main__":
    main()
