"""Layout of CrossCoupledRectifier: mirror-symmetric about x = 0 (wei2011 IV.A, matched RF parasitics).

Floorplan, bottom to top (x = 0 is the symmetry axis; the X side is on the left, the Y side on the right):
  substrate tap (VSS)
  stage 1 tile: NMOS pair in a deep-n-well pocket | X/Y met2 buses | PMOS pair in an n-well (flipped)
                coupling MiMs CCP (left) / CCN (right) on the sides, RF met3 trunks outside them
  stage 2 tile: the same
  hold MiMs (V1 -> VSS), left and right
  storage MiMs (VOUT -> VSS), two per row, rows stacked (count / 2)
Layers: met1 inside devices and tap rings; met3 risers from device pins to the met2 X/Y buses; met2 for the
DC nets (vertical trunks under the coupling caps, centre straps between rings); met3 = cap bottom plates and
RF trunks; met4 = cap top plates. The only asymmetry: the X bus and the Y bus sit at different heights.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import gdstk

from afar.cells.cross_coupled import CrossCoupledRectifier
from afar.cells.devices import Mos
from afar.layout import primitives as P
from afar.layout.geom import R, Box, net_label, pin, ports, rect, snap, strip_pins, via_array, via_stack

W2 = 0.4          # met2 route width
W3 = 0.5          # met3 riser width
W4 = 1.0          # met4 strap width
# The DC nets carry the pumped current at twice the carrier (issue 15): wide straps, via arrays, shared plates.
W_DC = 1.5        # met2 width of the body stubs, the V1 straps and trunk, the VOUT straps (via1 row on the ring)
W_VSS = 3.0       # VSS trunk (met1 + met2 with a via1 array) from the substrate tap and stage 1 to the plate sheet
W4_FEED = 3.0     # met4 strap from a V1 stack into the hold top plate
W4_VOUT = 5.0     # met4 strap from the VOUT stack into the storage top sheet (between the hold caps)
PAD = 2.0         # met2..met4 via-array pad where a DC strap climbs to met4
PIN_STRIP = 2.0   # met3 strip of the VSS sheet above the storage array that carries the VSS pin
CAP_CLEAR = 1.7   # unrelated met3 (via pads) to a MiM's met3 plate: capm.11 (1.34 from capm) + capm.2b_a (1.2)
CORE_GAP = 1.0    # between the two cores of a pair
GATE_CUTS = (2, 2)  # poly contacts per gate: the RF gate current is Q times the real input current


@dataclass
class Placed:
    """A cell placed in the top cell: its ports in top coordinates."""
    ports: dict[str, tuple[str, Box]]
    bbox: Box


def place(top: gdstk.Cell, cell: gdstk.Cell, dx: float, dy: float, mx: bool = False, my: bool = False) -> Placed:
    """Reference `cell` mirrored (x -> -x if mx, y -> -y if my) then moved by (dx, dy)."""
    rotation = 3.141592653589793 if mx else 0.0
    refl = mx != my
    top.add(gdstk.Reference(cell, (dx, dy), rotation=rotation, x_reflection=refl))

    def tf(b: Box) -> Box:
        xs = sorted(((-b.x0, -b.x1) if mx else (b.x0, b.x1)))
        ys = sorted(((-b.y0, -b.y1) if my else (b.y0, b.y1)))
        return Box(xs[0] + dx, ys[0] + dy, xs[1] + dx, ys[1] + dy)

    return Placed({k: (m, tf(b)) for k, (m, b) in ports(cell).items()}, tf(Box.of(cell)))


def _route_v(top, metal, x, y0, y1, w):
    return rect(top, metal, Box(x - w / 2, min(y0, y1) - w / 2, x + w / 2, max(y0, y1) + w / 2))


def _route_h(top, metal, y, x0, x1, w):
    return rect(top, metal, Box(min(x0, x1) - w / 2, y - w / 2, max(x0, x1) + w / 2, y + w / 2))


# ---------------------------------------------------------------- device pairs
def mos_pair(name: str, mos: Mos, nmos: bool) -> tuple[gdstk.Cell, dict]:
    """Two cores mirrored about x = 0 (gate pads outside), sources tied to the body ring.

    NMOS: deep-n-well pocket (body ring 'B', isolation ring 'ISO'); PMOS: n-well with n-tap body ring 'B'.
    Returns the cell (pins D_L G_L D_R G_R on met1, no body pins) and the ring boxes."""
    core = strip_pins(P.mos_core(name + "_core", mos.w, mos.l, mos.fingers, "nsdm" if nmos else "psdm", GATE_CUTS))
    core_ports = ports(P.mos_core("tmp", mos.w, mos.l, mos.fingers, "nsdm" if nmos else "psdm", GATE_CUTS))
    cb = Box.of(core)
    cell = gdstk.Cell(name)
    dx = CORE_GAP / 2 + cb.x1
    cell.add(gdstk.Reference(core, (-dx, 0)), gdstk.Reference(core, (dx, 0), rotation=3.141592653589793, x_reflection=True))
    content = Box(-dx - cb.x1, cb.y0, dx + cb.x1, cb.y1)
    for side, sgn in (("L", 1), ("R", -1)):
        for net in ("D", "G"):
            b = core_ports[net][1]
            xs = sorted((sgn * b.x0 - dx * sgn, sgn * b.x1 - dx * sgn))
            pin(cell, "met1", Box(xs[0], b.y0, xs[1], b.y1), f"{net}_{side}")
        s = core_ports["S"][1]                                   # source bus down to the body ring
        xs = sorted((sgn * s.x0 - dx * sgn, sgn * s.x1 - dx * sgn))
        rect(cell, "met1", Box(xs[0], content.y0 - P.RING_GAP, xs[1], s.y1))
    if nmos:
        rings = P.deep_nwell_pocket(cell, content, body="B", iso="ISO")
    else:
        body = content.grow(P.RING_GAP)
        outer = P.tap_ring(cell, body, "nsdm", "B")
        nw = rect(cell, "nwell", outer.grow(R["difftap.10"] + 0.07))
        rings = {"body": body, "outer": nw}
    for lab in [l for l in cell.labels if l.text in ("B", "ISO")]:    # ring pins are re-made in the top cell
        cell.remove(lab)
    return cell, rings


# ---------------------------------------------------------------- the block
@dataclass
class BlockLayout:
    cell: gdstk.Cell
    pins: dict[str, tuple[str, Box]] = field(default_factory=dict)

    @property
    def bbox(self) -> Box:
        return Box.of(self.cell)

    @property
    def area_um2(self) -> float:
        return self.bbox.w * self.bbox.h


def _ring_sides(inner: Box, width: float = P.TAP_W) -> dict[str, float]:
    """Centre lines of a ring's four sides."""
    h = width / 2
    return {"left": inner.x0 - h, "right": inner.x1 + h, "bottom": inner.y0 - h, "top": inner.y1 + h}


def draw_rectifier(rect_cell: CrossCoupledRectifier, name: str | None = None) -> BlockLayout:
    if rect_cell.stages != 2:
        raise ValueError(f"{rect_cell.name}: layout drawn for 2 stages only, got {rect_cell.stages}")
    name = name or rect_cell.name
    st = rect_cell.stage
    top = gdstk.Cell(name)
    ncell, nrings = mos_pair(name + "_npair", st.nmos, nmos=True)
    pcell, prings = mos_pair(name + "_ppair", st.pmos, nmos=False)
    cc = strip_pins(P.mim_cap(st.coupling.w, st.coupling.l, name + "_cc"))
    cc_ports = ports(P.mim_cap(st.coupling.w, st.coupling.l, "tmp"))
    nb, pb = Box.of(ncell), Box.of(pcell)

    # ---- x plan (left half; the right half mirrors it)
    half_center = max(-nb.x0, -pb.x0)
    x_iso = -(half_center + 0.4)                                 # ISO met3 vertical
    x_capstack = -(half_center + 1.4)                            # X bus end: via stack to the coupling cap
    xi = -x_capstack + 0.25 + CAP_CLEAR                         # coupling capm inner edge at x = -xi
    x_v1 = -(xi + 3.0)                                           # V1 trunk (met2, under the coupling cap)
    storage = rect_cell.storage
    tab_off = R["capm.3"] + 0.06 + 0.5                          # capm edge to the centre of a MiM's met3 tab
    x_vss = -(1.0 + storage.w + tab_off)                        # VSS trunk = storage/hold met3 tab centre
    if not -(xi + st.coupling.w) + 1.0 < x_vss < x_v1 - 1.0:
        raise ValueError(f"{name}: VSS trunk x={x_vss} does not fit under the coupling cap")
    e = 1.5                                                      # centre straps (V1 between stages, VOUT)

    # ---- y plan of one stage tile (pocket at the bottom, PMOS pair flipped on top)
    gap = R["nwell.7"] - R["nwell.5a"] + 0.2                     # pocket n-well edge to PMOS n-well
    tile_h = nb.h + gap + pb.h + gap
    cap_h = st.coupling.l + 2 * (R["capm.3"] + 0.06)
    y = 0.0
    subcell = strip_pins(P.ptap(W_VSS, net="VSS", name=name + "_sub"))
    x_tap = x_vss - (W_VSS / 2 - 0.5)                            # under the VSS trunk (x_tr below)
    for sgn in (1, -1):
        place(top, subcell, sgn * x_tap - W_VSS / 2, y)
    pins = {}
    y += 3.0
    stages = []
    for k in range(2):
        y_n = y - nb.y0                                          # pocket origin
        y_p = y + nb.h + gap + pb.y1                             # PMOS pair origin (flipped: y -> -y)
        npair = place(top, ncell, 0, y_n)
        ppair = place(top, pcell, 0, y_p, my=True)
        y_mid = y + nb.h + gap / 2
        stages.append(dict(n=npair, p=ppair, y0=y, y_n=y_n, y_p=y_p, y_mid=y_mid))
        y += max(tile_h, cap_h + 2.0)
    y_tiles_top = y - gap

    # ---- coupling caps, RF trunks
    for k, s in enumerate(stages):
        cy = snap(s["y_mid"] - st.coupling.l / 2)
        s["ccp"] = place(top, cc, -xi - st.coupling.w, cy)
        s["ccn"] = place(top, cc, xi + st.coupling.w, cy, mx=True)
    for side, sgn, net in (("ccp", 1, "RFP"), ("ccn", -1, "RFN")):
        tab = cc_ports["BOT"][1]
        tab_x = sorted((sgn * (-xi - st.coupling.w + tab.x0), sgn * (-xi - st.coupling.w + tab.x1)))
        trunk = rect(top, "met3", Box(tab_x[0], stages[0][side].bbox.y0, tab_x[1], stages[1][side].bbox.y1))
        pins[net] = ("met3", Box(trunk.x0, trunk.y0, trunk.x1, trunk.y0 + 2.0))

    # ---- per stage: pins -> met3 risers -> X/Y met2 buses -> coupling cap top plates
    for k, s in enumerate(stages):
        n, p = s["n"].ports, s["p"].ports
        y_bx = snap(s["y_mid"] + 0.9)       # X bus (nearer the PMOS)
        y_by = snap(s["y_mid"] - 0.9)       # Y bus (nearer the NMOS)
        riser = {}                          # x -> (net, y_pin, y_bus)
        for dev, pp in (("n", n), ("p", p)):
            for side, d_net, g_net in (("L", "X", "Y"), ("R", "Y", "X")):
                for term, net in (("D", d_net), ("G", g_net)):
                    _, b = pp[f"{term}_{side}"]
                    x = b.cx
                    if dev == "p" and term == "D":    # wide PMOS drain bus: line up with the NMOS drain riser
                        x = n[f"D_{side}"][1].cx
                        if not b.x0 + 0.16 <= x <= b.x1 - 0.16:
                            raise ValueError(f"{name}: NMOS drain riser x={x} is off the PMOS drain bus {b}")
                    y_pin = b.cy
                    via_stack(top, x, y_pin, "met1", "met3")
                    y_bus = y_bx if net == "X" else y_by
                    _route_v(top, "met3", x, y_pin, y_bus, W3)
                    if x not in riser:
                        via_stack(top, x, y_bus, "met2", "met3")
                    riser[x] = net
        xs = sorted(riser)
        if min(abs(abs(x) - abs(x_iso)) for x in xs) < W3 + R["met3.2"]:
            raise ValueError(f"{name}: a met3 riser is too close to the ISO met3 at x={x_iso}")
        for a, b in zip(xs, xs[1:]):
            if b - a < W3 + R["met3.2"] and riser[a] != riser[b]:
                raise ValueError(f"{name}: met3 risers at x={a} and x={b} too close")
        x_of = {net: [x for x in xs if riser[x] == net] for net in ("X", "Y")}
        _route_h(top, "met2", y_bx, x_capstack, max(x_of["X"]), W2)
        _route_h(top, "met2", y_by, -x_capstack, min(x_of["Y"]), W2)
        for x, y_b, capname in ((x_capstack, y_bx, "ccp"), (-x_capstack, y_by, "ccn")):
            via_stack(top, x, y_b, "met2", "met4")
            plate = -xi - 1.0 if x < 0 else xi + 1.0
            _route_h(top, "met4", y_b, x, plate, W4)
        s["risers"] = xs
        s["labels"] = [("met2", x_capstack, y_bx, f"X{k + 1}"), ("met2", -x_capstack, y_by, f"Y{k + 1}")]

    # ---- rings: nets per stage
    def ring_stack(x, y, upper="met2"):
        via_stack(top, x, y, "met1", upper)

    def ring_tap_h(x, y):
        """via1 row along a horizontal ring side (centre line y), W_DC long, centred at x."""
        via_array(top, Box(x - W_DC / 2, y - P.TAP_W / 2, x + W_DC / 2, y + P.TAP_W / 2), "met1", "met2")

    def ring_tap_v(x, y):
        """via1 column along a vertical ring side (centre line x), W_DC long, centred at y."""
        via_array(top, Box(x - P.TAP_W / 2, y - W_DC / 2, x + P.TAP_W / 2, y + W_DC / 2), "met1", "met2")

    nodes = rect_cell.stage_nodes()          # ['VSS', 'V1', 'VOUT']
    iso_x = []
    for k, s in enumerate(stages):
        nbody = _ring_sides(nrings["body"].shift(0, s["y_n"]))
        niso = _ring_sides(nrings["iso"].shift(0, s["y_n"]))
        pbody_in = prings["body"]
        pbody = _ring_sides(Box(pbody_in.x0, s["y_p"] - pbody_in.y1, pbody_in.x1, s["y_p"] - pbody_in.y0))
        s.update(nbody=nbody, niso=niso, pbody=pbody)
        # ISO: met3 vertical over the left/right side of the isolation ring
        y_iso = snap(nbody["bottom"] + 0.3)
        for sgn in (1, -1):
            ring_stack(sgn * niso["left"], y_iso, "met3")
            _route_h(top, "met3", y_iso, sgn * niso["left"], sgn * x_iso, W3)
        s["y_iso"] = y_iso
        iso_x = [x_iso, -x_iso]
        # body stub (VSS in stage 1, V1 in stage 2) from the body ring side out to its trunk
        y_stub = snap(nbody["bottom"] + 2.0)
        x_trunk = x_vss if k == 0 else x_v1
        for sgn in (1, -1):
            ring_tap_v(sgn * nbody["left"], y_stub)
            _route_h(top, "met2", y_stub, sgn * nbody["left"], sgn * x_trunk, W_DC)
        s["y_stub"] = y_stub
    # ISO met3 verticals: from the bottom edge to the stage-2 isolation ring
    for x in iso_x:
        _route_v(top, "met3", x, 0.5, stages[1]["y_iso"], W3)
    pins["ISO"] = ("met3", Box(iso_x[0] - W3 / 2, 0.25, iso_x[0] + W3 / 2, 1.25))
    # V1 straps: stage-1 PMOS ring top -> stage-2 body ring bottom
    for sgn in (1, -1):
        y0, y1 = stages[0]["pbody"]["top"], stages[1]["nbody"]["bottom"]
        ring_tap_h(sgn * e, y0)
        ring_tap_h(sgn * e, y1)
        _route_v(top, "met2", sgn * e, y0, y1, W_DC)

    # ---- hold caps (V1 -> VSS) and storage caps (VOUT -> VSS) on one met3 VSS sheet (issue 15)
    # Every bottom plate is part of one met3 rectangle; the storage top plates are one met4 sheet; VOUT and VSS
    # pins sit side by side at the sheet's far edge, where the storage current returns. VOUT and V1 climb to met4
    # on via arrays below the hold caps, so no unrelated met3 lies inside the sheet.
    hold = rect_cell.inner_hold
    if hold.count != 2 or storage.count < 2 or storage.count % 2:
        raise ValueError(f"{name}: layout expects 2 hold plates and an even number of storage plates (2 per row)")
    enc = R["capm.3"] + 0.06                                                # met3 around a capm (mim_cap)
    y_cap_top_tiles = max(s["ccp"].bbox.y1 for s in stages)
    y_hs = snap(max(y_tiles_top, y_cap_top_tiles) + CAP_CLEAR + PAD / 2)   # V1 / VOUT stack row
    y_hold = snap(y_hs + PAD / 2 + CAP_CLEAR + enc)                         # hold capm bottom
    hcell = strip_pins(P.mim_cap(hold.w, hold.l, name + "_hold"))
    x_hold = snap(x_vss + tab_off)                                          # tab centred on the old VSS line
    place(top, hcell, x_hold, y_hold)
    place(top, hcell, -x_hold, y_hold, mx=True)
    y_st = [snap(y_hold + hold.l + 2 * enc + 1.6)]
    for _row in range(storage.count // 2 - 1):
        y_st.append(snap(y_st[-1] + storage.l + 2 * enc + 1.6))
    scell = strip_pins(P.mim_cap(storage.w, storage.l, name + "_store"))
    x_st = snap(x_vss + tab_off)
    for ys in y_st:
        place(top, scell, x_st, ys)
        place(top, scell, -x_st, ys, mx=True)
    x_tr = x_vss - (W_VSS / 2 - 0.5)                                       # VSS trunk centre, outside the plates
    y_top = y_st[-1] + storage.l                                            # top edge of the storage capms
    sheet = rect(top, "met3", Box(x_tr - W_VSS / 2, y_hold - enc, -(x_tr - W_VSS / 2), y_top + enc + PIN_STRIP))
    rect(top, "met4", Box(x_st + 0.1, y_st[0] + 0.1, -(x_st + 0.1), y_top - 0.1))      # storage top sheet
    if not W4_VOUT / 2 + R["met4.5b"] < -(x_hold + hold.w) - 0.1:
        raise ValueError(f"{name}: the VOUT met4 strap does not fit between the hold caps")
    # VOUT: stage-2 PMOS ring top -> met2 straps -> via-array pad -> met4 strap into the storage top sheet
    y0 = stages[1]["pbody"]["top"]
    for sgn in (1, -1):
        ring_tap_h(sgn * e, y0)
        _route_v(top, "met2", sgn * e, y0, y_hs, W_DC)
    via_array(top, Box(-e - W_DC / 2, y_hs - PAD / 2, e + W_DC / 2, y_hs + PAD / 2), "met2", "met4")
    rect(top, "met4", Box(-W4_VOUT / 2, y_hs - PAD / 2, W4_VOUT / 2, y_st[0] + 1.0))
    for sgn in (1, -1):
        # V1 trunk: stage-2 stub up to a via-array pad below the hold cap, met4 strap into the hold top plate
        _route_v(top, "met2", sgn * x_v1, stages[1]["y_stub"], y_hs, W_DC)
        xv = sgn * x_v1
        via_array(top, Box(xv - PAD / 2, y_hs - PAD / 2, xv + PAD / 2, y_hs + PAD / 2), "met2", "met4")
        rect(top, "met4", Box(xv - W4_FEED / 2, y_hs - PAD / 2, xv + W4_FEED / 2, y_hold + 2.0))
        # VSS trunk: met1 + met2 from the substrate tap past the stage-1 stub, via2 array into the plate sheet
        xt = sgn * x_tr
        via_array(top, Box(xt - W_VSS / 2, 0.0, xt + W_VSS / 2, y_hold + 2.0), "met1", "met2")
        via_array(top, Box(xt - W_VSS / 2, sheet.y0, xt + W_VSS / 2, y_hold + 2.0), "met2", "met3")

    # ---- pins on the block: DC pins side by side at the top of the plate sheets, RF and ISO at the bottom
    pins["VSS"] = ("met3", Box(-3.0, y_top + enc + 0.1, 3.0, y_top + enc + PIN_STRIP - 0.1))
    pins["VOUT"] = ("met4", Box(-3.0, y_top - 2.1, 3.0, y_top - 0.1))
    strip_pins(top.flatten())
    for net, (metal, box) in pins.items():
        pin(top, metal, box, net)
    for metal, x, y_, net in stages[0]["labels"] + stages[1]["labels"] + [("met2", x_v1, y_hs, "V1")]:
        net_label(top, metal, x, y_, net)
    return BlockLayout(top, pins)


def mirror_mismatch(cell: gdstk.Cell) -> dict[str, float]:
    """Area (um2) per drawn layer of (layout XOR its mirror image about x = 0); 0 means exactly symmetric."""
    from afar import pdk
    out = {}
    for lname, (lay, dt) in pdk.LAYERS.items():
        polys = cell.get_polygons(layer=lay, datatype=dt)
        if not polys:
            continue
        mirrored = [p.copy().mirror((0, 0), (0, 1)) for p in polys]
        diff = gdstk.boolean(gdstk.boolean(polys, [], "or"), gdstk.boolean(mirrored, [], "or"), "xor")
        out[lname] = round(sum(p.area() for p in diff), 3)
    return out


if __name__ == "__main__":      # python -m afar.layout.rectifier [outdir]: GDS + LEF + sign-off summary
    import sys
    from pathlib import Path

    from afar.layout.lef import lef
    from afar.signoff.check import signoff

    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/block").resolve()
    rect_cell = CrossCoupledRectifier()
    block = rect_cell.gds()
    res = signoff(block.cell, rect_cell.spice(), out, schematic_cell=rect_cell.name, ties=rect_cell.WELL_TIES)
    (out / f"{block.cell.name}.lef").write_text(lef(block.cell, block.pins, rect_cell.PINS))
    print(res)
    print(f"area {block.bbox.w:.3f} x {block.bbox.h:.3f} um = {block.area_um2 / 1e6:.5f} mm2")
    print("mirror XOR (um2):", {k: v for k, v in mirror_mismatch(block.cell).items() if v})
