"""netgen LVS with the kit setup, plus the block's port order.

The verdict is parsed from netgen's report (its exit code is not trusted). A report that is cut short, names
other cells or lacks its netlist verdict, pin table or final result is a SignoffError, never a verdict.

netgen matches pins by name, so a port order changed on the schematic's .subckt line passes it; every view that
instantiates the block by position would then be wired wrong. The port check therefore holds the schematic's
port list as the block's one port order: the layout's extracted ports (by name), and each view that declares the
block's ports (LEF, xschem symbol, Verilog-A, the benches' connections; afar.views.ports) must follow it.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from afar import pdk
from afar.signoff._run import SignoffError, need, run


# How a view follows the block's port order: "order" the same names in the same order; "subsequence" some of the
# names in the same order (a model of some ports, matched case-insensitively); "names" the same set of names.
FOLLOW_KINDS = ("order", "subsequence", "names")


@dataclass(frozen=True)
class PortView:
    view: str                     # e.g. "LEF views/cc_rect_n2.lef"
    ports: tuple[str, ...]
    kind: str = "order"

    def __post_init__(self):
        if self.kind not in FOLLOW_KINDS:
            raise ValueError(f"port view {self.view}: kind '{self.kind}' is not one of {FOLLOW_KINDS}")

    def problem(self, block: tuple[str, ...]) -> str | None:
        """What is wrong with this view against the block's port order, or None."""
        if self.kind == "names":
            missing, extra = sorted(set(block) - set(self.ports)), sorted(set(self.ports) - set(block))
            if missing or extra:
                return f"{self.view}: ports {list(self.ports)} against the schematic's {list(block)} " \
                       f"(missing {missing}, extra {extra})"
            return None
        if self.kind == "order":
            return None if tuple(self.ports) == tuple(block) else \
                f"{self.view}: port order {list(self.ports)} is not the schematic's {list(block)}"
        upper = [p.upper() for p in block]
        pos = [upper.index(p.upper()) if p.upper() in upper else -1 for p in self.ports]
        if -1 in pos or pos != sorted(pos) or len(set(pos)) != len(pos) or not pos:
            return f"{self.view}: ports {list(self.ports)} are not in the schematic's order {list(block)}"
        return None


@dataclass
class PortCheck:
    schematic: tuple[str, ...]            # the block's one port order
    layout: tuple[str, ...]               # the extracted .subckt line (Magic's order)
    views: tuple[PortView, ...] = ()

    @property
    def problems(self) -> list[str]:
        out = []
        if len(set(self.schematic)) != len(self.schematic):
            out.append(f"schematic .subckt repeats a port: {list(self.schematic)}")
        layout = PortView("layout (extracted .subckt, by name)", self.layout, "names").problem(self.schematic)
        out += [layout] if layout else []
        out += [p for v in self.views if (p := v.problem(self.schematic))]
        return out


@dataclass
class LvsResult:
    cell: str
    match: bool                   # netgen: the top cell's netlists match uniquely, pins matched, final result a match
    property_errors: bool
    report: Path
    details: list[str] = field(default_factory=list)
    ports: PortCheck | None = None  # None: the port check did not run, and the result is not clean

    @property
    def port_problems(self) -> list[str]:
        return ["port check did not run"] if self.ports is None else self.ports.problems

    @property
    def clean(self) -> bool:
        return self.match and not self.property_errors and not self.port_problems

    def __str__(self) -> str:
        if not self.match:
            verdict = "MISMATCH"
        elif self.property_errors:
            verdict = "property errors"
        else:
            verdict = "clean" if self.clean else "ports do not follow the schematic"
        text = f"netgen LVS {self.cell}: {verdict}"
        if self.port_problems:
            text += " (" + "; ".join(self.port_problems) + ")"
        return text


def subckt_ports(spice: str, cell: str, where: str = "netlist") -> tuple[str, ...]:
    """The port list of `.subckt cell` in a SPICE text (continuation lines joined). SignoffError when absent."""
    from afar.signoff.extract import _logical_lines
    for line in _logical_lines(spice):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            return tuple(t for t in tok[2:] if "=" not in t)
    raise SignoffError(f"{where} has no '.subckt {cell}'")


_HEADER = re.compile(r"^Circuit 1:\s*(\S+)\s*\|\s*Circuit 2:\s*(\S+)\s*$", re.M)
# "match uniquely", "... with property errors", "... with port errors", "... with port and property errors", ...
_VERDICT = re.compile(r"^Netlists (match uniquely(?: with [a-z ]+ errors)?|do not match|match with .*?)\.?\s*$", re.M)
_RULE = re.compile(r"^-{20,}")


@dataclass
class NetgenVerdict:
    netlists: str                 # "match uniquely", "match uniquely with property errors", "do not match", ...
    pins: list[tuple[str, str]]   # the top cell's pin table: (circuit 1, circuit 2) per row, marks removed
    pin_mismatch: list[str]       # rows netgen marked (**Mismatch**, no matching pin, no pin)
    final: str                    # the text after "Final result:"
    property_lines: list[str]

    @property
    def match(self) -> bool:
        return (self.netlists.startswith("match uniquely") and "port errors" not in self.netlists
                and not self.pin_mismatch and self.final.startswith("Circuits match uniquely"))

    @property
    def property_errors(self) -> bool:
        return "property errors" in self.netlists or bool(self.property_lines)


def parse_report(text: str, layout_cell: str, schematic_cell: str, where: str = "netgen report") -> NetgenVerdict:
    """The top cell's verdict from a netgen LVS report. The top cell is compared last: its section follows the last
    'Subcircuit summary:'. Each part the verdict needs must be there, or SignoffError names what is missing."""
    if "Subcircuit summary:" not in text:
        raise SignoffError(f"{where}: no 'Subcircuit summary:' (report cut short or netgen did not compare)")
    top = text.rsplit("Subcircuit summary:", 1)[1]
    head = _HEADER.search(top)
    if not head:
        raise SignoffError(f"{where}: the top cell's summary has no 'Circuit 1: ... | Circuit 2: ...' header")
    if (head.group(1), head.group(2)) != (layout_cell, schematic_cell):
        raise SignoffError(f"{where}: compares '{head.group(1)}' with '{head.group(2)}', "
                           f"not '{layout_cell}' with '{schematic_cell}'")
    verdict = _VERDICT.search(top)
    if not verdict:
        raise SignoffError(f"{where}: the top cell's section has no 'Netlists ...' verdict (report cut short?)")
    after = top[verdict.end():]
    if "Subcircuit pins:" not in after:
        raise SignoffError(f"{where}: the top cell's section lacks its pin table ('Subcircuit pins:')")
    pin_part = after.split("Subcircuit pins:", 1)[1]
    rows, rules = [], 0           # the table: header, a rule, rows; it ends at a rule or a line that is not a row
    stated = False                # no rows, but netgen's own statement right under the header (seen when the
    for line in pin_part.splitlines():        # netlists do not match: the rows are not printed)
        if _RULE.match(line):
            rules += 1
            if rules == 2:
                break
        elif rules == 1:
            if "|" not in line:
                stated = not rows and line.strip() == "Cell pin lists are equivalent."
                break
            left, right = (s.strip() for s in line.split("|", 1))
            rows.append((left, right))
    if not rows and not stated:
        raise SignoffError(f"{where}: the top cell's pin table is cut short or empty")
    final = re.search(r"^Final result:\s*(.*)$", pin_part, re.M)
    if not final:
        raise SignoffError(f"{where}: no 'Final result:' after the top cell's pin table (report cut short)")
    marks = ("**Mismatch**", "(no matching pin)", "(no pin")
    mismatch = [f"{l} | {r}" for l, r in rows if any(m in l or m in r for m in marks)]
    pins = [(l.replace("**Mismatch**", "").strip(), r.replace("**Mismatch**", "").strip()) for l, r in rows]
    props = [l.strip() for l in top[verdict.end():].split("Subcircuit pins:", 1)[0].splitlines()
             if re.search(r"circuit1:.*circuit2:", l)]
    return NetgenVerdict(verdict.group(1), pins, mismatch, final.group(1).strip(), props)


def lvs(layout_spice: Path, layout_cell: str, schematic_spice: Path, schematic_cell: str, workdir: Path,
        views: tuple[PortView, ...] = ()) -> LvsResult:
    """netgen LVS of two netlist files, and the port check of the schematic's port order against the layout's
    ports and `views` (the block's views that declare its ports)."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    layout_spice, schematic_spice = Path(layout_spice).resolve(), Path(schematic_spice).resolve()
    for path, what in ((layout_spice, "layout netlist"), (schematic_spice, "schematic netlist")):
        if not path.is_file() or path.stat().st_size == 0:
            raise SignoffError(f"netgen LVS of '{layout_cell}': the {what} {path} is missing or empty")
    ports = PortCheck(subckt_ports(schematic_spice.read_text(), schematic_cell, f"schematic {schematic_spice}"),
                      subckt_ports(layout_spice.read_text(), layout_cell, f"layout {layout_spice}"), tuple(views))
    report = workdir / f"{layout_cell}.lvs.out"
    report.unlink(missing_ok=True)
    cmd = ["netgen", "-batch", "lvs", f"{layout_spice} {layout_cell}", f"{schematic_spice} {schematic_cell}",
           str(pdk.netgen_setup()), str(report)]
    proc = run(cmd, workdir)
    need(report, layout_cell, "netgen LVS", proc)
    text = report.read_text()
    v = parse_report(text, layout_cell, schematic_cell, f"netgen report {report}")
    details = v.property_lines + v.pin_mismatch
    if v.netlists != "match uniquely":
        details.insert(0, f"Netlists {v.netlists}; Final result: {v.final}")
    return LvsResult(layout_cell, v.match, v.property_errors, report, details[:20], ports)
