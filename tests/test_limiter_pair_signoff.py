"""Pair-reference limiter layout sign-off: the drawn block (afar.layout.limiter_pair) is DRC-clean in Magic and
KLayout, matches its unmerged schematic uniquely in netgen with no property errors, and extracts the same device list.
One sign-off run of the good block (a few minutes at most); a planted short over most of the RX run (A .. A2) in a
copy of it fails LVS and pushes the clamp out of the trim range at every code."""
import pytest

from afar import pdk, spec
from afar.cells.limiter_pair import CODES, PairClampLimiter
from afar.layout import limiter_prims as LP
from afar.layout.geom import Box, rect
from afar.signoff.check import signed_block, signoff

pytestmark = [pytest.mark.signoff]


@pytest.fixture(scope="module")
def block():
    return PairClampLimiter().gds()


@pytest.fixture(scope="module")
def signed():
    return signed_block(PairClampLimiter()).signoff      # the block's one sign-off of this run


def test_pair_block_clean(block, signed):
    lim = PairClampLimiter()
    res = signed
    assert res.magic.count == 0 and res.klayout.count == 0, str(res)
    assert res.lvs.clean and res.devices_match, str(res)
    assert res.lvs.match and not res.lvs.property_errors, str(res)
    assert "Final result: Circuits match uniquely." in res.lvs.report.read_text()
    assert res.npc_missing == 0, str(res)
    assert res.wells.clean, str(res.wells)      # n-wells tied, substrate on VSS (issue 17)
    assert res.clean, str(res)
    assert set(block.pins) == set(lim.PINS)


def ladder_bottom_li_strips(cell):
    """li heads of the ladder serpentine's lower ends, left to right (0.35 um wide, the lowest row; the RG row
    sits above it). Strip i is the lower head of segment i; node 2k (counted from VOUT) is at the bottom."""
    lay, dt = pdk.LAYERS["li"]
    strips = [Box.of(p) for p in cell.get_polygons(layer=lay, datatype=dt)]
    strips = [b for b in strips if abs(b.w - LP.LI_W) < 1e-6 and b.h > 2.0]
    y0 = min(b.y0 for b in strips)
    return sorted((b for b in strips if abs(b.y0 - y0) < 1e-6), key=lambda b: b.x0)


@pytest.mark.sim
def test_pair_shorted_ladder_fails_lvs_and_clamp_out_of_range(block, build_dir):
    """Short 22 of the 24 RX units (node A to the node two units above A2): R1a/R_x grows 12x, so the PTAT term
    (R1a/R_x) * X moves the threshold far above the trim range (the cell no longer clamps in the sweep)."""
    from afar.limiter import calibrate, dc
    from afar.limiter.system import merge_series_resistors
    lim = PairClampLimiter()
    cell = block.cell.copy("f_limpair_short")
    strips = ladder_bottom_li_strips(cell)
    assert len(strips) == lim.ladder_units(max(CODES))
    n_a = sum(n for inst, _p, _m, n in lim.runs() if inst not in ("RX", "RBOT", "RG"))   # node index of A
    assert n_a % 2 == 0 and lim.n_x % 2 == 0                      # both ends of the short are lower heads
    a, b = strips[n_a], strips[n_a + lim.n_x - 2]                  # nodes A and A2 - 2 units
    rect(cell, "li", Box(a.x0, a.y0 + 0.6, b.x1, a.y0 + 0.9))
    res = signoff(cell, lim.spice().replace(lim.name, "f_limpair_short"), build_dir / "f_limpair_short",
                  schematic_cell="f_limpair_short", drc=False)
    assert not res.lvs.clean and not res.lvs.match, str(res)
    assert "Circuits match uniquely" not in res.lvs.report.read_text()
    net = merge_series_resistors(res.extraction.lvs.read_text()).replace("f_limpair_short", lim.name)
    v = calibrate.clamp_table(dc.run(lim, corner=pdk.TT, netlist=net))
    print(f"faulty clamp at {1e6 * dc.I_CLAMP:g} uA, tt 27 C:", v)
    # every code outside the clamp_trimmed window (NaN: never reaches the trim current below 2.2 V) -- the trim
    # cannot bring it back
    assert not any(spec.row("clamp_trimmed").passes(v[c]) for c in CODES), v
    assert not any(spec.row("vout_max_0dbm").passes(v[c]) for c in CODES), v   # no longer clamps below the system row


@pytest.mark.sim
def test_extracted_pair_meets_its_figures_at_the_ci_corners(signed, spec_report):
    """The signed-off layout's own extraction (+C, series resistor chains merged; DC), at the spec's CI corners,
    each die at the code the tester routine picks for its process at 27 C: clamp at the trim current within the
    system row vout_max_0dbm, the current at the i_1v1 voltage within that row, trim monotonic; at tt 27 C the
    trimmed clamp within the row clamp_trimmed."""
    from afar.limiter import calibrate, dc
    from afar.limiter.system import merge_series_resistors
    lim = PairClampLimiter()
    net = merge_series_resistors(signed.extraction.c.read_text())
    window, system_row, leak = spec.row("clamp_trimmed"), spec.row("vout_max_0dbm"), spec.row("i_1v1")
    rows = [f"| corner | code (picked at 27 C) | V at {1e6 * dc.I_CLAMP:g} uA (V) | limit | I at {leak.voltage_v:g} V "
            "(nA) | limit | verdict |", "|---|---|---|---|---|---|---|"]
    failures = []
    # independent DC runs over the cores given: each process at the 27 C test temperature, then each CI corner
    corners = spec.corners("ci")
    processes = sorted({c.process for c in corners})
    at_27 = dict(zip(processes, dc.run_many(lim, corners=[pdk.Corner(p, 27.0) for p in processes], netlist=net)))
    at_corner = dc.run_many(lim, corners=corners, netlist=net)
    for corner, curves in zip(corners, at_corner):
        at_test = at_27[corner.process]
        code = calibrate.trim_code(lambda c: calibrate.clamp_table(at_test)[c])[0]
        v = calibrate.clamp_table(curves)
        i11 = curves[code].i_at(dc.V_INVISIBLE)
        ok = calibrate.is_monotonic([v[c] for c in CODES]) and system_row.passes(v[code]) and calibrate.i_1v1_passes(i11)
        if corner == pdk.TT:
            ok = ok and window.passes(v[code])
        rows.append(f"| {corner.name} | {code} | {v[code]:.4f} | "
                    f"{window.limit_text if corner == pdk.TT else system_row.limit_text} | "
                    f"{1e9 * i11:.1f} | {leak.limit_text} | {'PASS' if ok else 'FAIL'} |")
        if not ok:
            failures.append((corner.name, code, v, i11))
    spec_report("shunt_limiter_pair extracted (+C), DC clamp at the CI corners", "\n".join(rows))
    assert not failures, failures
