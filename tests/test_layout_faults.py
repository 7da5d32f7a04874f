"""Planted faults, made by code on copies of clean cells: each must be caught by the named check.

Each planting is a deliberate test bug applied to a copy (a primitive drawn for the test, or a copy of a block's
drawn GDS cell); the product is never changed. The mission's layout faults ("key device mis-sized", "net shorted",
"net opened") are planted on a lone nfet primitive and on a key device and net of cc_rect_n2 and of the pair limiter.
"""
import re

import gdstk
import pytest

from afar import pdk
from afar.cells.cross_coupled import CrossCoupledRectifier
from afar.cells.devices import Mos
from afar.cells.limiter_pair import PairClampLimiter
from afar.layout import limiter as L
from afar.layout import limiter_pair as LPAIR
from afar.layout import primitives as P
from afar.layout import rectifier as LR
from afar.layout.geom import R, Box, ports, rect
from afar.signoff.check import signoff

pytestmark = pytest.mark.signoff

NMOS = Mos(pdk.NFET_LVT, w=2.1, l=0.15, fingers=2)


def nfet_schematic(name):
    return f".subckt {name} D G S B\n{NMOS.line('M1', 'D', 'G', 'S', 'B')}\n.ends {name}\n"


def nfet_copy(name):
    return P.nfet_01v8_lvt(NMOS.w, NMOS.l, NMOS.fingers, name="clean").copy(name)


def shapes(cell, layer):
    lay, dt = pdk.LAYERS[layer]
    return [p for p in cell.polygons if p.layer == lay and p.datatype == dt]


def test_missized_device_is_a_property_error(build_dir):
    """Deliberate test bug: the diffusion of a lone 2-finger nfet drawn 0.1 um taller (W 2.1 -> 2.2 per finger).
    Caught by: netgen LVS property error (w)."""
    cell = nfet_copy("f_wide")
    (diff,) = shapes(cell, "diff")
    (x0, y0), (x1, y1) = diff.bounding_box()
    cell.remove(diff)
    rect(cell, "diff", Box(x0, y0, x1, y1 + 0.1))        # W 2.1 -> 2.2 per finger
    res = signoff(cell, nfet_schematic("f_wide"), build_dir / "f_wide", drc=False)
    assert res.lvs.match and res.lvs.property_errors, res.lvs.details


def test_reduced_via3_spacing_names_the_rule(build_dir):
    """Deliberate test bug: one via3 of a MiM moved to 0.1 um from its neighbour. Caught by: KLayout DRC via3.2."""
    cell = P.mim_cap(5.0, 5.0, name="clean_mim").copy("f_via3")
    via = max(shapes(cell, "via3"), key=lambda p: tuple(p.bounding_box()[0]))
    via.translate(-(1.0 - pdk.RULES["via3.1"] - 0.1), 0)   # 0.1 um from its neighbour (via3.2 is 0.2)
    res = signoff(cell, None, build_dir / "f_via3")
    # Magic merges close cuts into one contact region when it reads GDS, so only KLayout sees this one.
    assert res.klayout.by_rule.get("via3.2", 0) > 0, str(res.klayout)


def test_reduced_mim_spacing_names_the_rule(build_dir):
    """Deliberate test bug: two MiMs placed 0.2 um closer than capm.2a. Caught by: Magic and KLayout DRC capm.2a."""
    mim = P.mim_cap(5.0, 5.0, name="f_mim_unit")
    cell = gdstk.Cell("f_capm")
    cell.add(gdstk.Reference(mim), gdstk.Reference(mim, (0, 5.0 + pdk.RULES["capm.2a"] - 0.2)))
    res = signoff(cell, None, build_dir / "f_capm")
    assert any("capm.2a" in r for r in res.magic.by_rule), str(res.magic)
    assert res.klayout.by_rule.get("capm.2a", 0) > 0, str(res.klayout)


def test_shorted_net_is_a_mismatch(build_dir):
    """Deliberate test bug: a lone nfet's gate pad joined to its source bus by met1. Caught by: netgen LVS mismatch."""
    cell = nfet_copy("f_short")
    pins = ports(cell)
    g, s_bus = pins["G"][1], pins["S"][1]
    rect(cell, "met1", Box(g.x0, s_bus.y0, g.x1, g.y1))          # gate pad down to the source bus
    rect(cell, "met1", Box(g.x0, s_bus.y0, s_bus.x1, s_bus.y1))
    res = signoff(cell, nfet_schematic("f_short"), build_dir / "f_short", drc=False)
    assert not res.lvs.match


def test_opened_net_is_a_mismatch(build_dir):
    """Deliberate test bug: a lone nfet's right source region loses its met1 strip. Caught by: netgen LVS mismatch."""
    cell = nfet_copy("f_open")
    s_box = ports(cell)["S"][1]
    strips = [p for p in shapes(cell, "met1") if Box.of(p).y0 == s_box.y0 and Box.of(p).w < 0.5]
    cell.remove(max(strips, key=lambda p: Box.of(p).x0))   # the right source region loses its met1 strip
    res = signoff(cell, nfet_schematic("f_open"), build_dir / "f_open", drc=False)
    assert not res.lvs.match


def test_missing_lvtn_changes_the_device_name(build_dir):
    """Deliberate test bug: a lone nfet drawn without its LVTN. Caught by: the device list and netgen LVS mismatch."""
    cell = nfet_copy("f_nolvt")
    cell.filter([pdk.LAYERS["lvtn"]])
    res = signoff(cell, nfet_schematic("f_nolvt"), build_dir / "f_nolvt", drc=False)
    assert ("sky130_fd_pr__nfet_01v8", 2.1, 0.15) in res.devices_layout
    assert not res.devices_match and not res.lvs.match


def test_missing_npc_is_reported():
    """Deliberate test bug: a lone nfet drawn without NPC. Caught by: the sign-off's NPC count (no DRC deck sees it)."""
    from afar.signoff.drc import npc_missing
    cell = nfet_copy("f_nonpc")
    cell.filter([pdk.LAYERS["npc"]])
    assert npc_missing(cell) == 1


# ---------------------------------------------------------------- the mission's layout faults on the blocks
# "key device mis-sized", "net shorted" and "net opened" planted on a key device and net of cc_rect_n2 and of the
# pair limiter: each edits a copy of the block's drawn (flat) GDS cell, found by the layout code's geometry and
# labels, and runs the project's sign-off (LVS, no DRC: one extraction per fault). Each test also holds that the
# edited copy draws what the fault says: the device list differs in that device's W alone, the edited metal joins or
# parts what it should (read back from the copy's shapes), and netgen's net or device counts move as they must.
WIDEN = 0.5          # um added to one finger's W: 20 % of a rectifier PMOS finger, 3 % of the limiter's M2


def gate_boxes(cell) -> list[Box]:
    """Every MOS gate (poly over diff) of a flat cell."""
    return [Box.of(g) for g in gdstk.boolean(shapes(cell, "poly"), shapes(cell, "diff"), "and")]


def inside(inner: Box, outer: Box) -> bool:
    return outer.x0 <= inner.x0 and outer.y0 <= inner.y0 and inner.x1 <= outer.x1 and inner.y1 <= outer.y1


def touches(a: Box, b: Box) -> bool:
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def merged_at(cell, layer, x, y):
    """The merged shape of `layer` that holds the point (x, y), or None."""
    for p in gdstk.boolean(shapes(cell, layer), [], "or"):
        if gdstk.inside([(x, y)], p)[0]:
            return p
    return None


def widen_finger(cell, gate: Box, dw: float) -> None:
    """The one finger over `gate` made dw wider: its diffusion strip (the gate and its source and drain, up to the
    neighbouring gates) and its poly finger both grow by dw at the gate's end-cap side (the side away from the
    gate bar), with the implants over the gate (psdm/nsdm, lvtn) grown with it."""
    (diff,) = [d for d in map(Box.of, shapes(cell, "diff")) if inside(gate, d)]
    (finger,) = [p for p in map(Box.of, shapes(cell, "poly")) if inside(gate, p) and p.w == gate.w]
    cap = R["poly.8"]
    if abs(gate.y0 - finger.y0 - cap) < 1e-6:          # end cap below the gate: grow down
        ext = Box(0, gate.y0 - dw, 0, gate.y0)
        poly = Box(gate.x0, ext.y0 - cap, gate.x1, gate.y0)
    elif abs(finger.y1 - gate.y1 - cap) < 1e-6:        # flipped device: end cap above
        ext = Box(0, gate.y1, 0, gate.y1 + dw)
        poly = Box(gate.x0, gate.y1, gate.x1, ext.y1 + cap)
    else:
        raise AssertionError(f"no poly end cap on the finger over {gate}")
    row = [g for g in gate_boxes(cell) if inside(g, diff) and g != gate]
    left = max([g.x1 for g in row if g.x1 <= gate.x0], default=diff.x0)
    right = min([g.x0 for g in row if g.x0 >= gate.x1], default=diff.x1)
    ext = Box(left, ext.y0, right, ext.y1)
    rect(cell, "diff", ext)
    rect(cell, "poly", poly)
    for implant in ("psdm", "nsdm", "lvtn"):
        if any(inside(gate, Box.of(p)) for p in shapes(cell, implant)):
            rect(cell, implant, ext.grow(R["lvtn.4b"]))


def netgen_count(report, what: str = "nets") -> tuple[int, int]:
    """(layout, schematic) counts of the top cell's `what` ("nets" or "devices", after netgen's parallel and series
    merging) in a netgen report's summary."""
    top = report.read_text().rsplit("Subcircuit summary:", 1)[-1]
    m = re.search(rf"Number of {what}:\s*(\d+)[^|\n]*\|\s*Number of {what}:\s*(\d+)", top)
    assert m, f"no {what} counts in {report}"
    return int(m.group(1)), int(m.group(2))


def w_tolerance(model: str) -> float:
    """netgen's W tolerance for `model`, read from the kit's setup file (its `set devices {}` section that lists the
    model): the planted size must be well past it."""
    for section in pdk.netgen_setup().read_text().split("set devices {}")[1:]:
        if re.search(rf"lappend devices {model}\s", section):
            return float(re.search(r"tolerance\s.*\{w\s+([0-9.]+)\}", section).group(1))
    raise AssertionError(f"{model} not in {pdk.netgen_setup()}")


def device_diff(res):
    """(in the layout only, in the schematic only) device counts."""
    return dict(res.devices_layout - res.devices_schematic), dict(res.devices_schematic - res.devices_layout)


# ---- cc_rect_n2
@pytest.fixture(scope="module")
def rectifier():
    rc = CrossCoupledRectifier()
    return rc, rc.gds().cell


def rectifier_copy(rectifier, name):
    _rc, cell = rectifier
    return cell.copy(name)


def plant_wide_pmos_finger(cell, rc: CrossCoupledRectifier) -> Box:
    """Deliberate test bug: one finger (the middle one of seven) of the stage-1 cross-coupled PMOS MP1_1 (drain X1,
    gate Y1; the left core of the lower PMOS pair) drawn WIDEN wider. Caught by: netgen LVS, property error on w
    (netgen merges the seven fingers and adds their W: 17.5 -> 18.0 um, past its 1 % tolerance); netgen, resolving
    the block's mirror symmetry by property value, then also fails the pin matching (RFP/RFN). Returns the gate."""
    p = rc.stage.pmos
    pgates = [g for g in gate_boxes(cell) if (g.w, g.h) == (p.l, p.w)]
    assert len(pgates) == rc.stages * 2 * p.fingers                       # stages x (MP1, MP2) x fingers
    stage1 = sorted(pgates, key=lambda g: g.y0)[:2 * p.fingers]
    core = sorted((g for g in stage1 if g.x1 < 0), key=lambda g: g.x0)      # the X side (left): MP1_1
    assert len(core) == p.fingers
    gate = core[p.fingers // 2]
    widen_finger(cell, gate, WIDEN)
    return gate


def plant_x1_y1_short(cell) -> Box:
    """Deliberate test bug: the stage-1 X1 and Y1 met2 buses (the nets their labels name) joined by a met2 strap
    where both buses run. Caught by: netgen LVS mismatch. Returns the strap."""
    (x1,) = [lab for lab in cell.labels if lab.text == "X1"]
    (y1,) = [lab for lab in cell.labels if lab.text == "Y1"]
    bx, by = (max((Box.of(p) for p in shapes(cell, "met2") if gdstk.inside([lab.origin], p)[0]), key=lambda b: b.w)
              for lab in (x1, y1))
    x0, x1_ = max(bx.x0, by.x0), min(bx.x1, by.x1)
    assert x1_ - x0 > 1.0, (bx, by)
    xc = (x0 + x1_) / 2
    return rect(cell, "met2", Box(xc - LR.W2 / 2, min(bx.y0, by.y0), xc + LR.W2 / 2, max(bx.y1, by.y1)))


def plant_x1_cut_from_its_coupling_cap(cell) -> Box:
    """Deliberate test bug: the met4 strap from the X1 bus's via stack to the top plate of its coupling MiM (CCP1)
    removed: X1 is cut from its coupling capacitor, whose top plate is left on a net of its own. Caught by: netgen
    LVS mismatch. Returns the removed strap."""
    (x1,) = [lab for lab in cell.labels if lab.text == "X1"]
    straps = [p for p in shapes(cell, "met4") if gdstk.inside([x1.origin], p)[0] and Box.of(p).h == LR.W4]
    (strap,) = straps
    cell.remove(strap)
    return Box.of(strap)


def test_block_rectifier_missized_pmos_finger_is_a_property_error(rectifier, build_dir):
    rc, _ = rectifier
    cell = rectifier_copy(rectifier, "f_ccrect_wide")
    gate = plant_wide_pmos_finger(cell, rc)
    p = rc.stage.pmos
    assert WIDEN / (p.w * p.fingers) > 2 * w_tolerance(p.limits.name)          # well past netgen's tolerance once merged
    res = signoff(cell, rc.spice(), build_dir / "f_ccrect_wide", schematic_cell=rc.name, drc=False)
    assert res.lvs.property_errors and not res.lvs.clean, (str(res), res.lvs.details)
    # netgen's property check: the topology matches, the merged W of MP1_1 does not
    report = res.lvs.report.read_text()
    top = report.rsplit("Subcircuit summary:", 1)[-1]
    assert "Netlists match uniquely with property errors." in top, res.lvs.details
    assert re.search(rf"^\s*w circuit1: {p.w * p.fingers + WIDEN:g}\s+circuit2: {p.w * p.fingers:g}\s", top, re.M), top
    # Finding: netgen resolves the block's mirror symmetry (X/Y, RFP/RFN) by property value before pin names, so it
    # may pair the wide MP1_1 with the schematic's MP2_1 and then fail the top cell's pin matching on RFP/RFN
    # swapped (seen for a finger on the X side; on the Y side it matched). Either way LVS is not clean; the only pin
    # rows netgen may mark are the RF pair's.
    pins = top.rsplit("Subcircuit pins:", 1)[-1].split("Final result:", 1)[0]
    marked = {name for line in pins.splitlines() if "**Mismatch**" in line
              for name in re.findall(r"\b[A-Z][A-Z0-9]*\b", line.replace("**Mismatch**", ""))}
    assert res.lvs.match or marked == {"RFP", "RFN"}, (res.lvs.details, marked)
    # the copy draws that one finger wider and nothing else: one device of W + WIDEN in place of one of W
    model = pdk.PFET_LVT.name
    assert device_diff(res) == ({(model, p.w + WIDEN, p.l): 1}, {(model, p.w, p.l): 1}), device_diff(res)
    # ... and it is a finger of MP1_1 (gate Y1, one of its source/drain X1)
    wide = [line.split() for line in res.extraction.lvs.read_text().splitlines()
            if model in line and f"w={p.w + WIDEN:g} " in line + " "]
    assert len(wide) == 1 and wide[0][2] == "Y1" and "X1" in (wide[0][1], wide[0][3]), (wide, gate)
    assert netgen_count(res.lvs.report)[0] == netgen_count(res.lvs.report)[1]


def test_block_rectifier_shorted_x1_y1_is_a_mismatch(rectifier, build_dir):
    rc, _ = rectifier
    cell = rectifier_copy(rectifier, "f_ccrect_xy")
    plant_x1_y1_short(cell)
    labels = {lab.text: lab.origin for lab in cell.labels}
    joined = merged_at(cell, "met2", *labels["X1"])
    assert gdstk.inside([labels["Y1"]], joined)[0]                # one met2 shape holds both labels
    res = signoff(cell, rc.spice(), build_dir / "f_ccrect_xy", schematic_cell=rc.name, drc=False)
    assert not res.lvs.match, str(res)
    assert res.devices_match, str(res)                               # the devices are untouched
    layout_nets, schematic_nets = netgen_count(res.lvs.report)
    assert layout_nets == schematic_nets - 1, (layout_nets, schematic_nets)


def test_block_rectifier_x1_cut_from_its_coupling_cap_is_a_mismatch(rectifier, build_dir):
    rc, clean = rectifier
    cell = rectifier_copy(rectifier, "f_ccrect_open")
    x1 = next(lab.origin for lab in clean.labels if lab.text == "X1")
    capm = [Box.of(p) for p in shapes(clean, "capm")]
    reach = lambda c: {i for i, b in enumerate(capm) if touches(Box.of(merged_at(c, "met4", *x1)), b)}
    assert len(reach(clean)) == 1                                    # clean: X1's met4 lands on one MiM (CCP1)
    plant_x1_cut_from_its_coupling_cap(cell)
    assert not reach(cell)                                           # the copy: on none
    res = signoff(cell, rc.spice(), build_dir / "f_ccrect_open", schematic_cell=rc.name, drc=False)
    assert not res.lvs.match, str(res)
    assert res.devices_match, str(res)
    layout_nets, schematic_nets = netgen_count(res.lvs.report)
    assert layout_nets == schematic_nets + 1, (layout_nets, schematic_nets)


# ---- the pair limiter (shunt_limiter_pair)
@pytest.fixture(scope="module")
def limiter():
    lim = PairClampLimiter()
    return lim, lim.gds().cell


def tracks(cell) -> dict[str, Box]:
    """The channel's met2 tracks (W2 high, one per net, in the order of afar.layout.limiter_pair.TRACKS, bottom up)."""
    found = sorted((b for b in map(Box.of, shapes(cell, "met2")) if b.h == L.W2), key=lambda b: b.y0)
    assert len(found) == len(LPAIR.TRACKS), [b.y0 for b in found]
    return dict(zip(LPAIR.TRACKS, found))


def plant_wide_m2(cell, lim: PairClampLimiter) -> Box:
    """Deliberate test bug: M2, the one-finger pfet of the PTAT pair (gate A2, drain O; M1 has pair_ratio fingers of
    the same size), drawn WIDEN wider. Caught by: netgen LVS, property error on w. Returns its gate."""
    size = (lim.pair.l, lim.pair.w)
    gates = [g for g in gate_boxes(cell) if (g.w, g.h) == size]
    assert len(gates) == lim.pair_ratio + 1
    alone = [g for g in gates if sum(inside(h, d) for h in gates
                                     for d in map(Box.of, shapes(cell, "diff")) if inside(g, d)) == 1]
    (gate,) = alone                                              # the pair device whose diffusion holds one gate
    widen_finger(cell, gate, WIDEN)
    return gate


def plant_o_dm_short(cell) -> Box:
    """Deliberate test bug: the channel tracks O (the OTA output, the shunt's gate) and DM (the mirror's diode node)
    joined by a met2 strap where both run. Caught by: netgen LVS mismatch. Returns the strap."""
    t = tracks(cell)
    lo, hi = t["DM"], t["O"]
    x0, x1 = max(lo.x0, hi.x0), min(lo.x1, hi.x1)
    assert x1 - x0 > 1.0, (lo, hi)
    xc = (x0 + x1) / 2
    return rect(cell, "met2", Box(xc - L.W2 / 2, lo.y0, xc + L.W2 / 2, hi.y1))


def trim_tap_riser(cell, net: str = "G1") -> Box:
    """The met3 vertical from the ladder serpentine's `net` tap (above the channel) down to the net's track."""
    t = tracks(cell)
    top = max(b.y1 for b in t.values())
    (riser,) = [b for b in map(Box.of, shapes(cell, "met3"))
                if abs(b.y0 - (t[net].cy - L.W3 / 2)) < 1e-6 and b.y1 > top + 1.0]
    return riser


def plant_open_trim_tap(cell, net: str = "G1") -> Box:
    """Deliberate test bug: the met3 riser of the trim ladder's tap `net` (G1: the node between the bit-2 and bit-1
    trim groups, where the switches MSW1 and MSW0 meet the ladder) cut by a 1 um gap just above the channel, so the
    ladder's tap node is no longer on the switches' net. Caught by: netgen LVS mismatch. Returns the gap."""
    riser = trim_tap_riser(cell, net)
    top = max(b.y1 for b in tracks(cell).values())
    gap = Box(riser.x0, top + 0.5, riser.x1, top + 1.5)
    assert gap.y1 < riser.y1 - 0.5, (gap, riser)
    lay, dt = pdk.LAYERS["met3"]
    (poly,) = [p for p in shapes(cell, "met3") if Box.of(p) == riser]
    cell.remove(poly)
    cell.add(*gdstk.boolean(poly, gdstk.rectangle((gap.x0, gap.y0), (gap.x1, gap.y1)), "not", layer=lay, datatype=dt))
    return gap


def limiter_signoff(lim, cell, build_dir):
    return signoff(cell, lim.spice(), build_dir / cell.name, schematic_cell=lim.name, drc=False)


def test_block_limiter_pair_missized_m2_is_a_property_error(limiter, build_dir):
    lim, clean = limiter
    cell = clean.copy("f_limpair_wide")
    plant_wide_m2(cell, lim)
    assert WIDEN / lim.pair.w > 2 * w_tolerance(lim.pair.limits.name)
    res = limiter_signoff(lim, cell, build_dir)
    assert res.lvs.match and res.lvs.property_errors, (str(res), res.lvs.details)
    assert any(f"circuit1: {lim.pair.w + WIDEN:g} " in d and f"circuit2: {lim.pair.w:g} " in d
               for d in res.lvs.details), res.lvs.details
    model = lim.pair.limits.name
    assert device_diff(res) == ({(model, lim.pair.w + WIDEN, lim.pair.l): 1},
                                {(model, lim.pair.w, lim.pair.l): 1}), device_diff(res)


def test_block_limiter_pair_shorted_o_dm_is_a_mismatch(limiter, build_dir):
    lim, clean = limiter
    cell = clean.copy("f_limpair_odm")
    plant_o_dm_short(cell)
    t = tracks(clean)
    joined = merged_at(cell, "met2", t["DM"].x0 + 0.1, t["DM"].cy)
    assert gdstk.inside([(t["O"].x1 - 0.1, t["O"].cy)], joined)[0]          # one met2 shape: both tracks
    res = limiter_signoff(lim, cell, build_dir)
    assert not res.lvs.match, str(res)
    assert res.devices_match, str(res)
    layout_nets, schematic_nets = netgen_count(res.lvs.report)
    assert layout_nets == schematic_nets - 1, (layout_nets, schematic_nets)


def test_block_limiter_pair_opened_trim_tap_is_a_mismatch(limiter, build_dir):
    lim, clean = limiter
    cell = clean.copy("f_limpair_open")
    riser = trim_tap_riser(clean)
    foot = (riser.cx, tracks(clean)["G1"].cy)
    assert Box.of(merged_at(clean, "met3", *foot)).y1 >= riser.y1          # clean: the riser reaches the tap
    plant_open_trim_tap(cell)
    assert Box.of(merged_at(cell, "met3", *foot)).y1 < riser.y1            # the copy: it stops at the gap
    res = limiter_signoff(lim, cell, build_dir)
    assert not res.lvs.match, str(res)
    assert res.devices_match, str(res)
    # the ladder's tap node now joins two resistor runs only, which netgen merges in series (one run fewer), and the
    # switches' G1 track is a net of its own: the net count is unchanged
    layout_devices, schematic_devices = netgen_count(res.lvs.report, "devices")
    assert layout_devices == schematic_devices - 1, (layout_devices, schematic_devices)


# ---------------------------------------------------------------- soft connections: wells and substrate (issue 17)
# A deep n-well tie (ISO) has no device terminal and a substrate tap need not have one either: netgen LVS and both DRC
# decks pass when they are cut. Each fault below is planted on a copy of a block's drawn (flat) GDS cell and must
# fail the sign-off's well check (afar.signoff.wells), naming the region; the "just inside" copies (one of two ties
# left) must pass it.
def rectifier_cells():
    from afar.cells.dickson import DicksonRectifier
    from afar.cells.static_vth import StaticVthRectifier
    return {c.name: c for c in (CrossCoupledRectifier(), DicksonRectifier(), StaticVthRectifier())}


def well_signoff(block, cell, build_dir):
    """LVS (with the port order), the device list and the well check of a copy (no DRC: one extraction)."""
    return signoff(cell, block.spice(), build_dir / cell.name, schematic_cell=block.name, drc=False,
                   ties=block.WELL_TIES)


def pin_metal(cell, pin: str) -> tuple[str, Box, Box]:
    """(metal, the metal shape the pin's label sits on, the pin box) of a block's pin."""
    (lab,) = [lab for lab in cell.labels if lab.text == pin]
    metal = next(n for n, (lay, dt) in pdk.LAYERS.items() if lay == lab.layer and dt == 20)
    (held,) = [p for p in shapes(cell, metal) if gdstk.inside([lab.origin], p)[0]]
    (pin_box,) = [Box.of(p) for p in cell.polygons if (p.layer, p.datatype) == (lab.layer, pdk.PIN_PURPOSE)
                  and gdstk.inside([lab.origin], p)[0]]
    return metal, held, pin_box


def cut(cell, layer: str, poly, gap: Box) -> None:
    lay, dt = pdk.LAYERS[layer]
    cell.remove(poly)
    cell.add(*gdstk.boolean(poly, gdstk.rectangle((gap.x0, gap.y0), (gap.x1, gap.y1)), "not", layer=lay, datatype=dt))


def plant_iso_trunk_cut(cell) -> Box:
    """Deliberate test bug: the metal trunk the ISO pin sits on (met3 in cc_rect_n2, met2 in the rivals) cut by a
    1 um gap 0.5 um past the pin box, so the pin no longer reaches the deep n-wells' rings. Caught by: the well check
    (every deep n-well off ISO); DRC, LVS and the device list pass. Returns the gap."""
    metal, trunk, pin_box = pin_metal(cell, "ISO")
    t = Box.of(trunk)
    if t.h > t.w:                          # a vertical trunk running up from the pin
        assert t.y1 - pin_box.y1 > 5, (t, pin_box)
        gap = Box(t.x0 - 0.1, pin_box.y1 + 0.5, t.x1 + 0.1, pin_box.y1 + 1.5)
    else:                                  # a horizontal trunk running right from the pin
        assert t.x1 - pin_box.x1 > 5, (t, pin_box)
        gap = Box(pin_box.x1 + 0.5, t.y0 - 0.1, pin_box.x1 + 1.5, t.y1 + 0.1)
    cut(cell, metal, trunk, gap)
    return gap


def substrate_taps(cell) -> list:
    """The p+ taps on the substrate: tap shapes under psdm that touch no n-well and no deep n-well."""
    wells = shapes(cell, "nwell") + shapes(cell, "dnwell")
    psdm = shapes(cell, "psdm")
    return [t for t in shapes(cell, "tap") if not gdstk.boolean(t, wells, "and") and gdstk.boolean(t, psdm, "and")]


def remove_taps(cell, taps) -> None:
    """The taps and the licons on them removed."""
    for t in taps:
        for c in [c for c in shapes(cell, "licon") if gdstk.boolean(c, t, "and")]:
            cell.remove(c)
        cell.remove(t)


def plant_substrate_taps_removed(cell) -> list[Box]:
    """Deliberate test bug: every substrate tap of the block (with its licons) removed. Caught by: the well check
    (the substrate is Magic's default node, not VSS). Returns the removed taps."""
    taps = substrate_taps(cell)
    assert taps
    remove_taps(cell, taps)
    return [Box.of(t) for t in taps]


@pytest.mark.parametrize("name", ["cc_rect_n2", "dickson_d3", "svc_rect_n2"])
def test_block_iso_trunk_cut_fails_the_well_check(name, build_dir):
    """Deliberate test bug (plant_iso_trunk_cut) on a copy of each rectifier. Caught by: the well check alone."""
    block = rectifier_cells()[name]
    clean = block.gds().cell
    cell = clean.copy(f"f_{name}_iso")
    plant_iso_trunk_cut(cell)
    metal, _, pin_box = pin_metal(clean, "ISO")
    reach = lambda c: Box.of(merged_at(c, metal, pin_box.cx, pin_box.cy))
    assert reach(cell).w * reach(cell).h < reach(clean).w * reach(clean).h     # the pin's metal ends at the gap
    res = well_signoff(block, cell, build_dir)
    assert res.lvs.clean and res.devices_match, str(res)          # netgen and the device list do not see it
    assert not res.wells.clean and not res.clean, str(res)
    assert "no deep n-well on ISO: the cell declares its deep n-wells there" in res.wells.problems, str(res.wells)
    off = [r for r in res.wells.regions if r.kind == "dnwell"]
    assert off and all(r.node.endswith("#") for r in off), off
    # the named regions lie on the layout's deep n-wells (the .ext's positions in um)
    dnw = shapes(cell, "dnwell")
    assert all(any(gdstk.inside([(r.x + 0.01, r.y + 0.01)], p)[0] for p in dnw) for r in off), off


def test_block_rectifier_one_pocket_cut_from_iso_is_the_one_region_named(build_dir):
    """Deliberate test bug: both met3 straps from the ISO verticals to the stage-1 pocket's isolation ring removed;
    stage 2's pocket keeps its tie. Caught by: the well check, naming the stage-1 deep n-well alone."""
    block = CrossCoupledRectifier()
    cell = block.gds().cell.copy("f_ccrect_pocket1")
    straps = stage1_iso_straps(cell)
    for p in straps:
        cell.remove(p)
    res = well_signoff(block, cell, build_dir)
    assert res.lvs.clean, str(res)
    dnw_problems = [p for p in res.wells.problems if p.startswith("deep n-well")]
    assert len(dnw_problems) == 1 and "is not on ISO" in dnw_problems[0], res.wells.problems
    (off,) = [r for r in res.wells.regions if r.kind == "dnwell" and r.node.endswith("#")]
    (on,) = [r for r in res.wells.regions if r.kind == "dnwell" and r.net == "ISO"]
    pockets = sorted(shapes(cell, "dnwell"), key=lambda p: Box.of(p).y0)
    assert len(pockets) == 2
    assert gdstk.inside([(off.x + 0.01, off.y + 0.01)], pockets[0])[0], off   # the stage-1 pocket is off ISO
    assert on.area_um2 == pytest.approx(Box.of(pockets[1]).w * Box.of(pockets[1]).h, rel=1e-3)   # stage 2's stays


def stage1_iso_straps(cell) -> list:
    """The two met3 straps (left, right) from the ISO verticals to cc_rect_n2's stage-1 isolation ring."""
    _, trunk, _ = pin_metal(cell, "ISO")
    t = Box.of(trunk)
    straps = [p for p in shapes(cell, "met3") if Box.of(p).w > Box.of(p).h
              and (abs(Box.of(p).x0 - t.x0) < 1e-6 or abs(Box.of(p).x1 + t.x0) < 1e-6)]
    low = min(Box.of(p).y0 for p in straps)
    stage1 = [p for p in straps if Box.of(p).y0 == low]
    assert len(stage1) == 2, [Box.of(p) for p in straps]
    return stage1


def test_block_rectifier_one_strap_of_two_cut_keeps_the_pocket_on_iso(build_dir):
    """Deliberate test bug, just inside: the left strap to the stage-1 ring removed, the right one kept; the pocket
    still sits on ISO and the well check must pass."""
    block = CrossCoupledRectifier()
    cell = block.gds().cell.copy("f_ccrect_strap")
    cell.remove(min(stage1_iso_straps(cell), key=lambda p: Box.of(p).x0))
    res = well_signoff(block, cell, build_dir)
    assert res.wells.clean and res.clean, str(res)


@pytest.mark.parametrize("name", ["cc_rect_n2", "dickson_d3", "svc_rect_n2", "shunt_limiter_pair"])
def test_block_substrate_taps_removed_fail_the_well_check(name, build_dir):
    """Deliberate test bug (plant_substrate_taps_removed) on a copy of each laid-out block. Caught by: the well
    check's substrate rule."""
    block = dict(rectifier_cells(), shunt_limiter_pair=PairClampLimiter())[name]
    cell = block.gds().cell.copy(f"f_{name}_nosub")
    plant_substrate_taps_removed(cell)
    assert not substrate_taps(cell)
    res = well_signoff(block, cell, build_dir)
    assert not res.wells.clean and not res.clean, str(res)
    (problem,) = [p for p in res.wells.problems if p.startswith("substrate")]
    assert problem == (f"substrate is on node '{pdk.MAGIC_DEFAULT_SUBSTRATE}', not on VSS: no substrate tap ties "
                       f"it to VSS"), problem
    if name == "cc_rect_n2":
        # the finding of issue 17: with its bodies in deep n-well pockets, LVS and the device list pass
        assert res.lvs.clean and res.devices_match, str(res)


def test_block_rectifier_one_substrate_tap_of_two_keeps_the_substrate_on_vss(build_dir):
    """Deliberate test bug, just inside: one of cc_rect_n2's two substrate taps removed; the other ties the substrate
    to VSS and the well check must pass."""
    block = CrossCoupledRectifier()
    cell = block.gds().cell.copy("f_ccrect_onesub")
    taps = substrate_taps(cell)
    assert len(taps) == 2, [Box.of(t) for t in taps]
    remove_taps(cell, taps[:1])
    res = well_signoff(block, cell, build_dir)
    assert res.wells.clean and res.clean, str(res)


def tail_well(cell, lim: PairClampLimiter):
    """The n-well of the tail MT (the one pfet of its size) and the taps of its ring."""
    (gate,) = [g for g in gate_boxes(cell) if (g.w, g.h) == (lim.tail.l, lim.tail.w)]
    (well,) = [w for w in shapes(cell, "nwell") if inside(gate, Box.of(w))]
    taps = [t for t in shapes(cell, "tap") if gdstk.boolean(t, well, "and")]
    assert len(taps) >= 4, [Box.of(t) for t in taps]
    return well, taps


def test_block_limiter_pair_tail_well_tie_removed_fails_the_well_check(limiter, build_dir):
    """Deliberate test bug: the n-tap ring of the tail MT's own n-well (its body tie to VOUT) removed. Caught by: the
    well check (that n-well floats: only MT's body is on it), and netgen LVS (MT's body is no longer VOUT)."""
    lim, clean = limiter
    cell = clean.copy("f_limpair_tailwell")
    well, taps = tail_well(cell, lim)
    remove_taps(cell, taps)
    res = well_signoff(lim, cell, build_dir)
    assert not res.wells.clean and not res.clean, str(res)
    (problem,) = res.wells.problems
    assert problem.startswith("n-well at (") and "floats" in problem, problem
    (region,) = [r for r in res.wells.regions if r.node.endswith("#") and r.kind == "nwell"
                 and gdstk.inside([(r.x + 0.01, r.y + 0.01)], well)[0]]
    assert f"on node '{region.node}'" in problem


def test_block_limiter_pair_one_side_of_the_tail_well_ring_keeps_its_tie(limiter, build_dir):
    """Deliberate test bug, just inside: three of the four sides of MT's n-tap ring removed; the fourth still ties
    the well to VOUT and the well check must pass."""
    lim, clean = limiter
    cell = clean.copy("f_limpair_tailside")
    _well, taps = tail_well(cell, lim)
    remove_taps(cell, sorted(taps, key=lambda t: Box.of(t).w * Box.of(t).h)[:-1])
    res = well_signoff(lim, cell, build_dir)
    assert res.wells.clean, str(res.wells)
