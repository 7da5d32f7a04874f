"""Device primitives drawn from pdk.RULES: parameters -> gdstk.Cell (with met1/met3/met4 pins).

MOS core (origin = lower-left corner of the diffusion): vertical poly fingers on one diffusion strip with
shared source/drain; S regions are even, D regions odd. Sources join on a met1 bus below the device, drains
on a met1 bus above it; the gates join on a poly bar above the diffusion, contacted at its left end (G pin).
"""
from __future__ import annotations

import gdstk

from afar import pdk
from afar.layout.geom import GRID, R, Box, cuts, pin, rect, snap

LIC = R["licon.1"]
GATE_GAP = R["licon.11"]                        # diff licon to gate
SD_INNER = 2 * GATE_GAP + LIC                   # S/D width between two gates
SD_END = GATE_GAP + LIC + R["licon.5c"]         # S/D width at the ends of the strip
BUS = 0.32                                      # met1 bus height (= via1 pad, no notches)
TAP_W = LIC + 2 * R["licon.7"]                  # tap ring width (0.41)
RING_GAP = 0.30                                 # content bbox to tap ring


def _sd_column(cell: gdstk.Cell, x: float, y0: float, y1: float) -> tuple[Box, list[Box]]:
    """licon column in diff (x = left edge of the cuts), li strip, mcon column; returns (li box, mcon boxes)."""
    lic = cuts(cell, "licon", Box(x, y0, x + LIC, y1), LIC, R["licon.2"])
    li = rect(cell, "li", Box(x, lic[0].y0 - R["li.5"], x + LIC, lic[-1].y1 + R["li.5"]))
    mc = cuts(cell, "mcon", Box(x, li.y0, x + LIC, li.y1), R["ct.1"], R["ct.2"])
    return li, mc


def mos_core(name: str, w: float, l: float, fingers: int, implant: str, gate_cuts: tuple[int, int] = (1, 1)) -> gdstk.Cell:
    """Diffusion, gates, contacts, implant (nsdm/psdm) and LVTN; pins D, G, S on met1 (no body).

    gate_cuts = (columns, rows) of poly contacts at the left end of the gate bar; the bar is as tall as the
    rows. A poly contact is 152 ohm and a 0.33 um bar 48 ohm/sq, so an RF gate wants more of both."""
    pdk.check_size(f"{name}.w", w, R["difftap.2"])
    pdk.check_size(f"{name}.l", l, R["poly.1a"])
    if not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"{name}.fingers={fingers} must be an integer >= 1")
    cell = gdstk.Cell(name)
    pitch = l + SD_INNER
    gx = [snap(SD_END + i * pitch) for i in range(fingers)]
    diff = rect(cell, "diff", Box(0, 0, gx[-1] + l + SD_END, w))
    # poly: fingers from the end-cap below to the gate bar above
    nx, ny = gate_cuts
    if not all(isinstance(n, int) and 1 <= n <= 4 for n in (nx, ny)):
        raise ValueError(f"{name}.gate_cuts={gate_cuts} must be two integers in 1..4")
    span = lambda n: n * LIC + (n - 1) * R["licon.2"]
    bar_y0 = w + R["licon.14"] - R["licon.8a"] + 0.04
    bar = Box(-R["licon.14"] - span(nx) - R["licon.8a"], bar_y0, gx[-1] + l, bar_y0 + span(ny) + 2 * R["licon.8a"])
    for x in gx:
        rect(cell, "poly", Box(x, -R["poly.8"], x + l, bar.y1))
    rect(cell, "poly", bar)
    # gate contacts at the left end of the bar, with NPC, li, one mcon and a met1 pad
    pc = Box(-R["licon.14"] - span(nx), bar.y0 + R["licon.8a"], -R["licon.14"], bar.y1 - R["licon.8a"])
    cuts(cell, "licon", pc, LIC, R["licon.2"])
    rect(cell, "npc", pc.grow(R["licon.15"]))
    rect(cell, "li", Box(pc.x0 - R["li.5"] - 0.02, pc.y0, pc.x1 + R["li.5"], pc.y1))
    mc = Box(pc.cx - LIC / 2, pc.cy - LIC / 2, pc.cx + LIC / 2, pc.cy + LIC / 2)
    rect(cell, "mcon", mc)
    gpad = rect(cell, "met1", pc.union(mc.grow(R["met1.5"])).grow(0.03))
    # source/drain columns
    xs = [SD_END - GATE_GAP - LIC] + [x + l + GATE_GAP for x in gx]
    s_bus = Box(0, -R["poly.8"] - 0.22 - BUS, 0, -R["poly.8"] - 0.22)
    d_bus_y0 = bar.y1 + 0.2
    s_x, d_x = [], []
    for j, x in enumerate(xs):
        _li, mc = _sd_column(cell, x, R["licon.5c"], w - R["licon.5c"])
        m0, m1 = x - R["met1.4"], x + LIC + R["met1.4"]
        if j % 2 == 0:
            rect(cell, "met1", Box(m0, s_bus.y0, m1, mc[-1].y1 + R["met1.5"]))
            s_x += [m0, m1]
        else:
            rect(cell, "met1", Box(m0, mc[0].y0 - R["met1.5"], m1, d_bus_y0 + BUS))
            d_x += [m0, m1]
    s_bus = rect(cell, "met1", Box(min(s_x), s_bus.y0, max(s_x), s_bus.y1))
    d_bus = rect(cell, "met1", Box(min(d_x), d_bus_y0, max(d_x), d_bus_y0 + BUS))
    # implants
    rect(cell, implant, diff.grow(R["lvtn.4b"]))
    rect(cell, "lvtn", diff.grow(R["lvtn.4b"]))
    pin(cell, "met1", s_bus, "S")
    pin(cell, "met1", d_bus, "D")
    pin(cell, "met1", gpad, "G")
    return cell


def _ring(cell: gdstk.Cell, name: str, inner: Box, width: float) -> Box:
    """Four rectangles forming a closed ring of `width` around `inner`; returns the outer box."""
    o = inner.grow(width)
    for b in (Box(o.x0, o.y0, o.x1, inner.y0), Box(o.x0, inner.y1, o.x1, o.y1),
              Box(o.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, o.x1, inner.y1)):
        rect(cell, name, b)
    return o


def tap_ring(cell: gdstk.Cell, inner: Box, implant: str, net: str) -> Box:
    """Contacted tap ring (tap, licon, li, mcon, met1) around `inner`; met1 pin `net` on the bottom side."""
    outer = _ring(cell, "tap", inner, TAP_W)
    _ring(cell, implant, inner.grow(-R["nsd.5a"]), TAP_W + 2 * R["nsd.5a"])
    li_w = LIC + 2 * R["li.5"]
    _ring(cell, "li", inner.grow(-(TAP_W - li_w) / 2), li_w)
    _ring(cell, "met1", inner, TAP_W)
    mid = R["licon.7"]
    sides = (Box(inner.x0, outer.y0 + mid, inner.x1, outer.y0 + mid + LIC),
             Box(inner.x0, inner.y1 + mid, inner.x1, inner.y1 + mid + LIC),
             Box(outer.x0 + mid, inner.y0, outer.x0 + mid + LIC, inner.y1),
             Box(inner.x1 + mid, inner.y0, inner.x1 + mid + LIC, inner.y1))
    for s in sides:
        cuts(cell, "licon", s, LIC, R["licon.2"])
        cuts(cell, "mcon", s, R["ct.1"], R["ct.2"])
    pin(cell, "met1", Box(inner.x0, outer.y0, inner.x1, inner.y0), net)
    return outer


def _fit_side(side: float) -> float:
    """Smallest growth (per side, on grid) of a tap ring's inner side length that leaves both the licon and the mcon
    rows >= 0.06 / 0.08 um from the corners (a row ending flush with the corner column breaks licon.2 / mcon.2)."""
    for k in range(200):
        e = round(k * GRID, 3)
        s = side + 2 * e
        lic = ((s - LIC) % (LIC + R["licon.2"])) / 2
        mc = ((s - R["ct.1"]) % (R["ct.1"] + R["ct.2"])) / 2
        if lic >= 0.06 and mc >= 0.08:
            return e
    raise ValueError(f"no tap ring fit for side {side}")


def ring_inner(content: Box, fit: bool = False) -> Box:
    """Inner edge of a device's tap ring: content + RING_GAP; with `fit`, grown per axis so the ring's cut rows
    clear its corners (the unfitted ring is what the existing cells were signed off with)."""
    b = content.grow(RING_GAP)
    if fit:
        b = b.grow(_fit_side(b.w), _fit_side(b.h))
    return b


def _wrap(name: str, core: gdstk.Cell) -> tuple[gdstk.Cell, Box]:
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(core))
    return cell, Box.of(core)


def nfet_01v8_lvt(w: float, l: float, fingers: int = 1, name: str | None = None,
                  fit_ring: bool = False) -> gdstk.Cell:
    """nfet_01v8_lvt on the substrate, with a p-tap ring (pin B); `fit_ring`: see ring_inner."""
    name = name or f"nfet_lvt_w{w:g}_l{l:g}_f{fingers}".replace(".", "p")
    cell, bb = _wrap(name, mos_core(name + "_core", w, l, fingers, "nsdm"))
    tap_ring(cell, ring_inner(bb, fit_ring), "psdm", "B")
    return cell.flatten()


def pfet_01v8_lvt(w: float, l: float, fingers: int = 1, name: str | None = None,
                  fit_ring: bool = False) -> gdstk.Cell:
    """pfet_01v8_lvt in its own n-well with an n-tap ring (pin B, routed to any net: the well is the body);
    `fit_ring`: see ring_inner."""
    name = name or f"pfet_lvt_w{w:g}_l{l:g}_f{fingers}".replace(".", "p")
    cell, bb = _wrap(name, mos_core(name + "_core", w, l, fingers, "psdm"))
    outer = tap_ring(cell, ring_inner(bb, fit_ring), "nsdm", "B")
    rect(cell, "nwell", outer.grow(R["difftap.10"] + 0.07))
    return cell.flatten()


def deep_nwell_pocket(cell: gdstk.Cell, content: Box, body: str = "B", iso: str = "NW") -> dict[str, Box]:
    """p-tap ring (pin `body`) around `content`, then an n-well ring with n-tap (pin `iso`) on the deep n-well edge.

    Returns the inner edges of the two tap rings ('body', 'iso') and the outer n-well edge ('outer')."""
    body_in = content.grow(RING_GAP)
    ptap = tap_ring(cell, body_in, "psdm", body)
    ring_in = ptap.grow(R["nsd.5a"] + 0.3)                    # p-tap to n-well > difftap.11
    dnw = rect(cell, "dnwell", ring_in.grow(R["nwell.6"] + 0.07))
    outer = _ring(cell, "nwell", ring_in, dnw.x1 - ring_in.x1 + R["nwell.5a"])
    iso_in = ring_in.grow(snap((outer.x1 - ring_in.x1 - TAP_W) / 2))
    tap_ring(cell, iso_in, "nsdm", iso)
    return {"body": body_in, "iso": iso_in, "outer": outer}


def nfet_01v8_lvt_dnw(w: float, l: float, fingers: int = 1, name: str | None = None) -> gdstk.Cell:
    """nfet_01v8_lvt in a deep-n-well p-pocket: body tap B, isolation ring NW, plus a substrate tap SUB."""
    name = name or f"nfet_lvt_dnw_w{w:g}_l{l:g}_f{fingers}".replace(".", "p")
    cell, bb = _wrap(name, mos_core(name + "_core", w, l, fingers, "nsdm"))
    outer = deep_nwell_pocket(cell, bb)["outer"]
    tap_ring(cell, outer.grow(R["difftap.11"] + R["nsd.5a"] + 0.2), "psdm", "SUB")
    return cell.flatten()


def mim_cap(w: float, l: float, name: str | None = None) -> gdstk.Cell:
    """cap_mim_m3_1 of w x l: capm on a met3 bottom plate (pin BOT on a met3 tab at the left), via3 array
    into a met4 top plate (pin TOP)."""
    name = name or f"mim_w{w:g}_l{l:g}".replace(".", "p")
    pdk.check_size(f"{name}.w", w, R["capm.1"])
    pdk.check_size(f"{name}.l", l, R["capm.1"])
    cell = gdstk.Cell(name)
    capm = rect(cell, "capm", Box(0, 0, w, l))
    enc = R["capm.3"] + 0.06
    tab = 1.0
    rect(cell, "met3", Box(-enc - tab, -enc, w + enc, l + enc))
    inset = R["capm.4"] + 0.16
    cuts(cell, "via3", capm.grow(-inset), R["via3.1"], R["via3.2"], pitch=1.0)
    top = rect(cell, "met4", capm.grow(-0.1))
    pin(cell, "met4", top, "TOP")
    pin(cell, "met3", Box(-enc - tab, -enc, -enc, l + enc), "BOT")
    return cell


def ptap(w: float = 2.0, h: float = TAP_W, net: str = "VSS", name: str | None = None) -> gdstk.Cell:
    """A contacted substrate p-tap (tap, psdm, licon, li, mcon, met1) with a met1 pin."""
    cell = gdstk.Cell(name or f"ptap_{net}")
    tap = rect(cell, "tap", Box(0, 0, w, h))
    rect(cell, "psdm", tap.grow(R["nsd.5a"]))
    row = Box(0, R["licon.7"], w, R["licon.7"] + LIC)
    cuts(cell, "licon", row.grow(-R["licon.5a"], 0), LIC, R["licon.2"])
    rect(cell, "li", Box(0, row.y0 - R["li.5"], w, row.y1 + R["li.5"]))
    cuts(cell, "mcon", row.grow(-R["licon.5a"], 0), R["ct.1"], R["ct.2"])
    m1 = rect(cell, "met1", Box(0, 0, w, h))
    pin(cell, "met1", m1, net)
    return cell
