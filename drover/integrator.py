# ============================================================================
# integrator.py: first integrator of the modulator, schematic
# ============================================================================

import argparse
import sys
from pathlib import Path

import hdl21 as h

from drover import caparray
from drover.clocks import ClockBuffers
from drover.netlist import NetlistError, check_models
from drover.ota import MODELS as OTA_MODELS
from drover.ota import Ota
from drover.primitives.cmos_switch import INPUT, REF_N, REF_P, TOP_PLATE
from drover.primitives.gates import Gate2
from drover.primitives.inverter import Inverter
from drover.primitives.mos import DeviceError, model_name

ELEMENTS = caparray.ELEMENTS
PORTS = (("VDDA", "VSSA", "INP", "INN", "VREFP", "VREFN", "VCM", "IBIAS", "PH1", "PH1D", "PH2", "PH2D")
         + tuple(f"D{i}" for i in range(ELEMENTS)) + ("OUTP", "OUTN", "SUMP", "SUMN"))

MODELS = OTA_MODELS | caparray.MODELS | {model_name(device) for device in ("nfet_01v8", "pfet_01v8",
                                                                             "nfet_01v8_lvt", "pfet_01v8_lvt")}

# Reference select of one element: a NAND of PH2D and D (low while an
# asserted unit goes to its side's asserted reference) and a NOR of the
# inverted PH2D and D (high while an idle unit goes to the other one), each
# with an inverter for the switch of the other polarity.
SELECT_GATE     = (1.0, 0.15)          # finger w, l of the NAND and NOR
SELECT_INVERTER = Inverter(2, 4, 1.0, 0.15)


class Integrator:
    def __init__(self, name="integrator"):
        self.name = name
        self.caps = caparray.build_array()
        self.ota = Ota()
        self.clocks = ClockBuffers()
        w, l = SELECT_GATE
        self.nand = Gate2("select_nand", "nand", w, l)
        self.nor = Gate2("select_nor", "nor", w, l)

    def schematic(self):
        module = h.Module(name=self.name)
        for port in PORTS:
            setattr(module, port, h.Port())
        p = {port: getattr(module, port) for port in PORTS}

        def signal(name):
            return module.add(h.Signal(name=name))

        # clock buffers: _n lines for NMOS gates, _p lines for PMOS gates
        phases = {name: signal(name) for name in self.clocks.ports if name not in p}
        module.clocks = self.clocks.schematic()(**{name: p.get(name, phases.get(name))
                                                   for name in self.clocks.ports})
        ph = phases

        # capacitor array and OTA
        top = {"P": signal("topp"), "N": signal("topn")}
        bottom = {side: [signal(f"b{side.lower()}{i}") for i in range(ELEMENTS)] for side in "PN"}
        plates = {f"B{side}{i}": bottom[side][i] for side in "PN" for i in range(ELEMENTS)}
        module.caps = self.caps.schematic()(**plates, TOPP=top["P"], TOPN=top["N"], SUMP=p["SUMP"],
                                            SUMN=p["SUMN"], OUTP=p["OUTP"], OUTN=p["OUTN"], VSSA=p["VSSA"])
        module.ota = self.ota.schematic()(SUMP=p["SUMP"], SUMN=p["SUMN"], OUTP=p["OUTP"], OUTN=p["OUTN"],
                                          VCM=p["VCM"], IBIAS=p["IBIAS"], VDDA=p["VDDA"], VSSA=p["VSSA"])

        # switches
        top_plate, inputs = TOP_PLATE.schematic(), INPUT.schematic()
        ref_n, ref_p = REF_N.schematic(), REF_P.schematic()
        rails = {"VDDA": p["VDDA"], "VSSA": p["VSSA"]}
        for side, summing, source in (("P", p["SUMP"], p["INP"]), ("N", p["SUMN"], p["INN"])):
            s = side.lower()
            module.add(top_plate(a=top[side], b=p["VCM"], on=ph["ph1_n"], on_b=ph["ph1_p"], **rails),
                       name=f"top_{s}1")
            module.add(top_plate(a=top[side], b=summing, on=ph["ph2_n"], on_b=ph["ph2_p"], **rails),
                       name=f"top_{s}2")
            for i in range(ELEMENTS):
                module.add(inputs(a=source, b=bottom[side][i], on=ph["ph1d_n"], on_b=ph["ph1d_p"], **rails),
                           name=f"in_{s}{i}")

        # reference select and switches; an asserted D puts the P unit on
        # VREFP and the N unit on VREFN
        nand, nor, inverter = self.nand.schematic(), self.nor.schematic(), SELECT_INVERTER.schematic()
        for i in range(ELEMENTS):
            hi_b, lo = signal(f"hi_b{i}"), signal(f"lo{i}")
            hi, lo_b = signal(f"hi{i}"), signal(f"lo_b{i}")
            module.add(nand(A=ph["ph2d_n"], B=p[f"D{i}"], Y=hi_b, **rails), name=f"nand{i}")
            module.add(nor(A=ph["ph2d_p"], B=p[f"D{i}"], Y=lo, **rails), name=f"nor{i}")
            module.add(inverter(IN=hi_b, OUT=hi, **rails), name=f"inv_hi{i}")
            module.add(inverter(IN=lo, OUT=lo_b, **rails), name=f"inv_lo{i}")
            module.add(ref_p(a=p["VREFP"], b=bottom["P"][i], on_b=hi_b, VDDA=p["VDDA"]), name=f"ref_p_hi{i}")
            module.add(ref_n(a=p["VREFN"], b=bottom["P"][i], on=lo, VSSA=p["VSSA"]), name=f"ref_p_lo{i}")
            module.add(ref_n(a=p["VREFN"], b=bottom["N"][i], on=hi, VSSA=p["VSSA"]), name=f"ref_n_hi{i}")
            module.add(ref_p(a=p["VREFP"], b=bottom["N"][i], on_b=lo_b, VDDA=p["VDDA"]), name=f"ref_n_lo{i}")
        return module


# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

def write_netlist(build):
    folder = Path(build) / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "integrator.spice"
    with open(path, "w") as stream:
        h.netlist(Integrator().schematic(), stream, fmt="spice")
    check_models(path.read_text(), MODELS, str(path))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m drover.integrator")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    try:
        path = write_netlist(args.build)
    except (NetlistError, DeviceError, ValueError) as error:
        print(f"integrator: {error}", file=sys.stderr)
        return 1
    print(f"integrator: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
