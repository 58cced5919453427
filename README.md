# Lufoc

Lufoc is a Python library of matched layout primitives for the SKY130 g5v0d10v5 devices at 3.3 V. The primitives write Magic Tcl: common-centroid pairs, rows of unit fingers, cascode mirrors, unit-current arrays, res_xhigh_po ladders with dummies, MIM pairs and guard rings. The library is proved by `ia_top`, a calibrated instrumentation amplifier with a 6-bit trim DAC for on-chip differential temperature sensors. Every cell is drawn by the library, extracted by Magic, compared with its schematic by netgen and simulated again after extraction.

## Getting started

You need a machine with Magic, Netgen, ngspice and KLayout on the PATH, the SKY130A PDK under `$PDK_ROOT`, Python 3.11 or newer, and the sign-off tool `signoff`. The project's sign-off is `signoff` alone, and only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason.

Two commands do all of the set-up and the work:

```
make         # builds every layout, netlist and testbench into build/ and runs signoff
make test    # runs the library's tests
```

Both create a Python environment in `build/venv` that holds the library itself (`pip install -e .`) and the packages that `pyproject.toml` names, so `build/venv/bin/python` imports `lufoc` from any folder. `make test` spreads the test files over every core with pytest-xdist, while Magic, netgen and ngspice keep one thread each. `.ci/run` runs both commands, checks the verdict and prints the pending list.

## Primitives

Each primitive is a function that takes its sizes as keyword arguments, draws a Magic cell of its own and returns it with its ports: for each net, the layer and the rectangle where it may be joined. Every size must be given, and a bad one is refused with the parameter's name in the message. A cell is named from its parameters, so a primitive drawn twice with the same sizes is one cell placed twice.

| primitive | state |
| --- | --- |
| `common_centroid_pair` | built: two matched transistors in ABBA or ABAB/BABA order, with dummies, matched rails and a guard ring |
| `device_row` | built: unit fingers of one size in the order of a pattern, in one or more rows, with rails, dummies if asked and a guard ring |
| `cascode_mirror` | built: a mirror and its cascode in one pattern, each row a `device_row` with dummies and matched rails, joined on metal 3 |
| `resistor_ladder` | built: res_xhigh_po segments side by side at one row pitch with a dummy at both ends of each row, each resistor's segments in series, and a p-tap ring; `matched_pattern` writes the order of matched pairs as mirror images with a common centroid, and such a ladder is wired as a mirror image |
| `guard_ring` | built: a closed p-tap or n-tap ring with tap straps between rows |
| `mim_capacitor` | built: one cap_mim_m3_1 with both plates on metal 2 |
| `unit_current_array` | built: unit current sources and their cascodes in one half-turn symmetric `cascode_mirror` array, each letter's units in parallel, inside a ring of dummies |
| MIM pair | planned |

`lufoc.assembly` places the groups of a cell in two columns either side of a channel of metal-3 trunks, one trunk for each net that joins two groups or leaves the cell, and runs the trunk of each port to the cell's top edge, where the port is labelled. A cell's `layout.py` holds only its tables: the groups of its schematic's devices, the order of the two columns, the order of the trunks and the ports. A group is a pair, a row, a cascode mirror, a unit-current array (its letters' unit counts are the schematic's `m`), a ladder of resistor segments (named `PREFIX_1` to `PREFIX_k` in the schematic, in series order), a capacitor, or another cell of the project, which is placed turned so that its ports face the channel.

A differential cell is drawn by the same module as two mirror images about a vertical axis, with the channel on the axis (`assembly.main_mirrored`). Its `layout.py` gives `ROWS` in place of the two columns: each row is either a group of both sides, centred on the axis with the trunks passing over it on metal 3 and landing on its metal-2 rails, or a pair of sides, the right one drawn as the mirror image of the left. A side may hold several columns of groups, those further out reaching the channel over the nearer ones. `TRUNKS` lists the trunks from the axis outwards, each a pair of nets at equal distance from the axis or a net with one trunk on each side, and `CENTRE` the few single trunks nearest the axis. A cell of the project on the axis takes the last row and is joined through jogs to the ports on its top edge. `ia_ota_fd` and `ia_amp` are drawn this way.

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

Every testbench prints ngspice's resource use at its end. `python -m lufoc.runlog check build/signoff/lufoc/spec --record benches/fill_in.toml` reads the log of every run of a sign-off and fails a run that went through true gmin stepping, met a singular matrix or has more than three times the fill-in that `benches/fill_in.toml` records for its testbench; `.ci/run` runs it after `make`. When a testbench changes its circuit, write the record again from clean runs at tt with `python -m lufoc.runlog record --out benches/fill_in.toml FOLDER...`, one `signoff sim --out` folder's `spec` for each testbench.

The `opamp` testbench measures the op-amp's loops, noise and linear range at every corner, and the `offset` testbench, its gain-of-20 loop alone, serves the mismatch samples. The `amp` testbench runs the signal path `ia_amp` with 10 pF on each output: gain, the bandwidth of each stage, the linear range and swing at +-5 mV, the response from -12 mV to +12 mV, and the common-mode loop of stage 2. The `dac` testbench runs the trim DAC `trim_dac` through all 64 codes with its output held at 1.3 V, and `benches/dac.py` turns the currents into the DNL, the smallest step, the pedestal and full-scale currents and the settling time after a code step (see `doc/trim_dac.rst`).

## Layout check

`make check` (part of `make`) runs `python -m lufoc.check` on every cell that has a `cells/NAME/match.toml`. The check reads the cell's GDS alone: Magic extracts its devices with their positions and nets, and KLayout reads its tap, well and metal layers. It fails a matched group whose sides' centroids lie more than 1 % of the group's extent apart, whose rows are not symmetric as its declared order asks (ABBA: each row reads the same backwards; ABAB/BABA: a half turn maps the group onto itself), whose rows lack a dummy at either end, or that no closed tap ring of the declared kind surrounds. It also holds devices declared in deep n-well and keeps declared switching nets clear of quiet ones. It judges the matched resistors of a ladder as it judges a group (centroids, the centre resistor on their centroid, the same rows, mirror order, dummies, one row pitch, ring), and it holds each declared pair of nets to the same extracted wiring capacitance, within 5 % of the larger or 2 fF, and the same coupling to every switching net, within 1 fF. Nets are named by their place in the hierarchy (`opamp_p/tail`), so that the same label in two placed cells stays two nets. `tests/test_stacked_floorplan.py` puts the first, stacked floorplan of `ia_amp` back in a copy and expects its pairs to fail. You write `match.toml` from the schematic, in the format that `doc/layout_check.rst` describes. The fault `mirror_side_by_side` in `signoff/lufoc.toml` draws the load mirror of `ia_ota_fd` side by side and must fail the check. The fault `dac_unit_doubled` gives bit 0 of `trim_dac` twice its unit width and must fail the row `dnl`.

`signoff/crossings.toml` holds the corners that cross the specification's four. It is run by hand, not in CI, for example `signoff sim signoff/crossings.toml opamp --corner ss_cold`.

`signoff/knee.toml` runs the `knee` study of `ia_amp` at the knee of stage 2's saturation, also by hand and not in CI, with `benches/knee.py` reading its figures (see `doc/ia_amp.rst`).
