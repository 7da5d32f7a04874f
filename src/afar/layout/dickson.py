"""Layout of DicksonRectifier: one deep-n-well pocket per diode in a row, the pump and storage MiMs above.

Each diode is primitives.nfet_01v8_lvt_dnw: drain, gate and pocket body (B) go to the anode net, the n-well ring
(NW) to ISO, the outer p-tap ring (SUB) to VSS, so the substrate is the VSS port in extracted netlists.
Routing: afar.layout.channel (met3 risers, one met2 track per net).
"""
from __future__ import annotations

from afar.cells.dickson import DicksonRectifier
from afar.layout import primitives as P
from afar.layout.channel import ChannelBlock
from afar.layout.rectifier import BlockLayout


def draw_dickson(cell: DicksonRectifier, name: str | None = None) -> BlockLayout:
    name = name or cell.name
    blk = ChannelBlock(name)
    nodes = cell.nodes()
    dv = cell.diode
    for k in range(cell.diodes):
        a, c = nodes[k], nodes[k + 1]
        prim = P.nfet_01v8_lvt_dnw(dv.w, dv.l, dv.fingers, name=f"{name}_d{k + 1}")
        blk.device(prim, {"D": a, "G": a, "B": a, "S": c, "NW": "ISO", "SUB": "VSS"})
    for k in range(1, cell.diodes):
        blk.cap(cell.pump.w, cell.pump.l, top=nodes[k], bot=cell.phase(k))
    blk.bank(cell.storage.w, cell.storage.l, cell.storage.count, top="VOUT", bot="VSS")
    nets = ["VSS", "RFP", "RFN"] + nodes[1:-1] + ["VOUT", "ISO"]
    return blk.build(nets, pins=list(cell.PINS))
