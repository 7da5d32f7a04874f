"""Shunt limiter, second topology: a VEB-multiplied reference with a PTAT delta-VGS set by a pfet pair.

Why a second cell: the first limiter (afar.cells.limiter) has a threshold F + dVGS/k whose 0 K extrapolation is
VEB + VGS(MD), about 2.3 V, so at a 1.8 V clamp it falls about 2.2 mV/K and the cold system row fails
(reports/limiter.md). Here the reference is alpha * VEB + PTAT with alpha = 1 + R1a/RG, about 1.36: it
extrapolates to about 1.7-1.8 V, so it is flat near the 1.8 V target; the PTAT term is the delta-VGS of a pfet
pair (64 : 1 fingers) in weak inversion, so the comparator sees about n VT ln 64 (about 0.15 V), not a
delta-VEB of 55 mV (the bandgap-comparator study, docs/limiter-tempco-study.md, lost to offset x 50).

Circuit (pins VOUT VSS TRIM0 TRIM1 TRIM2, as the first limiter):
  ladder   VOUT -[trim groups: bit2 = 4, bit1 = 2, bit0 = 1 LSB of 2 units]- G0 -[n_top]- N -[n_mid]- A -[n_x]- A2 -[n_bot]- E
           RG (rg_units) from N to VSS: it draws about N/RG through the upper ladder, which multiplies VEB.
  pnp      Q1 pnp_05v5: emitter E, base and collector VSS (E = VEB at the ladder current).
  pair     M1 pfet_01v8_lvt, pair_ratio fingers, gate A, drain DM; M2 pfet_01v8_lvt, 1 finger, gate A2, drain O;
           common source S = both bodies (own n-well). Balance: V(A) - V(A2) = n VT ln(pair_ratio), PTAT.
  mirror   MN1 (diode, DM) / MN2 (O), nfet_01v8_lvt, long: below the threshold M1 wins, O is pulled low.
  tail     MT pfet_01v8 from VOUT to S, gate E: nearly off at VOUT = 1.1 V.
  shunt    MS nfet_01v8_lvt, drain VOUT, gate O, source VSS: on when O rises (above the threshold).
Threshold, by hand: VOUT = alpha * N + (R1a / R_x) * X,  N = E + X * (n_mid + n_x + n_bot) / n_x,  X = n VT ln(ratio).
Fail-safe: with VOUT too low for the mirror or the tail, M2/MN2 leave O low and the shunt off.
Trim code c = 4*TRIM2 + 2*TRIM1 + TRIM0 (1 = pin high = group in the ladder): higher code, longer R1a, higher clamp.
Every device sees at most VOUT on any pair of terminals.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from afar import pdk, spec
from afar.cells.devices import Mos, WellTies
from afar.cells.limiter import CODES, TRIM_BITS, trim_levels
from afar.cells.limiter_devices import Pnp, XhighRes

RESISTOR_PATH_MAX_A = 60e-9   # our sizing floor for the R1a + RG path, below the spec's i_1v1 budget

__all__ = ["PairClampLimiter", "CODES", "trim_levels"]


@dataclass(frozen=True)
class PairClampLimiter:
    seg: XhighRes = field(default_factory=lambda: XhighRes(l=40.0))
    lsb_units: int = 2             # units in the trim LSB group (bit b group = lsb_units * 2**b units)
    n_top: int = 68                # fixed units G0 .. N
    n_mid: int = 6                 # N .. A
    n_x: int = 24                  # A .. A2 (carries the PTAT current X / R_x)
    n_bot: int = 16                # A2 .. E
    rg_units: int = 210            # N .. VSS
    pair: Mos = field(default_factory=lambda: Mos(pdk.PFET_LVT, w=16.0, l=1.0))
    pair_ratio: int = 64
    mirror: Mos = field(default_factory=lambda: Mos(pdk.NFET_LVT, w=8.0, l=16.0))
    tail: Mos = field(default_factory=lambda: Mos(pdk.PFET, w=0.42, l=20.0))
    shunt: Mos = field(default_factory=lambda: Mos(pdk.NFET_LVT, w=5.0, l=0.5, fingers=64))
    switch: Mos = field(default_factory=lambda: Mos(pdk.PFET, w=1.0, l=0.15))
    pnp: Pnp = field(default_factory=Pnp)

    PINS = ("VOUT", "VSS", "TRIM0", "TRIM1", "TRIM2")
    # no deep n-well; the substrate (resistor field tap, nfet rings, the pnp's collector ring) on VSS
    WELL_TIES = WellTies(substrate="VSS")

    # the clamp loop's slowest node is the OTA output O: about 46 MOhm (gds of M2 + MN2, 21.7 nS) on the shunt's
    # 0.56 pF (tt 27 C operating point at 1.82 V, code 4): 26 us open loop; the loop gain around VOUT (about
    # 0.13 V/V to the pair x 46 V/V x gm(MS) 0.38 mS x ~6 kOhm) is about 14, so it closes to about 2 us; rounded up
    LOOP_TAU_S = 3e-6

    def __post_init__(self):
        for name in ("lsb_units", "n_top", "n_mid", "n_x", "n_bot", "rg_units", "pair_ratio"):
            v = getattr(self, name)
            if not isinstance(v, int) or v < 1:
                raise ValueError(f"limiter_pair.{name}={v} must be an integer >= 1")
        if self.pair_ratio < 8:
            raise ValueError(f"limiter_pair.pair_ratio={self.pair_ratio} must be >= 8 (the PTAT signal is n VT ln ratio)")
        if self.pair.limits is not pdk.PFET_LVT or self.pair.fingers != 1:
            raise ValueError(f"limiter_pair.pair must be one finger of {pdk.PFET_LVT.name} (pair_ratio sets M1)")
        for name, lim in (("mirror", pdk.NFET_LVT), ("shunt", pdk.NFET_LVT), ("tail", pdk.PFET), ("switch", pdk.PFET)):
            if getattr(self, name).limits is not lim:
                raise ValueError(f"limiter_pair.{name} must be {lim.name}")
        # low-power invisibility floor: the VOUT..VSS path through R1a and RG alone must stay under 60 nA at the
        # spec's 1.1 V, leaving the rest of the i_1v1 budget to the devices (the benches measure the real figure)
        leak = spec.row("i_1v1")
        r = (self.n_top + self.rg_units) * self.seg.ohms_nominal
        if leak.voltage_v / r > RESISTOR_PATH_MAX_A:
            raise ValueError(f"limiter_pair: n_top + rg_units = {self.n_top + self.rg_units} units draw "
                             f"{leak.voltage_v / r * 1e9:.0f} nA at {leak.voltage_v:g} V, above "
                             f"{RESISTOR_PATH_MAX_A * 1e9:.0f} nA (budget {leak.max:g} nA)")

    @property
    def name(self) -> str:
        return "shunt_limiter_pair"

    def trim_units(self, code: int) -> int:
        return self.lsb_units * sum(lv << b for b, lv in enumerate(trim_levels(code)))

    def ladder_units(self, code: int) -> int:
        return self.trim_units(code) + self.n_top + self.n_mid + self.n_x + self.n_bot

    def alpha(self, code: int) -> float:
        """Nominal VEB multiplier 1 + R1a/RG."""
        return 1 + (self.trim_units(code) + self.n_top) / self.rg_units

    def runs(self) -> list[tuple[str, str, str, int]]:
        """(instance, P, M, units) of every series run between named nodes, top to bottom, then RG."""
        out, node = [], "VOUT"
        for b in reversed(range(TRIM_BITS)):
            out.append((f"RT{b}", node, f"G{b}", self.lsb_units << b))
            node = f"G{b}"
        out += [("RTOP", "G0", "N", self.n_top), ("RMID", "N", "A", self.n_mid), ("RX", "A", "A2", self.n_x),
                ("RBOT", "A2", "E", self.n_bot), ("RG", "N", "VSS", self.rg_units)]
        return out

    def unit_nodes(self) -> list[tuple[str, str, str]]:
        """(instance, P, M) of every drawn unit (the LVS view): each run split into its units."""
        out = []
        for inst, p, m, n in self.runs():
            node = p
            for j in range(n):
                nxt = m if j == n - 1 else f"{inst}_{j}"
                out.append((f"{inst}_u{j}", node, nxt))
                node = nxt
        return out

    def group_ends(self) -> dict[int, tuple[str, str]]:
        ends, top = {}, "VOUT"
        for b in reversed(range(TRIM_BITS)):
            ends[b] = (top, f"G{b}")
            top = f"G{b}"
        return ends

    def spice(self, merged: bool = False) -> str:
        """LVS view (one line per drawn unit) or, with `merged`, one resistor per run (simulation view)."""
        lines = [f".subckt {self.name} {' '.join(self.PINS)}"]
        if merged:
            for inst, p, m, n in self.runs():
                lines.append(f"X{inst} {p} {m} VSS {pdk.RES_XHIGH_PO} l={n * self.seg.l:g} mult=1 m=1")
        else:
            lines += [self.seg.line(inst, p, m, "VSS") for inst, p, m in self.unit_nodes()]
        for b, (hi, lo) in self.group_ends().items():
            lines.append(self.switch.line(f"MSW{b}", lo, f"TRIM{b}", hi, "VOUT"))
        lines.append(self.pnp.line("Q1", "VSS", "VSS", "E"))
        big = Mos(self.pair.limits, self.pair.w, self.pair.l, self.pair_ratio)
        lines.append(big.line("M1", "DM", "A", "S", "S"))
        lines.append(self.pair.line("M2", "O", "A2", "S", "S"))
        lines.append(self.mirror.line("MN1", "DM", "DM", "VSS", "VSS"))
        lines.append(self.mirror.line("MN2", "O", "DM", "VSS", "VSS"))
        lines.append(self.tail.line("MT", "S", "E", "VOUT", "VOUT"))
        lines.append(self.shunt.line("MS", "VOUT", "O", "VSS", "VSS"))
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    # ---- layout views (afar.layout.limiter_pair)
    def gds(self):
        from afar.layout.limiter_pair import draw_limiter_pair
        return draw_limiter_pair(self)

    def lef(self) -> str:
        from afar.layout.lef import cell_lef
        return cell_lef(self)
