"""Routing helpers shared by the limiter layout (afar.layout.limiter_pair) and its tests.

The first limiter's layout (draw_limiter, shunt_limiter) is retired from the flow by issue 17; its floorplan and these
helpers carried over to the pair limiter:
  device row   devices side by side, tops aligned at y = 0, DEV_GAP apart (_place)
  channel      one met2 track per net, TRACK_PITCH apart, W2 wide; block pins (met2) at the tracks' left ends
Every device pin and resistor tap reaches its track by a met3 vertical W3 wide (met1 -> met3 stack at the pin, met2 ->
met3 stack at the track); verticals are kept >= V_SPACE apart so no two nets' met3 or via pads touch (_Router).
"""
from __future__ import annotations

import gdstk

from afar.layout.geom import Box, ports, rect, snap, strip_pins, via_stack

TRACK_PITCH = 1.0
W2 = 0.4
W3 = 0.5
V_SPACE = 0.9                      # min distance between met3 verticals (centre to centre)
DEV_GAP = 3.5                      # between device bounding boxes (jog columns may use 1.2 um of it)


def _place(top: gdstk.Cell, cell: gdstk.Cell, dx: float, dy: float) -> tuple[dict[str, Box], Box]:
    """Reference a pin-stripped copy of `cell` at (dx, dy); returns its ports and bbox in top coordinates."""
    pp = {k: b.shift(dx, dy) for k, (_m, b) in ports(cell).items()}
    bb = Box.of(cell).shift(dx, dy)
    strip_pins(cell)
    top.add(gdstk.Reference(cell, (dx, dy)))
    return pp, bb


class _Router:
    def __init__(self, top: gdstk.Cell, track_y: dict[str, float]):
        self.top, self.track_y = top, track_y
        self.used: list[float] = []
        self.span: dict[str, list[float]] = {n: [] for n in track_y}

    def free_x(self, lo: float, hi: float, prefer: float | None = None) -> float | None:
        cands = [snap(lo + i * 0.05) for i in range(int((hi - lo) / 0.05) + 1)]
        if prefer is not None:
            cands.sort(key=lambda x: abs(x - prefer))
        for x in cands:
            if all(abs(x - u) >= V_SPACE - 1e-6 for u in self.used):
                return x
        return None

    def connect(self, net: str, box: Box, x: float | None = None, y: float | None = None,
                jog: Box | None = None) -> None:
        """met1 pin box -> met3 vertical at a free x -> the net's met2 track. When no free column lies on the
        pin, a met2 jog at the pin's height runs to the nearest free column inside `jog` (the device bbox)."""
        y = box.cy if y is None else y
        if x is None:
            x = self.free_x(box.x0 + 0.2, box.x1 - 0.2)
            if x is None:
                if jog is None:
                    raise ValueError(f"limiter layout: no free met3 column on pin {box} of {net}")
                x = self.free_x(jog.x0 - 1.2, jog.x1 + 1.2, prefer=box.cx)
                if x is None:
                    raise ValueError(f"limiter layout: no free met3 column for {net} in {jog}")
                via_stack(self.top, box.cx, y, "met1", "met2")
                rect(self.top, "met2", Box(min(x, box.cx) - 0.16, y - 0.16, max(x, box.cx) + 0.16, y + 0.16))
                via_stack(self.top, x, y, "met2", "met3")
            else:
                via_stack(self.top, x, y, "met1", "met3")
        else:
            via_stack(self.top, x, y, "met1", "met3")
        self.used.append(x)
        ty = self.track_y[net]
        rect(self.top, "met3", Box(x - W3 / 2, min(y, ty) - W3 / 2, x + W3 / 2, max(y, ty) + W3 / 2))
        via_stack(self.top, x, ty, "met2", "met3")
        self.span[net].append(x)
