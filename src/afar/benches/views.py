"""Netlist views a bench can simulate: the cell's schematic, or an extracted netlist with its ports put
in the schematic's order (Magic orders ports by its own rules; the bench instantiates by position)."""
from __future__ import annotations

import re
from pathlib import Path


def extracted_netlist(path: Path, cell_name: str, pins: tuple[str, ...]) -> str:
    text = Path(path).read_text()
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell_name)}\s+(.*)$", re.MULTILINE | re.IGNORECASE)
    match = pattern.search(text)
    if not match:
        raise ValueError(f"extracted netlist {path}: no .subckt {cell_name}")
    ports = match.group(1).split()
    missing = set(pins) - set(ports)
    extra = set(ports) - set(pins)
    if missing or extra:
        raise ValueError(f"extracted netlist {path}: ports {ports} do not match the schematic's {list(pins)} "
                         f"(missing {sorted(missing)}, extra {sorted(extra)})")
    return pattern.sub(f".subckt {cell_name} {' '.join(pins)}", text, count=1)


def _is_param(token: str) -> bool:
    return "=" in token


def _net_of(node: str) -> str:
    return node.split(".")[0]


def reduce_small_resistors(text: str, r_short: float, quiet_nets: tuple[str, ...] = ()) -> tuple[str, dict]:
    """Short every parasitic resistor below r_short ohm, and every resistor inside a net of `quiet_nets`
    (union of its two nodes); ports keep their names.

    Few-ohm segments are in series with kilo-ohm channels and a 160 kohm load. The quiet nets are the
    MiM-bypassed DC nets (stage outputs, ground, well) that carry microamps: their plate and strap meshes
    are most of an R+C netlist and shift Vout by microvolts, while the RF nets keep every resistor.
    Returns the reduced text and counts."""
    lines = text.splitlines()
    parent: dict[str, str] = {}
    ports: set[str] = set()

    def find(n: str) -> str:
        while parent.get(n, n) != n:
            parent[n] = parent.get(parent[n], parent[n])
            n = parent[n]
        return n

    def union(a: str, b: str) -> None:
        ra, rb = find(a), find(b)
        if ra == rb:
            return
        rank = lambda n: (n in ports, "." not in n)   # ports, then bare net names, keep their names
        if rank(rb) > rank(ra):
            ra, rb = rb, ra
        parent[rb] = ra

    shorted = 0
    for line in lines:
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            ports.update(tok[2:])
        elif tok and tok[0][0] in "Rr" and len(tok) >= 4:
            try:
                value = float(tok[3])
            except ValueError:
                continue
            if value < r_short or (_net_of(tok[1]) in quiet_nets and _net_of(tok[2]) in quiet_nets):
                union(tok[1], tok[2])
                shorted += 1
    out, dropped = [], 0
    caps: dict[tuple[str, str], float] = {}
    devices: dict[tuple, list] = {}
    for line in lines:
        tok = line.split()
        if not tok or tok[0].startswith(("*", ".", "+")):
            out.append(line)
            continue
        kind = tok[0][0].upper()
        if kind in "RC" and len(tok) >= 4:
            a, b = find(tok[1]), find(tok[2])
            if a == b:
                dropped += 1
                continue
            if kind == "C" and len(tok) == 4 and (value := _farads(tok[3])) is not None:
                key = tuple(sorted((a, b)))   # parallel capacitors merge into one
                caps[key] = caps.get(key, 0.0) + value
                continue
            out.append(" ".join([tok[0], a, b] + tok[3:]))
        elif kind == "X":
            params_at = next((i for i, t in enumerate(tok) if _is_param(t)), len(tok))
            nodes = [find(t) for t in tok[1:params_at - 1]]
            params = [t for t in tok[params_at:] if not t.startswith(("m=", "mult="))]
            m = next((int(float(t.split("=")[1])) for t in tok[params_at:] if t.startswith("m=")), 1)
            key = (tuple(nodes), tok[params_at - 1], tuple(sorted(params)))   # identical parallel fingers merge
            if key in devices:
                devices[key][1] += m
            else:
                devices[key] = [tok[0], m, params]
        else:
            out.append(line)
    ends = next(i for i in range(len(out) - 1, -1, -1) if out[i].lower().startswith(".ends"))
    merged = [" ".join([name, *nodes, model, *params] + ([f"mult={m} m={m}"] if m > 1 else []))
              for (nodes, model, _), (name, m, params) in devices.items()]
    merged += [f"Cm{k} {a} {b} {v:.6g}" for k, ((a, b), v) in enumerate(sorted(caps.items()))]
    out[ends:ends] = merged
    return "\n".join(out) + "\n", {"shorted": shorted, "dropped": dropped, "devices": len(devices), "capacitors": len(caps)}


def _float(text: str) -> float | None:
    try:
        return float(text)
    except ValueError:
        return None


def _farads(text: str) -> float | None:
    """'0.12067f' / '1.2e-15' -> farads (the suffixes Magic writes)."""
    scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12}
    try:
        return float(text[:-1]) * scale[text[-1].lower()] if text[-1].lower() in scale else float(text)
    except ValueError:
        return None


def reduced_extraction(rc_path: Path, cell) -> tuple[str, dict]:
    """The spec's extracted view of `cell` from its Magic R+C netlist: the subckt renamed to the cell, then reduced
    with the spec's r_short_ohms and the cell's quiet nets (spec [views.extracted])."""
    from afar import spec
    ex = spec.extraction(cell)
    return reduce_small_resistors(extracted_netlist(rc_path, cell.name, cell.PINS), ex.r_short_ohms, ex.quiet_nets)
