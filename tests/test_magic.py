"""Magic Tcl writer"""

import pytest

from lufoc import magic
from lufoc.magic import LayoutError, Rect


def test_coordinates_snap_to_the_grid():
    rect = Rect(0.1 + 0.2, 1.0021, 2.0, 3.0049)
    assert rect.as_tuple() == (0.3, 1.0, 2.0, 3.005)
    assert magic.snap_up(4.8901) == 4.895
    assert magic.microns(0.3000000004) == "0.300um"


def test_around_keeps_its_size_between_grid_points():
    rect = Rect.around(1.0025, 2.0025, 0.26)
    assert rect.width == 0.26 and rect.height == 0.26


def test_swapped_corners_are_refused():
    with pytest.raises(LayoutError, match="swapped"):
        Rect(1, 0, 0, 1)


def test_via1_is_sized_by_the_rules():
    contacts, pads = magic.via_contacts("met1", "met2", x=0, y=0)
    (contact, area), = contacts
    assert contact.magic == "via1"
    assert area.width == 0.26
    assert pads["met1"].width == pads["met2"].width == 0.32


def test_via_stack_pads_each_layer_by_its_largest_enclosure():
    contacts, pads = magic.via_contacts("li", "met3", x=1, y=1)
    assert [contact.magic for contact, _ in contacts] == ["mcon", "via1", "via2"]
    assert pads["li"].width == 0.17
    assert pads["met1"].width == 0.32
    assert pads["met2"].width == pytest.approx(0.37)
    assert pads["met3"].width == pytest.approx(0.33)


def test_via_area_too_small_is_refused():
    with pytest.raises(LayoutError, match="smaller than"):
        magic.via_contacts("met1", "met2", Rect(0, 0, 0.2, 0.5))


def test_via_must_run_upwards():
    with pytest.raises(LayoutError, match="upwards"):
        magic.via_contacts("met2", "met1", x=0, y=0)


def test_wire_paints_each_segment_past_its_ends():
    script = magic.Script("wires")
    shapes = script.wire("met2", [(0, 0), (0, 2), (3, 2)], width=0.2)
    assert [shape.as_tuple() for shape in shapes] == [(-0.1, -0.1, 0.1, 2.1), (-0.1, 1.9, 3.1, 2.1)]


def test_diagonal_wire_is_refused():
    with pytest.raises(LayoutError, match="Manhattan"):
        magic.Script("wires").wire("met1", [(0, 0), (1, 1)])


def test_narrow_metal_is_refused():
    with pytest.raises(LayoutError, match="narrower"):
        magic.Script("narrow").rect("met3", Rect(0, 0, 0.2, 2))


def test_unknown_layer_is_refused():
    with pytest.raises(LayoutError, match="unknown layer"):
        magic.Script("layers").paint("met9", Rect(0, 0, 1, 1))


def test_names_that_tcl_would_misread_are_refused():
    with pytest.raises(LayoutError, match="cell name"):
        magic.Script("a b")
    with pytest.raises(LayoutError, match="net name"):
        magic.Script("labels").label("A;B", "met1", Rect(0, 0, 1, 1))


def test_bus_labels_are_braced():
    script = magic.Script("labels")
    script.label("TRIM[5]", "met2", Rect(0, 0, 1, 1))
    assert "label {TRIM[5]} c metal2" in script.text()


def test_port_carries_its_index():
    script = magic.Script("ports")
    script.port("VDD", "met1", Rect(0, 0, 1, 1), 3, use="power")
    text = script.text()
    assert "label VDD c metal1\nport make 3\nport use power" in text


def test_gencell_is_made_once_and_placed_by_its_origin():
    script = magic.Script("cells")
    parameters = {"w": 2.0, "l": 1.0, "nf": 1}
    first = script.gencell("sky130_fd_pr__nfet_g5v0d10v5", parameters)
    second = script.gencell("sky130_fd_pr__nfet_g5v0d10v5", parameters)
    assert first == second
    script.place(first, "left", 1.0, 2.0, "FN", Rect(-1, -1, 2, 1))
    text = script.text()
    assert text.count("magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 w 2 l 1 nf 1") == 1
    assert f"box values 1.000um 2.000um 1.000um 2.000um\ngetcell {first} h child 0 0\nidentify left" in text
    assert first.startswith("$lufoc_device(")
    assert script.extent().as_tuple() == (-1.0, 1.0, 2.0, 3.0)


def test_instance_placed_twice_is_refused():
    script = magic.Script("cells")
    script.place("unit", "one", 0, 0)
    with pytest.raises(LayoutError, match="placed twice"):
        script.place("unit", "one", 5, 0)


def test_moved_drawing_keeps_its_shapes():
    drawing = magic.Drawing()
    drawing.rect("met1", Rect(0, 0, 1, 1))
    drawing.via("met1", "met2", x=0.5, y=0.5)
    drawing.label("A", "met1", Rect(0, 0, 1, 1))
    moved = drawing.moved(2.0, -1.0)
    assert moved.extent().as_tuple() == (2.0, -1.0, 3.0, 0.0)
    script = magic.Script("top")
    script.extend(moved)
    assert "box values 2.000um -1.000um 3.000um 0.000um\npaint metal1" in script.text()


def test_via3_reaches_metal4():
    contacts, pads = magic.via_contacts("met3", "met4", x=0, y=0)
    (contact, area), = contacts
    assert contact.magic == "via3"
    assert area.width == 0.32
    assert pads["met4"].width == pytest.approx(0.33)


def test_gencell_of_other_parameters_is_another_device():
    script = magic.Script("cells")
    first = script.gencell("sky130_fd_pr__nfet_g5v0d10v5", {"w": 2.0, "l": 1.0})
    second = script.gencell("sky130_fd_pr__nfet_g5v0d10v5", {"w": 2.0, "l": 2.0})
    assert first != second


def test_cell_name_carries_its_words_and_a_digest():
    first = magic.cell_name("pair", {"w": 2.0, "l": 1.0}, ["nfet", "w2", "l0.5"])
    assert first.startswith("pair_nfet_w2_l0p5_")
    assert magic.cell_name("pair", {"l": 1.0, "w": 2.0}, ["nfet", "w2", "l0.5"]) == first
    assert magic.cell_name("pair", {"w": 2.0, "l": 1.5}, ["nfet", "w2", "l0.5"]) != first


def test_cached_cell_is_drawn_once(monkeypatch):
    monkeypatch.setattr(magic, "LIBRARY", {})
    drawn = []

    def draw():
        drawn.append(1)
        return magic.Cell("once")
    assert magic.cached("once", draw) is magic.cached("once", draw)
    assert len(drawn) == 1


def test_cached_cell_of_another_name_is_refused(monkeypatch):
    monkeypatch.setattr(magic, "LIBRARY", {})
    with pytest.raises(LayoutError, match="asked for once, drew other"):
        magic.cached("once", lambda: magic.Cell("other"))


def test_cell_that_places_itself_is_refused(tmp_path):
    cell = magic.Cell("loop")
    cell.paint("met1", Rect(0, 0, 1, 1))
    cell.finish()
    top = magic.Cell("top")
    top.instance(cell, "child", 0, 0)
    cell.children["top"] = top
    with pytest.raises(LayoutError, match="top places itself"):
        magic.run(top, tmp_path)


def test_mag_lines_scale_and_sections():
    text = "magic\ntech sky130A\nrect 0 0 2 2\nmagscale 1 2\n<< metal1 >>\nrect 0 0 4 8\n<< end >> x\nrect 0 0 4 4\n"
    lines = list(magic.mag_lines(text))
    assert [(section, words[0]) for section, words, _ in lines] == [
        (None, "magic"), (None, "tech"), (None, "rect"), ("metal1", "rect"), (None, "rect")]

    # whole lambda before magscale, half lambda after it
    assert lines[2][2]("2") == pytest.approx(0.02)
    assert lines[3][2]("8") == pytest.approx(0.04)


def test_mag_lines_refuse_a_garbled_magscale():
    with pytest.raises(ValueError):
        list(magic.mag_lines("magscale one 2\n"))
