"""Shunt limiter at the rectifier output: pnp-referenced threshold, res_xhigh_po ladder with 3 trim bits.

Circuit (pins VOUT VSS TRIM0 TRIM1 TRIM2):
  ladder   VOUT -[trim groups: bit2 = 8, bit1 = 4, bit0 = 2 units]- G0 -[n_top units]- A -[n_bot units]- F
           every unit is one res_xhigh_po_0p69 segment of length seg_l; each trim group is shorted by a
           pfet_01v8 switch whose gate is the TRIMi pin (TRIMi low = switch on = group shorted).
  foot     MD (nfet_01v8_lvt, wide, diode-connected: drain and gate F, source E) carries the ladder current
           into Q1 (pnp_05v5, emitter E, base and collector VSS): F = VEB(Q1) + VGS(MD), both CTAT.
  sense    M1 (nfet_01v8_lvt, narrow): gate A, source E, drain D. M1 and MD share source and body, both in weak
           inversion, so the sense condition is V(A) - V(F) = VGS(M1, I_sense) - VGS(MD, I_ladder)
           = n*VT*ln(M), M = (I_sense/I_ladder) * (W/L)_MD / (W/L)_M1: a PTAT delta-VGS (process Vth shifts of
           the two devices cancel). VOUT_th = F + n*VT*ln(M) / k, k = R(A..F) / R(VOUT..F): the PTAT term scaled
           by 1/k (about 3) offsets the CTAT foot F, leaving about -1.7 mV/K instead of -3.2 mV/K with the
           pnp-only reference VEB + VGS/k.
           The ladder sees only VOUT - F (low quiescent current at 1.1 V).
  drive    RPU (rpu_units ladder units) from VOUT to D; the shunt MS (pfet_01v8) source VOUT, gate D, drain VSS, turns on
           when the sense current times RPU reaches its |VGS|.
Trim code c = 4*TRIM2 + 2*TRIM1 + TRIM0 (1 = pin high = group in the ladder): a higher code puts more ladder
above A, lowers k and raises the clamp voltage, monotonically (lsb_units units per LSB).
Every device sees at most VOUT (<= 1.9 V clamped) on any pair of terminals.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from afar import pdk, spec
from afar.cells.devices import Mos
from afar.cells.limiter_devices import Pnp, XhighRes

TRIM_BITS = 3
CODES = tuple(range(2 ** TRIM_BITS))


def trim_levels(code: int) -> tuple[int, ...]:
    """Bit values (TRIM0, TRIM1, TRIM2) of a code."""
    if code not in CODES:
        raise ValueError(f"trim code {code} outside 0..{CODES[-1]}")
    return tuple((code >> b) & 1 for b in range(TRIM_BITS))


@dataclass(frozen=True)
class Limiter:
    seg: XhighRes = field(default_factory=lambda: XhighRes(l=80.0))
    lsb_units: int = 2             # ladder units in the trim LSB group (bit b group = lsb_units * 2**b units)
    n_top: int = 22                # fixed units between the trim groups and the tap A
    n_bot: int = 16                # units from A to the pnp emitter E
    rpu_units: int = 4             # ladder-size units in series from VOUT to D (pull-up of the shunt gate)
    sense: Mos = field(default_factory=lambda: Mos(pdk.NFET_LVT, w=4.0, l=2.0))
    shunt: Mos = field(default_factory=lambda: Mos(pdk.PFET, w=5.0, l=0.35, fingers=48))
    switch: Mos = field(default_factory=lambda: Mos(pdk.PFET, w=1.0, l=0.15))
    pnp: Pnp = field(default_factory=Pnp)
    foot: Mos | None = field(default_factory=lambda: Mos(pdk.NFET_LVT, w=5.0, l=0.5, fingers=48))

    PINS = ("VOUT", "VSS", "TRIM0", "TRIM1", "TRIM2")

    def __post_init__(self):
        for name in ("lsb_units", "n_top", "n_bot", "rpu_units"):
            v = getattr(self, name)
            if not isinstance(v, int) or v < 1:
                raise ValueError(f"limiter.{name}={v} must be an integer >= 1")
        if self.sense.limits is not pdk.NFET_LVT:
            raise ValueError(f"limiter.sense must be {pdk.NFET_LVT.name}, got {self.sense.limits.name}")
        for name in ("shunt", "switch"):
            if getattr(self, name).limits not in (pdk.PFET, pdk.PFET_LVT):
                raise ValueError(f"limiter.{name} must be a pfet_01v8 device")
        leak = spec.row("i_1v1")      # low-power invisibility: the ladder alone (0.55 V across it) within budget
        if self.ladder_units(0) * self.seg.ohms_nominal < (leak.voltage_v - 0.55) / (leak.max * 1e-9):
            raise ValueError(f"limiter: ladder {self.ladder_units(0)} x {self.seg.ohms_nominal:.0f} ohm draws more "
                             f"than {leak.max:g} nA at {leak.voltage_v:g} V (low-power invisibility)")

    @property
    def name(self) -> str:
        return "shunt_limiter"

    @property
    def bottom(self) -> str:
        """The ladder's lowest node: F (drain/gate of the foot diode MD) or, without a foot device, E."""
        return "F" if self.foot is not None else "E"

    def ladder_units(self, code: int) -> int:
        return self.lsb_units * sum(lv << b for b, lv in enumerate(trim_levels(code))) + self.n_top + self.n_bot

    def ratio(self, code: int) -> float:
        """Nominal divider ratio k = R(A..VSS) / R(VOUT..VSS) (equal units; switch resistance neglected)."""
        return self.n_bot / self.ladder_units(code)

    def ladder_nodes(self) -> list[tuple[str, str, str]]:
        """(instance, node P, node M) of every ladder unit from VOUT down to VSS."""
        out, node, k = [], "VOUT", 0
        groups = [(b, self.lsb_units << b) for b in reversed(range(TRIM_BITS))]
        for b, n in groups:
            for j in range(n):
                nxt = f"G{b}" if j == n - 1 else f"G{b}_{j}"
                out.append((f"RT{b}_{j}", node, nxt))
                node = nxt
        for j in range(self.n_top):
            nxt = "A" if j == self.n_top - 1 else f"T{j}"
            out.append((f"RU{j}", node, nxt))
            node = nxt
        for j in range(self.n_bot):
            nxt = self.bottom if j == self.n_bot - 1 else f"B{j}"
            out.append((f"RB{j}", node, nxt))
            node = nxt
        return out

    def ladder_runs(self) -> list[tuple[str, str, str, int]]:
        """(instance, node P, node M, units) of each series run between named nodes (trim groups, A, VSS)."""
        keep = {"VOUT", "A", self.bottom} | {f"G{b}" for b in range(TRIM_BITS)}
        out, start, n = [], "VOUT", 0
        for _inst, _p, m in self.ladder_nodes():
            n += 1
            if m in keep:
                out.append((f"R{start}_{m}", start, m, n))
                start, n = m, 0
        return out

    def group_ends(self) -> dict[int, tuple[str, str]]:
        """Trim bit -> (upper node, lower node) of its group."""
        ends, top = {}, "VOUT"
        for b in reversed(range(TRIM_BITS)):
            ends[b] = (top, f"G{b}")
            top = f"G{b}"
        return ends

    def spice(self, merged: bool = False) -> str:
        """The netlist: one line per drawn ladder unit (LVS view), or with `merged` each series run of
        units between switch/tap nodes as one device of the summed length (simulation view: the kit model's
        voltage coefficient depends on V/l, so a run of equal units is the same resistor; only the two heads
        per unit, about 190 ohm of 252 kohm, are dropped; mismatch scales with 1/sqrt(w*l) either way)."""
        lines = [f".subckt {self.name} {' '.join(self.PINS)}"]
        if merged:
            for inst, p, m, n in self.ladder_runs():
                lines.append(f"X{inst} {p} {m} VSS {pdk.RES_XHIGH_PO} l={n * self.seg.l:g} mult=1 m=1")
        else:
            for inst, p, m in self.ladder_nodes():
                lines.append(self.seg.line(inst, p, m, "VSS"))
        for b, (hi, lo) in self.group_ends().items():
            lines.append(self.switch.line(f"MSW{b}", lo, f"TRIM{b}", hi, "VOUT"))
        lines.append(self.sense.line("M1", "D", "A", "E", "VSS"))
        if self.foot is not None:
            lines.append(self.foot.line("MD", "F", "F", "E", "VSS"))
        lines.append(self.pnp.line("Q1", "VSS", "VSS", "E"))
        if merged:
            lines.append(f"XRPU VOUT D VSS {pdk.RES_XHIGH_PO} l={self.rpu_units * self.seg.l:g} mult=1 m=1")
        else:
            for j in range(self.rpu_units):
                p, m = ("VOUT" if j == 0 else f"P{j}"), ("D" if j == self.rpu_units - 1 else f"P{j + 1}")
                lines.append(self.seg.line(f"RPU{j}", p, m, "VSS"))
        lines.append(self.shunt.line("MS", "VSS", "D", "VOUT", "VOUT"))
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    # ---- layout views (afar.layout.limiter)
    def gds(self):
        from afar.layout.limiter import draw_limiter
        return draw_limiter(self)

    def lef(self) -> str:
        from afar.layout.lef import cell_lef
        return cell_lef(self)
