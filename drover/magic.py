# ============================================================================
# magic.py: Magic Tcl writer and batch runner
# ============================================================================

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from drover import tech


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Rect:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float
    net: str = ""

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    def overlap(self, other):
        dx = min(self.x2, other.x2) - max(self.x1, other.x1)
        dy = min(self.y2, other.y2) - max(self.y1, other.y1)
        return dx * dy if dx > 0 and dy > 0 else 0.0


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    rect: Rect
    port: int


def _number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


class MagicScript:
    def __init__(self, cell):
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", cell):
            raise LayoutError(f"cell name {cell!r} is not a plain identifier")
        self.cell = cell
        self.rects = []
        self.labels = []

    def rect(self, layer, x1, y1, x2, y2, net=""):
        if layer not in tech.LAYER:
            raise LayoutError(f"layer {layer!r} is not in tech.LAYER")
        for value in (x1, y1, x2, y2):
            if not tech.on_grid(value):
                raise LayoutError(f"{layer} edge {value} is off the {tech.GRID} um grid")
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"{layer} box ({x1}, {y1}, {x2}, {y2}) is empty")
        shape = Rect(layer, round(x1, 3), round(y1, 3), round(x2, 3), round(y2, 3), net)
        self.rects.append(shape)
        return shape

    def label(self, text, layer, x1, y1, x2, y2, port=True):
        """A port label, or with port=False a label that only names the net."""
        shape = Rect(layer, round(x1, 3), round(y1, 3), round(x2, 3), round(y2, 3), text)
        if any(existing.text == text for existing in self.labels):
            raise LayoutError(f"net {text} is labelled twice")
        number = sum(1 for existing in self.labels if existing.port) + 1 if port else 0
        self.labels.append(Label(text, layer, shape, number))
        return shape

    @property
    def ports(self):
        return [label.text for label in self.labels if label.port]

    def place(self, other, dx=0.0, dy=0.0, flip_x=False, nets=None):
        """Copy another script's shapes, mirrored about x = 0 first when
        flip_x is set, then moved by (dx, dy). nets renames the shapes' net
        tags; its labels are not copied."""
        nets = nets or {}
        placed = []
        for shape in other.rects:
            x1, x2 = (-shape.x2, -shape.x1) if flip_x else (shape.x1, shape.x2)
            placed.append(self.rect(shape.layer, x1 + dx, shape.y1 + dy, x2 + dx, shape.y2 + dy,
                                    nets.get(shape.net, shape.net)))
        return placed

    def bbox(self):
        if not self.rects:
            raise LayoutError(f"{self.cell} has no shapes to bound")
        return (min(r.x1 for r in self.rects), min(r.y1 for r in self.rects),
                max(r.x2 for r in self.rects), max(r.y2 for r in self.rects))

    def tcl(self, mag_dir, gds_path):
        lines = [
            "# " + "=" * 76,
            f"# {self.cell}.tcl: Magic batch layout, written by drover",
            "# " + "=" * 76,
            "",
            "drc off",
            "units microns",
            f"cellname rename (UNNAMED) {self.cell}",
            "proc r {layer x1 y1 x2 y2} {",
            "    box ${x1}um ${y1}um ${x2}um ${y2}um",
            "    paint $layer",
            "}",
            "",
            "# shapes",
        ]
        for shape in self.rects:
            coords = " ".join(_number(v) for v in (shape.x1, shape.y1, shape.x2, shape.y2))
            lines.append(f"r {tech.LAYER[shape.layer]} {coords}")

        lines += ["", "# ports and net names"]
        for label in self.labels:
            box = label.rect
            coords = " ".join(_number(v) + "um" for v in (box.x1, box.y1, box.x2, box.y2))
            lines.append(f"box {coords}")
            lines.append(f"label {label.text} FreeSans 0.3 0 0 0 c {tech.LAYER[label.layer]}")
            if label.port:
                lines.append(f"port make {label.port}")

        lines += [
            "",
            "# views",
            "select top cell",
            f"gds write {Path(gds_path).resolve()}",
            f"cd {Path(mag_dir).resolve()}",
            f"save {self.cell}",
            "quit -noprompt",
            "",
        ]
        return "\n".join(lines)


def kit_magic_file(name):
    """A file of the kit's Magic set-up, which must exist."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LayoutError("PDK_ROOT is not set")
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / name
    if not path.is_file():
        raise LayoutError(f"kit Magic file missing: {path}")
    return path


def run_magic(script, log_path, timeout=600):
    """Run one Magic batch script and fail on any error it prints."""
    rcfile = kit_magic_file("sky130A.magicrc")
    try:
        done = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise LayoutError("magic is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise LayoutError(f"magic timed out after {timeout} s on {script}") from error
    output = done.stdout + done.stderr
    Path(log_path).write_text(output)
    errors = [line for line in output.splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        detail = "\n".join(errors[:10]) or f"exit code {done.returncode}"
        raise LayoutError(f"magic failed on {script} (log {log_path}):\n{detail}")
    return output


def write_gds(script, build, name=None):
    """Write the script's cell to build/gds/NAME.gds through Magic, with its
    Tcl and log beside it, and fail unless a GDS came out."""
    build = Path(build)
    name = name or script.cell
    for folder in ("mag", "gds", "tcl", "logs"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    gds = build / "gds" / f"{name}.gds"
    gds.unlink(missing_ok=True)
    tcl = build / "tcl" / f"{name}.tcl"
    tcl.write_text(script.tcl(build / "mag", gds))
    run_magic(tcl, build / "logs" / f"{name}.magic.log")
    if not gds.is_file() or gds.stat().st_size == 0:
        raise LayoutError(f"magic wrote no GDS at {gds}")
    return gds
