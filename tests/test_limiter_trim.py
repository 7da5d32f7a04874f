"""Limiter: trim routine on synthetic data, cell validation, netlist helpers (no simulator)."""
import pytest

from afar import pdk
from afar.cells.devices import Mos
from afar.cells.limiter import CODES, Limiter, trim_levels
from afar.cells.limiter_devices import XhighRes
from afar.limiter.calibrate import is_monotonic, trim_code
from afar.limiter.system import merge_series_resistors, subckt_pins


def synthetic(v0, step):
    calls = []

    def measure(code):
        calls.append(code)
        return v0 + step * code + 0.002 * code * code
    return measure, calls


@pytest.mark.parametrize("v0,expect", [(1.70, 3), (1.78, 1), (1.55, 7), (1.60, 6), (1.85, 0), (1.7705, 1)])
def test_trim_picks_closest_code(v0, expect):
    measure, calls = synthetic(v0, 0.025)
    code, measured = trim_code(measure, target=1.8)
    values = {c: v0 + 0.025 * c + 0.002 * c * c for c in CODES}
    assert code == min(CODES, key=lambda c: abs(values[c] - 1.8))
    assert code == expect
    assert len(set(calls)) <= 4 and measured == list(dict.fromkeys(calls))


def test_trim_residual_within_half_step():
    for k in range(50):
        v0 = 1.62 + 0.004 * k
        measure, _ = synthetic(v0, 0.03)
        code, _ = trim_code(measure, 1.8)
        if v0 <= 1.8 <= v0 + 0.03 * 7 + 0.002 * 49:
            assert abs(measure(code) - 1.8) <= 0.5 * (0.03 + 0.002 * 15) + 1e-9


def test_monotonic_helper():
    assert is_monotonic([1.0, 1.1, 1.2])
    assert not is_monotonic([1.0, 1.2, 1.2])


def test_trim_levels_and_ladder():
    assert trim_levels(5) == (1, 0, 1)
    with pytest.raises(ValueError, match="trim code 8"):
        trim_levels(8)
    cell = Limiter()
    units = [cell.ladder_units(c) for c in CODES]
    assert all(b - a == cell.lsb_units for a, b in zip(units, units[1:]))
    ratios = [cell.ratio(c) for c in CODES]
    assert all(b < a for a, b in zip(ratios, ratios[1:]))       # higher code -> lower k -> higher clamp


def test_cell_validation():
    with pytest.raises(ValueError, match="n_bot"):
        Limiter(n_bot=0)
    with pytest.raises(ValueError, match="sense must be"):
        Limiter(sense=Mos(pdk.PFET, w=1.0, l=1.0))
    with pytest.raises(ValueError, match="69 nA"):
        Limiter(seg=XhighRes(5.0), n_bot=4)
    with pytest.raises(ValueError, match="below the minimum"):
        XhighRes(0.2)


def test_spice_views_agree():
    cell = Limiter()
    full, merged = cell.spice(), cell.spice(merged=True)
    assert subckt_pins(full, cell.name) == list(cell.PINS)
    n_res = sum(pdk.RES_XHIGH_PO in ln for ln in full.splitlines())
    assert n_res == len(cell.ladder_nodes()) + cell.rpu_units
    # merging the LVS view's chains gives the simulation view's lengths
    def lengths(text):
        return sorted(float(t.split("=")[1]) for ln in text.splitlines() if pdk.RES_XHIGH_PO in ln
                      for t in ln.split() if t.startswith("l="))
    assert lengths(merge_series_resistors(full)) == lengths(merged)
