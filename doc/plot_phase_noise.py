"""Output phase noise by source, from a noise bench run and the model's fit at the same corner."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import noise  # noqa: E402
from model.params import LoopParams  # noqa: E402

LABELS = {
    "vco_devices": "VCO core devices", "vco_coil": "coil loss", "vco_tail": "VCO tail device",
    "bias_vco": "VCO tail gate: amplitude loop, bias", "pump": "SSPD pump", "bias_pump": "pump bias",
    "sampler": "sampler kT/C", "refbuf": "reference buffer", "resistors": "filter resistors",
}


def plot(sources_path, params_path, image_path, run=""):
    sources = json.loads(Path(sources_path).read_text())
    params = LoopParams.from_json(params_path)
    band, vtune = sources["band"], sources["vtune"]
    freqs = np.logspace(4, np.log10(30e6), 400)
    spectra = noise.output_spectra(params, band, vtune, sources, freqs)
    rms, by_source = noise.jitter(params, band, vtune, sources)

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for name, psd in sorted(spectra.items(), key=lambda item: -by_source[item[0]]):
        label = f"{LABELS.get(name, name)} ({by_source[name] * 1e15:.0f} fs)"
        axes.semilogx(freqs, 10 * np.log10(np.maximum(psd, 1e-30) / 2), label=label, linewidth=1)
    total = sum(spectra.values())
    axes.semilogx(freqs, 10 * np.log10(total / 2), "k", linewidth=2, label=f"total ({rms * 1e15:.0f} fs rms)")
    axes.set_xlim(freqs[0], freqs[-1])
    axes.set_ylim(-175, -55)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_title(f"Phase noise by source at {sources['corner']}, band {band}, {sources['f_vco_hz'] / 1e9:.3f} GHz\n"
                   "estimate: z-domain model with the schematic's .noise and ISF" + (f"\n{run}" if run else ""),
                   fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6.5, loc="upper right", ncol=2)
    figure.tight_layout()
    figure.savefig(image_path)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        sys.exit("usage: plot_phase_noise.py SOURCES_JSON PARAMS_JSON IMAGE_PNG [RUN]")
    plot(*sys.argv[1:])
