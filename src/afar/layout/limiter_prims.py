"""Limiter primitives drawn from pdk.RULES: res_xhigh_po_0p69 segments (single and serpentine array),
the pnp_05v5_W3p40L3p40, and pfet_01v8 (regular VT: the lvt core without LVTN).

res_xhigh_po_0p69 (NOTES section 1): poly 0.69 wide; the body is the 66/13 (polyres) length; contact heads of
2.16 um of poly beyond the body, each with one 0.19 x 2.0 um licon slot under a 0.35 um li strip; URPM, PSDM and
NPC drawn as one rectangle around the whole resistor (missing NPC or 66/13 silently drops the device, missing URPM
gives res_generic_po: checked by the extracted device list, not by DRC).

pnp_05v5_W3p40L3p40: Magic names the device from its emitter area alone, while the kit's model describes the kit's
fixed layout; pnp_w3p40 draws every layer of that layout to the kit's extents (pdk.PNP_W3P40_GEOMETRY, measured from
the kit's GDS; tests/test_pnp_geometry.py compares the two layer by layer), and pnp_w3p40_wired adds the met1 access
the block needs to its li-only base and collector rings.
"""
from __future__ import annotations

import gdstk

from afar import pdk
from afar.layout import primitives as P
from afar.layout.geom import R, Box, cuts, pin, rect, snap, snap_down, strip_pins

RW = R["xhrpoly.w"]
HEAD = R["xhrpoly.head"]
SLOT_W, SLOT_L = R["xhrpoly.slot_w"], R["xhrpoly.slot_l"]
LI_W = R["xhrpoly.li_w"]
RES_PITCH = snap(RW + 0.50)          # segment pitch: resistor spacing 0.5 um (> poly.2 0.21; li gap 0.84)
IMPLANT_ENC = 0.30                   # URPM / PSDM / NPC beyond the resistor poly (> npc_enc 0.095)


def _segment(cell: gdstk.Cell, x: float, l: float) -> tuple[Box, Box]:
    """One vertical segment with its lower-left body corner at (x, 0); returns the bottom and top li strips."""
    pdk.check_size("res_xhigh_po_0p69.l", l, R["xhrpoly.l_min"], R["xhrpoly.l_max"])
    rect(cell, "poly", Box(x, -HEAD, x + RW, l + HEAD))
    rect(cell, "polyres", Box(x, 0, x + RW, l))
    lis = []
    for y0 in (-HEAD, l):
        slot = Box(x + (RW - SLOT_W) / 2, y0 + (HEAD - SLOT_L) / 2, x + (RW + SLOT_W) / 2, y0 + (HEAD + SLOT_L) / 2)
        rect(cell, "licon", slot)
        lis.append(rect(cell, "li", Box(slot.cx - LI_W / 2, slot.y0 - R["li.5"], slot.cx + LI_W / 2, slot.y1 + R["li.5"])))
    return lis[0], lis[1]


def _implants(cell: gdstk.Cell, body: Box) -> Box:
    outer = body.grow(IMPLANT_ENC)
    for lay in ("urpm", "psdm", "npc"):
        rect(cell, lay, outer)
    return outer


def _li_mcon_pad(cell: gdstk.Cell, li: Box, at_top: bool) -> Box:
    """mcon + met1 pad on the outer end of a head li strip; returns the met1 pad."""
    y = li.y1 - 0.3 if at_top else li.y0 + 0.3
    m = Box(li.cx - R["ct.1"] / 2, y - R["ct.1"] / 2, li.cx + R["ct.1"] / 2, y + R["ct.1"] / 2)
    rect(cell, "mcon", m)
    return rect(cell, "met1", m.grow(0.08))        # 0.33 x 0.33: met1.5 and met1.6 (area)


def sub_tap(cell: gdstk.Cell, region: Box, net: str | None, x1: float | None = None) -> Box:
    """A contacted p-tap column (substrate contact, psdm) ending 0.6 um left of `region` (or at x1), as tall as
    region minus 0.5 um at each end; met1 pin `net` when given. Returns the tap box."""
    x1 = region.x0 - 0.6 if x1 is None else x1
    tap = rect(cell, "tap", Box(x1 - P.TAP_W, region.y0 + 0.5, x1, region.y1 - 0.5))
    rect(cell, "psdm", tap.grow(R["nsd.5a"]))
    col = Box(tap.x0 + R["licon.7"], tap.y0 + 0.06, tap.x0 + R["licon.7"] + P.LIC, tap.y1 - 0.06)
    cuts(cell, "licon", col, P.LIC, R["licon.2"])
    rect(cell, "li", col.grow(0, 0.02))
    cuts(cell, "mcon", col.grow(0, -0.05), R["ct.1"], R["ct.2"])
    m1 = rect(cell, "met1", tap)
    if net:
        pin(cell, "met1", m1, net)
    return tap


def res_xhigh(l: float, name: str | None = None, sub: str | None = "SUB") -> gdstk.Cell:
    """A single res_xhigh_po_0p69 segment: met1 pins P (bottom) and M (top); a substrate tap pin `sub`."""
    name = name or f"res_xhigh_0p69_l{l:g}".replace(".", "p")
    cell = gdstk.Cell(name)
    bot, top = _segment(cell, 0, l)
    imp = _implants(cell, Box(0, -HEAD, RW, l + HEAD))
    if sub:
        sub_tap(cell, imp, sub)
    pin(cell, "met1", _li_mcon_pad(cell, bot, False), "P")
    pin(cell, "met1", _li_mcon_pad(cell, top, True), "M")
    return cell


def res_serpentine(l: float, taps: dict[int, str], n: int, name: str,
                   sub: str | None = None) -> tuple[gdstk.Cell, dict[str, Box]]:
    """n equal segments side by side, joined end to end by li bars (top bars join segments 2k, 2k+1; bottom bars
    2k+1, 2k+2). taps: node index -> net, node i = the end after segment i-1 (node 0 = bottom of segment 0,
    node n = the free end of the last segment). Each tap gets an mcon + met1 pad (pin on met1)."""
    cell = gdstk.Cell(name)
    lis = [_segment(cell, i * RES_PITCH, l) for i in range(n)]
    for i in range(n - 1):
        top = i % 2 == 0
        a, b = lis[i][1 if top else 0], lis[i + 1][1 if top else 0]
        y0, y1 = (a.y1 - 0.3, a.y1) if top else (a.y0, a.y0 + 0.3)
        rect(cell, "li", Box(a.x0, y0, b.x1, y1))
    imp = _implants(cell, Box(0, -HEAD, (n - 1) * RES_PITCH + RW, l + HEAD))
    if sub:
        sub_tap(cell, imp, sub)
    pads = {}
    for node, net in taps.items():
        if node == 0:
            li, at_top = lis[0][0], False
        elif node == n:
            at_top = n % 2 == 1                 # free end of the last segment: the end its bar does not use
            li = lis[n - 1][1 if at_top else 0]
        else:
            at_top = (node - 1) % 2 == 0
            li = lis[node - 1][1 if at_top else 0]
        pads[net] = _li_mcon_pad(cell, li, at_top)
        pin(cell, "met1", pads[net], net)
    return cell, pads


def _pnp_ring(cell: gdstk.Cell, name: str, ring: tuple[pdk.Rect, pdk.Rect]) -> Box:
    """A square ring on layer `name` between the outer and inner box of `ring` (bottom and top sides full width,
    left and right sides between them); returns the outer box."""
    outer, inner = Box(*ring[0]), Box(*ring[1])
    if not (outer.x0 < inner.x0 and outer.y0 < inner.y0 and inner.x1 < outer.x1 and inner.y1 < outer.y1):
        raise ValueError(f"{cell.name}: {name} ring inner {inner} is not inside its outer {outer}")
    rect(cell, name, Box(outer.x0, outer.y0, outer.x1, inner.y0))
    rect(cell, name, Box(outer.x0, inner.y1, outer.x1, outer.y1))
    rect(cell, name, Box(outer.x0, inner.y0, inner.x0, inner.y1))
    rect(cell, name, Box(inner.x1, inner.y0, outer.x1, inner.y1))
    return outer


def _cut_line(cell: gdstk.Cell, name: str, x0: float, y0: float, n: int, size: float, pitch: float,
              along_x: bool) -> list[Box]:
    step = (pitch, 0.0) if along_x else (0.0, pitch)
    return [rect(cell, name, Box(x0 + i * step[0], y0 + i * step[1], x0 + i * step[0] + size, y0 + i * step[1] + size))
            for i in range(n)]


def _span(n: int, size: float, pitch: float) -> float:
    return round((n - 1) * pitch + size, 3)


def _cut_grid(cell: gdstk.Cell, name: str, extent: pdk.Rect, n: tuple[int, int], size: float, space: float,
              pitch: float) -> list[Box]:
    """An nx x ny array of size x size cuts at `pitch` filling `extent` exactly (its first and last cuts on its
    edges): ValueError when the counts, pitch and extent disagree or the cuts would be closer than `space`."""
    ext = Box(*extent)
    if pitch - size < space - 1e-9 or abs(_span(n[0], size, pitch) - ext.w) > 1e-6 \
            or abs(_span(n[1], size, pitch) - ext.h) > 1e-6:
        raise ValueError(f"{cell.name}: {name} array {n} at pitch {pitch} does not fill {ext} legally")
    return [c for j in range(n[1]) for c in _cut_line(cell, name, ext.x0, ext.y0 + j * pitch, n[0], size, pitch, True)]


def _ring_cuts(cell: gdstk.Cell, name: str, extent: pdk.Rect, n: tuple[int, int], size: float, space: float,
               pitch: float) -> list[Box]:
    """Cuts on the four sides of a ring whose cut extent is `extent`: a row of n[0] cuts along the bottom and top
    edges of the extent, a column of n[1] cuts along its left and right edges, each centred on its side (on grid).
    ValueError when a side does not hold its cuts or a row end comes within `space` of a column."""
    ext = Box(*extent)
    row, col = _span(n[0], size, pitch), _span(n[1], size, pitch)
    x0, y0 = snap_down(ext.cx - row / 2), snap_down(ext.cy - col / 2)
    if pitch - size < space - 1e-9 or x0 - (ext.x0 + size) < space - 1e-9 or (ext.x1 - size) - (x0 + row) < space - 1e-9 \
            or y0 < ext.y0 - 1e-9 or y0 + col > ext.y1 + 1e-9:
        raise ValueError(f"{cell.name}: {name} ring cuts {n} at pitch {pitch} do not fit {ext} legally")
    out = []
    for y in (ext.y0, ext.y1 - size):
        out += _cut_line(cell, name, x0, y, n[0], size, pitch, True)
    for x in (ext.x0, ext.x1 - size):
        out += _cut_line(cell, name, x, y0, n[1], size, pitch, False)
    return out


def pnp_w3p40(name: str = "pnp_05v5_w3p40") -> gdstk.Cell:
    """The kit's pnp_05v5_W3p40L3p40 (pdk.PNP) drawn by our code to the kit's geometry (pdk.PNP_W3P40_GEOMETRY,
    in the kit cell's frame): every layer the kit's device draws, with the kit's extents, and nothing else. p+ emitter
    (met1 pin E on its met1), n-well base with its n-tap ring, p-tap collector ring on the substrate, PNPID. Base and
    collector are contacted on li only, as in the kit's device: li pins B and C on the top sides of their rings
    (pnp_w3p40_wired adds their met1 access)."""
    g = pdk.PNP_W3P40_GEOMETRY
    em = Box(*g.emitter)
    if em.w != R["pnp.emitter"] or em.h != R["pnp.emitter"]:
        raise ValueError(f"{name}: emitter {em.w} x {em.h} um is not the {pdk.PNP} emitter {R['pnp.emitter']} um")
    cell = gdstk.Cell(name)
    rect(cell, "diff", em)
    rect(cell, "nwell", Box(*g.nwell))
    _pnp_ring(cell, "tap", g.tap_collector)
    _pnp_ring(cell, "tap", g.tap_base)
    _pnp_ring(cell, "nsdm", g.nsdm_base)
    _pnp_ring(cell, "psdm", g.psdm_collector)
    rect(cell, "psdm", Box(*g.psdm_emitter))
    c_li = _pnp_ring(cell, "li", g.li_collector)
    b_li = _pnp_ring(cell, "li", g.li_base)
    rect(cell, "li", Box(*g.li_emitter))
    lic, ls = R["licon.1"], R["licon.2"]
    _ring_cuts(cell, "licon", g.licon_collector, g.licon_collector_n, lic, ls, g.licon_pitch)
    _ring_cuts(cell, "licon", g.licon_base, g.licon_base_n, lic, ls, g.licon_pitch)
    _cut_grid(cell, "licon", g.licon_emitter, g.licon_emitter_n, lic, ls, g.licon_pitch)
    _cut_grid(cell, "mcon", g.mcon_emitter, g.mcon_emitter_n, R["ct.1"], R["ct.2"], g.mcon_pitch)
    m1 = rect(cell, "met1", Box(*g.met1_emitter))
    rect(cell, "pnpid", Box(*g.pnpid))
    bd = Box(*g.boundary)
    cell.add(gdstk.rectangle((bd.x0, bd.y0), (bd.x1, bd.y1), layer=g.boundary_layer[0], datatype=g.boundary_layer[1]))
    pin(cell, "met1", m1, "E")
    b_in, c_in = Box(*g.li_base[1]), Box(*g.li_collector[1])
    pin(cell, "li", Box(b_in.x0, b_in.y1, b_in.x1, b_li.y1), "B")
    pin(cell, "li", Box(c_in.x0, c_in.y1, c_in.x1, c_li.y1), "C")
    return cell


PNP_M1_W = 0.29          # met1 strip over an mcon row on a ring's li: ct.1 + 2 * met1.5 (met1.4 at the row's ends)


def pnp_w3p40_wired(name: str = "pnp_05v5_w3p40_wired") -> gdstk.Cell:
    """pnp_w3p40 (pins stripped, flattened in as it is) with met1 access to its li-only base and collector: on the top
    side of each ring, a row of mcon on the ring's li under a met1 strip, both inside the ring's li side; met1 pins
    E (the emitter's met1), B and C (the strips)."""
    g = pdk.PNP_W3P40_GEOMETRY
    dev = strip_pins(pnp_w3p40(name + "_dev"))
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(dev))
    pins = {"E": rect(cell, "met1", Box(*g.met1_emitter))}
    for net, ring in (("B", g.li_base), ("C", g.li_collector)):
        outer, inner = Box(*ring[0]), Box(*ring[1])
        cy = snap((inner.y1 + outer.y1) / 2)
        strip = Box(inner.x0, cy - PNP_M1_W / 2, inner.x1, cy + PNP_M1_W / 2)
        if strip.y0 - inner.y1 < -1e-9 or outer.y1 - strip.y1 < -1e-9:
            raise ValueError(f"{name}: met1 strip {strip} of {net} leaves its li ring side {inner.y1}..{outer.y1}")
        cuts(cell, "mcon", strip.grow(-R["met1.5"]), R["ct.1"], R["ct.2"])
        pins[net] = rect(cell, "met1", strip)
    cell.flatten()                   # one flat cell, as the block holds it (the sign-off's well check reads flat cells)
    for net, box in pins.items():
        pin(cell, "met1", box, net)
    return cell


def pfet_01v8(w: float, l: float, fingers: int = 1, name: str | None = None, fit_ring: bool = False) -> gdstk.Cell:
    """pfet_01v8 (regular VT) in its own n-well with an n-tap ring (pin B): the shared MOS core without LVTN."""
    name = name or f"pfet_w{w:g}_l{l:g}_f{fingers}".replace(".", "p")
    cell = P.pfet_01v8_lvt(w, l, fingers, name=name, fit_ring=fit_ring)
    cell.filter([pdk.LAYERS["lvtn"]], remove=True)
    return cell
