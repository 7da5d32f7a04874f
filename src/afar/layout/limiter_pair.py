"""Layout of the pair-reference shunt limiter (afar.cells.limiter_pair.PairClampLimiter).

Floorplan (as afar.layout.limiter), bottom to top:
  device row   pnp | M1 (pfet_01v8_lvt, 64 fingers) | M2 (1 finger) | MN1 | MN2 (nfet_01v8_lvt mirror) | MT (tail,
               pfet_01v8) | trim switches bit 2, 1, 0 (pfet_01v8) | MS (shunt, nfet_01v8_lvt)
               M1 and M2 each sit in their own n-well whose tap ring (body) is routed to the common source S.
  channel      one met2 track per net, 1 um pitch; block pins (met2) at the tracks' left ends
  resistors    ladder serpentine (VOUT .. E, taps G2 G1 G0 N A A2 E), then the RG serpentine (N .. VSS) in a
               second row above it; one substrate tap column (VSS) left of both rows
Every device pin and resistor tap reaches its track by a met3 vertical (helpers of afar.layout.limiter); the RG
taps' verticals pass over the ladder row (met3 only: the ladder uses li and met1).
"""
from __future__ import annotations

import gdstk

from afar.cells.limiter import TRIM_BITS
from afar.cells.limiter_pair import PairClampLimiter
from afar.layout import limiter_prims as LP
from afar.layout import primitives as P
from afar.layout.geom import Box, pin, rect, snap
from afar.layout.limiter import DEV_GAP, TRACK_PITCH, V_SPACE, W2, _place, _Router
from afar.layout.rectifier import BlockLayout

TRACKS = ("VSS", "E", "A2", "A", "N", "DM", "O", "S", "TRIM0", "TRIM1", "TRIM2", "G0", "G1", "G2", "VOUT")
ROW_GAP = 3.0                      # between the ladder row and the RG row (implant boxes)


def _ladder_taps(cell: PairClampLimiter) -> tuple[dict[int, str], int, dict[int, str], int]:
    """Serpentine taps (node index -> net) of the ladder (VOUT .. E) and of RG (N .. VSS)."""
    lad_runs = [r for r in cell.runs() if r[0] != "RG"]
    taps, node = {0: "VOUT"}, 0
    for _inst, _p, m, n in lad_runs:
        node += n
        taps[node] = m
    rg = next(r for r in cell.runs() if r[0] == "RG")
    return taps, node, {0: rg[1], rg[3]: rg[2]}, rg[3]


def draw_limiter_pair(cell: PairClampLimiter, name: str | None = None) -> BlockLayout:
    name = name or cell.name
    top = gdstk.Cell(name)
    # ---- device row (tops aligned at y = 0)
    pr, mi, ta, sh, sw = cell.pair, cell.mirror, cell.tail, cell.shunt, cell.switch
    devs = [
        ("Q1", LP.pnp_w3p40_wired(name + "_pnp")),     # the kit's W3p40L3p40 geometry, met1 on B and C
        ("M1", P.pfet_01v8_lvt(pr.w, pr.l, cell.pair_ratio, name=name + "_m1", fit_ring=True)),
        ("M2", P.pfet_01v8_lvt(pr.w, pr.l, 1, name=name + "_m2", fit_ring=True)),
        ("MN1", P.nfet_01v8_lvt(mi.w, mi.l, mi.fingers, name=name + "_mn1", fit_ring=True)),
        ("MN2", P.nfet_01v8_lvt(mi.w, mi.l, mi.fingers, name=name + "_mn2", fit_ring=True)),
        ("MT", LP.pfet_01v8(ta.w, ta.l, ta.fingers, name=name + "_mt", fit_ring=True)),
    ]
    for b in reversed(range(TRIM_BITS)):
        devs.append((f"MSW{b}", LP.pfet_01v8(sw.w, sw.l, sw.fingers, name=f"{name}_sw{b}", fit_ring=True)))
    devs.append(("MS", P.nfet_01v8_lvt(sh.w, sh.l, sh.fingers, name=name + "_ms", fit_ring=True)))
    x = 0.0
    placed = {}
    for inst, c in devs:
        bb = Box.of(c)
        pp, pb = _place(top, c, x - bb.x0, -bb.y1)
        placed[inst] = (pp, pb)
        x = pb.x1 + DEV_GAP
    # ---- channel
    y_ch = 1.5
    track_y = {n: snap(y_ch + i * TRACK_PITCH) for i, n in enumerate(TRACKS)}
    router = _Router(top, track_y)
    # ---- resistor rows
    taps, n_lad, rg_taps, n_rg = _ladder_taps(cell)
    lad, _ = LP.res_serpentine(cell.seg.l, taps, n_lad, name + "_ladder")
    rgc, rg_pads = LP.res_serpentine(cell.seg.l, rg_taps, n_rg, name + "_rg")
    y_res = snap(track_y[TRACKS[-1]] + 2.0)
    x_res = 3.0
    lb = Box.of(lad)
    lp, lbb = _place(top, lad, x_res - lb.x0, y_res - lb.y0)
    # RG row: shifted so that its tap columns clear the ladder's by at least V_SPACE
    rb = Box.of(rgc)
    lad_x = [b.cx for b in lp.values()]
    dx = 0.0
    while True:
        xs = [b.cx + x_res + dx - rb.x0 for b in rg_pads.values()]
        if all(abs(a - c) >= V_SPACE + 0.1 for a in xs for c in lad_x):
            break
        dx = snap(dx + 0.1)
    rp, rbb = _place(top, rgc, x_res + dx - rb.x0, lbb.y1 + ROW_GAP - rb.y0)
    # substrate tap column over both rows; its height is chosen so the licon column ends >= 0.06 um inside the li
    y1 = rbb.y1
    while ((y1 - lbb.y0 - 1.12 - P.LIC) % (P.LIC + LP.R["licon.2"])) / 2 < 0.07:
        y1 = snap(y1 + 0.005)
    sub = LP.sub_tap(top, Box(min(lbb.x0, rbb.x0), lbb.y0, max(lbb.x1, rbb.x1), y1), None)
    # ---- connections: resistor taps first (fixed x), then device pins
    for pp in (lp, rp):
        for net, b in pp.items():
            router.connect(net, b, x=b.cx)
    router.connect("VSS", sub, x=sub.cx, y=sub.y0 + 0.5)

    def dev(inst: str, **nets: str) -> None:
        pp, bb = placed[inst]
        for p, net in nets.items():
            router.connect(net, pp[p], jog=bb)

    dev("Q1", E="E", B="VSS", C="VSS")
    dev("M1", D="DM", G="A", S="S", B="S")
    dev("M2", D="O", G="A2", S="S", B="S")
    dev("MN1", D="DM", G="DM", S="VSS", B="VSS")
    dev("MN2", D="O", G="DM", S="VSS", B="VSS")
    dev("MT", D="S", G="E", S="VOUT", B="VOUT")
    ends = cell.group_ends()
    for b in reversed(range(TRIM_BITS)):
        hi, lo = ends[b]
        dev(f"MSW{b}", D=lo, G=f"TRIM{b}", S=hi, B="VOUT")
    dev("MS", D="VOUT", G="O", S="VSS", B="VSS")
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


if __name__ == "__main__":      # python -m afar.layout.limiter_pair [outdir]: GDS + LEF + sign-off summary
    import json
    import sys
    from pathlib import Path

    from afar.layout.lef import lef
    from afar.signoff.check import signoff

    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/limiter_pair/block").resolve()
    lim = PairClampLimiter()
    block = lim.gds()
    res = signoff(block.cell, lim.spice(), out, schematic_cell=lim.name, ties=lim.WELL_TIES)
    summary = dict(res.summary(), area_um=[round(block.bbox.w, 3), round(block.bbox.h, 3)])
    (out / f"{block.cell.name}.signoff.json").write_text(json.dumps(summary, indent=1))   # read by the report
    text = lef(block.cell, block.pins, lim.PINS)
    (out / f"{block.cell.name}.lef").write_text(text)
    views = Path(__file__).resolve().parents[3] / "views"
    views.mkdir(exist_ok=True)
    (views / f"{block.cell.name}.lef").write_text(text)
    print(res)
    print(f"area {block.bbox.w:.3f} x {block.bbox.h:.3f} um = {block.area_um2 / 1e6:.5f} mm2")
    sys.exit(0 if res.clean else 1)          # a block that is not clean fails its step
