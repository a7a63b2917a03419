"""The model-check bench's judging of the drawn filter's figures against the specification's rows."""

import pytest

from benches import model_check
from conftest import ROOT
from kettle.measure import MeasureError


def test_rows_come_from_the_locked_limits():
    rows = model_check.spec_rows(ROOT, "tt")
    bounds = {(row["figure"], bound): row[bound] for row in rows for bound in ("min", "max") if bound in row}
    assert set(bounds) == {("model.bw_mhz", "min"), ("model.bw_mhz", "max"), ("model.pm_deg", "min")}


def test_missing_limits_fail(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / model_check.LIMITS).write_text('[[spec]]\nname = "bandwidth_min"\nfigure = "model.bw_mhz"\nmin = 2\n')
    with pytest.raises(MeasureError, match="no limit on model.pm_deg"):
        model_check.spec_rows(tmp_path, "tt")
    with pytest.raises(MeasureError, match="cannot be read"):
        model_check.spec_rows(tmp_path / "elsewhere", "tt")


def test_each_missed_row_names_its_worst_point():
    rows = [{"name": "bandwidth_max", "figure": "model.bw_mhz", "max": 5, "unit": "MHz"},
            {"name": "phase_margin", "figure": "model.pm_deg", "min": 55, "unit": "deg"}]
    points = [("band 5", {"model.bw_mhz": 5.6, "model.pm_deg": 21.0}),
              ("band 6", {"model.bw_mhz": 4.8, "model.pm_deg": 19.8}),
              ("band 7", {"model.bw_mhz": 3.0, "model.pm_deg": 60.0})]
    misses = model_check.judge(rows, points)
    assert len(misses) == 2
    assert misses[0].startswith("bw_drawn 5.6 MHz at band 5 is above the specification's bandwidth_max max 5 MHz")
    assert "1 of 3 points" in misses[0]
    assert misses[1].startswith("pm_drawn 19.8 deg at band 6 is below the specification's phase_margin min 55 deg")
    assert "2 of 3 points" in misses[1]
    assert model_check.judge(rows, points[2:]) == []
