"""Well and substrate connectivity of a block, read from Magic's flat extraction (the sign-off's <cell>.ext).

Why (issue 17): a deep n-well's tie (ISO) is a port with no device terminal, so netgen sees it "disconnected" on
both sides and matches a layout whose ISO trunk is cut; a substrate with no tap comes out as Magic's default
substrate node and, where no device body sits on it, LVS matches too. Neither DRC deck sees either. The .ext file
names the node every well region sits on: each node record carries its area per resistance class of the kit's
tech file, among them the isolated p-well (pwell under a deep n-well), the deep n-well and the n-well; the
`substrate` record names the node of the global substrate.

The rules (each failure names the region, its position in um and the node it is on):
  substrate   the substrate record sits on the cell's declared substrate pin (WellTies.substrate), which is a port:
              at least one substrate tap ties it there. (Latch-up tap reach, LU.2 / LU.3, is Magic drc(full)'s.)
  deep n-well every region with deep n-well area sits on the declared deep n-well pin (WellTies.deep_nwell); a cell
              that declares none has no deep n-well, one that declares one has some on it.
  n-well,     a region on a named node (a port or a labelled net) sits on a net the schematic allows for that well:
  p-well      n-well on a pfet body or pnp base net or the deep n-well pin; p-well on an nfet body net or the
              substrate pin ("wrongly tied"). A region on an unnamed node must carry a device terminal other than
              a body (a source, a drain, a resistor end): a node that holds only bodies and its well floats.
The check reads a flat extraction (no `use` records) and the flat schematic .subckt; a record it cannot read, a
resistance class list that is not the kit's, a missing port, substrate record or file, is a SignoffError.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from afar import pdk
from afar.cells.devices import WellTies
from afar.signoff._run import SignoffError
from afar.signoff.extract import _logical_lines

KINDS = ("dnwell", "nwell", "pwell")
KIND_NAMES = {"dnwell": "deep n-well", "nwell": "n-well", "pwell": "isolated p-well"}
# .ext records this reader knows (Magic ext(5)); others are an error, not ignored
RECORDS = {"timestamp", "version", "tech", "style", "scale", "resistclasses", "parameters", "port", "node",
           "substrate", "equiv", "attr", "device", "fet", "cap", "resist", "merge", "killnode", "distance"}
NODE_FIXED = 7                       # node "name" R C x y type, then area and perimeter per resistance class
_QUOTED = re.compile(r'"([^"]*)"')


@dataclass(frozen=True)
class ExtNode:
    name: str
    x: float                      # um: a point of the node (Magic's lower-left tile)
    y: float
    areas: dict                   # well kind -> um2
    substrate: bool = False


@dataclass
class ExtRecords:
    """What the well check reads of one flat .ext file."""
    ports: dict[str, str]                  # port name -> node name
    nodes: dict[str, ExtNode]              # node name -> node (the substrate record among them)
    substrate: str                         # the substrate record's node name
    terminals: set[str]                    # nodes that are a device terminal other than a body
    aliases: dict[str, set[str]]           # node name -> every name it goes by (its equiv names, its ports)
    unit_um: float


@dataclass
class WellRegion:
    kind: str
    node: str
    net: str | None                        # the net it is on when that is a named node, else None
    x: float
    y: float
    area_um2: float


@dataclass
class WellCheck:
    cell: str
    regions: list[WellRegion] = field(default_factory=list)
    substrate: str = ""
    problems: list[str] = field(default_factory=list)

    @property
    def clean(self) -> bool:
        return not self.problems and bool(self.substrate)

    def __str__(self) -> str:
        if self.problems:
            return f"wells {self.cell}: {len(self.problems)} problem(s): " + "; ".join(self.problems)
        where = {}
        for r in self.regions:
            where.setdefault(KIND_NAMES[r.kind], set()).add(r.net or f"internal node {r.node}")
        parts = [f"{k} on {', '.join(sorted(v))}" for k, v in sorted(where.items())]
        return f"wells {self.cell}: clean (substrate on {self.substrate}" + "".join(f"; {p}" for p in parts) + ")"


def _find(union: dict, a: str) -> str:
    while union.get(a, a) != a:
        a = union[a]
    return a


def read_ext(path: Path, cell: str) -> ExtRecords:
    """The records of a flat .ext file the well check needs; SignoffError for a file that is missing, empty,
    hierarchical, of another kit's resistance classes, or holding a line this reader cannot read."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SignoffError(f"well check of '{cell}': extraction {path} is missing or empty")
    classes, values = pdk.magic_resist_classes()
    index = {k: classes.index(c) for k, c in pdk.MAGIC_WELL_CLASSES.items()}
    unit = None
    ports, raw_nodes, equiv, terminals = {}, {}, {}, set()
    substrate = None
    seen_classes = False
    for n, line in enumerate(path.read_text().splitlines(), 1):
        tok = line.split()
        if not tok:
            continue
        where = f"{path.name} line {n}"
        rec = tok[0]
        if rec == "use":
            raise SignoffError(f"well check of '{cell}': {where}: a `use` record (hierarchical extraction); the "
                               f"check reads a flat cell")
        if rec not in RECORDS:
            raise SignoffError(f"well check of '{cell}': {where}: unknown record {rec!r}: {line[:100]!r}")
        names = _QUOTED.findall(line)
        try:
            if rec == "scale":
                unit = float(tok[3]) * 1e-8                  # lscale: lengths in 1e-8 um
            elif rec == "resistclasses":
                got = tuple(int(v) for v in tok[1:])
                if got != values:
                    raise SignoffError(f"well check of '{cell}': {where}: resistance classes {got} are not the "
                                       f"kit tech file's {values} (another kit or style)")
                seen_classes = True
            elif rec == "port":
                ports[names[0]] = names[0]
            elif rec in ("node", "substrate"):
                if unit is None or not seen_classes:
                    raise SignoffError(f"well check of '{cell}': {where}: {rec} record before the scale and "
                                       f"resistclasses lines")
                rest = line.split('"', 2)[2].split()
                if len(rest) != NODE_FIXED - 2 + 2 * len(values):
                    raise SignoffError(f"well check of '{cell}': {where}: {rec} record has {len(rest) + 2} fields, "
                                       f"not {NODE_FIXED + 2 * len(values)}")
                nums = [float(v) for i, v in enumerate(rest) if i != 4]          # field 4 is the tile type
                areas = {k: nums[4 + 2 * i] * unit * unit for k, i in index.items()}
                raw_nodes[names[0]] = ExtNode(names[0], nums[2] * unit, nums[3] * unit, areas, rec == "substrate")
                if rec == "substrate":
                    if substrate is not None:
                        raise SignoffError(f"well check of '{cell}': {where}: a second substrate record")
                    substrate = names[0]
            elif rec == "equiv":
                a, b = _find(equiv, names[0]), _find(equiv, names[1])
                if a != b:
                    equiv[b] = a
            elif rec == "device":
                if len(names) < 2:
                    raise SignoffError(f"well check of '{cell}': {where}: device without terminals")
                terminals.update(names[1:])                    # names[0] is the body (substrate) node
            elif rec == "fet":
                terminals.update(names[1:])
        except (IndexError, ValueError) as exc:
            raise SignoffError(f"well check of '{cell}': {where} does not parse ({exc}): {line[:100]!r}") from None
    if unit is None or not seen_classes:
        raise SignoffError(f"well check of '{cell}': {path.name} has no scale or resistclasses line")
    if substrate is None:
        raise SignoffError(f"well check of '{cell}': {path.name} has no substrate record")
    if not ports:
        raise SignoffError(f"well check of '{cell}': {path.name} has no port (its pins were not labelled)")
    # equivalent names: every name resolves to the node record it belongs to
    rep = {}
    for name in raw_nodes:
        rep.setdefault(_find(equiv, name), name)
    resolve = lambda nm: rep.get(_find(equiv, nm), nm)
    ports = {p: resolve(p) for p in ports}
    missing = [p for p, node in ports.items() if node not in raw_nodes]
    if missing:
        raise SignoffError(f"well check of '{cell}': port(s) {missing} have no node record in {path.name}")
    aliases = {name: {name} for name in raw_nodes}
    for name in list(equiv) + list(ports):
        if resolve(name) in aliases:
            aliases[resolve(name)].add(name)
    return ExtRecords(ports, raw_nodes, resolve(substrate), {resolve(t) for t in terminals} - {"None"}, aliases, unit)


def schematic_wells(spice: str, top: str) -> dict[str, set[str]]:
    """Nets of the flat .subckt `top` that a well may sit on, per well kind: the pfet bodies and pnp bases
    (n-well), the nfet bodies (isolated p-well). A device of another subcircuit is an error (flat only)."""
    allowed = {"nwell": set(), "pwell": set()}
    inside, found = False, False
    for n, line in _logical_lines(spice, numbered=True):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt":
            inside = tok[1] == top if len(tok) > 1 else False
            found = found or inside
            continue
        if tok[0].lower() == ".ends":
            inside = False
            continue
        if not inside or tok[0][0] not in "Xx":
            continue
        pos = [t for t in tok[1:] if "=" not in t]
        model, nets = pos[-1], pos[:-1]
        where = f"schematic {top} line {n}: {line.strip()[:100]!r}"
        if model.startswith("sky130_fd_pr__nfet_") or model.startswith("sky130_fd_pr__pfet_"):
            if len(nets) != 4:
                raise SignoffError(f"well check: {where}: a MOS instance needs 4 nets (d g s b)")
            allowed["pwell" if "nfet" in model else "nwell"].add(nets[3])
        elif model.startswith("sky130_fd_pr__pnp_"):
            if len(nets) != 3:
                raise SignoffError(f"well check: {where}: a pnp instance needs 3 nets (c b e)")
            allowed["nwell"].add(nets[1])
        elif not model.startswith("sky130_fd_pr__"):
            raise SignoffError(f"well check: {where}: instance of {model}: the check reads a flat schematic")
    if not found:
        raise SignoffError(f"well check: the schematic has no .subckt {top}")
    return allowed


def check_wells(ext: Path, cell: str, schematic: str, schematic_cell: str, ties: WellTies) -> WellCheck:
    """The well and substrate connectivity of the flat extraction `ext` of `cell` against its schematic and
    its declared ties (module docstring)."""
    recs = read_ext(ext, cell)
    allowed = schematic_wells(schematic, schematic_cell)
    port_nodes = set(recs.ports.values())
    for pin in (ties.substrate, ties.deep_nwell):
        if pin is not None and pin not in recs.ports:
            raise SignoffError(f"well check of '{cell}': declared tie pin {pin} is not a port of the extraction "
                               f"(ports: {sorted(recs.ports)})")
    res = WellCheck(cell, substrate=recs.substrate)
    port_of = {node: p for p, node in recs.ports.items()}
    named = lambda node: node in port_of or not (node.endswith("#") or node == pdk.MAGIC_DEFAULT_SUBSTRATE)
    at = lambda node: f"({node.x:.3f}, {node.y:.3f}) um"
    # substrate
    want = ties.substrate
    if want is not None and recs.substrate != recs.ports[want]:
        res.problems.append(f"substrate is on node '{recs.substrate}', not on {want}: no substrate tap ties it "
                            f"to {want}")
    elif want is None and recs.substrate not in port_nodes:
        res.problems.append(f"substrate is on node '{recs.substrate}', which is no pin: no substrate tap ties it")
    # wells
    dnw_pin = recs.ports.get(ties.deep_nwell) if ties.deep_nwell else None
    for node in recs.nodes.values():
        for kind in KINDS:
            area = node.areas[kind]
            if area <= 0:
                continue
            net = port_of.get(node.name, node.name) if named(node.name) else None
            res.regions.append(WellRegion(kind, node.name, net, node.x, node.y, area))
            what = f"{KIND_NAMES[kind]} at {at(node)} on node '{node.name}' ({area:.1f} um2)"
            if kind == "dnwell":
                if dnw_pin is None:
                    res.problems.append(f"{what}: the cell declares no deep n-well tie")
                elif node.name != dnw_pin:
                    res.problems.append(f"{what} is not on {ties.deep_nwell}: its tie to the pin is cut")
                continue
            if node.substrate and kind == "pwell":
                continue                        # pockets tied to the substrate's net: judged with the substrate
            ok = allowed[kind] | ({ties.deep_nwell} if kind == "nwell" and ties.deep_nwell else set()) \
                | ({ties.substrate} if kind == "pwell" and ties.substrate else set())
            if net is not None:
                if not recs.aliases[node.name] & ok:
                    res.problems.append(f"{what}: wrongly tied, {net} is not a net this well may sit on "
                                        f"({', '.join(sorted(ok)) or 'none'})")
            elif node.name not in recs.terminals:
                res.problems.append(f"{what} floats: it is on no pin and no device terminal other than bodies")
    if dnw_pin is not None and recs.nodes[dnw_pin].areas["dnwell"] <= 0:
        res.problems.append(f"no deep n-well on {ties.deep_nwell}: the cell declares its deep n-wells there")
    return res
