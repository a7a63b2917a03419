"""Loop model fitted to the blocks at one corner: bandwidth, margin, jitter and lock time (model bench)."""

import importlib
import json
import sys
import time

import numpy as np

from kettle import measure, sim
from model import loop, network
from model.params import LoopParams

F_REFS = (120e6, 125e6)
F_LOCK_REF = 122.5e6
F_OUT = (3.84e9, 4.00e9)
VTUNES = (0.35, 0.6, 0.85, 1.1, 1.35)   # five points: Kvco at the lock ends comes from the curve's shape
DIVIDER_OFFSETS = 4           # cold starts, spread over one VCO period

# Starting values for the filter fit: the cell's drawn values
FILTER_START = {"r": 5.9e3, "c1": 75e-12, "c2": 2.5e-12, "r3": 6.6e3, "c3": 0.5e-12}


class Missing(RuntimeError):
    """A part that another bench or module owns is not there yet."""


# FILTER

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
xvco vcop vcon vtune b0 b1 b2 b3 ibvco vdd 0 ks_vco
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


def preset_ratio(context):
    """VCTRL over VDD with PRESET high, from the operating point of ks_lpf."""
    body = f"""vdd vdd 0 {{vdd}}
vpreset preset 0 {{vdd}}
xlpf vctrl vtune preset vdd 0 ks_lpf
Cw_vtune vtune 0 20f $ wire estimate
.op
"""
    waves = sim.run(context, "preset", body, saves=("v(vctrl)", "v(xlpf.nc1)"))
    vctrl, node = float(np.real(waves["v(vctrl)"][0])), float(np.real(waves["v(xlpf.nc1)"][0]))
    if abs(vctrl - node) > 1e-3:
        raise measure.MeasureError(f"preset: VCTRL {vctrl:.4f} V and C1 {node:.4f} V differ")
    return vctrl / context.vdd


# BLOCK FITS OWNED BY THE OTHER BENCHES

def block(name, function):
    try:
        module = importlib.import_module(f"benches.{name}")
    except ImportError as error:
        raise Missing(f"benches.{name} cannot be imported ({error})") from None
    if not hasattr(module, function):
        raise Missing(f"benches.{name} has no {function}() yet")
    return getattr(module, function)


def worst_stress(*results):
    stresses = [result["stress"] for result in results if result.get("stress")]
    return max(stresses, key=lambda item: item[0]) if stresses else None


# JUDGED FIGURES

def sweep(params, missing):
    """bw_mhz and pm_deg for every band the search can pick, at both VTUNE ends and both reference ends."""
    ends = []
    for band, low, high in loop.bands_in_use(params, *F_OUT):
        for vtune in (low, high):
            if vtune is None:
                missing.append(f"bw_mhz, pm_deg: band {band} flattens out before a frequency it can be picked for")
                continue
            ends.append(vtune)
            if not params.vtune_min <= vtune <= params.vtune_max:
                print(f"band {band} locks at {vtune:.3f} V, outside the pumps' {params.vtune_min}-"
                      f"{params.vtune_max} V", file=sys.stderr)
            for f_ref in F_REFS:
                bw = loop.bandwidth_mhz(params, band, vtune, f_ref)
                pm = loop.phase_margin_deg(params, band, vtune, f_ref)
                sim.figure("bw_mhz", bw)
                sim.figure("pm_deg", pm)
                print(f"band {band:2d} vtune {vtune:.3f} V fref {f_ref / 1e6:.1f} MHz: Kvco "
                      f"{params.kvco(band, vtune) / 1e6:.1f} MHz/V, K_ss {params.kss(vtune, band) * 1e6:.2f} uA/rad, "
                      f"bw {bw:.2f} MHz, pm {pm:.1f} deg", file=sys.stderr)
    if ends:
        sim.figure("vtune_end_low_v", min(ends))
        sim.figure("vtune_end_high_v", max(ends))


def keep(context, name, result):
    """A block fit as JSON in the run folder, for reading after the run."""
    def plain(value):
        if isinstance(value, dict):
            return {str(key): plain(item) for key, item in value.items()}
        if isinstance(value, (list, tuple)):
            return [plain(item) for item in value]
        if isinstance(value, (np.floating, np.integer)):
            return value.item()
        return value
    (context.folder / f"fit_{name}.json").write_text(json.dumps(plain(result), indent=1) + "\n")


def fit(context):
    """Loop parameters at this corner from the blocks' own runs, and the worst gate stress of those runs.

    Each fitted value is printed as it is measured. The loop bench calls this too.
    """
    began = time.monotonic()
    stress = []

    # filter, at the middle of the range
    values, misfit = fit_filter(context, 0.85)
    sim.figure("r_kohm", values["r"] / 1e3)
    sim.figure("c1_pf", values["c1"] * 1e12)
    sim.figure("c2_pf", values["c2"] * 1e12)
    sim.figure("r3_kohm", values["r3"] / 1e3)
    sim.figure("c3_pf", values["c3"] * 1e12)
    print(f"filter fit within {misfit * 100:.2f} % of the AC run ({time.monotonic() - began:.0f} s)", file=sys.stderr)
    ratio = preset_ratio(context)
    sim.figure("preset_v", ratio * context.vdd)

    # frequency loop
    pfd = block("pfd", "fit")(context)
    keep(context, "pfd", pfd)
    stress.append(pfd["stress"])
    for name in ("dz_narrow_s", "dz_wide_s"):
        sim.figure(name.replace("_s", "_ps"), pfd[name] * 1e12)
    sim.figure("icp_up_ua", pfd["icp_up_a"] * 1e6)
    sim.figure("icp_dn_ua", pfd["icp_dn_a"] * 1e6)
    print(f"pfd fit done ({time.monotonic() - began:.0f} s)", file=sys.stderr)

    # oscillator bands
    vco = block("vco", "fit")(context, vtunes=VTUNES)
    keep(context, "vco", vco)
    stress.append(vco["stress"])
    bands, amplitudes = {}, {}
    for (band, vtune), f_hz in vco["f_hz"].items():
        bands.setdefault(band, []).append((vtune, f_hz))
        amplitudes.setdefault(band, []).append((vtune, vco["amplitude_v"][band, vtune]))
    print(f"vco fit done ({time.monotonic() - began:.0f} s)", file=sys.stderr)

    # sub-sampling pump at the lock band, at both VTUNE ends the search can leave there
    lock_band, lock_vtune = block("sspd", "lock_point")(context)
    sketch = LoopParams(f_ref=F_LOCK_REF, n=32, bands=bands, kss_a_per_rad={0.85: 1.0}, static_offset_s=0.0,
                        t_ap_s=0.0, window_s=1e-10, t_pump_s=1e-10, icp_up_a=pfd["icp_up_a"],
                        icp_dn_a=pfd["icp_dn_a"], dz_narrow_s=pfd["dz_narrow_s"], dz_wide_s=pfd["dz_wide_s"],
                        vdd=context.vdd, preset_ratio=ratio, corner=context.corner, **values)
    ends = {band: (low, high) for band, low, high in loop.bands_in_use(sketch, *F_OUT)}
    if lock_band not in ends:
        model_band, model_vtune = loop.lock_state(sketch, F_LOCK_REF)
        print(f"the sspd bench's lock band {lock_band} is not one the search picks from the preset "
              f"({sorted(ends)}); K_ss is fitted in the model's lock band {model_band}", file=sys.stderr)
        lock_band, lock_vtune = model_band, model_vtune
    fit_sspd = block("sspd", "fit")
    if None in ends[lock_band]:
        raise measure.MeasureError(f"band {lock_band} flattens out before a frequency it can be picked for")
    sspd = {}
    for vtune in ends[lock_band]:
        sspd[vtune] = fit_sspd(context, lock_band, vtune)
        keep(context, f"sspd_{vtune:.3f}", sspd[vtune])
    stress += [result["stress"] for result in sspd.values()]
    for vtune, result in sspd.items():
        print(f"sspd at band {lock_band}, {vtune:.3f} V: K_ss {result['kss_a_per_rad'] * 1e6:.3f} uA/rad, "
              f"static {result['static_offset_s'] * 1e12:.2f} ps, t_ap {result['t_ap_s'] * 1e12:.1f} ps, "
              f"window {result['window_s'] * 1e12:.0f} ps", file=sys.stderr)
    low, high = ends[lock_band]
    share = (lock_vtune - low) / (high - low)

    def at_lock(key):
        return sspd[low][key] + share * (sspd[high][key] - sspd[low][key])
    window = at_lock("window_s")
    t_pump = at_lock("t_pump_s") if all("t_pump_s" in result for result in sspd.values()) else window / 2
    if t_pump == window / 2:
        print("sspd fit gives no t_pump_s: the pump window is taken to open at the sampling instant",
              file=sys.stderr)
    params = LoopParams(f_ref=F_LOCK_REF, n=32, bands=bands,
                        kss_a_per_rad={vtune: result["kss_a_per_rad"] for vtune, result in sspd.items()},
                        static_offset_s=at_lock("static_offset_s"), t_ap_s=at_lock("t_ap_s"), window_s=window,
                        t_pump_s=t_pump, icp_up_a=pfd["icp_up_a"], icp_dn_a=pfd["icp_dn_a"],
                        dz_narrow_s=pfd["dz_narrow_s"], dz_wide_s=pfd["dz_wide_s"], vdd=context.vdd,
                        preset_ratio=ratio, corner=context.corner, kss_band=lock_band, amplitude_v=amplitudes,
                        pfd_widths=pfd.get("widths", {}),
                        generated_by=f"model bench (benches/model.py) at {context.corner}, fitted to its own block runs",
                        extra={"lock_point": [lock_band, lock_vtune]}, **values)
    params.to_json(context.folder / "fit.json")
    for vtune, result in sorted(sspd.items()):
        sim.figure("kss_ua_per_rad", result["kss_a_per_rad"] * 1e6)
    sim.figure("static_offset_ps", params.static_offset_s * 1e12)
    sim.figure("t_ap_ps", params.t_ap_s * 1e12)
    sim.figure("lock_band", lock_band)
    sim.figure("lock_vtune", lock_vtune)
    sim.figure("kvco_lock_mhz_per_v", params.kvco(lock_band, lock_vtune) / 1e6)
    print(f"fit done ({time.monotonic() - began:.0f} s)", file=sys.stderr)
    return params, max(stress, key=lambda item: item[0])


def main():
    context = sim.Context()
    began = time.monotonic()
    missing = []
    params, worst = fit(context)
    lock_band, lock_vtune = params.extra["lock_point"]
    model_band, model_vtune = loop.lock_state(params, F_LOCK_REF)
    print(f"lock point: sspd bench band {lock_band} at {lock_vtune:.3f} V, model search band {model_band} at "
          f"{model_vtune:.3f} V", file=sys.stderr)

    # loop dynamics over every band in use
    sweep(params, missing)
    sim.figure("stress_v", worst[0])
    print(f"stress at {worst[1]} ({worst[2]}) t={worst[3]}", file=sys.stderr)

    # jitter estimate
    try:
        noise = importlib.import_module("model.noise")
        sources = block("noise", "sources")
    except (ImportError, Missing) as error:
        missing.append(f"jitter_ps: {error}")
    else:
        rms, by_source = noise.jitter(params, model_band, model_vtune, sources(context, model_band, model_vtune))
        sim.figure("jitter_ps", rms * 1e12)
        for source, value in by_source.items():
            print(f"jitter from {source}: {value * 1e15:.1f} fs", file=sys.stderr)

    # cold start with the logic
    try:
        cold_start = block("logic", "cold_start")
    except Missing as error:
        missing.append(f"lock_time_us: {error}")
    else:
        period = 1 / (32 * F_LOCK_REF)
        offsets = [period * index / DIVIDER_OFFSETS for index in range(DIVIDER_OFFSETS)]
        worst_lock, outcomes = cold_start(params, F_LOCK_REF, offsets)
        if not np.isfinite(worst_lock):
            missing.append("lock_time_us: a cold start did not lock: " +
                           "; ".join(", ".join(outcome.get("misses", [])) for outcome in outcomes
                                     if not outcome["passed"]))
        else:
            sim.figure("lock_time_us", worst_lock * 1e6)

    print(f"model bench: {time.monotonic() - began:.0f} s", file=sys.stderr)
    if missing:
        raise Missing("; ".join(missing))


if __name__ == "__main__":
    try:
        sim.bench("model", main)
    except Missing as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
