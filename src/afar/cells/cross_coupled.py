"""The dynamic-compensated differential rectifier (wei2011_differential_rf_frontend_gen2.txt, Fig. 1).

One stage = four cross-coupled transistors plus two MiM coupling capacitors:
  RFP -Cc- X, RFN -Cc- Y; MN1 X->VIN (gate Y), MN2 Y->VIN (gate X); MP1 X->VOUT (gate Y), MP2 Y->VOUT (gate X).
The NMOS bodies sit in a deep-n-well p-pocket tied to their sources (stage input), so stage 2 sees no body effect
on its NMOS; the PMOS bodies are the stage output. The isolation n-well ring is the ISO pin (tie to VOUT).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from afar import pdk
from afar.cells.devices import MimCap, Mos, WellTies


@dataclass(frozen=True)
class CrossCoupledStage:
    nmos: Mos = field(default_factory=lambda: Mos(pdk.NFET_LVT, w=2.1, l=0.15, fingers=2))
    pmos: Mos = field(default_factory=lambda: Mos(pdk.PFET_LVT, w=2.5, l=0.8, fingers=7))
    coupling: MimCap = field(default_factory=lambda: MimCap(w=20.0, l=20.0, count=1))

    def __post_init__(self):
        if self.nmos.limits is not pdk.NFET_LVT:
            raise ValueError(f"stage.nmos must be {pdk.NFET_LVT.name}, got {self.nmos.limits.name}")
        if self.pmos.limits is not pdk.PFET_LVT:
            raise ValueError(f"stage.pmos must be {pdk.PFET_LVT.name}, got {self.pmos.limits.name}")

    def lines(self, k: int, vin: str, vout: str) -> list[str]:
        """Devices of stage k, flat, with the node names the layout labels (Xk, Yk)."""
        n, p, c, x, y = self.nmos, self.pmos, self.coupling, f"X{k}", f"Y{k}"
        return [
            c.line(f"CCP{k}", x, "RFP"),
            c.line(f"CCN{k}", y, "RFN"),
            n.line(f"MN1_{k}", x, y, vin, vin),
            n.line(f"MN2_{k}", y, x, vin, vin),
            p.line(f"MP1_{k}", x, y, vout, vout),
            p.line(f"MP2_{k}", y, x, vout, vout),
        ]


@dataclass(frozen=True)
class CrossCoupledRectifier:
    """N cascaded stages; each inner stage output has a hold capacitor to VSS, VOUT has the storage capacitor."""
    stages: int = 2
    stage: CrossCoupledStage = field(default_factory=CrossCoupledStage)
    inner_hold: MimCap = field(default_factory=lambda: MimCap(w=20.0, l=20.0, count=2))
    storage: MimCap = field(default_factory=lambda: MimCap(w=25.0, l=25.0, count=8))

    PINS = ("RFP", "RFN", "VOUT", "VSS", "ISO")
    # the NMOS pockets' deep n-wells (and their n-well rings) on ISO; the substrate taps on VSS
    WELL_TIES = WellTies(substrate="VSS", deep_nwell="ISO")

    def __post_init__(self):
        if not isinstance(self.stages, int) or self.stages < 1:
            raise ValueError(f"rectifier.stages={self.stages} must be an integer >= 1")

    @property
    def name(self) -> str:
        return f"cc_rect_n{self.stages}"

    def stage_nodes(self) -> list[str]:
        """Node at the output of stage k (k = 0 is VSS, k = N is VOUT)."""
        return ["VSS"] + [f"V{k}" for k in range(1, self.stages)] + ["VOUT"]

    @property
    def hold_nets(self) -> tuple[str, ...]:
        """The inter-stage outputs V1..V(N-1): DC nets bypassed by a hold MiM (reduced onto their terminals in the extracted view)."""
        return tuple(self.stage_nodes()[1:-1])

    def precharge(self, vout: float, instance: str = "xdut") -> dict[str, float]:
        """Steady-state DC guess for every storage node, for .ic: stage outputs share Vout evenly,
        X and Y of a stage sit half a stage above its input."""
        step = vout / self.stages
        ic = {"vout": vout}
        for k in range(1, self.stages):
            ic[f"{instance}.v{k}"] = k * step
        for k in range(self.stages):
            for node in ("x", "y"):
                ic[f"{instance}.{node}{k + 1}"] = (k + 0.5) * step
        return ic

    def spice(self) -> str:
        nodes = self.stage_nodes()
        lines = [f".subckt {self.name} {' '.join(self.PINS)}",
                 "* ISO: n-well ring of the deep n-wells; no device terminal, kept as a port for LVS"]
        for k in range(self.stages):
            lines += self.stage.lines(k + 1, nodes[k], nodes[k + 1])
        for k in range(1, self.stages):
            lines.append(self.inner_hold.line(f"CH{k}", nodes[k], "VSS"))
        lines.append(self.storage.line("CST", "VOUT", "VSS"))
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    # ---- layout views (drawn in afar.layout.rectifier; added by the layout/sign-off work)
    def gds(self):
        """The drawn layout: an afar.layout.rectifier.BlockLayout (gdstk cell, pins, bbox, area)."""
        from afar.layout.rectifier import draw_rectifier
        return draw_rectifier(self)

    def lef(self) -> str:
        """LEF abstract (size, pins, obstructions) of the same drawn layout."""
        from afar.layout.lef import cell_lef
        return cell_lef(self)
