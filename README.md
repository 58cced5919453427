# Lufoc

Lufoc is a Python library of matched layout primitives for the SKY130 g5v0d10v5 devices at 3.3 V. The primitives write Magic Tcl: common-centroid pairs, rows of unit fingers, cascode mirrors, unit-current arrays, res_xhigh_po ladders with dummies, MIM pairs and guard rings. The library is proved by `ia_top`, a calibrated instrumentation amplifier with a 6-bit trim DAC for on-chip differential temperature sensors. Every cell is drawn by the library, extracted by Magic, compared with its schematic by netgen and simulated again after extraction.

## Getting started

You need a machine with Magic, Netgen, ngspice and KLayout on the PATH, the SKY130A PDK under `$PDK_ROOT`, Python 3.11 or newer, and the sign-off tool `signoff`. The project's sign-off is `signoff` alone, and only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason.

Two commands do all of the set-up and the work:

```
make         # builds every layout, netlist and testbench into build/ and runs signoff
make test    # runs the library's tests
```

Both create a Python environment in `build/venv` with the packages that `pyproject.toml` names. `.ci/run` runs both commands, checks the verdict and prints the pending list.

## Repository

| folder | contents |
| --- | --- |
| `lufoc/` | the library: Magic Tcl writer, device wrappers, primitives and netlist rendering |
| `cells/NAME/` | each cell's `layout.py`, `schematic.spice.j2` and `sizes.toml` |
| `benches/` | testbench templates |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the library's tests, with inputs in `tests/cases` and planted faults in `tests/faults` |
| `doc/` | cell guides, design review, corner crossings and CI times |

Every device size of a cell lives in its `sizes.toml`, which both the layout script and the schematic template read. Build outputs (GDS, Magic files, netlists, simulation results) stay in `build/` and are never committed.

## Sign-off

`signoff/lufoc.toml` lists the cells built so far and the testbenches. It includes `signoff/lufoc.limits.toml`, the specification, which is a locked copy and must not be edited, and `signoff/rows.toml`, the project's own rows. `signoff lock` compares the locked limits and the pending list with their originals. Run a single testbench while you work (after `make views`):

```
signoff sim signoff/lufoc.toml opamp --corner ss_hot
signoff sim signoff/lufoc.toml opamp --schematic --samples 40
```

`signoff/crossings.toml` holds the corners that cross the specification's four. It is run by hand, not in CI, for example `signoff sim signoff/crossings.toml opamp --corner ss_cold`.
