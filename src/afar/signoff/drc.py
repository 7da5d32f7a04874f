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
BBOX_TOLERANCE_UM = 0.011     # Magic snaps what it reads to its 0.005 um internal grid (one step each side, and some)


Box = tuple[float, float, float, float]


def _box(shapes) -> Box:
    x0, y0 = (min(float(p.points[:, k].min()) for p in shapes) for k in (0, 1))
    x1, y1 = (max(float(p.points[:, k].max()) for p in shapes) for k in (0, 1))
    return x0, y0, x1, y1


def gds_bbox(gds: Path, cell: str) -> tuple[Box, Box]:
    """Two bounding boxes of `cell` as the GDS file holds it (read by gdstk, not by the tool under test): over all
    its shapes, and over the layers Magic always paints (not pdk.MAGIC_UNPAINTED: an implant or marker may be folded
    into the device beneath it). The box of the cell Magic loads lies between the two.
    SignoffError when the file is missing, does not hold the cell, or the cell is empty."""
    import gdstk
    if not Path(gds).is_file():
        raise SignoffError(f"GDS {gds} is missing")
    try:
        lib = gdstk.read_gds(str(gds))
    except Exception as exc:      # gdstk raises plain RuntimeError/ValueError on a torn file
        raise SignoffError(f"GDS {gds} does not read: {exc}") from None
    cells = {c.name: c for c in lib.cells}
    if cell not in cells:
        raise SignoffError(f"GDS {gds} holds no cell '{cell}' (cells: {', '.join(sorted(cells)) or 'none'})")
    unpainted = {pdk.LAYERS[name] for name in pdk.MAGIC_UNPAINTED}
    shapes = cells[cell].get_polygons()
    painted = [p for p in shapes if (p.layer, p.datatype) not in unpainted]
    if not painted:
        raise SignoffError(f"GDS {gds}: cell '{cell}' is empty (no shapes Magic paints)")
    return _box(shapes), _box(painted)


def parse_magic_drc(text: str, cell: str, bbox: tuple[Box, Box], where: str) -> DrcResult:
    """Magic DRC's result file (tcl/magic_drc.tcl). A count means clean only when Magic loaded the cell the GDS
    holds: its box must hold the GDS's painted box and lie within its whole box (gds_bbox; an empty or other cell
    reads 0 errors). Every line must parse."""
    count, box, by_rule = None, None, Counter()
    for k, line in enumerate(text.splitlines(), 1):
        tok = line.split()
        try:
            if line.startswith("error "):
                raise SignoffError(f"Magic DRC of '{cell}': {line[6:]} ({where})")
            if tok[:1] == ["bbox"] and len(tok) == 5:
                box = tuple(float(v) for v in tok[1:])
            elif tok[:1] == ["count"] and len(tok) == 2:
                count = int(tok[1])
            elif line.startswith("why\t"):
                _, msg, nbox, *_boxes = line.split("\t")
                m = _RULE.search(msg)
                by_rule[m.group(1) if m else msg] += int(nbox)
            else:
                raise ValueError("unknown line")
        except (ValueError, IndexError):
            raise SignoffError(f"Magic DRC output {where} line {k} does not parse: {line!r}") from None
    if box is None:
        raise SignoffError(f"Magic DRC output {where} for cell '{cell}' has no bbox line (Magic did not load it)")
    if count is None:
        raise SignoffError(f"Magic DRC output {where} for cell '{cell}' has no count line")
    (ox0, oy0, ox1, oy1), (ix0, iy0, ix1, iy1) = bbox
    t = BBOX_TOLERANCE_UM
    inside = box[0] >= ox0 - t and box[1] >= oy0 - t and box[2] <= ox1 + t and box[3] <= oy1 + t
    holds = box[0] <= ix0 + t and box[1] <= iy0 + t and box[2] >= ix1 - t and box[3] >= iy1 - t
    if not (inside and holds):
        raise SignoffError(f"Magic DRC of '{cell}' checked a box {box} um; the GDS cell's painted shapes span "
                           f"{bbox[1]} and all its shapes {bbox[0]} (an empty or other cell was loaded)")
    if (count > 0) != bool(by_rule):
        raise SignoffError(f"Magic DRC output {where}: count {count} disagrees with its rules {dict(by_rule)}")
    return DrcResult(cell, "magic", count, dict(by_rule))


def magic_drc(gds: Path, cell: str, workdir: Path) -> DrcResult:
    gds, workdir = Path(gds).resolve(), Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    bbox = gds_bbox(gds, cell)
    out = workdir / f"{cell}.magic_drc.txt"
    out.unlink(missing_ok=True)
    proc = magic("magic_drc.tcl", workdir, {"GDS": str(gds), "CELL": cell, "OUT": str(out)})
    need(out, cell, "Magic DRC", proc)
    return parse_magic_drc(out.read_text(), cell, bbox, str(out))


_OUTPUT_AT = re.compile(r'^"output" in: (\S+?):(\d+)\s*$')
_OUTPUT_NAME = re.compile(r"""output\(\s*["']([^"']+)["']""")


def klayout_sections(log: str, deck: Path) -> dict[str, set[str]]:
    """The rule categories each section of the deck output in this run, read from KLayout's log: the section's
    marker line (pdk.KLAYOUT_SWITCHES), then each '"output" in: <deck>:<line>' naming the deck line that wrote one."""
    lines = Path(deck).read_text().splitlines()
    markers = {m: s for s, m in pdk.KLAYOUT_SWITCHES.items()}
    out: dict[str, set[str]] = {}
    section = None
    for line in log.splitlines():
        if line.strip() in markers:
            section = markers[line.strip()]
            out.setdefault(section, set())
            continue
        m = _OUTPUT_AT.match(line)
        if m and section is not None and m.group(1) == Path(deck).name:
            name = _OUTPUT_NAME.search(lines[int(m.group(2)) - 1])
            if name:
                out[section].add(name.group(1))
    return out


def parse_klayout_report(report: Path, cell: str, switches: tuple[str, ...], sections: dict[str, set[str]]) -> DrcResult:
    """KLayout's lyrdb. Clean only when every switch's section ran and output at least one rule, and the report
    holds every category those sections output (a report cut short or written by another run lacks some)."""
    for sw in switches:
        if not sections.get(sw):
            raise SignoffError(f"KLayout DRC of '{cell}': switch '{sw}' ran no rule (its section "
                               f"'{pdk.KLAYOUT_SWITCHES[sw]}' is not in the log)")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as exc:
        raise SignoffError(f"KLayout DRC report {report} does not parse ({exc}): cut short?") from None
    top = root.findtext("top-cell")
    if top is not None and top.strip() != cell:
        raise SignoffError(f"KLayout DRC report {report} is of cell '{top.strip()}', not '{cell}'")
    categories = {c.findtext("name") for c in root.iter("category")}
    for sw in switches:
        lacking = sorted(sections[sw] - categories)
        if lacking:
            raise SignoffError(f"KLayout DRC report {report} lacks {len(lacking)} categories of switch '{sw}' "
                               f"(e.g. {', '.join(lacking[:5])})")
    by_rule = Counter()
    for item in root.iter("item"):
        by_rule[(item.findtext("category") or "?").strip("'\"")] += 1
    return DrcResult(cell, "klayout", sum(by_rule.values()), dict(by_rule))


def klayout_drc(gds: Path, cell: str, workdir: Path, threads: int = 2, switches: tuple[str, ...] | None = None) -> DrcResult:
    """sky130A_mr.drc with the spec's switches (or `switches`); each must be one the deck knows."""
    gds, workdir = Path(gds).resolve(), Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    switches = tuple(spec.signoff().klayout_switches if switches is None else switches)
    if not switches:
        raise SignoffError("KLayout DRC: no switch given (the deck checks almost nothing with its switches off)")
    unknown = [s for s in switches if s not in pdk.KLAYOUT_SWITCHES]
    if unknown:
        raise SignoffError(f"KLayout DRC: switch(es) {unknown} unknown to the deck (known: {list(pdk.KLAYOUT_SWITCHES)})")
    gds_bbox(gds, cell)
    report = workdir / f"{cell}.lyrdb"
    report.unlink(missing_ok=True)
    deck = pdk.klayout_drc_deck()
    cmd = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
           "-rd", f"top_cell={cell}", "-rd", f"thr={threads}"]
    for switch in switches:
        cmd += ["-rd", f"{switch}=1"]
    proc = run(cmd, workdir)
    log = proc.stdout + proc.stderr
    (workdir / f"{cell}.klayout_drc.txt").write_text(log)
    if proc.returncode != 0:
        tail = "\n".join(log.strip().splitlines()[-15:])
        raise SignoffError(f"KLayout DRC of '{cell}' exited {proc.returncode}\n{tail}")
    need(report, cell, "KLayout DRC", proc)
    return parse_klayout_report(report, cell, switches, klayout_sections(log, deck))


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
