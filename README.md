# opafusekit

opafusekit is a small layout kit for IHP SG13G2 and the first block built with it. The kit is a set of laygo2 generators for five analog primitives (device array with dummies, mirror, diff pair, guard ring and strap), built on our own SG13G2 templates and grids over the PDK's SG13_dev PCells.

The block, `otp64`, is a 64-bit eFuse OTP trim store for a duty-cycled biopotential front-end. When the chip wakes it asserts EN, and the block reads all 64 fuses into a latch bank, raises DONE and powers its read path down. Only the latches leak until the next wake. Each bit is a thick-oxide PMOS (sg13_hv_pmos) in its row's N-well with an rsil poly link from the source line to the PMOS source, and the source-to-well junction is the program selector. The cell follows the PMOS-diode eFuse cell of the paper "Design of a PMOS-diode type eFuse OTP memory IP" (Sections 1 and 2). Each bit line is read by a pull-down and a sense stage: a preamp whose input is shorted to its output during precharge, so that the bit line starts each evaluate at the preamp's threshold, and a latch that decides when the sense phase starts. The pull-down is biased from four replica cells, so that the read trip follows a reference resistor rather than the thick-oxide PMOS.

## Getting started

We need these tools on the machine:

| tool | used for |
|---|---|
| `signoff` | DRC, LVS, extraction, the specification rows and every planted fault |
| KLayout 0.30.8 | running the generators (`klayout -zz`) with the PDK's SG13_dev PCells |
| `/usr/bin/python3` (3.13) with `venv` | the Python that KLayout runs, and the project's virtual environment |
| ngspice, Magic, Netgen | called by `signoff` |
| IHP SG13G2 PDK | found under `$PDK_ROOT/ihp-sg13g2` (the machine image sets `PDK_ROOT`) |

Two commands cover normal work, both run from the top of the repository:

```
make        # builds every layout, then runs signoff on signoff/otp64.toml
make test   # runs the pytest suite
```

Each KLayout run of the Makefile and of the tests gets its own TMPDIR (under `build/tmp/` for the Makefile), because the kit's PCell library writes and deletes `<module>_pre.py` files in the temp folder as it loads, and two runs that share one can break each other.

Either one creates the virtual environment `build/venv` on first use and installs laygo2 0.6.9, matplotlib and pytest into it from PyPI. KLayout does not use the venv's interpreter. It runs the system Python 3.13 and picks up the venv's site-packages through `KLAYOUT_PYTHONPATH`, which the Makefile sets.

The last line that `signoff` prints is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` (`make` still succeeds), and SIGNOFF FAIL or SIGNOFF ERROR makes `make` fail. The reports and every tool's log are kept in `build/signoff/otp64/`.

## Make targets

| target | what it does |
|---|---|
| `all` (default) | `build`, then `signoff` |
| `build` | the venv, and `build/gds/CELL.gds` for every cell in `CELLS` |
| `signoff` | `signoff run signoff/otp64.toml` on what is already built |
| `test` | the venv, then `pytest -q tests` |
| `studies` | `build`, then the studies outside CI: the VDDHV-side switch with VDDHV at 0 V, the mirror ratio and diff pair offset of the extracted primitives, the sense stage's decision with the link stepped through the trip at ss and -40 C (`studies/sense_step.py`), the trip bench's 40 samples at tt and the four extreme corners (`studies/corner_mc.py`, about 140 core-minutes on the extracted column), the trip bench where the resistor corner crosses the transistor corner (`studies/crossings.py`), the extracted bit line's capacitance against a hand estimate (`studies/bitline.py`), and the level shifter's current ratio and edges with sf devices at -40 C and 1.08 V (`studies/shifter.py`). `python3 studies/mismatch_groups.py` runs the 40 samples at ss and -40 C with mismatch in one group of devices at a time. |
| `latchup` | draws `build/gds/otp_array.gds` and runs `checks/latchup.py` on it, which fails unless every `otp_bitcell` instance (at least 64) lies inside a closed ptap ring with contacts and Metal1, tied to VSS. |
| `clean` | removes everything under `build/` except the venv |
| `distclean` | removes `build/` |

`CELLS` names the layouts that the generators can draw so far: one test cell of each primitive (`prim_array`, `prim_mirror`, `prim_diffpair`, `prim_guardring`, `prim_strap`), the variants `prim_array_hvp`, `prim_array_hvn`, `prim_mirror_lvp` and `prim_guardring_hv`, the bit cell `otp_bitcell`, the 8x8 array `otp_array`, the read column `otp_column`, and the drivers `otp_rowdrv` (RWLb and WWLb with the row decode) and `otp_sldrv` (SL with the column decode). Each one is drawn by `klayout -zz -r opafusekit/make_gds.py -rd cell=CELL -rd out=build/gds/CELL.gds`. `otp_array` holds 64 instances of the sub-cell `otp_bitcell`, and `otp_column` eight of `otp_bitcell` and four of `otp_replica`, with its periphery wired through a channel of Metal4 tracks (`opafusekit/tech/channel.py`). The schematics in `netlists/` are written by hand and need no build step, except `otp_array.spice`, which `python3 netlists/otp_array.py` writes.

## Sign-off

`signoff/otp64.toml` includes the locked specification `signoff/otp64.limits.toml` (corners, rows and planted faults), which is copied unchanged and must never be edited. The configuration adds what follows the implementation: the cells, each with its layout in `build/gds/` and its schematic in `netlists/`, and the benches.

| cell | judged by |
|---|---|
| prim_array, prim_mirror, prim_diffpair, prim_guardring, prim_strap | drc, lvs, pex |
| prim_array_hvp, prim_array_hvn (the device array on sg13_hv_pmos and sg13_hv_nmos), prim_mirror_lvp (a 1:1 mirror on sg13_lv_pmos) | drc, lvs, pex |
| prim_guardring_hv (one sg13_hv_nmos in a ptap ring inside an ntap ring, both drawn with `thick=True`, which lays one ThickGateOx rectangle over a ring and all it holds and gives the ntap ring 0.62 um of NWell around its N+ for NW.e1) | drc, lvs, pex |
| otp_bitcell | drc, lvs, pex, stretch row cell_area |
| otp_array | drc, lvs, pex, the latch-up check (`make latchup`, through signoff's faults check) |
| otp_column | drc, lvs, pex, benches trip and loop on the extracted layout; its schematic also takes `netlists/otp_replica.spice` |
| otp_rowdrv | drc, lvs, pex, bench rowdrv on the extracted layout; its schematic also takes `netlists/otp_rowslice.spice` and `netlists/otp_shifter.spice` |
| otp_sldrv | drc, lvs, pex, bench sldrv on the extracted layout; its schematic also takes `netlists/otp_slslice.spice` and `netlists/otp_shifter.spice` |
| otp64 | drc, lvs, pex, benches load, program and powerup |

Each bench is a Python command (`build/venv/bin/python benches/NAME.py`) that signoff runs once per corner and sample on the extracted netlist, or on the schematic of a cell with no layout. The benches read both: an extracted netlist is flat, holds the wiring capacitors, splits each multi-finger device into its fingers and names inner nets in lower case. It drives one `ngspice -p` process per run and exits non-zero when a simulation fails. The trip, loop, rowdrv and sldrv benches exist so far. Our own rows go in `signoff/otp64.toml`, never in the locked file:

| row | figure | limit |
|---|---|---|
| read_errors | trip.read_errors, wrong bits at the fixed reads on both sides of each window, and reads of the fine search that are undecided or wrong more than 0.1 percent from the trip | at most 0 |
| verify_read_centre | trip.verify_kohm at tt, which the verify reference string sets | 40.85 to 45.15 kOhm |
| trip_lv_overstress, loop_lv_overstress, rowdrv_lv_overstress, sldrv_lv_overstress | BENCH.lv_overstress, sg13_lv devices over the model's 1.6 V limits at accepted points, in one run of each bench at ff_hot with SWSOA on | at most 0 |
| loop_phase_margin | loop.phase_margin_deg, the reference amplifier's loop in normal and verify read | at least 45 deg |
| loop_settle | loop.settle_ns, VPD within 1 mV after the reference is enabled | at most 100 ns |
| rowdrv_decode | rowdrv.decode_errors, RWLb or WWLb at the wrong level over every row in program mode and in a read, standby, ISO high and HOLD high | at most 0 |
| rowdrv_drop | rowdrv.wwlb_drop_mv, the selected WWLb sinking 10 mA, the largest over the rows | at most 300 mV |
| rowdrv_rwlb_fall | rowdrv.rwlb_fall_ns, the selected RWLb falling 10 to 90 percent into eight cells and the line, the fastest row | at least 1 ns |
| rowdrv_replica | rowdrv.replica_lag_ns, RWLR's 10 percent crossing after the selected RWLb's, the least over the rows | at least 0 ns |
| rowdrv_standby | rowdrv.standby_na, current from VPGM and VDDLV with VDDG at 0 and ISO high, at 27 C at tt and ff_hot | at most 2 nA |
| sldrv_decode | sldrv.decode_errors, SL at the wrong level over every column with DIN and PSTB at 0 and 1, a read, standby, HOLD high and a VDDHV cycle with ISO high | at most 0 |
| sldrv_drop | sldrv.drop_mv, VPGM to the selected SL sourcing 10 mA, the largest over the columns | at most 300 mV |
| sldrv_standby | sldrv.standby_na, as rowdrv_standby | at most 2 nA |
| powerup_disturb_supply | powerup.hv_backfeed_ua, the current from VDDLV into VDDHV held at 0 V | at most 1 uA |

`signoff/pending` holds the rows that are not met yet, one per line with its reason. It starts as the locked list, and a row is removed as soon as nothing under it fails, because signoff fails on a pending row that covers nothing. We may drop or narrow rows, but the only rows we may add are those whose reason starts with `tool:`. `signoff lock` checks both files against the locked copies. The trip rows, read_errors and the loop rows are met on the extracted column and are off the list. The cells otp_colslice, otp_ref, otp_vpgm, otp_seq and otp_latch are declared in the configuration with no layout or schematic yet, so each stands on the list until it is drawn. What stays is the block and its load, program and powerup benches, and the mode-change study.

## Repository

| path | contents |
|---|---|
| opafusekit/tech/ | SG13G2 layers, PCell-backed templates, placement and routing grids |
| opafusekit/primitives/ | the five primitive generators |
| opafusekit/otp/ | bit cell, column, reference, drivers, decode, sequencer, latch bank and top |
| opafusekit/export.py | laygo2 design to KLayout layout |
| netlists/ | SPICE schematics, one subcircuit per file, written by hand except otp_array.spice, which otp_array.py writes |
| benches/ | the benches (trip, loop, rowdrv and sldrv so far, later load, program and powerup), their shared netlist reader, ngspice session and trip search, the checks that the column's benches make before they simulate (every row's cell wired as the bit cell, no MOS held off by its own gate), and the drivers' shared stimulus and level checks (`benches/drivers.py`) |
| studies/ | short studies outside CI, each recorded in doc/ with the run that made it |
| checks/ | our own checks: the hv gate length of the netlists (finding R8), and the latch-up check that looks for a closed ptap ring on VSS around the bit cells |
| signoff/ | otp64.toml, the locked limits copy and pending |
| tests/ | pytest, with tests/cases (inputs we wrote), tests/fixtures (files from elsewhere) and tests/faults (patches) |
| doc/ | design notes, the primitives' notes, datasheet and the design review table |
| .ci/run | CI: installs the Debian packages, then runs `make test` and `make` |

## CI

`.ci/run` installs the Debian packages it uses, checks that the tools from the machine image are on PATH, and runs `make test` and then `make`. It prints `signoff/pending` before sign-off and fails on SIGNOFF FAIL or ERROR, or when pytest collects no test. It must pass from a fresh clone with an empty HOME:

```
git clone REPO work && cd work && HOME=$(mktemp -d) CI=true bash .ci/run
```

Because `signoff lock` compares our copies with the shared lock folder beside the repository, a test clone needs that folder next to it, as CI has.
