# ============================================================================
# resistor.py: high-sheet poly resistor of the kit
# ============================================================================

from dataclasses import dataclass

from sky130_hdl21.primitives import (PP_PREC_0p35, PP_PREC_0p69, PP_PREC_1p41,
                                     Sky130PrecResParams)

from drover.primitives.mos import DeviceError

#           primitive       model name
WIDTHS = {
    0.35: (PP_PREC_0p35, "sky130_fd_pr__res_high_po_0p35"),
    0.69: (PP_PREC_0p69, "sky130_fd_pr__res_high_po_0p69"),
    1.41: (PP_PREC_1p41, "sky130_fd_pr__res_high_po_1p41"),
}


@dataclass(frozen=True)
class PolyResistor:
    w: float
    l: float

    def __post_init__(self):
        if self.w not in WIDTHS:
            raise DeviceError(f"w {self.w} um is not one of the kit's widths {sorted(WIDTHS)}")
        if not self.l >= 0.5:
            raise DeviceError(f"l {self.l} um is under 0.5 um")

    @property
    def model(self):
        return WIDTHS[self.w][1]

    def instance(self, **ports):
        return WIDTHS[self.w][0](Sky130PrecResParams(l=self.l))(**ports)
