"""Planted faults on copies of generated views: each names the check that must catch it.

Schematic faults return a (cell, netlist) pair the bench can simulate; layout faults live with the layout
tests (tests/test_layout_faults.py) because they edit GDS copies.
"""
from __future__ import annotations

import dataclasses

from afar import pdk
from afar.cells.cross_coupled import CrossCoupledRectifier
from afar.cells.devices import MimCap

MOS_MODELS = (pdk.NFET_LVT.name, pdk.PFET_LVT.name)


def gates_as_diodes(cell: CrossCoupledRectifier) -> str:
    """Fault 1: every cross-coupled gate rewired to its own drain (diode-connected). Caught by: spec check, PCE."""
    out = []
    for line in cell.spice().splitlines():
        tok = line.split()
        if len(tok) > 5 and tok[0].startswith("X") and tok[5] in MOS_MODELS:
            tok[2] = tok[1]
            line = " ".join(tok)
        out.append(line)
    return "\n".join(out) + "\n"


def coupling_tenth(cell: CrossCoupledRectifier) -> CrossCoupledRectifier:
    """Fault 2: coupling MiM cut to one tenth of its capacitance. Caught by: spec check, Vout at -15 dBm."""
    c = cell.stage.coupling
    target = c.farads / 10 / c.count / pdk.MIM_CAP_PER_AREA
    side = round((target ** 0.5 - pdk.MIM_DW) / pdk.GRID) * pdk.GRID
    small = MimCap(w=round(side, 3), l=round(side, 3), count=c.count)
    return dataclasses.replace(cell, stage=dataclasses.replace(cell.stage, coupling=small))
