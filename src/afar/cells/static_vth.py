"""Statically Vth-compensated differential rectifier (the second rival of issue 5).

Each stage is the four-transistor bridge of the cross-coupled cell (coupling MiMs RFP-X, RFN-Y; NMOS X,Y -> VIN;
PMOS X,Y -> VOUT), but the gates are held at static DC levels taken from the neighbouring stage nodes instead
of the opposite RF node: the NMOS gates sit at the stage output and the PMOS gates at the stage input. Each
device therefore gets a fixed gate pre-bias equal to the stage voltage (static compensation, wei2011 section I);
the price is that this bias stays on in the reverse half-cycle too (reverse leakage), which is why the stage
voltage is kept near the lvt threshold by using more stages.

Bistability (toolchain NOTES section 9): the gate bias comes from the cell's own output, so with no output there
is no compensation. The cell has a low start-up state and an upper (compensated) state for the same drive.
The bench pre-charges every node (precharge()) to the upper state's levels and iterates to that state's steady
state, so figures are for the upper state; tests/test_rivals_static.py also runs a point from a zero
pre-charge to show the low state.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from afar import pdk
from afar.cells.devices import MimCap, Mos, WellTies


@dataclass(frozen=True)
class StaticVthRectifier:
    stages: int = 2
    nmos: Mos = field(default_factory=lambda: Mos(pdk.NFET_LVT, w=0.42, l=0.15, fingers=4))
    pmos: Mos = field(default_factory=lambda: Mos(pdk.PFET_LVT, w=0.42, l=0.8, fingers=4))
    coupling: MimCap = field(default_factory=lambda: MimCap(w=20.0, l=20.0, count=1))
    inner_hold: MimCap = field(default_factory=lambda: MimCap(w=20.0, l=20.0, count=1))
    storage: MimCap = field(default_factory=lambda: MimCap(w=25.0, l=25.0, count=4))

    PINS = ("RFP", "RFN", "VOUT", "VSS", "ISO")
    # the NMOS pockets' deep n-wells (and their n-well rings) on ISO; the substrate taps on VSS
    WELL_TIES = WellTies(substrate="VSS", deep_nwell="ISO")

    def __post_init__(self):
        if not isinstance(self.stages, int) or not 1 <= self.stages <= 6:
            raise ValueError(f"static_vth.stages={self.stages} must be an integer in 1..6")
        if self.nmos.limits is not pdk.NFET_LVT:
            raise ValueError(f"static_vth.nmos must be {pdk.NFET_LVT.name}, got {self.nmos.limits.name}")
        if self.pmos.limits is not pdk.PFET_LVT:
            raise ValueError(f"static_vth.pmos must be {pdk.PFET_LVT.name}, got {self.pmos.limits.name}")
        if self.coupling.count != 1:
            raise ValueError(f"static_vth.coupling.count={self.coupling.count}: one plate per side")

    @property
    def name(self) -> str:
        return f"svc_rect_n{self.stages}"

    def stage_nodes(self) -> list[str]:
        return ["VSS"] + [f"V{k}" for k in range(1, self.stages)] + ["VOUT"]

    @property
    def hold_nets(self) -> tuple[str, ...]:
        """The inter-stage outputs V1..V(N-1): DC nets bypassed by a hold MiM (reduced onto their terminals in the extracted view)."""
        return tuple(self.stage_nodes()[1:-1])

    def precharge(self, vout: float, instance: str = "xdut") -> dict[str, float]:
        """Upper-state guess: stage outputs share Vout evenly, X and Y half a stage above the stage input."""
        step = vout / self.stages
        ic = {"vout": vout}
        for k in range(1, self.stages):
            ic[f"{instance}.v{k}"] = k * step
        for k in range(1, self.stages + 1):
            for node in ("x", "y"):
                ic[f"{instance}.{node}{k}"] = (k - 0.5) * step
        return ic

    def spice(self) -> str:
        nodes = self.stage_nodes()
        n, p, c = self.nmos, self.pmos, self.coupling
        lines = [f".subckt {self.name} {' '.join(self.PINS)}",
                 "* ISO: n-well rings of the deep-n-well pockets; no device terminal, kept as a port for LVS"]
        for k in range(1, self.stages + 1):
            vin, vo, x, y = nodes[k - 1], nodes[k], f"X{k}", f"Y{k}"
            lines += [c.line(f"CCP{k}", x, "RFP"), c.line(f"CCN{k}", y, "RFN"),
                      n.line(f"MN{k}A", x, vo, vin, vin), n.line(f"MN{k}B", y, vo, vin, vin),
                      p.line(f"MP{k}A", x, vin, vo, vo), p.line(f"MP{k}B", y, vin, vo, vo)]
        for k in range(1, self.stages):
            lines.append(self.inner_hold.line(f"CH{k}", nodes[k], "VSS"))
        lines.append(self.storage.line("CST", "VOUT", "VSS"))
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def gds(self):
        from afar.layout.static_vth import draw_static_vth
        return draw_static_vth(self)

    def lef(self) -> str:
        from afar.layout.lef import cell_lef
        return cell_lef(self)
