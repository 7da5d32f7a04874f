"""A small row-and-channel placer/router shared by the rival rectifier layouts (Dickson, static-compensated).

Floorplan, bottom to top:
  device row   : drawn primitives (deep-n-well nfets, pfets) side by side, bottoms aligned, 4 um apart
  channel      : one horizontal met2 track per net, 1 um pitch
  capacitor row: MiM plates side by side (top plate met4, bottom plate met3 with its tab on the left)
Every device pin gets a via stack met1 -> met3 and a vertical met3 riser up to its net's track (via2 there);
a capacitor's bottom plate gets a met3 riser down from its tab to its track, its top plate a met4 riser down to a
met2 -> met4 stack on its track. The storage capacitor is one bank (`ChannelBlock.bank`): its plates share one met3
and one met4 sheet, and the output and ground pins sit on those sheets, where the storage current returns (issue 15). Riser columns are allocated so that risers of different nets that overlap in y
are at least COL_PITCH apart. Pins are met2 boxes at the left end of the tracks; internal nets get text labels
on their tracks, so extracted node names equal the schematic's.
"""
from __future__ import annotations

from dataclasses import dataclass

import gdstk

from afar.layout import primitives as P
from afar.layout.geom import R, Box, net_label, pin, ports, rect, snap, strip_pins, via_stack
from afar.layout.rectifier import CAP_CLEAR, PIN_STRIP, BlockLayout

W2 = 0.4            # met2 track width
W3 = 0.5            # met3 riser width (= via2/via3 met3 pad)
W4 = 1.0            # met4 riser width
TRACK_PITCH = 1.0
COL_PITCH = 0.9     # met3 riser/pad 0.5 + met3.2 0.3, plus margin
DEV_GAP = 4.0       # deep-n-well spacing (dnwell.3) and dnwell to n-well (nwell.7) with the rings included
CAP_GAP = 3.0       # met3 plate to plate > capm.2b, riser to unrelated capm > capm.11
EDGE = 1.0
BANK_GAP = 2.0      # capm to capm inside a bank (> capm.2a); the met3 between them is the shared bottom plate


@dataclass
class _Dev:
    cell: gdstk.Cell
    nets: dict          # pin -> net
    dx: float
    ports: dict = None


@dataclass
class _Cap:
    cell: gdstk.Cell
    w: float
    top: str
    bot: str
    dx: float = 0.0
    pins: dict | None = None     # a bank's pins: net -> (metal, box in the bank cell)


def mim_bank(w: float, l: float, count: int, name: str, top: str, bot: str) -> tuple[gdstk.Cell, float, dict]:
    """`count` w x l MiMs side by side on one met3 bottom sheet under one met4 top sheet; the met3 sheet runs
    PIN_STRIP above the plates for the bottom net's pin, the top net's pin is on the met4 sheet below it.
    The left met3 tab is where a single mim_cap has it. Returns (cell, width of the plates' span, pins)."""
    if count < 1:
        raise ValueError(f"{name}: a bank needs at least one plate, got {count}")
    cell = gdstk.Cell(name)
    one = strip_pins(P.mim_cap(w, l, f"{name}_plate"))
    for i in range(count):
        cell.add(gdstk.Reference(one, (snap(i * (w + BANK_GAP)), 0)))
    span = snap(count * w + (count - 1) * BANK_GAP)
    enc = R["capm.3"] + 0.06
    rect(cell, "met3", Box(-enc - 1.0, -enc, span + enc, l + enc + PIN_STRIP))
    rect(cell, "met4", Box(0.1, 0.1, span - 0.1, l - 0.1))
    mid = snap(span / 2)
    pins = {bot: ("met3", Box(mid - 3.0, l + enc + 0.1, mid + 3.0, l + enc + PIN_STRIP - 0.1)),
            top: ("met4", Box(mid - 3.0, l - 2.1, mid + 3.0, l - 0.1))}
    return cell.flatten(), span, pins


class ChannelBlock:
    def __init__(self, name: str):
        self.name = name
        self.devs: list[_Dev] = []
        self.caps: list[_Cap] = []
        self._x = 0.0
        self._cx = 0.0
        self._cap_cells = {}

    def device(self, cell: gdstk.Cell, nets: dict[str, str]) -> None:
        """Append a primitive whose pins (met1) map to nets; pins not in `nets` must not exist."""
        pp = ports(cell)
        missing = set(pp) - set(nets)
        if missing:
            raise ValueError(f"{self.name}: pins {sorted(missing)} of {cell.name} have no net")
        bb = Box.of(cell)
        strip_pins(cell)
        dx = snap(self._x - bb.x0)
        self.devs.append(_Dev(cell, nets, dx, {k: (m, b.shift(dx, -bb.y0)) for k, (m, b) in pp.items()}))
        self._dy = getattr(self, "_dy", {})
        self._dy[id(cell)] = -bb.y0
        self._x = snap(self._x + bb.w + DEV_GAP)

    def cap(self, w: float, l: float, top: str, bot: str) -> None:
        key = (w, l)
        if key not in self._cap_cells:
            self._cap_cells[key] = strip_pins(P.mim_cap(w, l, f"{self.name}_mim_{w:g}x{l:g}".replace(".", "p")))
        self.caps.append(_Cap(self._cap_cells[key], w, top, bot, snap(self._cx + 1.2)))
        self._cx = snap(self._cx + 1.2 + w + 0.2 + CAP_GAP)

    def bank(self, w: float, l: float, count: int, top: str, bot: str) -> None:
        """The storage capacitor: `count` plates on shared sheets (mim_bank), with the pins of `top` and `bot`."""
        cell, span, pins = mim_bank(w, l, count, f"{self.name}_bank_{w:g}x{l:g}".replace(".", "p"), top, bot)
        self.caps.append(_Cap(cell, span, top, bot, snap(self._cx + 1.2), pins))
        self._cx = snap(self._cx + 1.2 + span + 0.2 + CAP_GAP)

    def build(self, nets: list[str], pins: list[str]) -> BlockLayout:
        top = gdstk.Cell(self.name)
        row_h = max(Box.of(d.cell).h for d in self.devs)
        for d in self.devs:
            top.add(gdstk.Reference(d.cell, (d.dx, self._dy[id(d.cell)])))
        y0 = snap(row_h + 1.0)
        ty = {n: snap(y0 + k * TRACK_PITCH) for k, n in enumerate(nets)}
        y_cap = snap(y0 + (len(nets) - 1) * TRACK_PITCH + W3 / 2 + CAP_CLEAR + 0.3)
        # centre the capacitor row over the device row
        shift = snap((self._x - DEV_GAP - (self._cx - CAP_GAP)) / 2)
        for c in self.caps:
            c.dx = snap(c.dx + shift)

        cols: list[tuple[float, float, float, str]] = []        # met3 (x, ylo, yhi, net)

        def free(x, ylo, yhi, net):
            for (cx, a, b, n) in cols:
                if n != net and a < yhi + 0.3 and ylo < b + 0.3 and abs(cx - x) < COL_PITCH - 1e-6:
                    return False
                if n == net and a < yhi + 0.3 and ylo < b + 0.3 and W3 + 1e-6 < abs(cx - x) < COL_PITCH - 1e-6:
                    return False      # same net: coincide or keep clear (no notches)
            return True

        def choose(lo, hi, ylo, yhi, net, what):
            cands = [snap(lo + 0.05 * i) for i in range(int((hi - lo) / 0.05 + 1e-6) + 1)] or [snap(lo)]
            same = [cx for (cx, a, b, n) in cols if n == net and lo - 1e-6 <= cx <= hi + 1e-6]
            for x in same + sorted(cands, key=lambda v: abs(v - (lo + hi) / 2)):
                if free(x, ylo, yhi, net):
                    cols.append((x, ylo, yhi, net))
                    return x
            near = [c for c in cols if c[0] > lo - 1 and c[0] < hi + 1]
            raise ValueError(f"{self.name}: no riser column for {what} (net {net}) in x {lo:.2f}..{hi:.2f}, y {ylo:.2f}..{yhi:.2f}; near: {near}")

        ends: dict[str, list[float]] = {n: [] for n in nets}
        # device pins: a small backtracking search per device over candidate columns
        def candidates(lo, hi, net):
            if lo > hi:
                lo = hi = snap((lo + hi) / 2)
            out = [cx for (cx, _a, _b, n) in cols if n == net and lo - 1e-6 <= cx <= hi + 1e-6]
            out += [lo, hi, snap((lo + hi) / 2)]
            out += [snap(cx + s * COL_PITCH) for (cx, _a, _b, _n) in cols for s in (-1, 1)]
            seen, res = set(), []
            for x in out:
                if lo - 1e-6 <= x <= hi + 1e-6 and x not in seen:
                    seen.add(x)
                    res.append(x)
            return res

        def search(jobs):
            if not jobs:
                return True
            (lo, hi, ylo, yhi, net, what), rest = jobs[0], jobs[1:]
            for x in candidates(lo, hi, net):
                if free(x, ylo, yhi, net):
                    cols.append((x, ylo, yhi, net))
                    if search(rest):
                        return True
                    cols.pop()
            return False

        for d in self.devs:
            jobs = []
            for p, (metal, b) in d.ports.items():
                net = d.nets[p]
                if net not in ty:
                    raise ValueError(f"{self.name}: device net {net} has no track")
                jobs.append((snap(b.x0 + 0.25), snap(b.x1 - 0.25), b.cy - 0.25, ty[net] + W3 / 2, net,
                             f"{d.cell.name}.{p}"))
            jobs.sort(key=lambda j: j[1] - j[0])
            n0 = len(cols)
            if not search(jobs):
                raise ValueError(f"{self.name}: no riser columns for the pins of {d.cell.name}")
            for (x, ylo, yhi, net), job in zip(cols[n0:], jobs):
                yp, yt = ylo + 0.25, yhi - W3 / 2
                via_stack(top, x, yp, "met1", "met3")
                rect(top, "met3", Box(x - W3 / 2, yp - W3 / 2, x + W3 / 2, yt + W3 / 2))
                via_stack(top, x, yt, "met2", "met3")
                ends[net].append(x)
        # capacitors after the devices: each slides right (from its nominal place) until its columns are free
        x_next = None
        for c in self.caps:
            for net in (c.top, c.bot):
                if net not in ty:
                    raise ValueError(f"{self.name}: capacitor net {net} has no track")
            if x_next is not None:
                c.dx = max(c.dx, x_next)
            yb, yt = ty[c.bot], ty[c.top]
            for _step in range(200):
                xb = snap(c.dx - 0.7)
                ok_b = free(xb, yb - W3 / 2, y_cap, c.bot)
                xt = next((x for x in (snap(c.dx + 1.0 + 0.1 * i) for i in range(int((c.w - 2.0) / 0.1)))
                           if free(x, yt - W3 / 2, yt + W3 / 2, c.top)), None)
                if ok_b and xt is not None:
                    break
                c.dx = snap(c.dx + 0.1)
            else:
                raise ValueError(f"{self.name}: no free columns for a capacitor near x={c.dx}")
            cols.append((xb, yb - W3 / 2, y_cap, c.bot))
            cols.append((xt, yt - W3 / 2, yt + W3 / 2, c.top))
            top.add(gdstk.Reference(c.cell, (c.dx, y_cap)))
            rect(top, "met3", Box(xb - W3 / 2, yb - W3 / 2, xb + W3 / 2, y_cap))
            via_stack(top, xb, yb, "met2", "met3")
            ends[c.bot].append(xb)
            via_stack(top, xt, yt, "met2", "met4")
            rect(top, "met4", Box(xt - W4 / 2, yt - 0.25, xt + W4 / 2, y_cap + 1.0))
            ends[c.top].append(xt)
            x_next = snap(c.dx + c.w + 0.2 + CAP_GAP + 1.2)
        # tracks and pins
        x_left = min(Box.of(d.cell).x0 + d.dx for d in self.devs)
        x_left = min(x_left, min((c.dx - 1.2 for c in self.caps), default=x_left))
        out_pins = {net: (metal, box.shift(c.dx, y_cap)) for c in self.caps if c.pins
                    for net, (metal, box) in c.pins.items() if net in pins}
        for net in nets:
            xs = ends[net]
            if not xs:
                raise ValueError(f"{self.name}: net {net} has a track but nothing on it")
            on_track = net in pins and net not in out_pins
            lo = min(min(xs), x_left) if on_track else min(xs)
            rect(top, "met2", Box(lo - W3 / 2, ty[net] - W2 / 2, max(xs) + W3 / 2, ty[net] + W2 / 2))
            if on_track:
                out_pins[net] = ("met2", Box(lo - W3 / 2, ty[net] - W2 / 2, lo - W3 / 2 + 1.0, ty[net] + W2 / 2))
        missing = set(pins) - set(out_pins)
        if missing:
            raise ValueError(f"{self.name}: pins {sorted(missing)} have no track")
        top.flatten()
        strip_pins(top)
        for net, (metal, box) in out_pins.items():
            pin(top, metal, box, net)
        for net in nets:
            if net not in pins:
                net_label(top, "met2", min(ends[net]), ty[net], net)
        return BlockLayout(top, out_pins)
