"""Writes netlists/otp_array.spice: python3 netlists/otp_array.py [PATH]"""

import os
import sys

ROWS = COLUMNS = 8
HERE = os.path.dirname(os.path.abspath(__file__))


def netlist(rows=ROWS, columns=COLUMNS):
    ports = ([f"SL[{c}]" for c in range(columns)] + [f"BL[{c}]" for c in range(columns)]
             + [f"RWLB[{r}]" for r in range(rows)] + [f"WWLB[{r}]" for r in range(rows)] + ["VSS"])
    lines = ["* otp_array: written by netlists/otp_array.py, do not edit",
             f".subckt otp_array {' '.join(ports)}"]
    for row in range(rows):
        for column in range(columns):
            lines.append(f"X{row}_{column} SL[{column}] BL[{column}] RWLB[{row}] WWLB[{row}] VSS otp_bitcell")
    lines.append(".ends otp_array")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, "otp_array.spice")
    with open(path, "w") as out:
        out.write(netlist())
