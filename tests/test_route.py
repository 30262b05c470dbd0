# ============================================================================
# test_route.py: wires and via stacks
# ============================================================================

import pytest

from drover import tech
from drover.magic import MagicScript
from drover.primitives import route
from drover.primitives.mos import DeviceError


def shapes(script, layer):
    return [shape for shape in script.rects if shape.layer == layer]


def test_stack_paints_every_metal_and_via_between():
    script = MagicScript("cell")
    route.stack(script, 1.0, 1.0, "met2", "met5", "n")
    assert sorted({shape.layer for shape in script.rects}) == sorted(
        ["met2", "met3", "met4", "met5", "via2", "via3", "via4"])


def test_stack_pads_meet_the_via_enclosures_and_areas():
    script = MagicScript("cell")
    route.stack(script, 0.0, 0.0, "met1", "met5", "n")
    size = {shape.layer: shape.width for shape in script.rects}
    assert size["met4"] == pytest.approx(tech.CONTACT["via4"])
    assert size["met5"] ** 2 >= 4.0
    assert size["met3"] ** 2 >= 0.24
    for via in ("via1", "via2", "via3", "via4"):
        assert size[via] == pytest.approx(tech.CONTACT[via])


def test_met4_pad_stays_small_under_no_via4():
    script = MagicScript("cell")
    route.stack(script, 0.0, 0.0, "met3", "met4", "n")
    assert shapes(script, "met4")[0].width == pytest.approx(route.PAD["met4"])


@pytest.mark.parametrize("low, high", [("met3", "met3"), ("met4", "met2"), ("poly", "met1"), ("met1", "met6")])
def test_stack_going_nowhere_fails(low, high):
    with pytest.raises(DeviceError):
        route.stack(MagicScript("cell"), 0.0, 0.0, low, high, "n")


def test_wire_reaches_half_its_width_past_each_end():
    script = MagicScript("cell")
    shape = route.wire(script, "met3", 2.0, 1.0, 0.0, 1.0, 0.5, "n")
    assert (shape.x1, shape.y1, shape.x2, shape.y2) == (-0.25, 0.75, 2.25, 1.25)


def test_wire_at_the_least_width_passes_and_under_it_fails():
    route.wire(MagicScript("cell"), "met5", 0.0, 0.0, 0.0, 5.0, route.WIDTH["met5"], "n")
    with pytest.raises(DeviceError, match="under"):
        route.wire(MagicScript("cell"), "met5", 0.0, 0.0, 0.0, 5.0, route.WIDTH["met5"] - 0.005, "n")


def test_slanted_wire_fails():
    with pytest.raises(DeviceError, match="neither"):
        route.wire(MagicScript("cell"), "met3", 0.0, 0.0, 1.0, 1.0, 0.5, "n")


def test_path_turns_at_each_point():
    script = MagicScript("cell")
    route.path(script, "met4", [(0.0, 0.0), (3.0, 0.0), (3.0, 4.0)], 0.5, "n")
    assert len(script.rects) == 2
    assert script.bbox() == (-0.25, -0.25, 3.25, 4.25)
