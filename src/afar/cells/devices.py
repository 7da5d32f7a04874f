"""Device instances as SPICE lines: one small typed object per kit device, validated against kit limits."""
from __future__ import annotations

from dataclasses import dataclass

from afar import pdk

# Diffusion extension beyond the gate on each side (um): contact head of a single finger,
# used for the schematic's junction areas so the 900 MHz junction capacitance is not lost.
DIFF_EXT = 0.29


@dataclass(frozen=True)
class Mos:
    """A MOS device of `fingers` parallel fingers, each `w` wide (m= carries the count; netgen sums W*m)."""
    limits: pdk.MosLimits
    w: float
    l: float
    fingers: int = 1

    def __post_init__(self):
        pdk.check_size(f"{self.limits.name}.w", self.w, self.limits.w_min, 100.0)
        pdk.check_size(f"{self.limits.name}.l", self.l, self.limits.l_min, 20.0)
        if not isinstance(self.fingers, int) or self.fingers < 1:
            raise ValueError(f"{self.limits.name}.fingers={self.fingers} must be an integer >= 1")

    @property
    def w_total(self) -> float:
        return self.w * self.fingers

    def line(self, name: str, d: str, g: str, s: str, b: str) -> str:
        ad = self.w * DIFF_EXT
        pd = 2 * (self.w + DIFF_EXT)
        return (f"X{name} {d} {g} {s} {b} {self.limits.name} w={self.w:g} l={self.l:g} "
                f"ad={ad:.4g} as={ad:.4g} pd={pd:.4g} ps={pd:.4g} mult={self.fingers} m={self.fingers}")


@dataclass(frozen=True)
class MimCap:
    """cap_mim_m3_1 of `count` identical w x l plates in parallel; first pin is the met4 top plate."""
    w: float
    l: float
    count: int = 1

    def __post_init__(self):
        pdk.check_size("cap_mim_m3_1.w", self.w, pdk.MIM_MIN_SIDE, pdk.MIM_MAX_SIDE)
        pdk.check_size("cap_mim_m3_1.l", self.l, pdk.MIM_MIN_SIDE, pdk.MIM_MAX_SIDE)
        if not isinstance(self.count, int) or self.count < 1:
            raise ValueError(f"cap_mim_m3_1.count={self.count} must be an integer >= 1")

    @property
    def farads(self) -> float:
        return self.count * pdk.MIM_CAP_PER_AREA * (self.w + pdk.MIM_DW) * (self.l + pdk.MIM_DW)

    def line(self, name: str, top: str, bottom: str) -> str:
        return f"X{name} {top} {bottom} {pdk.MIM_CAP} w={self.w:g} l={self.l:g} mult={self.count} m={self.count}"


@dataclass(frozen=True)
class WellTies:
    """Where a block's substrate and deep n-wells are tied: pins of the cell, written once on its dataclass
    (WELL_TIES) and held by the sign-off's well check (afar.signoff.wells). substrate None: the substrate must sit
    on some pin of the cell (a lone device's body pin); deep_nwell None: the cell has no deep n-well."""
    substrate: str | None = None
    deep_nwell: str | None = None
