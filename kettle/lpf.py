"""The loop filter as drawn (ks_lpf), VTUNE loaded by the VCO's varactors: R, C1, C2, R3 and C3 fitted to
an AC run, for the model, loop and model-check benches."""

import numpy as np

from model import network

from . import measure, sim

# Starting values for the filter fit: the cell's drawn values
FILTER_START = {"r": 5.9e3, "c1": 75e-12, "c2": 2.5e-12, "r3": 6.6e3, "c3": 0.5e-12}


def filter_deck(context, vtune):
    """AC current into VCTRL, VTUNE loaded by the VCO's varactors at its bias."""
    bits = "\n".join(f"vb{bit} b{bit} 0 0" for bit in range(4))
    return f"""vdd vdd 0 {{vdd}}
iac 0 vctrl dc 0 ac 1
vbias bias 0 {vtune:.4f}
rbias bias vctrl 1e11 $ DC path for the operating point only, 1000x C1's impedance at 1 kHz
xlpf vctrl vtune 0 vdd 0 ks_lpf
Cw_vtune vtune 0 20f $ wire estimate
{bits}
xvco vcop vcon vtune b0 b1 b2 b3 ibvco vdd vdd 0 ks_vco $ SSEN high, as in lock
xcoil vcop vcon 0 ks_coil
xbias ibvco ibss ibcp ibout vdd 0 ks_bias
.ac dec 20 1k 1g
"""


def fit_filter(context, vtune):
    """R, C1, C2, R3, C3 from the impedance at VCTRL and the transfer to VTUNE of an AC run."""
    waves = sim.run(context, "filter", filter_deck(context, vtune), saves=("v(vctrl)", "v(vtune)"))
    impedance = np.asarray(waves["v(vctrl)"])
    try:
        return network.fit(np.real(waves["frequency"]), impedance, np.asarray(waves["v(vtune)"]) / impedance,
                           FILTER_START)
    except ValueError as error:
        raise measure.MeasureError(f"filter: {error}") from None
