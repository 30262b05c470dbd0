# ============================================================================
# headroom.py: VDS - VDSAT of every OTA device over the range
# ============================================================================

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from drover.gmid import SweepError, corners, model_header, printed_values, run_ngspice
from drover.netlist import NetlistError, subcircuits

LIMIT_V   = 0.050
OFFSETS   = (0.0, 0.2, -0.2)
QUANTITIES = ("id", "vds", "vdsat", "gm", "gds", "cgg", "cgdo", "capbd")

PRIMITIVE = re.compile(r"^sky130_fd_pr__([np]fet_\w+)$")
PASSIVE   = re.compile(r"^sky130_fd_pr__(res|cap)_\w+$")


class HeadroomError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Device paths from the netlist
# ---------------------------------------------------------------------------

def device_paths(text, top, prefix="xdut"):
    """ngspice names of every MOS below top, with the kit device of each."""
    try:
        cells = {name: cell["instances"] for name, cell in subcircuits(text).items()}
    except NetlistError as error:
        raise HeadroomError(str(error)) from None
    if top not in cells:
        raise HeadroomError(f"the netlist has no .subckt {top}")
    paths = []

    def walk(cell, path):
        for name, _, callee in cells[cell]:
            match = PRIMITIVE.match(callee)
            if match:
                paths.append((f"m.{path}.{name}.m{callee}", match.group(1)))
            elif PASSIVE.match(callee):
                continue
            elif callee in cells:
                walk(callee, f"{path}.{name}")
            else:
                raise HeadroomError(f"{cell}.{name} calls {callee}, which is neither a kit MOS nor a subcircuit")

    walk(top, prefix)
    if not paths:
        raise HeadroomError(f"{top} holds no MOS device")
    return paths


# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------

def deck(netlist, paths, corner, offset):
    """.op with the outputs held at VCM +-offset by a DC loop, inputs at VCM."""
    lines = [
        f"* OTA operating point at {corner.name}, offset {offset:+g} V",
        model_header(corner).rstrip(),
        f".include {Path(netlist).resolve()}",
        "xdut sump sumn outp outn vcm ibias vdda 0 ota",
        f"vdda vdda 0 {corner.vdd:g}",
        "vcmr vcm 0 0.9",
        "iref vdda ibias 10u",
        f"vofp outp sump {offset:g}",
        f"vofn outn sumn {-offset:g}",
        ".control",
        "op",
        "print v(outp) v(outn)",
    ]
    for index, (path, _) in enumerate(paths):
        vectors = " ".join(f"@{path}[{quantity}]" for quantity in QUANTITIES)
        lines.append(f"print {vectors} > device{index}.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_values(text, names, source):
    """'name = value' lines into a dict; a missing, repeated or garbled name fails."""
    return printed_values(text, names, HeadroomError, where=f"{source}: ")


@dataclass
class DevicePoint:
    path: str
    device: str
    values: dict

    @property
    def margin(self):
        return abs(self.values["vds"]) - abs(self.values["vdsat"])

    @property
    def short(self):
        return self.path.split(".", 1)[1].rsplit(".", 1)[0]


def operating_point(netlist, corner, offset, folder, top="ota"):
    text = Path(netlist).read_text()
    paths = device_paths(text, top)
    folder = Path(folder)
    try:
        log = run_ngspice(folder, deck(netlist, paths, corner, offset), f"{corner.name} {offset:+g} V")
    except SweepError as error:
        raise HeadroomError(str(error)) from None
    outputs = parse_values(log, ["v(outp)", "v(outn)"], f"{corner.name} {offset:+g} V")
    points = []
    for index, (path, device) in enumerate(paths):
        source = folder / f"device{index}.txt"
        if not source.is_file():
            raise HeadroomError(f"{source} was not written")
        names = [f"@{path}[{quantity}]" for quantity in QUANTITIES]
        values = parse_values(source.read_text(), names, str(source))
        points.append(DevicePoint(path, device, {q: values[n] for q, n in zip(QUANTITIES, names)}))
    return outputs, points


def worst(points):
    """The device with the least VDS - VDSAT; ties keep the first."""
    if not points:
        raise HeadroomError("no devices to judge")
    return min(points, key=lambda point: point.margin)


def check(netlist, build, corner_names=("tt", "ss", "ff"), offsets=OFFSETS, limit=LIMIT_V, top="ota"):
    """Rows of (corner, offset, worst device, margin) and the list of failures."""
    known = corners()
    rows, failures = [], []
    for name in corner_names:
        if name not in known:
            raise HeadroomError(f"corner {name} is not in the specification")
        for offset in offsets:
            folder = Path(build) / f"{name}_{offset:+.2f}"
            _, points = operating_point(netlist, known[name], offset, folder, top)
            least = worst(points)
            rows.append((name, offset, least.short, least.margin))
            failures += [f"{name} offset {offset:+g} V: {failure}" for failure in judge(points, limit)]
    return rows, failures


def judge(points, limit=LIMIT_V):
    return [f"{point.short} has {1000 * point.margin:.1f} mV of VDS - VDSAT, under {1000 * limit:.0f} mV"
            for point in points if point.margin < limit]


def print_devices(netlist, build, corner_name, top):
    known = corners()
    if corner_name not in known:
        print(f"headroom: corner {corner_name} is not in the specification", file=sys.stderr)
        return 1
    try:
        _, points = operating_point(netlist, known[corner_name], 0.0, Path(build) / f"{corner_name}_devices", top)
    except HeadroomError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    print("device                        ID (uA)  gm/ID (1/V)  VDS (V)  VDSAT (V)  margin (mV)")
    for point in points:
        values = point.values
        current = abs(values["id"])
        print(f"{point.short:28s} {1e6 * current:8.1f} {values['gm'] / current:12.1f} {abs(values['vds']):8.3f}"
              f" {abs(values['vdsat']):10.3f} {1000 * point.margin:12.0f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m drover.headroom")
    parser.add_argument("netlist", nargs="?", default="build/spice/ota.spice")
    parser.add_argument("--build", default="build/headroom")
    parser.add_argument("--top", default="ota")
    parser.add_argument("--devices", metavar="CORNER", help="print every device at balance at CORNER")
    args = parser.parse_args(argv)
    if args.devices:
        return print_devices(args.netlist, args.build, args.devices, args.top)
    try:
        rows, failures = check(args.netlist, args.build, top=args.top)
    except HeadroomError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    print("corner  offset (V)  least margin (mV)  device")
    for name, offset, device, margin in rows:
        print(f"{name:6s} {offset:+10.2f} {1000 * margin:18.1f}  {device}")
    for failure in failures:
        print(f"headroom: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
