"""The loop's lock point at a corner: the band that the logic's cold start picks on the corner's committed
model, and the VTUNE at which that model's band runs at N times the reference (R4-4, R5-4).

Every bench that locks the loop (loop, sspd and its mismatch samples, noise) takes its band from here, in
its own run, and none keeps a table of points. The model bench keeps its own lock state on its fitted
sketch (benches.model). The cold start is the RTL in Icarus with cocotb around the model's plant
(kettle.coldstart.cold_start), about 10 s a corner.
"""

import os
import threading
from dataclasses import dataclass
from pathlib import Path

from . import coldstart, measure

ROOT = Path(__file__).resolve().parent.parent
F_LOCK_REF = 122.5e6          # the middle of the 120-125 MHz reference range
N = 32
OFFSETS = (0.0,)              # one cold start, the divider in step with the reference


@dataclass(frozen=True)
class LockPoint:
    corner: str                   # the corner asked for
    model: str                    # the committed model the cold start ran on
    band: int                     # the band that the logic's cold start locks on
    vtune: float                  # VTUNE at which that model's band runs at N x F_LOCK_REF, V
    lock_time_s: float            # the cold start's lock time

    def describe(self):
        return (f"cold start on {self.model}: band {self.band}, VTUNE {self.vtune:.4f} V "
                f"(model), lock in {self.lock_time_s * 1e6:.2f} us")


def model_path(corner, process=None, root=ROOT):
    """The committed model of CORNER, else of its process (a crossing such as ff_hot has no model of its own)."""
    folder = Path(root) / "model" / "corners"
    for name in (corner, process):
        if name and (folder / f"{name}.json").exists():
            return folder / f"{name}.json"
    raise measure.MeasureError(f"no committed model for corner {corner!r} (process {process!r}) in {folder}: "
                               "run the model bench and `make model-fit`")


def point_of(params, outcome):
    """Band and VTUNE from a cold start's OUTCOME on PARAMS (a model.params.LoopParams)."""
    if not outcome.get("passed"):
        raise measure.MeasureError("the logic's cold start did not lock: " + "; ".join(outcome.get("misses", [])))
    if "band" not in outcome:
        raise measure.MeasureError("the logic's cold start gave no band")
    band = int(outcome["band"])
    if band not in params.bands:
        raise measure.MeasureError(f"the cold start locked on band {band}, which the model does not hold")
    try:
        vtune = float(params.vtune_of(band, N * F_LOCK_REF))
    except ValueError as error:
        raise measure.MeasureError(f"band {band}: {error}") from None
    return band, vtune


_FOUND = {}
_LOCK = threading.Lock()     # one cold start at a time: kettle.coldstart runs them all in one work folder


def cold_start(corner, process=None, root=ROOT):
    """The LockPoint of CORNER, from the logic's cold start on its committed model; once a process and corner."""
    from model.params import LoopParams
    path = model_path(corner, process, root)
    with _LOCK:
        if path not in _FOUND:
            params = LoopParams.from_json(path)
            try:
                worst, outcomes = coldstart.cold_start(path, F_LOCK_REF, list(OFFSETS))
            except (coldstart.LogicError, OSError) as error:
                raise measure.MeasureError(f"the logic's cold start on {path.name} did not run: {error}") from None
            band, vtune = point_of(params, outcomes[0])
            _FOUND[path] = LockPoint(corner, f"model/corners/{path.name}", band, vtune, float(worst))
        found = _FOUND[path]
    return LockPoint(corner, found.model, found.band, found.vtune, found.lock_time_s)


def own_model(context):
    """Whether the bench run's corner has a committed model of its own (tt, ss, ff); a crossing has none."""
    return (Path(context.root) / "model" / "corners" / f"{context.corner}.json").exists()


def of_context(context):
    """The LockPoint of a bench run's corner (kettle.sim.Context)."""
    return cold_start(context.corner, os.environ.get("SIGNOFF_PROCESS"), context.root)


def preset_level(context, point):
    """VTUNE and VCTRL with PRESET high: the preset ratio of ks_lpf measured by the model bench, from the
    committed model that POINT comes from."""
    from model.params import LoopParams
    return LoopParams.from_json(Path(context.root) / point.model).preset_ratio * context.vdd
