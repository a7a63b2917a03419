"""The committed corner model against the filter as drawn, and the drawn filter's loop bandwidth and phase
margin against the specification's limits (model-check bench).

`signoff sim` judges a row only through the bench that the row names (model.bw_mhz, model.pm_deg), and
that bench's other rows (lock_time, jitter, stress) are not measured here, so this bench judges the two
figures itself, against the rows it reads from the locked limits file, and fails naming the figure, the
point and the limit.
"""

import dataclasses
import sys
import tomllib

from kettle import measure, sim
from kettle.lockpoint import F_LOCK_REF as F_REF
from kettle.lpf import fit_filter
from model import loop
from model.params import LoopParams
from model.sizing import F_REFS   # the reference range's ends, as the model bench sweeps them

FILTER = ("r", "c1", "c2", "r3", "c3")
FIT_VTUNE = 0.85              # where the model bench fits the filter
DRIFT = 0.01                  # a fit repeats to far better than this: the AC run is deterministic
F_OUT = (3.84e9, 4.00e9)
LIMITS = "signoff/kettle.limits.toml"
JUDGED = {"model.bw_mhz": "bw_drawn", "model.pm_deg": "pm_drawn"}    # the rows' figure: this bench's name


def spec_rows(root, corner):
    """The specification's rows on the loop bandwidth and phase margin that hold at CORNER."""
    path = root / LIMITS
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise measure.MeasureError(f"the specification's limits cannot be read from {LIMITS}: {error}") from None
    found = [row for row in rows if row.get("figure") in JUDGED and corner in row.get("corners", [corner])]
    for figure in JUDGED:
        if not any(row["figure"] == figure and ("min" in row or "max" in row) for row in found):
            raise measure.MeasureError(f"{LIMITS} has no limit on {figure} at {corner}")
    return found


def sweep(params):
    """Bandwidth and phase margin at both VTUNE ends of every band the search can pick, at both reference
    ends, as the model bench sweeps them for the rows ("every band in use")."""
    points = []
    for band, low, high in loop.bands_in_use(params, *F_OUT):
        for vtune in (low, high):
            if vtune is None:
                raise measure.MeasureError(f"band {band} flattens out before a frequency it can be picked for")
            for f_ref in F_REFS:
                point = f"band {band}, {vtune:.3f} V, {f_ref / 1e6:g} MHz"
                values = {"model.bw_mhz": loop.bandwidth_mhz(params, band, vtune, f_ref),
                          "model.pm_deg": loop.phase_margin_deg(params, band, vtune, f_ref)}
                print(f"drawn filter at {point}: bw {values['model.bw_mhz']:.3f} MHz, "
                      f"pm {values['model.pm_deg']:.2f} deg", file=sys.stderr)
                points.append((point, values))
    if not points:
        raise measure.MeasureError("the search picks no band for the output range")
    return points


def judge(rows, points):
    """Each row against every point: for a row missed, its worst point and how many points miss it."""
    misses = []
    for row in rows:
        figure, unit = row["figure"], row.get("unit", "")
        for bound, beyond in (("min", lambda value, limit: value < limit), ("max", lambda value, limit: value > limit)):
            if bound not in row:
                continue
            limit = row[bound]
            out = [(point, values[figure]) for point, values in points if beyond(values[figure], limit)]
            if out:
                point, value = max(out, key=lambda item: abs(item[1] - limit))
                misses.append(f"{JUDGED[figure]} {value:.3g} {unit} at {point} is {'below' if bound == 'min' else 'above'} "
                              f"the specification's {row['name']} {bound} {limit:g} {unit} ({figure}; {len(out)} of "
                              f"{len(points)} points)")
    return misses


def main():
    context = sim.Context()
    path = context.root / "model" / "corners" / f"{context.corner}.json"
    if not path.is_file():
        raise measure.MeasureError(f"no fitted model for corner {context.corner}: {path}")
    committed = LoopParams.from_json(path)
    rows = spec_rows(context.root, context.corner)
    values, misfit = fit_filter(context, FIT_VTUNE)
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

    # the drawn filter in the committed model over every band in use, against the specification
    points = sweep(drawn)
    bandwidths = [values["model.bw_mhz"] for _, values in points]
    sim.figure("bw_drawn_least_mhz", min(bandwidths))
    sim.figure("bw_drawn_greatest_mhz", max(bandwidths))
    sim.figure("pm_drawn_least_deg", min(values["model.pm_deg"] for _, values in points))
    for row in rows:
        print(f"limit: {row['name']} {row['figure']} " +
              " ".join(f"{bound} {row[bound]:g}" for bound in ("min", "max") if bound in row) +
              f" {row.get('unit', '')} (from {LIMITS})", file=sys.stderr)
    failures = judge(rows, points)
    if drift > DRIFT:
        failures.append(f"model/corners/{context.corner}.json no longer fits the filter as drawn: "
                        f"{drift * 100:.1f} % apart; refit it (make model-fit after the model bench)")
    if failures:
        raise measure.MeasureError("; ".join(failures))


if __name__ == "__main__":
    sim.bench("model_check", main)
