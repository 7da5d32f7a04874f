"""LVS of every laid-out block at netgen's tolerance and by port order (issue 33).

Each case damages a copy of the block's schematic netlist and runs the project's LVS gate (netgen with the kit setup,
the port check, the exact device list) against the block's own extraction, whose DRC is clean (its sign-off of this
run). Sizes: one key device's W, then its L, set just past and just inside the tolerance the kit's netgen setup gives
that device (read from the setup, pdk.netgen_tolerances; netgen compares |a - b| with tolerance x their mean).
Ports: two ports swapped on the .subckt line (netgen matches pins by name and passes it: the port check fails it), and
one port deleted from it.
"""
from dataclasses import dataclass

import pytest

from afar import pdk
from afar.cells.cross_coupled import CrossCoupledRectifier
from afar.cells.dickson import DicksonRectifier
from afar.cells.limiter_pair import PairClampLimiter
from afar.cells.static_vth import StaticVthRectifier
from afar.signoff.check import Signoff, signed_block
from afar.signoff.extract import device_list
from afar.signoff.lvs import lvs
from afar.signoff.wells import check_wells
from afar.views.ports import port_views

pytestmark = pytest.mark.signoff


@dataclass(frozen=True)
class Block:
    cell: object
    mos: str          # the key transistor's instance (its W and L are damaged)
    why: str


BLOCKS = [
    Block(CrossCoupledRectifier(), "XMP1_1", "a cross-coupled PMOS of stage 1 (7 fingers)"),
    Block(DicksonRectifier(), "XMD2", "the middle diode-connected NMOS"),
    Block(StaticVthRectifier(), "XMP1A", "a stage-1 PMOS switch"),
    Block(PairClampLimiter(), "XM2", "the comparator pair's output-side PMOS"),
]
IDS = [b.cell.name for b in BLOCKS]


def scaled(value: float, tol: float, factor: float) -> float:
    """value moved up so that |new - value| / mean(new, value) = factor x tol (netgen's measure)."""
    t = factor * tol
    return value * (2 + t) / (2 - t)


def model_of(spice: str, inst: str) -> str:
    tok = next(l.split() for l in spice.splitlines() if l.split()[:1] == [inst])
    return [t for t in tok[1:] if "=" not in t][-1]


def resized(spice: str, inst: str, prop: str, factor: float) -> tuple[str, float, float]:
    """Deliberate test bug: a copy of `spice` with instance `inst`'s `prop` (w or l) set factor x the kit tolerance
    away. Caught by: netgen's property check past the tolerance, the project's exact device list inside it."""
    out, old, new = [], None, None
    for line in spice.splitlines():
        tok = line.split()
        if tok and tok[0] == inst:
            tol = pdk.netgen_tolerances()[model_of(spice, inst)][prop]
            for k, t in enumerate(tok):
                if t.startswith(f"{prop}="):
                    old = float(t.split("=")[1])
                    new = scaled(old, tol, factor)
                    tok[k] = f"{prop}={new:.7g}"
            line = " ".join(tok)
        out.append(line)
    assert new is not None, f"{inst} has no {prop}= in the schematic"
    return "\n".join(out) + "\n", old, new


def with_ports(spice: str, name: str, ports: list[str]) -> str:
    """Deliberate test bug: a copy of `spice` whose `.subckt name` line lists `ports` (swapped or one deleted).
    Caught by: the LVS gate's port check (and netgen's pin table for a deleted port)."""
    head = next(l for l in spice.splitlines() if l.startswith(f".subckt {name} "))
    return spice.replace(head, f".subckt {name} {' '.join(ports)}", 1)


def run(block: Block, schematic: str, tag: str, build_dir) -> Signoff:
    """The project's LVS verdict on a damaged schematic: netgen + port check + exact device list + the well check
    against that schematic, with the block's DRC results of this run (the layout is not changed)."""
    cell = block.cell
    signed = signed_block(cell)
    assert signed.signoff.magic.clean and signed.signoff.klayout.clean, str(signed.signoff)
    work = build_dir / "lvs_edges" / f"{cell.name}_{tag}"
    work.mkdir(parents=True, exist_ok=True)
    schem = work / f"{cell.name}.schematic.spice"
    schem.write_text(schematic)
    res = lvs(signed.signoff.extraction.lvs, cell.name, schem, cell.name, work, port_views(cell.name))
    wells = check_wells(signed.signoff.extraction.ext, cell.name, schematic, cell.name, cell.WELL_TIES)
    return Signoff(cell.name, magic=signed.signoff.magic, klayout=signed.signoff.klayout, lvs=res, wells=wells,
                   devices_layout=signed.signoff.devices_layout, devices_schematic=device_list(schematic, cell.name),
                   npc_missing=signed.signoff.npc_missing)


@pytest.mark.parametrize("block", BLOCKS, ids=IDS)
def test_block_is_clean_on_its_own_schematic(block, build_dir):
    res = run(block, block.cell.spice(), "clean", build_dir)
    assert res.clean, str(res)
    assert [v.view for v in port_views(block.cell.name)], "the block has no view that declares its ports"


@pytest.mark.parametrize("prop", ["w", "l"])
@pytest.mark.parametrize("block", BLOCKS, ids=IDS)
def test_size_just_past_netgens_tolerance_is_a_property_error(block, prop, build_dir):
    schematic, old, new = resized(block.cell.spice(), block.mos, prop, 1.05)
    res = run(block, schematic, f"{prop}_past", build_dir)
    assert res.lvs.property_errors and not res.lvs.clean and not res.clean, f"{res}\n{res.lvs.details}"
    assert any(f"{prop} circuit1" in d for d in res.lvs.details), res.lvs.details
    assert not res.devices_match


@pytest.mark.parametrize("prop", ["w", "l"])
@pytest.mark.parametrize("block", BLOCKS, ids=IDS)
def test_size_just_inside_netgens_tolerance_fails_on_the_exact_device_list(block, prop, build_dir):
    """netgen passes a size within its tolerance; the project's device list (sizes to 1 nm) does not."""
    schematic, old, new = resized(block.cell.spice(), block.mos, prop, 0.95)
    res = run(block, schematic, f"{prop}_inside", build_dir)
    assert res.lvs.match and not res.lvs.property_errors and res.lvs.clean, f"{res}\n{res.lvs.details}"
    assert not res.devices_match and not res.clean, str(res)
    diff = (res.devices_schematic - res.devices_layout) + (res.devices_layout - res.devices_schematic)
    assert {k[0] for k in diff} == {model_of(block.cell.spice(), block.mos)}, diff


@pytest.mark.parametrize("block", BLOCKS, ids=IDS)
def test_two_ports_swapped_on_the_subckt_line_fail_the_port_check(block, build_dir):
    """netgen matches pins by name, so it passes the swap; every view that instantiates the block by position (LEF
    order, symbol, Verilog-A, benches) would be wired wrong: the port check fails it, naming the views."""
    pins = list(block.cell.PINS)
    pins[0], pins[1] = pins[1], pins[0]
    res = run(block, with_ports(block.cell.spice(), block.cell.name, pins), "swap", build_dir)
    assert res.lvs.match and not res.lvs.property_errors, f"netgen: {res.lvs.details}"
    assert not res.lvs.clean and not res.clean
    assert any(v.startswith("LEF") and "port order" in p for p in res.lvs.port_problems
               for v in [p.split(":")[0]]), res.lvs.port_problems


@pytest.mark.parametrize("block", BLOCKS, ids=IDS)
def test_one_port_deleted_from_the_subckt_line_fails(block, build_dir):
    pins = list(block.cell.PINS)
    gone = pins.pop()
    res = run(block, with_ports(block.cell.spice(), block.cell.name, pins), "deleted", build_dir)
    assert not res.lvs.clean and not res.clean
    assert any("layout" in p and gone in p for p in res.lvs.port_problems), res.lvs.port_problems


def test_scaled_sizes_sit_either_side_of_netgens_measure():
    for factor in (0.95, 1.05):
        new = scaled(2.5, 0.01, factor)
        assert abs(abs(new - 2.5) / ((new + 2.5) / 2) - factor * 0.01) < 1e-9


# ---------------------------------------------------------------- benches follow the block's port order
def _node_line(deck: str, inst: str) -> list[str]:
    return next(l.split() for l in deck.splitlines() if l.split()[:1] == [inst])


def test_rectifier_bench_connects_the_block_by_port_name():
    from afar.benches.rectifier_tran import BenchSettings, render
    cell = CrossCoupledRectifier()
    swapped = with_ports(cell.spice(), cell.name, ["RFN", "RFP", "VOUT", "VSS", "ISO"])
    for netlist, nodes in ((cell.spice(), ["rfp", "rfn", "vout", "0", "iso"]),
                           (swapped, ["rfn", "rfp", "vout", "0", "iso"])):
        deck = render(netlist, cell.name, pdk.TT, 0.5, {}, BenchSettings(), "", "t")
        assert _node_line(deck, "XDUT")[1:-1] == nodes


def test_limiter_benches_and_the_wrapper_connect_by_port_name():
    from afar.limiter import dc, stability
    from afar.limiter.system import RectifierWithLimiter
    lim = PairClampLimiter()
    order = ["VSS", "VOUT", "TRIM0", "TRIM1", "TRIM2"]
    swapped = with_ports(lim.spice(merged=True), lim.name, order)
    assert _node_line(dc.deck_text(lim, pdk.TT, netlist=swapped), "XL")[1:-1] == ["0", "vout", "trim0", "trim1", "trim2"]
    assert _node_line(stability.deck(lim, pdk.TT, 3, 20e-6, netlist=swapped).text, "XL")[1:-1] == \
        ["0", "vout", "trim0", "trim1", "trim2"]
    rect = CrossCoupledRectifier()
    rect_swapped = with_ports(rect.spice(), rect.name, ["VOUT", "RFP", "RFN", "VSS", "ISO"])
    sys_text = RectifierWithLimiter(rect, lim, code=3, rectifier_netlist=rect_swapped, limiter_netlist=swapped).spice()
    assert _node_line(sys_text, "XR")[1:-1] == ["VOUT", "RFP", "RFN", "VSS", "ISO"]
    assert _node_line(sys_text, "XL")[1:3] == ["VSS", "VOUT"]


@pytest.mark.parametrize("ports, message", [(["RFP", "RFN", "VOUT", "VSS"], r"not connected \[\]|not a port \['ISO'\]"),
                                            (["RFP", "RFN", "VOUT", "VSS", "ISO", "VDD"], r"not connected \['VDD'\]")],
                         ids=["port_missing", "port_extra"])
def test_a_bench_refuses_a_block_whose_ports_are_not_its_connections(ports, message):
    from afar.benches.connect import instance
    from afar.benches.rectifier_tran import DUT_CONNECTIONS
    cell = CrossCoupledRectifier()
    with pytest.raises(ValueError, match=message):
        instance("XDUT", with_ports(cell.spice(), cell.name, ports), cell.name, DUT_CONNECTIONS)
