"""Where a block's ports are declared outside its schematic: the hand-over views in views/ and the benches that
instantiate it. The LVS gate holds each against the schematic's port order (afar.signoff.lvs.PortCheck).

- LEF <block>.lef: its PIN entries, in order (afar.layout.lef writes them in the block's port order).
- xschem symbol <block>.sym: its B (pin) lines, in order (xschem's @pinlist follows them).
- Verilog-A <block>_va.va: the module's ports, some of the block's, in the block's order (case-insensitive).
- benches: the ports each bench connects by name (afar.benches.connect.instance), the same set as the block's.
"""
from __future__ import annotations

import re
from pathlib import Path

from afar.signoff.lvs import PortView

VIEWS = Path(__file__).resolve().parents[3] / "views"


def lef_pins(text: str) -> tuple[str, ...]:
    return tuple(re.findall(r"^\s*PIN\s+(\S+)\s*$", text, re.M))


def symbol_pins(text: str) -> tuple[str, ...]:
    return tuple(re.findall(r"^B\s+\d+\s[^{]*\{[^}]*\bname=(\S+?)[\s}]", text, re.M))


def veriloga_ports(text: str) -> tuple[str, ...]:
    m = re.search(r"^\s*module\s+\w+\s*\(([^)]*)\)\s*;", text, re.M)
    return tuple(p.strip() for p in m.group(1).split(",") if p.strip()) if m else ()


def _bench_connections() -> dict[str, tuple[dict[str, str], tuple[str, ...]]]:
    """bench -> (its connections by port name, the blocks it instantiates)."""
    from afar.benches.rectifier_tran import DUT_CONNECTIONS
    from afar.cells.cross_coupled import CrossCoupledRectifier
    from afar.cells.dickson import DicksonRectifier
    from afar.cells.limiter_pair import PairClampLimiter
    from afar.cells.static_vth import StaticVthRectifier
    from afar.limiter.dc import LIMITER_CONNECTIONS
    from afar.limiter.system import RECTIFIER_CONNECTIONS
    rectifiers = (CrossCoupledRectifier().name, DicksonRectifier().name, StaticVthRectifier().name)
    limiters = (PairClampLimiter().name,)
    return {
        "bench afar.benches.rectifier_tran (XDUT)": (DUT_CONNECTIONS, rectifiers),
        "bench afar.limiter.system (XR, rectifier + limiter)": (RECTIFIER_CONNECTIONS, (CrossCoupledRectifier().name,)),
        "benches afar.limiter.dc and stability (XL)": (LIMITER_CONNECTIONS, limiters),
    }


def port_views(block: str, views: Path = VIEWS) -> tuple[PortView, ...]:
    """Every view of `block` that declares its ports. A view file that exists but declares no port is returned
    with an empty list, so the check fails on it (a garbled view is not skipped)."""
    out = []
    lef = views / f"{block}.lef"
    if lef.is_file():
        out.append(PortView(f"LEF {lef.name}", lef_pins(lef.read_text()), "order"))
    sym = views / f"{block}.sym"
    if sym.is_file():
        out.append(PortView(f"xschem symbol {sym.name}", symbol_pins(sym.read_text()), "order"))
    va = views / f"{block}_va.va"
    if va.is_file():
        out.append(PortView(f"Verilog-A {va.name}", veriloga_ports(va.read_text()), "subsequence"))
    for bench, (conn, blocks) in _bench_connections().items():
        if block in blocks:
            out.append(PortView(bench, tuple(conn), "names"))
    return tuple(out)
