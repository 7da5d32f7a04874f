"""Layout of StaticVthRectifier: per stage two deep-n-well NMOS and two n-well PMOS in one row, the coupling,
hold and storage MiMs above; routing by afar.layout.channel (met3 risers, one met2 track per net).

NMOS pocket body (B) = stage input (its source), n-well ring (NW) = ISO, outer p-tap ring (SUB) = VSS;
PMOS n-well tap ring (B) = stage output (its source).
"""
from __future__ import annotations

from afar.cells.static_vth import StaticVthRectifier
from afar.layout import primitives as P
from afar.layout.channel import ChannelBlock
from afar.layout.rectifier import BlockLayout


def draw_static_vth(cell: StaticVthRectifier, name: str | None = None) -> BlockLayout:
    name = name or cell.name
    blk = ChannelBlock(name)
    nodes = cell.stage_nodes()
    n, p = cell.nmos, cell.pmos
    for k in range(1, cell.stages + 1):
        vin, vo = nodes[k - 1], nodes[k]
        for side in ("X", "Y"):
            prim = P.nfet_01v8_lvt_dnw(n.w, n.l, n.fingers, name=f"{name}_mn{k}{side}")
            blk.device(prim, {"D": f"{side}{k}", "G": vo, "S": vin, "B": vin, "NW": "ISO", "SUB": "VSS"})
        for side in ("X", "Y"):
            prim = P.pfet_01v8_lvt(p.w, p.l, p.fingers, name=f"{name}_mp{k}{side}")
            blk.device(prim, {"D": f"{side}{k}", "G": vin, "S": vo, "B": vo})
    for k in range(1, cell.stages + 1):
        blk.cap(cell.coupling.w, cell.coupling.l, top=f"X{k}", bot="RFP")
        blk.cap(cell.coupling.w, cell.coupling.l, top=f"Y{k}", bot="RFN")
        if k < cell.stages:
            for _ in range(cell.inner_hold.count):
                blk.cap(cell.inner_hold.w, cell.inner_hold.l, top=nodes[k], bot="VSS")
    blk.bank(cell.storage.w, cell.storage.l, cell.storage.count, top="VOUT", bot="VSS")
    nets = ["VSS", "RFP", "RFN"]
    for k in range(1, cell.stages + 1):
        nets += [f"X{k}", f"Y{k}"] + ([nodes[k]] if k < cell.stages else [])
    nets += ["VOUT", "ISO"]
    return blk.build(nets, pins=list(cell.PINS))
