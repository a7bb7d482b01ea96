# stenmag

stenmag is a Tcl package that runs inside Magic 8.3. It tiles hand-drawn sky130 leaf cells into the ALIGN set of analog layout primitives on a placement grid, and it will assemble from them a 16-row charge-domain compute-in-memory column. The primitives and the column are signed off after extraction.

## Commands

| command | what it does |
|---|---|
| `make` | builds every primitive's layout and views into `build/` |
| `make test` | runs every test in `tests/`, the layout checks and both sign-off runs |

`make check` runs only the four layout checks of `checks/` on every built primitive and block, and the footprint check on the two row cells, `make density` prints the density table of `doc/primitives.md`, and `make comparator-stats` runs the comparator's offset and delay over 60 mismatch samples and writes its table into `doc/strongarm.md`.

The test runner ends with a line `N passed, N failed, N listed misses`. A listed miss is a test case that still fails and stays in, named in `tests/misses` with the reason it fails. The runner prints it as a miss and does not fail on it, and it stays there until the check or the design catches the case.

`doc/ci.md` gives each step's time on two cores and on eight. All of these need `PDK_ROOT` set to the folder that holds `sky130A`. `.ci/run` is what CI runs. It installs the system packages it needs, checks for the tools below and calls `make test`.

## Tools

The project needs Magic, netgen, KLayout, ngspice, Python 3 with numpy for `scripts/inl_reference.py` and `scripts/snm_square.py`, and `signoff`, the sign-off command of this workplace. `signoff` judges DRC, LVS, extraction, LEF and the specification table, and the project writes none of those checks itself. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed items, each of them listed in `signoff/pending` with its reason.

## Layout of the repository

| folder | holds |
|---|---|
| `lib/stenmag/` | the package: grid, leaf, place, ring, route, build, export |
| `tech/sky130/` | the rules dict and the hand-drawn leaf cells |
| `checks/` | the grid, centroid, dummies, rings and footprint checks, in plain Tcl |
| `primitives/` | one folder for each reference instance, with its params and SPICE subcircuit |
| `blocks/` | each block's schematic and the Tcl script that builds its primitives, places them and routes them |
| `benches/` | ngspice decks for sign-off and characterisation |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `lef/`, `pins/` | committed LEF and pin lists, compared with each rebuild |
| `tests/` | the test runner, its tests and their cases |
| `scripts/` | Magic build scripts, the density table, the comparator statistics, the charge reference of the cap array, the square search of the row's butterfly and the writer of the sweep's parameter sets |
| `doc/` | design notes, the design review table and datasheets (`primitives.md`, `diffpair.md`, `strongarm.md`) |

## Using the package

Inside Magic, from the project's root:

```tcl
lappend auto_path lib
package require stenmag
addpath tech/sky130/leaf
addpath build/mag
set params [source primitives/diffpair/diffpair.params.tcl]
set pins [stenmag::diffpair diffpair $params primitives/diffpair/diffpair.spice]
stenmag::export diffpair $pins
```

`scripts/build_primitive.tcl` does this for one primitive inside Magic and writes its views.
