"""Noise sources of the loop on the schematic and the jitter estimate, with the amplitude loop's source by a second
estimate and the held-node check (noise bench)."""

import json
import sys

import numpy as np

from kettle import lockpoint, sim
from kettle import noise as sources_of
from kettle.tank import band_change
from model import noise
from model.params import LoopParams

IN_BAND = 1e5                   # Hz, where the sampler's in-band floor is read


def level(psd, offset):
    return 10 * np.log10(sources_of.at(sources_of.GRID, np.asarray(psd) / 2, offset))


def main():
    """Sources at the lock point of the logic's cold start on this corner's committed model, the jitter
    estimate on that model, the estimate again with the amplitude loop's source referred to its amplifier's
    input, and again with one more node held beside the tail gate."""
    context = sim.Context()
    point = lockpoint.of_context(context)
    params = LoopParams.from_json(context.root / point.model)
    band, vtune = point.band, point.vtune
    sim.figure("band", band)
    sim.figure("vtune_v", vtune)
    sim.note(f"lock point: {point.describe()}")
    _, held, _ = band_change(context)

    from kettle.jobs import Jobs
    jobs = Jobs()
    try:
        found = sources_of.source_jobs(jobs, context, band, vtune, held, check=True)()
    finally:
        jobs.close()
    (context.folder / "noise_sources.json").write_text(json.dumps(found, indent=1) + "\n")
    details = found["details"]
    sim.note("held in the .noise at rest: " + "; ".join(details["held_at_rest"]) +
             f"; the detector followers lifted by {details['detector_offset_v']:.4f} V")
    for node, rest in sorted(details["rest_v"].items()):
        sim.note(f"  {node}: {rest:.4f} V at rest, {details['running_v'][node]:.4f} V running")

    # the estimate, the free-running VCO and the sampler against their textbook estimates
    rms, figures = noise.summary(params, band, vtune, found, in_band=IN_BAND)
    for name, value in figures:
        sim.figure(name, value)
    for name in ("vco_devices", "vco_coil", "vco_tail", "bias_vco"):
        sim.note(f"{name}: free-running L(1 MHz) {level(found[name]['psd'], 1e6):.1f} dBc/Hz")
    sim.figure("f_vco_ghz", found["f_vco_hz"] / 1e9)
    sim.figure("tank_amplitude_v", details["tank_amplitude_v"])
    sim.figure("tail_current_ma", details["tail_current_a"] * 1e3)
    sim.figure("refbuf_jitter_fs", found["refbuf"]["jitter_s"] * 1e15)
    sim.figure("pushing_mhz_per_ma", details["tail_transfer_hz_per_a"][0] / 1e9)

    # the amplitude loop's source by the second estimate, which holds no node of the loop: its noise at the
    # amplifier's input (vrep against vpk) times the frequency's sensitivity to the reference, through the
    # loop's first-order response at its measured time constant
    referred = found["referred"]
    again, shares = noise.jitter(params, band, vtune, {**found, "bias_vco": referred["bias_vco"]})
    sim.figure("jitter_referred_ps", again * 1e12)
    sim.figure("jitter_referred_bias_vco_fs", shares["bias_vco"] * 1e15)
    sim.figure("ref_mhz_per_v", referred["hz_per_v"] / 1e6)
    sim.figure("ref_tau_ns", referred["tau_s"] * 1e9)
    for f, value in details["ota_input_noise_v_per_rthz"].items():
        f = float(f)
        sim.figure(f"ota_input_nv_{f / 1e6:g}mhz" if f >= 1e6 else f"ota_input_nv_{f / 1e3:g}khz", value * 1e9)
    sim.note(f"reference steps up and down: {referred['dv_v'] * 1e3:.3f} mV apart on the replica node, "
             f"{referred['df_hz'] / 1e6:.3f} MHz apart once settled, time constant {referred['tau_s'] * 1e9:.2f} ns, "
             f"first-order fit residual {referred['fit_residual'] * 100:.1f} %")

    # held-node check: the tail bias source again with one more node held
    changes = {}
    for node, entry in found["held_check"].items():
        other = {**found, "bias_vco": {"point": "vco", "psd": entry["psd"]}}
        again, _ = noise.jitter(params, band, vtune, other)
        changes[node] = (again / rms - 1) * 100
        sim.note(f"held as well: {node}: jitter {again * 1e12:.4f} ps ({changes[node]:+.1f} %)")
    worst = max(changes, key=lambda node: abs(changes[node]))
    sim.figure("held_check_pct", abs(changes[worst]))
    sim.note(f"held-node check: the largest change is {changes[worst]:+.1f} % with {worst} held as well")
    print(json.dumps(details, indent=1), file=sys.stderr)


if __name__ == "__main__":
    sim.bench("noise", main)
