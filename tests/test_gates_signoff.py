"""Sign-off gates that provably bite (issue 14): each gate fails just past its limit, on each side and of each
kind, and passes just inside. Counts come from spec [signoff]; DRC geometry from pdk rules; LVS cases are the
project-written netlists tests/cases/lvs_stack*.spice."""
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from afar import pdk, spec
from afar.signoff.check import Signoff, write_gds
from afar.signoff.drc import DrcResult, allowed, klayout_drc, magic_drc
from afar.signoff.extract import device_list
from afar.signoff.lvs import LvsResult, lvs

CASES = Path(__file__).parent / "cases"
LVS_CELL = "lvs_stack"


def _lvs_clean() -> LvsResult:
    return LvsResult("gate", match=True, property_errors=False, report=Path("unused.lvs.out"))


def _signoff(magic: int, klayout: int, lvs_result: LvsResult | None = None, devices=(Counter(), Counter())) -> Signoff:
    return Signoff("gate", magic=DrcResult("gate", "magic", magic), klayout=DrcResult("gate", "klayout", klayout),
                   lvs=lvs_result or _lvs_clean(), devices_layout=devices[0], devices_schematic=devices[1])


# ---------------------------------------------------------------- DRC counts (Signoff.clean, DrcResult.clean)
def test_drc_count_limits_are_the_spec_values():
    s = spec.signoff()
    assert (allowed("magic"), allowed("klayout")) == (s.magic_drc_errors_max, s.klayout_drc_items_max)
    with pytest.raises(ValueError, match="no count in spec"):
        allowed("calibre")


@pytest.mark.parametrize("tool", ["magic", "klayout"])
def test_drc_result_is_clean_at_its_limit_and_not_one_past(tool):
    assert DrcResult("gate", tool, allowed(tool)).clean
    assert not DrcResult("gate", tool, allowed(tool) + 1).clean


def test_signoff_clean_with_both_drc_counts_at_the_limit():
    assert _signoff(allowed("magic"), allowed("klayout")).clean


@pytest.mark.parametrize("extra", [(1, 0), (0, 1)], ids=["magic_one_past", "klayout_one_past"])
def test_signoff_fails_one_drc_error_past_the_limit_in_either_tool(extra):
    res = _signoff(allowed("magic") + extra[0], allowed("klayout") + extra[1])
    assert not res.clean, str(res)


# ---------------------------------------------------------------- DRC decks on a tiny GDS (real parsers)
def _met1_pair(name: str, width: float, space: float) -> gdstk.Cell:
    """Two parallel met1 strips `width` wide, `space` apart (2 um long: above the met1 minimum area)."""
    lay, dt = pdk.LAYERS["met1"]
    cell = gdstk.Cell(name)
    cell.add(gdstk.rectangle((0, 0), (width, 2.0), layer=lay, datatype=dt),
             gdstk.rectangle((width + space, 0), (2 * width + space, 2.0), layer=lay, datatype=dt))
    return cell


W, S, STEP = pdk.rule("met1.1"), pdk.rule("met1.2"), pdk.GRID
# name -> (strip width, spacing, the rule Magic names, the rule KLayout names); one grid step past a rule
MET1 = {
    "met1_at_rules": (W, S, None, None),
    "met1_space_one_grid_under": (W, round(S - STEP, 3), "met1.2", "m1.2"),
    "met1_width_one_grid_under": (round(W - STEP, 3), S, "met1.1", "m1.1"),
}


@pytest.mark.signoff
@pytest.mark.parametrize("name", sorted(MET1))
def test_drc_decks_on_met1_at_and_one_grid_past_the_rules(name, tmp_path):
    width, space, magic_rule, klayout_rule = MET1[name]
    gds = write_gds(_met1_pair(name, width, space), tmp_path / f"{name}.gds")
    mg, kl = magic_drc(gds, name, tmp_path), klayout_drc(gds, name, tmp_path)
    if magic_rule is None:
        assert mg.count == 0 and mg.clean, str(mg)
        assert kl.count == 0 and kl.clean, str(kl)
        assert _signoff(mg.count, kl.count).clean
    else:
        # each deck flags the planted rule and nothing else
        assert mg.count >= 1 and not mg.clean and set(mg.by_rule) == {magic_rule}, str(mg)
        assert kl.count >= 1 and not kl.clean and set(kl.by_rule) == {klayout_rule}, str(kl)
        assert not _signoff(mg.count, kl.count).clean


# ---------------------------------------------------------------- LVS (real netgen, kit setup)
def _lvs(variant: str, workdir: Path) -> LvsResult:
    return lvs(CASES / f"{LVS_CELL}_{variant}.spice", LVS_CELL, CASES / f"{LVS_CELL}.spice", LVS_CELL, workdir)


@pytest.mark.signoff
def test_lvs_same_circuit_renamed_and_reordered_is_clean(tmp_path):
    res = _lvs("same", tmp_path)
    assert res.match and not res.property_errors and res.clean, f"{res}: {res.details} ({res.report})"
    assert _signoff(0, 0, res).clean


@pytest.mark.signoff
def test_lvs_one_device_wider_is_a_unique_match_with_a_property_error(tmp_path):
    res = _lvs("wide", tmp_path)        # w 0.5 against 0.42 um: past the kit setup's 1 % tolerance
    assert res.match and res.property_errors and not res.clean, f"{res}: {res.details} ({res.report})"
    assert any("0.42" in d and "0.5" in d for d in res.details), res.details
    assert not _signoff(0, 0, res).clean


@pytest.mark.signoff
def test_lvs_one_device_missing_is_a_mismatch(tmp_path):
    res = _lvs("missing", tmp_path)
    assert not res.match and not res.clean, f"{res}: {res.details} ({res.report})"
    assert not _signoff(0, 0, res).clean


# ---------------------------------------------------------------- device lists (Signoff.devices_match)
def _devices(variant: str | None = None) -> Counter:
    name = f"{LVS_CELL}_{variant}" if variant else LVS_CELL
    return device_list((CASES / f"{name}.spice").read_text(), LVS_CELL)


def test_device_lists_of_the_same_circuit_match():
    res = _signoff(0, 0, devices=(_devices("same"), _devices()))
    assert res.devices_match and res.clean, str(res)


@pytest.mark.parametrize("variant", ["wide", "missing"], ids=["one_size_differs", "one_device_fewer"])
def test_device_lists_differing_by_one_device_fail(variant):
    layout, schematic = _devices(variant), _devices()
    assert sum(schematic.values()) - sum(layout.values()) == (1 if variant == "missing" else 0)
    res = _signoff(0, 0, devices=(layout, schematic))
    assert not res.devices_match and not res.clean, str(res)
