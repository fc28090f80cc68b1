#!/usr/bin/env python3
"""Which devices spread the trip: the trip bench's 40 samples with mismatch left on in one group of devices only."""

import re
import shutil
import subprocess
import sys

import corner_mc
import spice

NETLISTS = ("netlists/otp_bitcell.spice", "netlists/otp_replica.spice", "netlists/otp_column.spice")
WORK = spice.ROOT / "build" / "studies" / "mismatch_groups"
KIT_DEVICES = ("sg13_", "rsil", "rppd")

# subcircuit/instance names that keep their mismatch
GROUPS = {
    "pull-downs": r"^otp_column/XMR?PD\d?$",
    "cell and replica PMOS, pass devices": r"^otp_(bitcell|replica)/XMP$|^otp_column/XMR?PASS\d?$",
    "amplifier, its bias and output": r"^otp_column/(XMA\d|XMT|XMBE|XMB|XMO|XMD\d|XCC|XRZ|XMXU)$",
    "sense stage and VM copy": r"^otp_column/(XMS[PN]|XMSC\d|XMZ[NP]|XMR[PN]|XML[PN]|XMK\w+|XMA[PN]\d|XMB[PN]\d|XMT[PN]|XMQ[PN]"
                               r"|XMV\w+|XME[PN])$",
    "resistors": r"^otp_column/(XRR\d|XRSH|XRB\d|XMSW)$|^otp_(bitcell|replica)/XRL$",
}


def kept(text, group):
    """The netlist with mm_ok=0 on every kit device whose subcircuit/instance does not match group."""
    pattern = re.compile(group)
    lines, cell, matched, device = [], None, 0, False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("+"):
            if device:
                sys.exit(f"mismatch_groups: a device continues on another line: {line}")
            lines.append(line)
            continue
        device = bool(words) and words[0][0] in "xX"
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        elif words and words[0].lower() == ".ends":
            cell = None
        elif words and words[0][0] in "xX" and cell:
            model = [word for word in words[1:] if "=" not in word][-1].lower()
            if model.startswith(KIT_DEVICES):
                if pattern.search(f"{cell}/{words[0]}"):
                    matched += 1
                elif "mm_ok" not in line.lower():
                    line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n", matched


def project(folder, group):
    """A copy of the tracked tree with the group's netlists, sharing build/venv."""
    if folder.exists():
        shutil.rmtree(folder)
    files = subprocess.run(["git", "ls-files"], cwd=spice.ROOT, capture_output=True, text=True, check=True).stdout
    for name in files.split():
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(spice.ROOT / name, target)
    (folder / "build").mkdir()
    (folder / "build" / "venv").symlink_to(spice.ROOT / "build" / "venv")
    count = 0
    for name in NETLISTS:
        text, matched = kept((spice.ROOT / name).read_text(), group)
        (folder / name).write_text(text)
        count += matched
    if not count:
        sys.exit(f"mismatch_groups: no kit device matches {group}")
    return folder


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "ss_cold"
    rows = []
    for name, group in GROUPS.items():
        runs = corner_mc.run(corner, root=project(WORK / re.sub(r"\W+", "_", name).strip("_"), group))
        for mode, window in corner_mc.WINDOW.items():
            row = corner_mc.summary([found[f"{mode}_kohm"] for found in runs], window)
            rows.append(f"{corner} {name}, {mode}: {row['least']:.2f} to {row['greatest']:.2f} kOhm over the band "
                        f"edges, band middles mean {row['mean']:.2f} and sigma {row['sigma']:.2f}")
            print(rows[-1], flush=True)
    (WORK / f"{corner}.txt").write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    main()
