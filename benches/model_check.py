"""The committed corner model against the filter as drawn (model-check bench)."""

import dataclasses
import sys

from kettle import measure, sim
from model import loop
from model.params import LoopParams

FILTER = ("r", "c1", "c2", "r3", "c3")
FIT_VTUNE = 0.85              # where the model bench fits the filter
DRIFT = 0.01                  # a fit repeats to far better than this: the AC run is deterministic
F_REF = 122.5e6


def main():
    from benches import model as model_bench
    context = sim.Context()
    path = context.root / "model" / "corners" / f"{context.corner}.json"
    if not path.is_file():
        raise measure.MeasureError(f"no fitted model for corner {context.corner}: {path}")
    committed = LoopParams.from_json(path)
    values, misfit = model_bench.fit_filter(context, FIT_VTUNE)
    print(f"filter fit within {misfit * 100:.2f} % of the AC run", file=sys.stderr)

    drift = max(abs(values[name] / getattr(committed, name) - 1) for name in FILTER)
    sim.figure("filter_drift_pct", drift * 100)
    band, vtune = committed.extra["lock_point"]
    drawn = dataclasses.replace(committed, **{name: values[name] for name in FILTER})
    for label, params in (("committed", committed), ("drawn", drawn)):
        sim.figure(f"bw_{label}_mhz", loop.bandwidth_mhz(params, band, vtune, F_REF))
        sim.figure(f"pm_{label}_deg", loop.phase_margin_deg(params, band, vtune, F_REF))
    for name in FILTER:
        print(f"{name}: committed {getattr(committed, name):.4g}, drawn {values[name]:.4g}", file=sys.stderr)
    if drift > DRIFT:
        raise measure.MeasureError(f"model/corners/{context.corner}.json no longer fits the filter as drawn: "
                                   f"{drift * 100:.1f} % apart; refit it (make model-fit after the model bench)")


if __name__ == "__main__":
    sim.bench("model_check", main)
