# ============================================================================
# mos.py: MOS finger arrays of the kit's 1.8 V devices
# ============================================================================

from dataclasses import dataclass

import hdl21 as h
from sky130_hdl21 import MosParams
from sky130_hdl21.primitives import (NMOS_1p8V_LOW, NMOS_1p8V_STD,
                                     PMOS_1p8V_LOW, PMOS_1p8V_STD)

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# Least W and L of the combined models' bins. nfet_01v8 has no bin under
# 0.42 um there, although the per-device models go down to 0.36 um.
#              primitive       polarity  min w  min l
DEVICES = {
    "nfet_01v8":     (NMOS_1p8V_STD, "n", 0.42, 0.15),
    "nfet_01v8_lvt": (NMOS_1p8V_LOW, "n", 0.42, 0.15),
    "pfet_01v8":     (PMOS_1p8V_STD, "p", 0.42, 0.15),
    "pfet_01v8_lvt": (PMOS_1p8V_LOW, "p", 0.42, 0.35),
}


class DeviceError(ValueError):
    pass


def model_name(device):
    return f"sky130_fd_pr__{device}"


@dataclass(frozen=True)
class Mos:
    device: str
    w: float
    l: float
    fingers: int = 1

    def __post_init__(self):
        if self.device not in DEVICES:
            raise DeviceError(f"device {self.device!r} is not one of {', '.join(DEVICES)}")
        _, _, min_w, min_l = DEVICES[self.device]
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 1:
            raise DeviceError(f"fingers must be a whole number of 1 or more, not {self.fingers!r}")
        if not self.w >= min_w:
            raise DeviceError(f"w {self.w} um is under the {min_w} um minimum of {self.device}")
        if not self.l >= min_l:
            raise DeviceError(f"l {self.l} um is under the {min_l} um minimum of {self.device}")

    @property
    def polarity(self):
        return DEVICES[self.device][1]

    @property
    def width(self):
        return self.w * self.fingers

    @property
    def gate_area(self):
        return self.width * self.l

    # One finger per instance, multiplied by m. ngspice picks the model bin
    # from the total width but scales the binned parameters with w/nf, so
    # nf > 1 can land outside its bin (nfet_01v8 at w 4, nf 2, l 1 stops with
    # a negative Dsub). mult carries the count into the mismatch term.
    def params(self):
        return MosParams(w=self.w, l=self.l, nf=1, m=self.fingers, mult=self.fingers)

    def instance(self, **ports):
        primitive = DEVICES[self.device][0]
        return primitive(self.params())(**ports)

    def scaled(self, fingers):
        return Mos(self.device, self.w, self.l, fingers)
