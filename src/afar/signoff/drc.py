"""DRC with Magic (drc(full)) and KLayout (sky130A_mr.drc with the spec's switches); clean = within the spec's count."""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from afar import pdk, spec
from afar.signoff._run import SignoffError, magic, need, run


@dataclass
class DrcResult:
    cell: str
    tool: str
    count: int                                      # error boxes (Magic) / items (KLayout)
    by_rule: dict[str, int] = field(default_factory=dict)

    @property
    def clean(self) -> bool:
        return self.count <= allowed(self.tool)

    def __str__(self) -> str:
        rules = ", ".join(f"{k}: {v}" for k, v in sorted(self.by_rule.items()))
        return f"{self.tool} DRC {self.cell}: {self.count} errors" + (f" ({rules})" if rules else "")


def allowed(tool: str) -> int:
    """The gate: how many errors (Magic) / items (KLayout) a clean block may have, from spec [signoff]."""
    s = spec.signoff()
    limits = {"magic": s.magic_drc_errors_max, "klayout": s.klayout_drc_items_max}
    if tool not in limits:
        raise ValueError(f"DRC tool '{tool}' has no count in spec [signoff] (known: {', '.join(limits)})")
    return limits[tool]


_RULE = re.compile(r"\(([^()]*)\)\s*$")


def magic_drc(gds: Path, cell: str, workdir: Path) -> DrcResult:
    gds, workdir = Path(gds).resolve(), Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    out = workdir / f"{cell}.magic_drc.txt"
    out.unlink(missing_ok=True)
    proc = magic("magic_drc.tcl", workdir, {"GDS": str(gds), "CELL": cell, "OUT": str(out)})
    need(out, cell, "Magic DRC", proc)
    count, by_rule = None, Counter()
    for line in out.read_text().splitlines():
        if line.startswith("count "):
            count = int(line.split()[1] or 0)
        elif line.startswith("why\t"):
            _, msg, nbox, *_boxes = line.split("\t")
            m = _RULE.search(msg)
            by_rule[m.group(1) if m else msg] += int(nbox)
    if count is None:
        raise SignoffError(f"Magic DRC output for cell '{cell}' has no count line")
    return DrcResult(cell, "magic", count, dict(by_rule))


def klayout_drc(gds: Path, cell: str, workdir: Path, threads: int = 2) -> DrcResult:
    gds, workdir = Path(gds).resolve(), Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / f"{cell}.lyrdb"
    report.unlink(missing_ok=True)
    cmd = ["klayout", "-b", "-r", str(pdk.klayout_drc_deck()), "-rd", f"input={gds}", "-rd", f"report={report}",
           "-rd", f"top_cell={cell}", "-rd", f"thr={threads}"]
    for switch in spec.signoff().klayout_switches:     # the deck checks almost nothing with its switches off
        cmd += ["-rd", f"{switch}=1"]
    proc = run(cmd, workdir)
    need(report, cell, "KLayout DRC", proc)
    by_rule = Counter()
    for item in ET.parse(report).getroot().iter("item"):
        by_rule[(item.findtext("category") or "?").strip("'\"")] += 1
    return DrcResult(cell, "klayout", sum(by_rule.values()), dict(by_rule))


def npc_missing(cell) -> int:
    """Poly contacts not enclosed by NPC (licon.15). Neither Magic nor KLayout flags a missing NPC on GDS
    input (Magic regenerates it on output only), so this is checked on the drawn cell itself."""
    import gdstk

    def get(name):
        lay, dt = pdk.LAYERS[name]
        return cell.get_polygons(layer=lay, datatype=dt)

    npc = gdstk.boolean(get("npc"), [], "or")
    poly_licons = gdstk.boolean(get("licon"), get("poly"), "and")
    bad = 0
    for lic in poly_licons:
        grown = gdstk.offset(lic, pdk.RULES["licon.15"] - 1e-3, join="miter")
        if gdstk.boolean(grown, npc, "not"):
            bad += 1
    return bad
