"""Diode-connected Dickson charge pump driven differentially (the rival of issue 5).

Node chain VSS -> N1 -> ... -> N(d-1) -> VOUT with d lvt NMOS diodes (gate = drain = anode, source = cathode).
Pump capacitor k couples node Nk to RFP (k odd) or RFN (k even): adjacent nodes swing in antiphase, so each
inner diode sees the full differential amplitude 2A (A = per-side amplitude) and the chain gives, for ideal
diodes, Vout = 2A (d - 1) - d Vd (the first and last diodes each see A against a DC node). Differential drive
is used because the bench and the antenna are differential: a single-ended Dickson would leave RFN unloaded
and halve the swing per pumped node.

Body tie (toolchain NOTES section 9): each diode sits in its own deep-n-well p-pocket whose body is tied to
its anode. A body tied to the cathode forward-biases the body-drain junction and collapses the output. The
isolation n-well rings of all pockets form the ISO pin (the bench ties it to VOUT, the highest node).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from afar import pdk
from afar.cells.devices import MimCap, Mos, WellTies


@dataclass(frozen=True)
class DicksonRectifier:
    diodes: int = 3
    diode: Mos = field(default_factory=lambda: Mos(pdk.NFET_LVT, w=2.0, l=0.15, fingers=4))
    pump: MimCap = field(default_factory=lambda: MimCap(w=20.0, l=20.0, count=1))
    storage: MimCap = field(default_factory=lambda: MimCap(w=25.0, l=25.0, count=4))

    PINS = ("RFP", "RFN", "VOUT", "VSS", "ISO")
    # the NMOS pockets' deep n-wells (and their n-well rings) on ISO; the substrate taps on VSS
    WELL_TIES = WellTies(substrate="VSS", deep_nwell="ISO")

    def __post_init__(self):
        if not isinstance(self.diodes, int) or not 2 <= self.diodes <= 8:
            raise ValueError(f"dickson.diodes={self.diodes} must be an integer in 2..8")
        if self.diode.limits is not pdk.NFET_LVT:
            raise ValueError(f"dickson.diode must be {pdk.NFET_LVT.name}, got {self.diode.limits.name}")
        if self.pump.count != 1:
            raise ValueError(f"dickson.pump.count={self.pump.count}: one plate per pumped node")

    @property
    def name(self) -> str:
        return f"dickson_d{self.diodes}"

    def nodes(self) -> list[str]:
        """Anode of diode k is nodes[k], cathode nodes[k + 1]."""
        return ["VSS"] + [f"N{k}" for k in range(1, self.diodes)] + ["VOUT"]

    def phase(self, k: int) -> str:
        """The RF pin pumping inner node Nk."""
        return "RFP" if k % 2 else "RFN"

    def precharge(self, vout: float, instance: str = "xdut") -> dict[str, float]:
        """Ideal-diode DC levels: node k at (2k - 1) / (2 (d - 1)) of Vout."""
        d = self.diodes
        ic = {"vout": vout}
        for k in range(1, d):
            ic[f"{instance}.n{k}"] = vout * (2 * k - 1) / (2 * (d - 1))
        return ic

    def spice(self) -> str:
        n = self.nodes()
        lines = [f".subckt {self.name} {' '.join(self.PINS)}",
                 "* ISO: n-well rings of the deep-n-well pockets; no device terminal, kept as a port for LVS"]
        for k in range(self.diodes):
            lines.append(self.diode.line(f"MD{k + 1}", n[k], n[k], n[k + 1], n[k]))
        for k in range(1, self.diodes):
            lines.append(self.pump.line(f"CP{k}", n[k], self.phase(k)))
        lines.append(self.storage.line("CST", "VOUT", "VSS"))
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def gds(self):
        from afar.layout.dickson import draw_dickson
        return draw_dickson(self)

    def lef(self) -> str:
        from afar.layout.lef import cell_lef
        return cell_lef(self)
