# Lufoc

Lufoc is a Python library of matched layout primitives for the SKY130 g5v0d10v5 devices at 3.3 V. The primitives write Magic Tcl: common-centroid pairs, rows of unit fingers, cascode mirrors, unit-current arrays, res_xhigh_po ladders with dummies, MIM pairs and guard rings. The library is proved by `ia_top`, a calibrated instrumentation amplifier with a 6-bit trim DAC for on-chip differential temperature sensors. Every cell is drawn by the library, extracted by Magic, compared with its schematic by netgen and simulated again after extraction.

## Getting started

You need a machine with Magic, Netgen, ngspice and KLayout on the PATH, the SKY130A PDK under `$PDK_ROOT`, Python 3.11 or newer, and the sign-off tool `signoff`. The project's sign-off is `signoff` alone, and only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason.

Two commands do all of the set-up and the work:

```
make         # builds every layout, netlist and testbench into build/ and runs signoff
make test    # runs the library's tests
```

Both create a Python environment in `build/venv` that holds the library itself (`pip install -e .`) and the packages that `pyproject.toml` names, so `build/venv/bin/python` imports `lufoc` from any folder. `.ci/run` runs both commands, checks the verdict and prints the pending list.

## Primitives

Each primitive is a function that takes its sizes as keyword arguments, draws a Magic cell of its own and returns it with its ports: for each net, the layer and the rectangle where it may be joined. Every size must be given, and a bad one is refused with the parameter's name in the message. A cell is named from its parameters, so a primitive drawn twice with the same sizes is one cell placed twice.

| primitive | state |
| --- | --- |
| `common_centroid_pair` | built: two matched transistors in ABBA or ABAB/BABA order, with dummies, matched rails and a guard ring |
| `device_row` | built: unit fingers of one size in the order of a pattern, in one or more rows, with rails, dummies if asked and a guard ring |
| `guard_ring` | built: a closed p-tap or n-tap ring with tap straps between rows |
| `mim_capacitor` | built: one cap_mim_m3_1 with both plates on metal 2 |
| cascode mirror | planned |
| unit-current array | planned |
| res_xhigh_po ladder with dummies | planned |
| MIM pair | planned |

`lufoc.assembly` places the groups of a cell in two columns either side of a channel of metal-3 trunks, one trunk for each net that joins two groups or leaves the cell, and labels the cell's ports on the trunks. A cell's `layout.py` holds only its tables: the groups of its schematic's devices, the order of the two columns, the order of the trunks and the ports.

## Drawing your own cell

The example below draws a PMOS input pair in its ring and a row of unit fingers for its tail source, joins them in one column and runs Magic's DRC and extraction. Run it with `build/venv/bin/python` from any folder; the generated device cells are kept in `build/devices` below that folder. The test `tests/test_readme.py` runs this block as it stands.

```python
from lufoc import assembly, magic
from lufoc.primitives import common_centroid_pair, device_row

# A PMOS input pair, four fingers a side in ABBA order, in an n-tap ring
pair = common_centroid_pair(device="pfet", w=4.0, l=1.0, fingers=4, order="ABBA",
                            drain_a="outp", gate_a="inp", source_a="tail",
                            drain_b="outn", gate_b="inn", source_b="tail", ring_net="vdd")

# Its tail source, a row of four unit fingers with a dummy at each end
source = device_row(device="pfet", w=4.0, l=2.0, pattern="TTTT", dummies=True, ring_net="vdd",
                    nets={"T": {"d": "tail", "g": "bias", "s": "vdd"}})

# One column, joined by a metal-3 trunk for each net
cell = assembly.assemble("my_stage", {"pair": pair, "source": source}, left=["source", "pair"], right=[],
                         trunks=["bias", "vdd", "tail", "inp", "inn", "outp", "outn"],
                         ports={"inp": ("input", "signal"), "inn": ("input", "signal"),
                                "outp": ("output", "signal"), "outn": ("output", "signal"),
                                "bias": ("input", "signal"), "vdd": ("inout", "power")})
build = magic.run(cell, "build/my_stage")
print("DRC errors:", magic.drc(cell.cell, build.folder))
print("netlist:", magic.extract(cell.cell, build.folder))
```

A pair's `fingers` counts the units of one side. In a `device_row` pattern each capital letter is one unit of the device that `nets` gives for it, `D` is an extra dummy and a slash starts the next row down. Give `pairs=[("A", "B")]` for two devices of a row that must match, so that their rails lie at equal distance from the devices. For a cell of the project, write the groups into the tables of `cells/NAME/layout.py` as `cells/ia_opamp/layout.py` does, and the sizes into `cells/NAME/sizes.toml`.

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
signoff sim signoff/lufoc.toml offset --schematic --samples 40
```

The `opamp` testbench measures the op-amp's loops, noise and linear range at every corner, and the `offset` testbench, its gain-of-20 loop alone, serves the mismatch samples.

`signoff/crossings.toml` holds the corners that cross the specification's four. It is run by hand, not in CI, for example `signoff sim signoff/crossings.toml opamp --corner ss_cold`.
