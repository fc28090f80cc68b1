#!/usr/bin/env python3
"""Trip bench where resistor and transistor corners cross. Exits 0 if all hold, 1 if one misses, 2 if a run fails."""

import argparse
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import spice

sys.path.insert(0, str(spice.ROOT / "benches"))

from session import NUMBER  # noqa: E402

CONFIG = Path("signoff/otp64.toml")
SCRATCH = Path("build/studies/crossings/crossings.toml")
RUNS = Path("build/signoff/crossings.sim.trip/spec")
TABLE = Path("build/studies/crossings.rst")

CELL = "otp_column"
BENCH = "trip"

# The capacitor corner follows the resistor corner at each crossing.
CROSSINGS = [
    {"name": "ss_hot_bcs", "process": "ss", "vdd": 1.08, "temp": 125, "res": "bcs", "cap": "bcs",
     "params": {"vddhv": 2.97}},
    {"name": "ff_cold_wcs", "process": "ff", "vdd": 1.32, "temp": -40, "res": "wcs", "cap": "wcs",
     "params": {"vddhv": 3.30}},
    {"name": "tt_wcs", "process": "tt", "vdd": 1.20, "temp": 27, "res": "wcs", "cap": "wcs",
     "params": {"vddhv": 3.30}},
    {"name": "tt_bcs", "process": "tt", "vdd": 1.20, "temp": 27, "res": "bcs", "cap": "bcs",
     "params": {"vddhv": 3.30}},
]

# signoff refuses an analog configuration without a typical corner, so tt is listed as in the
# locked file but never run here.
TYPICAL = {"name": "tt", "process": "tt", "vdd": 1.20, "temp": 27, "params": {"vddhv": 3.30}}

FIGURES = {
    "normal_kohm": "Normal trip (kOhm)",
    "verify_kohm": "Verify trip (kOhm)",
    "peak_link_current_ua": "Peak link current (uA)",
    "read_errors": "Read errors",
}

# trip.py prints each trip twice, the lower edge of the band in which a read can go either way and then
# the upper edge, and prints a trip as inf when the read still returns 1 on an open link. A row with a
# minimum is judged on the lower edge and a row with a maximum on the upper one, as signoff does.
BANDS = ("normal_kohm", "verify_kohm")


def fail(message):
    print(f"crossings: {message}", file=sys.stderr)
    raise SystemExit(2)


# Scratch configuration

def chain(path, root):
    """The tables of a configuration and of the files it includes, the configuration first."""
    try:
        tables = [tomllib.loads((root / path).read_text())]
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"can't read {path}: {error}")
    included = tables[0].get("include", [])
    for other in [included] if isinstance(included, str) else included:
        tables += chain(Path(other), root)
    return tables


def figure_of(row):
    return row["figure"].split(".", 1)[1]


def binding(row):
    return (str(row.get("figure", "")).startswith(f"{BENCH}.") and figure_of(row) in FIGURES
            and not row.get("samples") and not row.get("stretch") and "corners" not in row)


def scratch(config=CONFIG, root=spice.ROOT):
    """The crossings' configuration, with the library, cells, trip bench and trip rows of config as it stands."""
    tables = chain(config, root)
    own = tables[0]
    if "library" not in own:
        fail(f"{config} has no [library]")
    if [cell.get("name") for cell in own.get("cell", [])].count(CELL) != 1:
        fail(f"{config} needs exactly one [[cell]] named {CELL}")
    benches = [bench for table in tables for bench in table.get("bench", []) if bench.get("name") == BENCH]
    if len(benches) != 1:
        fail(f"{config} and its includes hold {len(benches)} benches named {BENCH}")
    rows = [row for table in tables for row in table.get("spec", []) if binding(row)]
    if missing := [name for name in FIGURES if not any(row["figure"] == f"{BENCH}.{name}" for row in rows)]:
        fail(f"{config} and its includes have no limit on {', '.join(missing)}")

    settings = {"name": "crossings", "kind": "analog", "kit": "ihp-sg13g2"}
    settings |= {key: own[key] for key in ("vars", "spice") if key in own}
    settings |= {"corner": [TYPICAL, *CROSSINGS], "library": own["library"], "cell": own["cell"],
                 "bench": benches, "spec": rows}
    return settings


def key_text(key):
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else json.dumps(key)


def value_text(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(map(value_text, value)) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key_text(key)} = {value_text(item)}" for key, item in value.items()) + "}"
    fail(f"can't write {value!r} into the scratch configuration")


def toml_text(settings):
    def is_array_of_tables(value):
        return isinstance(value, list) and value and all(isinstance(item, dict) for item in value)

    lines = ["# Written by studies/crossings.py on each run", ""]
    lines += [f"{key_text(key)} = {value_text(value)}" for key, value in settings.items()
              if not isinstance(value, dict) and not is_array_of_tables(value)]
    for key, value in settings.items():
        if isinstance(value, dict):
            lines += ["", f"[{key_text(key)}]"]
            lines += [f"{key_text(name)} = {value_text(item)}" for name, item in value.items()]
    for key, value in settings.items():
        if is_array_of_tables(value):
            for table in value:
                lines += ["", f"[[{key_text(key)}]]"]
                lines += [f"{key_text(name)} = {value_text(item)}" for name, item in table.items()]
    text = "\n".join(lines) + "\n"
    if tomllib.loads(text) != settings:
        fail("the scratch configuration does not read back as it was written")
    return text


# Figures of one run

def figures(text, where):
    """The bench's four figures as (lower, upper), the trips printed twice and the others once with both the same."""
    try:
        return spice.bench_figures(text, FIGURES, BANDS)
    except spice.FigureError as error:
        fail(f"{where} {error}")


def check_header(text, crossing):
    """The header that signoff gave the run sets the crossing's models, temperature and supplies."""
    where = crossing["name"]
    sections = set(re.findall(r"^\.lib\s+\S+\s+(\S+)\s*$", text, re.M))
    wanted = {f"mos_{crossing['process']}", f"res_{crossing['res']}", f"cap_{crossing['cap']}"}
    if lacking := wanted - sections:
        fail(f"the header of {where} loads no {', '.join(sorted(lacking))}")
    settings = {".temp": crossing["temp"], ".param vdd": crossing["vdd"]}
    settings |= {f".param {name}": value for name, value in crossing["params"].items()}
    for setting, value in settings.items():
        pattern = r"\s+" if setting == ".temp" else r"\s*=\s*"
        found = re.findall(rf"^{re.escape(setting)}{pattern}(\S+)\s*$", text, re.M | re.I)
        if len(found) != 1 or not re.fullmatch(NUMBER, found[0]) or abs(float(found[0]) - value) > 1e-9:
            fail(f"the header of {where} sets {setting} to {found}, not {value:g}")


def lower(found, row):
    return found[figure_of(row)][0]


def upper(found, row):
    return found[figure_of(row)][1]


def binds_on(found, row):
    """The edges that a row's limits are judged on: the lower for a min, the upper for a max."""
    return [edge(found, row) for key, edge in (("min", lower), ("max", upper)) if key in row]


# signoff copies each printed number into values.csv, and the two edges of a band can lie within 0.1 % of
# each other, so a value must match its edge far closer than that.
def close(value, printed):
    return abs(value - printed) <= 1e-6 * max(1.0, abs(printed))


def check_values(table, found, rows, where):
    """signoff's values.csv holds each row's values as the run printed them; returns the netlists it names.

    signoff writes a line for each different value printed under a figure, so a row can have one line for each
    edge. Every line must be one of the printed edges, and the edge that the row binds on must be there.
    """
    named = {row["name"]: row for row in rows}
    held, netlists = {}, set()
    for line in table.splitlines()[1:]:
        fields = line.split(",")
        if len(fields) != 5 or fields[1] != where or fields[0] not in named:
            continue
        row = named[fields[0]]
        name = figure_of(row)
        try:
            value = float(fields[2])
        except ValueError:
            fail(f"values.csv holds {fields[0]} = {fields[2]} at {where}")
        if not any(close(value, edge) for edge in found[name] if math.isfinite(edge)):
            printed = " and ".join(f"{edge:g}" for edge in dict.fromkeys(found[name]))
            fail(f"values.csv holds {fields[0]} = {value:g} at {where}, but the run printed {name} = {printed}")
        held.setdefault(row["name"], []).append(value)
        netlists.add(fields[4])

    # signoff gives a row no value at a run where any value of its figure is inf
    unseen = []
    for row in rows:
        if not all(math.isfinite(edge) for edge in found[figure_of(row)]):
            continue
        if not all(any(close(value, edge) for value in held.get(row["name"], [])) for edge in binds_on(found, row)):
            unseen.append(row["name"])
    if unseen:
        fail(f"values.csv holds no value of {', '.join(unseen)} at {where} on the edge it binds on")
    return netlists


def below(found, row):
    return "min" in row and lower(found, row) < row["min"]


def above(found, row):
    return "max" in row and upper(found, row) > row["max"]


def misses(found, rows):
    """The rows whose limits the figures miss."""
    return [row for row in rows if below(found, row) or above(found, row)]


def miss_text(found, row):
    edge, limit = (lower, f"at least {row['min']:g}") if below(found, row) else (upper, f"at most {row['max']:g}")
    value = f"{edge(found, row):g} {row.get('unit', '')}".strip()
    return f"{row['name']} {value}, {limit}"


def run(crossing, rows, root=spice.ROOT):
    """One crossing through signoff sim; its figures and the netlists that signoff used."""
    name = crossing["name"]
    command = ["signoff", "sim", str(SCRATCH), BENCH, "--corner", name]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    log = root / SCRATCH.parent / f"{name}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(result.stdout + result.stderr)

    # signoff exits 1 for a row out of its limit as well as for a failed run, so its own
    # line for the run tells the two apart: figures, or the reason the run failed.
    summary = re.findall(rf"^{BENCH} {re.escape(name)}: (.*)$", result.stdout, re.M)
    if result.returncode not in (0, 1) or len(summary) != 1 or not re.fullmatch(r"\w+=\S+(, \w+=\S+)*", summary[0]):
        fail(f"{' '.join(command)} failed, see {log}")

    folder = root / RUNS / BENCH / name
    paths = [folder / "command.log", folder / "header.spice", root / RUNS / "values.csv"]
    if missing := [str(path) for path in paths if not path.is_file()]:
        fail(f"{' '.join(command)} left no {', '.join(missing)}")
    found = figures(paths[0].read_text(), name)
    check_header(paths[1].read_text(), crossing)
    netlists = check_values(paths[2].read_text(), found, rows, name)
    return found, netlists


# Table

def cell_text(name, band, missed):
    def text(value):
        return "inf" if math.isinf(value) else f"{value:.0f}" if name == "read_errors" else f"{value:.3f}"

    shown = " to ".join(dict.fromkeys(map(text, band)))
    return f"{shown} ({'misses' if name in missed else 'holds'})"


def table(results):
    header = ["Crossing", "MOS", "Res and cap", "Temp (C)", "VDD (V)", "VDDHV (V)", *FIGURES.values()]
    lines = [header]
    for crossing, found, missed in results:
        figures_missed = {figure_of(row) for row in missed}
        lines.append([crossing["name"], crossing["process"], crossing["res"], f"{crossing['temp']:g}",
                      f"{crossing['vdd']:.2f}", f"{crossing['params']['vddhv']:.2f}",
                      *(cell_text(name, found[name], figures_missed) for name in FIGURES)])
    widths = [max(len(line[column]) for line in lines) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def text(line):
        return "  ".join(word.ljust(width) for word, width in zip(line, widths)).rstrip()

    return "\n".join([rule, text(header), rule, *map(text, lines[1:]), rule]) + "\n"


def document(text, netlists):
    title = "Trip at the resistor and transistor crossings"
    return (f"{title}\n{'=' * len(title)}\n\n"
            f"The trip bench ran on the {' and '.join(sorted(netlists))} of {CELL} at each crossing, with the "
            "capacitor corner set equal to the resistor corner. A trip of inf means the read never returned 0.\n\n"
            "Near the trip a read can go either way, and the bench gives the band in which it does. A trip cell "
            "shows the band as lower to upper edge where the two differ. The rows with a minimum are judged on the "
            "lower edge and the rows with a maximum on the upper edge.\n\n"
            f"{text}")


def main(argv=None):
    names = [crossing["name"] for crossing in CROSSINGS]
    parser = argparse.ArgumentParser(
        description="Runs the trip bench of otp_column through signoff sim at the crossings of the resistor and "
                    "transistor corners and judges its figures against the locked trip rows.",
        epilog="Exit status: 0 when every crossing holds, 1 when a crossing misses a limit, "
               "2 when a run fails or its figures can't be read.")
    parser.add_argument("crossings", nargs="*", metavar="CROSSING", help=f"some of {', '.join(names)} (default all)")
    args = parser.parse_args(argv)
    if unknown := [name for name in args.crossings if name not in names]:
        parser.error(f"no crossing {', '.join(unknown)}")
    chosen = [crossing for crossing in CROSSINGS if not args.crossings or crossing["name"] in args.crossings]

    settings = scratch()
    (spice.ROOT / SCRATCH).parent.mkdir(parents=True, exist_ok=True)
    (spice.ROOT / SCRATCH).write_text(toml_text(settings))
    checked = subprocess.run(["signoff", "validate", str(SCRATCH)], cwd=spice.ROOT, capture_output=True, text=True)
    if checked.returncode != 0:
        fail(f"signoff validate {SCRATCH}: {(checked.stdout + checked.stderr).strip()}")

    # signoff empties its folder on each sim, so each run is read before the next starts
    results, netlists = [], set()
    for crossing in chosen:
        print(f"crossings: running {crossing['name']}", file=sys.stderr, flush=True)
        found, used = run(crossing, settings["spec"])
        netlists |= used
        results.append((crossing, found, misses(found, settings["spec"])))

    text = table(results)
    (spice.ROOT / TABLE).parent.mkdir(parents=True, exist_ok=True)
    (spice.ROOT / TABLE).write_text(document(text, netlists))
    print(text)
    held = [crossing["name"] for crossing, _, missed in results if not missed]
    print(f"Holds at: {', '.join(held) or 'none'}")
    for crossing, found, missed in results:
        if missed:
            print(f"Misses at {crossing['name']}: " + "; ".join(miss_text(found, row) for row in missed))
    return 1 if len(held) < len(results) else 0


if __name__ == "__main__":
    sys.exit(main())
