Layout check
============

The layout check reads the built GDS of a cell and the cell's match.toml, and judges every matched group, resistor ladder and pair of nets that match.toml declares. It flattens the GDS in Magic and extracts it, which gives each transistor's gate position, each resistor segment's position and the terminal nets of every device, and with pairs declared also the wiring capacitance. It reads the tap, well and metal layers of the same GDS with KLayout. It never reads what the generators recorded about their own placement.

Run it as::

    python -m lufoc.check CELL --gds build/gds/CELL.gds --match cells/CELL/match.toml

It prints a verdict for each group, ladder and pair and a last line with the cell's verdict. The exit status is 0 when everything passes, 1 when something fails and 2 when the check cannot run (a missing or garbled input, a net name that matches no net or several, a group that matches no device, a ladder side whose chain of segments cannot be traced, a Magic failure or a line of Magic's output that it cannot read).

You can run every cell that has a match.toml with ``make check``. ``--work FOLDER`` keeps Magic's files.

Net names
---------

A net is named by its place in the hierarchy. A net of the top cell carries its own label (``out1p``). A net that exists only inside a placed cell is named by the instance path and the label, joined by slashes as Magic's ext2spice joins them when it flattens a netlist (``opamp_p/tail``, ``opamp_p/input_pair/tail``). The two placed op-amps of ``ia_amp`` each hold a net ``tail``, and these stay two nets.

A name in match.toml is matched as follows:

- A path (``opamp_p/tail``) matches exactly the net that carries it.
- A plain name matches the top cell's net of that label, or else the one net that carries it as the last part of a path (``fold_p`` finds ``input_pair/fold_p``).
- A plain name that matches two nets or more is refused, and the message lists their paths. Write the path of the one you mean.

The instance names are those that Magic writes into the GDS (property 61), and the check refuses a placed cell without one. Magic's flatten joins the path with dots, so a label or instance name that holds a dot or a slash is refused, because its net could not be told from a path.

The metal is connected through the vias from li1 to met5. A via above the capm layer of a MIM capacitor joins its top plate to the metal above, not to the bottom plate below, so the two plates stay two nets.

Writing match.toml
------------------

You write match.toml from the schematic. It holds [[group]] tables for transistor groups, [[ladder]] tables for resistor ladders and, optionally, one [nets] table, in any mix::

    [[group]]
    name = "input_pair"
    order = "ABAB/BABA"
    ring = "ptap"
    dummies = true
    sides.A = {d = "fold_p", g = "inp", s = "tail"}
    sides.B = {d = "fold_n", g = "inn", s = "tail"}

    [[ladder]]
    name = "r_f"
    order = "mirror"
    ring = "ptap"
    dummies = true
    sides.P = {a = "out1p", b = "fbp"}
    sides.N = {a = "out1n", b = "fbn"}
    centre = {a = "fbp", b = "fbn"}

    [nets]
    pairs = [["outp", "outn"], ["fbp", "fbn"]]
    switching = ["phi1", "clk"]
    quiet = ["vcalp", "vcaln"]

.. list-table:: [[group]]
   :header-rows: 1

   * - key
     - value
   * - name
     - the group's name, letters, digits and underscores, unique among the groups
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

.. list-table:: [[ladder]]
   :header-rows: 1

   * - key
     - value
   * - name
     - the entry's name, letters, digits and underscores, unique among the ladders
   * - order
     - "mirror" (every row reads backwards as itself with the two sides exchanged)
   * - ring
     - "ptap" or "ntap", the ring that must surround the segments
   * - dummies
     - true when every row of the ladder must end in a dummy segment at both ends
   * - sides
     - exactly two sides, each named by one capital letter, each one resistor between its nets a and b
   * - centre
     - optional, one resistor between its nets a and b that must lie on the sides' common centroid (R_G of stage 1)

.. list-table:: [nets]
   :header-rows: 1

   * - key
     - value
   * - pairs
     - pairs of nets that must see the same wiring, each a list of two names
   * - switching
     - nets that a quiet net must keep clear of, and whose coupling to the two nets of each pair must match
   * - quiet
     - nets that must keep clear of the switching nets

Without pairs, [nets] needs both switching and quiet. With pairs, both are optional, but quiet nets need switching nets. A net belongs to one pair at most and is never both in a pair and switching.

A transistor belongs to a side of a group when its gate is on the side's g net and its two diffusion terminals are on the side's d and s nets, in either order. A resistor of a ladder is the chain of res_xhigh_po segments in series from its net a to its net b. The check follows the extracted segments from a, through inner nets that meet exactly two segment heads, no other device and no label, until it reaches b. One physical ladder can hold two entries, as the stage-2 ladder of ``ia_amp`` holds R3 and R4 of both sides.

Any other key, a wrong type, a side that two groups could both claim, two resistors between the same nets or a segment that two ladders claim is refused.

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

A device's position is the centre of its gate (poly over diffusion) in the GDS. The group's extent is the longer side of the box around the gates of its devices, and its centre is the centre of that box. Rows run along x, and a row holds the devices whose gates overlap in y. The end of a row is found by walking outwards from the group's outermost device over transistors of the same row whose gates lie no further apart than twice the smallest gap between neighbours of the group. A dummy is a transistor of the group's size whose gate, drain and source are on one net, or whose gate is on its body's net.

What fails a ladder
-------------------

.. list-table::
   :header-rows: 1

   * - rule
     - fails when
   * - size
     - the entry's segments (sides and centre) differ in model or body size
   * - centroid
     - the two sides' centroids lie more than 1 % of the entry's extent apart
   * - centre
     - the centre resistor's centroid lies more than 1 % of the extent from the centroid of both sides' segments
   * - rows
     - a row holds a different number of segments of the two sides
   * - order
     - in a row, a segment has no segment of the other side (a centre segment no centre segment) at its mirror image about the row's centre, within one GDS grid step
   * - dummies
     - a row does not end, on each side, in a dummy segment of the entry's size
   * - pitch
     - the rows' pitches differ by more than 0.01 um
   * - ring
     - no merged tap polygon of the declared kind holds every segment of the entry in its holes

A segment's position is the centre of its body (poly over the poly resistor marker, GDS 66/13). The entry's extent is the longer side of the box around its segments. A row holds the entry's segments whose bodies overlap in y, and rows are counted from the bottom. The row's centre is the middle of the entry's segments in that row, and the row reads as a sequence of side letters, with c for a centre segment. The ends of a row are found as for a group, over segments of any resistor. A dummy segment has both heads on one net (the ring's net in the library's ladders). Pitch is taken between the rows that hold segments of the entry.

What fails a pair
-----------------

Each pair's line gives both nets' total wiring capacitance, their difference and the limit, and for each switching net both couplings, their difference and the limit.

.. list-table::
   :header-rows: 1

   * - rule
     - fails when
   * - total
     - the two nets' totals differ by more than 5 % of the larger total or 2 fF, whichever is larger
   * - coupling
     - the two nets' couplings to one switching net differ by more than 1 fF

A net's total is the sum of every capacitor on it in the flat netlist that ext2spice writes from Magic's extraction of the flattened cell, with capacitance and coupling extracted and no threshold (``ext2spice cthresh 0``). It holds the capacitance to the substrate and to every other net. A net of a pair with no capacitance at all is an error. The cell is flattened before the extraction because Magic's hierarchical extraction of the same GDS gives 1 % to 4 % less capacitance to the substrate on the nets of ``ia_amp``, while the couplings between nets agree to 0.01 fF.

The pairs of ``ia_amp`` at commit f3bdcce, whose layout is that of eabf8e0, read as follows with ``python -m lufoc.check ia_amp --gds build/gds/ia_amp.gds --match cells/ia_amp/match.toml``:

.. list-table::
   :header-rows: 1

   * - pair
     - side p (fF)
     - side n (fF)
     - difference (fF)
     - limit (fF)
   * - inp, inn
     - 106.3
     - 128.6
     - 22.3
     - 6.4
   * - fbp, fbn
     - 161.8
     - 183.9
     - 22.1
     - 9.2
   * - out1p, out1n
     - 312.0
     - 342.9
     - 30.9
     - 17.1
   * - sump, sumn
     - 161.2
     - 114.6
     - 46.6
     - 8.1
   * - outp, outn
     - 242.0
     - 304.3
     - 62.3
     - 15.2

What fails the nets
-------------------

.. list-table::
   :header-rows: 1

   * - rule
     - fails when
   * - nets
     - a switching net lies within 2 um of a quiet net on one metal layer, or overlaps it on the metal layer above or below

This rule reads the metal of the GDS with KLayout and runs only when quiet nets are declared.
