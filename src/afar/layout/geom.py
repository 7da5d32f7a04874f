"""Small drawing helpers over gdstk: grid-snapped boxes, cut arrays, via stacks, pins. Layers come from pdk."""
from __future__ import annotations

import math
from dataclasses import dataclass

import gdstk

from afar import pdk

R = pdk.RULES
GRID = pdk.GRID


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 3)


def snap_down(v: float) -> float:
    return round(math.floor(v / GRID + 1e-6) * GRID, 3)


def snap_up(v: float) -> float:
    return round(math.ceil(v / GRID - 1e-6) * GRID, 3)


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        for name in ("x0", "y0", "x1", "y1"):
            object.__setattr__(self, name, snap(getattr(self, name)))

    @property
    def w(self) -> float:
        return round(self.x1 - self.x0, 3)

    @property
    def h(self) -> float:
        return round(self.y1 - self.y0, 3)

    @property
    def cx(self) -> float:
        return snap((self.x0 + self.x1) / 2)

    @property
    def cy(self) -> float:
        return snap((self.y0 + self.y1) / 2)

    def grow(self, dx: float, dy: float | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def shift(self, dx: float, dy: float) -> "Box":
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other: "Box") -> "Box":
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    @staticmethod
    def of(obj) -> "Box":
        (x0, y0), (x1, y1) = obj.bounding_box()
        return Box(x0, y0, x1, y1)


def layer(name: str) -> tuple[int, int]:
    return pdk.LAYERS[name]


def rect(cell: gdstk.Cell, name: str, box: Box) -> Box:
    if box.w <= 0 or box.h <= 0:
        raise ValueError(f"{cell.name}: empty {name} box {box}")
    lay, dt = layer(name)
    cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=lay, datatype=dt))
    return box


def cuts(cell: gdstk.Cell, name: str, region: Box, size: float, space: float, pitch: float | None = None) -> list[Box]:
    """As many size x size cuts as fit inside region (centred, on grid). Raises if none fit."""
    pitch = pitch or size + space
    out = []
    nx = int((region.w - size) / pitch + 1e-6) + 1
    ny = int((region.h - size) / pitch + 1e-6) + 1
    if region.w < size - 1e-9 or region.h < size - 1e-9:
        raise ValueError(f"{cell.name}: no room for a {name} cut in {region}")
    x0 = snap_down(region.x0 + (region.w - (nx - 1) * pitch - size) / 2)
    y0 = snap_down(region.y0 + (region.h - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            out.append(rect(cell, name, Box(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)))
    return out


def pin(cell: gdstk.Cell, name: str, box: Box, net: str) -> Box:
    """Pin rectangle on the layer's pin purpose plus its text on the label purpose (the drawing shape is separate)."""
    lay, _ = layer(name)
    cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=lay, datatype=pdk.PIN_PURPOSE))
    cell.add(gdstk.Label(net, (box.cx, box.cy), layer=lay, texttype=pdk.LABEL_PURPOSE))
    return box


# Via stack data: (cut layer, lower metal, upper metal, cut size, cut space, lower pad, upper pad)
# pads are squares meeting the one-direction enclosure and the min-area rules of both metals.
_VIAS = {
    "mcon": ("mcon", "li", "met1", R["ct.1"], R["ct.2"], 0.33, 0.29),
    "via1": ("via1", "met1", "met2", R["via.1a"], R["via.2"], 0.32, 0.32),
    "via2": ("via2", "met2", "met3", R["via2.1a"], R["via2.2"], 0.37, 0.5),
    "via3": ("via3", "met3", "met4", R["via3.1"], R["via3.2"], 0.5, 0.5),
}
METALS = ("li", "met1", "met2", "met3", "met4")
_CUT_BELOW = {"met1": "mcon", "met2": "via1", "met3": "via2", "met4": "via3"}


def via_stack(cell: gdstk.Cell, x: float, y: float, lower: str, upper: str) -> dict[str, Box]:
    """One cut per level between metals `lower` and `upper`, centred at (x, y); returns the pad box per metal."""
    i0, i1 = METALS.index(lower), METALS.index(upper)
    pads: dict[str, Box] = {}
    for m in METALS[i0 + 1:i1 + 1]:
        cut, lo, hi, size, _space, lo_pad, hi_pad = _VIAS[_CUT_BELOW[m]]
        h = size / 2
        rect(cell, cut, Box(x - h, y - h, x + h, y + h))
        for metal, side in ((lo, lo_pad), (hi, hi_pad)):
            b = Box(x - side / 2, y - side / 2, x + side / 2, y + side / 2)
            if metal == "li":   # li pad of an mcon: 0.17 wide, tall enough for li.6
                b = Box(x - h, y - side / 2, x + h, y + side / 2)
            pads[metal] = pads[metal].union(b) if metal in pads else b
    for metal, b in pads.items():
        rect(cell, metal, b)
    return pads


# one-direction enclosure of each cut by its lower and upper metal (the larger is kept on every side of an array)
_ARRAY_ENCLOSURE = {"via1": ("via.5a", "met2.5"), "via2": ("via2.4a", "met3.4"), "via3": ("via3.5", "met4.3")}


def via_array(cell: gdstk.Cell, box: Box, lower: str, upper: str) -> Box:
    """Every metal from `lower` to `upper` over `box`, and between each pair as many cuts as fit inside it with the
    cut's one-direction enclosure on every side: a low-resistance joint of wide straps. Returns box."""
    i0, i1 = METALS.index(lower), METALS.index(upper)
    if i0 < METALS.index("met1") or i1 <= i0:
        raise ValueError(f"via_array: {lower} -> {upper} is not a met1..met4 stack")
    for m in METALS[i0:i1 + 1]:
        rect(cell, m, box)
    for m in METALS[i0 + 1:i1 + 1]:
        cut, _lo, _hi, size, space, _, _ = _VIAS[_CUT_BELOW[m]]
        inset = snap_up(max(R[r] for r in _ARRAY_ENCLOSURE[cut]))
        cuts(cell, cut, box.grow(-inset), size, space)
    return box


def ports(cell: gdstk.Cell) -> dict[str, tuple[str, Box]]:
    """Pin boxes of a cell (its own polygons and labels): net -> (metal, box)."""
    by_layer = {v[0]: k for k, v in pdk.LAYERS.items() if k in METALS}
    out = {}
    for lab in cell.labels:
        if lab.texttype != pdk.LABEL_PURPOSE:
            continue
        for poly in cell.get_polygons(layer=lab.layer, datatype=pdk.PIN_PURPOSE, depth=0):
            if gdstk.inside([lab.origin], poly)[0]:
                out[lab.text] = (by_layer[lab.layer], Box.of(poly))
                break
    return out


def strip_pins(cell: gdstk.Cell) -> gdstk.Cell:
    """Remove pin shapes and labels (used when a drawn cell becomes part of a bigger one)."""
    cell.filter([(lay, pdk.PIN_PURPOSE) for lay, _ in pdk.LAYERS.values()], remove=True)
    cell.remove(*cell.labels)
    return cell


def net_label(cell: gdstk.Cell, name: str, x: float, y: float, net: str) -> None:
    """Text only (label purpose, no pin shape): names an internal net in extracted netlists, not a port."""
    lay, _ = layer(name)
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=lay, texttype=pdk.LABEL_PURPOSE))
