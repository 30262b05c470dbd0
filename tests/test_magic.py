# ============================================================================
# test_magic.py: Tcl writer refusals and the Magic runner
# ============================================================================

import pytest

from drover.magic import LayoutError, MagicScript, run_magic


def test_refuses_off_grid_edge():
    with pytest.raises(LayoutError, match="met3 edge 0.0025"):
        MagicScript("x").rect("met3", 0.0025, 0, 1, 1)


def test_refuses_empty_box():
    with pytest.raises(LayoutError, match="empty"):
        MagicScript("x").rect("met3", 1, 0, 1, 1)


def test_refuses_unknown_layer():
    with pytest.raises(LayoutError, match="nokit_metal"):
        MagicScript("x").rect("nokit_metal", 0, 0, 1, 1)


def test_refuses_bad_cell_name():
    with pytest.raises(LayoutError, match="cell name"):
        MagicScript("a b")


def test_refuses_port_labelled_twice():
    script = MagicScript("x")
    script.label("A", "met2", 0, 0, 1, 1)
    with pytest.raises(LayoutError, match="twice"):
        script.label("A", "met2", 2, 0, 3, 1)


def test_bbox_spans_every_shape():
    script = MagicScript("x")
    script.rect("met2", 0.5, 1, 2, 3)
    script.rect("met3", -1, 2, 1, 4.5)
    assert script.bbox() == (-1, 1, 2, 4.5)


def test_bbox_of_empty_script_raises():
    with pytest.raises(LayoutError, match="no shapes"):
        MagicScript("x").bbox()


def test_failed_magic_run_raises(tmp_path):
    script = tmp_path / "broken.tcl"
    script.write_text("box 0um 0um 1um 1um\npaint nokit_layer\nnokit_command\nquit -noprompt\n")
    with pytest.raises(LayoutError, match="magic failed"):
        run_magic(script, tmp_path / "broken.log")


def test_missing_magic_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    script = tmp_path / "empty.tcl"
    script.write_text("quit -noprompt\n")
    with pytest.raises(LayoutError, match="not on PATH"):
        run_magic(script, tmp_path / "empty.log")


def test_missing_pdk_root_raises(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LayoutError, match="PDK_ROOT"):
        run_magic(tmp_path / "any.tcl", tmp_path / "any.log")
