#!/usr/bin/env python3
"""Minimum gate length of sg13_hv devices in the hand-written netlists (finding R8)."""

import os
import re
import sys
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# We cannot trace from one file which gates reach VPGM or VDDHV, so every sg13_hv_nmos is held to 0.6 um.
MINIMUM_LENGTH = {
    "sg13_hv_pmos": Fraction("0.5e-6"),
    "sg13_hv_nmos": Fraction("0.6e-6"),
}

SCALE = {
    "t": Fraction(10**12), "g": Fraction(10**9), "meg": Fraction(10**6),
    "k": Fraction(10**3), "mil": Fraction(254, 10**7), "m": Fraction(1, 10**3),
    "u": Fraction(1, 10**6), "n": Fraction(1, 10**9), "p": Fraction(1, 10**12),
    "f": Fraction(1, 10**15), "a": Fraction(1, 10**18),
}

# Only a bare "m" (metres) may follow a scale suffix. SPICE would ignore any other
# trailing letters, and we would rather stop than read l=0.5x as half a metre.
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(m?)")


class NetlistError(Exception):
    pass


def parse_value(text):
    match = VALUE.fullmatch(text.lower())
    if not match or (match.group(3) and not match.group(2)):
        return None
    number, suffix, _ = match.groups()
    return Fraction(number) * SCALE.get(suffix, Fraction(1))


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def to_micrometres(length):
    return f"{float(length * 10**6):g} um"


def logical_lines(path):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise NetlistError("no such file")
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read ({error})")

    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"[;$]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])

    for entry in lines:
        entry[1] = re.sub(r"\s*=\s*", "=", entry[1])
    return lines


def hv_device(tokens, where):
    first_parameter = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    positional = tokens[:first_parameter]
    parameters = tokens[first_parameter:]
    model = positional[-1].lower() if positional else ""

    if model not in MINIMUM_LENGTH or any(token.lower() in MINIMUM_LENGTH for token in positional[:-1]):
        raise NetlistError(f"{where}: hv model name is not the last token before the parameters")
    if len(positional) != 6:
        raise NetlistError(f"{where}: {max(len(positional) - 2, 0)} nodes, an hv device needs 4")
    if any("=" not in token for token in parameters):
        raise NetlistError(f"{where}: stray token after the parameters")

    lengths = [token.split("=", 1)[1] for token in parameters if token.split("=", 1)[0].lower() == "l"]
    if not lengths:
        raise NetlistError(f"{where}: no l= on an hv device")
    if len(lengths) > 1:
        raise NetlistError(f"{where}: more than one l=")
    length = parse_value(lengths[0])
    if length is None:
        raise NetlistError(f"{where}: cannot parse l={lengths[0]}")
    return tokens[0], positional[-1], length


def check_file(path):
    open_subcircuits = []
    seen_subcircuit = False
    in_control = False
    checked = 0
    violations = []

    for number, line in logical_lines(path):
        tokens = line.split()
        keyword = tokens[0].lower()
        where = f"line {number}"

        if in_control:
            in_control = keyword != ".endc"
            continue
        if keyword == ".control":
            in_control = True
        elif keyword == ".subckt":
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            open_subcircuits.append(tokens[1])
            seen_subcircuit = True
        elif keyword == ".ends":
            if not open_subcircuits:
                raise NetlistError(f"{where}: .ends without .subckt")
            name = open_subcircuits.pop()
            if len(tokens) > 1 and tokens[1].lower() != name.lower():
                raise NetlistError(f"{where}: .ends {tokens[1]} closes .subckt {name}")
        elif keyword == ".end":
            break
        elif keyword.startswith("."):
            continue
        elif any(token.lower() in MINIMUM_LENGTH for token in tokens):
            instance, model, length = hv_device(tokens, where)
            checked += 1
            required = MINIMUM_LENGTH[model.lower()]
            if length < required:
                subcircuit = open_subcircuits[-1] if open_subcircuits else "(top level)"
                violations.append(
                    f"{path}:{number}: subckt {subcircuit}, {instance} ({model}) "
                    f"has L = {to_micrometres(length)}, needs at least {to_micrometres(required)}"
                )

    if in_control:
        raise NetlistError(".control has no .endc")
    if open_subcircuits:
        raise NetlistError(f".subckt {open_subcircuits[-1]} has no .ends")
    if not seen_subcircuit:
        raise NetlistError("no .subckt in file")
    return checked, violations


def main(arguments):
    if arguments:
        paths = arguments
    else:
        paths = [os.path.relpath(path) for path in sorted((ROOT / "netlists").glob("*.spice"))]
        if not paths:
            print(f"hv_length: ERROR no netlists/*.spice under {ROOT}", file=sys.stderr)
            return 2

    checked = 0
    violations = []
    errors = []
    for path in paths:
        try:
            count, found = check_file(path)
        except NetlistError as error:
            errors.append(f"{path}: {error}")
            continue
        checked += count
        violations += found

    for line in violations:
        print(line)
    for line in errors:
        print(f"hv_length: ERROR {line}", file=sys.stderr)

    summary = f"{plural(checked, 'hv device')} checked in {plural(len(paths), 'file')}"
    if errors:
        print(f"hv_length: ERROR {summary}, {len(errors)} unreadable", file=sys.stderr)
        return 2
    if violations:
        print(f"hv_length: FAIL {summary}, {len(violations)} below minimum length")
        return 1
    print(f"hv_length: PASS {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
