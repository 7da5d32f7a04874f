"""One call for a drawn cell: write GDS, DRC in both tools, extract, LVS against its schematic, device list."""
from __future__ import annotations

import datetime
import hashlib
import inspect
import tempfile
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from afar.signoff.drc import DrcResult, klayout_drc, magic_drc, npc_missing
from afar.signoff.extract import Extraction, device_list, extract
from afar.signoff.lvs import LvsResult, lvs
from afar.signoff.wells import WellCheck, WellTies, check_wells


PARTS = ("magic", "klayout", "lvs", "wells")


@dataclass
class Signoff:
    """What one sign-off ran and found. `asked` names the parts it claims (default all three); it is clean only
    when each asked part ran and is clean (a part that did not run is never clean)."""
    cell: str
    magic: DrcResult | None = None
    klayout: DrcResult | None = None
    extraction: Extraction | None = None
    lvs: LvsResult | None = None
    wells: WellCheck | None = None        # well and substrate ties, from the LVS run's extraction
    devices_layout: Counter = field(default_factory=Counter)
    devices_schematic: Counter = field(default_factory=Counter)
    npc_missing: int = 0                  # poly contacts without NPC (no DRC deck sees this)
    asked: tuple[str, ...] = PARTS

    def __post_init__(self):
        unknown = [p for p in self.asked if p not in PARTS]
        if unknown or not self.asked:
            raise ValueError(f"sign-off {self.cell}: asked parts {list(self.asked)} (known: {list(PARTS)}; at least one)")

    @property
    def devices_match(self) -> bool:
        return self.devices_layout == self.devices_schematic

    @property
    def not_run(self) -> list[str]:
        return [p for p in self.asked if getattr(self, p) is None]

    @property
    def clean(self) -> bool:
        if self.not_run:
            return False
        parts = [getattr(self, p).clean for p in self.asked]
        devices = self.devices_match and sum(self.devices_schematic.values()) > 0 if "lvs" in self.asked else True
        return all(parts) and devices and self.npc_missing == 0

    def summary(self) -> dict:
        """What the sign-off found, as a plain record (a report reads this, not the tools' files)."""
        return {"cell": self.cell, "clean": self.clean, "asked": list(self.asked), "not_run": self.not_run,
                "magic_errors": self.magic.count if self.magic else None,
                "klayout_items": self.klayout.count if self.klayout else None,
                "lvs_clean": self.lvs.clean if self.lvs else None,
                "lvs_property_errors": self.lvs.property_errors if self.lvs else None,
                "lvs": str(self.lvs) if self.lvs else None,
                "wells_clean": self.wells.clean if self.wells else None,
                "wells": str(self.wells) if self.wells else None,
                "npc_missing": self.npc_missing, "devices_match": self.devices_match,
                "devices_layout": [[*k, n] for k, n in sorted(self.devices_layout.items())]}

    def __str__(self) -> str:
        lines = [str(r) for r in (self.magic, self.klayout, self.lvs, self.wells) if r is not None]
        lines += [f"{p} {self.cell}: NOT RUN" for p in self.not_run]
        lines.append(f"poly contacts without NPC {self.cell}: {self.npc_missing}")
        lines.append(f"devices {self.cell}: layout {dict(self.devices_layout)} "
                     f"{'==' if self.devices_match else '!='} schematic {dict(self.devices_schematic)}")
        return "\n".join(lines)


GDS_TIMESTAMP = datetime.datetime(2000, 1, 1)    # the same cell writes the same bytes


def write_gds(cell: gdstk.Cell, path: Path) -> Path:
    path = Path(path).resolve()
    path.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell, *cell.dependencies(True))
    lib.write_gds(path, timestamp=GDS_TIMESTAMP)
    return path


def layout_key(cell: gdstk.Cell, *settings) -> str:
    """Content key of a layout: its GDS written with a fixed timestamp, plus the given settings."""
    with tempfile.TemporaryDirectory() as d:
        h = hashlib.sha256(write_gds(cell, Path(d) / "k.gds").read_bytes())
    h.update(repr(settings).encode())
    return h.hexdigest()[:20]


def signoff(cell: gdstk.Cell, schematic: str | None, workdir: Path, schematic_cell: str | None = None,
            drc: bool = True, klayout: bool = True, ties: WellTies | None = None) -> Signoff:
    """schematic: SPICE text holding a .subckt `schematic_cell` (default: the layout cell's name). With a schematic,
    the LVS extraction's wells and substrate are checked against `ties` (the cell's WELL_TIES; default: the substrate
    on some pin and no deep n-well)."""
    asked = tuple(p for p, wanted in (("magic", drc), ("klayout", drc and klayout), ("lvs", schematic is not None),
                                      ("wells", schematic is not None)) if wanted)
    if not asked:
        raise ValueError(f"sign-off {cell.name}: nothing to run (no DRC and no schematic for LVS)")
    workdir = Path(workdir).resolve()
    gds = write_gds(cell, workdir / f"{cell.name}.gds")
    res = Signoff(cell.name, npc_missing=npc_missing(cell), asked=asked)
    say = lambda what: print(f"[sign-off {cell.name}] {what} ({workdir})", flush=True)   # progress of a long step
    if drc:
        say("Magic drc(full)")
        res.magic = magic_drc(gds, cell.name, workdir)
        if klayout:
            say("KLayout DRC")
            res.klayout = klayout_drc(gds, cell.name, workdir)
    if schematic is not None:
        say("extraction and netgen LVS")
        res.extraction = extract(gds, cell.name, workdir)
        schem = workdir / f"{cell.name}.schematic.spice"
        schem.write_text(schematic)
        from afar.views.ports import port_views
        res.lvs = lvs(res.extraction.lvs, cell.name, schem, schematic_cell or cell.name, workdir,
                      port_views(schematic_cell or cell.name))
        say("well and substrate ties")
        res.wells = check_wells(res.extraction.ext, cell.name, schematic, schematic_cell or cell.name,
                                ties or WellTies())
        res.devices_layout = device_list(res.extraction.lvs.read_text(), cell.name)
        res.devices_schematic = device_list(schematic, schematic_cell or cell.name)
    from afar.benches.runner import record
    record("signoff", cell=cell.name, clean=res.clean, text=str(res))      # the main job's summary
    return res


@dataclass
class SignedBlock:
    """A block signed off once (DRC, LVS, device list) with its R+C extraction and the two extracted netlists the
    benches run: the spec's extracted view (DC nets reduced) and the full R+C netlist."""
    block: object                 # the drawn layout (cell.gds(): gdstk cell, pins, bbox)
    signoff: Signoff
    rc: Extraction                # Magic extraction with R and C (.lvs, .c, .rc)
    netlist: str                  # spec [views.extracted]
    full: str                     # spec [views.extracted_full]
    counts: dict                  # the reduction's resistor, capacitor and node counts
    view_key: str                 # what makes `netlist`: the GDS, the extraction settings, the reduction's code


_SIGNED: dict = {}


def signed_block(cell, build: Path | None = None) -> SignedBlock:
    """Sign off `cell` (a frozen cell dataclass with gds(), spice(), name and PINS) and extract it with R and C, once
    per process: every test and command of one run that reads the block's sign-off or extraction shares this one
    (issue 32), whichever asks first. Files go to <build>/signoff/<cell name>/ (rc/ for the R+C extraction)."""
    from afar.benches.runner import BUILD
    from afar.benches.views import extracted_netlist, reduced_extraction
    work = Path(build or BUILD) / "signoff" / cell.name
    key = (cell, str(work.resolve()))
    if key not in _SIGNED:
        block = cell.gds()
        res = signoff(block.cell, cell.spice(), work, schematic_cell=cell.name, ties=cell.WELL_TIES)
        ex = extract(work / f"{cell.name}.gds", cell.name, work / "rc", rc=True)
        netlist, counts = reduced_extraction(ex.rc, cell)
        _SIGNED[key] = SignedBlock(block, res, ex, netlist, extracted_netlist(ex.rc, cell.name, cell.PINS), counts,
                                   extracted_view_key(block.cell, cell))
    return _SIGNED[key]


def extracted_view_key(layout: gdstk.Cell, cell) -> str:
    """The key of a cell's extracted view: Magic's R+C extraction of one GDS is not the same text from run to run
    (node numbers, order and the fifth digit of parasitic capacitances follow the process's memory layout), so the
    view is named by what makes it: the drawn GDS, the spec's extraction settings and the code that reduces it."""
    from afar import spec
    from afar.benches import views
    ex = spec.extraction(cell)
    code = hashlib.sha256(inspect.getsource(views).encode()).hexdigest()[:12]
    return layout_key(layout, "extracted", ex.extresist_tolerance, ex.cthresh_ff, ex.reduced_nets, code)
