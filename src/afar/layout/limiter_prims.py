"""Limiter primitives drawn from pdk.RULES: res_xhigh_po_0p69 segments (single and serpentine array),
the pnp_05v5_W3p40L3p40, and pfet_01v8 (regular VT: the lvt core without LVTN).

res_xhigh_po_0p69 (NOTES section 1): poly 0.69 wide; the body is the 66/13 (polyres) length; contact heads of
2.16 um of poly beyond the body, each with one 0.19 x 2.0 um licon slot under a 0.35 um li strip; URPM, PSDM and
NPC drawn as one rectangle around the whole resistor (missing NPC or 66/13 silently drops the device, missing URPM
gives res_generic_po: checked by the extracted device list, not by DRC).
"""
from __future__ import annotations

import gdstk

from afar import pdk
from afar.layout import primitives as P
from afar.layout.geom import R, Box, cuts, pin, rect, snap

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


def _ring_inner(inner: Box, min_grow: float) -> Box:
    """Grow `inner` by at least min_grow so that a tap ring's licon rows leave >= 0.1 um at the corners
    (side length = 0.37 + k * 0.34: the cut array is centred with 0.1 um to spare at each end)."""
    pitch, base = R["licon.1"] + R["licon.2"], R["licon.1"] + 0.2
    side = max(inner.w, inner.h) + 2 * min_grow
    k = -(-(side - base) // pitch)
    target = base + k * pitch
    return Box(inner.cx - target / 2, inner.cy - target / 2, inner.cx + target / 2, inner.cy + target / 2)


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


def pnp_w3p40(name: str = "pnp_05v5_w3p40") -> gdstk.Cell:
    """Vertical pnp: 3.4 x 3.4 p+ emitter (pin E), n-well base with an n-tap ring (pin B), p-tap collector ring
    on the substrate (pin C), PNPID over everything."""
    cell = gdstk.Cell(name)
    e = R["pnp.emitter"]
    em = rect(cell, "diff", Box(0, 0, e, e))
    rect(cell, "psdm", em.grow(R["nsd.5a"]))
    cuts(cell, "licon", em.grow(-R["licon.5a"] - 0.06), R["licon.1"], R["licon.2"] + 0.1)
    rect(cell, "li", em.grow(-0.05))
    cuts(cell, "mcon", em.grow(-0.3), R["ct.1"], R["ct.2"] + 0.2)
    m1 = rect(cell, "met1", em.grow(-0.2))
    pin(cell, "met1", m1, "E")
    base_in = _ring_inner(em, 0.6)
    base_out = P.tap_ring(cell, base_in, "nsdm", "B")
    nw = rect(cell, "nwell", base_out.grow(R["difftap.10"] + 0.07))
    coll_in = _ring_inner(nw, R["difftap.11"] + R["nsd.5a"] + 0.1)
    coll_out = P.tap_ring(cell, coll_in, "psdm", "C")
    rect(cell, "pnpid", coll_out.grow(0.1))
    return cell


def pfet_01v8(w: float, l: float, fingers: int = 1, name: str | None = None, fit_ring: bool = False) -> gdstk.Cell:
    """pfet_01v8 (regular VT) in its own n-well with an n-tap ring (pin B): the shared MOS core without LVTN."""
    name = name or f"pfet_w{w:g}_l{l:g}_f{fingers}".replace(".", "p")
    cell = P.pfet_01v8_lvt(w, l, fingers, name=name, fit_ring=fit_ring)
    cell.filter([pdk.LAYERS["lvtn"]], remove=True)
    return cell
