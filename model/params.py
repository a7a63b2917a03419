"""Fitted parameters of the loop at one corner."""

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicHermiteSpline, PchipInterpolator


def tuning_slopes(vtunes, freqs):
    """Slopes at the tuning points: monotone (PCHIP) inside; at each end the slope decays from the
    next segment's as it did from the one before (an exponential law), kept within PCHIP's bounds."""
    secants = np.diff(freqs) / np.diff(vtunes)
    if len(vtunes) == 2:
        return np.full(2, secants[0])
    slopes = PchipInterpolator(vtunes, freqs).derivative()(vtunes)
    for end, last, before in ((0, secants[0], secants[1]), (-1, secants[-1], secants[-2])):
        if last * before > 0:
            slopes[end] = np.clip(last * np.sqrt(last / before), 0, 3 * last) if last > 0 else \
                np.clip(last * np.sqrt(last / before), 3 * last, 0)
        else:
            slopes[end] = 0.0
    return slopes


@dataclass
class LoopParams:
    f_ref: float                  # reference at which the pump gain was measured, Hz
    n: int
    bands: dict                   # band -> [(vtune, f_hz), ...] sorted by vtune
    kss_a_per_rad: dict           # vtune -> signed K_ss at the lock band, A/rad
    static_offset_s: float        # phase error of zero net pump charge
    t_ap_s: float                 # REFCK edge to sampling instant
    window_s: float               # SSCP pump window
    t_pump_s: float               # sampling instant to pump window centre
    icp_up_a: float
    icp_dn_a: float
    dz_narrow_s: float
    dz_wide_s: float
    r: float
    c1: float
    c2: float
    r3: float
    c3: float
    vtune_min: float = 0.35
    vtune_max: float = 1.35
    corner: str = "tt"
    sscp_up_limit_a: float | None = None   # SSCP current's plateau in its window, into VCTRL; None: the sine law
    sscp_dn_limit_a: float | None = None   # the same out of VCTRL, a magnitude
    vdd: float = 1.8
    preset_ratio: float = 0.5     # PRESET holds VCTRL and C1 at this share of VDD
    kss_band: int | None = None   # band at which K_ss was measured
    amplitude_v: dict = field(default_factory=dict)   # band -> [(vtune, differential peak amplitude), ...]
    pfd_widths: dict = field(default_factory=dict)    # zone -> [(error, UP width, DN width), ...] measured
    generated_by: str = ""
    extra: dict = field(default_factory=dict)

    def __post_init__(self):
        self.bands = {int(band): sorted((float(v), float(f)) for v, f in points)
                      for band, points in self.bands.items()}
        self.kss_a_per_rad = {float(v): float(k) for v, k in self.kss_a_per_rad.items()}
        self.amplitude_v = {int(band): sorted((float(v), float(a)) for v, a in points)
                            for band, points in self.amplitude_v.items()}
        if len(self.bands) == 0 or any(len(points) < 2 for points in self.bands.values()):
            raise ValueError("every band needs at least two (vtune, f) points")
        if len(self.kss_a_per_rad) == 0:
            raise ValueError("K_ss needs at least one VTUNE point")
        for name in ("f_ref", "window_s", "r", "c1", "c2", "r3", "c3", "icp_up_a", "icp_dn_a"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be positive, got {value}")
        if self.t_pump_s < self.window_s / 2:
            raise ValueError("the pump window must open after the sampling instant (t_pump >= window / 2)")
        self._curves = {}

    @property
    def v_preset(self):
        return self.preset_ratio * self.vdd

    # TUNING CURVES

    def _curve(self, band):
        if band not in self._curves:
            if band not in self.bands:
                raise KeyError(f"band {band} is not in the fit (bands {sorted(self.bands)})")
            vtunes, freqs = np.array(self.bands[band]).T
            self._curves[band] = CubicHermiteSpline(vtunes, freqs, tuning_slopes(vtunes, freqs), extrapolate=False)
        return self._curves[band]

    def f_vco(self, band, vtune):
        """Frequency of BAND at VTUNE; beyond the fitted points the end slope carries on."""
        curve = self._curve(band)
        if isinstance(vtune, float):
            return self._f_scalar(curve, vtune)
        vtune = np.asarray(vtune, dtype=float)
        low, high = curve.x[0], curve.x[-1]
        inside = np.clip(vtune, low, high)
        slope = curve(inside, 1)
        f = curve(inside) + slope * (vtune - inside)
        return float(f) if f.ndim == 0 else f

    @staticmethod
    def _f_scalar(curve, vtune):
        # the cubic pieces evaluated directly: the loop calls this a few times a cycle
        knots = curve.x
        inside = min(max(vtune, knots[0]), knots[-1])
        piece = min(max(int(np.searchsorted(knots, inside, side="right")) - 1, 0), len(knots) - 2)
        h = inside - knots[piece]
        c3, c2, c1, c0 = curve.c[:, piece]
        value = ((c3 * h + c2) * h + c1) * h + c0
        slope = (3 * c3 * h + 2 * c2) * h + c1
        return float(value + slope * (vtune - inside))

    def kvco(self, band, vtune):
        """Tuning slope of BAND at VTUNE, Hz/V."""
        curve = self._curve(band)
        vtune = np.clip(np.asarray(vtune, dtype=float), curve.x[0], curve.x[-1])
        slope = curve(vtune, 1)
        return float(slope) if slope.ndim == 0 else slope

    def vtune_of(self, band, f_hz):
        """VTUNE at which BAND runs at F_HZ (the curve is monotonic), extended past its ends."""
        vtunes, freqs = np.array(self.bands[band]).T
        for end, f_end in ((vtunes[0], freqs[0]), (vtunes[-1], freqs[-1])):
            if (f_hz - f_end) * (end - vtunes[len(vtunes) // 2]) > 0:
                slope = self.kvco(band, end)
                if slope <= 0:
                    raise ValueError(f"band {band} does not reach {f_hz / 1e9:.4f} GHz")
                return end + (f_hz - f_end) / slope
        low, high = vtunes[0], vtunes[-1]
        for _ in range(60):
            middle = (low + high) / 2
            if self.f_vco(band, middle) < f_hz:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    # PUMP GAIN

    def kss(self, vtune, band=None):
        """K_ss at VTUNE, linear between the fitted points and held beyond them; in another BAND it moves
        with the tank amplitude, which the sampled voltage follows."""
        points = sorted(self.kss_a_per_rad.items())
        vtunes, gains = np.array(points).T
        gain = float(np.interp(vtune, vtunes, gains))
        if band is None or band == self.kss_band or self.kss_band is None or not self.amplitude_v:
            return gain
        return gain * self.amplitude(band, vtune) / self.amplitude(self.kss_band, vtune)

    def amplitude(self, band, vtune):
        if band not in self.amplitude_v:
            raise KeyError(f"no tank amplitude for band {band}")
        vtunes, amplitudes = np.array(self.amplitude_v[band]).T
        return float(np.interp(vtune, vtunes, amplitudes))

    def step_hz(self):
        """Mean frequency step between adjacent bands at the middle of the VTUNE range."""
        middle = (self.vtune_min + self.vtune_max) / 2
        bands = sorted(self.bands)
        steps = [abs(self.f_vco(a, middle) - self.f_vco(b, middle)) for a, b in zip(bands, bands[1:])]
        return float(np.mean(steps))

    # PFD

    def pfd_output(self, zone, error):
        """Width of the PFD's output for a phase error (s, positive for UP) with the zone selected.

        From the measured table: nothing below the zone's edge on that side (midway between the last
        silent and the first passing error), and between and beyond the passing points the width
        follows them, so the measured excess over the error carries on. Without a table the pulse
        passes as wide as the error once it is longer than the zone.
        """
        size = abs(error)
        table = self.pfd_widths.get(zone)
        if not table:
            zone_s = self.dz_wide_s if zone == "wide" else self.dz_narrow_s
            return size if size > zone_s else 0.0
        column = 1 if error > 0 else 2
        rows = sorted((abs(row[0]), row[column]) for row in table if (row[0] > 0) == (error > 0))
        passing = [(e, w) for e, w in rows if w > 0]
        if not passing:
            return 0.0
        silent = [e for e, w in rows if w == 0 and e < passing[0][0]]
        edge = (max(silent) + passing[0][0]) / 2 if silent else passing[0][0]
        if size < edge:
            return 0.0
        errors, widths = np.array(passing).T
        if size <= errors[0]:
            return size + widths[0] - errors[0]
        if size >= errors[-1]:
            return size + widths[-1] - errors[-1]
        return float(np.interp(size, errors, widths))

    # FILES

    def to_json(self, path):
        data = asdict(self)
        data.pop("_curves", None)
        data["bands"] = {str(band): [list(point) for point in points] for band, points in self.bands.items()}
        data["kss_a_per_rad"] = {f"{v:g}": k for v, k in self.kss_a_per_rad.items()}
        data["amplitude_v"] = {str(band): [list(point) for point in points] for band, points in self.amplitude_v.items()}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        data = json.loads(Path(path).read_text())
        return cls(**data)
