"""Everything about the SKY130A kit in one place: paths, corners, devices, size limits, layers, rules.

No other module names a kit path, a layer number or a rule value.
"""
from __future__ import annotations

import os
import shutil
from dataclasses import dataclass
from pathlib import Path


class KitError(RuntimeError):
    """The kit or a tool is missing or misconfigured."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: point it at the folder holding sky130A (e.g. /opt/pdk)")
    path = Path(root)
    if not (path / "sky130A").is_dir():
        raise KitError(f"PDK_ROOT={root} has no sky130A folder")
    return path


def kit_dir() -> Path:
    return pdk_root() / "sky130A"


def model_lib() -> Path:
    """The combined model library; decks write this path out literally (ngspice does not expand $PDK_ROOT)."""
    return kit_dir() / "libs.tech/combined/sky130.lib.spice"


def spinit() -> Path:
    return kit_dir() / "libs.tech/combined/spinit"


def magicrc() -> Path:
    return kit_dir() / "libs.tech/magic/sky130A.magicrc"


def magic_tech() -> Path:
    return kit_dir() / "libs.tech/magic/sky130A.tech"


def magic_resist_classes(tech: Path | None = None) -> tuple[tuple[str, ...], tuple[int, ...]]:
    """The extract section's resistance classes of the default style (the first `resist` block, variants ()):
    (each class's layer list as written, e.g. '(dnwell)', in order; its sheet resistance in milliohms). Magic's
    .ext files list the per-class area and perimeter of every node in this order (the `resistclasses` line holds
    these resistances)."""
    tech = Path(tech or magic_tech())
    if not tech.is_file():
        raise FileNotFoundError(f"Magic tech file {tech} is missing")
    names, values, in_extract = [], [], False
    for raw in tech.read_text().splitlines():
        tok = raw.split()
        if not tok or tok[0].startswith("#"):
            continue
        if tok[0] == "extract":
            in_extract = True
        elif in_extract and tok[0] == "end":
            break
        elif in_extract and tok[0] == "variants" and names:
            break                                   # the next variant's block: the first one is read
        elif in_extract and tok[0] == "resist" and len(tok) >= 3:
            names.append(tok[1].split("/")[0])
            values.append(int(tok[2]))
    if not names:
        raise ValueError(f"Magic tech file {tech}: no resist classes in its extract section")
    return tuple(names), tuple(values)


# The well kinds the well check reads, each with the resistance class (layer list of the tech's extract section)
# whose area a .ext node record carries for it: the isolated p-well of a deep n-well pocket (pwell under dnwell is
# isosub's class), the deep n-well, the n-well.
MAGIC_WELL_CLASSES = {"pwell": "(pwell,isosub)", "dnwell": "(dnwell)", "nwell": "(nwell)"}
MAGIC_DEFAULT_SUBSTRATE = "VSUBS"     # the substrate node's name when no tap ties it to a labelled net ($SUB)


def netgen_setup() -> Path:
    return kit_dir() / "libs.tech/netgen/sky130A_setup.tcl"


def klayout_drc_deck() -> Path:
    return kit_dir() / "libs.tech/klayout/drc/sky130A_mr.drc"


# The deck's switches (-rd NAME=1) and the line each writes to KLayout's log when its section runs: the sign-off
# holds that every switch it asks for ran (afar.signoff.drc); a test ties them to the deck's text.
KLAYOUT_SWITCHES = {"feol": "FEOL section", "beol": "BEOL section", "offgrid": "OFFGRID-ANGLES section"}


def netgen_tolerances(setup: Path | None = None) -> dict[str, dict[str, float]]:
    """The property tolerances the kit's netgen setup gives each device: {model: {property: relative tolerance}}.
    netgen compares |a - b| against tolerance x the mean of a and b. Read from the setup file, never typed."""
    import re
    text = Path(setup or netgen_setup()).read_text()
    out: dict[str, dict[str, float]] = {}
    for block in re.split(r"^set devices \{\}", text, flags=re.M)[1:]:
        devices = re.findall(r"^lappend devices (.+)$", block, re.M)
        tol = re.search(r'property "-circuit1 \$dev" tolerance ((?:\{\w+ [0-9.eE+-]+\}\s*)+)', block)
        if not tol:
            continue
        props = {k: float(v) for k, v in re.findall(r"\{(\w+) ([0-9.eE+-]+)\}", tol.group(1))}
        for line in devices:
            for dev in line.split():
                out[dev] = props
    if not out:
        raise KitError(f"netgen setup {setup or netgen_setup()} gives no property tolerance")
    return out


def klayout_lyp() -> Path:
    return kit_dir() / "libs.tech/klayout/tech/sky130A.lyp"


def xschemrc() -> Path:
    return kit_dir() / "libs.tech/xschem/xschemrc"


REQUIRED_TOOLS = ("ngspice", "magic", "netgen", "klayout", "openvaf", "xschem")


def check_tools(tools=REQUIRED_TOOLS) -> None:
    """Stop with one message naming every missing tool (and a missing kit)."""
    missing = [t for t in tools if shutil.which(t) is None]
    problems = [f"tool '{t}' not on PATH" for t in missing]
    try:
        if not model_lib().is_file():
            problems.append(f"model library {model_lib()} missing")
    except KitError as exc:
        problems.append(str(exc))
    if problems:
        raise KitError("; ".join(problems))


# ---------------------------------------------------------------- corners
PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
MC_SECTION = "mc"


@dataclass(frozen=True)
class Corner:
    process: str
    temp_c: float

    def __post_init__(self):
        if self.process not in PROCESS_CORNERS + (MC_SECTION,):
            raise ValueError(f"corner.process: unknown corner '{self.process}' (known: {', '.join(PROCESS_CORNERS + (MC_SECTION,))})")
        if not -55.0 <= self.temp_c <= 150.0:
            raise ValueError(f"corner.temp_c: {self.temp_c} C outside -55..150 C")

    @property
    def name(self) -> str:
        t = f"m{-self.temp_c:g}" if self.temp_c < 0 else f"{self.temp_c:g}"
        return f"{self.process}_{t}C"

    @classmethod
    def parse(cls, text: str) -> "Corner":
        """'ss_m20C' / 'ff_85C' / 'tt_27C' -> Corner."""
        try:
            proc, temp = text.split("_")
            temp = temp.rstrip("C")
            value = -float(temp[1:]) if temp.startswith("m") else float(temp)
        except ValueError as exc:
            raise ValueError(f"corner: cannot parse '{text}' (expected e.g. tt_27C, ss_m20C)") from exc
        return cls(proc, value)


TT = Corner("tt", 27.0)      # the kit's nominal; the corner lists a flow runs are the spec's (afar.spec.corners)


# ---------------------------------------------------------------- devices
@dataclass(frozen=True)
class MosLimits:
    name: str          # model name in the kit
    l_min: float       # um
    w_min: float       # um (per finger)
    v_max: float       # V, nominal operating limit


NFET_LVT = MosLimits("sky130_fd_pr__nfet_01v8_lvt", l_min=0.15, w_min=0.42, v_max=1.8)
PFET_LVT = MosLimits("sky130_fd_pr__pfet_01v8_lvt", l_min=0.35, w_min=0.42, v_max=1.8)
PFET = MosLimits("sky130_fd_pr__pfet_01v8", l_min=0.15, w_min=0.42, v_max=1.8)
MIM_CAP = "sky130_fd_pr__cap_mim_m3_1"
MIM_MIN_SIDE = 2.0     # um
MIM_MAX_SIDE = 30.0    # um, keep single plates modest; larger values go through m=
MIM_CAP_PER_AREA = 2.0e-15   # F/um2: kit model carea = sw_cap_mim_ca*(w+dw)*(l+dw)
MIM_DW = 0.15                 # um, sw_cap_mim_dw of the kit model
RES_XHIGH_PO = "sky130_fd_pr__res_xhigh_po_0p69"
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"


def pnp_w3p40_gds() -> Path:
    """The kit's fixed layout of PNP (cell PNP in the kit's KLayout fixed-device library): the device its model
    describes, and the file PNP_W3P40_GEOMETRY was measured from (tests/test_pnp_geometry.py reads it)."""
    return kit_dir() / "libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp" / f"{PNP}.gds"


Rect = tuple[float, float, float, float]      # (x0, y0, x1, y1), um


@dataclass(frozen=True)
class PnpGeometry:
    """One fixed pnp_05v5 layout of the kit, measured with gdstk from its GDS (pnp_w3p40_gds), in that cell's frame
    (origin at its lower left), um. A ring is (outer box, inner box) of its merged shape. A cut array is the extent
    of its cuts (bbox of all of them), the cut pitch and the count per side (ring: (each row, each column)) or per
    axis (emitter). Magic names the device from the emitter area alone: the model describes the drawn device only
    when every layer matches the kit's."""
    emitter: Rect               # diff 65/20, the p+ emitter
    nwell: Rect                 # the base
    tap_collector: tuple[Rect, Rect]    # p-tap ring on the substrate (collector), tap 65/44
    tap_base: tuple[Rect, Rect]         # n-tap ring in the n-well (base), tap 65/44
    nsdm_base: tuple[Rect, Rect]
    psdm_collector: tuple[Rect, Rect]   # outer edge = the cell's extent, inner edge = the n-well's
    psdm_emitter: Rect
    li_collector: tuple[Rect, Rect]
    li_base: tuple[Rect, Rect]
    li_emitter: Rect
    met1_emitter: Rect          # the only met1 of the device (base and collector are contacted on li)
    pnpid: Rect
    boundary: Rect              # cell outline (Magic ignores its layer on input)
    boundary_layer: tuple[int, int]
    licon_collector: Rect
    licon_collector_n: tuple[int, int]
    licon_base: Rect
    licon_base_n: tuple[int, int]
    licon_emitter: Rect
    licon_emitter_n: tuple[int, int]
    mcon_emitter: Rect
    mcon_emitter_n: tuple[int, int]
    licon_pitch: float
    mcon_pitch: float


PNP_W3P40_GEOMETRY = PnpGeometry(
    emitter=(1.65, 1.65, 5.05, 5.05),
    nwell=(0.765, 0.765, 5.935, 5.935),
    tap_collector=((0.13, 0.13, 6.57, 6.57), (0.635, 0.635, 6.065, 6.065)),
    tap_base=((0.945, 0.945, 5.755, 5.755), (1.305, 1.305, 5.395, 5.395)),
    nsdm_base=((0.805, 0.805, 5.895, 5.895), (1.435, 1.435, 5.265, 5.265)),
    psdm_collector=((0.0, 0.0, 6.7, 6.7), (0.765, 0.765, 5.935, 5.935)),
    psdm_emitter=(1.52, 1.52, 5.18, 5.18),
    li_collector=((0.13, 0.13, 6.57, 6.57), (0.625, 0.625, 6.075, 6.075)),
    li_base=((0.945, 0.945, 5.755, 5.755), (1.305, 1.305, 5.395, 5.395)),
    li_emitter=(1.615, 1.615, 5.085, 5.085),
    met1_emitter=(1.825, 1.825, 4.875, 4.875),
    pnpid=(0.135, 0.135, 6.565, 6.565),
    boundary=(0.13, 0.13, 6.57, 6.57),
    boundary_layer=(236, 0),
    licon_collector=(0.3, 0.29, 6.405, 6.395), licon_collector_n=(12, 13),
    licon_base=(1.04, 1.04, 5.66, 5.66), licon_base_n=(9, 9),
    licon_emitter=(1.92, 1.92, 4.79, 4.79), licon_emitter_n=(7, 7),
    mcon_emitter=(1.98, 1.98, 4.65, 4.65), mcon_emitter_n=(6, 6),
    licon_pitch=0.45, mcon_pitch=0.50,
)

GRID = 0.005  # um, manufacturing grid


def on_grid(value: float, grid: float = GRID) -> bool:
    return abs(value / grid - round(value / grid)) < 1e-6


def check_size(field: str, value: float, minimum: float, maximum: float | None = None) -> None:
    """Raise ValueError naming the field and the limit for an off-grid or out-of-range size."""
    if not on_grid(value):
        raise ValueError(f"{field}={value} um is off the {GRID} um grid")
    if value < minimum - 1e-9:
        raise ValueError(f"{field}={value} um is below the minimum {minimum} um")
    if maximum is not None and value > maximum + 1e-9:
        raise ValueError(f"{field}={value} um is above the maximum {maximum} um")


# ---------------------------------------------------------------- layers (GDS layer, datatype)
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "polyres": (66, 13), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20), "urpm": (79, 20),
    "pnpid": (82, 44), "npnid": (82, 20),
}
# Implant and marker layers Magic does not paint on their own when it reads GDS (it folds them into the type of
# the shapes beneath), so they do not widen the box of the cell Magic loads (afar.signoff.drc.gds_bbox).
MAGIC_UNPAINTED = ("npc", "nsdm", "psdm", "lvtn", "hvtp", "rpm", "urpm", "pnpid", "npnid")
PIN_PURPOSE = 16
LABEL_PURPOSE = 5


# ---------------------------------------------------------------- design rules (um; names from the SKY130 periphery rule manual)
# Values checked against the kit's Magic tech (drc section) and sky130A_mr.drc.
RULES = {
    # diffusion / tap
    "difftap.1": 0.15,    # min diff/tap width
    "difftap.2": 0.42,    # min transistor width
    "difftap.3": 0.27,    # diff/tap spacing
    "difftap.8": 0.18,    # nwell enclosure of p-diff
    "difftap.9": 0.34,    # n-diff spacing to nwell
    "difftap.10": 0.18,   # nwell enclosure of n-tap
    "difftap.11": 0.13,   # p-tap spacing to nwell
    # poly
    "poly.1a": 0.15,      # poly width
    "poly.2": 0.21,       # poly spacing
    "poly.4": 0.075,      # poly (non-gate) spacing to diff
    "poly.7": 0.25,       # diff extension beyond gate (S/D overhang)
    "poly.8": 0.13,       # poly end-cap beyond diff
    # licon
    "licon.1": 0.17,      # licon size (square)
    "licon.2": 0.17,      # licon spacing
    "licon.5a": 0.04,     # diff enclosure of licon
    "licon.5c": 0.06,     # diff enclosure of licon, one direction
    "licon.7": 0.12,      # tap enclosure of licon, one direction
    "licon.8": 0.05,      # poly enclosure of licon
    "licon.8a": 0.08,     # poly enclosure of licon, one direction
    "licon.11": 0.055,    # diff licon spacing to gate
    "licon.14": 0.19,     # poly licon spacing to diff
    "licon.15": 0.10,     # npc enclosure of poly licon (Magic grows NPC by 0.1)
    "npc.1": 0.27,        # npc width
    "npc.2": 0.27,        # npc spacing
    "npc.4": 0.09,        # npc spacing to gate
    # implants / threshold adjust
    "nsd.5a": 0.125,      # nsdm/psdm enclosure of diff/tap
    "nsd.1": 0.38,        # nsdm/psdm width
    "nsd.2": 0.38,        # nsdm/psdm spacing
    "lvtn.1a": 0.38,      # lvtn width
    "lvtn.4b": 0.18,      # lvtn enclosure of gate
    # wells
    "nwell.1": 0.84,      # nwell width
    "nwell.2a": 1.27,     # nwell spacing
    "nwell.5a": 0.40,     # nwell ring extension outside dnwell
    "nwell.6": 1.03,      # nwell ring overlap inside dnwell
    "nwell.7": 4.50,      # dnwell spacing to unrelated nwell
    "dnwell.2": 3.0,      # dnwell width
    "dnwell.3": 6.3,      # dnwell spacing
    "LU.2": 15.0,         # max n-diff distance to p-tap (and LU.3 p-diff to n-tap)
    # local interconnect, mcon, met1
    "li.1": 0.17, "li.3": 0.17,
    "li.5": 0.08,         # li enclosure of licon, one direction
    "li.6": 0.0561,       # li min area (um2)
    "ct.1": 0.17, "ct.2": 0.19,
    "met1.1": 0.14, "met1.2": 0.14,
    "met1.3b": 0.28,      # spacing to met1 wider than 3 um
    "met1.4": 0.03,       # met1 enclosure of mcon
    "met1.5": 0.06,       # met1 enclosure of mcon, one direction
    "met1.6": 0.083,      # met1 min area (um2)
    # via1, met2
    "via.1a": 0.15, "via.2": 0.17,
    "via.4a": 0.055,      # met1 enclosure of via
    "via.5a": 0.085,      # met1 enclosure of via, one direction
    "met2.1": 0.14, "met2.2": 0.14,
    "met2.4": 0.055, "met2.5": 0.085,
    "met2.6": 0.0676,
    # via2, met3
    "via2.1a": 0.20, "via2.2": 0.20,
    "via2.4": 0.04,       # met2 enclosure of via2
    "via2.4a": 0.085,     # met2 enclosure of via2, one direction
    "met3.1": 0.30, "met3.2": 0.30,
    "met3.3d": 0.40,      # spacing to met3 wider than 3 um
    "met3.4": 0.065,      # met3 enclosure of via2
    "met3.6": 0.24,
    # via3, met4
    "via3.1": 0.20, "via3.2": 0.20,
    "via3.4": 0.06,       # met3 enclosure of via3
    "via3.5": 0.09,       # met3 enclosure of via3, one direction
    "met4.1": 0.30, "met4.2": 0.30,
    "met4.3": 0.065,      # met4 enclosure of via3
    "met4.4a": 0.24,
    "met4.5b": 0.40,      # spacing to met4 wider than 3 um
    # MiM cap (capm between met3 and met4)
    "capm.1": 1.0,        # capm width
    "capm.2a": 0.84,      # capm spacing
    "capm.2b": 1.2,       # spacing of met3 bottom plates
    "capm.3": 0.14,       # met3 enclosure of capm
    "capm.4": 0.14,       # capm enclosure of via3
    "capm.5": 0.14,       # capm spacing to via3 outside it
    "capm.8": 0.14,       # capm spacing to via2
    "capm.11": 1.34,      # capm spacing to unrelated met3 (Magic's value; KLayout checks 0.5)
    # res_xhigh_po_0p69 (Magic xhrpoly/uhrpoly + xpc, sky130A.tech drc section; NOTES.md section 1)
    "xhrpoly.w": 0.69,        # drawn width of the _0p69 device (discrete widths only)
    "xhrpoly.l_min": 0.50,    # shortest body (66/13 length) we draw (kit model fitted from 0.5 um)
    "xhrpoly.l_max": 200.0,   # longest single segment we draw (our limit, keeps cells compact)
    "xhrpoly.head": 2.16,     # poly contact head beyond the 66/13 body (licon.1c + li.5)
    "xhrpoly.slot_w": 0.19,   # licon slot width in the head (licon.1b)
    "xhrpoly.slot_l": 2.00,   # licon slot length (licon.1c)
    "xhrpoly.li_w": 0.35,     # li over the slot (licon.1b + 2 * li.5)
    "xhrpoly.space": 0.21,    # precision resistor to precision resistor (poly.2)
    "xhrpoly.poly_space": 0.48,   # precision resistor to other poly / diffusion (poly.9)
    "xhrpoly.npc_enc": 0.095,     # NPC (and, drawn the same, PSDM / URPM) enclosure of the resistor poly
    "rpm.1a": 1.27,           # URPM min width (KLayout rpm deck)
    "rpm.2": 0.84,            # URPM spacing
    # pnp_05v5_W3p40L3p40 (NOTES.md section 1; Magic extraction device rule picks the name from the emitter area)
    "pnp.emitter": 3.40,      # emitter (p+ diff) side, fixed for the W3p40L3p40 device
}


def rule(name: str) -> float:
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"pdk.RULES has no rule '{name}'") from None
