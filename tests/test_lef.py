import re

import pytest

from aralia.blocks import SramBitcell, TfsPixel
from aralia.blocks.tfs_pixel import DIRECTIONS
from aralia.layout import Box, Layout
from aralia.lef import PIN_KINDS, AbstractError, abstract_script, block_abstract, pin_shape


def tagged(*tracks: Box) -> Layout:
    layout = Layout("cell")
    for track in tracks:
        layout.paint("m2", track, "A")
    layout.paint("m2", Box(0, 1000, 2000, 1140), "B")
    layout.label("A", "m2", Box(0, 0, 300, 140), 1)
    layout.label("B", "m2", Box(0, 1000, 300, 1140), 2)
    return layout


def pins(script: str) -> dict[str, tuple[str, str, str]]:
    """Each stretched label of a script with its box, class and use."""
    found = re.findall(r"box values (.+)\nlabel (\w+) c m\d\nport make \d+\nport \2 class (\w+)\nport \2 use (\w+)",
                       script)
    return {name: (box, port_class, use) for box, name, port_class, use in found}


# PIN SHAPES

@pytest.mark.parametrize("tracks", [(Box(0, 0, 2000, 140), Box(0, 0, 600, 140)),
                                    (Box(0, 0, 600, 140), Box(0, 0, 2000, 140))])
def test_pin_is_the_largest_piece_under_its_label_in_either_order(tracks):
    layout = tagged(*tracks)
    assert pin_shape(layout, layout.labels[0]).box == Box(0, 0, 2000, 140)


def test_metal_of_another_net_under_a_label_is_no_pin():
    layout = tagged()
    with pytest.raises(AbstractError, match="no m2 of net A under its port label"):
        pin_shape(layout, layout.labels[0])


def test_metal_that_covers_only_part_of_the_label_is_no_pin():
    layout = tagged(Box(100, 0, 2000, 140))
    with pytest.raises(AbstractError, match="net A"):
        pin_shape(layout, layout.labels[0])


# SCRIPT

def test_each_label_is_stretched_over_its_track_with_its_kind():
    script = abstract_script(tagged(Box(0, 0, 2000, 140)), {"A": "in", "B": "open drain"}, "out.lef")
    assert pins(script) == {"A": ("0.000um 0.000um 2.000um 0.140um", "input", "signal"),
                            "B": ("0.000um 1.000um 2.000um 1.140um", "tristate", "signal")}
    assert script.count("erase labels") == 2
    assert script.rstrip().endswith("lef write out.lef -hide\nquit -noprompt")


def test_pin_kinds_must_name_every_port_and_no_other():
    with pytest.raises(AbstractError, match="differ in B"):
        abstract_script(tagged(Box(0, 0, 2000, 140)), {"A": "in"}, "out.lef")
    with pytest.raises(AbstractError, match="differ in C"):
        abstract_script(tagged(Box(0, 0, 2000, 140)), {"A": "in", "B": "in", "C": "in"}, "out.lef")


def test_unknown_pin_kind_fails():
    with pytest.raises(AbstractError, match="unknown kind 'supply'"):
        abstract_script(tagged(Box(0, 0, 2000, 140)), {"A": "in", "B": "supply"}, "out.lef")


def test_pixel_pins_run_the_whole_cell_with_power_and_ground_marked(kit):
    found = pins(block_abstract(TfsPixel(), kit))
    assert list(found) == list(TfsPixel.ports)
    assert found["VDD"][1:] == ("inout", "power") and found["VSS"][1:] == ("inout", "ground")
    assert found["COLREQB"][0].split()[1::2] == ["0.000um", "20.000um"]
    for port in ("VDD", "VSS", "RST", "RSTB", "ROWACK", "ROWACKB", "ROWREQB"):
        assert found[port][0].split()[0::2] == ["0.000um", "20.000um"]
    assert all(found[port][1:] == PIN_KINDS[DIRECTIONS[port]] for port in found)


def test_block_without_pin_directions_has_no_abstract(kit):
    with pytest.raises(AbstractError, match="sram_bitcell"):
        block_abstract(SramBitcell(), kit)
