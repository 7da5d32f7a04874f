"""The model grid's bookkeeping and pre-charge projection (no ngspice)."""
import json

import numpy as np
import pytest

from afar import pdk
from afar.model import grid_settle, sim_grid


def test_fixed_point_recovers_steady_state_of_a_three_mode_decay():
    # three slow modes with different rates mixed over six nodes, as the N = 3 X/Y/inner/output levels
    rng = np.random.default_rng(1)
    mix = rng.normal(size=(6, 3))
    s_star = np.array([0.4, 0.13, 0.26, -0.1, 0.02, 0.15])
    t = np.arange(500)
    modes = np.stack([0.3 * np.exp(-t / 1400), -0.1 * np.exp(-t / 350), 0.05 * np.exp(-t / 90)])
    means = s_star + (mix @ modes).T
    # the last cycle is still far off: a plain carry-over would be wrong by the slow mode
    assert np.max(np.abs(means[-1] - s_star)) > 0.05
    assert grid_settle.fixed_point(means) == pytest.approx(s_star, abs=1e-4)


def test_fixed_point_refuses_a_growing_trajectory():
    t = np.arange(500)
    means = np.stack([np.exp(t / 300), 1 + 0 * t]).T
    assert grid_settle.fixed_point(means) is None


def test_ledger_keeps_settled_points_and_drops_stale_cells(tmp_path, monkeypatch):
    monkeypatch.setattr(sim_grid, "LEDGER", tmp_path / "points.jsonl")
    monkeypatch.setattr(sim_grid, "POINTS", tmp_path / "none")
    cfg = sim_grid.Config(1, 70, 160e3)
    rec = dict(stages=1, wl_p=70, load_ohms=160e3, pin_target=-15.0, corner=pdk.TT.name, ok=True, vout=0.9,
               pce=0.16, pin_dbm=-15.01)
    sim_grid._append_ledger(dict(rec, cell_key=sim_grid.cell_key(cfg, pdk.TT)))
    sim_grid._append_ledger(dict(rec, pin_target=-8.0, cell_key="stale"))
    assert sim_grid.ledger_record(cfg, -15.0, pdk.TT)["vout"] == 0.9
    assert sim_grid.ledger_record(cfg, -8.0, pdk.TT) is None
    assert [r["pin_target"] for r in sim_grid.load_points(pdk.TT)] == [-15.0]
    assert all(json.loads(line) for line in sim_grid.LEDGER.read_text().splitlines())
