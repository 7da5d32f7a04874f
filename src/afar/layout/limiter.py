"""Layout of the shunt Limiter (afar.cells.limiter).

Floorplan, bottom to top:
  device row   pnp | M1 (nfet_01v8_lvt, p-tap ring) | MD (foot diode, nfet_01v8_lvt) | trim switches bit 2, 1, 0 (pfet_01v8, own n-wells) | shunt
  channel      one met2 track per net, 1 um pitch; block pins (met2) at the tracks' left ends
  resistors    substrate tap column (VSS) | ladder serpentine (all units, VOUT .. F) | RPU serpentine
Every device pin and resistor tap reaches its track by a met3 vertical (met1 -> met3 stack at the pin, met2 -> met3
stack at the track); verticals are kept >= 1 um apart so no two nets' met3 or via pads touch.
"""
from __future__ import annotations


import gdstk

from afar.cells.limiter import TRIM_BITS, Limiter
from afar.layout import limiter_prims as LP
from afar.layout import primitives as P
from afar.layout.geom import Box, pin, ports, rect, snap, strip_pins, via_stack
from afar.layout.rectifier import BlockLayout

TRACK_PITCH = 1.0
W2 = 0.4
W3 = 0.5
V_SPACE = 0.9                      # min distance between met3 verticals (centre to centre)
DEV_GAP = 3.5                      # between device bounding boxes (jog columns may use 1.2 um of it)
TRACKS = ("VSS", "E", "F", "D", "A", "TRIM0", "TRIM1", "TRIM2", "G0", "G1", "G2", "VOUT")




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


def draw_limiter(cell: Limiter, name: str | None = None) -> BlockLayout:
    name = name or cell.name
    top = gdstk.Cell(name)
    # ---- device row (tops aligned at y = 0)
    devs = [
        ("Q1", LP.pnp_w3p40(name + "_pnp")),
        ("M1", P.nfet_01v8_lvt(cell.sense.w, cell.sense.l, cell.sense.fingers, name=name + "_m1")),
    ]
    if cell.foot is not None:
        f = cell.foot
        devs.append(("MD", P.nfet_01v8_lvt(f.w, f.l, f.fingers, name=name + "_md")))
    for b in reversed(range(TRIM_BITS)):
        s = cell.switch
        devs.append((f"MSW{b}", LP.pfet_01v8(s.w, s.l, s.fingers, name=f"{name}_sw{b}")))
    devs.append(("MS", LP.pfet_01v8(cell.shunt.w, cell.shunt.l, cell.shunt.fingers, name=name + "_ms")))
    x = 0.0
    placed = {}
    for inst, c in devs:
        bb = Box.of(c)
        pp, pb = _place(top, c, x - bb.x0, -bb.y1)
        placed[inst] = (pp, pb)
        x = pb.x1 + DEV_GAP
    dev_right = x - DEV_GAP
    # ---- channel
    y_ch = 1.5
    track_y = {n: snap(y_ch + i * TRACK_PITCH) for i, n in enumerate(TRACKS)}
    router = _Router(top, track_y)
    # ---- resistor arrays
    nodes = cell.ladder_nodes()
    n_units = len(nodes)
    taps = {0: "VOUT"}
    for i, (_inst, _p, m) in enumerate(nodes):
        if m in ("G2", "G1", "G0", "A", cell.bottom):
            taps[i + 1] = m
    lad, _ = LP.res_serpentine(cell.seg.l, taps, n_units, name + "_ladder")
    rpu_units = cell.rpu_units
    rpu, _ = LP.res_serpentine(cell.seg.l, {0: "VOUT", rpu_units: "D"}, rpu_units, name + "_rpu")
    y_res = snap(track_y[TRACKS[-1]] + 2.0)
    lb = Box.of(lad)
    x_lad = 3.0
    lp, lbb = _place(top, lad, x_lad - lb.x0, y_res - lb.y0)
    rb = Box.of(rpu)
    rp, rbb = _place(top, rpu, lbb.x1 + 3.0 - rb.x0, y_res - rb.y0)
    imp = lbb  # the implant box is the ladder bbox
    sub = LP.sub_tap(top, Box(imp.x0, imp.y0, imp.x1, imp.y1), None)
    # ---- connections: resistor taps first (fixed x), then device pins
    for pp in (lp, rp):
        for net, b in pp.items():
            router.connect(net, b, x=b.cx)
    router.connect("VSS", sub, x=sub.cx, y=sub.y0 + 0.5)
    q, qb = placed["Q1"]
    router.connect("E", q["E"], jog=qb)
    router.connect("VSS", q["B"], jog=qb)
    router.connect("VSS", q["C"], jog=qb)
    m1, mb = placed["M1"]
    router.connect("D", m1["D"], jog=mb)
    router.connect("A", m1["G"], jog=mb)
    router.connect("E", m1["S"], jog=mb)
    router.connect("VSS", m1["B"], jog=mb)
    if cell.foot is not None:
        md, mdb = placed["MD"]
        router.connect("F", md["D"], jog=mdb)
        router.connect("F", md["G"], jog=mdb)
        router.connect("E", md["S"], jog=mdb)
        router.connect("VSS", md["B"], jog=mdb)
    ends = cell.group_ends()
    for b in reversed(range(TRIM_BITS)):
        sw, sb = placed[f"MSW{b}"]
        hi, lo = ends[b]
        router.connect(lo, sw["D"], jog=sb)
        router.connect(f"TRIM{b}", sw["G"], jog=sb)
        router.connect(hi, sw["S"], jog=sb)
        router.connect("VOUT", sw["B"], jog=sb)
    ms, msb = placed["MS"]
    router.connect("VSS", ms["D"], jog=msb)
    router.connect("D", ms["G"], jog=msb)
    router.connect("VOUT", ms["S"], jog=msb)
    router.connect("VOUT", ms["B"], jog=msb)
    # ---- tracks and block pins (met2, left ends)
    x_left = -2.0
    pins = {}
    for net, y in track_y.items():
        xs = router.span[net]
        if not xs:
            continue
        x0 = x_left if net in cell.PINS else min(xs)
        rect(top, "met2", Box(x0 - W2 / 2, y - W2 / 2, max(xs) + W2 / 2, y + W2 / 2))
        if net in cell.PINS:
            pins[net] = ("met2", Box(x_left - W2 / 2, y - W2 / 2, x_left + 0.8, y + W2 / 2))
    top.flatten()
    for net, (metal, box) in pins.items():
        pin(top, metal, box, net)
    return BlockLayout(top, pins)


if __name__ == "__main__":      # python -m afar.layout.limiter [outdir]: GDS + LEF + sign-off summary
    import sys
    from pathlib import Path

    from afar.layout.lef import lef
    from afar.signoff.check import signoff

    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/limiter/block").resolve()
    lim = Limiter()
    block = lim.gds()
    res = signoff(block.cell, lim.spice(), out, schematic_cell=lim.name)
    text = lef(block.cell, block.pins, lim.PINS)
    (out / f"{block.cell.name}.lef").write_text(text)
    views = Path(__file__).resolve().parents[3] / "views"
    views.mkdir(exist_ok=True)
    (views / f"{block.cell.name}.lef").write_text(text)
    print(res)
    print(f"area {block.bbox.w:.3f} x {block.bbox.h:.3f} um = {block.area_um2 / 1e6:.5f} mm2")
    sys.exit(0 if res.clean else 1)          # a block that is not clean fails its step
