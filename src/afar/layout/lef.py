"""LEF abstract (size, pins, obstructions) of a drawn block, from the same gdstk cell that is signed off."""
from __future__ import annotations

import gdstk

from afar import pdk
from afar.layout.geom import Box, METALS

LEF_LAYER = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}
PIN_USE = {"VSS": ("INOUT", "GROUND"), "VOUT": ("OUTPUT", "POWER"), "ISO": ("INOUT", "POWER")}


def _fmt(v: float) -> str:
    return f"{v:.3f}"


def lef(cell: gdstk.Cell, pins: dict[str, tuple[str, Box]], order: tuple[str, ...]) -> str:
    """The LEF of a drawn cell; its PIN entries in `order`, the block's one port order (its schematic's .subckt
    line), so that a tool reading the LEF's pin list sees the ports in the order the block is instantiated."""
    if sorted(order) != sorted(pins) or len(set(order)) != len(order):
        raise ValueError(f"lef {cell.name}: port order {list(order)} is not the drawn pins {sorted(pins)}")
    bb = Box.of(cell)
    dx, dy = -bb.x0, -bb.y0

    def pts(points):
        return " ".join(f"{_fmt(x + dx)} {_fmt(y + dy)}" for x, y in points)

    out = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', f"MACRO {cell.name}",
           "  CLASS BLOCK ;", f"  FOREIGN {cell.name} ;", f"  ORIGIN {_fmt(dx)} {_fmt(dy)} ;",
           f"  SIZE {_fmt(bb.w)} BY {_fmt(bb.h)} ;", "  SYMMETRY X Y ;"]
    for net in order:
        metal, b = pins[net]
        direction, use = PIN_USE.get(net, ("INPUT", "SIGNAL"))
        out += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                f"      LAYER {LEF_LAYER[metal]} ;",
                f"        RECT {pts([(b.x0, b.y0), (b.x1, b.y1)])} ;", "    END", f"  END {net}"]
    out.append("  OBS")
    for metal in METALS:
        lay, dt = pdk.LAYERS[metal]
        shapes = cell.get_polygons(layer=lay, datatype=dt)
        if not shapes:
            continue
        out.append(f"    LAYER {LEF_LAYER[metal]} ;")
        holes = [gdstk.rectangle((b.x0, b.y0), (b.x1, b.y1)) for m, b in pins.values() if m == metal]
        for poly in gdstk.boolean(shapes, holes, "not", layer=lay, datatype=dt):   # pins stay reachable
            p = poly.points
            xs, ys = sorted(set(p[:, 0])), sorted(set(p[:, 1]))
            if len(p) == 4 and len(xs) == 2 and len(ys) == 2:
                out.append(f"      RECT {pts([(xs[0], ys[0]), (xs[1], ys[1])])} ;")
            else:
                out.append(f"      POLYGON {pts(p)} ;")
    out += ["  END", f"END {cell.name}", "END LIBRARY", ""]
    return "\n".join(out)


def cell_lef(cell_obj) -> str:
    """LEF of a cell object's own drawn layout (its gds() -> BlockLayout), so the views cannot drift."""
    block = cell_obj.gds()
    return lef(block.cell, block.pins, cell_obj.PINS)
