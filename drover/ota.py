# ============================================================================
# ota.py: telescopic OTA with CMFB and bias, first integrator
# ============================================================================

import argparse
import sys
from pathlib import Path

import hdl21 as h

from drover import sizing
from drover.netlist import NetlistError, check_models
from drover.primitives.cascode_mirror import Branch, CascodeMirror
from drover.primitives.diff_pair import DiffPair
from drover.primitives.mos import Mos, model_name
from drover.primitives.resistor import PolyResistor

# SUMP drives the pair device whose drain is OUTP, so SUMP rising lowers OUTP.
PORTS = ("SUMP", "SUMN", "OUTP", "OUTN", "VCM", "IBIAS", "VDDA", "VSSA")

MODELS = {model_name(device) for device in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")}

MODELS.add("sky130_fd_pr__res_high_po_0p35")

# CMFB replicas carry one sixth of the load current
REPLICA = 6

# ---------------------------------------------------------------------------
# Bias and CMFB devices
# ---------------------------------------------------------------------------

# Every NMOS current source is mirrored from the IBIAS diode near gm/ID 16,
# so the tail and the CMFB tails keep their saturation at the range edges
# and share one reference. The two cascode-bias diodes were set by
# simulation at ss so that the pair and the NMOS cascode share the margin
# at VCM - 0.2 V and the load and the PMOS cascode share it at VCM + 0.2 V.
#                     device           w     l     fingers
BIAS = {
    "reference":     ("nfet_01v8",     5.0,  1.0,  2),   # IBIAS diode, 5 uA a finger
    "to_pmos":       ("nfet_01v8",     5.0,  1.0,  2),
    "pmos_diode":    ("pfet_01v8",     5.0,  1.0,  3),
    "to_vbp":        ("nfet_01v8",     5.0,  1.0,  2),
    "vbp_diode":     ("pfet_01v8",     1.6,  1.0,  1),
    "to_vbn":        ("pfet_01v8",     5.0,  1.0,  3),
    "vbn_diode":     ("nfet_01v8",     1.2,  1.0,  1),
    "follower":      ("nfet_01v8_lvt", 5.0,  0.5,  1),
    "follower_sink": ("nfet_01v8",     5.0,  1.0,  4),
    "cmfb_tail":     ("nfet_01v8",     5.0,  1.0,  5),   # one per sense device
}

# Sense devices near gm/ID 17 leave headroom at both edges. The poly
# resistor between each pair's split sources keeps 66 to 82 % of the
# balance slope with the outputs at VCM +-0.2 V; an undegenerated pair near
# gm/ID 12 kept 13 to 34 %. A triode MOS in the resistor's place moved the
# common mode by 11 to 15 mV at the edges, because its resistance follows
# the lower source.
SENSE      = ("nfet_01v8_lvt", 5.0, 0.5, 4)
DEGENERATE = PolyResistor(0.35, 5.0)


def bias_device(name):
    device, w, l, fingers = BIAS[name]
    return Mos(device, w, l, fingers)


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

class Ota:
    def __init__(self, design=None, name="ota"):
        self.design = design or sizing.choose()
        self.name = name
        devices = self.design.devices
        load, pcas = devices["load"], devices["pcas"]
        if load.fingers % REPLICA or pcas.fingers % REPLICA:
            raise ValueError(f"load and pcas fingers must be multiples of {REPLICA}")

        self.pair = DiffPair("input_pair", devices["pair"].device, devices["pair"].w,
                             devices["pair"].l, devices["pair"].fingers)
        self.ncas = Mos(devices["ncas"].device, devices["ncas"].w, devices["ncas"].l, devices["ncas"].fingers)
        self.tail = Mos(devices["tail"].device, devices["tail"].w, devices["tail"].l, devices["tail"].fingers)
        self.loads = CascodeMirror(
            "load_mirror", load.device, load.w, load.l, pcas.l,
            (Branch("outp", load.fingers, pcas.fingers),
             Branch("outn", load.fingers, pcas.fingers),
             Branch("ycmfb", load.fingers // REPLICA, pcas.fingers // REPLICA, diode=True)))
        self.dump = CascodeMirror(
            "cmfb_dump", load.device, load.w, load.l, pcas.l,
            (Branch("xcmfb", load.fingers // REPLICA, pcas.fingers // REPLICA, diode=True),))
        device, w, l, fingers = SENSE
        self.sense = DiffPair("cmfb_pair", device, w, l, fingers, split_sources=True)

    def schematic(self):
        module = h.Module(name=self.name)
        for port in PORTS:
            setattr(module, port, h.Port())
        nets = {port.lower(): getattr(module, port) for port in PORTS}
        for name in ("tail", "d1p", "d1n", "vbn2", "vbp2", "vcmfb", "xcmfb", "pbias",
                     "srep", "sa1", "sa2", "sb1", "sb2"):
            nets[name] = h.Signal(name=name)
            module.add(nets[name])
        n = nets

        # input pair, NMOS cascodes, PMOS cascoded loads
        module.tail_source = self.tail.instance(d=n["tail"], g=n["ibias"], s=n["vssa"], b=n["vssa"])
        module.pair = self.pair.schematic()(d1=n["d1p"], d2=n["d1n"], g1=n["sump"], g2=n["sumn"],
                                            s=n["tail"], b=n["vssa"])
        module.ncas_p = self.ncas.instance(d=n["outp"], g=n["vbn2"], s=n["d1p"], b=n["vssa"])
        module.ncas_n = self.ncas.instance(d=n["outn"], g=n["vbn2"], s=n["d1n"], b=n["vssa"])
        module.loads = self.loads.schematic()(rail=n["vdda"], cascode=n["vbp2"], outp=n["outp"],
                                              outn=n["outn"], ycmfb=n["vcmfb"])

        # CMFB: differential-difference sense, Y is the load mirror's diode
        sense = self.sense.schematic()
        for side, output in (("a", "outp"), ("b", "outn")):
            first, second = n[f"s{side}1"], n[f"s{side}2"]
            setattr(module, f"sense_{side}", sense(d1=n["xcmfb"], d2=n["vcmfb"], g1=n[output], g2=n["vcm"],
                                                   s1=first, s2=second, b=n["vssa"]))
            setattr(module, f"degenerate_{side}", DEGENERATE.instance(p=first, n=second, b=n["vssa"]))
            for index, source in ((1, first), (2, second)):
                setattr(module, f"tail_{side}{index}", bias_device("cmfb_tail").instance(
                    d=source, g=n["ibias"], s=n["vssa"], b=n["vssa"]))
        module.dump = self.dump.schematic()(rail=n["vdda"], cascode=n["vbp2"], xcmfb=n["xcmfb"])

        # reference and PMOS mirror line
        module.reference = bias_device("reference").instance(d=n["ibias"], g=n["ibias"], s=n["vssa"], b=n["vssa"])
        module.to_pmos = bias_device("to_pmos").instance(d=n["pbias"], g=n["ibias"], s=n["vssa"], b=n["vssa"])
        module.pmos_diode = bias_device("pmos_diode").instance(d=n["pbias"], g=n["pbias"], s=n["vdda"], b=n["vdda"])

        # PMOS cascode gate
        module.to_vbp = bias_device("to_vbp").instance(d=n["vbp2"], g=n["ibias"], s=n["vssa"], b=n["vssa"])
        module.vbp_diode = bias_device("vbp_diode").instance(d=n["vbp2"], g=n["vbp2"], s=n["vdda"], b=n["vdda"])

        # NMOS cascode gate: a diode on a follower copy of the tail node
        module.to_vbn = bias_device("to_vbn").instance(d=n["vbn2"], g=n["pbias"], s=n["vdda"], b=n["vdda"])
        module.vbn_diode = bias_device("vbn_diode").instance(d=n["vbn2"], g=n["vbn2"], s=n["srep"], b=n["vssa"])
        module.follower = bias_device("follower").instance(d=n["vdda"], g=n["vcm"], s=n["srep"], b=n["vssa"])
        module.follower_sink = bias_device("follower_sink").instance(d=n["srep"], g=n["ibias"], s=n["vssa"], b=n["vssa"])

        return module


# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

def write_netlist(build, design=None):
    folder = Path(build) / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ota.spice"
    with open(path, "w") as stream:
        h.netlist(Ota(design).schematic(), stream, fmt="spice")
    check_models(path.read_text(), MODELS, str(path))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m drover.ota")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    try:
        path = write_netlist(args.build)
    except (NetlistError, ValueError) as error:
        print(f"ota: {error}", file=sys.stderr)
        return 1
    print(f"ota: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
