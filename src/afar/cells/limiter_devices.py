"""SPICE line emitters for the limiter's kit devices: res_xhigh_po_0p69 segments and the pnp_05v5 3.4 x 3.4.

Kept next to devices.py (Mos, MimCap) in the same style: a small frozen object validated against kit limits.
"""
from __future__ import annotations

from dataclasses import dataclass

from afar import pdk


@dataclass(frozen=True)
class XhighRes:
    """sky130_fd_pr__res_xhigh_po_0p69 of body length `l` (um, the 66/13 length Magic extracts).
    Pins: P, M, substrate (the kit subckt's third pin)."""
    l: float

    def __post_init__(self):
        pdk.check_size(f"{pdk.RES_XHIGH_PO}.l", self.l, pdk.RULES["xhrpoly.l_min"], pdk.RULES["xhrpoly.l_max"])

    @property
    def ohms_nominal(self) -> float:
        """tt, 27 C hand value from the kit model (rs = 2000 ohm/sq, leff = l - 0.0592, weff = 0.634 um,
        two heads of 188.2 / (weff + 1.41) ohm); the benches use the kit model itself."""
        weff = 0.69 - 0.056
        return 2000.0 * (self.l - 0.0592) / weff + 2 * 188.2 / (weff + 1.41)

    def line(self, name: str, p: str, m: str, sub: str) -> str:
        return f"X{name} {p} {m} {sub} {pdk.RES_XHIGH_PO} l={self.l:g} mult=1 m=1"


@dataclass(frozen=True)
class Pnp:
    """sky130_fd_pr__pnp_05v5_W3p40L3p40 (vertical pnp: the collector is the p-substrate). Pins C B E."""
    count: int = 1

    def __post_init__(self):
        if not isinstance(self.count, int) or self.count < 1:
            raise ValueError(f"{pdk.PNP}.count={self.count} must be an integer >= 1")

    def line(self, name: str, c: str, b: str, e: str) -> str:
        return f"X{name} {c} {b} {e} {pdk.PNP} mult={self.count} m={self.count}"
