Layout check
============

The layout check reads the built GDS of a cell and the cell's match.toml, and judges every matched group that match.toml declares. It extracts the devices of the flattened GDS with Magic, which gives each transistor's gate position and terminal nets, and reads the tap, well and metal layers of the same GDS with KLayout. It never reads what the generators recorded about their own placement.

Run it as::

    python -m lufoc.check CELL --gds build/gds/CELL.gds --match cells/CELL/match.toml

It prints a verdict for each group and a last line with the cell's verdict. The exit status is 0 when every group and the nets pass, 1 when one fails and 2 when the check cannot run (a missing or garbled input, a group that matches no device, a Magic failure or a line of Magic's output that it cannot read).

Writing match.toml
------------------

You write match.toml from the schematic. It holds one [[group]] table for each matched group and, optionally, one [nets] table::

    [[group]]
    name = "input_pair"
    order = "ABAB/BABA"
    ring = "ptap"
    dummies = true
    sides.A = {d = "fold_p", g = "inp", s = "tail"}
    sides.B = {d = "fold_n", g = "inn", s = "tail"}

    [nets]
    switching = ["phi1", "clk"]
    quiet = ["vcalp", "vcaln"]

.. list-table::
   :header-rows: 1

   * - key
     - value
   * - name
     - the group's name, letters, digits and underscores, unique in the file
   * - order
     - "ABBA" (every row mirror symmetric) or "ABAB/BABA" (two rows or more, symmetric under a half turn)
   * - ring
     - "ptap" (p+ tap diffusion) or "ntap" (n+ tap in n-well), the ring that must surround the group
   * - dummies
     - true when every row of the group must end in a dummy at both ends
   * - sides
     - two or more sides, each named by one capital letter, each with exactly the nets d, g and s
   * - dnwell
     - optional, true when every device of the group must lie in deep n-well
   * - switching, quiet
     - in [nets], the nets that must keep clear of each other


Net names are those of the flattened layout, which come from the labels of the
cell and of the cells that it places. A name in match.toml matches a layout net
that carries the label itself or carries it inside a placed cell (fold_p matches
input_pair.fold_p), so a name may hold no dot or slash. A transistor belongs to
a side when its gate is on the side's g net and its two diffusion terminals are
on the side's d and s nets, in either order. Any other key, a wrong type or a
side that two groups could both claim is refused.

What fails a group
------------------

.. list-table::
   :header-rows: 1

   * - rule
     - fails when
   * - size
     - the group's transistors differ in model, width or length
   * - centroid
     - two sides' centroids lie more than 1 % of the group's extent apart; with more than two sides, a side's centroid lies more than 1 % of the extent from the group's centre
   * - order ABBA
     - the sides along a row, over the group's own devices, do not read the same backwards
   * - order ABAB/BABA
     - the group has one row, or a device's image under a half turn about the group's centre is not a device of its own side
   * - dummies
     - a row does not end, on each side, in a dummy of the group's size
   * - ring
     - no merged tap polygon of the declared kind holds every device of the group in its holes
   * - dnwell
     - a device of the group lies partly outside the deep n-well (GDS 64/18)
   * - nets
     - a switching net lies within 2 um of a quiet net on one metal layer, or overlaps it on the metal layer above or below


A device's position is the centre of its gate (poly over diffusion) in the GDS.
The group's extent is the longer side of the box around the gates of its devices,
and its centre is the centre of that box. Rows run along x, and a row holds the
devices whose gates overlap in y. The end of a row is found by walking outwards
from the group's outermost device over transistors of the same row whose gates
lie no further apart than twice the smallest gap between neighbours of the
group. A dummy is a transistor of the group's size whose gate, drain and source
are on one net, or whose gate is on its body's net.

You can run one cell with ``make check`` (every cell that has a ``match.toml``) or the command above. ``--work FOLDER`` keeps Magic's files.
