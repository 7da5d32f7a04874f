"""Model gates that provably bite (issue 14): each model's error limit from spec [models] fails just past it on
either side and passes at it, through the same named functions the flow and tests/test_views.py use."""
import math

import pytest

from afar import spec
from afar.model import validate
from afar.views import clamp_va, veriloga

LIM = spec.models()
REL_STEP = 1e-4       # just past a relative limit: 0.01 % point (0.1501 against 0.15)
VOLT_STEP = 1e-5      # just past the clamp voltage limit: 10 uV (5.01 mV against 5 mV)


def _row(err: float, ok: bool = True) -> dict:
    return {"ok": ok, "err": err, "stages": 2, "wl_p": 70.0, "load_ohms": 160e3, "pin_dbm": -15.0}


# ---------------------------------------------------------------- region model (model/validate.py)
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_region_model_passes_at_its_limit(sign):
    assert validate.outside([_row(sign * LIM.region_model_vout_error)]) == []


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_region_model_fails_just_past_its_limit(sign):
    bad = _row(sign * (LIM.region_model_vout_error + REL_STEP))
    assert validate.outside([_row(0.0), bad]) == [bad]


def test_region_model_point_without_an_error_is_outside():
    assert len(validate.outside([_row(math.nan)])) == 1
    assert validate.outside([_row(math.nan, ok=False)]) == []      # failed ngspice points are listed apart


# ---------------------------------------------------------------- hand-over Verilog-A gates (views/veriloga.py,
# views/clamp_va.py): each passes at its limit and fails one step past it, on either side; NaN fails
ERROR_GATES = {
    "veriloga_vout": (veriloga.within_vout_error, LIM.veriloga_vout_error, REL_STEP),
    "clamp_voltage": (clamp_va.within_voltage_error, LIM.clamp_va_voltage_error_v, VOLT_STEP),
    "clamp_current": (clamp_va.within_current_error, LIM.clamp_va_current_error, REL_STEP),
}


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("gate", sorted(ERROR_GATES))
def test_model_error_gate_at_and_just_past_its_limit(gate, sign):
    within, lim, step = ERROR_GATES[gate]
    assert within(sign * lim)
    assert not within(sign * (lim + step))
    assert not within(math.nan)


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_veriloga_vout_error_from_model_and_bench(sign):
    bench, lim = 1.5, LIM.veriloga_vout_error
    assert veriloga.within_vout_error(veriloga.vout_error(bench * (1 + sign * (lim - REL_STEP)), bench))
    assert not veriloga.within_vout_error(veriloga.vout_error(bench * (1 + sign * (lim + REL_STEP)), bench))
    assert not veriloga.within_vout_error(veriloga.vout_error(math.nan, bench))
