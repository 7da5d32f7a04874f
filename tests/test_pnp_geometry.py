"""pnp_05v5_W3p40L3p40 drawn by our code (afar.layout.limiter_prims.pnp_w3p40) against the kit's own fixed layout of
the device, read from the kit's GDS at test time (pdk.pnp_w3p40_gds).

Magic names the device from its emitter area alone and netgen compares no property of a fixed-layout device, so a
pnp with the right 3.4 um emitter but another n-well or base ring passes DRC and LVS while the kit's model (fitted to
the kit's layout) no longer describes it. This comparison is the only check that holds the drawing to the kit's:
layer by layer, after aligning the two cells on the emitter's centre, the merged regions (bounding box and the
bounding box of each hole: a ring's inner edge) and the exact shape (XOR) of every layer the kit's device draws, and
per contacted region the extent, count and size of the cuts (licon, mcon). Each planted fault below is a deliberate
test bug applied to a copy of our device, and must fail naming its layer. The device (bare and with the block's met1
wiring) is also signed off: Magic names it pdk.PNP, and it is DRC-clean in both decks.
"""
from __future__ import annotations

from pathlib import Path

import gdstk
import pytest

from afar import pdk
from afar.cells.limiter_devices import Pnp
from afar.layout import limiter_prims as LP
from afar.layout.geom import Box, ports

TOL = 0.001                                   # um: "match to 1 nm"
CUTS = (pdk.LAYERS["licon"], pdk.LAYERS["mcon"])
HOST = pdk.LAYERS["li"]                       # the cuts are grouped by the kit's li region they sit in
ALIGN = pdk.LAYERS["diff"]                    # the emitter: the two cells are aligned on its centre
PIN_LAYERS = {(pdk.LAYERS[m][0], pdk.PIN_PURPOSE) for m in ("li", "met1", "met2", "met3", "met4")}


# ---------------------------------------------------------------- reading and describing a layout

def load_kit(path: Path | str) -> gdstk.Cell:
    """The kit's device cell (pdk.PNP) from its GDS. A missing file, an unreadable one or one without the cell
    raises, naming the path: the comparison never runs against nothing."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"the kit's layout of {pdk.PNP} is missing: {path}")
    lib = gdstk.read_gds(str(path))
    cells = {c.name: c for c in lib.cells}
    if pdk.PNP not in cells:
        raise LookupError(f"{path} holds no cell {pdk.PNP} (cells: {', '.join(sorted(cells)) or 'none'})")
    cell = cells[pdk.PNP]
    if not cell.get_polygons():
        raise LookupError(f"{path}: cell {pdk.PNP} is empty")
    return cell


def layer_name(ld: tuple[int, int]) -> str:
    names = {v: k for k, v in pdk.LAYERS.items()}
    names[pdk.PNP_W3P40_GEOMETRY.boundary_layer] = "boundary"
    return f"{names.get(ld, 'layer')} {ld[0]}/{ld[1]}"


def drawn(cell: gdstk.Cell) -> dict[tuple[int, int], list[gdstk.Polygon]]:
    """Drawing shapes per (layer, datatype), flattened; pin-purpose shapes are not drawing (see pins_on_drawing)."""
    out: dict[tuple[int, int], list[gdstk.Polygon]] = {}
    for p in cell.get_polygons():
        if (p.layer, p.datatype) in PIN_LAYERS:
            continue
        out.setdefault((p.layer, p.datatype), []).append(p)
    return out


def _bb(obj) -> tuple[float, float, float, float]:
    (x0, y0), (x1, y1) = obj.bounding_box()
    return (round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4))


def _same(a, b) -> bool:
    return all(abs(u - v) <= TOL + 1e-9 for u, v in zip(a, b))


def _merge(polys):
    return gdstk.boolean(polys, [], "or", precision=1e-4)


def regions(polys) -> list[tuple[tuple, tuple]]:
    """Each merged region: (its bbox, the sorted bboxes of its holes). A hole is a piece of (bbox - region) that
    touches no edge of the bbox (a ring's inside); a piece that does is a notch of the outline, not a hole."""
    out = []
    for reg in _merge(polys):
        b = _bb(reg)
        frame = gdstk.rectangle(b[:2], b[2:])
        holes = []
        for piece in gdstk.boolean(frame, reg, "not", precision=1e-4):
            h = _bb(piece)
            if h[0] > b[0] + TOL and h[1] > b[1] + TOL and h[2] < b[2] - TOL and h[3] < b[3] - TOL:
                holes.append(h)
        out.append((b, tuple(sorted(holes))))
    return sorted(out)


def _fmt(b) -> str:
    return "(" + ", ".join(f"{v:.3f}" for v in b) + ")"


def _shift(polys, dx, dy):
    out = []
    for p in polys:
        q = p.copy()
        q.translate(dx, dy)
        out.append(q)
    return out


def compare(ours: gdstk.Cell, kit: gdstk.Cell) -> list[str]:
    """Every difference between our device and the kit's, each starting with the layer it is on (empty: they match
    to 1 nm on every layer the kit's device draws, and ours draws no other)."""
    a, k = drawn(ours), drawn(kit)
    if ALIGN not in k:
        raise LookupError(f"the kit's device draws no emitter ({layer_name(ALIGN)})")
    if ALIGN not in a:
        return [f"{layer_name(ALIGN)}: no emitter in ours (nothing to align the cells on)"]
    ea, ek = _bb(_merge(a[ALIGN])[0]), _bb(_merge(k[ALIGN])[0])
    dx, dy = (ek[0] + ek[2] - ea[0] - ea[2]) / 2, (ek[1] + ek[3] - ea[1] - ea[3]) / 2
    a = {ld: _shift(ps, dx, dy) for ld, ps in a.items()}
    bad = []
    for ld in sorted(set(a) - set(k)):
        bad.append(f"{layer_name(ld)}: drawn in ours, not in the kit's device")
    for ld in sorted(k):
        name = layer_name(ld)
        if ld not in a:
            bad.append(f"{name}: missing in ours")
            continue
        if ld in CUTS:
            bad += _compare_cuts(name, a[ld], k[ld], _merge(k[HOST]) if HOST in k else [])
            continue
        ra, rk = regions(a[ld]), regions(k[ld])
        for bk, hk in rk:
            match = [(ba, ha) for ba, ha in ra if _same(ba, bk)]
            if not match:
                near = min(ra, key=lambda r: sum(abs(u - v) for u, v in zip(r[0], bk)))[0] if ra else None
                bad.append(f"{name}: region {_fmt(bk)} of the kit's device is not in ours"
                           + (f" (nearest: {_fmt(near)})" if near else ""))
                continue
            ha = match[0][1]
            if len(ha) != len(hk) or not all(_same(x, y) for x, y in zip(ha, hk)):
                bad.append(f"{name}: region {_fmt(bk)} has holes {[_fmt(h) for h in ha]} in ours, "
                           f"{[_fmt(h) for h in hk]} in the kit's device")
        for ba, _ha in ra:
            if not any(_same(ba, bk) for bk, _ in rk):
                bad.append(f"{name}: region {_fmt(ba)} of ours is not in the kit's device")
        xor = gdstk.boolean(a[ld], k[ld], "xor", precision=1e-4)
        area = sum(p.area() for p in xor)
        if area > TOL * TOL:
            bad.append(f"{name}: shapes differ by {area:.6f} um2 (XOR) at {[_fmt(_bb(p)) for p in xor][:4]}")
    return bad


def _compare_cuts(name: str, ours, kit, hosts) -> list[str]:
    """Cuts grouped by the kit's li region holding their centre: per group the extent (bbox of all cuts), the count
    and the cut sizes must match."""
    def groups(polys):
        out: dict[str, list] = {}
        for p in polys:
            b = _bb(p)
            c = ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)
            host = next((h for h in hosts if gdstk.inside([c], h)[0]), None)
            key = f"on li {_fmt(_bb(host))}" if host is not None else "outside the kit's li"
            out.setdefault(key, []).append(b)
        return out
    ga, gk = groups(ours), groups(kit)
    bad = []
    for key in sorted(set(ga) | set(gk)):
        ca, ck = ga.get(key, []), gk.get(key, [])
        if not ca or not ck:
            bad.append(f"{name}: {len(ca)} cuts {key} in ours, {len(ck)} in the kit's device")
            continue
        ext = lambda cs: (min(b[0] for b in cs), min(b[1] for b in cs), max(b[2] for b in cs), max(b[3] for b in cs))
        if not _same(ext(ca), ext(ck)):
            bad.append(f"{name}: cuts {key} span {_fmt(ext(ca))} in ours, {_fmt(ext(ck))} in the kit's device")
        if len(ca) != len(ck):
            bad.append(f"{name}: {len(ca)} cuts {key} in ours, {len(ck)} in the kit's device")
        size = lambda cs: sorted({(round(b[2] - b[0], 3), round(b[3] - b[1], 3)) for b in cs})
        if size(ca) != size(ck):
            bad.append(f"{name}: cut sizes {key} {size(ca)} in ours, {size(ck)} in the kit's device")
    return bad


def named(mismatches: list[str]) -> set[str]:
    """The layer names the mismatches start with ('nwell', 'tap', ...)."""
    return {m.split(" ")[0] for m in mismatches}


@pytest.fixture(scope="module")
def kit() -> gdstk.Cell:
    return load_kit(pdk.pnp_w3p40_gds())


# ---------------------------------------------------------------- the comparison itself

def test_compare_covers_every_kit_layer(kit):
    """The kit against itself matches; an empty cell is reported on every layer the kit's device draws (so no
    layer of the kit escapes the comparison), and the kit's device is the one measured (3 li regions, its cuts)."""
    assert compare(kit, kit) == []
    empty = gdstk.Cell("empty")
    assert compare(empty, kit) == [f"{layer_name(ALIGN)}: no emitter in ours (nothing to align the cells on)"]
    only_emitter = gdstk.Cell("only_emitter")
    only_emitter.add(*[p.copy() for p in drawn(kit)[ALIGN]])
    missing = compare(only_emitter, kit)
    assert {m.split(":")[0] for m in missing} == {layer_name(ld) for ld in drawn(kit) if ld != ALIGN}, missing
    assert len(regions(drawn(kit)[HOST])) == 3
    assert {name: len(drawn(kit)[pdk.LAYERS[name]]) for name in ("licon", "mcon")} == {"licon": 135, "mcon": 36}


def test_drawn_pnp_matches_the_kit(kit):
    """Our device, layer by layer, is the kit's W3p40L3p40 device (n-well 5.17 um, base ring 4.81 um outer, PNPID
    6.43 um, met1 only on the emitter) to 1 nm; its pins: E on the emitter's met1, B and C on the li rings."""
    cell = LP.pnp_w3p40("t_pnp_geom")
    assert compare(cell, kit) == []
    p = ports(cell)
    assert set(p) == {"E", "B", "C"}
    g = pdk.PNP_W3P40_GEOMETRY
    assert p["E"] == ("met1", Box(*g.met1_emitter))
    for net in ("B", "C"):
        metal, box = p[net]
        outside = gdstk.boolean(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1)), drawn(cell)[HOST], "not")
        assert metal == "li" and not outside, (net, p[net])


def test_geometry_constant_is_the_kit_file(kit):
    """pdk.PNP_W3P40_GEOMETRY (the one place our code reads the kit's dimensions from) against the kit's file,
    in the kit cell's own frame (no alignment): the extents the drawing is built from."""
    g, k = pdk.PNP_W3P40_GEOMETRY, drawn(kit)
    reg = lambda name: regions(k[pdk.LAYERS[name]])
    box = lambda t: tuple(round(v, 4) for v in t)
    ring = lambda r: (box(r[0]), (box(r[1]),))
    assert reg("nwell") == [(box(g.nwell), ())]
    assert reg("diff") == [(box(g.emitter), ())]
    assert reg("tap") == sorted([ring(g.tap_collector), ring(g.tap_base)])
    assert reg("nsdm") == [ring(g.nsdm_base)]
    assert reg("psdm") == sorted([ring(g.psdm_collector), (box(g.psdm_emitter), ())])
    assert reg("li") == sorted([ring(g.li_collector), ring(g.li_base), (box(g.li_emitter), ())])
    assert reg("met1") == [(box(g.met1_emitter), ())]
    assert reg("pnpid") == [(box(g.pnpid), ())]
    assert regions(k[g.boundary_layer]) == [(box(g.boundary), ())]


# ---------------------------------------------------------------- planted faults (deliberate test bugs)

def _copy(name: str) -> gdstk.Cell:
    return LP.pnp_w3p40("t_pnp_geom").copy(name)


def _replace(cell: gdstk.Cell, layer: str, *boxes: Box) -> gdstk.Cell:
    lay, dt = pdk.LAYERS[layer]
    cell.filter([(lay, dt)], remove=True)
    for b in boxes:
        cell.add(gdstk.rectangle((b.x0, b.y0), (b.x1, b.y1), layer=lay, datatype=dt))
    return cell


def bug_old_nwell() -> gdstk.Cell:
    """Deliberate test bug: the n-well drawn as the project's old pnp had it, a 6.11 um square (the kit's is 5.17 um)
    centred on the emitter. Must be caught by the comparison on nwell (Magic and LVS pass it)."""
    em = Box(*pdk.PNP_W3P40_GEOMETRY.emitter)
    return _replace(_copy("f_pnp_nwell"), "nwell", Box(em.cx - 3.055, em.cy - 3.055, em.cx + 3.055, em.cy + 3.055))


def bug_base_ring_5nm_out() -> gdstk.Cell:
    """Deliberate test bug: the base tap ring 5 nm too wide on its right side (outer edge moved out by 5 nm). Must be
    caught by the comparison on tap (a region's bbox)."""
    cell = _copy("f_pnp_tap")
    outer = Box(*pdk.PNP_W3P40_GEOMETRY.tap_base[0])
    lay, dt = pdk.LAYERS["tap"]
    cell.add(gdstk.rectangle((outer.x1 - 0.1, outer.y0), (outer.x1 + 0.005, outer.y1), layer=lay, datatype=dt))
    return cell


def bug_collector_li_5nm_in() -> gdstk.Cell:
    """Deliberate test bug: the collector's li ring 5 nm too wide on its top side, inward (inner edge moved in by
    5 nm). Must be caught by the comparison on li (a ring's hole)."""
    cell = _copy("f_pnp_li")
    outer, inner = (Box(*b) for b in pdk.PNP_W3P40_GEOMETRY.li_collector)
    lay, dt = pdk.LAYERS["li"]
    cell.add(gdstk.rectangle((inner.x0, inner.y1 - 0.005), (inner.x1, outer.y1), layer=lay, datatype=dt))
    return cell


def bug_no_pnpid() -> gdstk.Cell:
    """Deliberate test bug: the PNPID marker left out (a missing layer). Must be caught by the comparison on pnpid
    (Magic then extracts no device: NOTES section 1)."""
    return _replace(_copy("f_pnp_pnpid"), "pnpid")


def bug_emitter_licon_column_lost() -> gdstk.Cell:
    """Deliberate test bug: the emitter's right-hand licon column left out (42 cuts, not 49). Must be caught by the
    comparison on licon (the emitter array's extent and count)."""
    cell = _copy("f_pnp_licon")
    x1 = pdk.PNP_W3P40_GEOMETRY.licon_emitter[2]
    lay, dt = pdk.LAYERS["licon"]
    gone = [p for p in cell.polygons if (p.layer, p.datatype) == (lay, dt) and abs(_bb(p)[2] - x1) < 1e-6
            and _bb(p)[1] > pdk.PNP_W3P40_GEOMETRY.emitter[1]]
    assert len(gone) == 7
    cell.remove(*gone)
    return cell


PLANTED = {
    "old_nwell": (bug_old_nwell, "nwell"),
    "base_ring_5nm_out": (bug_base_ring_5nm_out, "tap"),
    "collector_li_5nm_in": (bug_collector_li_5nm_in, "li"),
    "no_pnpid": (bug_no_pnpid, "pnpid"),
    "emitter_licon_column_lost": (bug_emitter_licon_column_lost, "licon"),
}


@pytest.mark.parametrize("fault", sorted(PLANTED))
def test_planted_fault_fails_naming_its_layer(fault, kit):
    make, layer = PLANTED[fault]
    bad = compare(make(), kit)
    assert bad, f"planted fault {fault} passed the comparison"
    assert named(bad) == {layer}, bad                  # caught on its own layer, and only there
    print(f"{fault}: " + "; ".join(bad))


def test_missing_kit_file_is_an_error(tmp_path):
    """The kit's file pointed at a path that does not exist (and at a GDS without the cell): a clear error naming
    the path, never a pass."""
    absent = tmp_path / "no_such_kit" / f"{pdk.PNP}.gds"
    with pytest.raises(FileNotFoundError, match="no_such_kit"):
        load_kit(absent)
    other = tmp_path / "other.gds"
    lib = gdstk.Library()
    lib.add(LP.pnp_w3p40("not_the_kit_cell"))
    lib.write_gds(str(other))
    with pytest.raises(LookupError, match=f"holds no cell {pdk.PNP}"):
        load_kit(other)


# ---------------------------------------------------------------- sign-off: Magic names it, both decks clean

@pytest.mark.signoff
@pytest.mark.parametrize("which", ["bare", "wired"])
def test_pnp_signoff(which, tmp_path):
    """The device (bare: li pins B, C; wired: as the block places it, with met1 on base and collector) is DRC-clean
    in Magic and KLayout and LVS-clean, and Magic's device list names it pdk.PNP, once."""
    from afar.signoff.check import signoff
    name = f"t_pnp_kit_{which}"
    cell = LP.pnp_w3p40(name) if which == "bare" else LP.pnp_w3p40_wired(name)
    sch = f".subckt {name} C B E\n" + Pnp().line("Q1", "C", "B", "E") + f"\n.ends {name}\n"
    res = signoff(cell, sch, tmp_path / name)
    assert res.magic.clean and res.magic.count == 0, str(res)
    assert res.klayout.clean and res.klayout.count == 0, str(res)
    assert res.lvs.clean, f"{res.lvs}: {res.lvs.details} ({res.lvs.report})"
    assert dict(res.devices_layout) == {(pdk.PNP, 0.0, 0.0): 1}, str(res)
    assert res.clean, str(res)
