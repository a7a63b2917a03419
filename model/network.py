"""Loop filter element values from its measured impedance and transfer."""

import numpy as np
from scipy.optimize import least_squares

NAMES = ("r", "c1", "c2", "r3", "c3")


def response(values, freqs):
    """Impedance at VCTRL and the transfer VCTRL -> VTUNE of R + C1 and C2 on VCTRL, R3 to C3 on VTUNE."""
    r, c1, c2, r3, c3 = (values[name] for name in NAMES)
    s = 2j * np.pi * np.asarray(freqs, dtype=float)
    admittance = s * c2 + 1 / (r + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3))
    return 1 / admittance, 1 / (1 + s * r3 * c3)


def fit(freqs, impedance, transfer, start, transfer_up_to=300e6, tolerance=0.05):
    """Element values whose response matches the measured one; the worst misfit (log ratio) beside them."""
    freqs = np.asarray(freqs, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    transfer = np.asarray(transfer, dtype=complex)
    if not (freqs.shape == impedance.shape == transfer.shape) or freqs.ndim != 1 or freqs.size < 10:
        raise ValueError("frequency, impedance and transfer must be 1-D of one length, at least 10 points")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(impedance)) and np.all(np.isfinite(transfer))):
        raise ValueError("the measured response holds nan or inf")
    if np.any(impedance == 0) or np.any(transfer == 0):
        raise ValueError("the measured response holds zeros")
    keep = freqs <= transfer_up_to

    def residuals(logs):
        z, h = response(dict(zip(NAMES, np.exp(logs))), freqs)
        parts = [np.log(z / impedance), np.log(h[keep] / transfer[keep])]
        return np.concatenate([np.concatenate((part.real, part.imag)) for part in parts])

    result = least_squares(residuals, np.log([start[name] for name in NAMES]))
    worst = float(np.max(abs(residuals(result.x))))
    if not result.success or worst > tolerance:
        raise ValueError(f"no filter fits the response: {worst * 100:.1f} % off at worst")
    return dict(zip(NAMES, np.exp(result.x))), worst
