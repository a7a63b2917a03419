"""Integrated jitter of the locked loop from its noise sources: an estimate, not a noise simulation."""

import sys
from math import pi

import numpy as np

from kettle.measure import MeasureError

BOLTZMANN = 1.380649e-23
BAND = (10e3, 30e6)
POINTS = 4000
POINTS_OF = ("vco", "ref", "pump", "vtune")


def _number(value, what, positive=True):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: not a number ({value!r})") from None
    if not np.isfinite(value) or (positive and value <= 0):
        raise MeasureError(f"{what} must be a finite{' positive' if positive else ''} number, got {value}")
    return value


def _spectrum(sources, name, key, freqs):
    """A source's tabulated PSD on the common grid, interpolated log-log onto FREQS."""
    grid = np.asarray(sources.get("f_hz", ()), dtype=float)
    values = np.asarray(sources[name].get(key, ()), dtype=float)
    if grid.ndim != 1 or grid.size < 2 or values.shape != grid.shape:
        raise MeasureError(f"source {name}: {key} and f_hz must be equal 1-D tables")
    if not (np.all(np.isfinite(values)) and np.all(values >= 0) and np.all(np.diff(grid) > 0) and grid[0] > 0):
        raise MeasureError(f"source {name}: {key} holds nan, inf or negative values, or f_hz does not rise")
    if grid[0] > freqs[0] * 1.0001 or grid[-1] < freqs[-1] * 0.9999:
        raise MeasureError(f"source {name}: its table spans {grid[0]:.3g}-{grid[-1]:.3g} Hz, short of the band")
    logs = np.log(np.maximum(values, 1e-300))
    result = np.exp(np.interp(np.log(freqs), np.log(grid), logs))
    return np.where(result < 1e-290, 0.0, result)


def filter_noise(params, kelvin, freqs):
    """Open-circuit noise at VTUNE (V^2/Hz) of the filter's resistors R and R3, the pump's output open."""
    omega = 2 * pi * np.asarray(freqs, dtype=float)
    s = 1j * omega
    r, c1, c2, r3, c3 = (_number(getattr(params, name), name) for name in ("r", "c1", "c2", "r3", "c3"))
    # nodes VCTRL, C1's top, VTUNE
    admittance = np.zeros((omega.size, 3, 3), dtype=complex)
    for a, b, y in ((0, 1, 1 / r), (0, 2, 1 / r3)):
        admittance[:, a, a] += y
        admittance[:, b, b] += y
        admittance[:, a, b] -= y
        admittance[:, b, a] -= y
    admittance[:, 1, 1] += s * c1
    admittance[:, 0, 0] += s * c2
    admittance[:, 2, 2] += s * c3
    impedance = np.linalg.inv(admittance)
    # each resistor as its Norton current between its two nodes
    through_r = impedance[:, 2, 0] - impedance[:, 2, 1]
    through_r3 = impedance[:, 2, 0] - impedance[:, 2, 2]
    four_kt = 4 * BOLTZMANN * kelvin
    return four_kt / r * np.abs(through_r) ** 2 + four_kt / r3 * np.abs(through_r3) ** 2


def input_psd(params, band, vtune, sources, name, freqs):
    """One source's PSD at its injection point (rad^2/Hz, A^2/Hz or V^2/Hz, one-sided) on FREQS."""
    source = sources[name]
    f_vco = params.f_vco(band, vtune)
    f_ref = _number(params.f_ref, "f_ref")
    duty = _number(params.window_s, "window_s") * f_ref
    point = source.get("point")
    if point not in POINTS_OF:
        raise MeasureError(f"source {name}: injection point {point!r} is not one of {POINTS_OF}")
    if "psd" in source:
        return _spectrum(sources, name, "psd", freqs)
    if "on_psd" in source:
        # the pump conducts for the window only: white noise averages over it, slow noise is scaled by it
        on = _spectrum(sources, name, "on_psd", freqs)
        white = min(float(source["on_psd"][-1]), float(on.min()))
        return duty * white + duty ** 2 * (on - white)
    if "variance_v2" in source:
        # sampled voltage, referred to phase through the pump's gm: K_ss = gm x slope x duty
        kss = abs(_number(params.kss(vtune), "K_ss", positive=False))
        if kss == 0:
            raise MeasureError("K_ss is zero")
        sigma = np.sqrt(_number(source["variance_v2"], f"source {name}: variance_v2")) * \
            _number(source.get("gm_a_per_v"), f"source {name}: gm_a_per_v") * duty / kss
        return np.full(np.size(freqs), 2 * sigma ** 2 / f_ref)
    if "jitter_s" in source:
        sigma = 2 * pi * f_vco * _number(source["jitter_s"], f"source {name}: jitter_s")
        return np.full(np.size(freqs), 2 * sigma ** 2 / f_ref)
    if "temperature_k" in source:
        return filter_noise(params, _number(source["temperature_k"], f"source {name}: temperature_k"), freqs)
    raise MeasureError(f"source {name}: no psd, on_psd, variance_v2, jitter_s or temperature_k")


def output_spectra(params, band, vtune, sources, freqs, transfers=None):
    """Each source's contribution to the output phase noise, rad^2/Hz one-sided, on FREQS."""
    if transfers is None:
        from model.loop import noise_transfers as transfers
    freqs = np.asarray(freqs, dtype=float)
    names = [name for name, value in sources.items() if isinstance(value, dict) and "point" in value]
    if not names:
        raise MeasureError("no noise sources given")
    gains = transfers(params, band, vtune, freqs)
    spectra = {}
    for name in names:
        point = sources[name]["point"]
        if point not in gains:
            raise MeasureError(f"source {name}: no transfer from {point!r}")
        spectra[name] = np.abs(np.asarray(gains[point])) ** 2 * input_psd(params, band, vtune, sources, name, freqs)
    return spectra


def jitter(params, band, vtune, sources, transfers=None):
    """RMS jitter (s) from 10 kHz to 30 MHz and each source's share, an estimate from .noise and simulated
    sensitivities (ngspice has no periodic noise analysis)."""
    freqs = np.logspace(np.log10(BAND[0]), np.log10(BAND[1]), POINTS)
    f_vco = _number(params.f_vco(band, vtune), "f_vco")
    spectra = output_spectra(params, band, vtune, sources, freqs, transfers)
    by_source = {name: float(np.sqrt(np.trapezoid(psd, freqs))) / (2 * pi * f_vco) for name, psd in spectra.items()}
    rms = float(np.sqrt(sum(value ** 2 for value in by_source.values())))
    shares = ", ".join(f"{name} {value * 1e15:.0f}" for name, value in sorted(by_source.items(), key=lambda x: -x[1]))
    print(f"jitter estimate (model with .noise and simulated sensitivities, not a noise simulation), "
          f"{BAND[0] / 1e3:g} kHz-{BAND[1] / 1e6:g} MHz: {rms * 1e15:.0f} fs rms; {shares} fs", file=sys.stderr)
    return rms, by_source


def summary(params, band, vtune, sources, in_band=1e5, transfers=None):
    """The jitter and each source's share, the free-running VCO's L(1 MHz) (every source injected at the
    VCO's phase) beside the sources' Leeson estimate, and the sampler's output L(IN_BAND) beside its kT/C
    estimate, as (name, value) figures in print order."""
    rms, by_source = jitter(params, band, vtune, sources, transfers)
    figures = [("jitter_ps", rms * 1e12)]
    figures += [(f"jitter_{name}_fs", value * 1e15) for name, value in sorted(by_source.items(), key=lambda x: -x[1])]
    at_vco = [name for name, value in sources.items() if isinstance(value, dict) and value.get("point") == "vco"]
    if not at_vco:
        raise MeasureError("no source at the VCO's phase for its free-running phase noise")
    free = sum(_spectrum(sources, name, "psd", np.array([1e6])) for name in at_vco)
    details = sources.get("details", {})
    figures.append(("vco_pn_1mhz_dbc", float(10 * np.log10(free[0] / 2))))
    figures.append(("vco_leeson_1mhz_dbc", _number(details.get("leeson_1mhz_dbc"), "Leeson estimate", False)))
    if "sampler" in sources:
        floor = output_spectra(params, band, vtune, {"f_hz": sources["f_hz"], "sampler": sources["sampler"]},
                               np.array([in_band]), transfers)["sampler"]
        figures.append(("sampler_floor_dbc", float(10 * np.log10(floor[0] / 2))))
        figures.append(("sampler_ktc_dbc", _number(details.get("sampler_ktc_floor_dbc"), "kT/C estimate", False)))
    return rms, figures
